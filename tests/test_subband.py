# ==============================================================================
# test_subband.py  Sub-band analysis and band bench post-processing
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from sahna.subband import GRID_MHZ, analyse_band, grid_mhz, interpolate
from posts import run_post as run_script

ROOT = Path(__file__).resolve().parents[1]
BAND_POST = ROOT / "benches" / "band_post.py"

NF_LIMIT     = 4.5
NF_FLOOR     = 2.0
S11_FLOOR    = -15.0
S11_LIMIT    = -6.0
EDGE_MARGIN  = 5
FREQUENCY_HZ = GRID_MHZ * 1e6

# Sub-bands (low, high) in MHz, with a 30 MHz gap between codes 3 and 4
SUBBANDS = [
    (1650, 1840),
    (1790, 1950),
    (1900, 2060),
    (2010, 2150),
    (2180, 2290),
    (2260, 2400),
    (2370, 2530),
    (2500, 2660),
]
CENTRES = [(low + high) / 2 for low, high in SUBBANDS]


# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------

def parabola(floor, limit, first, last):
    """Curve at or below limit on exactly the grid points first to last."""
    middle = (first + last) / 2
    half = (last - first) / 2 + EDGE_MARGIN
    return floor + (limit - floor) * ((GRID_MHZ - middle) / half) ** 2


def s21_line(code):
    return 12.0 + 0.25 * code + 0.01 * (GRID_MHZ - 1200)


def windows(code, low, high):
    """NF and S11 windows whose overlap is exactly low to high.

    Even codes take the low edge from S11 and the high edge from NF, odd codes
    the reverse, so a swapped edge shows up on every code.
    """
    extra = 60 if (low + high - 60) % 20 == 0 else 50
    if code % 2 == 0:
        return (low - extra, high), (low, high + 40)
    return (low, high + extra), (low - extra, high)


def nf_curve(code, low, high):
    nf_window, _ = windows(code, low, high)
    return parabola(NF_FLOOR + 0.1 * code, NF_LIMIT, *nf_window)


def sweep(code, low, high):
    _, s11_window = windows(code, low, high)
    return {
        "frequency": FREQUENCY_HZ.copy(),
        "nf_db":     nf_curve(code, low, high),
        "s11_db":    parabola(S11_FLOOR, S11_LIMIT, *s11_window),
        "s21_db":    s21_line(code),
    }


def eight_codes(subbands=SUBBANDS):
    return [sweep(code, low, high) for code, (low, high) in enumerate(subbands)]


def flat(nf, s11, s21=15.0):
    return {
        "frequency": FREQUENCY_HZ.copy(),
        "nf_db":     np.full(GRID_MHZ.size, nf, dtype=float),
        "s11_db":    np.full(GRID_MHZ.size, s11, dtype=float),
        "s21_db":    np.full(GRID_MHZ.size, s21, dtype=float),
    }


def at(mhz):
    return int(np.flatnonzero(GRID_MHZ == mhz)[0])


# ------------------------------------------------------------------------------
# Nominal eight codes
# ------------------------------------------------------------------------------

def test_edges_centres_and_widths():
    report = analyse_band(eight_codes(), NF_LIMIT)
    for band, (low, high) in zip(report.subbands, SUBBANDS):
        assert band.low_ghz == pytest.approx(low / 1e3, abs=1e-12)
        assert band.high_ghz == pytest.approx(high / 1e3, abs=1e-12)
        assert band.centre_ghz == pytest.approx((low + high) / 2e3, abs=1e-12)
        assert band.width_mhz == high - low


def test_edges_come_from_both_curves():
    sweeps = eight_codes()
    nf_ok = sweeps[0]["nf_db"] <= NF_LIMIT
    s11_ok = sweeps[0]["s11_db"] <= S11_LIMIT
    assert nf_ok[at(1640)] and not s11_ok[at(1640)]
    assert s11_ok[at(1850)] and not nf_ok[at(1850)]

    nf_ok = sweeps[1]["nf_db"] <= NF_LIMIT
    s11_ok = sweeps[1]["s11_db"] <= S11_LIMIT
    assert s11_ok[at(1780)] and not nf_ok[at(1780)]
    assert nf_ok[at(1960)] and not s11_ok[at(1960)]


def test_band_figures():
    report = analyse_band(eight_codes(), NF_LIMIT)

    # gap 2160 to 2170 and top of band 2670 to 2700
    assert report.uncovered_mhz == 60
    assert report.overlap_min_mhz == -30
    assert report.centre_step_min_mhz == 95

    # code 0 centre 1745 MHz lies half-way between grid points
    assert report.s21_centre_min_db == pytest.approx(12.0 + 0.01 * 545, abs=1e-9)


def test_nf_at_minimum_and_centre():
    report = analyse_band(eight_codes(), NF_LIMIT)
    for code, band in enumerate(report.subbands):
        nf_window, _ = windows(code, *SUBBANDS[code])
        assert band.nf_min_db == pytest.approx(NF_FLOOR + 0.1 * code, abs=1e-12)
        assert band.nf_min_ghz == pytest.approx(sum(nf_window) / 2e3, abs=1e-12)

    nf = nf_curve(0, *SUBBANDS[0])
    assert report.subbands[0].nf_centre_db == pytest.approx(
        (nf[at(1740)] + nf[at(1750)]) / 2, abs=1e-12)
    nf = nf_curve(1, *SUBBANDS[1])
    assert report.subbands[1].nf_centre_db == pytest.approx(nf[at(1870)], abs=1e-12)


def test_full_cover_and_overlap():
    subbands = [(1690 + 130 * code, 1840 + 130 * code) for code in range(8)]
    report = analyse_band(eight_codes(subbands), NF_LIMIT)
    assert report.uncovered_mhz == 0
    assert report.overlap_min_mhz == 20
    assert report.centre_step_min_mhz == 130


def test_codes_follow_input():
    report = analyse_band(eight_codes()[:3], NF_LIMIT)
    assert len(report.subbands) == 3
    assert report.overlap_min_mhz == 50
    assert report.centre_step_min_mhz == 110


def test_nf_limit_moves_edges():
    loose = analyse_band(eight_codes(), NF_LIMIT + 1.0)
    assert loose.subbands[0].low_ghz == pytest.approx(1.650, abs=1e-12)
    assert loose.subbands[0].high_ghz > 1.840


# ------------------------------------------------------------------------------
# Unknown centres and falling centres
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, low, high", [(7, 2500, 3400), (0, 1200, 1840)])
def test_sweep_end_has_no_centre(code, low, high):
    sweeps = eight_codes()
    sweeps[code] = flat(3.0, -10.0)
    sweeps[code]["nf_db"][GRID_MHZ > high] = 6.0
    sweeps[code]["nf_db"][GRID_MHZ < low] = 6.0
    report = analyse_band(sweeps, NF_LIMIT)

    band = report.subbands[code]
    assert band.low_ghz == pytest.approx(low / 1e3, abs=1e-12)
    assert band.high_ghz == pytest.approx(high / 1e3, abs=1e-12)
    assert band.width_mhz == high - low
    assert math.isnan(band.centre_ghz)
    assert math.isnan(band.nf_centre_db)
    for value in (report.overlap_min_mhz, report.centre_step_min_mhz,
                  report.s21_centre_min_db):
        assert math.isnan(value)
    assert report.subbands[3].centre_ghz == pytest.approx(2.080, abs=1e-12)


def test_empty_subband():
    sweeps = eight_codes()
    sweeps[3]["nf_db"] = np.full(GRID_MHZ.size, 6.0)
    report = analyse_band(sweeps, NF_LIMIT)

    band = report.subbands[3]
    assert band.empty
    for value in (band.low_ghz, band.high_ghz, band.centre_ghz, band.width_mhz,
                  report.overlap_min_mhz, report.centre_step_min_mhz,
                  report.s21_centre_min_db):
        assert math.isnan(value)
    assert band.nf_min_db == 6.0

    # code 3 alone covered 2070 to 2150, code 2 reaches 2060
    assert report.uncovered_mhz == 60 + 90


def test_falling_centre():
    subbands = list(SUBBANDS)
    subbands[2], subbands[3] = subbands[3], subbands[2]
    report = analyse_band(eight_codes(subbands), NF_LIMIT)
    assert report.centre_step_min_mhz == -100
    assert report.overlap_min_mhz == -120
    assert report.uncovered_mhz == 60


# ------------------------------------------------------------------------------
# Worst-of picks
# ------------------------------------------------------------------------------

def nf_pick_codes():
    """Best usable NF is 3.0 except at 2200 MHz, where only code 1 is matched."""
    first = flat(3.0, -10.0)
    first["nf_db"][at(2200)] = 2.5
    first["s11_db"][at(2200)] = -5.0
    second = flat(4.0, -10.0)
    second["nf_db"][at(2200)] = 3.8
    return [first, second]


def s11_pick_codes():
    """Best usable S11 is -20 except at 2400 MHz, where only code 1 meets NF."""
    first = flat(3.0, -20.0)
    first["nf_db"][at(2400)] = 5.0
    first["s11_db"][at(2400)] = -25.0
    second = flat(4.0, -8.0)
    second["s11_db"][at(2400)] = -9.0
    return [first, second]


@pytest.mark.parametrize("order", [1, -1])
def test_nf_max_pick(order):
    report = analyse_band(nf_pick_codes()[::order], NF_LIMIT)
    assert report.nf_max_db == pytest.approx(3.8, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_s11_max_pick(order):
    report = analyse_band(s11_pick_codes()[::order], NF_LIMIT)
    assert report.s11_max_db == pytest.approx(-9.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_s21_centre_pick(order):
    sweeps = eight_codes()[:2]
    sweeps[1]["s21_db"] = np.full(GRID_MHZ.size, 9.0)
    report = analyse_band(sweeps[::order], NF_LIMIT)
    assert report.s21_centre_min_db == pytest.approx(9.0, abs=1e-12)


@pytest.mark.parametrize("subbands", [
    [(1700, 1800), (1780, 1900), (1850, 1990)],
    [(1700, 1800), (1750, 1910), (1890, 1950)],
])
def test_overlap_and_step_picks(subbands):
    report = analyse_band(eight_codes(subbands), NF_LIMIT)
    assert report.overlap_min_mhz == 20
    assert report.centre_step_min_mhz == 80


def test_nf_max_nan_without_match():
    sweeps = nf_pick_codes()
    for code in sweeps:
        code["s11_db"][at(2700)] = -5.0
    assert math.isnan(analyse_band(sweeps, NF_LIMIT).nf_max_db)


def test_s11_max_nan_without_nf():
    sweeps = s11_pick_codes()
    for code in sweeps:
        code["nf_db"][at(1700)] = 5.0
    assert math.isnan(analyse_band(sweeps, NF_LIMIT).s11_max_db)


def test_misses_outside_band_are_ignored():
    sweeps = nf_pick_codes()
    for code in sweeps:
        code["s11_db"][at(1690)] = -5.0
        code["s11_db"][at(2710)] = -5.0
    assert analyse_band(sweeps, NF_LIMIT).nf_max_db == pytest.approx(3.8, abs=1e-12)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def test_frequency_rounded_to_hertz():
    sweeps = eight_codes()
    sweeps[4]["frequency"] = FREQUENCY_HZ + 0.3
    assert analyse_band(sweeps, NF_LIMIT).overlap_min_mhz == -30


@pytest.mark.parametrize("change", [
    "missing_column", "short_column", "nan_value", "off_grid", "short_grid",
    "one_code", "no_codes", "nan_limit", "inf_frequency",
])
def test_bad_input_raises(change):
    sweeps = eight_codes()
    limit = NF_LIMIT
    if change == "missing_column":
        del sweeps[2]["s11_db"]
    elif change == "short_column":
        sweeps[5]["s21_db"] = sweeps[5]["s21_db"][:-1]
    elif change == "nan_value":
        sweeps[6]["nf_db"][100] = math.nan
    elif change == "off_grid":
        sweeps[1]["frequency"][50] += 5e6
    elif change == "short_grid":
        for sweep in sweeps:
            for name in sweep:
                sweep[name] = sweep[name][:-1]
    elif change == "one_code":
        sweeps = sweeps[:1]
    elif change == "no_codes":
        sweeps = []
    elif change == "nan_limit":
        limit = math.nan
    elif change == "inf_frequency":
        sweeps[0]["frequency"][0] = math.inf
    with pytest.raises(ValueError):
        analyse_band(sweeps, limit)


def test_grid_check():
    assert grid_mhz(FREQUENCY_HZ)[0] == 1200
    with pytest.raises(ValueError):
        grid_mhz(FREQUENCY_HZ[::-1])


def test_interpolate():
    values = s21_line(0)
    assert interpolate(FREQUENCY_HZ, values, 1.65e9) == pytest.approx(16.5, abs=1e-12)
    assert interpolate(FREQUENCY_HZ, values, 1.645e9) == pytest.approx(16.45, abs=1e-12)
    with pytest.raises(ValueError):
        interpolate(FREQUENCY_HZ, values, 3.5e9)


# ------------------------------------------------------------------------------
# Post-processing script
# ------------------------------------------------------------------------------

def write_tables(directory, sweeps):
    for code, sweep in enumerate(sweeps):
        lines = [" frequency nf_db s11_db s21_db"]
        for row in zip(sweep["frequency"], sweep["nf_db"], sweep["s11_db"], sweep["s21_db"]):
            lines.append(" " + " ".join(f"{value:.8e}" for value in row))
        (directory / f"band_c{code}.txt").write_text("\n".join(lines) + "\n")


def run_post(directory, nf_limit="4.5"):
    return run_script(BAND_POST, directory, {"SIGNOFF_NF_LIMIT_DB": nf_limit})


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_post_figures(tmp_path):
    write_tables(tmp_path, eight_codes())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)

    assert figures["uncovered_mhz"] == 60
    assert figures["overlap_min_mhz"] == -30
    assert figures["centre_step_min_mhz"] == 95
    assert figures["s21_centre_min_db"] == pytest.approx(17.45, abs=1e-6)
    for code, (low, high) in enumerate(SUBBANDS):
        assert figures[f"code{code}_low_ghz"] == pytest.approx(low / 1e3, abs=1e-9)
        assert figures[f"code{code}_high_ghz"] == pytest.approx(high / 1e3, abs=1e-9)
        assert figures[f"code{code}_centre_ghz"] == pytest.approx(CENTRES[code] / 1e3, abs=1e-9)
        assert figures[f"code{code}_width_mhz"] == high - low
        assert figures[f"code{code}_nf_min_db"] == pytest.approx(NF_FLOOR + 0.1 * code, abs=1e-6)
        nf_centre = np.interp(CENTRES[code], GRID_MHZ, nf_curve(code, low, high))
        assert figures[f"code{code}_nf_centre_db"] == pytest.approx(nf_centre, abs=1e-6)

    s11 = parabola(S11_FLOOR, S11_LIMIT, *windows(0, *SUBBANDS[0])[1])
    assert figures["code0_s11_1p65_db"] == pytest.approx(s11[at(1650)], abs=1e-6)
    assert figures["code0_s11_1p70_db"] == pytest.approx(s11[at(1700)], abs=1e-6)
    assert figures["code0_s11_1p65_db"] != figures["code0_s11_1p70_db"]
    assert len(figures) == 6 + 6 * 8 + 2


def test_post_nan_printed(tmp_path):
    sweeps = eight_codes()
    sweeps[3]["nf_db"] = np.full(GRID_MHZ.size, 6.0)
    write_tables(tmp_path, sweeps)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "overlap_min_mhz = nan" in result.stdout.splitlines()
    assert "code3_centre_ghz = nan" in result.stdout.splitlines()


def test_post_nf_limit_used(tmp_path):
    write_tables(tmp_path, eight_codes())
    result = run_post(tmp_path, nf_limit="5.5")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["code0_high_ghz"] > 1.840


def test_post_missing_file(tmp_path):
    write_tables(tmp_path, eight_codes())
    (tmp_path / "band_c5.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "band_c5.txt" in result.stderr
    assert result.stdout == ""


def test_post_garbled_file(tmp_path):
    write_tables(tmp_path, eight_codes())
    path = tmp_path / "band_c2.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0] + " garbled"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "band_c2.txt" in result.stderr


def test_post_off_grid_file(tmp_path):
    sweeps = eight_codes()
    sweeps[6]["frequency"][10] += 2e6
    write_tables(tmp_path, sweeps)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "grid" in result.stderr


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_NF_LIMIT_DB"])
def test_post_unset_environment(tmp_path, unset):
    write_tables(tmp_path, eight_codes())
    if unset == "SIGNOFF_DIR":
        result = run_post(None)
    else:
        result = run_post(tmp_path, nf_limit=None)
    assert result.returncode != 0
    assert unset in result.stderr
