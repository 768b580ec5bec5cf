=========================
Sahna design notes
=========================

Every figure in these notes is from the schematic (estimated wire loads and
junction areas, no extraction). Unless a section names another run, the
figures come from ``signoff run signoff/sahna.toml`` at the corner named, and
the bench that printed each one is given beside its table.

1. Operation
============

The 50 ohm source sees the shunt coil L_c first. Together they present
R' + jX' with Q = R_s/(wL_c), R' = R_s/(1 + Q^2) and X' = R'Q. The series bank
C_m and the gate coil L_g follow, so the source reactance at the gate is
X' + wL_g - 1/(wC_m). The noise figure at a frequency is lowest when that
reactance equals X_opt of the degenerated core, which gives the C_m equation

    C_m = 1/(w D),  D = X' + wL_g - X_opt.

Each code selects one C_m and with it the frequency where the reactance matches.
R' is not tuned. L_c places it near R_opt, and the S11 that this costs at the
sub-band edges is accepted within the -6 dB limit. The output bank tunes the
load tank with the same code, so the gain peak follows the sub-band.

2. Core and bias
================

The core and its bias were sized first. The sizes are listed in the following
table, with the operating point of the power bench at tt.

================  ==========================  ====================================
device            size                        reason
================  ==========================  ====================================
M1                112 x 5 um / 0.15 um        C_gs near 0.6 pF, X_opt of 86 ohm at 2.2 GHz
gate resistance   1.2 ohm, noisy              poly gate, fingers contacted at both ends
M2                56 x 5 um / 0.15 um         half of M1, less drain load on the tank
mirror device     2 x 5 um / 0.15 um          1:56 of M1, same finger and length
R_bias            20 kohm res_high_po         0.016 of F - 1 at the code 4 centre
L_s               0.4 nH, Q 12                real part of the input near R'
core current      5.95 mA at tt               iref of 100 uA
M1 gate           0.76 V at tt
================  ==========================  ====================================

The gate resistance is the distributed resistance of the poly fingers,
48 ohm/sq x 33 squares / 12 / 112 fingers, and sits in series with the gate in
every simulation, because the kit model has none. The project row
gate_resistance holds its share of F - 1 above 0.005, so a schematic that loses
it fails.

3. Noise parameters and the C_m curve
=====================================

The tuning bench fits the four noise parameters of the degenerated core
(core, L_s, bias feed and the whole output side) from a source-pull of 16
impedances at the gate, at every 10 MHz from 1.2 to 3.4 GHz. The fit at code 4,
tt, gives the curve in the following table, with L_c = 4.5 nH and
L_g = 10.5 nH.

==========  =======  =======  =====  =====  =======  ======
f (GHz)     R_opt    X_opt    R'     X'     D        C_m
==========  =======  =======  =====  =====  =======  ======
1.6         52.1     117.4    22.5   24.9   13.0     7.64 pF
1.7         48.9     110.8    24.0   25.0   26.3     3.56 pF
1.8         46.1     104.9    25.4   25.0   38.9     2.27 pF
1.9         43.7     99.5     26.8   24.9   50.8     1.65 pF
2.0         41.5     94.6     28.1   24.8   62.1     1.28 pF
2.2         37.9     86.1     30.4   24.4   83.5     0.87 pF
2.4         35.0     78.9     32.4   23.9   103.3    0.64 pF
2.6         32.7     72.7     34.2   23.3   122.1    0.50 pF
2.8         30.8     67.4     35.7   22.6   139.9    0.41 pF
3.0         29.2     62.7     37.1   21.9   157.1    0.34 pF
==========  =======  =======  =====  =====  =======  ======

Resistances and reactances are in ohm. R' crosses R_opt near 2.5 GHz, below the
top of the band. L_g was raised from the 7 nH of the first estimate to 10.5 nH
so that D stays above 55 ohm at every centre and the curve is shallow enough
for a binary bank (section 4).

4. Ladder
=========

A binary bank steps C_m in equal amounts, and the curve of section 3 is steep,
so the ladder was chosen before the bank was sized, from band runs in which an
ideal series capacitor and fixed shunt loads stood in for the bank. Those runs
showed that equal steps from about 1.5 pF down to about 0.4 pF, with L_g of
10.5 nH, keep every centre step positive, while a range reaching 2.2 pF or more
bunches the lowest codes, whose upper edges then no longer move. The bank
realises C_bank of 1.51 pF at code 0 and 0.33 pF at code 7. The stand-in runs
are not kept, and the table below is from the transistor bank.

The resulting ladder at tt is listed in the following table (band and tuning
benches). C_bank and D are taken at each code's lowest-NF frequency f*.

====  ======  ======  ======  ========  ========  =======
code  low     centre  high    f*        C_bank    D
====  ======  ======  ======  ========  ========  =======
0     1.62    1.910   2.20    1.954     1.509 pF  57.0
1     1.67    1.945   2.22    1.992     1.341 pF  61.3
2     1.72    1.995   2.27    2.040     1.171 pF  66.6
3     1.79    2.065   2.34    2.102     1.003 pF  73.2
4     1.88    2.165   2.45    2.181     0.831 pF  81.5
5     2.01    2.300   2.59    2.298     0.664 pF  93.3
6     2.21    2.505   2.80    2.474     0.496 pF  110.4
7     2.56    2.840   3.12    2.779     0.331 pF  138.1
====  ======  ======  ======  ========  ========  =======

Frequencies are in GHz and D in ohm. The largest step between centres is
335 MHz (code 6 to 7) and the narrowest sub-band is 550 MHz, so the step is
below the narrowest sub-band less 80 MHz. The design targets at tt are met:
code 0 reaches down to 1.62 GHz, code 7 up to 3.12 GHz (above 2.88 GHz), the
least overlap is 240 MHz, every sub-band is 550 MHz or wider, S11 of code 0 is
-7.0 dB at 1.65 GHz and -9.1 dB at 1.70 GHz, S11 of code 7 is -11.3 dB at
2.70 GHz, and D is 57.0 ohm or more at every centre.

The same ladder at the corners that set the band edges is listed in the
following table (band bench).

==========  ===================  ====================  ===============  ===========
corner      code 0 lowest point  code 7 highest point  least overlap    least step
==========  ===================  ====================  ===============  ===========
tt          1.62 GHz             3.12 GHz              240 MHz          35 MHz
ss_hot      1.60 GHz             3.05 GHz              270 MHz          30 MHz
ss_cold     1.58 GHz             3.04 GHz              280 MHz          25 MHz
ff_cold     1.66 GHz             3.21 GHz              190 MHz          55 MHz
ff_hot_low  1.67 GHz             3.21 GHz              210 MHz          45 MHz
==========  ===================  ====================  ===============  ===========

The bottom of the band has the least margin, 30 MHz at ff_hot_low, where the
MIM capacitance is low. NF sets the widths at the hot corners (5.02 dB at worst
against 5.5 dB).

5. Banks
========

Each input unit is a MIM on each side of an nfet_01v8 switch, top plates
outward, so that no switch junction sits across L_c. The unit cell is a
13.3 um square MIM of 0.362 pF, and units 0, 1 and 2 use one, two and four
cells a side. Both switch nodes are biased from the bit through 93 kohm of
res_high_po. A lower value was tried first, and its noise reached mid through
the off units (Sahna design failures, section 1). The switches are 12, 22 and 40 um wide,
a Q of about 5 for each unit. Wider switches load mid more, which moved the
sub-band centres together at the low codes and the NF up at code 7.

The two-port figures of the input bank at 2.2 GHz and tt are listed in the
following table (bank_in bench, ``signoff sim signoff/sahna.toml bank_in``).

====  ========  =================  ==============
code  C_bank    shunt at rf_in     shunt at mid
====  ========  =================  ==============
0     1.50 pF   0.127 pF           0.123 pF
7     0.33 pF   0.094 pF           0.089 pF
====  ========  =================  ==============

The load at mid at code 7 is within the 0.15 pF budget, bottom plates
included. The output bank has units of 0.21, 0.41 and 0.82 pF with switches of
40, 80 and 160 um, and couples the tank to the load through 2.6 pF of MIM.
S21 falls with frequency, from 16.4 dB at the code 0 centre to 12.7 dB at
code 7 at tt, as the input network's gain does, and the gain peak lies within
130 MHz of every centre. A 1 pF coupling capacitor gave 9.7 dB at the code 6
centre at ff_hot_low (Sahna design failures, section 7).

6. Noise budget
===============

The contributions at the code 4 centre (2.16 GHz, tt) are listed in the
following table, as shares of F - 1 (breakdown bench,
``signoff sim signoff/sahna.toml breakdown --corner tt``). The NF there is
3.49 dB.

=================================  ==========
source                             F - 1
=================================  ==========
L_g, both resistors                0.511
M1                                 0.217
bank_in switches (units 0 and 1)   0.251
M2                                 0.069
gate resistance                    0.047
L_c, both resistors                0.070
R_bias                             0.016
inverters, L_d, L_s and the rest   0.053
total                              1.234
=================================  ==========

L_g is the largest loss after the device, as planned, and the small bank
switches cost about 0.6 dB at the codes where their units are in. NF stays at
3.76 dB or below over the band at tt, which leaves 0.74 dB to the limit.

7. The C_m equation row
=======================

The C_m equation misses by more than the 15% that the row allows. The errors at
tt, in percent of the equation, are +5.5, +2.8, -0.1, -3.1, -7.1, -10.5, -14.8
and -20.2 from code 0 to 7 (tuning bench), and the worst is 22.2% at ff_cold.
The equation leaves out the load of the bank at mid. At code 7, 0.089 pF from
mid to ground beside a C_bank of 0.33 pF changes the source reactance at the
gate by about 30 ohm, which to first order is an error of C_sh/C_bank in C_m.
The lowest-NF frequency also lies 20 to 240 MHz below the reactance match at
the upper codes. Four attempts are recorded in the following table, each a
tuning run at tt.

=======  ===================================================  ===========
attempt  change                                               worst error
=======  ===================================================  ===========
1        switches 25, 45 and 80 um, L_c 5 nH                  23.8 %
2        L_c 4.5 nH                                           23.0 %
3        switches 12, 22 and 40 um, unit cells 11% larger     20.2 %
4        switches 8, 15 and 27 um                             19.2 %
=======  ===================================================  ===========

Attempt 4 was set back: its worst error was 21.1% at ff_cold, NF rose to
5.38 dB at ss_hot, and code 7 ran off the top of the sweep at ff_hot_low, so
two rows had no centre there. A smaller load at mid needs smaller switches,
whose resistance adds to the NF at the codes where the units are in, and the
wire at mid alone is 15 fF. The row therefore stays on the list of open items,
with the NF rows taking priority.

The tuning bench also splits each code's error in two. C_full is the series
capacitance that would present X_opt at the gate at f* in the full input
network, which holds the coil models of L_c and L_g and the bank's measured
two-port with its shunt loads and losses. C_full/C_eq - 1 is the part that the
equation leaves out, and C_bank/C_full - 1 is the offset of the lowest-NF
frequency from the reactance match of the full network, whose frequency is
printed as f_match_full. The split at tt is listed in the following table
(``signoff sim signoff/sahna.toml tuning --corner tt``, circuits with L_g of
9.5 nH).

====  ======  =======  ============  =======  =======  =======
code  f*      f_match  f_match_full  error    network  offset
====  ======  =======  ============  =======  =======  =======
0     1.993   1.977    2.002         +4.5     +7.2     -2.5
1     2.023   2.013    2.037         +2.5     +6.3     -3.6
2     2.061   2.058    2.081         +0.6     +5.6     -4.7
3     2.107   2.114    2.134         -1.5     +4.6     -5.8
4     2.160   2.180    2.200         -3.9     +4.2     -7.7
5     2.234   2.272    2.284         -6.2     +2.7     -8.7
6     2.332   2.394    2.394         -8.8     +0.9     -9.6
7     2.470   2.570    2.542         -12.1    -2.4     -10.0
====  ======  =======  ============  =======  =======  =======

Frequencies are in GHz and errors in percent. The offset is the larger part
from code 3 upward, and the lowest NF lies 9 to 72 MHz below the full
network's reactance match at every code.

8. Power, stability and linearity
=================================

Supply power is 10.88 mW at tt and 12.40 mW with ff_cold transistors, both at
1.8 V and 27 C with the reference current included (power bench). The least
Rollett K from 0.1 to 10 GHz over all codes is 2.29 at ff_cold, and the largest
delta is 0.900, at 0.1 GHz (stability bench). IIP3 at 2.2 GHz is +1.5 dBm at
tt, from a two-tone transient at -30 dBm a tone with code 4 (twotone bench). A
run at -25 dBm a tone gave the same intercept within 0.1 dB.

An off input unit has its switch source on rf_in, which sits at 0 V, so the
switch turns on once rf_in swings about 0.3 V below ground and pulls its node
from vdd. The compression bench drives code 7 with one 2.2 GHz tone from
-20 to 0 dBm of available power and prints the input 1 dB compression point
and the lowest level at which an off node's mean moves by 0.1 V. The project
row switch_off_margin holds the difference at 0 dB or more at every corner.
The figures are listed in the following table (compression bench,
``signoff sim signoff/sahna.toml compression --corner CORNER --samples 0``).

==========  ========  ============  ==========  ===========
corner      P1dB      node moves    margin      lowest node
==========  ========  ============  ==========  ===========
tt          -0.99     -1.21         -0.22       1.42 V
ff_hot_low  -1.32     -4.35         -3.03       0.66 V
==========  ========  ============  ==========  ===========

Levels are in dBm and margins in dB. Unit 2, the widest switch, moves first at
both corners, and at ff_hot_low its node falls from 1.62 V to 0.26 V at 0 dBm.
The row is not met and stays on the list of open items. The two-MIM unit,
with both switch nodes at vdd, is the fallback that the Sahna design review
names for this case (section 2, finding 15).

9. Crossings of the ranges
==========================

The band, stability, power, tuning and bank_in benches were run once, outside
CI, at the crossings of the ranges with ``make crossings``, which adds the
corners of tests/cases/crossings.toml to the configuration. The corners are fast
transistors and passives at 125 C and 1.62 V, slow transistors with fast
passives at 27 C and at -40 C, and fast transistors with slow passives at 27 C
and at 125 C, all at 1.98 V or 1.62 V as named there. The first run found S21
of 9.72 dB at the code 6 centre at fast, hot and 1.62 V. The output coupling
was raised from 1 pF to 2.6 pF, and that corner is now a corner of every row
(ff_hot_low in signoff/sahna.toml). Every row of these benches then held at
every crossing: S21 10.83 dB, NF 5.02 dB and S11 -6.89 dB at worst, the least
centre step 25 MHz and power 12.41 mW at most. The C_m equation row, already
open, reaches 22.4% with slow transistors and fast passives at -40 C, and the
load of the input bank at mid stays at 0.093 pF or less at code 7. The two-tone
row is held at tt alone, so that bench was not run at the crossings.
