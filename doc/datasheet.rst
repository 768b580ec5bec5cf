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

R_g (2.0 ohm) is M1's distributed poly gate resistance, which the kit model
does not contain. It is computed from the drawn fingers and placed in the top
level.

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

Every figure of section 4 holds over the conditions listed in the following
table.

======================  ==========================================================
condition               range
======================  ==========================================================
supply                  1.62 to 1.98 V
temperature             -40 to 125 C
process                 tt, ss and ff transistors with their resistor and MIM corners
source                  50 ohm, noise at 290 K
load                    200 ohm in parallel with 300 fF, noiseless
reference current       100 uA, counted in the supply power
coils                   the lumped models of section 8
======================  ==========================================================

The sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold
(1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot_low (fast transistors and
passives, 1.62 V, 125 C). The mismatch run has ten fixed-seed samples at tt.
The NF limit that defines a sub-band is 4.5 dB at tt and 5.5 dB at the other
corners.

4. Performance
==============

Every figure in the following table was made by ``signoff run
signoff/sahna.toml`` on the amplifier with lna_core and bank_in extracted by
Magic (capacitance only), the coil models attached, bank_out and bias
simulated from their schematics with estimated wire loads, and the top level's
estimated route loads. The value is the worst over the corners or samples
named in the row, and the corner where it occurs is given.

==========================================  =========  ===========  ==============  =========  ===========
figure                                      worst      limit        where           source     bench
==========================================  =========  ===========  ==============  =========  ===========
band span in no sub-band, tt                0 MHz      0 MHz        tt              extracted  band
band span in no sub-band                    0 MHz      0 MHz        every corner    extracted  band
band span in no sub-band, mismatch          0 MHz      0 MHz        every sample    extracted  band
least overlap of adjacent sub-bands         440 MHz    20 MHz min   ff_hot_low      extracted  band
least overlap, mismatch                     480 MHz    20 MHz min   every sample    extracted  band
least rise of the centre from code to code  15 MHz     5 MHz min    ss_cold         extracted  band
least rise of the centre, mismatch          15 MHz     5 MHz min    sample 2        extracted  band
least S21 at a sub-band centre              10.51 dB   10 dB min    ss_hot          extracted  band
least S21 at a centre, mismatch             11.73 dB   10 dB min    sample 1        extracted  band
worst NF across the sub-bands               4.87 dB    5.5 dB       ss_hot          extracted  band
worst NF across the sub-bands, tt           3.49 dB    4.5 dB       tt              extracted  band
worst NF, mismatch                          3.52 dB    4.5 dB       sample 1        extracted  band
worst S11 across the sub-bands              -7.44 dB   -6 dB        ss_cold         extracted  band
worst S11, mismatch                         -9.02 dB   -6 dB        sample 1        extracted  band
worst S11, tt (stretch, not met)            -9.07 dB   -10 dB       tt              extracted  band
C_bank against the C_m equation             12.6 %     15 %         ff_cold         extracted  tuning
C_bank against the C_m equation, mismatch   12.1 %     15 %         sample 4        extracted  tuning
least Rollett K, 0.1 to 10 GHz              2.28       above 1      ff_cold         extracted  stability
least Rollett K, mismatch                   2.91       above 1      sample 4        extracted  stability
largest delta, 0.1 to 10 GHz                0.906      below 1      ff_hot_low      extracted  stability
largest delta, mismatch                     0.906      below 1      every sample    extracted  stability
supply power at 1.8 V and 27 C              13.54 mW   15 mW        ff transistors  extracted  power
supply power at 1.8 V and 27 C, mismatch    12.97 mW   15 mW        sample 4        extracted  power
IIP3 at 2.2 GHz, code 4 (stretch)           +1.56 dBm  -12 dBm min  tt              extracted  twotone
model NF against the transistors            0.24 dB    0.5 dB       ff_cold         model      model
noise parameters of a synthetic two-port    0.0015 %   5 %          no corner       synthetic  fitter
off input-bank nodes above the input P1dB   8.79 dB    0 dB min     tt              extracted  compression
share of F - 1 from M1's gate resistance    0.080      0.005 min    tt              extracted  breakdown
==========================================  =========  ===========  ==============  =========  ===========

The specification's IIP3 row asks for a schematic run. The figure above is
from the extracted amplifier, and the schematic gives +1.33 dBm. The last
two rows are the project's own. The first holds every off switch of the input
bank off up to the amplifier's input 1 dB compression point, and the second
shows that the gate resistance is simulated.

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
0     1.60 GHz      1.925 GHz   2.25 GHz       3.21 dB        15.58 dB     -11.03 dB
1     1.64 GHz      1.945 GHz   2.25 GHz       3.25 dB        15.23 dB     -12.53 dB
2     1.68 GHz      1.980 GHz   2.28 GHz       3.29 dB        14.68 dB     -13.87 dB
3     1.73 GHz      2.035 GHz   2.34 GHz       3.33 dB        14.01 dB     -14.52 dB
4     1.80 GHz      2.115 GHz   2.43 GHz       3.25 dB        13.50 dB     -15.56 dB
5     1.89 GHz      2.210 GHz   2.53 GHz       3.26 dB        12.83 dB     -16.14 dB
6     2.01 GHz      2.340 GHz   2.67 GHz       3.16 dB        12.31 dB     -17.41 dB
7     2.19 GHz      2.520 GHz   2.85 GHz       2.94 dB        11.96 dB     -19.49 dB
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
0     3.21 dB    3.34 dB   15.58 dB    15.58 dB   -11.03 dB    -11.03 dB   6.7
1     3.25 dB    3.39 dB   15.23 dB    15.23 dB   -12.53 dB    -12.53 dB   6.9
2     3.29 dB    3.43 dB   14.68 dB    14.68 dB   -13.87 dB    -13.87 dB   7.2
3     3.33 dB    3.47 dB   14.01 dB    14.01 dB   -14.52 dB    -14.52 dB   7.6
4     3.25 dB    3.38 dB   13.50 dB    13.50 dB   -15.56 dB    -15.55 dB   9.5
5     3.26 dB    3.37 dB   12.83 dB    12.83 dB   -16.14 dB    -16.13 dB   11.5
6     3.16 dB    3.24 dB   12.31 dB    12.31 dB   -17.41 dB    -17.41 dB   19.3
7     2.94 dB    2.95 dB   11.96 dB    11.96 dB   -19.49 dB    -19.49 dB   all off
====  =========  ========  ==========  =========  ===========  ==========  =========

The model reads up to 0.14 dB high at tt, and 0.13 to 0.24 dB high at the
other corners (0.24 dB at ff_cold). It counts the input switches' on
resistance as full thermal noise, while the kit's noise model makes 0.34
(ff_cold) to 0.85 of it at zero drain voltage (switch-noise bench, ``make
switch-noise``). With every unit off (code 7) the two agree within 0.003 dB at
every corner. NF at the sub-band centres of codes 0, 4 and 7 against the
bank's Q is shown below, from the model. Raising the bank's Q from its own 6.7 to 20
would lower NF at code 0's centre by 0.49 dB.

.. image:: nf_bank_q_tt.png

8. Coil models and routes
=========================

The IP expects the chip to provide the coils listed in the following table.
Each is modelled as L in parallel with R_p = 2 Q w0 L, in series with
R_s = w0 L/(2Q), with w0 = 2 pi 2.2 GHz, so its Q is the listed value at
2.2 GHz and stays within 4% of it from 1.7 to 2.7 GHz.

====  ==========  =========  =====  ==========  ========  ==============
coil  between     L          Q      R_p         R_s       Q at 1.7, 2.7 GHz
====  ==========  =========  =====  ==========  ========  ==============
L_c   rf_in, vss  4.2 nH     12     1393 ohm    2.42 ohm  11.6, 11.7
L_g   mid, gate   9.5 nH     12     3152 ohm    5.47 ohm  11.6, 11.7
L_s   src, vss    0.45 nH    12     149 ohm     0.26 ohm  11.6, 11.7
L_d   vdd, tank   3.0 nH     10     829 ohm     2.07 ohm  9.7, 9.8
====  ==========  =========  =====  ==========  ========  ==============

The routes from the drawn core to the coils (rf_in, mid, gate, src and tank)
are budgeted at 10 fF each to vss, 15 fF for the tank, which is about 100 um
of 3 um metal4 with the coils placed beside the core.

9. Layout
=========

lna_core and bank_in are drawn by layout/lna_core.* and layout/bank_in.*
(``make layout``) and pass DRC and LVS in ``signoff run
signoff/lna_core.toml`` and ``signoff run signoff/bank_in.toml``. Their areas
from LVS are listed in the following table.

=========  =========  ==============================================================
block      area       contents
=========  =========  ==============================================================
lna_core   2248 um2   M1 (224 fingers of 2.5 um), M2 (56 of 5 um), cascode gate feed
bank_in    15732 um2  fixed plate, three two-MIM units, switches, bias resistors
=========  =========  ==============================================================

The drawn core takes 0.018 mm2 in all. The pictures below show lna_core first
and bank_in second.

.. image:: lna_core_layout.png

.. image:: bank_in_layout.png

10. Exports
===========

``make touchstone`` writes one two-port Touchstone 2.0 file a code,
build/touchstone/sahna_code0.s2p to sahna_code7.s2p, from the extracted
amplifier at tt, with port 1 referred to 50 ohm and port 2 to 200 ohm, and
the noise parameters fitted from a source-pull at rf_in.

11. Open items
==============

The items that are not met are listed in the following table, and CI prints
them from signoff/pending.

=========================  =================================================================
item                       figure and reason
=========================  =================================================================
S11 stretch row, tt        -9.07 dB against -10 dB, at 2.70 GHz (code 7). A wider tuning
                           ratio met it (-10.32 dB) but took the C_m error at ff_cold from
                           12.6% to 14.2% and the worst NF from 4.87 to 4.97 dB, so it was
                           not kept.
C_m equation, crossings    22.0% at fast transistors with high-capacitance passives (1.98 V,
                           27 C, code 0) and 15.9% at 125 C, against 15%, in ``make
                           crossings``, outside the sign-off corners.
coil Q at 100 MHz          the coil model's Q falls to 0.091 Q at 100 MHz, not below 1 for
                           Q of 12 as first planned. Three test cases are listed misses.
=========================  =================================================================
