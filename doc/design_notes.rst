=========================
Sahna design notes
=========================

The drawn core of Sahna is lna_core and bank_in. Unless a section names another
run, every figure in these notes comes from ``signoff run signoff/sahna.toml``
with both drawn blocks extracted (capacitance only), the coil models attached
and the routes to the coils modelled in the top level (section 13), while
bank_out and bias are simulated from their schematics with estimated wire
loads. Figures marked schematic come from ``signoff sim signoff/sahna.toml
BENCH --schematic``, in which the drawn blocks are simulated from their
schematics, which hold kit devices only. The bench that printed each figure is
named beside its table.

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

The coils are L_c = 5.0 nH, L_g = 9.5 nH and L_s = 0.40 nH at Q 12, and
L_d = 3 nH at Q 10. The chip provides 0.387 nH for L_s, because the src route
adds 0.013 nH.

2. Core and bias
================

The core sizes are listed in the following table, with the operating point of
the power bench at tt.

================  ==========================  ==============================================
device            size                        reason
================  ==========================  ==============================================
M1                224 x 2.5 um / 0.15 um      C_gs near 0.6 pF, X_opt of 82 ohm at 2.2 GHz
gate resistance   2.32 ohm, noisy             poly fingers contacted at one end, contacts,
                                              necks, and the drawn gate feed
M2                56 x 5 um / 0.15 um         half of M1, less drain load on the tank
cascode gate MIM  30 x 30 um, 1.8 pF          40 ohm at 2.2 GHz, the largest single unit
mirror device     4 x 2.275 um / 0.15 um      ratio 61.5 to M1, S21 at the hot corners
R_bias            20 kohm res_high_po         0.014 of F - 1 at the code 4 centre
L_s               0.40 nH, Q 12               real part of the input near R', upper sub-band
                                              edges of the low codes in order
supply current    6.63 mA at tt               reference current of 100 uA included
M1 gate           0.78 V at tt
================  ==========================  ==============================================

The kit's generator contacts fingers of 0.15 um length at alternate ends, one
contact each. The poly gate resistance is therefore 48 ohm/sq x 16.7 sq / 3
over 224 fingers (1.19 ohm), plus 145 ohm per contact over 224 contacts
(0.65 ohm) and a pad neck of 0.73 squares per finger (0.16 ohm). The fingers
are 2.5 um rather than 5 um, because a finger's resistance rises with the
square of its width at a fixed total. The gate feed adds 0.32 ohm. It is a
metal4 spine over the metal1 one, stitched to each of the nine metal1 rails
through via1, via2 and via3 stacks (12 to 18 via1 cuts each), and fed from the
gate port at the bottom. sahna/gate_feed.py solves the network of spines, rails
and cuts with the 224 finger loads spread along the rails (``python3 -m
sahna.gate_feed``), and gives 2.46 ohm for the first feed, a single metal1
spine fed through 6 via1. The resistor sits in the top level between the gate
route and the core, because the kit model has none and the drawn block's
schematic may hold kit devices only. The project row gate_resistance holds its
share of F - 1 above 0.005 (0.080 at tt, breakdown bench), so a netlist that
loses it fails.

The cascode gate's MIM was 0.8 pF (90 ohm at 2.2 GHz). On the schematic at
ss_hot, 1.8 pF raised S21 by 0.22 dB and the least Rollett K at ff_cold from
2.40 to 2.78, and an ideal 100 pF would add only 0.20 dB more (band and
stability benches, ``--schematic``, with L_c then at 4.2 nH). The MIM returns
to the substrate ring through its own metal3 sheet and via row (about 0.1 ohm
of cuts). The mirror's 0.8 pF MIM only grounds the far end of the 20 kohm gate
feed, against the diode's 1/g_m. A 2 x 2 um MIM in its place changed NF at tt
by 0.001 dB.

3. Noise parameters and the C_m curve
=====================================

The tuning bench fits the four noise parameters of the degenerated core (gate
route, gate resistance, core, L_s, bias feed and the whole output side) from a
source-pull of 16 impedances at L_g's output, at every 10 MHz from 1.2 to
3.4 GHz. The fit at code 4, tt, gives the curve in the following table, with
L_c = 5.0 nH and L_g = 9.5 nH (tuning bench tables of the run, read by
sahna.procedure.noise_parameters).

==========  =======  =======  =====  =====  =======  ========
f (GHz)     R_opt    X_opt    R'     X'     D        C_m
==========  =======  =======  =====  =====  =======  ========
1.6         56.9     112.6    25.1   25.0   7.9      12.7 pF
1.7         53.8     106.3    26.6   24.9   20.2     4.65 pF
1.8         51.0     100.5    28.1   24.8   31.7     2.79 pF
1.9         48.6     95.3     29.4   24.6   42.7     1.96 pF
2.0         46.4     90.6     30.6   24.4   53.1     1.50 pF
2.2         42.7     82.3     32.8   23.7   72.7     0.99 pF
2.4         39.7     75.3     34.7   23.0   91.0     0.73 pF
2.6         37.3     69.3     36.4   22.3   108.2    0.57 pF
2.8         35.2     64.1     37.8   21.5   124.5    0.46 pF
3.0         33.5     59.5     39.0   20.7   140.2    0.38 pF
==========  =======  =======  =====  =====  =======  ========

Resistances and reactances are in ohm. R' crosses R_opt near 2.65 GHz.

4. Ladder
=========

The ladder was set on the amplifier with both blocks extracted, because
extraction moved every sub-band down by 60 to 100 MHz (Sahna design failures,
section 9). The bank realises C_bank of 1.70 pF at code 0 and 0.59 pF at
code 7 at tt, measured between the L_c and L_g nodes, so with the rf_in and
mid routes. The sub-bands at tt are listed in the following table (band and
tuning benches). C_bank and D are taken at each code's lowest-NF frequency f*.

====  ======  ======  ======  =======  ========  =====  ========
code  low     centre  high    NF min   f*        D      C_bank
====  ======  ======  ======  =======  ========  =====  ========
0     1.57    1.960   2.35    2.97     1.963     49.3   1.701 pF
1     1.60    1.980   2.36    3.02     1.994     52.5   1.541 pF
2     1.65    2.015   2.38    3.05     2.033     56.4   1.379 pF
3     1.70    2.060   2.42    3.10     2.079     61.0   1.219 pF
4     1.77    2.130   2.49    3.05     2.135     66.6   1.060 pF
5     1.86    2.220   2.58    3.07     2.211     73.7   0.903 pF
6     1.99    2.350   2.71    3.00     2.314     83.3   0.743 pF
7     2.17    2.525   2.88    2.81     2.457     96.0   0.589 pF
====  ======  ======  ======  =======  ========  =====  ========

Frequencies are in GHz, NF in dB and D in ohm. The largest step between
centres is 175 MHz and the narrowest sub-band is 710 MHz. Every sub-band is
limited by S11 at both edges, with NF well inside its limit.

The same ladder at every corner is listed in the following table (band bench).

================  ===================  ====================  =============  ==========  ========
corner            code 0 lowest point  code 7 highest point  least overlap  least step  S21 min
================  ===================  ====================  =============  ==========  ========
tt                1.57 GHz             2.88 GHz              540 MHz        20 MHz      12.31 dB
ss_hot            1.54 GHz             2.81 GHz              570 MHz        35 MHz      10.65 dB
ss_cold           1.53 GHz             2.81 GHz              560 MHz        30 MHz      11.75 dB
ff_cold           1.60 GHz             2.95 GHz              500 MHz        25 MHz      14.05 dB
ff_slow_passives  1.52 GHz             2.78 GHz              520 MHz        10 MHz      13.30 dB
================  ===================  ====================  =============  ==========  ========

Code 7 reaches 2.78 GHz or more at every corner, above the 2.75 GHz target
for the extracted amplifier, and a schematic run with every input-bank MIM
4.6% larger (``make mim-scaled``) reaches 2.92 GHz at ss_hot and ss_cold. The
fixed plate was made 2.5% smaller than the
value first chosen for the corners, so that code 7 still reaches 2.7 GHz with
fast transistors and slow passives at 125 C (section 10).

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
couples the tank to the load through 2.6 pF of MIM and 3 ohm of poly in
series. The resistor damps the output below the band and keeps the amplifier
stable with the coils coupled (section 14), for 0.18 dB of S21 at ss_hot.

6. Noise budget
===============

The contributions near the code 4 centre (2.13 GHz, tt) are listed in the
following table, as shares of F - 1 (breakdown bench). The NF there is
3.05 dB. The extracted core lists each finger as a transistor of its own, so
the bench sums the shares by block.

=====================================  ==========
source                                 F - 1
=====================================  ==========
L_g, both resistors                    0.375
core transistors (M1 and M2)           0.246
bank_in switches                       0.197
gate resistance                        0.080
L_c, both resistors                    0.065
R_bias                                 0.014
routes to the coils                    0.013
L_d, L_s, bank resistors and the rest  0.031
total                                  1.021
=====================================  ==========

L_g is the largest loss, as planned. The switches' share is that of the kit's
noise model, which leaves part of their thermal noise out (section 15). NF
stays at 3.18 dB or below over the band at tt, and at 3.31 dB or below with
the switches' full noise, which leaves about 1.2 dB to the limit.

7. The C_m equation row
=======================

The row holds at every corner and in the mismatch run. The errors at every
corner, in percent of the equation, are listed in the following table (tuning
bench).

================  =====  =====  =====  =====  =====  =====  =====  ======
corner            0      1      2      3      4      5      6      7
================  =====  =====  =====  =====  =====  =====  =====  ======
tt                +3.4   +1.4   -0.6   -2.8   -5.4   -7.6   -10.0  -12.7
ss_hot            -4.9   -5.9   -6.8   -7.8   -8.5   -9.4   -10.5  -12.5
ss_cold           +3.8   +1.9   -0.0   -2.2   -4.6   -6.8   -9.2   -11.9
ff_cold           +5.2   +2.6   +0.0   -2.8   -4.6   -7.3   -10.2  -13.3
ff_slow_passives  +12.4  +9.5   +6.5   +3.3   -0.4   -3.7   -7.5   -11.3
================  =====  =====  =====  =====  =====  =====  =====  ======

The worst is 13.3% (ff_cold, code 7), and 12.8% in the mismatch run. On the
schematic the worst is 12.1% (ss_hot, code 7) and 11.9% in the mismatch run.
The schematic has no plate loads and no metal4-over-metal3 coupling in the
bank, so its errors sit 3 to 5 points lower at code 0 and within 1 point at
code 7.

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
0     1.963   1.950    1.977         +3.4     +7.6     -3.9
1     1.994   1.988    2.013         +1.4     +6.6     -4.9
2     2.033   2.035    2.058         -0.6     +5.8     -6.0
3     2.079   2.093    2.112         -2.8     +4.7     -7.2
4     2.135   2.165    2.183         -5.4     +4.3     -9.3
5     2.211   2.258    2.269         -7.6     +2.9     -10.2
6     2.314   2.386    2.386         -10.0    +1.1     -11.0
7     2.457   2.566    2.541         -12.7    -1.7     -11.3
====  ======  =======  ============  =======  =======  =======

Frequencies are in GHz and errors in percent. The network part falls from
+7.6% at code 0 to -1.7% at code 7. It holds the bank's shunt loads, which
are largest at code 0, the coils' losses and the 0.07 nH of the rf_in and mid
routes, which the measured C_bank carries. The offset of the NF minimum is
negative at every code, because NFmin rises with frequency, and it is smaller
at the low codes, where R' still rises towards R_opt. A larger shunt coil
flattens R' and moves every code's error down, while a smaller one lifts code
0 most, so the shunt coil sets the balance between code 0 at ff_slow_passives
and code 7 at ff_cold.

Nineteen attempts on the row are recorded in the following table. Attempts 1 to
4 were made on the first cut and attempts 5 to 9 on the schematic with the
one-MIM unit, each a tuning run at tt or at the five corners on a copy of the
design with the change. Attempts 10 to 12 were run with the core extracted and
the input bank either extracted or, for the two-MIM units before they were
drawn, simulated with estimated plate and wire loads. Attempts 13 to 19 were
run with both blocks extracted, the routes of section 13 in place and
ff_slow_passives among the corners, on copies of the design with tuning runs at
tt, ff_cold and ff_slow_passives and band runs at the five corners. Attempts 13
to 17 used the core before its gate feed and cascode MIM were redrawn.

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
13       routes in place, L_c 4.8 nH                                            15.1 %, ff_slow_passives
14       L_c 5.0 nH, L_s 0.55 nH                                                13.1 % tt; centres -5 MHz
15       L_g 11 nH, L_s 0.50 nH, cells 7.5 and 13.1 um, fixed 14.2 um           14.7 %, ff_cold; gaps
16       attempt 15, L_c 4.6 nH, cells 7.69 and 13.27 um, fixed 14.55 um        13.2 %; S21 9.85 dB
17       L_g 10.25 nH, L_c 4.8 nH, cells 9.04 and 15.69 um, fixed 15.68 um       12.9 %; S21 9.72 dB
18       attempt 17 with L_s 0.35 nH, core redrawn                              12.8 %; S11 -5.83 dB
19       L_c 5.0 nH, L_s 0.40 nH, ladder of attempt 12, core redrawn            13.4 % at ff_cold
=======  =====================================================================  =====================

The design is attempt 19 with 3 ohm in series with the output (13.3% at
ff_cold in the run of these notes). With L_c of 4.2 nH, code 0 reached 22.0%
at ff_slow_passives, and attempt 13 still 15.1%. Attempts 14 to 18 met the row
but each missed another: with L_s of 0.55 nH the centres of codes 0 and 1 fell
by 5 MHz at ff_slow_passives (Sahna design failures, section 16), the larger
gate coils of attempts 15 to 17 narrowed the spread from code 0 to code 7
(10.9 points at tt with 11 nH) but lost S21 at code 7 below 10 dB at ss_hot
(section 17 there), and
with L_s of 0.35 nH code 7's top edge reached only 2.68 GHz at
ff_slow_passives. L_c of 5.5 nH narrowed the spread from code 0 to code 7 to 9
points but moved every code negative (-5.9 to -14.8% at tt, on the design of
attempt 12).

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
lna_core   38.5 x 68.4 um          2633 um2   M1 in 8 rows of 28 fingers, M2 in 4 rows of 14, one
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
gate to vss, to src, to drain1       30.2 fF, 36.3 fF, 25.2 fF
drain1 to vss, to src, to tank       8.0 fF, 123 fF, 58.5 fF
src to vss                           11.9 fF
tank to vss                          5.6 fF
mid to vss                           4.4 fF
na0, na1, na2 to vss                 5.7 fF, 9.3 fF, 15.0 fF
nb0, nb1, nb2 to vss                 11.1 fF, 16.4 fF, 30.8 fF
rf_in to vss                         18.2 fF
metal4 over metal3, mid-side cells   4.84 % of the MIM
metal4 over metal3, rf_in side       4.53 % of the MIM
metal4 over metal3, fixed plate      4.49 % of the MIM
===================================  ==========================================

The gate-to-drain1 coupling is mostly fringe between each poly finger and the
generator's metal1 strip beside it, and the metal4 gate spine adds about 8 fF
of gate-to-src coupling over the src straps. Magic's technology file does not
treat the capm plate as a shield, so the metal4-over-metal3 share makes every
MIM simulate about 4.5 to 4.8% high. The rows hold both with and without it:
the schematic has no such coupling.

Each row's worst figure on the extracted and on the schematic amplifier is
listed in the following table (schematic: ``signoff sim signoff/sahna.toml
BENCH --schematic`` of the band, stability, power and tuning benches at every
corner and in the mismatch run). The schematic holds no plate, wire or fringe
capacitance in the drawn blocks, and the ladder was set for the extraction, so
its sub-bands sit 60 to 170 MHz higher. At ff_cold the schematic's code 0
starts at 1.69 GHz, and its S11 at 1.70 GHz (-6.39 dB) is that row's worst.
The binding rows are judged on the extraction.

=========================  ========================  ========================
row                        extracted                 schematic
=========================  ========================  ========================
coverage                   0 MHz                     0 MHz
overlap                    500 MHz, ff_cold          510 MHz, ff_cold
centres                    10 MHz, ff_slow_passives  15 MHz, ff_cold
s21                        10.65 dB, ss_hot          11.59 dB, ss_hot
nf                         4.51 dB, ss_hot           4.60 dB, ss_hot
nf_typ                     3.18 dB                   3.30 dB
s11                        -7.40 dB, ff_slow_pass.   -6.39 dB, ff_cold
s11_stretch (tt)           -9.86 dB                  -7.40 dB
cm_equation                13.3 %, ff_cold           12.1 %, ss_hot
cm_equation_mismatch       12.8 %                    11.9 %
rollett_k                  2.68, ff_cold             2.77, ff_cold
rollett_k_coupled          1.18, ff_cold             1.15, ff_cold
delta                      0.888, ff_cold            0.888, ff_cold
power                      13.56 mW, ff_cold         12.68 mW, ff_cold
=========================  ========================  ========================

The extracted core draws 7% more current with fast transistors than the
schematic, because Magic extracts each finger as a device of its own, with its
own junction geometry.

9. Power, stability, linearity and compression
==============================================

Supply power is 11.94 mW at tt and 13.56 mW with ff_cold transistors, both at
1.8 V and 27 C with the reference current included (power bench). The least
Rollett K from 0.1 to 10 GHz over all codes is 2.68 at ff_cold (code 0,
2.00 GHz), and the largest delta is 0.888, at 0.1 GHz (stability bench). With
the coils coupled the least K is 1.18 (section 14). IIP3 at 2.2 GHz is
+1.12 dBm at tt, from a two-tone transient at -30 dBm a tone with code 4
(twotone bench).

Every off switch of the input bank must stay off up to the amplifier's input
1 dB compression point. The compression bench drives code 7 with one 2.2 GHz
tone from -20 to +8 dBm of available power in 2 dB steps, each level 40 ns
long, and then runs +8 dBm for 500 ns so that the off nodes settle through
their 93 kohm feeds. The project row switch_off_margin holds the margin of the
nodes above the P1dB at 0 dB or more at every corner. When no node has moved
by 0.1 V at +8 dBm, the margin is counted from +8 dBm, which is below the true
one. The figures are listed in the following table.

================  ========  ==================  ==========
corner            P1dB      largest node move   margin
================  ========  ==================  ==========
tt                -0.93     0.4 mV              8.93
ss_hot            -1.86     1.5 mV              9.86
ss_cold           -1.54     1.1 mV              9.54
ff_cold           -1.79     0.2 mV              9.79
ff_slow_passives  -2.82     1.5 mV              10.82
================  ========  ==================  ==========

Levels are in dBm and margins in dB. Code 7 lies above 2.2 GHz, so its gain
there is 8.8 to 11.9 dB. The largest move is na2's, at +8 dBm.

10. Crossings of the ranges
===========================

The band, band_full_noise, stability, power, tuning, bank_in and compression
benches were run once on the final design, outside CI, with both blocks
extracted, at the crossings of the ranges with ``make crossings``, which adds
the corners of tests/cases/crossings.toml to the five of the configuration.
The added corners are slow transistors with fast passives (at 27 C and at
-40 C, 1.62 V), fast transistors with slow passives at 125 C and 1.98 V, and
fast transistors and passives at 125 C and 1.62 V (ff_hot_low, once a
configured corner). Fast transistors with slow passives at 27 C is now the
configured corner ff_slow_passives. Every row of these benches held at every
crossing, as listed in the following table.

=====================  ======  ======  =======  ======  ======  ======  ====  =====  ========  ======
corner                 code 0  code 7  S11 max  NF max  NF      S21     step  C_m    K         margin
                                                        full    min     min   max    coupled
=====================  ======  ======  =======  ======  ======  ======  ====  =====  ========  ======
ss_fast_passives       1.62    2.98    -8.41    3.58    3.70    11.66   30    14.0   1.69      8.48
ss_cold_fast_passives  1.61    2.98    -8.67    2.76    2.88    12.04   30    13.8   1.58      8.10
ff_hot_low             1.60    2.92    -9.59    4.40    4.52    11.30   30    13.6   1.63      9.26
ff_hot_slow_passives   1.51    2.75    -6.88    3.99    4.11    11.96   20    11.7   1.52      9.84
=====================  ======  ======  =======  ======  ======  ======  ====  =====  ========  ======

Code 0 is its lowest point and code 7 its highest, in GHz. S11, NF, the NF
with the switches' full noise, S21 and the off-switch margin are in dB, the
step in MHz and the C_m error in percent. The uncoupled Rollett K stays at
2.68 or above and the power at 13.56 mW or below over all nine corners. The
C_m error is highest with slow transistors and fast passives (14.0%, code 7),
where the MIMs are 11% low and code 7's lowest-NF frequency lies furthest
below its reactance match. The first run of the crossings, with a 16.8 um
fixed plate, found code 7 ending at 2.69 GHz with fast transistors and slow
passives at 125 C, so the plate was cut to 16.4 um, and code 7 now ends at
2.75 GHz there.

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

The model reads 0.12 to 0.22 dB above the transistors at the sub-band
centres (0.13 dB at tt and 0.22 dB at ff_cold), while S21 agrees within
0.001 dB and S11 within 0.017 dB at every corner (model bench). The
difference is the input bank's on switches. The kit's noise model (tnoimod 1)
does not reduce to 4kT/R at zero drain voltage, and each switch makes the
share of its own resistance's thermal noise power listed in the following
table (band_full_noise bench, which measures each switch with its gate at vdd
and both nodes at 0 V against a resistor in the same run, at 2.2 GHz).

================  ====================  ====================  ====================
corner            unit 0 (8 um)         unit 1 (15 um)        unit 2 (27 um)
================  ====================  ====================  ====================
tt                95.2 ohm, 0.78        50.5 ohm, 0.78        28.1 ohm, 0.78
ss_hot            147.6 ohm, 0.84       77.4 ohm, 0.84        43.3 ohm, 0.84
ss_cold           95.0 ohm, 0.77        50.4 ohm, 0.76        28.1 ohm, 0.76
ff_cold           62.6 ohm, 0.61        31.8 ohm, 0.56        15.9 ohm, 0.33
ff_slow_passives  81.7 ohm, 0.76        45.0 ohm, 0.78        24.5 ohm, 0.77
================  ====================  ====================  ====================

The lowest shares, at ff_cold, go with the largest model error. The model
keeps the bank's thermal noise, which is what a passive network at one
temperature makes, so code 7, whose units are all off, agrees within 0.003 dB
at every corner and the codes with units on read high. Section 15 judges the
NF rows with the missing noise restored.

The bank's Q is an argument of the model, so NF can be swept against it
(doc/nf_bank_q_tt.png, the model on the model bench's tables at tt). At tt the
bank's own Q at the centres rises from 6.2 at code 0 to 18 at code 6, as fewer
units are on. The plot names its run.

12. Input match at the band edges
=================================

The stretch row for S11 (-10 dB at tt) is set by code 7 at 2.70 GHz, where S11
reaches -9.86 dB, while code 0 reaches -11.19 dB at 1.70 GHz. The larger shunt
coil of the final design lifted both band edges (from -9.07 and -9.90 dB with
L_c of 4.2 nH). Both codes match about 150 MHz inside the band edge, so a wider
tuning ratio moves both matches outward. One attempt was made on the drawn bank
with L_c of 4.2 nH, before the routes were modelled. The mid-side cells grew
from 10.3 um to 10.8 um and the rf_in-side cells from 18.0 um to 18.9 um, so
every unit gained 10%, and the fixed plate shrank from 16.4 um to 15.6 um. The
results are listed in the following table. The design column is from the
signoff run of that design, and the attempt column from ``signoff sim`` of the
band bench at every corner and of the tuning bench at ff_cold on a copy of the
project with the changed bank drawn and extracted.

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
stays open, now with -9.86 dB. The C_m row has 1.7 points of margin at
ff_cold, which the wider ratio would use up. The model, with the bank's capacitance scaled by 1.1
and lowered by 0.1 pF, gave -10.5 dB for the stretch row before the cells
were drawn.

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
the strip's edges at 2.2 GHz may raise it by a few tens of percent, which the
src and gate routes, at 0.02 and 0.14 ohm, can carry. The routes cost 0.16 dB
of S21 and 0.03 dB of NF at ss_hot (10.65 against 10.80 dB, and 4.51 against
4.48 dB), and 0.03 points of the C_m error at tt (12.75 against 12.71%), from
``make route-loads``, which runs the band bench at ss_hot and the tuning bench
at tt on the design and on a copy with every route shorted. The tuning and
model benches take the bank's two-port between the L_c and L_g nodes, so
C_bank holds the rf_in and mid routes, and the core's noise parameters at L_g's
output, so the core holds the gate route.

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
resistor (Sahna design failures, section 18). The least K over the six cases
at each corner is listed in the following table (stability bench).

================  =======  ==================================
corner            least K  where
================  =======  ==================================
tt                1.49     L_g with L_d at -0.02, code 0
ss_hot            1.80     L_g with L_d at -0.02, code 7
ss_cold           1.63     L_g with L_d at -0.02, code 0
ff_cold           1.18     L_g with L_d at -0.02, code 0
ff_slow_passives  1.30     L_g with L_d at -0.02, code 0
================  =======  ==================================

The largest delta over the coupled cases is 0.888, at 0.1 GHz. ``make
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

The method was checked on the schematic bank with the same noise placed at
each switch instead (``make full-noise-check``): NF at the sub-band centres
agrees within 0.0024 dB at ff_cold and 0.0021 dB at tt, the port placement
restoring 0.98 to 1.00 of the noise. A copy of the kit's model with rnoib = 0
on the three switches gives NF within 0.013 dB of it. The worst NF with the
noise restored is listed in the following table beside the band bench's
(band_full_noise and band benches).

================  ==========  ===============
corner            band bench  noise restored
================  ==========  ===============
tt                3.18 dB     3.31 dB
ss_hot            4.51 dB     4.65 dB
ss_cold           2.65 dB     2.75 dB
ff_cold           2.25 dB     2.39 dB
ff_slow_passives  2.92 dB     3.04 dB
================  ==========  ===============

The project rows nf_full_noise_typ and nf_full_noise hold these to 4.5 dB at
tt and 5.5 dB at every corner, and the datasheet gives this NF as the one to
expect.
