* ==============================================================================
* sahna_lna.sp  Band-tunable LNA, blocks and coils
* ==============================================================================

.subckt sahna_lna rf_in rf_out vdd vss iref b0 b1 b2

* ------------------------------------------------------------------------------
* Input match
* ------------------------------------------------------------------------------
* shunt coil: R' of 25 to 35 ohm across the band; its value also balances
* the C_m error between code 0 and code 7
xlc     rf_in   vss                 coil      l=4.2n   q=12
xbin    rf_in   mid  b0 b1 b2 vdd vss  bank_in
* gate coil: D of 45 ohm or more at every centre
xlg     mid     gate                coil      l=9.5n   q=12

* ------------------------------------------------------------------------------
* Core and bias
* ------------------------------------------------------------------------------
* M1's poly gate, which the kit model lacks (noisy): 48 ohm/sq x 16.7 sq / 3
* over 224 fingers contacted at one end, plus 145 ohm per contact and 0.73 sq
* of pad neck per finger
rgate   gate    gcore  2.0
xcore   gcore   src  tank vdd vss      lna_core
* degeneration: real part of the core input near R'
xls     src     vss                 coil      l=0.45n q=12
xbias   iref    gcore vdd vss          bias

* ------------------------------------------------------------------------------
* Load tank and output
* ------------------------------------------------------------------------------
* load coil: with the output bank, the gain peak follows the code
xld     vdd     tank                coil      l=3n   q=10
xbout   tank    rf_out b0 b1 b2 vdd vss bank_out

* ------------------------------------------------------------------------------
* Estimated routes between the drawn core and the coils
* ------------------------------------------------------------------------------
* about 100 um of 3 um metal4 each, from the floor plan (coils beside the core)
cwin    rf_in   vss    10f
cwmid   mid     vss    10f
cwgate  gate    vss    10f
cwsrc   src     vss    10f
cwtank  tank    vss    15f

.ends sahna_lna
