* ==============================================================================
* bank_in.sp  Switched series capacitor C_m of the input match
* ==============================================================================
* Unit i is in when bit i is low. Each unit is a MIM on each side of its
* switch, top plates outward. The bias block sets the levels that keep every
* switch terminal pair within the supply's highest 1.98 V under the input
* swing: an on switch has vgh (0.94 vdd) on its gate and 0 V on its nodes, an
* off switch 0 V on its gate and mN (0.75 vdd) on its nodes. The mid side
* takes the smaller MIM, because its bottom plate loads mid at the high codes.
* Cells: 12.88 um (0.340 pF) on the mid side, 22.49 um (1.025 pF) on the rf_in
* side, 0.255 pF in series. The schematic holds kit devices only, since the
* drawn bank's extraction supplies its plate and wire loads.

.subckt bank_in rf_in mid b0 b1 b2 m0 m1 m2 vgh vss

* ------------------------------------------------------------------------------
* Fixed capacitance, code 7
* ------------------------------------------------------------------------------
* one plate of its own size, 0.70 pF: code 7's lowest-NF frequency sits
* where its C_m error stays inside 15% at ss_hot, and its sub-band still
* reaches 2.70 GHz there
xcf     mid     rf_in        sky130_fd_pr__cap_mim_m3_1 w=18.59 l=18.59

* ------------------------------------------------------------------------------
* Unit 0, one cell a side
* ------------------------------------------------------------------------------
* cells of 15% less capacitance than attempt 20's: with the fixed plate
* they hold the C_m error inside 15% at ss_hot, and the 1:2:4 units step
* the eight centres across the band (design notes, sections 5 and 7)
xca0a   mid     na0          sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xcb0a   rf_in   nb0          sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49
* 26.75 um, 5.35 um fingers: with units 1 and 2 it holds the bank's Q at 10 or
* more at every code's centre at tt with the on gates at vgh
xsw0    na0     g0     nb0    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=26.75 nf=5
+       ad=3.88 as=3.88 pd=3.88 ps=3.88
* 93 kohm bias feeds, over 300 times the units' reactance in the
* band, so they barely load the bank; their noise reaches mid through the
* off unit
xra0    m0      na0    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb0    m0      nb0    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 1, two cells a side
* ------------------------------------------------------------------------------
xca1a   mid     na1          sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xca1b   mid     na1          sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xcb1a   rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49
xcb1b   rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49
* 48.15 um, near twice unit 0's for twice its capacitance at the same Q
xsw1    na1     g1     nb1    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=48.15 nf=9
+       ad=6.99 as=6.99 pd=6.99 ps=6.99
xra1    m1      na1    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb1    m1      nb1    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 2, four cells a side
* ------------------------------------------------------------------------------
xca2a   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xca2b   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xca2c   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xca2d   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xcb2a   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49
xcb2b   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49
xcb2c   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49
xcb2d   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49
* 85.6 um: in at the low codes, where the bank carries most capacitance
xsw2    na2     g2     nb2    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=85.6 nf=16
+       ad=12.41 as=12.41 pd=12.41 ps=12.41
xra2    m2      na2    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb2    m2      nb2    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------
* smallest inverters: the code is static, so the switch gates need no speed.
* They run from vgh on the bias block's vgh-level copies of the bits, so an
* on gate rides its channel's swing below 1.98 V.
xp0     g0      b0     vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0     g0      b0     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1     g1      b1     vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1     g1      b1     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2     g2      b2     vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2     g2      b2     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bank_in
