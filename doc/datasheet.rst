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

The amplifier is shown in the following block diagram. lna_core and bank_in
are drawn, bank_out and bias are delivered as schematics, and the four coils
are lumped models that the chip must provide.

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

R_g (2.32 ohm) is M1's distributed poly gate resistance and its drawn gate
feed, which the kit model does not contain. It is computed from the drawn
fingers and feed and placed in the top level. The routes between the blocks
and the coils are modelled in the top level from the floor plan of section 8.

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
coils                   the lumped models of section 8, coupled by at most the
                        limits of section 8
======================  ==========================================================

The figures of section 4 were simulated at the five sign-off corners and in
the mismatch run, and each holds where it was simulated. The corners are tt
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
signoff/sahna.toml`` on the amplifier with lna_core and bank_in extracted by
Magic (capacitance only), the coil models attached, the routes of section 8,
and bank_out and bias simulated from their schematics with estimated wire
loads. The value is the worst over the corners or samples named in the row,
and the corner where it occurs is given.

==========================================  =========  ===========  ================  =========  ===============
figure                                      worst      limit        where             source     bench
==========================================  =========  ===========  ================  =========  ===============
band span in no sub-band, tt                0 MHz      0 MHz        tt                extracted  band
band span in no sub-band                    0 MHz      0 MHz        every corner      extracted  band
band span in no sub-band, mismatch          0 MHz      0 MHz        every sample      extracted  band
least overlap of adjacent sub-bands         500 MHz    20 MHz min   ff_cold           extracted  band
least overlap, mismatch                     530 MHz    20 MHz min   sample 6          extracted  band
least rise of the centre from code to code  10 MHz     5 MHz min    ff_slow_passives  extracted  band
least rise of the centre, mismatch          20 MHz     5 MHz min    sample 1          extracted  band
least S21 at a sub-band centre              10.65 dB   10 dB min    ss_hot            extracted  band
least S21 at a centre, mismatch             11.94 dB   10 dB min    sample 6          extracted  band
worst NF across the sub-bands               4.51 dB    5.5 dB       ss_hot            extracted  band
worst NF across the sub-bands, tt           3.18 dB    4.5 dB       tt                extracted  band
worst NF, mismatch                          3.22 dB    4.5 dB       sample 6          extracted  band
worst NF, switches' full noise              4.65 dB    5.5 dB       ss_hot            extracted  band_full_noise
worst NF, switches' full noise, tt          3.31 dB    4.5 dB       tt                extracted  band_full_noise
worst S11 across the sub-bands              -7.40 dB   -6 dB        ff_slow_passives  extracted  band
worst S11, mismatch                         -9.76 dB   -6 dB        sample 6          extracted  band
worst S11, tt (stretch, not met)            -9.86 dB   -10 dB       tt                extracted  band
C_bank against the C_m equation             13.3 %     15 %         ff_cold           extracted  tuning
C_bank against the C_m equation, mismatch   12.8 %     15 %         sample 6          extracted  tuning
least Rollett K, 0.1 to 10 GHz              2.68       above 1      ff_cold           extracted  stability
least Rollett K, mismatch                   4.07       above 1      sample 3          extracted  stability
least Rollett K, coils coupled              1.18       above 1      ff_cold           extracted  stability
largest delta, 0.1 to 10 GHz                0.888      below 1      ff_cold           extracted  stability
largest delta, mismatch                     0.887      below 1      sample 8          extracted  stability
largest delta, coils coupled                0.888      below 1      ff_cold           extracted  stability
supply power at 1.8 V and 27 C              13.56 mW   15 mW        ff transistors    extracted  power
supply power at 1.8 V and 27 C, mismatch    12.55 mW   15 mW        sample 9          extracted  power
IIP3 at 2.2 GHz, code 4 (stretch)           +1.12 dBm  -12 dBm min  tt                extracted  twotone
model NF against the transistors            0.22 dB    0.5 dB       ff_cold           model      model
noise parameters of a synthetic two-port    0.0015 %   5 %          no corner         synthetic  fitter
off input-bank nodes above the input P1dB   8.93 dB    0 dB min     tt                extracted  compression
share of F - 1 from M1's gate resistance    0.080      0.005 min    tt                extracted  breakdown
==========================================  =========  ===========  ================  =========  ===============

The specification's IIP3 row asks for a schematic run. The figure above is
from the extracted amplifier. The NF with the switches' full noise is the NF
that a user should expect: the kit's transistor model makes only part of the
thermal noise of an on switch in ngspice, and that bench restores the rest
(Sahna design notes, section 15). The rows on the switches' full noise,
coupled coils, off-switch margin and gate resistance are the project's own.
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
0     1.57 GHz      1.960 GHz   2.35 GHz       2.97 dB        16.35 dB     -12.17 dB
1     1.60 GHz      1.980 GHz   2.36 GHz       3.02 dB        16.00 dB     -13.73 dB
2     1.65 GHz      2.015 GHz   2.38 GHz       3.05 dB        15.42 dB     -15.36 dB
3     1.70 GHz      2.060 GHz   2.42 GHz       3.10 dB        14.65 dB     -17.03 dB
4     1.77 GHz      2.130 GHz   2.49 GHz       3.05 dB        14.02 dB     -18.92 dB
5     1.86 GHz      2.220 GHz   2.58 GHz       3.07 dB        13.28 dB     -20.02 dB
6     1.99 GHz      2.350 GHz   2.71 GHz       3.01 dB        12.71 dB     -21.36 dB
7     2.17 GHz      2.525 GHz   2.88 GHz       2.83 dB        12.31 dB     -23.34 dB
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
parameters, its two-port and the bank's two-port come from block simulations
at the same corner (model bench), and nothing is fitted to the whole
amplifier. The model and the transistors at the sub-band centres at tt are
compared in the following table (model bench of the run of section 4).

====  =========  ========  ==========  =========  ===========  ==========  =========
code  NF trans.  NF model  S21 trans.  S21 model  S11 trans.   S11 model   bank Q
====  =========  ========  ==========  =========  ===========  ==========  =========
0     2.97 dB    3.09 dB   16.35 dB    16.35 dB   -12.17 dB    -12.17 dB   6.2
1     3.02 dB    3.14 dB   16.00 dB    16.00 dB   -13.73 dB    -13.73 dB   6.4
2     3.05 dB    3.18 dB   15.42 dB    15.42 dB   -15.36 dB    -15.36 dB   6.8
3     3.10 dB    3.23 dB   14.65 dB    14.65 dB   -17.03 dB    -17.03 dB   7.2
4     3.05 dB    3.17 dB   14.02 dB    14.02 dB   -18.92 dB    -18.91 dB   9.0
5     3.07 dB    3.17 dB   13.28 dB    13.28 dB   -20.02 dB    -20.01 dB   10.9
6     3.01 dB    3.08 dB   12.71 dB    12.71 dB   -21.36 dB    -21.36 dB   18.1
7     2.83 dB    2.83 dB   12.31 dB    12.31 dB   -23.34 dB    -23.34 dB   all off
====  =========  ========  ==========  =========  ===========  ==========  =========

The model reads up to 0.13 dB high at tt, and 0.12 to 0.22 dB high at the
other corners (0.22 dB at ff_cold). It counts the input switches' on
resistance as full thermal noise, while the kit's noise model makes 0.33
(ff_cold) to 0.84 of it at zero drain voltage (band_full_noise bench). With
every unit off (code 7) the two agree within 0.003 dB at every corner. NF at
the sub-band centres of codes 0, 4 and 7 against the bank's Q is shown below,
from the model.

.. image:: nf_bank_q_tt.png

8. Coils, routes and placement
==============================

The IP expects the chip to provide the coils listed in the following table.
Each is modelled as L in parallel with R_p = 2 Q w0 L, in series with
R_s = w0 L/(2Q), with w0 = 2 pi 2.2 GHz, so its Q is the listed value at
2.2 GHz and stays within 4% of it from 1.7 to 2.7 GHz.

====  ==========  =========  =====  ==========  ========  ==============
coil  between     L          Q      R_p         R_s       Q at 1.7, 2.7 GHz
====  ==========  =========  =====  ==========  ========  ==============
L_c   rf_in, vss  5.0 nH     12     1659 ohm    2.88 ohm  11.6, 11.7
L_g   mid, gate   9.5 nH     12     3152 ohm    5.47 ohm  11.6, 11.7
L_s   src, vss    0.387 nH   12     128 ohm     0.22 ohm  11.6, 11.7
L_d   vdd, tank   3.0 nH     10     829 ohm     2.07 ohm  9.7, 9.8
====  ==========  =========  =====  ==========  ========  ==============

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
lna_core   2633 um2   M1 (224 fingers of 2.5 um), M2 (56 of 5 um), cascode gate feed
                      and its 1.8 pF MIM, metal4 gate spine
bank_in    15732 um2  fixed plate, three two-MIM units, switches, bias resistors
=========  =========  ==============================================================

The drawn core takes 18365 um2 (0.018 mm2) in all. The pictures below show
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

The items that are not met are listed in the following table, and CI prints
them from signoff/pending.

=========================  =================================================================
item                       figure and reason
=========================  =================================================================
S11 stretch row, tt        -9.86 dB against -10 dB, at 2.70 GHz (code 7). A wider tuning
                           ratio met it on an earlier design (-10.32 dB) but raised the C_m
                           error at ff_cold by 1.6 points, and the design has 1.7 points of
                           C_m margin there, so it was not kept.
coil Q at 100 MHz          the coil model's Q falls to 0.091 Q at 100 MHz, not below 1 for
                           Q of 12 as first planned. Three test cases are listed misses.
=========================  =================================================================
