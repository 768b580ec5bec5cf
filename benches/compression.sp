* Sahna compression bench: P1dB at 2.2 GHz and the off switches of the input bank, code 7
* ==============================================================================
* compression.sp  Single-tone power sweep and settled hold run
* ==============================================================================

.include ../circuits/coil.sp
.include ../circuits/lna_core.sp
.include ../circuits/bank_in.sp
.include ../circuits/bank_out.sp
.include ../circuits/bias.sp
.include ../circuits/sahna_lna.sp

* ------------------------------------------------------------------------------
* Code 7, every input unit off
* ------------------------------------------------------------------------------
vb0     b0      0      {vdd}
vb1     b1      0      {vdd}
vb2     b2      0      {vdd}
vdd     vdd     0      {vdd}
iref    vdd     iref   dc 100u

* ------------------------------------------------------------------------------
* Tone and load
* ------------------------------------------------------------------------------
* EMF peak sqrt(8 R P) delivers the available power P into a matched 50 ohm
.param pin_dbm = -20
.param emf_v   = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
vtone   emf     0      sin(0 {emf_v} 2.2e9)
rsource emf     rf_in  50
rload   rf_out  0      200
cmixer  rf_out  0      300f

xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna

* The default reltol moves the small-signal gain by 0.07 dB with the step, and
* 1e-4 holds it within 0.02 dB, which the flat gain near the P1dB needs.
.option reltol=1e-4

.save v(rf_out) v(xdut.xbin.na0) v(xdut.xbin.na1) v(xdut.xbin.na2)
+     v(xdut.xbin.nb0) v(xdut.xbin.nb1) v(xdut.xbin.nb2)

.control
set wr_singlescale
set wr_vecnames

* Gain sweep: the input match and the tank settle within a few ns and the
* bias feeds within tens of ns, so each level runs 60 ns and keeps 10 ns.
foreach level -20 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8
  alterparam pin_dbm = $level
  reset
  tran 8p 70n 60n 8p
  linearize v(rf_out) v(xdut.xbin.na0) v(xdut.xbin.na1) v(xdut.xbin.na2) v(xdut.xbin.nb0) v(xdut.xbin.nb1) v(xdut.xbin.nb2)
  let vout = v(rf_out)
  let na0 = v(xdut.xbin.na0)
  let na1 = v(xdut.xbin.na1)
  let na2 = v(xdut.xbin.na2)
  let nb0 = v(xdut.xbin.nb0)
  let nb1 = v(xdut.xbin.nb1)
  let nb2 = v(xdut.xbin.nb2)
  wrdata compression_{$level}.txt vout na0 na1 na2 nb0 nb1 nb2
  destroy all
end

* Hold run at the top level. The off nodes recharge through 93 kohm, with time
* constants up to about 250 ns, so only a run of 620 ns shows their settled
* mean. A node's droop grows with the input level, so a node that holds here
* holds at every level of the sweep.
alterparam pin_dbm = 8
reset
tran 8p 620n 500n 8p
linearize v(rf_out) v(xdut.xbin.na0) v(xdut.xbin.na1) v(xdut.xbin.na2) v(xdut.xbin.nb0) v(xdut.xbin.nb1) v(xdut.xbin.nb2)
let vout = v(rf_out)
let na0 = v(xdut.xbin.na0)
let na1 = v(xdut.xbin.na1)
let na2 = v(xdut.xbin.na2)
let nb0 = v(xdut.xbin.nb0)
let nb1 = v(xdut.xbin.nb1)
let nb2 = v(xdut.xbin.nb2)
wrdata compression_hold.txt vout na0 na1 na2 nb0 nb1 nb2
.endc
.end
