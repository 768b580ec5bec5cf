* ==============================================================================
* sahna_lna.sp  Band-tunable LNA, blocks and coils
* ==============================================================================

.subckt sahna_lna rf_in rf_out vdd vss iref b0 b1 b2

* ------------------------------------------------------------------------------
* Input match
* ------------------------------------------------------------------------------
* shunt coil: R' of 30 to 37 ohm at the centres, a little above R_opt, so
* the hot coils' loss counts less. A larger one lowers NF at ss_hot but takes
* code 0's C_m error past 15% with fast transistors and slow passives.
xlc     rf_in   vss     vss         coil      l=4.9n   q=12
* routes of the floor plan in the datasheet, metal5 over metal4
xrin    rf_in   bank_rf vss         route     len=60
xbin    bank_rf bank_mid c0 c1 c2 m0 m1 m2 vgh vss  bank_in
xrmid   bank_mid mid    vss         route     len=60
* gate coil, resonant at 6.4 GHz as a spiral: D of 33 to 73 ohm at the
* centres. A longer one costs NF at ss_hot and moves code 7's C_m error down.
xlg     mid     gate    vss         coil      l=5.5n   q=12

* ------------------------------------------------------------------------------
* Core and bias
* ------------------------------------------------------------------------------
xrgate  gate    gpin   vss          route     len=80
* M1's gate, which the kit model lacks (noisy): poly 48 ohm/sq x 16.7 sq / 3
* over 224 fingers contacted at one end (1.19), 145 ohm per contact over 224
* (0.65) and 0.73 sq of pad neck per finger (0.16), 2.00 ohm, plus the drawn
* feed from the port pad through stitches, spines, rails and each pad's mcon
* under the 224 finger loads (0.37, from python3 -m sahna.gate_feed), 2.37 ohm
rgate   gpin    gcore  2.37
xcore   gcore   src  tank vdd vss      lna_core
* degeneration, 0.40 nH with the route's 0.013 nH: a larger one flattens
* S11 above each low code's match, and its upper sub-band edges fall out
* of order
* src route 30 um wide: its resistance adds to the degeneration's loss
xrsrc   src     ls     vss          route     len=40 width=30
xls     ls      vss     vss         coil      l=0.387n q=12
xbias   iref    gcore b0 b1 b2 c0 c1 c2 m0 m1 m2 vgh vdd vss  bias

* ------------------------------------------------------------------------------
* Load tank and output
* ------------------------------------------------------------------------------
* load coil: with the output bank, the gain peak follows the code. 4.5 nH
* keeps S21 above 10 dB at ss_hot, where its Q falls to 6.5.
xrtank  tank    ld     vss          route     len=80
xld     vdd     ld      vss         coil      l=4.5n   q=10
xbout   ld      rf_out c0 c1 c2 b0 b1 b2 vgh vdd vss bank_out

.ends sahna_lna
