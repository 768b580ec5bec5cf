* Sahna compression bench: P1dB at 2.2 GHz, the off input-bank switches and device voltages, codes 7 and 0
* ==============================================================================
* compression.sp  Single-tone power sweeps and settled hold run
* ==============================================================================

.include ../circuits/coil.sp
.include ../circuits/route.sp
.include ../circuits/lna_core.sp
.include ../circuits/bank_in.sp
.include ../circuits/bank_out.sp
.include ../circuits/bias.sp
.include ../circuits/sahna_lna.sp

* ------------------------------------------------------------------------------
* Supply and bits, code 7 (every input unit off) until the code 0 sweep
* ------------------------------------------------------------------------------
.param bit_v = {vdd}
vb0     b0      0      {bit_v}
vb1     b1      0      {bit_v}
vb2     b2      0      {bit_v}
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

* ------------------------------------------------------------------------------
* Saved nodes
* ------------------------------------------------------------------------------
* the output and every transistor terminal of the post script's device table
.save v(rf_out) v(vdd) v(b0) v(b1) v(b2) v(iref)
+     v(xdut.gcore) v(xdut.src) v(xdut.tank) v(xdut.xcore.drain1) v(xdut.xcore.casc)
+     v(xdut.xbin.na0) v(xdut.xbin.na1) v(xdut.xbin.na2)
+     v(xdut.xbin.nb0) v(xdut.xbin.nb1) v(xdut.xbin.nb2)
+     v(xdut.xbin.g0) v(xdut.xbin.g1) v(xdut.xbin.g2)
+     v(xdut.xbout.n0) v(xdut.xbout.n1) v(xdut.xbout.n2)
+     v(xdut.xbout.n0a) v(xdut.xbout.n1a) v(xdut.xbout.n2a) v(xdut.xbout.n0b) v(xdut.xbout.n1b) v(xdut.xbout.n2b)
+     v(xdut.xbout.g0) v(xdut.xbout.g1) v(xdut.xbout.g2)
+     v(xdut.xbout.g0a) v(xdut.xbout.g0b) v(xdut.xbout.g0c) v(xdut.xbout.g1a) v(xdut.xbout.g1b) v(xdut.xbout.g1c)
+     v(xdut.xbout.g2a) v(xdut.xbout.g2b) v(xdut.xbout.g2c)
+     v(xdut.xbout.w0a) v(xdut.xbout.w0b) v(xdut.xbout.w0c) v(xdut.xbout.w1a) v(xdut.xbout.w1b) v(xdut.xbout.w1c)
+     v(xdut.xbout.w2a) v(xdut.xbout.w2b) v(xdut.xbout.w2c)
+     v(xdut.vgh) v(xdut.m0) v(xdut.m1) v(xdut.m2) v(xdut.c0) v(xdut.c1) v(xdut.c2)
+     v(xdut.xbias.x) v(xdut.xbias.gm) v(xdut.xbias.g) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.s3)
+     v(xdut.xbias.mid) v(xdut.xbias.inverse0) v(xdut.xbias.inverse1) v(xdut.xbias.inverse2)

.control
set wr_singlescale
set wr_vecnames

* columns of the sweep tables and of the hold table
set nodes = ( v(rf_out) v(vdd) v(b0) v(b1) v(b2) v(iref) )
set nodes = ( $nodes v(xdut.gcore) v(xdut.src) v(xdut.tank) v(xdut.xcore.drain1) v(xdut.xcore.casc) )
set nodes = ( $nodes v(xdut.xbin.na0) v(xdut.xbin.na1) v(xdut.xbin.na2) )
set nodes = ( $nodes v(xdut.xbin.nb0) v(xdut.xbin.nb1) v(xdut.xbin.nb2) )
set nodes = ( $nodes v(xdut.xbin.g0) v(xdut.xbin.g1) v(xdut.xbin.g2) )
set nodes = ( $nodes v(xdut.xbout.n0) v(xdut.xbout.n1) v(xdut.xbout.n2) )
set nodes = ( $nodes v(xdut.xbout.n0a) v(xdut.xbout.n1a) v(xdut.xbout.n2a) )
set nodes = ( $nodes v(xdut.xbout.n0b) v(xdut.xbout.n1b) v(xdut.xbout.n2b) )
set nodes = ( $nodes v(xdut.xbout.g0) v(xdut.xbout.g1) v(xdut.xbout.g2) )
set nodes = ( $nodes v(xdut.xbout.g0a) v(xdut.xbout.g0b) v(xdut.xbout.g0c) )
set nodes = ( $nodes v(xdut.xbout.g1a) v(xdut.xbout.g1b) v(xdut.xbout.g1c) )
set nodes = ( $nodes v(xdut.xbout.g2a) v(xdut.xbout.g2b) v(xdut.xbout.g2c) )
set nodes = ( $nodes v(xdut.xbout.w0a) v(xdut.xbout.w0b) v(xdut.xbout.w0c) )
set nodes = ( $nodes v(xdut.xbout.w1a) v(xdut.xbout.w1b) v(xdut.xbout.w1c) )
set nodes = ( $nodes v(xdut.xbout.w2a) v(xdut.xbout.w2b) v(xdut.xbout.w2c) )
set nodes = ( $nodes v(xdut.vgh) v(xdut.m0) v(xdut.m1) v(xdut.m2) v(xdut.c0) v(xdut.c1) v(xdut.c2) )
set nodes = ( $nodes v(xdut.xbias.x) v(xdut.xbias.gm) v(xdut.xbias.g) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.s3) )
set nodes = ( $nodes v(xdut.xbias.mid) v(xdut.xbias.inverse0) v(xdut.xbias.inverse1) v(xdut.xbias.inverse2) )
set held  = ( v(rf_out) v(xdut.xbin.na0) v(xdut.xbin.na1) v(xdut.xbin.na2) )
set held  = ( $held v(xdut.xbin.nb0) v(xdut.xbin.nb1) v(xdut.xbin.nb2) )

* ------------------------------------------------------------------------------
* Code 7 sweep
* ------------------------------------------------------------------------------
* Gain sweep in 2 dB steps from -12 dBm, and 4 dB below it, where code 0
* compresses at the fast corners. The input match and the tank settle within a
* few ns, and the gate feed and the replica bias within tens of ns, so each
* level runs 60 ns and keeps 10 ns (22 cycles). At 40 ns the gain at +8 dBm
* still differed by 0.054 dB from the hold run at ff_slow_passives. The
* extracted core has a device a finger, which makes every ns of transient
* costly.
foreach level -20 -16 -12 -10 -8 -6 -4 -2 0 2 4 6 8
  alterparam pin_dbm = $level
  reset
  tran 8p 70n 60n 8p
  linearize $nodes
  wrdata compression_{$level}.txt $nodes
  destroy all
end

* Hold run at the top level. The off nodes recharge through 93 kohm, with time
* constants up to about 250 ns. The run keeps 400 to 500 ns, and the post
* script fails it unless every node's mean agrees within 5 mV between its
* first and last 20 ns, which leaves at most about 15 mV still to come. A node's
* droop grows with the input level, so a node that holds here holds at every
* level of the sweep.
alterparam pin_dbm = 8
reset
tran 8p 500n 400n 8p
linearize $held
wrdata compression_hold.txt $held
destroy all

* ------------------------------------------------------------------------------
* Code 0 sweep
* ------------------------------------------------------------------------------
* Every unit in, with the levels and windows of code 7. 2.2 GHz lies inside
* code 0's sub-band at every corner. Code 0 has no off switch whose node could
* droop, so it has no hold run.
alterparam bit_v = 0
foreach level -20 -16 -12 -10 -8 -6 -4 -2 0 2 4 6 8
  alterparam pin_dbm = $level
  reset
  tran 8p 70n 60n 8p
  linearize $nodes
  wrdata compression_code0_{$level}.txt $nodes
  destroy all
end
.endc
.end
