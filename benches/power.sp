* Sahna power bench: supply power after a power-up ramp
* ==============================================================================
* power.sp  Settled supply power, reference current included
* ==============================================================================

.include ../circuits/coil.sp
.include ../circuits/route.sp
.include ../circuits/lna_core.sp
.include ../circuits/bank_in.sp
.include ../circuits/bank_out.sp
.include ../circuits/bias.sp
.include ../circuits/sahna_lna.sp

* ------------------------------------------------------------------------------
* Power-up: supply and reference ramp together in 1 us
* ------------------------------------------------------------------------------
vdd     vdd     0      pwl(0 0 1u {vdd})
iref    vdd     iref   pwl(0 0 1u 100u)

* code 3, bits from the ramping supply through 10 kohm as a driver would
rb0     vdd     b0     10k
rb1     vdd     b1     10k
rb2     b2      0      10k

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
rsource rf_in   0      50
rload   rf_out  0      200
cmixer  rf_out  0      300f

xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna

.tran 2n 6u
.meas tran supply_ma avg par('-i(vdd)*1e3') from=4u to=6u
.meas tran supply_mw avg par('-i(vdd)*v(vdd)*1e3') from=4u to=6u
.meas tran gate_v    avg v(xdut.gate) from=4u to=6u
.end
