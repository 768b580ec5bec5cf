# ==============================================================================
# test_touchstone.py  Tests of the Touchstone writer and reader
# ==============================================================================

import math
import re

import numpy as np
import pytest

from sahna.fitter import NoiseParameters
from sahna.touchstone import (REFERENCES, ROUND_TRIP, Sweep, TouchstoneError, check,
                              differences, network, read, write)

FREQUENCY = np.array([1.8e9, 2.2e9, 2.6e9])


def known_sweep():
    """Every entry distinct, so a swapped port, a sign or a factor of 2 shows."""
    scale = FREQUENCY / 2.2e9
    s = np.empty((3, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.12 - 0.31j * scale
    s[:, 0, 1] = 0.004 + 0.011j * scale
    s[:, 1, 0] = 3.2 - 1.7j * scale
    s[:, 1, 1] = -0.42 + 0.25j * scale
    return Sweep(frequency=FREQUENCY, s=s, fmin_db=np.array([1.9, 2.1, 2.4]),
                 rn=np.array([18.0, 21.0, 25.0]),
                 y_opt=np.array([0.016 - 0.009j, 0.014 - 0.006j, 0.012 + 0.003j]))


def section(text, keyword):
    """Numeric rows after a bracketed keyword, up to the next keyword."""
    rows, inside = [], False
    for line in text.splitlines():
        line = line.split("!")[0].strip()
        if line.startswith("["):
            inside = line.lower() == keyword.lower()
        elif inside and line:
            rows.append([float(word) for word in line.split()])
    return np.array(rows)


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

def test_round_trip_keeps_s_and_noise(tmp_path):
    sweep = known_sweep()
    path = write(sweep, tmp_path / "known.s2p", ["known two-port"])
    found, misfits = check(sweep, path)

    assert max(misfits.values()) <= ROUND_TRIP
    np.testing.assert_allclose(found.s, sweep.s, rtol=0.0, atol=1e-12)
    np.testing.assert_allclose(found.fmin_db, sweep.fmin_db, rtol=0.0, atol=1e-9)
    np.testing.assert_allclose(found.rn, sweep.rn, rtol=1e-9)
    np.testing.assert_allclose(found.y_opt, sweep.y_opt, rtol=1e-9)


def test_file_holds_version_references_and_port_order(tmp_path):
    sweep = known_sweep()
    text = write(sweep, tmp_path / "known.s2p").read_text()

    assert re.search(r"(?m)^\[Version\] 2\.0\s*$", text)
    assert [float(word) for word in re.search(r"(?m)^\[Reference\](.*)$", text)[1].split()] \
        == list(REFERENCES)
    assert re.search(r"(?m)^\[Two-Port Data Order\] 21_12\s*$", text)

    # S11, S21, S12, S22 in that order, frequency in GHz
    rows = section(text, "[Network Data]")
    assert rows.shape == (3, 9)
    np.testing.assert_allclose(rows[:, 0] * 1e9, FREQUENCY, rtol=1e-12)
    for column, (row, port) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        written = rows[:, 1 + 2 * column] + 1j * rows[:, 2 + 2 * column]
        np.testing.assert_allclose(written, sweep.s[:, row, port], rtol=0.0, atol=1e-12)


def test_noise_data_are_on_port_1_in_ohm(tmp_path):
    sweep = known_sweep()
    rows = section(write(sweep, tmp_path / "known.s2p").read_text(), "[Noise Data]")
    assert rows.shape == (3, 5)

    # Gamma_opt on 50 ohm, Rn in ohm, not normalised as in version 1.0
    gamma = rows[:, 2] * np.exp(1j * np.radians(rows[:, 3]))
    z_opt = REFERENCES[0] * (1 + gamma) / (1 - gamma)
    np.testing.assert_allclose(rows[:, 1], sweep.fmin_db, atol=1e-9)
    np.testing.assert_allclose(1 / z_opt, sweep.y_opt, rtol=1e-9)
    np.testing.assert_allclose(rows[:, 4], sweep.rn, rtol=1e-9)


def test_noise_figure_agrees_with_the_fitter(tmp_path):
    sweep = known_sweep()
    found = network(read(write(sweep, tmp_path / "known.s2p")))
    for z_source in (50.0, 25.0 + 40.0j, 120.0 - 60.0j):
        expected = [NoiseParameters(fmin_db, rn, y_opt).nf_db(z_source)
                    for fmin_db, rn, y_opt in zip(sweep.fmin_db, sweep.rn, sweep.y_opt)]
        np.testing.assert_allclose(10 * np.log10(found.nf(z_source)), expected, atol=1e-9)


def test_check_catches_a_changed_file(tmp_path):
    sweep = known_sweep()
    path = write(sweep, tmp_path / "known.s2p")
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if re.match(r"\s*1\.8\s", line))
    words = lines[first].split()
    words[3] = repr(-float(words[3]))
    lines[first] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(TouchstoneError, match="s read back"):
        check(sweep, path)


@pytest.mark.parametrize("change", ["factor", "swap", "sign"])
def test_differences_see_common_faults(change):
    sweep = known_sweep()
    s = sweep.s.copy()
    if change == "factor":
        s[:, 1, 0] *= 2
    elif change == "swap":
        s = s[:, ::-1, ::-1]
    else:
        s[:, 1, 1] *= -1
    changed = Sweep(sweep.frequency, s, sweep.fmin_db, sweep.rn, sweep.y_opt)
    assert differences(sweep, changed)["s"] > 0.1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        read(tmp_path / "absent.s2p")


@pytest.mark.parametrize("edit", ["word", "short", "empty", "no_noise", "version_1"])
def test_garbled_file_raises(tmp_path, edit):
    path = write(known_sweep(), tmp_path / "known.s2p")
    text = path.read_text()
    if edit == "word":
        text = re.sub(r"(?m)^(1\.8 \S+) \S+", r"\1 abc", text)
    elif edit == "short":
        text = re.sub(r"(?m)^(2\.2(?: \S+){4}).*$", r"\1", text)
    elif edit == "empty":
        text = ""
    elif edit == "no_noise":
        text = text.split("[Noise Data]")[0] + "[End]\n"
    else:
        text = "# GHz S RI R 50\n2.2 0.1 0.2 3.0 -1.0 0.01 0.0 -0.3 0.1\n"
    path.write_text(text)

    with pytest.raises(TouchstoneError):
        read(path)


@pytest.mark.parametrize("field, value", [
    ("s",         np.full((3, 2, 2), math.nan)),
    ("s",         np.zeros((3, 2))),
    ("rn",        np.array([18.0, -1.0, 25.0])),
    ("fmin_db",   np.array([1.9, 2.1])),
    ("y_opt",     np.array([0.016, -0.014, 0.012])),
    ("frequency", np.array([1.8e9, 1.8e9, 2.6e9])),
    ("frequency", np.array(["1.8G", "2.2G", "2.6G"])),
])
def test_bad_sweep_raises(field, value):
    sweep = known_sweep()
    fields = {name: getattr(sweep, name) for name in ("frequency", "s", "fmin_db", "rn", "y_opt")}
    fields[field] = value
    with pytest.raises(TouchstoneError):
        Sweep(**fields)


def test_wrong_suffix_raises(tmp_path):
    with pytest.raises(TouchstoneError, match="s2p"):
        write(known_sweep(), tmp_path / "known.ts")
