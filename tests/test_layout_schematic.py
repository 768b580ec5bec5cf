# ==============================================================================
# test_layout_schematic.py  Drawn sizes taken from the schematics
# ==============================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
MIM = "sky130_fd_pr__cap_mim_m3_1"

DIFF, POLY, CAPM = (65, 20), (66, 20), (89, 44)

spec = importlib.util.spec_from_file_location("schematic", ROOT / "layout/schematic.py")
schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematic)

DECK = """\
* made-up block
.subckt other a b
xc1     a  b  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends other

.subckt block in out vss
* a comment between devices
xc1     in  out  sky130_fd_pr__cap_mim_m3_1 w=12.5 l=8
xm1     out in   vss vss  sky130_fd_pr__nfet_01v8  l=0.15 w=560
+       nf=224 ad=92.4
xr1     in  out  vss  sky130_fd_pr__res_high_po  w=0.35 l=1e2  $ feed
.ends block
"""


def write(folder, text, name="block.sp"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def test_known_deck(tmp_path):
    devices = schematic.read(write(tmp_path, DECK), "block")
    assert sorted(devices) == ["xc1", "xm1", "xr1"]
    assert devices["xc1"].nodes == ["in", "out"]
    assert (devices["xc1"].size("w"), devices["xc1"].size("l")) == (12.5, 8.0)
    assert devices["xm1"].model == "sky130_fd_pr__nfet_01v8"
    assert devices["xm1"].fingers(8) == (2.5, 28)
    assert schematic.high_po_length(devices["xr1"]) == 100.0
    assert [found.name for found in schematic.between(devices, MIM, "in", "out")] == ["xc1"]


@pytest.mark.parametrize("old, new", [
    ("w=12.5 l=8", "w=12.5 l=8x"),
    ("w=12.5 l=8", "w=12.5 =8"),
    ("xc1     in  out", "xc1     in"),
    ("+       nf=224", "+       nf=22.4"),
    ("w=0.35 l=1e2", "w=0.5 l=1e2"),
    ("xr1 ", "xc1 "),
    ("xc1     in  out  sky130_fd_pr__cap_mim_m3_1 w=12.5 l=8", "xc1     in  out  sky130_fd_pr__cap_mim_m3_1 w=12.5"),
])
def test_garbled_deck_fails(tmp_path, old, new):
    assert old in DECK
    devices = None
    with pytest.raises(schematic.SchematicError):
        devices = schematic.read(write(tmp_path, DECK.replace(old, new)), "block")
        devices["xc1"].size("l")
        devices["xm1"].fingers(8)
        schematic.high_po_length(devices["xr1"])


def test_missing_device_fails(tmp_path):
    devices = schematic.read(write(tmp_path, DECK), "block")
    with pytest.raises(schematic.SchematicError):
        schematic.find(devices, "xc2", MIM)
    with pytest.raises(schematic.SchematicError):
        schematic.find(devices, "xm1", MIM)
    with pytest.raises(schematic.SchematicError):
        schematic.read(write(tmp_path, DECK), "missing")


# ------------------------------------------------------------------------------
# Layout scripts on a copy of the schematic
# ------------------------------------------------------------------------------
def edited_copy(folder, block, edits):
    text = (ROOT / f"circuits/{block}.sp").read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count, f"{pattern} not in circuits/{block}.sp"
    return write(folder, text, f"{block}.sp")


def options(folder, copy):
    return {**os.environ, "LAYOUT_OPTIONS": f"--schematic {copy} --devices {folder} "
                                            f"--output {folder}/drawn.gds"}


def draw(folder, block, copy):
    """The layout of a block from a schematic copy, drawn as make layout draws it."""
    environment = options(folder, copy)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"layout/{block}.tcl"],
                   cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    subprocess.run([sys.executable, f"layout/{block}.py"], cwd=ROOT, env=environment, check=True)
    layout = db.Layout()
    layout.read(str(Path(folder) / "drawn.gds"))
    return layout


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def capm_sizes(layout):
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, CAPM).each()]
    return sorted(tuple(sorted((round(box.width(), 3), round(box.height(), 3)))) for box in boxes)


def gate_lengths(layout):
    """Drawn width of every transistor finger, from poly over diffusion."""
    gates = region(layout, POLY) & region(layout, DIFF)
    return sorted(round(polygon.bbox().to_dtype(layout.dbu).height(), 3) for polygon in gates.each())


def schematic_mims(path, block):
    devices = schematic.read(path, block)
    return sorted(tuple(sorted((found.size("w"), found.size("l"))))
                  for found in devices.values() if found.model == MIM)


def test_drawn_core_follows_its_schematic():
    layout = db.Layout()
    layout.read(str(ROOT / "build/gds/lna_core.gds"))
    assert capm_sizes(layout) == schematic_mims(ROOT / "circuits/lna_core.sp", "lna_core")


def test_changed_core_mim_is_drawn(tmp_path):
    copy = edited_copy(tmp_path, "lna_core", [(r"^(xcex\s.*)w=[\d.]+ l=[\d.]+", r"\1w=12 l=11.5")])
    layout = draw(tmp_path, "lna_core", copy)
    assert capm_sizes(layout) == schematic_mims(copy, "lna_core")
    assert (11.5, 12.0) in capm_sizes(layout)


def test_changed_bank_is_drawn(tmp_path):
    copy = edited_copy(tmp_path, "bank_in", [
        (r"^(xca\w+\s.*)w=[\d.]+ l=[\d.]+", r"\1w=14.6 l=14.6"),
        (r"^(xsw2\s.*)w=[\d.]+ nf=\d+", r"\1w=60 nf=12"),
    ])
    layout = draw(tmp_path, "bank_in", copy)
    assert capm_sizes(layout).count((14.6, 14.6)) == 7
    assert capm_sizes(layout) == schematic_mims(copy, "bank_in")
    # switches 0 and 1 as in the schematic, switch 2 edited to 12 fingers of 5 um
    lengths = gate_lengths(layout)
    kept = {}
    for unit in (0, 1):
        width, count = re.search(r"^xsw%d\s.*w=([\d.]+) nf=(\d+)" % unit, copy.read_text(), re.M).groups()
        finger = round(float(width) / int(count), 3)
        kept[finger] = kept.get(finger, 0) + int(count)
    assert 5.0 not in kept
    assert all(lengths.count(finger) == count for finger, count in kept.items())
    assert lengths.count(5.0) == 12


@pytest.mark.parametrize("block, pattern, replacement", [
    ("lna_core", r"^xcex\s.*\n", ""),
    ("lna_core", r"^(xcex\s.*)l=14", r"\1l=1x4"),
    ("bank_in", r"^xcb1b\s.*\n", ""),
    ("bank_in", r"^(xca2c\s.*)w=[\d.]+", r"\1w=15"),
    ("bank_in", r"^(xsw1\s.*)nf=\d+", r"\1nf=7.5"),
])
def test_bad_schematic_stops_the_script(tmp_path, block, pattern, replacement):
    copy = edited_copy(tmp_path, block, [(pattern, replacement)])
    result = subprocess.run([sys.executable, f"layout/{block}.py", "--generators"], cwd=ROOT,
                            env=options(tmp_path, copy), capture_output=True, text=True)
    assert result.returncode != 0
    assert "SchematicError" in result.stderr
