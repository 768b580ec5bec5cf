* ==============================================================================
* bias.sp  Replica bias, gate feed and bank levels
* ==============================================================================

.subckt bias iref vbias b0 b1 b2 c0 c1 c2 m0 m1 m2 vgh vdd vss

* ------------------------------------------------------------------------------
* Replica of the core
* ------------------------------------------------------------------------------
* Designed ratio 64, so 6.4 mA at 100 uA: M1's design current, which S21 at
* ss_hot needs. M3 is M1/64 and M4 is M2/64 with its gate on vdd like casc,
* so M3's drain follows M1's drain, within 60 mV at every corner.
* Each finger is a device of its own, as in the core's extraction, because the
* kit scales a corner's threshold shift with the width of the device.
xm4     iref    vdd    x      vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4.375
+       ad=1.27   as=1.27   pd=9.33  ps=9.33
xm3a    x       gm     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.5
+       ad=0.4125 as=0.4125 pd=2.83  ps=2.83
xm3b    x       gm     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.5
+       ad=0.4125 as=0.4125 pd=2.83  ps=2.83
xm3c    x       gm     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.5
+       ad=0.4125 as=0.4125 pd=2.83  ps=2.83
* half finger: 8.75 um in all, 560/64
xm3d    x       gm     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.25
+       ad=0.206  as=0.206  pd=1.58  ps=1.58

* loop-gain probe, 0 V (mirror bench)
vloop   gm      g      0

* Start-up clamp from the reference node to vdd. While vdd ramps through 0.5
* to 1 V the stack cannot yet take the reference, and the power bench's ideal
* source drove the node to 2.3 V without it and to 1.9 V with it. Its gate
* sits 0.35 V or more below its source in operation. 1 um passes the whole
* reference at start-up.
xmclamp iref    iref   vdd    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1
+       ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Level shift from the reference node to the gate line
* ------------------------------------------------------------------------------
* The reference node sits above the gate line by the shift resistor's drop.
* The sink's gates are on vdd, so the drop rises with the supply: 0.41 V at
* ss_cold leaves 0.36 V for the reference source, and 0.69 V at ff_cold keeps
* M4 out of the linear region.
* 267 kohm: the sink takes 0.8 to 3.0 uA of the reference, at most 3% of the ratio
xrshift iref    g      vss    sky130_fd_pr__res_high_po     w=0.35 l=267

* sink, 1.6 uA at tt: four l = 8 um devices in series, because the kit's ss
* model of a single l = 20 um device conducts 0.36 mA at 125 C
xmsink1 g       vdd    s1     vss  sky130_fd_pr__nfet_01v8  l=8 w=0.42
+       ad=0.122  as=0.122  pd=1.42  ps=1.42
xmsink2 s1      vdd    s2     vss  sky130_fd_pr__nfet_01v8  l=8 w=0.42
+       ad=0.122  as=0.122  pd=1.42  ps=1.42
xmsink3 s2      vdd    s3     vss  sky130_fd_pr__nfet_01v8  l=8 w=0.42
+       ad=0.122  as=0.122  pd=1.42  ps=1.42
xmsink4 s3      vdd    vss    vss  sky130_fd_pr__nfet_01v8  l=8 w=0.42
+       ad=0.122  as=0.122  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Compensation and RF ground
* ------------------------------------------------------------------------------
* 30 x 30 um on the reference node: the dominant pole
xcref   iref    vss           sky130_fd_pr__cap_mim_m3_1    w=30 l=30
* 20 x 20 um across the shift resistor: the loop's unity gain at tt moves from
* 8 MHz with 70 degrees of phase margin to 75 MHz with 97 degrees
xcshift iref    g             sky130_fd_pr__cap_mim_m3_1    w=20 l=20
* 10 x 10 um on the gate line: with the two above it grounds the far end of
* the gate feed at RF, 90 ohm at 2.2 GHz against the feed's 20 kohm
xcgate  g       vss           sky130_fd_pr__cap_mim_m3_1    w=10 l=10

* ------------------------------------------------------------------------------
* Gate feed
* ------------------------------------------------------------------------------
* 20 kohm: noise at the gate falls as the resistance rises
xrbias  g       vbias  vss    sky130_fd_pr__res_high_po     w=0.35 l=21

* estimated wire load
cwbias  vbias   vss    10f

* ------------------------------------------------------------------------------
* Bank levels
* ------------------------------------------------------------------------------
* One ladder sets both levels as shares of vdd, about 4.4 uA. vgh, 0.94 vdd,
* leaves an on switch's gate about 0.1 V of room for the swing that it rides at
* 1.98 V; mid, 0.75 vdd, keeps an off node's peak below 1.98 V and its trough
* far above the gate.
xrtop   vdd     vgh    vss    sky130_fd_pr__res_high_po  w=0.35 l=25
xrmid   vgh     mid    vss    sky130_fd_pr__res_high_po  w=0.35 l=82
xrbot   mid     vss    vss    sky130_fd_pr__res_high_po  w=0.35 l=327
* 20 x 20 um on vgh: it holds the on gates' ripple to what their channels
* couple through the inverters' 2 um pfets
xcgh    vgh     vss           sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 10 x 10 um on mid: the off nodes' 93 kohm feeds carry little RF, so a small
* cap holds the level
xcmid   mid     vss           sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* The bits arrive at vdd. Each is inverted once on vgh, then again on vgh for
* the banks' inverters (cN) and on mid for the input bank's node levels (mN),
* so no bank device has a full-vdd gate against a node that rides the swing.
* The first stage is 4 um: the second stage's gates carry a little of the
* swing on mN and cN back to the inverse line, whose nfet holds the full bit.
* The second stage is 1 um, since the code is static.
xpi0    inverse0 b0    vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni0    inverse0 b0    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc0    c0      inverse0 vgh vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc0    c0      inverse0 vss vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm0    m0      inverse0 mid mid  sky130_fd_pr__pfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm0    m0      inverse0 vss vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi1    inverse1 b1    vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni1    inverse1 b1    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1    c1      inverse1 vgh vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc1    c1      inverse1 vss vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm1    m1      inverse1 mid mid  sky130_fd_pr__pfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm1    m1      inverse1 vss vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2    inverse2 b2    vgh    vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni2    inverse2 b2    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2    c2      inverse2 vgh vgh  sky130_fd_pr__pfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc2    c2      inverse2 vss vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2    m2      inverse2 mid mid  sky130_fd_pr__pfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2    m2      inverse2 vss vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwgh    vgh     vss    20f
cwm0    m0      vss    5f
cwm1    m1      vss    5f
cwm2    m2      vss    5f
cwc0    c0      vss    5f
cwc1    c1      vss    5f
cwc2    c2      vss    5f

.ends bias
