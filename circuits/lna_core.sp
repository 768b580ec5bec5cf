* ==============================================================================
* lna_core.sp  Inductively degenerated cascode core
* ==============================================================================

.subckt lna_core gate src tank vdd vss

* ------------------------------------------------------------------------------
* Common-source device M1
* ------------------------------------------------------------------------------
* 224 fingers of 2.5 um at 6.4 mA: with the gate-source MIM below, X_opt near
* 61 ohm and R_opt near 31 ohm at the low codes' centres at tt (tuning bench)
* Short fingers keep the poly gate resistance at 2.0 ohm, since the kit's
* generator contacts each finger at one end only (see the top level).
xm1     drain1  gate   src    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=560 nf=224
+       ad=92.4 as=98.2 pd=65 ps=65.5

* ------------------------------------------------------------------------------
* Cascode device M2
* ------------------------------------------------------------------------------
* half the width of M1: less drain capacitance on the tank, still saturated at ss_cold
xm2     tank    casc   drain1 vss  sky130_fd_pr__nfet_01v8  l=0.15 w=280 nf=56
+       ad=46.2 as=52.0 pd=33 ps=33

* cascode gate feed from vdd, 5 kohm against the decoupling MIM
xrcasc  vdd     casc   vss    sky130_fd_pr__res_high_po  w=0.35 l=5.0
* 30 x 30 um MIM, 1.8 pF and 40 ohm at 2.2 GHz, the generator's largest unit.
* Against 0.8 pF (90 ohm) it raised S21 at ss_hot by 0.23 dB and Rollett K at
* ff_cold from 2.31 to 2.61 on the extracted core; a second unit added 0.08 dB.
xccasc  casc    vss           sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* Gate-source MIM
* ------------------------------------------------------------------------------
* 14 x 14 um, 0.40 pF: it brings X_opt down to what a gate coil short enough
* to resonate far above the band can cancel. Bottom plate on src, the low
* impedance side.
xcex    gate    src           sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends lna_core
