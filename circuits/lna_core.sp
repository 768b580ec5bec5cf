* ==============================================================================
* lna_core.sp  Inductively degenerated cascode core
* ==============================================================================

.subckt lna_core gate src tank vdd vss

* ------------------------------------------------------------------------------
* Common-source device M1
* ------------------------------------------------------------------------------
* 224 fingers of 2.5 um at 6.5 mA: X_opt near 83 ohm and R_opt near 42 ohm at 2.2 GHz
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
* 20 x 20 um MIM, 0.8 pF: below 1 ohm at 2 GHz
xccasc  casc    vss           sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends lna_core
