* Sahna stability bench: Rollett K and delta of every code, 0.1 to 10 GHz
* ==============================================================================
* stability.sp  S-parameters of every code for K and delta
* ==============================================================================

.include amplifier.sp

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
