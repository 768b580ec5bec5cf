=========================
Sahna design notes
=========================

The drawn core of Sahna is lna_core and bank_in. Unless a section names another
run, every figure in these notes comes from ``signoff run signoff/sahna.toml``
with both drawn blocks extracted (capacitance only), the spiral coil models attached
and the routes to the coils modelled in the top level (section 13), while
bank_out and bias are simulated from their schematics with estimated wire
loads. Figures marked schematic come from ``signoff sim signoff/sahna.toml
BENCH --schematic``, in which the drawn blocks are simulated from their
schematics, which hold kit devices only. The bench that printed each figure is
named beside its table.

1. Operation
============

The 50 ohm source sees the shunt coil L_c first. Together they present
R' + jX' = 1/(1/50 + Y_Lc), which for an ideal coil gives Q = R_s/(wL_c),
R' = R_s/(1 + Q^2) and X' = R'Q. The series bank C_m and the gate coil L_g
follow, so the source reactance at the gate is X' + X_Lg - 1/(wC_m), with
X_Lg the reactance of L_g's series branch. The noise figure at a frequency is
lowest when that reactance equals X_opt of the degenerated core, which gives
the C_m equation

    C_m = 1/(w D),  D = X' + X_Lg - X_opt.

Each code selects one C_m and with it the frequency where the reactance
matches. R' is not tuned, and the S11 that this costs at the sub-band edges is
accepted within the -6 dB limit. The output bank tunes the load tank with the
same code, so the gain peak follows the sub-band.

The coils are L_c = 4.9 nH, L_g = 5.5 nH and L_s = 0.40 nH at Q 12, and
L_d = 4.5 nH at Q 10. The chip provides 0.387 nH for L_s, because the src
route adds 0.013 nH. Each coil is a lumped model of a SKY130 metal5 spiral
(circuits/coil.sp): the winding, L in series with its resistance, a
capacitance across it and a capacitance from each end to the substrate, each
through its resistor, all scaled per nH from the kit's 9.92 nH
sky130_fd_pr__ind_05_220. The winding resistance gives the coil's Q at
2.2 GHz, 27 C and typical metal, with one end grounded, and follows the
corner's metal5 sheet resistance and metal5's temperature coefficients. The
coils at the corners are listed in the following table (sahna.coil, which
tests/test_coil.py compares with ngspice).

====  ========  =====  =======  ======  =======  ===============  ==========
coil  L         Q      Q 125 C  ss_hot  ff_cold  X at 2.2 GHz     resonance
====  ========  =====  =======  ======  =======  ===============  ==========
L_c   4.9 nH    12     9.22     7.92    18.0     as 5.4 nH        7.17 GHz
L_g   5.5 nH    12     9.30     8.02    17.7     as 6.2 nH        6.38 GHz
L_s   0.387 nH  12     8.96     7.60    19.3     as 0.387 nH      none
L_d   4.5 nH    10     7.61     6.51    15.3     as 4.9 nH        7.81 GHz
====  ========  =====  =======  ======  =======  ===============  ==========

The spirals' capacitance shaped the design. The 9.5 nH gate coil of the
earlier design resonates at 3.7 GHz as a spiral and acts as about 14 nH at
2.2 GHz, so the gate coil is now 5.5 nH and M1 carries a gate-source MIM that
lowers X_opt to what it can cancel (section 2). At ss_hot the coils' Q falls
to 6.5 to 8.0, which sets the load coil (section 6) and the shunt coil
(section 7), and at ff_cold it rises to 15 to 18, which sets the tank damping
(section 14).

2. Core and bias
================

The core sizes are listed in the following table, with the operating point of
the power bench at tt.

================  ==========================  ==============================================
device            size                        reason
================  ==========================  ==============================================
M1                224 x 2.5 um / 0.15 um      current density for NFmin at 6.4 mA
gate-source MIM   14 x 14 um, 0.40 pF         X_opt of 56 ohm at 2.2 GHz, which the 5.5 nH
                                              gate coil can cancel
gate resistance   2.37 ohm, noisy             poly fingers contacted at one end, contacts,
                                              necks, and the drawn gate feed
M2                56 x 5 um / 0.15 um         half of M1, less drain load on the tank
cascode gate MIM  30 x 30 um, 1.8 pF          40 ohm at 2.2 GHz, the largest single unit
replica M3, M4    8.75 um and 4.375 um        M1 and M2 over 64, M4's gate on vdd
R_bias            20 kohm res_high_po         0.008 of F - 1 at the code 4 centre
L_s               0.40 nH, Q 12               real part of the input near R'
supply current    6.42 mA at tt               reference current of 100 uA included
================  ==========================  ==============================================

A wider M1 was tried first. With 448 fingers and an 8.5 um gate-source MIM at
the same current, the fitted NFmin at 2.2 GHz rose from 0.88 to 1.56 dB at tt
on the schematic, because the current density halves (Sahna design failures,
section 21). The MIM on the 224-finger device brings X_opt from 88 to 58 ohm
for an NFmin of 1.18 dB, and the drawn core keeps its gate feed. Its top plate
is on the gate and its bottom plate on src, the low-impedance side.

The kit's generator contacts fingers of 0.15 um length at alternate ends, one
contact each. The poly gate resistance is therefore 48 ohm/sq x 16.7 sq / 3
over 224 fingers (1.19 ohm), plus 145 ohm per contact over 224 contacts
(0.65 ohm) and a pad neck of 0.73 squares per finger (0.16 ohm). The gate
feed adds 0.37 ohm. It is a metal4 spine over the metal1 one, stitched to each
of the nine metal1 rails, and sahna/gate_feed.py solves its network with the
224 finger loads spread along the rails, each behind its pad's mcon, fed from
the gate pin's pad (``python3 -m sahna.gate_feed``). A resistor mesh of the
drawn gate net on metal1 to metal4 with every cut, read from the GDS, gave
0.366 ohm. The
resistor sits in the top level between the gate route and the core, because
the kit model has none and the drawn block's schematic may hold kit devices
only. The project row gate_resistance holds its share of F - 1 above 0.005
(0.076 at the code 4 centre at tt, breakdown bench).

The cascode gate's 1.8 pF MIM returns to the substrate ring through its own
metal3 sheet and via row. The bias is a replica of the cascode (section 18),
so the core current follows the reference over process, supply and
temperature, and the gate line's MIMs ground the far end of the 20 kohm gate
feed at RF.

3. Noise parameters and the C_m curve
=====================================

The tuning bench fits the four noise parameters of the degenerated core (gate
route, gate resistance, core, L_s, bias feed, the whole output side and L_g's
gate-end branch) from a source-pull of 16 impedances at L_g's gate end, at
every 10 MHz from 1.2 to 3.4 GHz. In the same run it measures the bank's
two-port between the rf_in and mid routes' outer ends and the two input
coils' own two-ports. The figures at each code's lowest-NF frequency f* at tt
are listed in the following table (tuning bench of ``.ci/run`` on a clean
clone, lna_core and bank_in extracted).

====  =====  =====  =====  =====  =====  =====  =====  =======  =======
code  f*     R_opt  X_opt  R'     X'     X_Lg   D      C_bank   C_eq
====  =====  =====  =====  =====  =====  =====  =====  =======  =======
0     1.905  31.7   61.6   30.3   22.3   72.2   32.9   2.565    2.541
1     1.937  31.2   60.5   30.7   22.2   73.7   35.3   2.312    2.325
2     1.976  30.6   59.3   31.2   22.1   75.5   38.3   2.051    2.105
3     2.024  29.9   57.8   31.9   22.0   77.7   41.9   1.798    1.876
4     2.087  29.1   55.9   32.6   21.8   80.7   46.6   1.534    1.637
5     2.170  28.1   53.6   33.6   21.5   84.8   52.6   1.284    1.394
6     2.287  26.8   50.6   34.9   21.0   90.6   61.1   1.027    1.140
7     2.452  25.3   46.7   36.5   20.3   99.3   72.9   0.779    0.891
====  =====  =====  =====  =====  =====  =====  =====  =======  =======

Frequencies are in GHz, resistances and reactances in ohm, and capacitances in
pF. R' crosses R_opt near code 1 and lies above it at the higher codes. The
shunt coil was made larger than the noise match alone asks for, because the
hot coils' and the switches' loss counts less against a larger source
resistance. From 3.8 to 5.3 nH it lowered the worst NF at ss_hot by about
0.6 dB on the schematic (Sahna design failures,
section 24).

4. Ladder
=========

The ladder was set on the amplifier with both blocks extracted. The bank
realises C_bank of 2.57 pF at code 0 and 0.78 pF at code 7 at tt, measured
between the outer ends of the rf_in and mid routes. The sub-bands at tt are
listed in the following table (band bench, lowest NF over each sub-band).

====  ======  ======  ======  =======
code  low     centre  high    NF min
====  ======  ======  ======  =======
0     1.43    2.010   2.59    2.62
1     1.47    2.040   2.61    2.64
2     1.52    2.085   2.65    2.67
3     1.58    2.130   2.68    2.70
4     1.66    2.210   2.76    2.73
5     1.76    2.285   2.81    2.77
6     1.92    2.410   2.90    2.79
7     2.13    2.575   3.02    2.78
====  ======  ======  ======  =======

Frequencies are in GHz and NF in dB. Every sub-band is limited by S11 at tt.
The same ladder at every corner is listed in the following table (band bench).

================  ===================  ====================  =============  ==========  ========
corner            code 0 lowest point  code 7 highest point  least overlap  least step  S21 min
================  ===================  ====================  =============  ==========  ========
tt                1.43 GHz             3.02 GHz              770 MHz        30 MHz      14.80 dB
ss_hot            1.40 GHz             2.75 GHz              630 MHz        25 MHz      12.40 dB
ss_cold           1.39 GHz             2.94 GHz              790 MHz        25 MHz      15.36 dB
ff_cold           1.54 GHz             3.08 GHz              720 MHz        25 MHz      16.23 dB
ff_slow_passives  1.35 GHz             2.94 GHz              810 MHz        25 MHz      14.16 dB
================  ===================  ====================  =============  ==========  ========

At ss_hot the sub-bands are limited by NF at both edges, and code 7 reaches
2.75 GHz with NF of 5.25 dB at worst. The replica bias gives ss_hot 6.17 mA
against 5.40 mA with the diode mirror, which raised code 7's highest point
there from 2.72 GHz. The top of the band at ss_hot and the C_m error of code 7
at ss_hot pull the fixed plate in opposite directions (section 7).

5. Banks
========

Each input unit is a MIM on each side of an nfet_01v8 switch, top plates
outward, and both switch nodes are biased from the bit through 100 kohm of
res_high_po from the bias block's levels, so an off switch has 0 V on its
gate and 0.75 vdd on both nodes (section 17). The
mid-side cell is 12.88 um (0.340 pF) and the rf_in-side cell 22.49 um
(1.025 pF), 0.255 pF in series. Units 0, 1 and 2 use one, two and four cells
a side, the fixed part is one 18.59 um plate (0.70 pF), and the switches are
26.75, 48.15 and 85.6 um wide in fingers of 5.35 um, 7% wider than the 25, 45
and 80 um of attempt 30, since their gates now sit at 0.94 vdd. The layout scripts read every size
from the schematic. The switches are 2.5 to 3 times the earlier design's,
because at ss_hot their noise set the worst NF (Sahna design failures,
section 24), and their present size holds the bank's Q at 10 or more at every
code's centre at tt (section 16). The bank's Q at the centres is listed in the
following table (model bench), where code 7, with every unit off, has no
series loss to resolve.

================  =====  =====  =====  =====  =====  =====  =====
corner            0      1      2      3      4      5      6
================  =====  =====  =====  =====  =====  =====  =====
tt                10.5   10.7   11.3   11.7   15.3   18.1   32.1
ss_hot            6.4    6.6    7.0    7.3    9.4    11.1   18.9
ff_cold           18.7   19.0   20.1   20.9   28.6   34.2   66.6
================  =====  =====  =====  =====  =====  =====  =====

Each switch finger strip carries a column of six via1 under metal2 straps
1.92 um wide, and each switch node reaches its metal3 tab through a 2 x 2 um
via2 pad of 25 cuts. The extraction holds capacitance only, so the resistance
of these straps is in no run. It is listed in the following table, computed
from the kit's sheet and cut resistances (typical, and the high resistor
corner of ss_hot at 27 C) with the strips and straps taken as uniformly fed
lines. The single via1 a strip of the earlier straps is given beside it.

======  ==========  ===================  ===================  ==================
unit    on, tt      earlier, typ / high  straps, typ / high   share of on, tt
======  ==========  ===================  ===================  ==================
0       28.3 ohm    5.8 / 12.0 ohm       1.70 / 2.88 ohm      6.0%
1       15.7 ohm    4.5 / 8.8 ohm        1.35 / 2.18 ohm      8.6%
2       8.9 ohm     3.9 / 7.0 ohm        1.19 / 1.81 ohm      13%
======  ==========  ===================  ===================  ==================

The strap resistance is carried in the noise budget. It makes full thermal
noise beside the switches' 0.78 of their own, so scaled from the switches'
0.094 of F - 1 at the code 4 centre it adds about 0.009 of F - 1, or about
0.02 dB of NF at tt. This is an estimate from the breakdown shares, not a run.

Both switch nodes are fed through 100 um of res_high_po (100.5 kohm at tt in
the kit's model). The kit puts the body's area capacitance at the two ends,
about 3.5 fF, but the body also has 55 aF/um of fringe on each edge, so the
feed is an RC line of 14.6 fF with wRC of 20 at 2.2 GHz. At the switch node it
then looks like 32 kohm, not 100 kohm, and makes three times the noise
current. No res_high_po feed avoids this, since the real part of a long
line's input admittance depends on its width and sheet resistance alone. The
band_bias_line bench (``make bias-lines``) replaces every feed of the
simulated bank by a 16-section line with the kit's resistance and the full
capacitance, and runs the band sweep with and without it. The NF at the code 0
and code 7 centres is listed in the following table (extracted blocks).

========  ======  =============  ==========  =======
corner    code    kit's model    line        change
========  ======  =============  ==========  =======
tt        0       2.651 dB       2.680 dB    +0.028
tt        7       2.848 dB       2.908 dB    +0.060
ss_hot    0       4.424 dB       4.450 dB    +0.026
ss_hot    7       4.522 dB       4.576 dB    +0.054
========  ======  =============  ==========  =======

The worst NF over the band rises from 3.087 to 3.142 dB at tt and from 5.247
to 5.307 dB at ss_hot, so the 5.5 dB row still holds with the lines. Code 7,
with every unit off, is hit hardest, because there the feeds' noise reaches
mid through the off units alone.

The output bank has units of 0.14, 0.28 and 0.55 pF, scaled with the 4.5 nH
load coil. Each is switched by a stack of three devices of 120, 240 and
480 um, which is 19, 9.5 and 4.8 ohm on, as single switches of 40, 80 and
160 um were (section 17). The bank couples the tank to the
load through 2.6 pF of MIM and 3 ohm of poly in series. About 0.7 kohm of
poly across the tank damps it at ff_cold (section 14).

6. Noise budget
===============

The contributions at the code 4 centre (2.205 GHz, tt) are listed in the
following table, as shares of F - 1 (breakdown bench of ``.ci/run`` on the
final design). The NF there is 2.78 dB. The extracted core lists each finger as a transistor of its own, so
the bench sums the shares by block.

=====================================  ==========
source                                 F - 1
=====================================  ==========
core transistors (M1 and M2)           0.383
L_g, winding and substrate             0.234
bank_in switches                       0.093
gate resistance                        0.076
L_c, winding and substrate             0.057
L_d, L_s, R_bias, routes and the rest  0.052
total                                  0.895
=====================================  ==========

The worst NF over the band is 3.09 dB at tt and 5.25 dB at ss_hot, where the
coils' Q is 6.5 to 8.0 and the core is at 125 C with slow transistors. A
3 nH load coil left S21 at 8.15 dB at ss_hot on the schematic, because the
hot coil's Q of 6.5 cuts the tank's resistance (Sahna design failures, section
22), so the load coil is 4.5 nH with the output bank's cells scaled by 2/3.

7. The C_m equation row
=======================

The C_m equation takes each coil model's own impedance at the frequency,
measured in the tuning bench's source-pull deck at the corner: R' + jX' from
the 50 ohm source in parallel with L_c's one-port, and X_Lg from L_g's series
branch (its winding and the capacitance across it). L_g's end branches are
loads, the mid end's on the bank's mid side and the gate end's inside the
fitted core. The bench also prints the error with the equation on the drawn
values (wL_g, and R' and X' of an ideal L_c), which gates nothing. It is -11
to -27% at tt and reaches -28.0% at ff_cold (code 7), since the spirals act as
larger coils at 2.2 GHz. The row holds at every corner and in the mismatch
run. The errors at every corner, in percent of the equation, are listed in the
following table (tuning bench of ``.ci/run`` on a clean clone, lna_core and
bank_in extracted; the same run gives the split below and the drawn-value
figures above).

================  =====  =====  =====  =====  =====  =====  =====  =====
corner            0      1      2      3      4      5      6      7
================  =====  =====  =====  =====  =====  =====  =====  =====
tt                +1.0   -0.6   -2.6   -4.2   -6.3   -7.9   -9.9   -12.6
ss_hot            -2.9   -4.4   -6.0   -7.5   -9.0   -10.4  -11.8  -13.7
ss_cold           +3.4   +1.6   -0.6   -2.5   -4.7   -6.6   -8.7   -11.3
ff_cold           +0.9   -0.2   -1.9   -3.2   -5.7   -7.1   -9.2   -12.1
ff_slow_passives  +8.6   +6.3   +3.2   +0.7   -3.0   -5.4   -8.2   -11.3
================  =====  =====  =====  =====  =====  =====  =====  =====

The worst is 13.7% (ss_hot, code 7), and 12.8% in the mismatch run (sample 5,
code 7). The
bench splits each code's error in two. C_full is the series capacitance that
would present X_opt at the gate at f* in the full input network (the measured
coils and the bank's measured two-port with its shunt loads and losses), so
C_full/C_eq - 1 is the part that the equation leaves out and C_bank/C_full - 1
the offset of the lowest-NF frequency from the full network's reactance match
at f_match_full. The split at tt is listed in the following table.

====  ======  =======  ============  =======  =======  =======
code  f*      f_match  f_match_full  error    network  offset
====  ======  =======  ============  =======  =======  =======
0     1.905   1.901    1.956         +1.0     +17.4    -14.0
1     1.937   1.939    1.989         -0.6     +14.8    -13.4
2     1.976   1.986    2.035         -2.6     +13.4    -14.1
3     2.024   2.043    2.086         -4.2     +10.9    -13.6
4     2.087   2.119    2.163         -6.3     +10.1    -14.9
5     2.170   2.216    2.248         -7.9     +7.2     -14.1
6     2.287   2.353    2.369         -9.9     +4.1     -13.4
7     2.452   2.550    2.528         -12.6    -1.1     -11.6
====  ======  =======  ============  =======  =======  =======

Frequencies are in GHz and errors in percent. The network part falls from
+17.4% at code 0, where the bank's shunt loads are largest, to -1.1% at
code 7. The offset is -12 to -15% at every code, because the lowest NF sits
50 to 100 MHz below the full network's reactance match: NFmin and the coils'
loss rise with frequency. At ss_hot the offset grows to -14 to -19%, because
the hot coils lose more, and the row is bound there at code 7. A smaller shunt
coil moves every code's error up, most at code 0, where ff_slow_passives
already reaches +8.6%, and smaller units move code 0 up in frequency, which
lowers its error there.

Attempts 1 to 19 were made on the earlier coil model (constant Q, no
capacitance) and are recorded in the earlier release of these notes. The
attempts on the spiral coils are listed in the following table. Each is a
tuning and band run (``signoff sim signoff/sahna.toml BENCH --corner CORNER
--samples 0``) at tt, ss_hot, ff_cold and ff_slow_passives on a copy of the
design with both blocks drawn and extracted at the changed sizes.

=======  =====================================================================  ===========================
attempt  change                                                                 worst error, other misses
=======  =====================================================================  ===========================
20       L_c 5.5 nH, L_g 5.5 nH, cells 13.98 and 24.41 um, fixed 17.88 um,      15.9 % ss_hot
         switches 20, 40 and 70 um
21       attempt 20 with L_g 6.5 nH and every bank MIM 20% smaller              16.2 % ss_hot; 140 MHz
                                                                                uncovered, NF 6.29 dB
22       attempt 21 with L_c 5.0 nH                                             15.4 % ss_hot; 160 MHz
                                                                                uncovered
23       attempt 20 with L_g 6.0 nH and every bank MIM 12% smaller              15.9 % ss_hot; 30 MHz
                                                                                uncovered
24       attempt 20 with L_c 5.2 nH                                             15.0 % ss_hot
25       attempt 20 with L_c 5.0 nH                                             15.5 % ff_slow_passives
26       attempt 25 with 8% more core current                                   17.2 % ff_slow_passives
27       attempt 25 with the units 10% smaller                                  14.6 % ss_hot
28       attempt 27 with the fixed plate 4% larger                              14.4 % ss_hot
29       L_c 4.9 nH, units 15% smaller                                          14.4 % ss_hot
30       attempt 29 with the fixed plate 8% larger                              13.9 % ss_hot
31       L_c 4.8 nH, units 20% smaller, fixed plate 8% larger                   13.7 % ss_hot; NF 5.40 dB
=======  =====================================================================  ===========================

The design is attempt 30 with switches of 25, 45 and 80 um for the bank's Q,
which gave 14.0% at ss_hot with NF of 5.40 dB there, before the replica bias
(section 18) and the 7% wider switches of section 5. A longer gate coil
steepens the source reactance, but its loss and the larger D it gives move
code 7's error down and cost NF at ss_hot (attempts 21 to 23). Attempt 31
gains 0.2 points of margin but raised the worst NF at ss_hot from 5.37 to 5.40
dB before the switches were enlarged, so it was not kept.

8. Drawn blocks
===============

lna_core and bank_in are drawn by one short layout script each (``make
layout``): Magic's device generators draw the kit devices, and a klayout.db
script places them, adds straps and labels the ports. Every size is read from
the block's schematic (layout/schematic.py), so a changed size needs only
``make layout``. Each block has a configuration of kind analog of its own name
that checks DRC in both decks, LVS and extraction, and holds one row on the
whole amplifier with that block extracted. The drawn areas, from LVS, are
listed in the following table.

=========  ======================  =========  ==================================================
block      size                    area       contents
=========  ======================  =========  ==================================================
lna_core   38.5 x 84.0 um          3234 um2   M1 in 8 rows of 28 fingers, M2 in 4 rows of 14, one
                                              substrate ring, cascode MIM and feed above it,
                                              gate-source MIM below the gate port
bank_in    see the picture         19513 um2  mid-side cell array with the fixed plate, switch
                                              row, rf_in-side cell array, six resistors, inverters
=========  ======================  =========  ==================================================

The drawn core totals 0.023 mm2, against a budget of 0.05 mm2. Most of
bank_in's area is still the strip of six 100 um bias resistors. On the core,
extraction gives 31 fF from the gate to vss, 55 fF to src (19 fF of it the
gate-source MIM's metal4 over metal3) and 25 fF to drain1, and 123 fF from
drain1 to src. Magic's technology file does not treat the capm plate as a
shield, so every MIM simulates about 4.4 to 4.7% high on the extraction.

The extraction holds no wiring resistance, so the drawing keeps each path's
resistance and current density small. The kit's technology LEF for its
standard cells gives average-current limits at 90 C of 2.8 mA/um for metal1
and metal2 and 6.8 mA/um for metal3 and metal4. Scaled to 125 C by Black's
law (exponent 2 and 0.9 eV, assumed), the core uses 0.78 mA/um for metal1 and
metal2 and 1.0 mA/um for metal3 and metal4. At 6.5 mA, above the highest core
current of the corners, and read from the drawn GDS by tests/test_current_density.py, M1's straps carry 0.71 mA/um and M2's 0.68 mA/um of
metal2. The tank exit covers the strap ends of M2's two middle rows, so each
bus section carries one row, 0.59 mA/um of metal3, and the exit 0.51 mA/um.
tests/test_current_density.py reads every strap, bus section and exit from
the GDS and holds it to these limits. The interior substrate tap column is
strapped in metal1 with 90 mcons and joins the ring at both ends.

9. Power, stability, linearity and compression
==============================================

Supply power is 11.56 mW at tt and 11.82 mW with ff_cold transistors, both at
1.8 V and 27 C with the reference current included (power bench). The least
Rollett K from 0.1 to 10 GHz over all codes is 2.48 at ff_cold, and the
largest delta is 0.905 at ss_hot (stability bench). With the coils coupled the
least K is 1.08 (section 14). IIP3 at 2.2 GHz is +3.03 dBm at tt, from a
two-tone transient at -30 dBm a tone with code 4 (twotone bench).

Every off switch of the input bank must stay off up to the amplifier's input
1 dB compression point. The compression bench drives code 7 with one 2.2 GHz
tone from -20 to +8 dBm of available power, each level 70 ns long with the
last 10 ns kept, and then runs +8 dBm for 500 ns so that the off nodes settle
through their 100 kohm feeds. The same sweep at code 0 gives the device
voltages of section 17. The project row switch_off_margin holds the margin of
the nodes above the P1dB at 0 dB or more at every corner. When no node has
moved by 0.1 V at +8 dBm, the margin is counted from +8 dBm, which is below
the true one. The figures are listed in the following table.

================  ========  ==================  ==========
corner            P1dB      largest node move   margin
================  ========  ==================  ==========
tt                -5.86     5.9 mV              13.86
ss_hot            -5.58     4.4 mV              13.58
ss_cold           -7.43     3.1 mV              15.43
ff_cold           -7.25     1.4 mV              15.25
ff_slow_passives  -6.48     3.7 mV              14.48
================  ========  ==================  ==========

Levels are in dBm and margins in dB. The off nodes now sit at 0.75 vdd
(section 17).

10. Crossings of the ranges
===========================

The band, band_full_noise, stability, power, tuning, bank_in and compression
benches were run once outside CI on the spiral-coil design before the replica
bias (section 18), the bank levels (section 17) and the 7% wider input
switches (section 5), so their figures at the five configured corners differ
from those of sections 4 and 7. They were run with lna_core and
bank_in extracted and the spiral coil models attached, at the crossings of the
ranges with ``make crossings``, which adds the corners of
tests/cases/crossings.toml to the five of the configuration. The added corners
are slow transistors with fast passives (at 27 C and at -40 C, 1.62 V), fast
transistors with slow passives at 125 C and 1.98 V, and fast transistors and
passives at 125 C and 1.62 V (ff_hot_low). Every row of these benches held at
every one of the nine corners, as listed in the following table.

=====================  ======  ======  =======  ======  ======  ======  ====  =====  ========  ======
corner                 code 0  code 7  S11 max  NF max  NF      S21     step  C_m    K         margin
                                                        full    min     min   max    coupled
=====================  ======  ======  =======  ======  ======  ======  ====  =====  ========  ======
tt                     1.43    3.01    -11.30   3.06    3.06    14.85   25    12.5   1.62      13.92
ss_hot                 1.43    2.72    -9.78    5.40    5.40    11.95   25    14.0   2.49      12.84
ss_cold                1.39    2.89    -8.72    2.78    2.78    15.10   30    11.7   1.59      14.18
ff_cold                1.52    3.08    -12.33   1.72    1.72    16.50   25    11.7   1.08      15.88
ff_slow_passives       1.34    2.94    -9.00    3.11    3.11    14.44   20    12.9   1.62      15.41
ss_fast_passives       1.52    3.07    -10.69   3.02    3.02    14.73   35    13.6   1.60      13.32
ss_cold_fast_passives  1.55    3.06    -10.31   2.16    2.16    15.56   35    12.9   1.18      13.65
ff_hot_low             1.47    3.07    -13.18   3.96    4.01    13.22   30    13.9   1.79      13.06
ff_hot_slow_passives   1.31    2.91    -9.21    4.59    4.59    12.38   25    12.4   2.11      13.31
=====================  ======  ======  =======  ======  ======  ======  ====  =====  ========  ======

Code 0 is its lowest point and code 7 its highest, in GHz. S11, NF, the NF
with the switches' full noise, S21 and the off-switch margin are in dB, the
step in MHz and the C_m error in percent. The uncoupled Rollett K stays at
2.34 or above (ff_cold) and the power at 13.35 mW or below over all nine
corners; the input P1dB runs from -7.88 dBm (ff_cold) to -4.84 dBm (ss_hot).
The C_m error is highest at ss_hot (14.0%, code 7) and next with fast
transistors and passives at 125 C and 1.62 V (13.9%); no added corner
exceeds the configured ones. The least coupled K among the added corners,
1.18, is with slow transistors and fast passives at -40 C and 1.62 V; the
configured ff_cold, at 1.08, stays the lowest.

11. Amplifier model
===================

sahna/model.py computes gain, NF and S11 of the amplifier from block figures.
The input network is a cascade of ABCD two-ports with their noise-correlation
matrices: L_c as the shunt one-port measured at the corner, the input bank as
a pi of its series capacitance C_bank with quality Q and its two shunt loads,
and L_g's measured two-port without its gate-end branch. The core is one
two-port from the gate to rf_out, with L_g's gate-end branch, its bias, L_s,
the load tank, the output bank and the 300 fF of the mixer, and its four
noise parameters are referred to the gate. The 50 ohm source stays at 290 K,
while the coils and the bank make thermal noise at the circuit temperature,
C_Y = 2kT(Y + Y^H). S21 and S11 are referred to 50 ohm at port 1 and 200 ohm
at port 2.

The model bench (benches/model.py) simulates the blocks at its corner in one
source-pull deck, the same as the tuning bench's: the core's Y matrix and the
bare bank's Y matrix at every code with a 50 ohm feed, the two input coils on
ports of their own, and the amplifier's NF at sixteen source impedances at the
gate, from which the noise parameters are fitted at each of 221 frequencies.
The feed's series coil and blocking capacitor are taken off the core's
two-port. A second deck runs the whole amplifier on the band bench's grid.
The model then gives each code's NF, S21 and S11 at its sub-band centre, and
the bench prints the largest NF difference as model.nf_error_max_db. Nothing
in the model is fitted to the whole amplifier.

The model reads 0.05 to 0.07 dB above the transistors at the sub-band
centres (0.055 dB at tt and 0.068 dB at ff_cold), while S21 agrees within
0.001 dB and S11 within 0.013 dB at every corner (model bench). The
difference is the input bank's on switches. The kit's noise model (tnoimod 1)
does not reduce to 4kT/R at zero drain voltage, and each switch makes the
share of its own resistance's thermal noise power listed in the following
table (band_full_noise bench, which measures each switch with its gate at vdd
and both nodes at 0 V against a resistor in the same run, at 2.2 GHz).

================  ====================  ====================  ====================
corner            unit 0 (25 um)        unit 1 (45 um)        unit 2 (80 um)
================  ====================  ====================  ====================
tt                30.3 ohm, 0.78        16.8 ohm, 0.78        9.48 ohm, 0.78
ss_hot            46.4 ohm, 0.84        25.8 ohm, 0.84        14.5 ohm, 0.84
ss_cold           30.2 ohm, 0.76        16.8 ohm, 0.76        9.45 ohm, 0.76
ff_cold           19.1 ohm, 0.56        10.6 ohm, 0.56        5.97 ohm, 0.56
ff_slow_passives  27.0 ohm, 0.78        15.0 ohm, 0.78        8.44 ohm, 0.78
================  ====================  ====================  ====================

The lowest shares, at ff_cold, go with the largest model error. Code 7, whose
units are all off, agrees within 0.015 dB at every corner. The larger
switches make the missing noise small, so section 15's restoration moves NF
by 0.001 dB or less.

The bank's Q is an argument of the model, so NF can be swept against it
(doc/nf_bank_q_tt.png, the model on the model bench's tables at tt). At tt the
bank's own Q at the centres rises from 10.5 at code 0 to 32 at code 6, as
fewer units are on.

12. Input match at the band edges
=================================

The stretch row for S11 (-10 dB at tt) is met, with -11.30 dB at worst over
the band at tt. With the 4.9 nH shunt coil and the higher source resistance
that it gives, S11 at the centres is -13 to -16 dB at tt, and the sub-bands at
tt are wide enough that both band edges lie well inside the S11-limited edges
of codes 0 and 7. The worst S11 over the corners is -8.72 dB at ss_cold. The
earlier design missed the stretch row with -9.86 dB.

13. Routes to the coils
=======================

The coils lie outside the drawn blocks, so the five routes between the blocks
and the coils are modelled in the top level by circuits/route.sp. Each is a
strip of metal5 over metal4, joined by via4 along its run, with the kit's
metal resistor models (sky130_fd_pr__res_generic_m4 and _m5 in parallel, so
the resistance follows the resistor corner and the temperature), the partial
self-inductance of a flat strip, and metal4's capacitance to the substrate
from the kit's Magic technology file, half at each end. The floor plan places
bank_in between the shunt coil's tap and the gate coil, and the core between
the gate coil, L_s below it and L_d above it. The routes are listed in the
following table, at 27 C and typical sheet resistance.

=======  ===================  ======  =====  ==========  ==========  =======
route    from, to             length  width  resistance  inductance  to vss
=======  ===================  ======  =====  ==========  ==========  =======
rf_in    L_c tap, bank_in     60 um   10 um  0.10 ohm    34 pH       9.5 fF
mid      bank_in, L_g         60 um   10 um  0.10 ohm    34 pH       9.5 fF
gate     L_g, lna_core        80 um   10 um  0.14 ohm    49 pH       12.6 fF
src      lna_core, L_s        40 um   30 um  0.02 ohm    13 pH       13.0 fF
tank     lna_core, L_d        80 um   10 um  0.14 ohm    49 pH       12.6 fF
=======  ===================  ======  =====  ==========  ==========  =======

The src route's 13 pH is part of the 0.40 nH degeneration, so the chip's coil
is 0.387 nH. The resistance is that of direct current, and current crowding at
the strip's edges at 2.2 GHz may raise it by a few tens of percent; scaled in
proportion from the figures below (not run), a 30% rise would cost about 0.05
dB of NF at ss_hot, where 0.10 dB of the limit is left. ``make route-loads``
runs the band bench at ss_hot and the tuning bench at tt on the design and on
a copy with every route shorted. On the design of the crossings run (section
10) the routes cost 0.04 dB of S21 and 0.15 dB of NF at ss_hot (11.95 against
11.99 dB, and 5.40 against 5.25 dB), and move code 7's top edge there from
2.75 to 2.72 GHz; at tt they lower the C_m error from 12.70 to 12.46% (code
7). The tuning and model benches take the bank's two-port between the L_c and
L_g nodes, so C_bank holds the rf_in and mid routes, and the core's noise
parameters at L_g's output, so the core holds the gate route.

14. Coupled coils
=================

On a chip the four coils couple a little. The stability bench runs every code
with each pair coupled in turn, L_g with L_d, L_c with L_d and L_g with L_c,
at k = +0.02 and -0.02, through K elements between the coil models'
inductors, and prints the least K and the largest delta over those six cases.
The dot of each coil is its first node (mid for L_g, rf_in for L_c, vdd for
L_d). A coupling to the load coil returns the tank's signal to the input and
bypasses the cascode. Below the band the output is nearly lossless and the
input mismatched, so K was lowest there, 0.79 at ff_cold with L_c coupled to
L_d at k = -0.02 (code 0, 1.33 GHz), before the output bank had its series
resistor (Sahna design failures, section 18). On the spirals the cold,
low-resistance coils raise S21 to 16.5 dB at ff_cold, and the larger load and
shunt coils couple more, so K fell to 0.87 at ff_cold (code 0, 1.68 GHz) with
L_g coupled to L_d at -0.02. About 0.7 kohm of poly across the tank (xrdamp
in bank_out) holds it above 1 for about 0.5 dB of S21 at ss_hot (Sahna design
failures, section 23). The least K over the six cases at each corner is
listed in the following table (stability bench).

================  =======  ==================================
corner            least K  where
================  =======  ==================================
tt                1.62     L_g with L_d at -0.02, code 7
ss_hot            2.49     L_g with L_d at -0.02, code 7
ss_cold           1.59     L_g with L_d at -0.02, code 7
ff_cold           1.08     L_g with L_d at -0.02, code 0
ff_slow_passives  1.62     L_g with L_d at -0.02, code 7
================  =======  ==================================

The largest delta over the coupled cases is 0.901, at 10 GHz. ``make
coupling`` steps k from 0.01 to 0.10 for each pair and sign at ff_cold and
finds the largest coupling that keeps K above 1 and delta below 1 at every
code: -0.02 to +0.03 for L_g with L_d, -0.02 to +0.02 for L_c with L_d, and
beyond the sweep's bound of 0.10 for L_g with L_c. The datasheet states the
coupling limit and the placement that holds it.

15. NF with the switches' full noise
====================================

The kit's nfet_01v8 makes only part of the thermal noise of an on switch's
resistance in ngspice (section 11), so the NF rows are also judged with the
missing part restored, by the band_full_noise bench. The bench finds each
switch in the simulated netlist through the bit inverters, rebuilds it from
its own transistors with its gate at vdd and both nodes at 0 V, and measures
its resistance R_i = Re(Z) and its share s_i of 4kT R_i against a resistor in
the same run. It measures the bank's series admittance Y_bank = -Y12 at every
code, and takes each unit's admittance Y_i as the rise of Y_bank when bit i
goes low. The units are capacitive branches in parallel, so a noise voltage in
series with unit i appears in series with the bank scaled by Y_i/Y_bank, and
the missing noise of a code is a resistance of the sum of
(1 - s_i) R_i |Y_i/Y_bank|^2 over its on units. It is placed at the bank's
rf_in port as a noisy resistor in series with an equal noiseless negative one
(ngspice's noisy=0), which adds noise and no impedance, at its largest value
over 1.7 to 2.7 GHz. The switches' noise is taken as uncorrelated.

The method was checked on the earlier design's schematic bank with the same
noise placed at each switch instead (``make full-noise-check``): NF at the
sub-band centres agreed within 0.0024 dB at ff_cold and 0.0021 dB at tt, the
port placement restoring 0.98 to 1.00 of the noise, and a copy of the kit's
model with rnoib = 0 on the three switches gave NF within 0.013 dB of it. On
the final design (``make full-noise-check``, schematic, tt and ff_cold) the
port restoration gives NF at the sub-band centres within 0.0012 dB of a pair
at each switch at tt and within 0.0011 dB at ff_cold (code 0: 2.7427 against
2.7439 dB at tt, 1.7039 against 1.7050 dB at ff_cold), restoring 0.97 to 1.00
of the added noise at tt, and the model copy with rnoib = 0 lies within 0.0052 dB
of it. The restored noise raises NF at the centres by up to 0.053 dB at tt
and 0.063 dB at ff_cold. The check's decks take the spice3 gmin stepping
(Sahna design failures, section 29). The worst NF with the
noise restored is listed in the following table beside the band bench's
(band_full_noise and band benches).

================  ==========  ===============
corner            band bench  noise restored
================  ==========  ===============
tt                3.063 dB    3.063 dB
ss_hot            5.404 dB    5.404 dB
ss_cold           2.779 dB    2.779 dB
ff_cold           1.722 dB    1.722 dB
ff_slow_passives  3.109 dB    3.109 dB
================  ==========  ===============

The switches of 25 to 80 um have 6 to 46 ohm on, against 16 to 148 ohm in
the earlier design, and the worst NF sits where few units are on, so the
restoration moves it by 0.001 dB or less. The project rows nf_full_noise_typ
and nf_full_noise hold these to 4.5 dB at tt and 5.5 dB at every corner, and
the datasheet gives this NF as the one to expect.

16. Noise match
===============

The technique is judged by its own figures as well. The noise_match bench
fits the whole amplifier's noise parameters at rf_in from a 12-source pull,
with a held-out source predicted within 1e-10 dB, and compares NF from 50 ohm
with NFmin at each code's sub-band centre. It also takes the input bank's Q at
each centre from its measured two-port. The figures at tt are listed in the
following table (noise_match bench).

====  ==========  ========  ========  ======
code  centre      NF        NFmin     bank Q
====  ==========  ========  ========  ======
0     2.010 GHz   2.66 dB   2.59 dB   10.6
1     2.040 GHz   2.68 dB   2.61 dB   10.9
2     2.085 GHz   2.71 dB   2.64 dB   11.4
3     2.130 GHz   2.74 dB   2.68 dB   11.9
4     2.210 GHz   2.78 dB   2.73 dB   15.5
5     2.285 GHz   2.82 dB   2.78 dB   18.2
6     2.410 GHz   2.85 dB   2.82 dB   32.4
7     2.575 GHz   2.85 dB   2.83 dB   no loss
====  ==========  ========  ========  ======

NF lies within 0.068 dB of NFmin at every centre, against 0.5 dB for the
project row noise_match, and the bank's Q is 10.6 or more, against 10 for the
project row bank_q, the source paper's condition (Yelten and Gard, on tunable
matching networks in LNAs, section III). With every unit off, the bank's pi
carries a small negative series resistance while the two-port stays passive,
so code 7 has no series loss to resolve. The earlier design's bank had a Q of
6.2 to 7.2 at the centres of codes 0 to 3 (Sahna datasheet of the previous
release, section 7).

17. Device voltages
===================

The kit's nfet_01v8 and pfet_01v8 models cover V_GS and V_DS up to 1.95 V, and
the supply reaches 1.98 V. Each bank switch used to take its nodes from its
bit, so an off switch held vdd on both nodes against 0 V on its gate, and an
on switch held vdd on its gate against nodes that swing about 0 V. At ff_cold
and -8 dBm the input switches reached 2.06 V (code 0) and 2.17 V (code 7) in a
probe of the compression bench.

The bias block now sets the bank levels from one res_high_po ladder across the
supply (about 4.4 uA). vgh, 0.94 vdd, supplies the switch inverters of both
banks, so an on gate rides its channel's swing below 1.98 V. mid, 0.75 vdd, is
the level of an off input unit's nodes, so their peak stays below 1.98 V and
their trough far above the gate. Each bit, which arrives at vdd, is inverted
once on vgh, then again on vgh (cN, the banks' inverter inputs) and on mid
(mN, the input bank's node feeds).

An off output unit's node follows the tank through its MIM, about 1.8 V each
way at the input P1dB. Each output switch is therefore a stack of three
nfet_01v8 in series, each three times the width of a lone switch (120, 240
and 480 um), so the stack keeps the 19, 9.5 and 4.8 ohm of the single
switches. Each device sits in an isolated p-well whose deep n-well is on vdd.
Gates and wells are fed through 20 kohm and follow the channel at RF, 40 kohm
across each device sets equal DC levels, and a 120 kohm feed from the bit
puts the off stack's top at half the bit, about 1 V. An off stack draws about
8 uA at 1.98 V. The wells' junctions to the deep n-well are estimated at
0.3 fF/um2 and unbalance the stack: in a probe at ff_cold, code 7 and
-8 dBm on the schematic, the top device's span rose from 1.31 to 1.72 V with
them.

The compression bench drives codes 0 and 7 with one 2.2 GHz tone from -20 to
+8 dBm and prints, for each block, the largest voltage between two terminals
of any transistor and the largest junction forward bias, up to each code's
input P1dB, and the highest input level at which every transistor of the block
is still within 1.98 V. The figures of the compression bench in
``.ci/run`` on a clean clone of the final design (lna_core and bank_in
extracted) are listed in the following table.

================  =======  =======  =======  =======  ========  =======  ========  ========  ========
corner            P1dB     P1dB     bank_in  core     bank_out  bias     forward   bank_in   bank_out
                  code 7   code 0   V max    V max    V max     V max    any       survives  survives
================  =======  =======  =======  =======  ========  =======  ========  ========  ========
tt                -6.97    -6.82    1.782    3.444    1.725     1.800    0.128     +2.73     +0.61
ss_hot            -6.34    -3.94    1.646    2.972    1.563     1.620    0.175     +5.54     above +8
ss_cold           -8.33    -5.74    1.627    3.219    1.555     1.620    0.144     +4.89     above +8
ff_cold           -8.21    -9.97    1.924    3.642    1.885     1.980    0.090     -4.42     -5.73
ff_slow_passives  -7.53    -4.98    1.976    3.529    1.883     1.980    0.164     -4.66     -4.95
================  =======  =======  =======  =======  ========  =======  ========  ========  ========

Levels are in dBm and voltages in V. The input bank's worst device is unit
2's switch at every corner, with only 4 mV to spare at ff_slow_passives, where
code 0 compresses at -5.0 dBm and so takes the largest swing. The output
bank's worst device is unit 2's inverter pfet, whose output carries a little
of the stack's gate swing, and every stack device stays lower. The bias
block's 1.98 V at the fast corners is the first inverter of each bit, which
holds the bit between its gate and its grounded source. Junction forward bias
stays at or below 0.18 V in every block. The stack lowered code 7's P1dB by
about 1 dB against the single output switches (-8.21 against -7.25 dBm at
ff_cold, -6.97 against -5.86 dBm at tt).

The core misses 1.98 V at the first level of the sweep (-20 dBm) at every
corner but ss_hot, where it does from -17.7 dBm. M2's drain is the tank, which
sits at vdd and swings about it by up to 1.8 V at the input P1dB, while M2's
body is on vss, so with a 1.98 V supply even a small input takes M2 above
1.98 V. The tank's swing at the P1dB is set by the supply
headroom of an inductive load, so any device with a terminal on the tank and
another on vss or vdd sees about vdd plus that swing. Three attempts were run
on copies of the compression deck at ff_cold, code 7, with the core on its
schematic, and the band bench measured their cost at the code 4 centre, as
listed in the following table.

==============================================  ========================  ======================================
attempt                                         largest span, -8 dBm      cost, code 4 centre, ss_hot
==============================================  ========================  ======================================
M2's body on its own source (isolated p-well)   2.39 V, against 3.74 V    not run
two stacked cascodes, isolated p-wells, upper   1.21 V (M2b), M1 1.10 V   NF +0.16 dB, S21 -0.78 dB, input
gate on a 7 x 7 um MIM, cascode gate 0.85 vdd                             P1dB 1.6 to 3.7 dB lower
thick-oxide cascode, nfet_g5v0d10v5, 560 um,    3.38 V                    NF +0.17 dB, S21 -1.74 dB
L = 0.5 um
==============================================  ========================  ======================================

The stack meets the row with 0.8 V to spare, but the NF row has only 0.10 dB
left at ss_hot, and most of its cost comes from the lower cascode gate, which
two devices in series need (0.75 vdd alone cost 0.14 dB). The thick-oxide
device holds the tank's swing within its own rating (10.5 V drain, 5 V gate
in the kit's device list) but not within the 1.98 V of the row, and costs
S21. The row stays in signoff/pending as out of reach in this topology, with
its best figure of 3.64 V at ff_cold. The output bank's attempts before the
stack were its node feeds on the input bank's mN levels (3.02 V at -8 dBm,
and the tank's swing reached the input bank's off nodes) and thick-oxide
switches (2.87 V at -8 dBm, up to 2 dB of S21 at ff_cold). Sahna design
failures, sections 33, 36 and 37, give the details.

18. Replica bias
================

The mirror is a replica of the cascode. M3 is M1 over 64 (three 2.5 um fingers
and one 1.25 um finger, separate devices as in the core's extraction) and M4
is M2 over 64 with its gate on vdd, as casc is, so M3's drain follows M1's
drain within 60 mV. The reference enters M4's drain, and the gate line hangs
267 kohm of res_high_po below it. A sink of four l = 8 um devices with their
gates on vdd pulls 0.8 to 3 uA through that resistor, so the drop grows with
the supply: it leaves room for the reference source at ss_cold and keeps M4
saturated at ff_cold. A 30 x 30 um MIM on the reference node sets the loop's
dominant pole, a 20 x 20 um MIM across the shift resistor raises its unity
gain from 8 to 75 MHz at tt, and a 10 x 10 um MIM grounds the far end of the
20 kohm gate feed at RF. A clamp diode from the reference node to vdd holds the
node during the supply ramp and is off in operation.

The mirror bench prints the core current (the load coil's winding current),
its ratio to the reference, the headroom left for the reference source and
the loop's phase margin by Tian's method, broken at M3's gates. The figures
at the five corners and at the range's ends at tt process (``make mirror``)
are listed in the following table.

================  =============  ========  ======  =======  ========  =======  ========
condition         supply, temp   core mA   ratio   error %  headroom  margin   power mW
================  =============  ========  ======  =======  ========  =======  ========
tt                1.8 V, 27 C    6.294     62.94   1.66     0.595 V   97.4     11.53
ss_hot            1.62 V, 125 C  6.175     61.75   3.52     0.587 V   97.2     10.18
ss_cold           1.62 V, -40 C  6.327     63.27   1.14     0.355 V   95.8     10.43
ff_cold           1.98 V, -40 C  6.288     62.88   1.76     0.538 V   97.6     12.67
ff_slow_passives  1.98 V, 27 C   6.268     62.68   2.06     0.585 V   96.6     12.63
tt, low supply    1.62 V, 27 C   6.296     62.96   1.62     0.494 V   97.2     10.38
tt, high supply   1.98 V, 27 C   6.296     62.96   1.62     0.703 V   97.6     12.68
tt, cold          1.8 V, -40 C   6.319     63.19   1.26     0.421 V   96.7     11.57
tt, hot           1.8 V, 125 C   6.282     62.82   1.85     0.745 V   98.5     11.51
================  =============  ========  ======  =======  ========  =======  ========

Headroom is the voltage left between vdd and the reference pin, and margin the
loop's phase margin in degrees. The power column is computed as the supply
times the core current plus 0.1 mA of reference and about 10 uA of ladder and
sink, and is not a run of its own. The ratio stays within 3.5% of 64.

The power bench gives 11.56 mW at tt and 11.82 mW with ff_cold transistors at
1.8 V and 27 C, against 11.69 and 13.35 mW with the diode mirror. The extra
current at ss_hot raised S21 there from 11.95 to 12.41 dB and lowered NF from
5.40 to 5.24 dB (band bench).
