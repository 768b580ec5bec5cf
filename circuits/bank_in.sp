* ==============================================================================
* bank_in.sp  Switched series capacitor C_m of the input match
* ==============================================================================
* Unit i is in when bit i is low. Its MIM cells, top plates on mid, are in
* series with a switch whose source is rf_in (0 V through L_c). The off unit's
* node is held at vdd from its bit, so the switch sees 0 V gate to source.
* MIM cell: 8.9 x 8.9 um, 0.164 pF. The schematic holds kit devices only, since
* the drawn bank's extraction supplies its plate and wire loads.

.subckt bank_in rf_in mid b0 b1 b2 vdd vss

* ------------------------------------------------------------------------------
* Fixed capacitance, code 7
* ------------------------------------------------------------------------------
* one plate of its own size, 0.53 pF: code 7 reaches 2.75 GHz at the slow
* corners once extracted
xcf     mid     rf_in        sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2

* ------------------------------------------------------------------------------
* Unit 0, one cell
* ------------------------------------------------------------------------------
xc0a    mid     n0           sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
* 8 um: a small switch keeps the off load at mid low
xsw0    n0      g0     rf_in  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=8 nf=2
+       ad=1.16 as=1.16 pd=1.16 ps=1.16
* 93 kohm bias feed: its noise reaches mid through the off unit
xr0     b0      n0     vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 1, two cells
* ------------------------------------------------------------------------------
xc1a    mid     n1           sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xc1b    mid     n1           sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
* 15 um: about the same Q as unit 0
xsw1    n1      g1     rf_in  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=15 nf=3
+       ad=2.18 as=2.18 pd=2.18 ps=2.18
xr1     b1      n1     vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 2, four cells
* ------------------------------------------------------------------------------
xc2a    mid     n2           sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xc2b    mid     n2           sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xc2c    mid     n2           sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xc2d    mid     n2           sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
* 27 um: in at the low codes, where R' is smallest
xsw2    n2      g2     rf_in  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=27 nf=6
+       ad=3.92 as=3.92 pd=3.92 ps=3.92
xr2     b2      n2     vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------
* smallest inverters: the code is static, so the switch gates need no speed
xp0     g0      b0     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0     g0      b0     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1     g1      b1     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1     g1      b1     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2     g2      b2     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2     g2      b2     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bank_in
