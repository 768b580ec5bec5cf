* Sahna band bench: NF, S11 and S21 of every code, 1.2 to 3.4 GHz
* ==============================================================================
* band.sp  Sub-band sweep of every code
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

  * NF with the source at 290 K
  noise v(rf_out) vin lin 221 1.2e9 3.4e9
  setplot noise1
  let nfdb = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))

  sp lin 221 1.2e9 3.4e9
  let nf_db  = noise1.nfdb
  let s11_db = db(s_1_1)
  let s21_db = db(s_2_1)
  wrdata band_c{$k}.txt nf_db s11_db s21_db
  destroy all
end
.endc
.end
