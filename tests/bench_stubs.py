# ==============================================================================
# bench_stubs.py  Command benches loaded for tests, and their current logs
# ==============================================================================

import importlib.util
from pathlib import Path

from sahna.procedure import CODES

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load_bench(name):
    """A command bench's script as a module, its main left uncalled."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def current_log(milliamps=6.4, words=None):
    """Core current of every code as a deck prints it, with words put in by code."""
    words = {code: f"{milliamps + 0.01 * code:.10e}" for code in CODES} | (words or {})
    return "".join(f"core_ma_{code} = {words[code]}\n" for code in CODES)
