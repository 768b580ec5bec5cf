* ==============================================================================
* bank_in.sp  Switched series capacitor C_m of the input match
* ==============================================================================
* Unit i is in when bit i is low. Each unit has a MIM on both sides of its
* switch, top plates outward, so no switch junction sits across L_c.
* MIM cell: 13.3 x 13.3 um, 2 fF/um2 on the drawn size plus 0.15 um, 0.362 pF.

.subckt bank_in rf_in mid b0 b1 b2 vdd vss

* ------------------------------------------------------------------------------
* Fixed capacitance, code 7
* ------------------------------------------------------------------------------
* 0.33 pF: the top of the band at code 7
xcf     mid     rf_in        sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* ------------------------------------------------------------------------------
* Unit 0, 0.181 pF
* ------------------------------------------------------------------------------
xca0a1   mid     na0          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca0b1   rf_in   nb0          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
* 12 um: 64 ohm on, Q of 5 at 2.6 GHz; a wider switch loads mid
xsw0    na0     g0     nb0    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=3
+       ad=1.74 as=1.74 pd=1.74 ps=1.74
* 93 kohm bias feeds: their noise reaches mid through the off units
xra0    b0      na0    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb0    b0      nb0    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 1, 0.362 pF
* ------------------------------------------------------------------------------
xca1a1   mid     na1          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca1a2   mid     na1          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca1b1   rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca1b2   rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
* 22 um: 35 ohm on, Q of 5 at 2.3 GHz
xsw1    na1     g1     nb1    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=22 nf=5
+       ad=3.19 as=3.19 pd=2.9 ps=2.9
* 93 kohm bias feeds: their noise reaches mid through the off units
xra1    b1      na1    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb1    b1      nb1    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 2, 0.724 pF
* ------------------------------------------------------------------------------
xca2a1   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca2a2   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca2a3   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca2a4   mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca2b1   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca2b2   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca2b3   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
xca2b4   rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
* 40 um: 19 ohm on, Q of 5 at 2.0 GHz
xsw2    na2     g2     nb2    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=40 nf=8
+       ad=5.8 as=5.8 pd=4.64 ps=4.64
* 93 kohm bias feeds: their noise reaches mid through the off units
xra2    b2      na2    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb2    b2      nb2    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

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

* ------------------------------------------------------------------------------
* Estimated bottom plates and wire loads
* ------------------------------------------------------------------------------
* bottom plate: 1.5% of the MIM, from the kit's metal3 area and fringe
cbp0a   na0     vss    5.4f
cbp0b   nb0     vss    5.4f
cbp1a   na1     vss    10.9f
cbp1b   nb1     vss    10.9f
cbp2a   na2     vss    21.7f
cbp2b   nb2     vss    21.7f
cbpf    rf_in   vss    5f
cwmid   mid     vss    15f
cwin    rf_in   vss    15f

.ends bank_in
