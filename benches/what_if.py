#!/usr/bin/env python3
# ==============================================================================
# what_if.py  Band and tuning runs on a changed copy of the design
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
COPIED  = ("circuits", "benches", "sahna", "signoff", "layout", "build/gds")
MIM_DW  = 0.15
COIL_CAPACITANCES = ("22.55e-15", "20.67e-15")      # F per nH, end and across
FIGURES = {"band": ("uncovered_mhz", "overlap_min_mhz", "centre_step_min_mhz", "s21_centre_min_db",
                    "nf_max_db", "s11_max_db", "code7_high_ghz"),
           "tuning": ("cm_error_max_pct", "code7_error_pct")}


# ------------------------------------------------------------------------------
# Changes
# ------------------------------------------------------------------------------

def scale_mims(text, factor):
    """Every MIM's capacitance times factor, through the kit's (w + dw)(l + dw)."""
    def grow(match):
        side = (float(match[2]) + MIM_DW) * math.sqrt(factor) - MIM_DW
        return f"{match[1]}={side:.3f}"

    lines, mims = [], 0
    for line in text.splitlines(keepends=True):
        if "cap_mim_m3_1" in line:
            line, count = re.subn(r"\b([wl])=([0-9.]+)", grow, line)
            if count != 2:
                raise ValueError(f"MIM without a plain w and l: '{line.strip()}'")
            mims += 1
        lines.append(line)
    if mims == 0:
        raise ValueError("no MIM to scale")
    return "".join(lines)


def short_routes(text):
    """Every route of the top level replaced by a short."""
    shorted, count = re.subn(r"(?m)^x(\w+)(\s+)(\w+)\s+(\w+)\s+\w+\s+route\b.*$", r"v\1\2\3 \4 0", text)
    if count == 0:
        raise ValueError("no routes in the top level")
    return shorted


def scale_coil_capacitance(text, factor):
    """Every coil's capacitance per nH, at both ends and across, times factor."""
    for constant in COIL_CAPACITANCES:
        if constant not in text:
            raise ValueError(f"the coil model has no capacitance {constant}")
        text = text.replace(constant, f"{float(constant) * factor:.6g}")
    return text


# the constant-Q coil of commit 34b817b, on the spiral's three terminals
CONSTANT_Q = """\
* constant-Q coil: L in parallel with R_p = 2 q w0 L, in series with
* R_s = w0 L/(2 q), no capacitance, no corner or temperature; sub unused
.subckt coil a b sub l=1n q=12
.param w0     = {2*3.14159265358979*2.2e9}
.param rpar   = {2*q*w0*l}
.param rser   = {w0*l/(2*q)}
lcoil  a  m  {l}
rpar   a  m  {rpar}
rser   m  b  {rser}
.ends coil
"""


def constant_q_coils(text):
    """The spiral coil model replaced by the constant-Q one."""
    if not re.search(r"(?m)^\.subckt\s+coil\s+a\s+b\s+sub\b", text):
        raise ValueError("no three-terminal coil subcircuit to replace")
    return CONSTANT_Q


VARIANTS = {
    # extraction's metal4 over metal3 adds about 4.6% to every MIM
    "mim_scaled": ("circuits/bank_in.sp", lambda text: scale_mims(text, 1.046), True),
    "no_routes": ("circuits/sahna_lna.sp", short_routes, False),
    "constant_q_coils": ("circuits/coil.sp", constant_q_coils, False),
}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(log, names):
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)", log.read_text()))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{log} lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def run_copy(name, change, bench, corners, schematic):
    """Run bench at each corner on a copy of the project with one file changed.

    Returns the figures of each corner; a run without them raises ValueError.
    """
    path, edit = change
    copy = ROOT / "build" / "what_if" / name
    shutil.rmtree(copy, ignore_errors=True)
    for part in COPIED:
        if (ROOT / part).exists():
            shutil.copytree(ROOT / part, copy / part)
    (copy / path).write_text(edit((ROOT / path).read_text()))

    # the command benches find the circuits through the package, so it must be the copy's
    environment = dict(os.environ, PYTHONPATH=str(copy))
    results = {}
    for corner in corners:
        command = ["signoff", "sim", "signoff/sahna.toml", bench, "--corner", corner, "--samples", "0"]
        subprocess.run(command + (["--schematic"] if schematic else []), cwd=copy, env=environment,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=False)
        log_name = "post.log" if bench == "band" else "command.log"
        log = copy / "build/signoff" / f"sahna.sim.{bench}" / "spec" / bench / corner / log_name
        try:
            results[corner] = figures(log, FIGURES[bench])
        except (OSError, ValueError) as error:
            raise ValueError(f"{name} {bench} {corner}: {error}") from None
        print(f"{name} {bench} {corner}: " + ", ".join(f"{k}={v}" for k, v in results[corner].items()))
    return results


def main():
    if len(sys.argv) < 4 or sys.argv[1] not in VARIANTS:
        sys.exit(f"usage: what_if.py {'|'.join(VARIANTS)} band|tuning CORNER ...")
    variant, bench, corners = sys.argv[1], sys.argv[2], sys.argv[3:]
    if bench not in FIGURES:
        sys.exit(f"what_if: no figures listed for bench {bench}")
    path, change, schematic = VARIANTS[variant]

    # the change is tried before the design's runs, so a file it cannot edit stops them
    try:
        change((ROOT / path).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"what_if: {variant}: {error}")

    # the design first, on the same netlist kind, then the changed copy
    try:
        run_copy("design", (path, lambda text: text), bench, corners, schematic)
        run_copy(variant, (path, change), bench, corners, schematic)
    except ValueError as error:
        sys.exit(f"what_if: {error}")


if __name__ == "__main__":
    main()
