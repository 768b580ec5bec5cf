# ==============================================================================
# test_breakdown.py  Tests of the noise breakdown post script
# ==============================================================================

import importlib.util
import math
import re
from pathlib import Path

import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "breakdown_post.py"
SOURCE_V2 = 4 * 1.380649e-23 * 290 * 50.0


def run_post(folder, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("breakdown_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    module.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def write_breakdown(folder, parts, f_minus_1):
    """Gain of 1/sqrt(4kTR), so the source alone gives 1 V^2/Hz; parts are shares of it."""
    gain = 1.0 / math.sqrt(SOURCE_V2)
    total = math.sqrt(f_minus_1)
    lines = [f"inoise_spectrum = {total / gain:.12e}", f"onoise_spectrum = {total:.12e}"]
    lines += [f"{name} = {math.sqrt(value):.12e}" for name, value in parts.items()]
    (folder / "breakdown.txt").write_text("\n".join(lines) + "\n")


def test_shares_and_groups(tmp_path, monkeypatch, capsys):
    write_breakdown(tmp_path, {
        "onoise_r.xdut.xlg.rser": 0.3,
        "onoise_r.xdut.xlg.rser_thermal": 0.3,
        "onoise_r.xdut.rgate": 0.05,
        "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 0.1,
        "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8": 0.2,
        "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8.id": 0.2,
    }, 0.85)
    figures = run_post(tmp_path, monkeypatch, capsys)
    # a resistor's _thermal part and a transistor's parts repeat their totals
    assert float(figures["f_minus_1"]) == pytest.approx(0.85, abs=1e-4)
    assert float(figures["listed_f_minus_1"]) == pytest.approx(0.65, abs=1e-4)
    assert float(figures["share_xlg_rser"]) == pytest.approx(0.3, abs=1e-4)
    assert float(figures["group_xcore_transistors"]) == pytest.approx(0.3, abs=1e-4)
    assert float(figures["group_rgate"]) == pytest.approx(0.05, abs=1e-4)
    assert float(figures["nf_db"]) == pytest.approx(10 * math.log10(1.85), abs=1e-4)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run_post(tmp_path, monkeypatch, capsys)


def test_no_spectrum_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "breakdown.txt").write_text("onoise_r.xdut.rgate = 1e-9\n")
    with pytest.raises(SystemExit, match="no noise spectrum"):
        run_post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf"])
def test_non_finite_line_fails(tmp_path, monkeypatch, capsys, word):
    write_breakdown(tmp_path, {"onoise_r.xdut.xlg.rser": 0.3, "onoise_r.xdut.rgate": 0.05}, 0.85)
    text = (tmp_path / "breakdown.txt").read_text()
    garbled = re.sub(r"(?m)^(onoise_r\.xdut\.rgate) = \S+$", rf"\1 = {word}", text)
    (tmp_path / "breakdown.txt").write_text(garbled)
    with pytest.raises(SystemExit, match="onoise_r.xdut.rgate"):
        run_post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("line", [
    "onoise_r.xdut.rgate = 4.1e-10 V^2/Hz",
    "onoise_r.xdut.rgate 4.1e-10",
    "Error: no such vector onoise_r.xdut.xrgate",
])
def test_unparsed_line_fails(tmp_path, monkeypatch, capsys, line):
    write_breakdown(tmp_path, {"onoise_r.xdut.xlg.rser": 0.3}, 0.85)
    with (tmp_path / "breakdown.txt").open("a") as file:
        file.write(line + "\n")
    with pytest.raises(SystemExit, match="line 4"):
        run_post(tmp_path, monkeypatch, capsys)


def ranked_parts(rgate, others):
    parts = {f"onoise_r.xdut.xbank.r{index}": value for index, value in enumerate(others)}
    return {**parts, "onoise_r.xdut.rgate": rgate}


@pytest.mark.parametrize("rgate, others", [
    (0.004, [0.02 + 0.001 * index for index in range(14)]),
    (0.09, [0.02 + 0.001 * index for index in range(14)]),
    (0.09, [0.004 + 0.001 * index for index in range(3)]),
])
def test_rgate_share_printed_at_any_rank(tmp_path, monkeypatch, capsys, rgate, others):
    write_breakdown(tmp_path, ranked_parts(rgate, others), 0.85)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["share_rgate"]) == pytest.approx(rgate, abs=1e-4)
    listed = sorted(others + [rgate], reverse=True)[:12]
    shares = [float(value) for name, value in figures.items() if name.startswith("share_") and name != "share_rgate"]
    assert sorted(shares, reverse=True) == pytest.approx([share for share in listed if share != rgate], abs=1e-4)


def test_rgate_share_zero_without_the_resistor(tmp_path, monkeypatch, capsys):
    write_breakdown(tmp_path, {"onoise_r.xdut.xlg.rser": 0.3, "onoise_r.xdut.xrgate.r1": 0.02}, 0.85)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["share_rgate"]) == 0.0
    assert float(figures["share_xrgate_r1"]) == pytest.approx(0.02, abs=1e-4)
