==========================================
Sahna band-tunable LNA, SKY130, datasheet
==========================================

1. Description
==============

Sahna is a low-noise amplifier IP for the 1.7 to 2.7 GHz front end of a
multiband receiver in SKY130. One inductively degenerated cascode in
nfet_01v8 covers the band in eight overlapping sub-bands, selected by a static
3-bit code. The code moves the noise match rather than the power match. A
fixed shunt coil L_c at the 50 ohm input sets the source resistance seen by
the core, and a switched series capacitor C_m with a fixed gate coil L_g sets
the source reactance at the gate to the core's X_opt in each sub-band,

    C_m = 1/(w (X' + w L_g - X_opt)),

where R' + jX' is the 50 ohm source in parallel with L_c. A second switched
bank tunes the load tank with the same code, and a MIM capacitor couples the
tank to the 200 ohm mixer input. No figure is trimmed.

The C_m row of section 4 takes the equation on the coil models' impedances at
each code's lowest-NF frequency and at the corner: R' + jX' is the 50 ohm
source in parallel with L_c's one-port admittance, and w L_g is the reactance
of L_g's series branch (its winding and the capacitance across it). C_bank is
measured between the outer ends of the rf_in and mid routes, and X_opt is
fitted with L_g's gate-end branch inside the core. The spirals act as about
5.4 and 6.2 nH at 2.2 GHz (Sahna design notes, section 1), so with the drawn
4.9 and 5.5 nH in the equation the bank lies below it at every code and
corner, by up to 28.0% (code 7, ff_cold; tuning bench of the run of
section 4). A bank sized on the drawn values therefore misses the noise
match.

The amplifier is shown in the following block diagram. lna_core and bank_in
are drawn, bank_out and bias are delivered as schematics, and the four coils
are lumped models of SKY130 metal5 spirals that the chip must provide
(section 8). M1 carries a 0.40 pF gate-source MIM inside lna_core.

::

    rf_in --+-- bank_in (C_m) -- mid -- L_g -- R_g -- gate --+
            |                                                 |
           L_c            iref -- bias -- R_bias -------------+
            |                                                 |
           vss                                            lna_core -- tank --+-- bank_out -- rf_out
                                                              |              |
                                                             L_s            L_d
                                                              |              |
                                                             vss            vdd

R_g (2.37 ohm) is M1's distributed poly gate resistance and its drawn gate
feed, which the kit model does not contain. It is computed from the drawn
fingers and feed and placed in the top level. The routes between the blocks
and the coils are modelled in the top level from the floor plan of section 8.
The bias block holds M1's replica bias and the bank levels: vgh (0.94 vdd) for
the switch inverters of both banks, 0.75 vdd for the nodes of an off input
unit, and vgh-level copies of the bits, so that no input-bank transistor sees
more than 1.98 V up to the input P1dB.

2. Pins
=======

The top-level pins are listed in the following table.

==========  ==============  =========  ===============================================
pin         type            direction  range
==========  ==============  =========  ===============================================
rf_in       RF              input      50 ohm source, 0 V DC through L_c
rf_out      RF              output     200 ohm in parallel with 300 fF, AC coupled
vdd         supply          input      1.62 to 1.98 V
vss         ground          input      0 V
iref        bias            input      100 uA sourced from vdd
b0, b1, b2  digital static  input      0 V or vdd, code = 4 b2 + 2 b1 + b0
==========  ==============  =========  ===============================================

Code 0 selects the lowest sub-band and code 7 the highest. The code is static,
and both banks follow it.

3. Operating conditions
=======================

The IP is specified over the conditions listed in the following table.

======================  ==========================================================
condition               range
======================  ==========================================================
supply                  1.62 to 1.98 V
temperature             -40 to 125 C
process                 tt, ss and ff transistors with their resistor and MIM corners
source                  50 ohm, noise at 290 K
load                    200 ohm in parallel with 300 fF, noiseless
reference current       100 uA, counted in the supply power
coils                   the spiral models of section 8, with at most their
                        capacitance and coupling limits
======================  ==========================================================

The figures of section 4 were simulated at the five sign-off corners and in
the mismatch run, and each holds only where it was simulated. The supply
power row is judged at 1.8 V and 27 C alone. The core current follows the
100 uA reference at 64 times within 3.5% at the five corners and at the
range's ends, and the supply power over the range is listed in the following
table (mirror bench, ``make mirror``, with the coils and both drawn blocks
attached).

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
sink, and is not a run of its own. It leaves out the output bank's off
stacks, which draw up to 25 uA (0.05 mW) at code 7 and 1.98 V. The ratio stays within 3.5% of 64.

The input levels that every transistor of a bank survives within 1.98 V, at
2.2 GHz and codes 0 and 7, are listed in the following table (compression
bench of ``.ci/run`` on a clean clone, lna_core and bank_in extracted). M2's
drain is the tank, which sits at vdd, so with a 1.98 V supply even a small
input takes M2 above 1.98 V. At tt and ss_cold M2 already exceeds 1.98 V at
the compression bench's lowest level, -20 dBm, and at ss_hot it does from
-17.7 dBm (section 11). The IP as a whole therefore has no input level that
it survives without stress.

================  =========  ==========
corner            bank_in    bank_out
================  =========  ==========
tt                +2.7 dBm   +0.6 dBm
ss_hot            +5.5 dBm   above +8
ss_cold           +4.9 dBm   above +8
ff_cold           -4.4 dBm   -5.7 dBm
ff_slow_passives  -4.7 dBm   -5.0 dBm
================  =========  ==========

The corners are tt
(1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold
(1.98 V, -40 C) and ff_slow_passives (fast transistors with high-resistance,
high-capacitance passives, 1.98 V, 27 C). The mismatch run has ten fixed-seed
samples at tt. The power row is simulated at 1.8 V and 27 C with each corner's
process. The NF limit that defines a sub-band is 4.5 dB at tt and 5.5 dB at
the other corners. Every figure comes from ngspice with its HSPICE
compatibility (``set ngbehavior=hsa``), which the kit's models need and the
sign-off tool sets. Without it the same deck gives S21 about 1 dB lower.

4. Performance
==============

Every figure in the following table was made by ``signoff run
signoff/sahna.toml`` in ``.ci/run`` on a clean clone of the final design. The rows are on the amplifier with lna_core and bank_in extracted by
Magic (capacitance only), the coil models attached, the routes of section 8,
and bank_out and bias simulated from their schematics with estimated wire
loads. The value is the worst over the corners or samples named in the row,
and the corner where it occurs is given. The spirals' winding loss follows
each corner's metal5 sheet resistance and temperature.

==========================================  =========  ===========  ================  =========  ===============
figure                                      worst      limit        where             source     bench
==========================================  =========  ===========  ================  =========  ===============
band span in no sub-band, tt                0 MHz      0 MHz        tt                extracted  band
band span in no sub-band                    0 MHz      0 MHz        every corner      extracted  band
band span in no sub-band, mismatch          0 MHz      0 MHz        every sample      extracted  band
least overlap of adjacent sub-bands         630 MHz    20 MHz min   ss_hot            extracted  band
least overlap, mismatch                     750 MHz    20 MHz min   sample 5          extracted  band
least rise of the centre from code to code  25 MHz     5 MHz min    ss_hot            extracted  band
least rise of the centre, mismatch          25 MHz     5 MHz min    sample 1          extracted  band
least S21 at a sub-band centre              12.40 dB   10 dB min    ss_hot            extracted  band
least S21 at a centre, mismatch             14.43 dB   10 dB min    sample 5          extracted  band
worst NF across the sub-bands               5.25 dB    5.5 dB       ss_hot            extracted  band
worst NF across the sub-bands, tt           3.09 dB    4.5 dB       tt                extracted  band
worst NF, mismatch                          3.19 dB    4.5 dB       sample 5          extracted  band
worst NF, switches' full noise              5.25 dB    5.5 dB       ss_hot            extracted  band_full_noise
worst NF, switches' full noise, tt          3.09 dB    4.5 dB       tt                extracted  band_full_noise
worst S11 across the sub-bands              -8.93 dB   -6 dB        ff_slow_passives  extracted  band
worst S11, mismatch                         -11.22 dB  -6 dB        sample 5          extracted  band
worst S11, tt (stretch)                     -11.43 dB  -10 dB       tt                extracted  band
C_bank against C_m equation on coil models  13.7 %     15 %         ss_hot            extracted  tuning
C_bank against C_m equation, mismatch       12.8 %     15 %         sample 5          extracted  tuning
least Rollett K, 0.1 to 10 GHz              2.49       above 1      ff_cold           extracted  stability
least Rollett K, mismatch                   4.16       above 1      sample 10         extracted  stability
least Rollett K, coils coupled              1.08       above 1      ff_cold           extracted  stability
largest delta, 0.1 to 10 GHz                0.903      below 1      ss_hot            extracted  stability
largest delta, mismatch                     0.898      below 1      sample 2          extracted  stability
largest delta, coils coupled                0.904      below 1      ss_hot            extracted  stability
supply power at 1.8 V and 27 C              11.85 mW   15 mW        ff transistors    extracted  power
supply power at 1.8 V and 27 C, mismatch    12.11 mW   15 mW        sample 10         extracted  power
IIP3 at 2.2 GHz, code 4 (stretch)           +2.49 dBm  -12 dBm min  tt                extracted  twotone
model NF against the transistors            0.066 dB   0.5 dB       ff_cold           model      model
noise parameters of a synthetic two-port    0.0015 %   5 %          no corner         synthetic  fitter
off input-bank nodes above the input P1dB   14.34 dB   0 dB min     ss_hot            extracted  compression
share of F - 1 from M1's gate resistance    0.076      0.005 min    tt                extracted  breakdown
NF above the amplifier's NFmin at a centre  0.068 dB   0.5 dB       tt                extracted  noise_match
input bank's Q at a sub-band centre         10.6       10 min       tt                extracted  noise_match
core current against 64 x reference         3.5 %      10 %         ss_hot            extracted  mirror
room left for the reference source          0.35 V     0.3 V min    ss_cold           extracted  mirror
phase margin of the bias loop               95.8 deg   60 deg min   ss_cold           extracted  mirror
input-bank terminal voltage to the P1dB     1.976 V    1.98 V       ff_slow_passives  extracted  compression
input-bank junction forward bias            0.17 V     0.3 V        ss_hot            extracted  compression
core terminal voltage to the P1dB (unmet)   3.64 V     1.98 V       ff_cold           extracted  compression
core junction forward bias                  0.14 V     0.3 V        ff_slow_passives  extracted  compression
output-bank terminal voltage to the P1dB    1.885 V    1.98 V       ff_cold           schematic  compression
output-bank junction forward bias           0.057 V    0.3 V        ss_cold           schematic  compression
bias-block terminal voltage to the P1dB     1.98 V     1.98 V       ff_cold           schematic  compression
bias-block junction forward bias            0.007 V    0.3 V        ss_hot            schematic  compression
==========================================  =========  ===========  ================  =========  ===============

The specification's IIP3 row asks for a schematic run. The figure above is
from the extracted amplifier. The NF with the switches' full noise is the NF
that a user should expect: the kit's transistor model makes only part of the
thermal noise of an on switch in ngspice, and that bench restores the rest
(Sahna design notes, section 15). The rows on the switches' full noise,
coupled coils, off-switch margin, gate resistance, noise match and bank Q are
the project's own. NFmin is the whole amplifier's at rf_in, from a source-pull
at rf_in, and the bank's Q condition is that of the source paper (Yelten and
Gard, on tunable matching networks in LNAs, section III). The C_m rows take
the equation on the coil models' impedances, as section 1 defines them.
The coupled rows run every code with L_g and L_d, L_c and L_d, or L_g and L_c
coupled in turn at k = +0.02 and -0.02.

5. Sub-bands
============

The sub-bands at tt are listed in the following table, from the band bench of
the run of section 4. A sub-band is the set of 10 MHz grid points where the
code meets both the NF limit (4.5 dB at tt) and S11 of -6 dB, and its centre
is the mid-point of its lowest and highest points. S21 and S11 at the centre
are from the amplifier runs of the model bench in the same run.

====  ============  ==========  =============  =============  ===========  ===========
code  lowest point  centre      highest point  NF at centre   S21 centre   S11 centre
====  ============  ==========  =============  =============  ===========  ===========
0     1.43 GHz      2.010 GHz   2.59 GHz       2.66 dB        14.80 dB     -13.28 dB
1     1.47 GHz      2.040 GHz   2.61 GHz       2.68 dB        15.12 dB     -13.41 dB
2     1.52 GHz      2.085 GHz   2.65 GHz       2.71 dB        15.30 dB     -13.46 dB
3     1.58 GHz      2.130 GHz   2.68 GHz       2.74 dB        15.44 dB     -13.88 dB
4     1.66 GHz      2.210 GHz   2.76 GHz       2.78 dB        15.42 dB     -13.77 dB
5     1.76 GHz      2.285 GHz   2.81 GHz       2.82 dB        15.40 dB     -14.69 dB
6     1.92 GHz      2.410 GHz   2.90 GHz       2.85 dB        15.28 dB     -15.31 dB
7     2.13 GHz      2.575 GHz   3.02 GHz       2.85 dB        15.12 dB     -16.55 dB
====  ============  ==========  =============  =============  ===========  ===========

6. Typical curves
=================

The curves are drawn by doc/plot_datasheet.py (``make plots``) from the tables
of the run of section 4, and each plot names its run and its source. NF, S21
and S11 of every code at tt, with both blocks extracted, are shown below.

.. image:: band_curves_tt.png

NF at each sub-band centre over the corners and the mismatch samples is shown
below, with each corner's NF limit.

.. image:: nf_centres_corners.png

Rollett K and delta of every code at tt from 0.1 to 10 GHz are shown below.

.. image:: stability_tt.png

7. Amplifier model
==================

sahna/model.py gives gain, NF and S11 against code, frequency and the Q of the
input bank. It cascades the shunt coil, the input bank as a pi of C_bank, its
Q and its shunt loads, the gate coil, and the core from its gate to rf_out, as
ABCD two-ports with noise-correlation matrices. The core's four noise
parameters, its two-port (with the gate coil's gate-end branch), the bank's
two-port and the two input coils' own two-ports come from block simulations
at the same corner (model bench), and nothing is fitted to the whole
amplifier. The model and the transistors at the sub-band centres at tt are
compared in the following table (model bench of the run of section 4).

====  =========  ========  ==========  =========  ===========  ==========  =========
code  NF trans.  NF model  S21 trans.  S21 model  S11 trans.   S11 model   bank Q
====  =========  ========  ==========  =========  ===========  ==========  =========
0     2.67 dB    2.72 dB   14.85 dB    14.85 dB   -13.19 dB    -13.19 dB   10.5
1     2.68 dB    2.73 dB   15.26 dB    15.26 dB   -13.40 dB    -13.40 dB   10.7
2     2.70 dB    2.75 dB   15.46 dB    15.46 dB   -13.43 dB    -13.43 dB   11.3
3     2.73 dB    2.79 dB   15.57 dB    15.57 dB   -13.84 dB    -13.84 dB   11.7
4     2.77 dB    2.82 dB   15.54 dB    15.54 dB   -13.71 dB    -13.71 dB   15.3
5     2.81 dB    2.86 dB   15.42 dB    15.42 dB   -14.50 dB    -14.50 dB   18.1
6     2.83 dB    2.87 dB   15.27 dB    15.27 dB   -15.31 dB    -15.31 dB   32.1
7     2.83 dB    2.84 dB   15.08 dB    15.08 dB   -16.32 dB    -16.32 dB   all off
====  =========  ========  ==========  =========  ===========  ==========  =========

The model reads up to 0.055 dB high at tt and up to 0.068 dB at the other
corners (ff_cold). It counts the input switches' on resistance as full
thermal noise, while the kit's noise model makes only part of it at zero drain
voltage (band_full_noise bench). With every unit off (code 7) the two agree
within 0.01 dB at tt. NF at the sub-band centres of codes 0, 4 and 7 against the
bank's Q is shown below, from the model.

.. image:: nf_bank_q_tt.png

8. Coils, routes and placement
==============================

The IP expects the chip to provide the coils listed in the following table.
Each is modelled (circuits/coil.sp) as a SKY130 metal5 spiral: the winding, L
in series with its resistance R_w, with a capacitance across it through a
resistor and a capacitance from each end to the substrate through its
resistance. The capacitances scale per nH from the kit's 9.92 nH
sky130_fd_pr__ind_05_220 (22.55 fF/nH from each end through
5.358 kohm x 9.92 nH/L, 20.67 fF/nH across through 9.064 ohm x 9.92 nH/L).
R_w is set so that the whole model's Q at 2.2 GHz, one end driven and the
other grounded, is the listed Q at 27 C and typical metal, and it follows
metal5's sheet resistance at the corner and its temperature coefficients
(tc1 3.5e-3, tc2 -7.5e-7 from 30 C). The Q at 125 C on typical metal, at
ss_hot (125 C and the high resistor corner) and at ff_cold are given beside
it, with the self-resonance with one end grounded (sahna.coil, which agrees
with the SPICE model within 1e-4 in tests/test_coil.py).

====  ==========  ========  =====  ======  ======  =======  =======  ===============  ===============  =========
coil  between     L         Q      Q at    Q at    Q at     R_w      end to vss       across           resonance
                            27 C   125 C   ss_hot  ff_cold
====  ==========  ========  =====  ======  ======  =======  =======  ===============  ===============  =========
L_c   rf_in, vss  4.9 nH    12     9.22    7.92    18.0     4.52     110 fF, 10.8 k   101 fF, 18.3     7.17 GHz
L_g   mid, gate   5.5 nH    12     9.30    8.02    17.7     4.74     124 fF, 9.66 k   114 fF, 16.3     6.38 GHz
L_s   src, vss    0.387 nH  12     8.96    7.60    19.3     0.445    8.7 fF, 137 k    8.0 fF, 232      none
L_d   vdd, tank   4.5 nH    10     7.61    6.51    15.3     5.26     101 fF, 11.8 k   93 fF, 20.0      7.81 GHz
====  ==========  ========  =====  ======  ======  =======  =======  ===============  ===============  =========

R_w is in ohm at 27 C and typical metal, and each capacitance is given with
its series resistance in ohm (k for kohm). Below about 0.42 nH the across
resistor damps the resonance away, so L_s has none. The capacitance that the
IP tolerates was found by ``make coil-tolerance``, which scales every coil's
capacitances by 0.5 to 2 and runs the band bench at ss_hot and ff_cold with
both blocks extracted. Every band row holds from 0.5 to 1 times the
capacitances above at ss_hot and from 0.5 to 2 times at ff_cold. At 1.25
times, 40 MHz at the top of the band lies in no sub-band at ss_hot, because
code 7's sub-band ends at 2.66 GHz there (NF 5.70 dB). The chip's coils must
therefore have no more capacitance than the scaled kit spiral. ``make
coil-loads`` runs the same design with the constant-Q coils of earlier
releases (no capacitance, no temperature or corner in the loss): the worst NF
at ss_hot is then 4.34 dB against 5.40 dB on the spirals, and S21 at the
centres 12.67 against 11.95 dB.

The degeneration is 0.40 nH, of which the src route provides 0.013 nH, so the
coil that the chip provides for L_s is 0.387 nH. The floor plan places the
shunt coil's tap at the rf_in pad, bank_in beside it, the gate coil between
bank_in and lna_core, L_s below lna_core and L_d above it. The five routes
between the blocks and the coils are strips of metal5 over metal4, joined by
via4 along their run, and are modelled in the top level (circuits/route.sp)
with the kit's metal resistors, their inductance and their capacitance to the
substrate. They are listed in the following table, at 27 C and typical sheet
resistance.

=======  ===================  ======  =====  ==========  ==========  =======
route    from, to             length  width  resistance  inductance  to vss
=======  ===================  ======  =====  ==========  ==========  =======
rf_in    L_c tap, bank_in     60 um   10 um  0.10 ohm    34 pH       9.5 fF
mid      bank_in, L_g         60 um   10 um  0.10 ohm    34 pH       9.5 fF
gate     L_g, lna_core        80 um   10 um  0.14 ohm    49 pH       12.6 fF
src      lna_core, L_s        40 um   30 um  0.02 ohm    13 pH       13.0 fF
tank     lna_core, L_d        80 um   10 um  0.14 ohm    49 pH       12.6 fF
=======  ===================  ======  =====  ==========  ==========  =======

Longer or narrower routes cost gain and NF: 1.6 ohm at mid, gate and src
together lowered S21 at ss_hot by about 1 dB in a review run on an earlier
design. The gate route lands on the gate port's metal4.

The coupling coefficients between the coils must stay within the limits
listed in the following table, which ``make coupling`` found at ff_cold as the
largest coupling in steps of 0.01 that keeps Rollett K above 1 and delta below
1 at every code. A coefficient is positive when currents entering the coils'
first nodes (rf_in for L_c, mid for L_g, vdd for L_d) add flux.

=============  ==============  ==================
pair           limit           first failing step
=============  ==============  ==================
L_g with L_d   -0.02 to +0.03  -0.03 and +0.04
L_c with L_d   -0.02 to +0.02  -0.03 and +0.03
L_g with L_c   beyond +-0.10   none up to 0.10
=============  ==============  ==================

The sign-off rows hold K above 1 with every pair at +0.02 and -0.02. The chip
should keep the load coil L_d at least two outside diameters, centre to
centre, from L_g and from L_c, wind L_g and L_c opposite to L_d so that any
residual coupling is positive, and place a substrate-tap ground ring, broken
once so that it is no shorted turn, between the gate and load coils. These
rules follow common practice for planar spirals and were not computed for a
drawn coil, so the chip's coil extraction must confirm the coefficients
against the table.

9. Layout
=========

lna_core and bank_in are drawn by layout/lna_core.* and layout/bank_in.*
(``make layout``) and pass DRC and LVS in ``signoff run
signoff/lna_core.toml`` and ``signoff run signoff/bank_in.toml``. Their areas
from LVS are listed in the following table.

=========  =========  ==============================================================
block      area       contents
=========  =========  ==============================================================
lna_core   3234 um2   M1 (224 fingers of 2.5 um), M2 (56 of 5 um), cascode gate feed
                      and its 1.8 pF MIM, metal4 gate spine, 0.40 pF gate-source MIM
bank_in    19513 um2  fixed plate, three two-MIM units, switches, bias resistors
=========  =========  ==============================================================

The drawn core takes 22500 um2 (0.023 mm2) in all. The pictures below show
lna_core first and bank_in second.

.. image:: lna_core_layout.png

.. image:: bank_in_layout.png

10. Exports
===========

``make touchstone`` writes one two-port Touchstone 2.0 file a code,
build/touchstone/sahna_code0.s2p to sahna_code7.s2p, from the extracted
amplifier at tt, with port 1 referred to 50 ohm and port 2 to 200 ohm, and
the noise parameters fitted from a source-pull at rf_in. Each file states in
its comment lines that ngspice ran with HSPICE compatibility
(``set ngbehavior=hsa``).

11. Open items
==============

Every row of the specification holds in the run of section 4. One project row
is not met and four parts of the design plan are not built, as listed in the
following table. CI prints them from signoff/pending.

======================  ==================================================================
item                    state
======================  ==================================================================
core voltages           M2 reaches 3.64 V drain to body at ff_cold up to the input P1dB,
                        because its drain is the tank; three attempts recorded (design
                        notes, section 17)
bias loop probe         the bias block holds the mirror bench's 0 V loop probe
power-down              no en pin yet
package                 stability is judged with ideal vdd and vss
bank_out and bias       simulated from their schematics, not drawn yet
======================  ==================================================================
