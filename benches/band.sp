* Sahna band bench: NF, S11 and S21 of every code, 1.2 to 3.4 GHz
* ==============================================================================
* band.sp  Sub-band sweep of every code
* ==============================================================================

.include amplifier.sp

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
