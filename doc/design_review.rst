===================
Sahna design review
===================

1. Review of the plan
=====================

The plan was reviewed before any circuit work by reviewers with no part in it,
who worked concrete cases by hand and with small numerical models. The findings
and what covers each one in this project are listed in the following table.
Runs are ``signoff run signoff/sahna.toml`` unless another is named, and every
figure quoted is from the amplifier with lna_core and bank_in extracted. The
figures of sections 1 to 4 are those of the design when each fix was made,
with the constant-Q coil models of that time; section 5 gives the fixes on
the spiral coil models, and the design notes and the datasheet give the
present figures.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 25 18

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - Equal capacitance steps crowd the low centres and spread the high ones
     - high
     - With L_g of 7 to 9 nH the needed C_m spans about 10:1, so equal steps leave the top of the band uncovered.
     - L_g of 9.5 nH and a bank range of 1.70 to 0.59 pF at tt, set on the extracted amplifier. The largest step (175 MHz) is below the narrowest sub-band less 80 MHz (630 MHz).
     - band bench, per-code edges and centres; ladder table in the design notes
   * - 2
     - The MIM-corner margin assumed an LC-tank shift
     - medium
     - A 11 to 14% MIM shift moves the noise match only 1 to 4%, because C_m is in series with the gate.
     - Targets at tt set from the corner shifts. Code 0 reaches 1.60 GHz at ff_cold, and code 7 reaches 2.78 GHz at ff_slow_passives and 2.81 GHz at ss_hot and ss_cold.
     - band bench at ss_hot and ff_cold
   * - 3
     - The C_m equation row has little headroom at low codes
     - high
     - With small D, 15% of C_m is only a few ohm of reactance, less than a 5% fitter error in X_opt.
     - D is 49 ohm or more at every code's lowest-NF frequency. The row holds at 13.3% at worst over the five corners (section 7 of the design notes) and at 14.0% at worst over the crossings of the ranges.
     - tuning bench, D, X_opt, R_opt, f* and match frequency per code
   * - 4
     - A code's lowest-NF frequency is not where its reactance matches
     - high
     - NF depends weakly on source reactance, so other slopes move the NF minimum.
     - Constant-Q coil model, parabola refinement of f* on a 2 MHz sweep, source-pull spread over 10 to 80 ohm and 15 to 200 ohm. The offset is printed per code, with the full network's match frequency beside it (f* lies from 41 MHz above the equation's match at code 0 to 95 MHz below it at code 7, tt).
     - tuning bench
   * - 5
     - S11 misses -6 dB at the bottom of the band
     - high
     - With L_g of 6 nH, code 0 at 1.70 GHz gave -3.7 dB.
     - L_c 4.2 nH and L_g 9.5 nH. Code 0 has -7.8 dB at 1.65 GHz and -9.9 dB at 1.70 GHz at tt.
     - band bench, code0_s11_1p65_db and code0_s11_1p70_db
   * - 6
     - Switch junctions load mid and L_c
     - high
     - Off units put 0.4 to 0.8 pF from mid to ground at code 7, which moves the noise match far from the equation.
     - MIMs on both sides of each switch, top plates outward, the smaller on mid, switches of 8 to 27 um. Mid carries 0.064 pF at code 7, bottom plates and wiring included.
     - bank_in bench, C_bank and shunt loads at codes 0 and 7
   * - 7
     - The noise budget understated the passive losses
     - medium
     - L_g at Q 12 costs over 1 dB, leaving little room to 4.5 dB at the edges.
     - Budget redone from the transistor runs. NF is 3.18 dB at worst over the band at tt and 4.51 dB at ss_hot, and 3.31 and 4.65 dB with the switches' full noise.
     - band bench at tt and ss_hot; breakdown bench at the code 4 centre
   * - 8
     - The tuning bench could mix two mismatch samples
     - medium
     - A source-pull deck with another device order draws other mismatch values for M1 and the mirror.
     - The source-pull circuit is made from the top-level netlist by cutting the gate coil only, so every block keeps its order. Both core currents are printed and the bench fails beyond 0.1%.
     - tuning bench with ten samples
   * - 9
     - The fitter let garbled sweeps through
     - medium
     - A shuffled NF column or points at one reactance fit with small residual and non-physical results.
     - The fitter rejects ill-conditioned sets, residuals above 0.02 dB and non-physical results.
     - tests/test_fitter.py with the cases in tests/cases/fitter/
   * - 10
     - CI time holds only with one ngspice session per deck
     - low
     - One ngspice start per source impedance would take minutes per corner.
     - Every bench runs one ngspice session per deck, with its loops inside it. The sign-off run of the amplifier took about 8 minutes on 8 cores in CI, most of it the compression bench's transients on the extracted core.
     - the CI log

2. Second review
================

A second reading of the plan and the specification raised three cases. The
result of each is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 22 15

   * - No.
     - Case
     - Severity
     - Result
     - Fix, or reason for none
     - Covered by
   * - 1
     - Once blocks are drawn, no run puts both extracted blocks into the whole amplifier
     - high
     - Fixed. lna_core and bank_in are drawn, and signoff/sahna.toml takes both layouts, so every row, at every corner and in the mismatch run, runs on the amplifier with both blocks extracted.
     - The drawn blocks' schematics hold kit devices only. bank_out and bias keep their estimated wire loads, and the top level keeps estimated loads for the routes to the coils.
     - signoff run on signoff/sahna.toml, whose cells files are headed as extracted by Magic
   * - 2
     - M1's gate resistance is absent from every simulation
     - medium
     - Held for the plan. The kit model has rgatemod = 0.
     - A noisy resistor in series with M1's gate, now 2.37 ohm in the top level from the drawn fingers and gate feed (see findings 14 and 16 below). It is 0.080 of F - 1 near the code 4 centre.
     - lna_core schematic; the project row gate_resistance on the breakdown bench
   * - 3
     - The tt ladder targets leave the top of the band bare at ss_hot
     - high
     - Fixed. The ladder is set with code 7 reaching 3.12 GHz at tt, and the table is written at ss_hot and ff_cold too.
     - Code 7 reaches 3.05 GHz at ss_hot, and overlaps are 190 MHz or more at every corner.
     - band bench at every corner; ladder table in the design notes

3. Review after the first cut
=============================

The plan was changed after the first cut (input bank unit, ladder range, gate
coil, gate resistance in the top level, every row judged on the extracted
blocks) and read again against the first-cut circuits. Five findings were made.
What covers each one is listed in the following table, with figures from the
amplifier with both blocks extracted unless the run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 25 18

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 11
     - The fixed part of the bank is no whole number of unit cells
     - high
     - A fixed capacitance of 0.62 pF from 0.179 pF cells is 3.46 cells. Four cells lower code 7's top edge by about 140 MHz at the slow corners, and three raise its f* and the C_m error.
     - The switched units are identical cells (10.3 um on the mid side, 18 um on the rf_in side), and the fixed part is one 16.4 um plate of its own size.
     - tests/test_bank_layout.py, which compares every drawn cell group with the schematic to 1%; band bench at ss_hot and ss_cold
   * - 12
     - Extraction pushes code 7's top edge below its target at the slow corners
     - medium
     - The metal4-over-metal3 coupling adds about 4.6% to every MIM, and the bottom plates add load at mid, so a ladder set on the schematic loses about 40 MHz at the top.
     - The ladder was set on the extracted amplifier (Sahna design failures, section 9). Code 7 reaches 2.81 GHz at ss_hot and ss_cold, and 2.92 GHz in the schematic run with every input-bank MIM 4.6% larger.
     - make mim-scaled; band bench at every corner
   * - 13
     - The routes between the drawn core and the coils are in no netlist
     - medium
     - The coils lie outside the drawn blocks, so the wiring at rf_in, mid, gate, src and tank is in no extraction.
     - The top level first carried marked estimated loads of 10 to 15 fF for those five routes. Each route is now modelled from the floor plan with its resistance, inductance and capacitance (finding 16).
     - make route-loads (band at ss_hot and tuning at tt, with the routes and with them shorted)
   * - 14
     - The gate resistance of the drawn M1 is several times the first estimate
     - medium
     - The generator contacts fingers shorter than 0.26 um at one end each, so 112 fingers of 5 um give about 4.7 ohm, which adds about 0.27 dB of NF.
     - M1 has 224 fingers of 2.5 um. Poly, contacts and pad necks give 2.0 ohm, and the drawn feed 0.37 ohm more, 0.080 of F - 1 near the code 4 centre. NF at ss_hot is 4.51 dB.
     - breakdown bench at tt and the project row gate_resistance; band bench at ss_hot
   * - 15
     - An off switch with its source on rf_in conducts under a moderate input
     - medium
     - The compression bench put the one-MIM unit's failing level 0.22 dB below the P1dB at tt and 3.03 dB below it at ff_hot_low.
     - Each unit now has a MIM on each side of its switch, and both nodes sit at vdd when it is off. No node moves by more than 2 mV at +8 dBm, 8.9 dB or more above the P1dB.
     - compression bench and the project row switch_off_margin at every corner

4. Review of the drawn amplifier
================================

After every row was met with both blocks extracted, copies of the sign-off
decks were run with one physical effect added at a time: resistance and
inductance on the routes to the coils, coupling between coils, the full
thermal noise of the input switches, and fast transistors with slow passives.
The cascode gate's decoupling and the decks' dependence on one ngspice setting
were read from the netlists and runs. The findings are listed in the following
table. Figures after the fix are from ``signoff run signoff/sahna.toml`` with
both blocks extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 25 18

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 16
     - The routes to the coils had capacitance only
     - high
     - 100 um of 3 um metal4 is about 1.6 ohm and 0.09 nH. With 1.57 ohm at mid, gate and src, S21 at ss_hot fell from 10.51 to 9.54 dB and NF rose from 4.87 to 5.40 dB. M1's 1 um metal1 gate spine, fed from one end, added about 1.3 ohm that no netlist held.
     - The five routes of the datasheet's floor plan are strips of metal5 over metal4 in the top level, with the kit's metal resistors, their inductance and their capacitance. The src route's 0.013 nH is counted in L_s. A metal4 spine stitched to every gate rail leaves 0.37 ohm of feed, added to R_g (2.37 ohm). The routes cost 0.16 dB of S21 and 0.03 dB of NF at ss_hot, and 0.03 points of the C_m error at tt.
     - every row; ``make route-loads``; tests/test_gate_feed.py
   * - 17
     - Coupling between the coils can make the amplifier unstable
     - high
     - At ff_cold, L_g coupled to L_d at k = -0.02 gave a least Rollett K of 1.19, and L_c coupled to L_d at k = -0.02 gave 0.97, 0.79 once L_c became 5.0 nH (code 0, 1.33 GHz).
     - The output bank has 3 ohm of poly in series with its coupling capacitor, which damps the output below the band. The stability bench runs every code with each pair coupled at k = +0.02 and -0.02, and the least K is 1.18 at ff_cold. The coupling limits and placement are in the datasheet.
     - stability bench at every corner, project rows rollett_k_coupled and delta_coupled; ``make coupling``
   * - 18
     - The NF rows missed part of the input switches' thermal noise
     - medium
     - The kit's nfet_01v8 under ngspice's BSIM4.5 holistic noise makes only 0.33 (ff_cold) to 0.84 (ss_hot) of the thermal noise of an on switch's resistance. Restored, NF at the centres rose by up to 0.14 dB at tt and 0.24 dB at ff_cold.
     - The band_full_noise bench measures each switch's resistance and noise share at the corner and restores the missing part of every on unit, referred to the bank's port, as a noisy resistor in series with an equal noiseless negative one. Worst NF with it is 3.31 dB at tt and 4.65 dB at ss_hot. Placed at each switch on the schematic bank, the same restoration gives NF within 0.003 dB at tt and ff_cold.
     - band_full_noise bench at every corner, project rows nf_full_noise_typ and nf_full_noise; ``make full-noise-check``
   * - 19
     - The cascode gate was not an RF ground
     - medium
     - The 0.8 pF MIM at M2's gate is about 90 ohm at 2.2 GHz, while its comment said below 1 ohm, and the mirror's 0.8 pF had the same comment.
     - The cascode gate has a 30 x 30 um MIM (1.8 pF, 40 ohm at 2.2 GHz) with its own return to the substrate ring. On the schematic at ss_hot an ideal 100 pF would add only 0.20 dB of S21 more. The mirror's MIM grounds the far end of the 20 kohm gate feed, and its comment says so.
     - band bench at ss_hot, stability bench at ff_cold
   * - 20
     - The C_m row failed with fast transistors and slow passives
     - high
     - At 1.98 V, 27 C, code 0's error was 22.0%, because its flat NF curve holds its lowest-NF frequency near 2.0 GHz while the MIMs are 11% high.
     - That crossing is a sign-off corner (ff_slow_passives). L_c is 5.0 nH and L_s 0.40 nH (Sahna design failures, sections 15 and 16). The error is 12.4% there and 13.3% at worst (ff_cold, code 7).
     - tuning and band benches at every corner
   * - 21
     - The figures depend on one ngspice setting
     - low
     - Without ngspice's HSPICE compatibility (ngbehavior=hsa), which the sign-off tool sets, the ss_hot band deck gave S21 of 9.57 dB instead of 10.51 dB.
     - The README names the setting, and every Touchstone file carries it in a comment line.
     - none, a statement

5. Review of the coil models
============================

The drawn amplifier met every row on coil models that had no capacitance and
whose loss stayed at its 27 C, typical-metal value, while the routes beside
them, in the same metal, followed temperature and the resistor corner. Copies
of the sign-off decks were run with spiral-like coils, and the measurement
code was mutated on a copy. The findings are listed in the following table.
Figures after the fix are from ``signoff run signoff/sahna.toml`` with both
blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 25 18

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 22
     - The coil models have no capacitance
     - high
     - The kit's own 9.92 nH spiral (sky130_fd_pr__ind_05_220) has 223.7 fF from each end to the substrate through 5.358 kohm and 205 fF across, and resonates at 3.53 GHz with one end grounded. With that capacitance scaled per nH on every coil, the 9.5 nH gate coil acts as about 14 nH at 2.2 GHz, 470 MHz of 1.7 to 2.7 GHz lay in no sub-band at tt and the C_m error reached 64%.
     - Every coil is a lumped spiral with the kit's capacitance scaled per nH. The gate coil is 5.5 nH (resonant at 6.4 GHz), M1 has a 0.40 pF gate-source MIM, the shunt coil is 4.9 nH, the load coil 4.5 nH, and the bank and output tank were sized again (Sahna design notes, sections 1 to 7). Every row holds at the five corners and in the mismatch run.
     - every row; tests/test_coil.py (Q and self-resonance against worked values and against ngspice); ``make coil-tolerance``, ``make coil-loads``
   * - 23
     - The coil loss stays at its 27 C, typical-metal value
     - high
     - With the coils' loss following metal5's temperature coefficients only, S21 at ss_hot fell from 10.65 to 9.81 dB and NF rose from 4.51 to 4.95 dB on the design of the time.
     - The winding resistance scales with the corner's rm5 against 0.0285 ohm/sq and with metal5's tc1 and tc2 from 30 C, so Q 12 becomes 9.3 at 125 C and 8.0 at ss_hot. The 4.5 nH load coil and 25 to 80 um input switches hold S21 at 11.95 dB and NF at 5.40 dB at ss_hot.
     - band and band_full_noise benches at ss_hot; tests/test_coil.py
   * - 24
     - The C_m row's figure is computed where no test reaches
     - high
     - The tuning bench took max(abs(error)) itself instead of the tested worst pick, and with abs removed a code at -20% passed every test.
     - The bench prints the figure from sahna.tuning.worst_error, and its main path is tested with stubbed decks and unequal errors in both orders. The equation now takes each coil model's measured impedance at the frequency, and the figure with the drawn values is printed beside it.
     - tests/test_tuning_bench.py; tuning bench at every corner

6. Review of device voltages and bias
=====================================

The drawn amplifier was read for the voltages across each device under a
large input and for the core current against its reference, with copies of
the compression and power benches at ff_cold and the slow corners. The
findings are listed in the following table. Figures after the fix are from
``signoff run signoff/sahna.toml`` with both blocks extracted, unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 25 18

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 38
     - The off switches of the input bank are overstressed
     - high
     - Both nodes of an off switch sat at vdd with 0 V on its gate, and an on switch held vdd on its gate against nodes that swing about 0 V. At ff_cold and -8 dBm the input switches reached 2.17 V (code 7) and 2.06 V (code 0), against the 1.98 V top of the supply and the 1.95 V that the kit's models cover.
     - The bias block sets vgh (0.94 vdd) for the switch inverters of both banks, mid (0.75 vdd) for an off input unit's nodes, and vgh-level copies of the bits for the banks' inverters. The switches are 7% wider for the bank's Q. The input bank's largest terminal voltage is 1.976 V at ff_slow_passives and 1.92 V at ff_cold, and its largest forward bias 0.17 V, up to each code's input P1dB.
     - rows device_voltage_bank_in and junction_bank_in (compression bench, codes 0 and 7, every corner); planted fault off_node_from_vdd
   * - 39
     - The core current follows process and supply far more than planned
     - medium
     - The minimum-length diode sat at 0.77 V while M1's drain sat higher, so the ratio to the reference ran from about 50 to 81 against the designed 61.5 (8.30 mA at ff, -40 C and 1.98 V).
     - A replica of the cascode (M3 and M4 at M1 and M2 over 64) with a resistor level shift from the reference node. The ratio stays within 3.5% of 64 at the five corners and the range's ends, the loop has over 95 degrees of phase margin, and the reference keeps 0.35 V at ss_cold.
     - rows mirror_ratio, reference_headroom and bias_loop_margin (mirror bench, every corner); ``make mirror`` at the range's ends
   * - 40
     - The tank's devices exceed 1.98 V at the input P1dB
     - high
     - M2's drain and each off output switch's node follow the tank, which swings about vdd by up to 1.8 V at the P1dB: 3.77 V on M2 and 3.56 V on an output switch at ff_cold.
     - Output bank fixed: each switch is a stack of three nfet_01v8 in isolated p-wells with gate, well and DC feeds, 1.885 V at ff_cold up to the input P1dB. The core is not fixed. M2's body on its own source left 2.39 V, two stacked cascodes cost 0.16 dB of NF at ss_hot where 0.10 dB is left, and a thick-oxide cascode read 3.38 V (Sahna design notes, section 17). The core row stays open with its figure of 3.64 V.
     - rows device_voltage_bank_out and junction_bank_out (compression bench, every corner); row device_voltage_core, in signoff/pending

7. Review of the measurement code
=================================

The measurement code was mutated on a copy, one slip at a time, and each slip
that no test caught is a finding. Each fix came with a test that was run
against its slip and failed, and every project test passes on the fixed code.
The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 25 18

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 41
     - The tuning analysis extrapolates f* off its grid
     - high
     - With code 7's source-pull tables cut at 2.40 GHz (f* 2.476 GHz) the C_m error read 13.30% instead of 11.13%, with exit 0, and a failed match-frequency search became nan.
     - f* must lie on a rising source-pull grid, and both match-frequency searches raise instead of returning nan, which stops the tuning bench with its reason.
     - tests/test_procedure.py, tables cut above, below and out of order
   * - 42
     - The error-split tests check only identities
     - medium
     - Adding L_c's admittance to the bank instead of removing it moved code 0's network part and every test passed. The capacitance tests compared farads with pytest's default absolute tolerance of 1e-12, so they passed within 1 pF, and one hand value was wrong by 7 aF.
     - C_full is tested against a closed-form lossless pi, both alone and through the whole analysis, and every capacitance test compares with no absolute tolerance.
     - tests/test_tuning.py, tests/test_procedure.py
   * - 43
     - The breakdown post drops lines it cannot read
     - high
     - With rgate's line set to nan the post exited 0 and printed no share_rgate, so the gate_resistance row rested on an absent figure.
     - Any line that is not a finite figure fails the post, and share_rgate is printed at any rank.
     - tests/test_breakdown.py
   * - 44
     - Nothing pins the 290 K NF expression
     - medium
     - 4kTR changed to 2kTR in the Python expression, or 290 to 300 in the band deck's line, passed every test.
     - A deck of a 50 ohm port and 50 ohm in series at 16.85 C must give 3.0103 dB through both expressions. The circuit temperature is set, because in ngspice 45 a resistor's own temp= left its noise at 317 K.
     - tests/test_noise_figure.py
   * - 45
     - The full-noise bench's deck generation is untested
     - high
     - Skipping the port restoration, reversing the per-code resistances, a 25 ohm reference in the NF expression, code numbers shifted by one, the reset before each noise run dropped or the bits taken MSB first all passed every test.
     - The amplifier deck is built by one function, and its tests check the restoration pair at the bank's port, its value per code with unequal values, the 50 ohm NF expression, a reset before each code and the bit order of both decks.
     - tests/test_fullnoise.py
   * - 46
     - Picks in the outside-CI benches are unpinned
     - medium
     - full_noise_check took max instead of max by magnitude, and coupling took max over the two signs and could label its tables one step off, with every test passing.
     - The picks are tested functions, checked with unequal values in both orders, and each coupling table is named from its coefficient.
     - tests/test_fullnoise.py, tests/test_coupling.py
   * - 47
     - Guards that pass on bad data
     - medium
     - A nan core current passed the same-sample guard of the tuning and model benches, what_if changed nothing silently when no MIM line matched, and the compression post printed node_moved_dbm and node_held_to_end as constants.
     - Core currents must be finite and positive, what_if fails before its runs when it has nothing to change, and the two constant lines are gone, since the post already fails when a node moves.
     - tests/test_tuning_bench.py, tests/test_model_bench.py, tests/test_what_if.py

8. Review of the drawn blocks' resistance
=========================================

The extraction holds capacitance only, so the drawn blocks were read with
klayout.db on the built GDS for the resistance and current density of their
wiring. The findings are listed in the following table. Figures after the fix
are from ``signoff run signoff/lna_core.toml`` and ``signoff run
signoff/bank_in.toml``, each ending in SIGNOFF PASS, unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 25 18

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 48
     - The gate feed's figure left out the pads' contacts
     - low
     - The feed network put the route's landing at the lowest stitch and left out each gate pad's mcon (9.3 ohm, over 224 pads), and gave 0.32 ohm.
     - The network lands on the gate pin's pad and puts each finger load behind its mcon, 0.371 ohm, against 0.366 ohm from a resistor mesh of the drawn gate net with every cut. R_g is 2.37 ohm in the top level.
     - tests/test_gate_feed.py, against the GDS
   * - 49
     - The tank bus exceeds the current-density limits
     - medium
     - At 6.5 mA the tank bus and its exit carried 1.18 mA/um of metal3, against 1.0 mA/um; the straps carry 0.68 to 0.71 mA/um of metal2, against 0.78 mA/um.
     - Limits stated from the kit's technology LEF scaled to 125 C (design notes, section 8). The tank exit covers the strap ends of M2's two middle rows, so each bus section carries one row, 0.59 mA/um, and the exit 0.51 mA/um, with no area added.
     - tests/test_current_density.py, over the GDS
   * - 50
     - The input switches' straps have too few vias
     - medium
     - One via1 a finger strip gave 5.8, 4.5 and 3.9 ohm of strap resistance in units 0, 1 and 2 at typical, 20 to 44% of their on-resistance of 28.3, 15.7 and 8.9 ohm, all missing from the extraction.
     - Six via1 a strip under 1.92 um straps and 2 x 2 um via2 pads: 1.70, 1.35 and 1.19 ohm, carried in the noise budget as about 0.02 dB of NF at tt (an estimate, not a run). bank_in grows to 19513 um2.
     - the design notes' budget; DRC and LVS of bank_in
   * - 51
     - The input bank's bias resistors are RC lines at RF
     - medium
     - Each 100 um res_high_po carries 14.6 fF with its fringe, so at 2.2 GHz it loads its switch node with about 32 kohm, not the 100 kohm of the kit's lumped model.
     - No res_high_po feed avoids it, so the band_bias_line bench runs the band sweep with every feed as a 16-section line: NF rises by up to 0.06 dB (code 7), and the worst NF at ss_hot from 5.247 to 5.307 dB. The rows are judged on the kit's lumped model.
     - ``make bias-lines``, outside CI
   * - 52
     - The core's interior tap column has no metal
     - low
     - The interior substrate tap column had licons but no mcon or metal1, 1.0 kohm of li end to end. The cascode MIM already returns through its own metal3 sheet and vias.
     - The column is strapped in metal1 with 90 mcons and joins the ring at both ends.
     - DRC and LVS of lna_core
