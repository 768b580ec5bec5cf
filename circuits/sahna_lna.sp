* ==============================================================================
* sahna_lna.sp  Band-tunable LNA, blocks and coils
* ==============================================================================

.subckt sahna_lna rf_in rf_out vdd vss iref b0 b1 b2

* ------------------------------------------------------------------------------
* Input match
* ------------------------------------------------------------------------------
* shunt coil: R' of 25 to 35 ohm across the band, near R_opt
xlc     rf_in   vss                 coil      l=4.5n   q=12
xbin    rf_in   mid  b0 b1 b2 vdd vss  bank_in
* gate coil: D of 55 ohm or more at every centre
xlg     mid     gate                coil      l=10.5n q=12

* ------------------------------------------------------------------------------
* Core and bias
* ------------------------------------------------------------------------------
xcore   gate    src  tank vdd vss      lna_core
* degeneration: real part of the core input near R'
xls     src     vss                 coil      l=0.4n q=12
xbias   iref    gate vdd  vss          bias

* ------------------------------------------------------------------------------
* Load tank and output
* ------------------------------------------------------------------------------
* load coil: with the output bank, the gain peak follows the code
xld     vdd     tank                coil      l=3n   q=10
xbout   tank    rf_out b0 b1 b2 vdd vss bank_out

.ends sahna_lna
