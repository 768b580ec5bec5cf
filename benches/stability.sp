* Sahna stability bench: Rollett K and delta of every code, 0.1 to 10 GHz
* ==============================================================================
* stability.sp  S-parameters of every code for K and delta
* ==============================================================================

.include ../circuits/coil.sp
.include ../circuits/lna_core.sp
.include ../circuits/bank_in.sp
.include ../circuits/bank_out.sp
.include ../circuits/bias.sp
.include ../circuits/sahna_lna.sp

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------
.param code = 0
vb0     b0      0      {vdd*(code - 2*floor(code/2))}
vb1     b1      0      {vdd*(floor(code/2) - 2*floor(code/4))}
vb2     b2      0      {vdd*floor(code/4)}

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------
vdd     vdd     0      {vdd}
iref    vdd     iref   dc 100u
* port sources are noiseless, so NF needs no separate source resistor
vin     rf_in   0      dc 0 ac 1 portnum 1 z0 50
vout    rf_out  0      dc 0 ac 0 portnum 2 z0 200
cmixer  rf_out  0      300f

xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset

  * 40 points a decade
  sp dec 40 0.1e9 10e9
  let s11_re = real(s_1_1)
  let s11_im = imag(s_1_1)
  let s12_re = real(s_1_2)
  let s12_im = imag(s_1_2)
  let s21_re = real(s_2_1)
  let s21_im = imag(s_2_1)
  let s22_re = real(s_2_2)
  let s22_im = imag(s_2_2)
  wrdata stab_c{$k}.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
  destroy all
end
.endc
.end
