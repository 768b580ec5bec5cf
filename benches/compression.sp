* Sahna compression bench: P1dB at 2.2 GHz and the off switches of the input bank, code 7
* ==============================================================================
* compression.sp  Single-tone power sweep, -20 to 0 dBm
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

* The default reltol moves the small-signal gain by 0.07 dB between 4 ps and
* 2 ps steps, and 1e-4 holds it within 0.02 dB, which the flat gain near the
* P1dB needs.
.option reltol=1e-4

.save v(rf_out) v(xdut.xbin.n0) v(xdut.xbin.n1) v(xdut.xbin.n2)

.control
set wr_singlescale
set wr_vecnames

* Each level starts from its operating point, settles for 500 ns, and keeps
* 20 ns (44 cycles). The slowest pole is an off node recharging through its
* 93 kohm feed, about 80 ns for unit 2 at tt and near 110 ns with high
* resistors and capacitors, so under 1% of a node's move is left. The post
* script fails the run unless 0 dBm, run again for 1000 ns, agrees.
foreach level -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0
  alterparam pin_dbm = $level
  reset
  tran 4p 520n 500n 4p
  linearize v(rf_out) v(xdut.xbin.n0) v(xdut.xbin.n1) v(xdut.xbin.n2)
  let vout = v(rf_out)
  let n0 = v(xdut.xbin.n0)
  let n1 = v(xdut.xbin.n1)
  let n2 = v(xdut.xbin.n2)
  wrdata compression_{$level}.txt vout n0 n1 n2
  destroy all
end

* settling check
alterparam pin_dbm = 0
reset
tran 4p 1020n 1000n 4p
linearize v(rf_out) v(xdut.xbin.n0) v(xdut.xbin.n1) v(xdut.xbin.n2)
let vout = v(rf_out)
let n0 = v(xdut.xbin.n0)
let n1 = v(xdut.xbin.n1)
let n2 = v(xdut.xbin.n2)
wrdata compression_check.txt vout n0 n1 n2
.endc
.end
