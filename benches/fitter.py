#!/usr/bin/env python3
# ==============================================================================
# fitter.py  Source-pull fitter bench on a simulated two-port
# ==============================================================================

import math
import os
import tempfile
from pathlib import Path

import numpy as np

from sahna.fitter import FitError, fit
from sahna.spice import SpiceError, run_deck
from sahna.tables import TableError, read_table

# ------------------------------------------------------------------------------
# Two-port and sweep
# ------------------------------------------------------------------------------

FREQUENCY      = 2.2e9     # Hz
OMEGA          = 2.0 * math.pi * FREQUENCY
BOLTZMANN      = 1.380649e-23
T0             = 290.0     # K

SERIES_R       = 5.0       # ohm
SERIES_L       = 2.0e-9    # H
SHUNT_R        = 500.0     # ohm
GM             = 10.0e-3   # S
LOAD_R         = 1.0e3     # ohm

# The source reactance is a series L and a fixed series C. The C cancels
# X_OFFSET, so a positive inductance covers negative reactances as well.
X_OFFSET       = 500.0     # ohm
SOURCE_C       = 1.0 / (OMEGA * X_OFFSET)

# r (ohm)  x (ohm)
SOURCES = [
    (12.0,    10.0),
    (18.0,   -15.0),
    (25.0,   -40.0),
    (25.0,    40.0),
    (35.0,   100.0),
    (50.0,     0.0),
    (50.0,    60.0),
    (50.0,   -70.0),
    (60.0,    30.0),
    (75.0,  -100.0),
    (100.0,   20.0),
    (100.0,  -50.0),
    (120.0,  120.0),
    (150.0,  -80.0),
    (200.0,    0.0),
    (200.0,   90.0),
]

TIMEOUT        = 300.0     # s

DECK = """\
Sahna fitter bench two-port
* ==============================================================================
* deck.sp  Source-pull sweep of a resistive two-port
* ==============================================================================

.param rsrc={rsrc} lsrc={lsrc}

* Source, noiseless
vsrc   in   0    dc 0 ac 1
rsrc   in   a    r={{rsrc}} noisy=0
lsrc   a    b    {{lsrc}}
csrc   b    inp  {csrc:.12g}

* Two-port
r1     inp  m    {r1:.12g}
l1     m    n    {l1:.12g}
r2     n    0    {r2:.12g}
g1     out  0    n 0 {gm:.12g}
rload  out  0    r={rload:.12g} noisy=0

* Every noisy resistor sits at 290 K, so NF needs no temperature correction.
.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

setplot new
set results = $curplot
compose r_ohm values {r_values}
compose l_h values {l_values}
let count = length(r_ohm)
let point = vector(count)
let inoise = vector(count)
setscale point

let index = 0
while index < count
  let r_now = r_ohm[index]
  let l_now = l_h[index]
  alterparam rsrc = $&r_now
  alterparam lsrc = $&l_now
  reset
  noise v(out) vsrc lin 1 {frequency:.12g} {frequency:.12g}
  set spectrum = $curplot
  let density = inoise_spectrum
  setplot $results
  let inoise[index] = {{$spectrum}}.density
  destroy $spectrum
  let index = index + 1
end

wrdata noise.txt r_ohm l_h inoise
quit
.endc

.end
"""


# ------------------------------------------------------------------------------
# Exact noise parameters
# ------------------------------------------------------------------------------

# Chain correlation matrices are in units of 4 k T0 (one-sided), with the
# input noise written as e + i Zs and C12 = <e i*>.

def series_element(impedance):
    chain = np.array([[1.0, impedance], [0.0, 1.0]], dtype=complex)
    correlation = np.array([[impedance.real, 0.0], [0.0, 0.0]], dtype=complex)
    return chain, correlation


def shunt_element(admittance):
    chain = np.array([[1.0, 0.0], [admittance, 1.0]], dtype=complex)
    correlation = np.array([[0.0, 0.0], [0.0, admittance.real]], dtype=complex)
    return chain, correlation


def cascade(first, second):
    chain_1, correlation_1 = first
    chain_2, correlation_2 = second
    return chain_1 @ chain_2, correlation_1 + chain_1 @ correlation_2 @ chain_1.conj().T


def noise_parameters(correlation):
    """Fmin (factor), Rn and Yopt of a chain correlation matrix."""
    rn = correlation[0, 0].real
    ratio = correlation[0, 1] / correlation[0, 0]
    b_opt = ratio.imag
    g_opt = math.sqrt(correlation[1, 1].real / rn - b_opt**2)
    y_opt = complex(g_opt, b_opt)
    fmin = 1.0 + 2.0 * (correlation[0, 1] + rn * y_opt.conjugate()).real
    return fmin, rn, y_opt


def exact_two_port():
    series = series_element(complex(SERIES_R, OMEGA * SERIES_L))
    shunt = shunt_element(complex(1.0 / SHUNT_R, 0.0))
    _, correlation = cascade(series, shunt)
    return noise_parameters(correlation)


def exact_nf_db(fmin, rn, y_opt, z_source):
    y_source = 1.0 / z_source
    return 10.0 * math.log10(fmin + rn / y_source.real * abs(y_source - y_opt) ** 2)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def source_inductance(reactance):
    return (reactance + X_OFFSET) / OMEGA


def write_deck(folder):
    deck = DECK.format(
        rsrc=SOURCES[0][0],
        lsrc=source_inductance(SOURCES[0][1]),
        csrc=SOURCE_C,
        r1=SERIES_R,
        l1=SERIES_L,
        r2=SHUNT_R,
        gm=GM,
        rload=LOAD_R,
        frequency=FREQUENCY,
        r_values=" ".join(f"{r:.12g}" for r, _ in SOURCES),
        l_values=" ".join(f"{source_inductance(x):.12g}" for _, x in SOURCES),
    )
    path = folder / "deck.sp"
    path.write_text(deck)
    return path


def simulate(folder):
    deck = write_deck(folder)
    try:
        run_deck(deck, TIMEOUT)
    except SpiceError as error:
        raise SystemExit(str(error))

    try:
        table = read_table(folder / "noise.txt", ["r_ohm", "l_h", "inoise"])
    except TableError as error:
        raise SystemExit(str(error))
    if len(table["inoise"]) != len(SOURCES):
        raise SystemExit(f"{len(table['inoise'])} noise points for {len(SOURCES)} sources")
    return table


def noise_figures(table):
    z_source, nf_db = [], []
    for r_ohm, l_h, density in zip(table["r_ohm"], table["l_h"], table["inoise"]):
        if r_ohm <= 0.0 or density <= 0.0:
            raise SystemExit(f"source {r_ohm} ohm gave noise density {density}")
        z_source.append(complex(r_ohm, OMEGA * l_h - X_OFFSET))
        nf_db.append(10.0 * math.log10(1.0 + density**2 / (4.0 * BOLTZMANN * T0 * r_ohm)))
    return z_source, nf_db


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="fitter_"))
    folder.mkdir(parents=True, exist_ok=True)

    table = simulate(folder)
    z_source, nf_db = noise_figures(table)

    fmin, rn, y_opt = exact_two_port()
    try:
        fitted = fit(z_source, nf_db)
    except FitError as error:
        raise SystemExit(f"fit failed: {error}")
    fitted_fmin = 10.0 ** (fitted.fmin_db / 10.0)

    errors_pct = [
        100.0 * abs((fitted_fmin - 1.0) - (fmin - 1.0)) / (fmin - 1.0),
        100.0 * abs(fitted.rn_ohm - rn) / rn,
        100.0 * abs(fitted.y_opt.real - y_opt.real) / abs(y_opt.real),
        100.0 * abs(fitted.y_opt.imag - y_opt.imag) / abs(y_opt.imag),
    ]
    nf_error_db = max(
        abs(nf - exact_nf_db(fmin, rn, y_opt, z)) for z, nf in zip(z_source, nf_db)
    )

    results = {
        "error_max_pct":   max(errors_pct),
        "fmin_db":         fitted.fmin_db,
        "rn_ohm":          fitted.rn_ohm,
        "g_opt_ms":        1e3 * fitted.y_opt.real,
        "b_opt_ms":        1e3 * fitted.y_opt.imag,
        "exact_fmin_db":   10.0 * math.log10(fmin),
        "exact_rn_ohm":    rn,
        "exact_g_opt_ms":  1e3 * y_opt.real,
        "exact_b_opt_ms":  1e3 * y_opt.imag,
        "nf_error_max_db": nf_error_db,
    }
    if not all(math.isfinite(value) for value in results.values()):
        raise SystemExit(f"non-finite result: {results}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
