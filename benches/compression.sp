* Sahna compression bench: P1dB at 2.2 GHz and the off switches of the input bank, code 7
* ==============================================================================
* compression.sp  Single-tone power sweep and settled hold run
* ==============================================================================

.include ../circuits/coil.sp
.include ../circuits/route.sp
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

.save v(rf_out) v(xdut.xbin.na0) v(xdut.xbin.na1) v(xdut.xbin.na2)
+     v(xdut.xbin.nb0) v(xdut.xbin.nb1) v(xdut.xbin.nb2)

.control
set wr_singlescale
set wr_vecnames

* Gain sweep in 2 dB steps: the input match and the tank settle within a few
* ns and the bias feeds within tens of ns, so each level runs 40 ns and keeps
* 10 ns (22 cycles). The extracted core has a device a finger, which makes
* every ns of transient costly.
foreach level -20 -8 -6 -4 -2 0 2 4 6 8
  alterparam pin_dbm = $level
  reset
  tran 8p 50n 40n 8p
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
* constants up to about 250 ns. The run keeps 400 to 500 ns, and the post
* script fails it unless every node's mean agrees within 5 mV between its
* first and last 20 ns, which leaves at most about 15 mV still to come. A node's droop grows with the input level, so a node
* that holds here holds at every level of the sweep.
alterparam pin_dbm = 8
reset
tran 8p 500n 400n 8p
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
