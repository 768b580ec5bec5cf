* ==============================================================================
* bank_out.sp  Switched load-tank capacitor and output coupling
* ==============================================================================
* Unit i is in when bit i is low, as in the input bank. MIM cell: 8.17 x
* 8.17 um, 0.138 pF, scaled with the 4.5 nH load coil. The inverters take the
* bias block's vgh-level copies of the bits (cN). An off unit's node follows
* the tank through its MIM, so each switch is a stack of three devices that
* share that swing. The stack's DC level is made inside the block from the
* raw bit. Fed from the copies, an off unit's feed loaded the copy through its
* own switch, and the copy fell to a second operating point; fed from the
* input bank's levels, the tank's swing reached the input bank's off nodes.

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
* Three devices in series, each in its own isolated p-well, share the off
* unit's swing. Gates and wells hang on 20 kohm and follow the channel at
* RF, the wells in part, since each also sees its deep n-well. Each device
* is three times the width of a lone switch, so the stack is 19 ohm on.
xsw0a   n0      g0a    n0a    w0a  sky130_fd_pr__nfet_01v8  l=0.15 w=120 nf=24
+       ad=17.4 as=17.4 pd=14.4 ps=14.4
xsw0b   n0a     g0b    n0b    w0b  sky130_fd_pr__nfet_01v8  l=0.15 w=120 nf=24
+       ad=17.4 as=17.4 pd=14.4 ps=14.4
xsw0c   n0b     g0c    vss    w0c  sky130_fd_pr__nfet_01v8  l=0.15 w=120 nf=24
+       ad=17.4 as=17.4 pd=14.4 ps=14.4
* gate and well feeds
xrg0a   g0      g0a    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrg0b   g0      g0b    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrg0c   g0      g0c    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw0a   w0a     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw0b   w0b     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw0c   w0c     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
* 40 kohm across each device sets equal DC levels. The bit's 120 kohm feed
* puts the off stack's top at half the bit, so no device holds more than
* about 1 V at DC.
xrx0a   n0      n0a    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xrx0b   n0a     n0b    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xrx0c   n0b     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xr0     b0      n0     vss    sky130_fd_pr__res_high_po  w=0.35 l=126

* ------------------------------------------------------------------------------
* Unit 1, 0.28 pF
* ------------------------------------------------------------------------------
xcu1a   tank    n1           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu1b   tank    n1           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
* three of 240 um: 9.5 ohm on, as a lone 80 um switch
xsw1a   n1      g1a    n1a    w1a  sky130_fd_pr__nfet_01v8  l=0.15 w=240 nf=48
+       ad=34.8 as=34.8 pd=28.8 ps=28.8
xsw1b   n1a     g1b    n1b    w1b  sky130_fd_pr__nfet_01v8  l=0.15 w=240 nf=48
+       ad=34.8 as=34.8 pd=28.8 ps=28.8
xsw1c   n1b     g1c    vss    w1c  sky130_fd_pr__nfet_01v8  l=0.15 w=240 nf=48
+       ad=34.8 as=34.8 pd=28.8 ps=28.8
* gate and well feeds
xrg1a   g1      g1a    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrg1b   g1      g1b    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrg1c   g1      g1c    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw1a   w1a     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw1b   w1b     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw1c   w1c     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
* equal DC levels and half-bit feed
xrx1a   n1      n1a    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xrx1b   n1a     n1b    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xrx1c   n1b     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xr1     b1      n1     vss    sky130_fd_pr__res_high_po  w=0.35 l=126

* ------------------------------------------------------------------------------
* Unit 2, 0.55 pF
* ------------------------------------------------------------------------------
xcu2a   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu2b   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu2c   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
xcu2d   tank    n2           sky130_fd_pr__cap_mim_m3_1 w=8.17 l=8.17
* three of 480 um: 4.8 ohm on, as a lone 160 um switch
xsw2a   n2      g2a    n2a    w2a  sky130_fd_pr__nfet_01v8  l=0.15 w=480 nf=96
+       ad=69.6 as=69.6 pd=57.6 ps=57.6
xsw2b   n2a     g2b    n2b    w2b  sky130_fd_pr__nfet_01v8  l=0.15 w=480 nf=96
+       ad=69.6 as=69.6 pd=57.6 ps=57.6
xsw2c   n2b     g2c    vss    w2c  sky130_fd_pr__nfet_01v8  l=0.15 w=480 nf=96
+       ad=69.6 as=69.6 pd=57.6 ps=57.6
* gate and well feeds
xrg2a   g2      g2a    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrg2b   g2      g2b    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrg2c   g2      g2c    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw2a   w2a     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw2b   w2b     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
xrw2c   w2c     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=21
* equal DC levels and half-bit feed
xrx2a   n2      n2a    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xrx2b   n2a     n2b    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xrx2c   n2b     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=42
xr2     b2      n2     vss    sky130_fd_pr__res_high_po  w=0.35 l=126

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
* isolated p-wells to their deep n-well on vdd, at about 1 V of reverse bias:
* 0.3 fF/um2 of well, from the kit's pw2dn junction, over each device's
* diffusion and a 1.5 um margin
cdw0a   w0a     vdd    45f
cdw0b   w0b     vdd    45f
cdw0c   w0c     vdd    45f
cdw1a   w1a     vdd    80f
cdw1b   w1b     vdd    80f
cdw1c   w1c     vdd    80f
cdw2a   w2a     vdd    150f
cdw2b   w2b     vdd    150f
cdw2c   w2c     vdd    150f

* ------------------------------------------------------------------------------
* Tank damping
* ------------------------------------------------------------------------------
* about 0.7 kohm of poly across the tank: the cold, low-resistance spirals
* raise the gain at ff_cold, where coupling to the load coil took Rollett K
* below 1. It costs about 0.5 dB of S21 at ss_hot.
xrdamp  tank    vdd    vss    sky130_fd_pr__res_high_po  w=0.35 l=0.7

.ends bank_out
