* ==============================================================================
* bank_out.sp  Switched load-tank capacitor and output coupling
* ==============================================================================
* Unit i is in when bit i is low, as in the input bank. MIM cell: 8.17 x
* 8.17 um, 0.138 pF, scaled with the 4.5 nH load coil. The inverters take the
* bias block's vgh-level copies of the bits (cN), and the switch nodes are fed
* from the bits themselves. Fed from the copies, an off unit's feed loaded the
* copy through its own switch, and the copy fell to a second operating point.
* Fed from the input bank's levels, the tank's swing reached the input bank's
* off nodes through the shared level.

.subckt bank_out tank rf_out c0 c1 c2 b0 b1 b2 vgh vdd vss

* ------------------------------------------------------------------------------
* Output coupling, 2.6 pF
* ------------------------------------------------------------------------------
* two cells: S21 at ss_hot and at fast, hot and 1.62 V rises with the coupling
xcc1    tank    couple       sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2    tank    couple       sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 3 ohm of poly in series: it damps the output below the band, where the
* load coil's coupling to L_c or L_g otherwise takes Rollett K below 1.
* It costs 0.18 dB of S21.
xrout   couple  rf_out       sky130_fd_pr__res_generic_po w=16 l=1

* ------------------------------------------------------------------------------
* Unit 0, 0.14 pF
* ------------------------------------------------------------------------------
xcu0a   tank    n0           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
* 40 um: 19 ohm on, Q of 25 at 2.4 GHz
xsw0    n0      g0     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=40 nf=8
+       ad=5.8 as=5.8 pd=4.8 ps=4.8
* 20 kohm bias feed: after the gain of M1 its noise is negligible
xr0     b0      n0     vss    sky130_fd_pr__res_high_po  w=0.35 l=21

* ------------------------------------------------------------------------------
* Unit 1, 0.28 pF
* ------------------------------------------------------------------------------
xcu1a   tank    n1           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu1b   tank    n1           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
* 80 um: 9.5 ohm on, Q of 27 at 2.2 GHz
xsw1    n1      g1     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=80 nf=16
+       ad=11.6 as=11.6 pd=9.6 ps=9.6
xr1     b1      n1     vss    sky130_fd_pr__res_high_po  w=0.35 l=21

* ------------------------------------------------------------------------------
* Unit 2, 0.55 pF
* ------------------------------------------------------------------------------
xcu2a   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu2b   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu2c   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu2d   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
* 160 um: 4.8 ohm on, Q of 30 at 2.0 GHz
xsw2    n2      g2     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=160 nf=32
+       ad=23.2 as=23.2 pd=19.2 ps=19.2
xr2     b2      n2     vss    sky130_fd_pr__res_high_po  w=0.35 l=21

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------
* smallest inverters: the code is static, so the switch gates need no speed.
* They run from vgh, 0.94 vdd, on the vgh-level bits, as the input bank's do.
xp0     g0      c0     vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0     g0      c0     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1     g1      c1     vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1     g1      c1     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2     g2      c2     vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2     g2      c2     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated bottom plates and wire loads
* ------------------------------------------------------------------------------
* bottom plate: about 2% of the MIM, from the kit's metal3 area and fringe
* (1.8% for a lone 10 um cell, more for the 8.17 um cell, whose perimeter
* carries a larger share)
cbp0    n0      vss    3f
cbp1    n1      vss    6f
cbp2    n2      vss    12f
cbpc    couple  vss    40f
cwtank  tank    vss    30f
cwout   rf_out  vss    15f

* ------------------------------------------------------------------------------
* Tank damping
* ------------------------------------------------------------------------------
* about 0.7 kohm of poly across the tank: the cold, low-resistance spirals
* raise the gain at ff_cold, where coupling to the load coil took Rollett K
* below 1. It costs about 0.5 dB of S21 at ss_hot.
xrdamp  tank    vdd    vss    sky130_fd_pr__res_high_po  w=0.35 l=0.7

.ends bank_out
