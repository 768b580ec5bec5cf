* Sahna amplifier testbench: blocks, code bits, supply and ports
* ==============================================================================
* amplifier.sp  Whole amplifier between a 50 ohm and a 200 ohm port
* ==============================================================================
* Included by the band, stability and breakdown benches.

.include ../circuits/coil.sp
.include ../circuits/route.sp
.include ../circuits/lna_core.sp
.include ../circuits/bank_in.sp
.include ../circuits/bank_out.sp
.include ../circuits/bias.sp
.include ../circuits/sahna_lna.sp

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------
.param code = 0
vb0     b0      0      {vdd*(code - 2*floor(code/2))}
vb1     b1      0      {vdd*(floor(code/2) - 2*floor(code/4))}
vb2     b2      0      {vdd*floor(code/4)}

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------
vdd     vdd     0      {vdd}
iref    vdd     iref   dc 100u
* port sources are noiseless, so NF needs no separate source resistor
vin     rf_in   0      dc 0 ac 1 portnum 1 z0 50
vout    rf_out  0      dc 0 ac 0 portnum 2 z0 200
cmixer  rf_out  0      300f

xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna

