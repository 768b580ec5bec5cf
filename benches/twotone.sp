* Sahna two-tone bench: IIP3 at 2.2 GHz, code 4
* ==============================================================================
* twotone.sp  Two-tone transient around 2.2 GHz
* ==============================================================================

.include ../circuits/coil.sp
.include ../circuits/route.sp
.include ../circuits/lna_core.sp
.include ../circuits/bank_in.sp
.include ../circuits/bank_out.sp
.include ../circuits/bias.sp
.include ../circuits/sahna_lna.sp

* ------------------------------------------------------------------------------
* Code 4, whose sub-band is centred nearest 2.2 GHz
* ------------------------------------------------------------------------------
vb0     b0      0      0
vb1     b1      0      0
vb2     b2      0      {vdd}
vdd     vdd     0      {vdd}
iref    vdd     iref   dc 100u

* ------------------------------------------------------------------------------
* Tones of -30 dBm available power each, 2.18 and 2.22 GHz
* ------------------------------------------------------------------------------
* 20 mV of EMF delivers 1 uW into a matched 50 ohm input
vtone1  emf1    0      sin(0 20m 2.18e9)
vtone2  emf     emf1   sin(0 20m 2.22e9)
rsource emf     rf_in  50
rload   rf_out  0      200
cmixer  rf_out  0      300f

xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna

.control
set wr_singlescale
set wr_vecnames
* 10 ns to settle, then 50 ns: 109 and 111 cycles of the tones
tran 4p 60n 10n 4p
linearize v(rf_out)
let vout = v(rf_out)
wrdata twotone.txt vout
.endc
.end
