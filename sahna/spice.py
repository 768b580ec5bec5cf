# ==============================================================================
# spice.py  Batch ngspice runs for the command benches
# ==============================================================================

import subprocess
from pathlib import Path

TIMEOUT_S = 900


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def run_deck(deck, timeout=TIMEOUT_S):
    """Run one deck in batch mode in its own folder; the log goes beside it.

    ngspice -b returns 0 after most errors inside a control block, so its
    output is searched for them as well.
    """
    deck = Path(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"{deck.name}: ngspice did not run: {error}") from None

    text = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(text)
    # a missing vector in print is only a checkvalid warning
    words = ("error", "no such", "failed", "is not available")
    errors = [line for line in text.splitlines() if any(word in line.lower() for word in words)]
    if done.returncode != 0 or errors:
        raise SpiceError(f"{deck.name}: {errors[0] if errors else f'exit code {done.returncode}'}")
    return text
