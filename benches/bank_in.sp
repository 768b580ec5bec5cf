* Sahna bank_in two-port: series capacitance and shunt loads at codes 0 and 7
* ==============================================================================
* bank_in.sp  Two-port characterisation of the input bank
* ==============================================================================

.include ../circuits/bank_in.sp
.include ../circuits/bias.sp

.param code = 0
vb0     b0      0      {vdd*(code - 2*floor(code/2))}
vb1     b1      0      {vdd*(floor(code/2) - 2*floor(code/4))}
vb2     b2      0      {vdd*floor(code/4)}
vdd     vdd     0      {vdd}
iref    vdd     iref   dc 100u

* the bias block's levels drive the bank, as in the amplifier
xlevels iref    vbias  b0 b1 b2 c0 c1 c2 m0 m1 m2 vgh vdd 0  bias

* rf_in at 0 V as the shunt coil holds it, mid at the M1 gate level through L_g
vin     rf_in   0      dc 0   ac 1 portnum 1 z0 50
vmid    mid     0      dc 0.75 ac 0 portnum 2 z0 50

xdut    rf_in   mid    c0 c1 c2 m0 m1 m2 vgh 0 bank_in

.control
foreach k 0 7
  alterparam code = $k
  reset
  sp lin 3 1.7e9 2.7e9
  let w = 2*3.14159265358979*frequency
  let c_bank = -imag(y_1_2)/w*1e12
  let c_in   = imag(y_1_1 + y_1_2)/w*1e12
  let c_mid  = imag(y_2_2 + y_1_2)/w*1e12
  let r_on   = real(-1/y_1_2)
  meas sp code{$k}_c_bank_pf find c_bank at=2.2e9
  meas sp code{$k}_c_in_pf   find c_in   at=2.2e9
  meas sp code{$k}_c_mid_pf  find c_mid  at=2.2e9
  meas sp code{$k}_r_series_ohm find r_on at=2.2e9
  destroy all
end
.endc
.end
