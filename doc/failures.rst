=====================
Sahna design failures
=====================

Each failure met while designing is listed below with its cause and its fix.
Figures in sections 1 to 8 are from the schematic at tt unless a corner is
named, from band, bank_in, breakdown and tuning runs (``signoff sim
signoff/sahna.toml BENCH``) of the design as it stood at the time, and in
section 7 from ``make crossings``. Sections 9 to 13 are from the same benches
with the drawn blocks extracted, from the compression bench, and in section 13
from ``make crossings``. Sections 15 to 19 are from band, tuning and stability
runs (``signoff sim signoff/sahna.toml BENCH --corner CORNER --samples 0``) on
copies of the design with both blocks extracted and the routes of the top
level in place.

1. Code 7 had no sub-band
=========================

The first input bank had 100 to 400 um switches, sized to a Q of 25 to 30, and
20 kohm bias resistors on the switch nodes. NF at code 7 was 4.87 dB at best,
so its sub-band was empty. Two causes were found in a .noise breakdown and a
bank_in run. The off units hung 0.32 pF from mid to ground, which turned the
source resistance seen by L_g down to about 12 ohm, so the loss of L_g counted
double. The 20 kohm resistors, seen through the capacitive switch nodes, also
put noise on mid. The switches were cut to 12, 22 and 40 um and the resistors
raised to 93 kohm. Mid now carries 0.089 pF at code 7 and NF there is 3.60 dB.

2. Sub-band centres fell at the low codes
=========================================

With L_g at 9 nH and a bank of 2.6 to 0.46 pF, codes 0 to 2 had sub-bands over
1 GHz wide, all ending near 2.7 GHz, and the centre fell by 130 MHz from code 2
to code 3. At large C_m the series reactance hardly changes from code to code,
so the upper edges stay put on the slow upper tail of S11. The range was cut to
1.5 to 0.33 pF and L_g raised to 10.5 nH, and the least centre step is now
25 MHz over every corner and sample.

3. Gate coil of 12 nH
=====================

A 12 nH gate coil made the ladder more even, but its loss raised NF at code 7
to 4.57 dB, so code 7 had no sub-band. L_g was set back to 10.5 nH.

4. Bottom-plate estimate
========================

The first bank schematic estimated the MIM bottom plates at 4% of each MIM,
which put 0.43 pF on mid at code 7 together with the switches. The kit's
metal3 area and fringe capacitance give about 1.5% for a 13 um cell, and that
estimate is used now.

5. Output bank too large
========================

Output bank cells of 0.29 pF raised S21 at the low codes but moved two
sub-band centres together at one corner (a step of -5 MHz). Cells of 0.21 pF
are used, with the wider coupling of section 7.

6. Core width
=============

Two core widths were tried after the ladder was set, to gain S21 at ss_hot.
124 fingers of 5 um raised the current by 11% but lowered S21 to 10.18 dB at
ss_hot, since C_gs grew with gm. 96 fingers, with the mirror device at
2 x 4.3 um, raised S21 to 11.38 dB but moved the whole band up, so that 20 MHz
at the bottom was uncovered at one corner and S11 reached -5.7 dB. Both were
set back to 112 fingers, because either would need the ladder chosen again.

7. S21 at fast, hot and low supply
==================================

The run at the crossings of the ranges gave S21 of 9.72 dB at the code 6
centre with fast transistors and passives at 125 C and 1.62 V. Gain falls with
temperature and with frequency, and the low MIM corner moves the sub-bands up.
A larger mirror ratio gave only 0.15 dB and moved two centres together. The
output coupling was raised from 1 pF to 2.6 pF, which transfers more of the
tank voltage to the 200 ohm load, and S21 there is now 10.83 dB. That corner is
kept as a corner of every row.

8. C_m equation row
===================

The first cut missed the C_m equation by 22.2% at worst (ff_cold), against
15%. The largest cause was code 7's lowest-NF frequency at 2.78 GHz, far above
the band, where the bank's load at mid counts most. The bank range was cut to
end near 0.55 pF, so that code 7's f* lies near 2.45 GHz, the gate coil was
lowered to 9.5 nH and the shunt coil set to balance code 0 against code 7. The
attempts are recorded in section 7 of the design notes, and the row now holds
at every corner.

9. The extracted core moved the sub-bands down
==============================================

The first ladder for the drawn blocks was set on the schematic. With the core
extracted, every centre moved down by 60 to 100 MHz, S21 at the code 7 centre
fell to 9.81 dB at ss_hot, and code 7 reached only 2.68 GHz at ss_hot and
ss_cold, so 20 MHz at the top of the band lay in no sub-band (band bench with
both blocks extracted). The extraction adds 23 fF from the gate to drain1 and
29 fF from the gate to src, most of it fringe between the poly fingers and the
generator's metal1 strips, and about 4.7% to every MIM. The fixed plate and the
unit cells were made smaller, the shunt coil was set to 4.2 nH to balance the
C_m error between code 0 and code 7, and the mirror ratio was raised from 56
to 61.5 for the gain at the hot corners.

10. Off switches with a source on rf_in
=======================================

The first drawn bank had one MIM a unit, top plate on mid, and its switch
straight to rf_in. The compression bench found that an off node moved by 0.1 V
below the amplifier's input P1dB, by 0.22 dB at tt and 3.03 dB at ff_hot_low,
because the off switch has 0 V on its gate and on rf_in and conducts once rf_in
swings below ground. A 93 kohm resistor in the switch gate feed moved the
failing level up by about 2 dB, and a MIM from the gate to rf_in that makes
the gate follow the source moved it to about +3 dBm, still within 2 dB of the
P1dB. The unit now has a MIM on each side of the switch, and both switch nodes
sit at vdd when it is off; no node moved by more than 0.1 mV at +8 dBm in the
same bench. The mid-side MIM is the smaller of the two, so that the bottom
plate on mid grows by a third rather than doubling.

11. Transient benches on the extracted core
===========================================

Magic extracts M1 and M2 finger by finger, 282 transistors in place of two, so
a transient of the whole amplifier runs about 100 times slower than on the
schematic. The first compression bench settled every level for 500 ns and took
about 4 minutes a level. The bench now takes the gain from 60 ns runs and
settles the off nodes once, at the top level of the sweep, which holds every
lower level because a node's droop grows with the input level. Two first
choices failed their own checks on the schematic: 30 ns runs left the gain at
+12 dBm 0.076 dB from the settled run, so the runs are now 40 ns, and at
+12 dBm the off nodes moved by 0.093 V, close enough to 0.1 V that the top of
the sweep is now +8 dBm, about 9 dB above the P1dB.

12. Gate resistance of the drawn core
=====================================

The first estimate of M1's gate resistance, 1.19 ohm, counted only the poly of
224 fingers contacted at one end. The drawn fingers also have one poly contact
each (145 ohm) and a neck of 0.73 squares between pad and channel, which bring
the resistance to 2.0 ohm. The top level carries 2.0 ohm.

13. Top of the band with fast transistors and slow passives
===========================================================

With a 16.8 um fixed plate, ``make crossings`` found code 7 ending at 2.69 GHz
with fast transistors and high-capacitance passives at 125 C and 1.98 V, so
10 MHz at the top of the band lay in no sub-band, and S11 reached -5.90 dB
there. The configuration's corners move transistors and passives together, so
none of them showed it. The plate was cut to 16.4 um, and code 7 now ends at
2.72 GHz at that crossing and at 2.78 GHz at the slow corners.

14. Input bank with every unit off
==================================

The model's first bank reader took the pi's series branch, -1/Y12, as a
capacitor with a positive resistance and stopped at code 7, where the series
resistance is -0.19 ohm at 2.2 GHz (model bench at tt, bank extracted). With every unit off, each unit is a tee
of two MIMs and the off switch's junctions, and the pi equivalent of such a
tee can carry a small negative series resistance while the whole two-port
stays passive. The reader now accepts a series branch of either sign, and the
model's noise comes from the whole Y matrix, which stays passive.

15. C_m row with fast transistors and slow passives
===================================================

With L_c at 4.2 nH the C_m error of code 0 was 22.0% with fast transistors at
1.98 V and 27 C and high-capacitance passives (tuning bench), once that
crossing became a sign-off corner. Code 0's NF curve is flat there (2.97 dB
at its lowest-NF frequency of 1.98 GHz), because the loss of the input network
falls with frequency about as fast as Fmin rises, so its lowest-NF frequency
hardly moves while the MIMs are 11% high. A larger shunt coil raises R'
towards R_opt and flattens R' against frequency, which steepens code 0's NF
curve. L_c of 4.8 nH gave 15.1% and 5.0 nH gave 12.4% at that corner, and L_c
is now 5.0 nH (12.4%, with 13.3% at ff_cold, code 7, as the worst corner).

16. Upper sub-band edges out of order with the larger shunt coil
================================================================

With L_c at 4.8 or 5.0 nH and L_s at 0.45 to 0.55 nH, the sub-band centres of
codes 0 to 2 fell by 5 to 10 MHz from code to code with fast transistors and
slow passives. Above each low code's match S11 runs along a slow tail near
-6 dB, where the series branch through the bank resonates and the input
resistance is that of the core in parallel with L_c, nearly the same for every
code (Sahna design failures, section 2). A larger L_c lifts that tail towards
-6 dB, and a larger L_s raises the core's input resistance and flattens it
further, so the upper edges of codes 0 to 2 stopped rising with the code. A
degeneration of 0.40 nH lowered the core's input resistance, and the centres
rise by at least 10 MHz at every corner.

17. Gate coil of 10.25 and 11 nH
================================

A larger gate coil steepens the source reactance and narrows the spread of the
C_m error from code 0 to code 7 (10.9 points at tt with 11 nH, against 16.1
points with 9.5 nH in the final design), but its loss and the smaller bank that it needs cost
gain at the top of the band. With 11 nH S21 at code 7's centre was 9.85 dB at
ss_hot, and with 10.25 nH 9.72 dB, both below 10 dB, and with 11 nH 10 to 30
MHz at the bottom of the band lay in no sub-band at ff_cold. L_g stays at
9.5 nH.

18. Coupled coils took Rollett K below 1
========================================

With L_c coupled to L_d at k = -0.02, the least Rollett K at ff_cold was 0.97
with L_c at 4.2 nH and 0.79 with 5.0 nH (code 0, 1.33 GHz). The load coil's
current induces a voltage in L_c, which the input network and M1 return to
the tank, bypassing the cascode. Below the band the output is nearly lossless
(|S22| near 0.95) and the input poorly matched, so a small feedback is enough.
Two ohm in L_c's ground return raised K to 1.11 but puts its noise at the
input, and 3 kohm across the tank gave only 0.86. A small resistance in series
with the output damps |S22| below the band at little cost in gain. The output bank now has 3 ohm of poly in series with its
coupling capacitor, which raised K to 1.18 at ff_cold and cost 0.18 dB of S21
at ss_hot.

19. Gate spine on metal3 and metal4
===================================

M1's gate feed was first strapped with a metal3 spine under a metal4 one. The
metal3 layer added 3 fF of gate-to-src coupling (39.4 against 36.3 fF,
extracted) and cost 0.04 dB more S21 at ss_hot than metal4 alone, for no
measurable gain in resistance, so the spine is metal4 only.

20. The spiral coil models broke the band
=========================================

Sections 20 to 27 are from band, tuning, stability, power and noise_match runs
(``signoff sim signoff/sahna.toml BENCH --corner CORNER --samples 0``, with
``--schematic`` where the section says so) on copies of the design of the
time, with the spiral coil models of circuits/coil.sp.

With the coils carrying the kit's capacitance scaled per nH, the design of
section 19 left 470 MHz of the band in no sub-band at tt. The 9.5 nH gate coil
resonates at 3.7 GHz as a spiral and acts as about 14 nH at 2.2 GHz, so every
sub-band fell by about 300 MHz. The gate coil is now 5.5 nH (6.4 GHz), and M1
carries more input capacitance (section 21).

21. A wider M1 at the same current
==================================

M1 of 448 fingers with an 8.5 um gate-source MIM, as a first cut for the
shorter gate coil, gave NF of 4.0 dB at the centres at tt on the schematic.
At the same current the wider device runs at half the current density, and
its fitted NFmin at 2.2 GHz rose from 0.88 to 1.56 dB. A 0.40 pF gate-source
MIM on the 224-finger M1 brings X_opt from 88 to 58 ohm at 2.2 GHz for an
NFmin of 1.18 dB, and the drawn core keeps its gate feed.

22. S21 at ss_hot with the hot load coil
========================================

With a 3 nH load coil, S21 at the centres was 8.15 dB at ss_hot on the
schematic, against 11.4 dB at tt. At 125 C and the high resistor corner the
load coil's Q falls from 10 to 6.5, and the tank's resistance with it. A
4.5 nH coil with the output bank's cells scaled by 2/3 raised S21 at ss_hot to
12.0 dB.

23. Coupled coils and the cold load coil
========================================

With the 4.5 nH load coil and a 6.5 nH shunt coil, the least Rollett K with
L_g coupled to L_d at k = -0.02 was 0.87 at ff_cold (code 0, 1.68 GHz). At
-40 C and the low resistor corner the coils' Q rises to 15 to 18, and S21
reaches 17 dB. Raising the output's series resistor to 10 and 20 ohm gave
only 0.88 and 0.89, and a 3.6 nH load coil 0.96 with S21 at ss_hot down to
10.8 dB. About 0.7 kohm of poly across the tank (xrdamp in bank_out) gives
1.08 extracted, for about 0.5 dB of S21 at ss_hot.

24. Switch noise at ss_hot
==========================

With the input switches scaled to 12, 22.5 and 40.5 um, the worst NF at
ss_hot was 5.57 dB on the schematic, and the codes with units on sat 0.4 to
0.6 dB above code 7. The switches made 0.35 of F - 1 at the code 4 centre.
Switches 2.5 times the first widths and a larger shunt coil brought the worst
NF to 4.7 dB on the schematic. The switches are now 25, 45 and 80 um, also for
the bank's Q (section 26).

25. The C_m row at ss_hot
=========================

With a 5.5 nH shunt coil, extracted, the C_m error was -13.6 to -15.9% over
the codes at ss_hot, while every other corner held. At ss_hot the lowest-NF
frequency sits 50 to 110 MHz below the reactance match of the full network,
because the hot coils' loss and the rise of NFmin with frequency pull it
down. A 6.0 or 6.5 nH gate coil made it worse at code 7 and cost NF at
ss_hot (attempts 21 to 23 in the Sahna design notes, section 7). A 4.9 nH shunt coil, units 15% smaller and an 8% larger fixed
plate hold 14.0% at ss_hot and 12.9% at ff_slow_passives.

26. The input bank's Q at the low codes
=======================================

With 20, 40 and 70 um switches the input bank's Q at the centres of codes 0
to 2 was 9.2 to 9.8 at tt (noise_match bench), below the 10 of the source
paper's condition. Switches of 25, 45 and 80 um give 10.5 or more.

27. The all-off bank's Q read negative
======================================

The noise_match bench first printed a least bank Q of -552, at code 7. The pi
of a bank whose units are all off carries a small negative series resistance,
because each off unit is a tee of two MIMs and a lossy switch node, while the
two-port stays passive. The bench now interpolates the loss tangent 1/Q at the
centre, and a series branch with no resolvable loss has an unbounded Q.

28. A coil whose Q is out of reach
==================================

The first spiral model took the root of its quadratic without checking its
sign. At 9.92 nH and q of 18 (17.2 is the most its capacitance allows) the
winding resistance came out at -0.217 ohm, and ngspice ran on with the asked
Q. The root is now written without cancellation, and a square root of 1 - aX
stops the simulator where q is out of reach.

29. The full-noise check stopped at ff_cold
===========================================

On the final design ``make full-noise-check`` stopped at ff_cold: its deck
that measures the switches and the bank on the schematic logged "Dynamic gmin
stepping failed", and the project's ngspice runner stops on any failure line.
Run alone, the operating point failed both gmin steppings at codes 1, 3 and 7,
whose off nodes sit at vdd behind 93 kohm, and converged directly at code 0,
where every unit is on; ngspice went on to converge by source stepping, with
every off node at 1.98 V. The check's decks now set ``gminsteps``, so
ngspice takes the spice3 gmin stepping, which converges at code 7 to the same
operating point, and the check runs at both corners.

30. The input bank's Q with the on gates below vdd
===================================================

With the switch inverters on vgh, 0.94 vdd, the input bank's least Q at the
sub-band centres fell from 10.51 to 9.97 at tt (noise_match bench), because
each on switch lost about 0.1 V of gate drive. The switches were widened by
7%, to 5.35 um fingers (26.75, 48.15 and 85.6 um), which gave 10.63. Code 7's
highest point at ss_hot moved from 2.72 to 2.71 GHz and its C_m error from
14.04 to 14.09% (band and tuning benches).

31. Bits at vdd against gates that ride the swing
=================================================

With the levels in place, the compression bench still read 2.00 V on the
input bank's unit 2 inverter at ff_cold. Its gate held the bit at 1.98 V while
its drain, the off switch's gate, rippled 20 mV below ground with the swing on
the switch nodes. The bias block now makes a vgh-level copy of each bit (cN),
and both banks' inverters take the copies, so their gates stay 0.12 V below
vdd.

32. The output bank's feed loaded its own bit copy
==================================================

The output bank's node feeds were first moved to the bit copies cN as well.
The operating point then settled with vgh at 1.0 V and every cN near 0.34 V:
a copy that sags turns the output switches half on, and each on switch pulls
its copy down through its 20 kohm feed. The feeds went back to the bits, which
the chip's logic drives.

33. The output bank on the input bank's levels
==============================================

Fed from the input bank's mN levels instead, the output bank's off nodes
swung 2.3 V about 1.49 V at +8 dBm, rectified through their junctions, and
pulled mN and the ladder's mid level down. The input bank's off nodes then
moved 39 mV in the hold run and the hold run's gain differed by 0.17 dB from
the short run, so the compression bench failed at ff_cold. A shared level
also carries the tank's swing back to the input. The output bank keeps its
own feeds from the bits.

34. Bias topologies that did not hold the ratio
===============================================

Before the replica with a resistor level shift, four other forms were run on
the power and mirror benches. A pfet diode sensing the replica current drops
1.1 to 1.3 V, so M4's drain fell too low and the ratio erred by 15 to 43%. An
nfet_01v8_lvt follower from the reference node to the gate line left about
0.05 V for the reference source at ss_cold. A fixed resistor shift with a
diode pull-down followed the resistor corners the wrong way, +8 to +12.5% at
ff. A sink gated from M3's drain formed a positive loop and drove the reference
node above vdd at ff_cold. A single l = 20 um sink device conducts 0.36 mA in
the kit's ss model at 125 C, so the sink is four l = 8 um devices in series.
The replica's M3 is drawn as separate fingers, because the kit scales a
corner's threshold shift with the device's width, and an nf = 4 device ran 4 to
7% away from M1's extracted single fingers.

35. The bit's first inverter at the supply
==========================================

The level inverters' first stage holds the bit, 1.98 V at the fast corners,
between its gate and its grounded source. At ff_cold the compression bench
read 1.9801 V on it, because the second stage's gates carried 0.1 mV of the
swing on mN and cN back to the inverse line. The first stage was widened from
1 to 4 um to hold that line.

36. A stacked cascode that costs noise
======================================

M2 was split into two nfet_01v8 in series, each in an isolated p-well with
its body on its source, the upper gate held by a 7 x 7 um MIM so that it
follows a share of the tank. Every core device then stayed within 1.2 V at
-8 dBm, ff_cold, on the schematic. Two devices need the cascode gate at
0.85 vdd instead of vdd, and that lower gate costs M1 drain headroom: NF at
the code 4 centre rose 0.16 dB at ss_hot, more than the 0.10 dB left there,
and the input P1dB fell 1.6 to 3.7 dB. The single cascode stays.

37. Thick-oxide devices on the tank
===================================

nfet_g5v0d10v5 (L = 0.5 um) as the cascode or as the output switches holds
the tank's swing within its own rating, but not within the 1.98 V that the
device-voltage rows hold every device to: the cascode read 3.38 V and the
output switches 2.87 V at -8 dBm, ff_cold. Its on-resistance is 6.6 to 8.5
times that of nfet_01v8 per width, and as the cascode it cost 1.7 dB of S21
at ss_hot, as the switches up to 2 dB at ff_cold.

38. Well junctions as kit diodes in a transient
===============================================

The output bank's isolated p-wells were first given the kit's pw2dn junction
diodes to a deep n-well on vdd. With the deep n-well fed through 105 kohm the
transient stopped with a timestep too small on a well node, and on vdd alone
one 70 ns level ran for over ten minutes against one minute without them.
The wells carry fixed capacitors at the junction's value for about 1 V of
reverse bias instead, as the other estimated loads are.

39. The widened tank exit against the metal2 spacing rule
========================================================

The tank exit was first drawn taller with its edges on the edges of M2's
metal2 straps, so that each bus section carries one row. Magic's DRC flagged
four met2.3a errors, the wider spacing that metal2 next to a wide shape needs.
The exit now overhangs the strap ends by 0.3 um, which clears them with no
area added.
