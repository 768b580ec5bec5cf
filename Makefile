# ==============================================================================
# Makefile  Simulation, tests and sign-off of the Sahna LNA
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/sahna.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := lna_core bank_in
BANDLOG := build/signoff/sahna.sim.band/spec/band/tt/post.log
RUN     ?= build/signoff/sahna

.PHONY: all install layout pictures plots sim test signoff tuning corners crossings mim-scaled route-loads \
        coil-tolerance coil-loads switch-noise coupling full-noise-check bias-lines touchstone mirror clean

all: test signoff

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# main job: the whole amplifier at tt, one sub-band per code
# drawn blocks: kit devices from Magic's generators, then placement and straps,
# both sized from the block's schematic
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/%.py layout/schematic.py circuits/%.sp
	mkdir -p build/dev build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	$(PYTHON) layout/$*.py

# layout pictures for the documents, from the drawn blocks
pictures: layout
	for cell in $(DRAWN); do $(PYTHON) layout/picture.py $$cell || exit 1; done

# datasheet plots from the tables of a signoff run
plots:
	$(PYTHON) doc/plot_datasheet.py $(RUN) $(if $(MODEL),--model $(MODEL))

sim: layout
	signoff sim $(CONFIG) band --corner tt
	@awk -F' = ' '/^code[0-7]_(low|high|centre)_ghz|^code[0-7]_nf_min_db/ { \
	    split($$1, part, "_"); code = substr(part[1], 5); key = substr($$1, length(part[1]) + 2); \
	    value[code, key] = $$2 } \
	  END { printf "%-5s %9s %9s %9s %10s\n", "code", "low GHz", "centre", "high GHz", "NF min dB"; \
	    for (c = 0; c < 8; c++) printf "%-5d %9s %9s %9s %10.2f\n", c, value[c, "low_ghz"], \
	      value[c, "centre_ghz"], value[c, "high_ghz"], value[c, "nf_min_db"] }' $(BANDLOG)

test: layout
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------
tuning:
	signoff sim $(CONFIG) tuning

corners:
	signoff sim $(CONFIG) band

# corners at the crossings of the ranges, added to the five of the configuration
crossings:
	status=0; for bench in band band_full_noise stability power tuning bank_in compression; do \
	    signoff sim tests/cases/crossings.toml $$bench --samples 0 || status=1; done; exit $$status

# core current over the reference and the bias loop's margin, the configuration's
# corners and the supply and temperature range ends at tt
mirror:
	signoff sim tests/cases/range_ends.toml mirror

# input-bank MIMs 4.6% larger on the schematic: code 7 must still reach 2.75 GHz
mim-scaled:
	$(PYTHON) benches/what_if.py mim_scaled band ss_hot ss_cold

# every coil's capacitance times 0.5 to 2: band figures at ss_hot and ff_cold, largest factor that passes
coil-tolerance: layout
	$(PYTHON) benches/coil_tolerance.py ss_hot ff_cold

# constant-Q coils without capacitance against the spiral model, band bench at ss_hot and tt
coil-loads: layout
	$(PYTHON) benches/what_if.py constant_q_coils band ss_hot tt

# noise of an on input switch against a resistor, every corner
switch-noise:
	signoff sim $(CONFIG) switch_noise --samples 0

# largest coupling of each coil pair with K above 1 and |delta| below 1 at every code
coupling: layout
	signoff sim $(CONFIG) coupling --corner ff_cold --samples 0
	@grep -E '^(bound|k[a-z]+_(limit|(plus|minus)_(limit|fail_[a-z]+))) = ' \
	    build/signoff/sahna.sim.coupling/spec/coupling/ff_cold/command.log

# switch noise restored at the bank's port against a pair at each switch, schematic
full-noise-check:
	for corner in tt ff_cold; do \
	    signoff sim $(CONFIG) full_noise_check --corner $$corner --samples 0 --schematic || exit 1; done

# input bank's bias resistors as RC lines against the kit's lumped model, band at tt and ss_hot
bias-lines: layout
	for corner in tt ss_hot; do \
	    signoff sim $(CONFIG) band_bias_line --corner $$corner --samples 0 || exit 1; done

# top level with its routes shorted, against the design
route-loads: layout
	$(PYTHON) benches/what_if.py no_routes band ss_hot
	$(PYTHON) benches/what_if.py no_routes tuning tt

# two-port with noise parameters of every code at tt, into build/touchstone/
touchstone: layout
	signoff sim benches/touchstone.toml touchstone --corner tt

clean:
	rm -rf build
