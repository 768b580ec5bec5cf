* Sahna switch-noise bench: on switch of input unit 2 against a plain resistor
* ==============================================================================
* switch_noise.sp  Noise of an on bank switch at zero drain voltage
* ==============================================================================
* The switch's noise voltage is compared with that of a resistor in the same
* run, so the ratio does not depend on the corner's temperature. A passive
* resistance makes exactly 4kT Re(Z).

* on switch: gate on the bias block's vgh, both nodes at 0 V, as in the bank
.include ../circuits/bias.sp
vdd     vdd     0      {vdd}
ibias   vdd     iref   dc 100u
xlevels iref    vbias  0 0 0 c0 c1 c2 m0 m1 m2 gate vdd 0  bias
xsw     node    gate   0      0    sky130_fd_pr__nfet_01v8  l=0.15 w=80 nf=16
+       ad=11.60 as=11.60 pd=11.60 ps=11.60
isw     0       node   dc 0 ac 1

* reference resistor, noisy at the same temperature
rref    ref     0      25
iref    0       ref    dc 0 ac 1

.control
ac lin 3 1.7e9 2.7e9
let switch_ohm = real(v(node))
meas ac switch_re_ohm find switch_ohm at=2.2e9

* spectra in noise1 (switch) and noise3 (resistor)
noise v(node) isw lin 3 1.7e9 2.7e9
noise v(ref) iref lin 3 1.7e9 2.7e9
setplot noise3
let noise_ratio = (noise1.onoise_spectrum[1]/onoise_spectrum[1])^2*(25/ac1.switch_ohm[1])
print noise_ratio
.endc
.end
