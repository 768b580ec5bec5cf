# ==============================================================================
# report.py  Figure lines and failures of the post scripts
# ==============================================================================

import math
import os
import sys
from pathlib import Path


def number(value):
    """A figure as the benches print it: integers plain, nan as nan."""
    if isinstance(value, int):
        return str(value)
    if math.isnan(value):
        return "nan"
    return f"{value:.10g}"


def print_figures(lines):
    for name, value in lines:
        print(f"{name} = {number(value)}")


def fail(tool, message):
    print(f"{tool}: {message}", file=sys.stderr)
    sys.exit(1)


def environment_number(name, fail):
    """A finite number from the environment variable name, or fail(message)."""
    text = os.environ.get(name)
    if not text:
        fail(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        fail(f"{name} is not a number: '{text}'")
    if not math.isfinite(value):
        fail(f"{name} is not finite: '{text}'")
    return value


def run_folder(fail):
    """The folder that signoff names in SIGNOFF_DIR for a post script, or fail(message)."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    return Path(folder)


def simulation_files(fail):
    """The models header and the cells netlist that signoff gives a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    return header, netlist
