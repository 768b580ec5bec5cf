* ==============================================================================
* bias.sp  Current mirror and gate feed of the core
* ==============================================================================

.subckt bias iref vbias vdd vss

* diode device, 4 fingers of 2.275 um: ratio 61.5 to M1, 6.5 mA at tt for
* S21 at the hot corners
xm3     iref    iref   vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=9.1 nf=4
+       ad=1.45 as=1.45 pd=1.2 ps=1.2

* 20 x 20 um MIM on the diode gate, 90 ohm at 2.2 GHz against the diode's
* 1/gm: it grounds the far end of the gate feed, which then sets the noise at
* M1's gate. A 2 x 2 um cap moved NF at the code 4 centre by 0.001 dB.
xcdec   iref    vss           sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate feed, 20 kohm: noise at the gate falls as the resistance rises
xrbias  iref    vbias  vss    sky130_fd_pr__res_high_po  w=0.35 l=21

* estimated wire load
cwbias  vbias   vss    10f

.ends bias
