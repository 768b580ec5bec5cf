===================
Sahna design review
===================

1. Review of the plan
=====================

The plan was reviewed before any circuit work by reviewers with no part in it,
who worked concrete cases by hand and with small numerical models. The findings
and what covers each one in this project are listed in the following table.
Runs are ``signoff run signoff/sahna.toml`` unless another is named, and every
figure quoted is from the schematic.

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
     - L_g raised to 10.5 nH and the bank range cut to 1.51 to 0.33 pF, chosen from ideal-capacitor runs before sizing. The largest step (335 MHz) is below the narrowest sub-band less 80 MHz (470 MHz).
     - band bench, per-code edges and centres; ladder table in the design notes
   * - 2
     - The MIM-corner margin assumed an LC-tank shift
     - medium
     - A 11 to 14% MIM shift moves the noise match only 1 to 4%, because C_m is in series with the gate.
     - Targets at tt set from the corner shifts. Code 0 reaches 1.66 GHz at ff_cold and 1.67 GHz at ff_hot_low, and code 7 reaches 3.05 GHz at ss_hot.
     - band bench at ss_hot and ff_cold
   * - 3
     - The C_m equation row has little headroom at low codes
     - high
     - With small D, 15% of C_m is only a few ohm of reactance, less than a 5% fitter error in X_opt.
     - D is 57 ohm or more at every centre. The row still misses, for the bank's load at mid (section 7 of the design notes), and is listed as open.
     - tuning bench, D, X_opt, R_opt, f* and match frequency per code
   * - 4
     - A code's lowest-NF frequency is not where its reactance matches
     - high
     - NF depends weakly on source reactance, so other slopes move the NF minimum.
     - Constant-Q coil model, parabola refinement of f* on a 2 MHz sweep, source-pull spread over 10 to 80 ohm and 15 to 200 ohm. The offset is printed per code (20 to 240 MHz below the match).
     - tuning bench
   * - 5
     - S11 misses -6 dB at the bottom of the band
     - high
     - With L_g of 6 nH, code 0 at 1.70 GHz gave -3.7 dB.
     - L_c 4.5 nH and L_g 10.5 nH. Code 0 has -7.0 dB at 1.65 GHz and -9.1 dB at 1.70 GHz at tt.
     - band bench, code0_s11_1p65_db and code0_s11_1p70_db
   * - 6
     - Switch junctions load mid and L_c
     - high
     - Off units put 0.4 to 0.8 pF from mid to ground at code 7, which moves the noise match far from the equation.
     - MIMs on both sides of each switch, top plates outward, switches of 12 to 40 um. Mid carries 0.089 pF at code 7, bottom plates included.
     - bank_in bench, C_bank and shunt loads at codes 0 and 7
   * - 7
     - The noise budget understated the passive losses
     - medium
     - L_g at Q 12 costs over 1 dB, leaving little room to 4.5 dB at the edges.
     - Budget redone from the schematic. NF is 3.76 dB at worst over the band at tt and 5.02 dB at the hot corners.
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
     - Every bench runs one ngspice session per deck, with its loops inside it. The whole sign-off run takes about 25 s on 8 cores.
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
     - Not built yet. No block is drawn, so every row still runs on schematics that keep their wire loads.
     - A configuration that runs every binding row on the whole amplifier with both extracted blocks and the coils is to come with the layouts. Wire loads stay in any schematic that is still simulated.
     - open item extracted_amplifier
   * - 2
     - M1's gate resistance is absent from every simulation
     - medium
     - Held for the plan. The kit model has rgatemod = 0.
     - A noisy 1.2 ohm resistor in series with M1's gate, from 112 fingers of 5 um contacted at both ends. It is 0.047 of F - 1 at the code 4 centre.
     - lna_core schematic; the project row gate_resistance on the breakdown bench
   * - 3
     - The tt ladder targets leave the top of the band bare at ss_hot
     - high
     - Fixed. The ladder is set with code 7 reaching 3.12 GHz at tt, and the table is written at ss_hot and ff_cold too.
     - Code 7 reaches 3.05 GHz at ss_hot, and overlaps are 190 MHz or more at every corner.
     - band bench at every corner; ladder table in the design notes
