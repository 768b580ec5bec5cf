# ==============================================================================
# posts.py  Post scripts run as signoff runs them
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder, settings=None):
    """Run a post script on folder (None leaves SIGNOFF_DIR unset), with other
    SIGNOFF_ settings given by name (None leaves that one unset)."""
    settings = {"SIGNOFF_DIR": None if folder is None else str(folder)} | (settings or {})
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    for name, value in settings.items():
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures_of(result):
    """The name = value lines of a post script's output."""
    return dict(line.split(" = ") for line in result.stdout.splitlines())
