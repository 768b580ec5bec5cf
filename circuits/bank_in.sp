* ==============================================================================
* bank_in.sp  Switched series capacitor C_m of the input match
* ==============================================================================
* Unit i is in when bit i is low. Each unit has a MIM on both sides of its
* switch, top plates outward, so the switch junctions never sit across L_c.
* MIM cell: 13.1 x 13.1 um, 2 fF/um2 on the drawn size plus 0.15 um, 0.351 pF.

.subckt bank_in rf_in mid b0 b1 b2 vdd vss

* ------------------------------------------------------------------------------
* Fixed capacitance, code 7
* ------------------------------------------------------------------------------
* 0.46 pF with the off units: top of the band at code 7
xcf     mid     rf_in        sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcf2    mid     rf_in        sky130_fd_pr__cap_mim_m3_1 w=6   l=6

* ------------------------------------------------------------------------------
* Unit 0, 0.35 pF
* ------------------------------------------------------------------------------
xca0a1  mid     na0          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca0a2  mid     na0          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca0b1  rf_in   nb0          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca0b2  rf_in   nb0          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
* 100 um: 7.6 ohm on, Q of 25 at 2.4 GHz
xsw0    na0     g0     nb0    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=100 nf=20
+       ad=14.5 as=14.5 pd=12 ps=12
xra0    b0      na0    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb0    b0      nb0    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 1, 0.70 pF
* ------------------------------------------------------------------------------
xca1a1  mid     na1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca1a2  mid     na1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca1a3  mid     na1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca1a4  mid     na1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca1b1  rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca1b2  rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca1b3  rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca1b4  rf_in   nb1          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
* 200 um: 3.8 ohm on
xsw1    na1     g1     nb1    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=200 nf=40
+       ad=29 as=29 pd=24 ps=24
xra1    b1      na1    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb1    b1      nb1    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Unit 2, 1.40 pF
* ------------------------------------------------------------------------------
xca2a1  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2a2  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2a3  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2a4  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2a5  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2a6  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2a7  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2a8  mid     na2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b1  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b2  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b3  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b4  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b5  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b6  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b7  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xca2b8  rf_in   nb2          sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
* 400 um: 1.9 ohm on, Q of 30 at 1.9 GHz
xsw2    na2     g2     nb2    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=400 nf=80
+       ad=58 as=58 pd=48 ps=48
xra2    b2      na2    vss    sky130_fd_pr__res_high_po  w=0.35 l=100
xrb2    b2      nb2    vss    sky130_fd_pr__res_high_po  w=0.35 l=100

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------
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
cbp0a   na0     vss    11f
cbp0b   nb0     vss    11f
cbp1a   na1     vss    21f
cbp1b   nb1     vss    21f
cbp2a   na2     vss    42f
cbp2b   nb2     vss    42f
cbpf    rf_in   vss    8f
cwmid   mid     vss    20f
cwin    rf_in   vss    20f

.ends bank_in
