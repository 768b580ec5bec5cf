=========================
Sahna design notes
=========================

The drawn core of Sahna is lna_core and bank_in. Unless a section names another
run, every figure in these notes comes from ``signoff run signoff/sahna.toml``
with both drawn blocks extracted (capacitance only) and the coil models
attached, while bank_out and bias are simulated from their schematics with
estimated wire loads. Figures marked schematic come from ``signoff sim
signoff/sahna.toml BENCH --schematic``, in which the drawn blocks are simulated
from their schematics, which hold kit devices only. The bench that printed each
figure is named beside its table.

1. Operation
============

The 50 ohm source sees the shunt coil L_c first. Together they present
R' + jX' with Q = R_s/(wL_c), R' = R_s/(1 + Q^2) and X' = R'Q. The series bank
C_m and the gate coil L_g follow, so the source reactance at the gate is
X' + wL_g - 1/(wC_m). The noise figure at a frequency is lowest when that
reactance equals X_opt of the degenerated core, which gives the C_m equation

    C_m = 1/(w D),  D = X' + wL_g - X_opt.

Each code selects one C_m and with it the frequency where the reactance matches.
R' is not tuned. L_c places it below R_opt, and the S11 that this costs at the
sub-band edges is accepted within the -6 dB limit. The output bank tunes the
load tank with the same code, so the gain peak follows the sub-band.

The coils are L_c = 4.2 nH, L_g = 9.5 nH and L_s = 0.45 nH at Q 12, and
L_d = 3 nH at Q 10.

2. Core and bias
================

The core sizes are listed in the following table, with the operating point of
the power bench at tt.

================  ==========================  ==============================================
device            size                        reason
================  ==========================  ==============================================
M1                224 x 2.5 um / 0.15 um      C_gs near 0.6 pF, X_opt of 83 ohm at 2.2 GHz
gate resistance   2.0 ohm, noisy              poly fingers contacted at one end, contacts, necks
M2                56 x 5 um / 0.15 um         half of M1, less drain load on the tank
mirror device     4 x 2.275 um / 0.15 um      ratio 61.5 to M1, S21 at the hot corners
R_bias            20 kohm res_high_po         0.016 of F - 1 at the code 4 centre
L_s               0.45 nH, Q 12               real part of the input near R'
supply current    6.63 mA at tt               reference current of 100 uA included
M1 gate           0.78 V at tt
================  ==========================  ==============================================

The kit's generator contacts fingers of 0.15 um length at alternate ends, one
contact each. The gate resistance is therefore 48 ohm/sq x 16.7 sq / 3 over
224 fingers (1.19 ohm), plus 145 ohm per contact over 224 contacts (0.65 ohm)
and a pad neck of 0.73 squares per finger (0.16 ohm). The fingers are 2.5 um
rather than 5 um, because a finger's resistance rises with the square of its
width at a fixed total. The resistor sits in the top level between L_g and the
core, because the kit model has none and the drawn block's schematic may hold
kit devices only. The project row gate_resistance holds its share of F - 1
above 0.005 (0.080 at tt, breakdown bench), so a netlist that loses it fails.

3. Noise parameters and the C_m curve
=====================================

The tuning bench fits the four noise parameters of the degenerated core (core,
gate resistance, L_s, bias feed and the whole output side) from a source-pull
of 16 impedances at the gate, at every 10 MHz from 1.2 to 3.4 GHz. The fit at
code 4, tt, gives the curve in the following table, with L_c = 4.2 nH and
L_g = 9.5 nH.

==========  =======  =======  =====  =====  =======  ========
f (GHz)     R_opt    X_opt    R'     X'     D        C_m
==========  =======  =======  =====  =====  =======  ========
1.6         56.8     113.5    20.8   24.6   6.6      15.0 pF
1.7         53.6     107.2    22.3   24.9   19.2     4.88 pF
1.8         50.8     101.4    23.7   25.0   31.0     2.85 pF
1.9         48.3     96.2     25.1   25.0   42.2     1.99 pF
2.0         46.1     91.5     26.4   25.0   52.8     1.51 pF
2.2         42.5     83.2     28.7   24.7   72.8     0.99 pF
2.4         39.6     76.3     30.8   24.3   91.3     0.73 pF
2.6         37.3     70.3     32.7   23.8   108.7    0.56 pF
2.8         35.3     65.1     34.3   23.2   125.2    0.45 pF
3.0         33.8     60.6     35.7   22.6   141.1    0.38 pF
==========  =======  =======  =====  =====  =======  ========

Resistances and reactances are in ohm. R' stays below R_opt across the band.

4. Ladder
=========

The ladder was set on the amplifier with both blocks extracted, because
extraction moved every sub-band down by 60 to 100 MHz (Sahna design failures,
section 9). The bank realises C_bank of 1.67 pF at code 0 and 0.58 pF at
code 7 at tt. The sub-bands at tt are listed in the following table (band and
tuning benches). C_bank and D are taken at each code's lowest-NF frequency f*.

====  ======  ======  ======  =======  ========  =====  ========
code  low     centre  high    NF min   f*        D      C_bank
====  ======  ======  ======  =======  ========  =====  ========
0     1.60    1.925   2.25    3.19     2.000     52.9   1.671 pF
1     1.64    1.945   2.25    3.23     2.031     56.0   1.515 pF
2     1.68    1.980   2.28    3.26     2.068     59.8   1.357 pF
3     1.73    2.035   2.34    3.31     2.113     64.3   1.201 pF
4     1.80    2.115   2.43    3.25     2.167     69.6   1.045 pF
5     1.89    2.210   2.53    3.25     2.240     76.6   0.891 pF
6     2.01    2.340   2.67    3.16     2.339     85.8   0.734 pF
7     2.19    2.520   2.85    2.94     2.476     98.1   0.582 pF
====  ======  ======  ======  =======  ========  =====  ========

Frequencies are in GHz, NF in dB and D in ohm. The largest step between
centres is 180 MHz and the narrowest sub-band is 600 MHz. Every sub-band is
limited by S11 at both edges, with NF well inside its limit.

The same ladder at every corner is listed in the following table (band bench).

==========  ===================  ====================  =============  ==========  ========
corner      code 0 lowest point  code 7 highest point  least overlap  least step  S21 min
==========  ===================  ====================  =============  ==========  ========
tt          1.60 GHz             2.85 GHz              480 MHz        20 MHz      11.96 dB
ss_hot      1.58 GHz             2.78 GHz              520 MHz        30 MHz      10.51 dB
ss_cold     1.57 GHz             2.78 GHz              510 MHz        15 MHz      11.47 dB
ff_cold     1.63 GHz             2.91 GHz              450 MHz        45 MHz      13.44 dB
ff_hot_low  1.63 GHz             2.89 GHz              440 MHz        35 MHz      10.93 dB
==========  ===================  ====================  =============  ==========  ========

Code 7 reaches 2.78 GHz at the slow corners, above the 2.75 GHz target for the
extracted amplifier. A schematic run with every input-bank MIM 4.6% larger
(``make mim-scaled``) reaches 2.88 GHz at ss_hot and ss_cold. The fixed plate
was made 2.5% smaller than the value first chosen for the corners, so that
code 7 still reaches 2.7 GHz with fast transistors and slow passives
(section 10).

5. Banks
========

Each input unit is a MIM on each side of an nfet_01v8 switch, top plates
outward, and both switch nodes are biased from the bit through 93 kohm of
res_high_po. An off switch therefore has 0 V on its gate and vdd on both nodes.
The mid-side cell is 10.3 um (0.219 pF) and the rf_in-side cell 18 um
(0.658 pF), 0.164 pF in series. The smaller cell is on the mid side because its
bottom plate loads mid at the high codes. Units 0, 1 and 2 use one, two and
four cells a side, the fixed part is one 16.4 um plate from mid to rf_in, and
the switches are 8, 15 and 27 um wide. A unit with one MIM and its switch
straight to rf_in needs half the area, but its off switch conducts below the
amplifier's P1dB (Sahna design failures, section 10).

The two-port figures of the input bank at 2.2 GHz and tt are listed in the
following table (bank_in bench, ``signoff sim signoff/sahna.toml bank_in
--corner tt``).

====  ==========  ========  ==============  ==============
code  netlist     C_bank    shunt at rf_in  shunt at mid
====  ==========  ========  ==============  ==============
0     extracted   1.658 pF  0.171 pF        0.060 pF
7     extracted   0.582 pF  0.110 pF        0.064 pF
0     schematic   1.608 pF  0.082 pF        0.032 pF
7     schematic   0.548 pF  0.028 pF        0.028 pF
====  ==========  ========  ==============  ==============

The load at mid at code 7 is within its 0.15 pF budget. The output bank has
units of 0.21, 0.41 and 0.82 pF with switches of 40, 80 and 160 um, and
couples the tank to the load through 2.6 pF of MIM.

6. Noise budget
===============

The contributions near the code 4 centre (2.12 GHz, tt) are listed in the
following table, as shares of F - 1 (breakdown bench). The NF there is
3.25 dB. The extracted core lists each finger as a transistor of its own, so
the bench sums the shares by block.

=====================================  ==========
source                                 F - 1
=====================================  ==========
L_g, both resistors                    0.430
core transistors (M1 and M2)           0.253
bank_in switches                       0.224
gate resistance                        0.080
L_c, both resistors                    0.077
R_bias                                 0.016
L_d, L_s, bank resistors and the rest  0.035
total                                  1.115
=====================================  ==========

L_g is the largest loss, as planned. NF stays at 3.49 dB or below over the band
at tt, which leaves about 1 dB to the limit.

7. The C_m equation row
=======================

The row holds at every corner and in the mismatch run. The errors at every
corner, in percent of the equation, are listed in the following table (tuning
bench).

==========  =====  =====  =====  =====  =====  =====  =====  ======
corner      0      1      2      3      4      5      6      7
==========  =====  =====  =====  =====  =====  =====  =====  ======
tt          +11.0  +8.3   +5.5   +2.6   -0.9   -3.9   -7.4   -11.1
ss_hot      +2.7   +1.0   -0.7   -2.5   -4.2   -6.0   -8.0   -11.1
ss_cold     +11.7  +9.0   +6.3   +3.4   -0.1   -3.1   -6.4   -10.2
ff_cold     +12.6  +9.2   +5.9   +2.2   -0.1   -3.7   -7.4   -11.5
ff_hot_low  +4.9   +2.8   +0.6   -1.7   -4.2   -6.4   -9.3   -12.3
==========  =====  =====  =====  =====  =====  =====  =====  ======

The worst is 12.6% (ff_cold, code 0), and 12.1% in the mismatch run. On the
schematic the worst is 10.7% at ff_hot_low and 10.0% in the mismatch run, so
extraction costs about 2 points.

The tuning bench also splits each code's error in two. C_full is the series
capacitance that would present X_opt at the gate at f* in the full input
network, which holds the coil models of L_c and L_g and the bank's measured
two-port with its shunt loads and losses. C_full/C_eq - 1 is the part that the
equation leaves out, and C_bank/C_full - 1 is the offset of the lowest-NF
frequency from the reactance match of the full network, whose frequency is
printed as f_match_full. The split at tt is listed in the following table.

====  ======  =======  ============  =======  =======  =======
code  f*      f_match  f_match_full  error    network  offset
====  ======  =======  ============  =======  =======  =======
0     2.000   1.959    1.979         +11.0    +4.8     +6.0
1     2.031   1.997    2.016         +8.3     +4.1     +4.0
2     2.068   2.044    2.060         +5.5     +3.5     +1.9
3     2.113   2.100    2.114         +2.6     +2.8     -0.2
4     2.167   2.172    2.185         -0.9     +2.6     -3.5
5     2.240   2.265    2.271         -3.9     +1.5     -5.4
6     2.339   2.393    2.387         -7.4     0.0      -7.4
7     2.476   2.571    2.542         -11.1    -2.5     -8.9
====  ======  =======  ============  =======  =======  =======

Frequencies are in GHz and errors in percent. The offset of the NF minimum is
the larger part at both ends of the ladder. At the low codes the minimum lies
above the match, because R' rises towards R_opt with frequency, and at the high
codes below it, because NFmin rises with frequency. The shunt coil sets where
the two cancel, which is why its value balances code 0 against code 7.

Twelve attempts on the row are recorded in the following table. Attempts 1 to
4 were made on the first cut and attempts 5 to 9 on the schematic with the
one-MIM unit, each a tuning run at tt or at the five corners on a copy of the
design with the change. Attempts 10 to 12 were run with the core extracted and
the input bank either extracted or, for the two-MIM units before they were
drawn, simulated with estimated plate and wire loads.

=======  =====================================================================  =====================
attempt  change                                                                 worst error
=======  =====================================================================  =====================
1        switches 25, 45 and 80 um, L_c 5 nH                                    23.8 % at tt
2        L_c 4.5 nH                                                             23.0 % at tt
3        switches 12, 22 and 40 um, unit cells 11% larger                       20.2 % at tt
4        switches 8, 15 and 27 um                                               19.2 % at tt
5        one-MIM unit, L_g 9.5 nH, bank 1.72 to 0.60 pF, M1 of 2.5 um fingers   12.1 % tt, 13.1 % corners
6        attempt 5 with L_g 10.5 nH and the ladder scaled to keep the bands     12.6 % at tt
7        attempt 5 with switches 5, 10 and 18 um                                11.8 % at tt
8        attempt 5 with L_c 4.0 nH                                              10.5 % tt, 11.8 % corners
9        attempt 8 with L_s 0.45 nH                                             10.5 % tt, 11.8 % corners
10       core extracted: cells 8.9 um, fixed 16.2 um, L_c 4.2 nH, ratio 61.5    12.7 % corners
11       two-MIM units, 10.3 and 18 um cells, fixed 16.8 um                     13.2 % corners
12       fixed plate 16.4 um                                                    12.6 % corners
=======  =====================================================================  =====================

A larger gate coil steepens the reactance but raises D as well, so it did not
help (attempt 6). L_c of 5.5 nH narrowed the spread from code 0 to code 7 to 9
points but moved every code negative (-5.9 to -14.8% at tt). Symmetric two-MIM
units, with 12.4 um cells on both sides, reached 15.3% at ff_hot_low with
estimated loads, because the bottom plates on mid doubled.

8. Drawn blocks
===============

lna_core and bank_in are drawn by one short layout script each (``make
layout``): Magic's device generators draw the kit devices, and a klayout.db
script places them, adds straps and labels the ports. Each block has a
configuration of kind analog of its own name that checks DRC in both decks,
LVS and extraction, and holds one row on the whole amplifier with that block
extracted. The drawn areas, from LVS, are listed in the following table.

=========  ======================  =========  ==================================================
block      size                    area       contents
=========  ======================  =========  ==================================================
lna_core   38.5 x 58.4 um          2248 um2   M1 in 8 rows of 28 fingers, M2 in 4 rows of 14, one
                                              substrate ring, cascode MIM and feed above it
bank_in    see the picture         15732 um2  mid-side cell array with the fixed plate, switch
                                              row, rf_in-side cell array, six resistors, inverters
=========  ======================  =========  ==================================================

The drawn core totals 0.018 mm2, against a budget of 0.05 mm2. Most of bank_in's
area is the strip of six 100 um bias resistors, which could be folded.

Extraction adds the capacitances listed in the following table (``signoff
extract`` on each configuration).

===================================  ==========================================
item                                 extracted
===================================  ==========================================
gate to vss, to src, to drain1       27.1 fF, 28.7 fF, 23.3 fF
drain1 to vss, to src, to tank       7.7 fF, 123 fF, 58.5 fF
src to vss                           12.3 fF
tank to vss                          5.5 fF
mid to vss                           4.4 fF
na0, na1, na2 to vss                 5.7 fF, 9.3 fF, 15.0 fF
nb0, nb1, nb2 to vss                 11.1 fF, 16.4 fF, 30.8 fF
rf_in to vss                         18.2 fF
metal4 over metal3, mid-side cells   4.84 % of the MIM
metal4 over metal3, rf_in side       4.53 % of the MIM
metal4 over metal3, fixed plate      4.49 % of the MIM
===================================  ==========================================

The gate-to-drain1 coupling is mostly fringe between each poly finger and the
generator's metal1 strip beside it. Magic's technology file does not treat the
capm plate as a shield, so the metal4-over-metal3 share makes every MIM
simulate about 4.5 to 4.8% high. The rows hold both with and without it: the
schematic has no such coupling. The routes between the drawn core and the
coils (rf_in, mid, gate, src and tank) are in no extraction and stay in the top
level as estimated loads of 10 to 15 fF. Without them, code 7 reaches 10 MHz
higher at tt and 20 MHz higher at ff_hot_low, and the worst C_m error falls
from 11.0% to 10.9% at tt and from 12.3% to 11.7% at ff_hot_low (``make
route-loads``).

Each row's worst figure on the extracted and on the schematic amplifier is
listed in the following table. The schematic holds no plate, wire or fringe
capacitance in the drawn blocks, and the ladder was set for the extraction, so
its sub-bands sit 40 to 100 MHz higher. At ff_cold and ff_hot_low the
schematic's code 0 then starts at 1.71 GHz, and 1.70 GHz lies in no sub-band,
so those corners print no NF figure there. The binding rows are judged on the
extraction.

=========================  =====================  =====================
row                        extracted              schematic
=========================  =====================  =====================
coverage                   0 MHz                  10 MHz, ff_cold
overlap                    440 MHz, ff_hot_low    440 MHz, ff_cold
centres                    15 MHz, ss_cold        25 MHz, tt
s21                        10.51 dB, ss_hot       11.29 dB, ff_hot_low
nf                         4.87 dB, ss_hot        4.97 dB, ss_hot
nf_typ                     3.49 dB                3.62 dB
s11                        -7.44 dB, ss_cold      -5.91 dB, ff_hot_low
s11_stretch (tt)           -9.07 dB               -6.79 dB
cm_equation                12.6 %, ff_cold        10.7 %, ff_hot_low
cm_equation_mismatch       12.1 %                 10.0 %
rollett_k                  2.28, ff_cold          2.39, ff_cold
delta                      0.906, ff_hot_low      0.906, ff_hot_low
power                      13.54 mW, ff_cold      12.66 mW, ff_cold
iip3 (tt)                  +1.56 dBm              +1.33 dBm
switch_off_margin          8.79 dB, tt            9.00 dB, ff_hot_low
=========================  =====================  =====================

The extracted core draws 7% more current with fast transistors than the
schematic, because Magic extracts each finger as a device of its own, with its
own junction geometry.

9. Power, stability, linearity and compression
==============================================

Supply power is 11.93 mW at tt and 13.54 mW with ff_cold transistors, both at
1.8 V and 27 C with the reference current included (power bench). The least
Rollett K from 0.1 to 10 GHz over all codes is 2.28 at ff_cold, at 2.51 GHz,
and the largest delta is 0.906, at 0.1 GHz (stability bench). IIP3 at 2.2 GHz
is +1.56 dBm at tt, from a two-tone transient at -30 dBm a tone with code 4
(twotone bench).

Every off switch of the input bank must stay off up to the amplifier's input
1 dB compression point. The compression bench drives code 7 with one 2.2 GHz
tone from -20 to +8 dBm of available power in 2 dB steps, each level 40 ns
long, and then runs +8 dBm for 500 ns so that the off nodes settle through
their 93 kohm feeds. The project row switch_off_margin holds the margin of the
nodes above the P1dB at 0 dB or more at every corner. When no node has moved
by 0.1 V at +8 dBm, the margin is counted from +8 dBm, which is below the true
one. The figures are listed in the following table.

==========  ========  ==================  ==========
corner      P1dB      largest node move   margin
==========  ========  ==================  ==========
tt          -0.79     0.7 mV              8.79
ss_hot      -2.28     1.1 mV              10.28
ss_cold     -1.62     0.8 mV              9.62
ff_cold     -4.69     0.2 mV              12.69
ff_hot_low  -1.52     0.2 mV              9.52
==========  ========  ==================  ==========

Levels are in dBm and margins in dB. Code 7 lies above 2.2 GHz, so its gain
there is 8 to 10.5 dB. The largest move is na2's, at +8 dBm.

10. Crossings of the ranges
===========================

The band, stability, power, tuning, bank_in and compression benches were run
once, outside CI, with both blocks extracted, at the crossings of the ranges
with ``make crossings``, which adds the corners of tests/cases/crossings.toml
to the configuration. The added corners are slow transistors with fast
passives (at 27 C and at -40 C, 1.62 V) and fast transistors with slow passives
(at 27 C and at 125 C, 1.98 V). The first run, with a 16.8 um fixed plate,
found code 7 ending at 2.69 GHz with fast transistors and slow passives at
125 C, so 10 MHz lay in no sub-band and S11 reached -5.90 dB. The plate was cut
to 16.4 um. Every row of these benches then held at every crossing except the
C_m equation, as listed in the following table.

=====================  ======  =======  ========  =======  =======  ========  ========
corner                 code 0  code 7   S11 max   NF max   S21 min  step min  C_m max
=====================  ======  =======  ========  =======  =======  ========  ========
ss_fast_passives       1.65    2.95     -7.49     3.92     11.27    30        12.8
ss_cold_fast_passives  1.65    2.95     -7.73     3.06     11.62    25        12.5
ff_slow_passives       1.55    2.75     -6.86     3.21     12.97    10        22.0
ff_hot_slow_passives   1.54    2.72     -6.42     4.32     11.73    20        15.9
=====================  ======  =======  ========  =======  =======  ========  ========

Code 0 is its lowest point and code 7 its highest, in GHz, S11, NF and S21 are
in dB, the step in MHz and the C_m error in percent. Rollett K stays at 2.28
or above, power at 13.54 mW or below, and the off-switch margin at 8.41 dB or
above (ss_cold_fast_passives) over all nine corners. With fast transistors and
slow passives the C_m error of code 0 reaches 22.0% at 27 C and 15.9% at
125 C. The MIMs are 11% high there while the fast core's X_opt is low, and code
0's lowest-NF frequency stays near 2.0 GHz, so code 0 adds the MIM's 11% to
its error of +11% at tt. The slow corners of the configuration move both
together, which is why ss_hot and ss_cold hold. Closing it needs a smaller
spread of the error from code 0 to code 7, which the shunt coil alone cannot
give (section 7), so the case is listed among the open items rather than
mended.

11. Amplifier model
===================

sahna/model.py computes gain, NF and S11 of the amplifier from block figures.
The input network is a cascade of ABCD two-ports with their noise-correlation
matrices: L_c as a shunt coil model, the input bank as a pi of its series
capacitance C_bank with quality Q and its two shunt loads, and L_g as a series
coil model. The core is one two-port from the gate to rf_out, with its bias,
L_s, the load tank, the output bank and the 300 fF of the mixer, and its four
noise parameters are referred to the gate. The 50 ohm source stays at 290 K,
while the coils and the bank make thermal noise at the circuit temperature,
C_Y = 2kT(Y + Y^H). S21 and S11 are referred to 50 ohm at port 1 and 200 ohm
at port 2.

The model bench (benches/model.py) simulates the blocks at its corner in one
source-pull deck: the core's Y matrix and the bank's Y matrix at every code
with a 50 ohm feed, and the amplifier's NF at sixteen source impedances at the
gate, from which the noise parameters are fitted at each of 221 frequencies.
The feed's series coil and blocking capacitor are taken off the core's
two-port, and L_c's model admittance off the bank's Y11. A second deck runs
the whole amplifier on the band bench's grid. The model then gives each
code's NF, S21 and S11 at its sub-band centre, and the bench prints the
largest NF difference as model.nf_error_max_db. Nothing in the model is fitted
to the whole amplifier.

The model reads 0.13 to 0.24 dB above the transistors at the sub-band
centres (0.14 dB at tt and 0.24 dB at ff_cold), while S21 agrees within
0.002 dB and S11 within 0.017 dB at every corner (model bench). The
difference is the input bank's on switches. The switch-noise bench
(``make switch-noise``) compares the noise voltage of unit 2's on switch
(w = 27 um, nf = 6, 0 V on both nodes) with that of a resistor in the same
run. The kit's noise model (tnoimod 1) does not reduce to 4kT/R at zero drain
voltage, and the switch makes the share of its own resistance's thermal noise
power listed in the following table.

==========  ==============  ===========
corner      on resistance   noise share
==========  ==============  ===========
tt          28.1 ohm        0.78
ss_hot      43.2 ohm        0.84
ss_cold     28.0 ohm        0.76
ff_cold     15.9 ohm        0.34
ff_hot_low  39.0 ohm        0.85
==========  ==============  ===========

The lowest share, at ff_cold, goes with the largest model error. With the
bank's noise scaled by 0.785 in a one-off script that was not kept, the model
met the transistors within 0.004 dB at every centre at tt. The model keeps the
bank's thermal noise, which is what a passive network at one temperature
makes, so code 7, whose units are all off, agrees within 0.003 dB at every
corner and the codes with units on read high.

The bank's Q is an argument of the model, so NF can be swept against it
(doc/nf_bank_q_tt.png, the model on the model bench's tables at tt). At tt the bank's own Q at the centres rises from 6.7
at code 0 to 19 at code 6, as fewer units are on. Raising it to 20 would lower
NF at the centres of codes 0 to 3 by 0.49 to 0.50 dB and at code 4 by 0.37 dB,
so at the low codes the on resistance of the input switches costs about half
a decibel of NF.

12. Input match at the band edges
=================================

The stretch row for S11 (-10 dB at tt) is set by code 0 at 1.70 GHz and code
7 at 2.70 GHz, where S11 reaches -9.90 dB and -9.07 dB. Both codes match
about 150 MHz inside the band edge, so a wider tuning ratio moves both
matches outward. One attempt was made on the drawn bank. The mid-side cells
grew from 10.3 um to 10.8 um and the rf_in-side cells from 18.0 um to 18.9 um,
so every unit gained 10%, and the fixed plate shrank from 16.4 um to 15.6 um.
The results are listed in the following table. The design column is from
the signoff run, and the attempt column from ``signoff sim`` of the band bench
at every corner and of the tuning bench at ff_cold on a copy of the project
with the changed bank drawn and extracted.

============================  ============  ==============
row (worst)                   design        attempt
============================  ============  ==============
s11_stretch (tt)              -9.07 dB      -10.32 dB
s11                           -7.44 dB      -9.02 dB
nf_typ (tt)                   3.49 dB       3.55 dB
nf                            4.87 dB       4.97 dB
s21                           10.51 dB      10.67 dB
overlap                       440 MHz       400 MHz
centres                       15 MHz        25 MHz
cm_equation (ff_cold)         12.6 %        14.2 %
bank_in area                  15732 um2     16379 um2
============================  ============  ==============

The attempt meets the stretch row, but the wider ratio moves code 0's
lowest-NF frequency further from the C_m equation, and at ff_cold the error
rises from 12.6% to 14.2% of its 15% limit, while the worst NF loses 0.1 dB.
The design keeps the 16.4 um plate and the smaller cells, and the stretch row
stays open with -9.07 dB. The model, with the bank's capacitance scaled by 1.1
and lowered by 0.1 pF, gave -10.5 dB for the stretch row before the cells
were drawn.
