* Sahna stability bench: Rollett K and delta of every code, 0.1 to 10 GHz
* ==============================================================================
* stability.sp  S-parameters of every code for K and delta
* ==============================================================================

.include amplifier.sp

* ------------------------------------------------------------------------------
* Coil coupling
* ------------------------------------------------------------------------------
* One pair at a time is coupled by alter after the uncoupled sweep, and reset
* returns all three to zero. The dot of each coil is its first node: mid for
* L_g, rf_in for L_c and vdd for L_d.
kgd     l.xdut.xlg.lcoil  l.xdut.xld.lcoil  0
kcd     l.xdut.xlc.lcoil  l.xdut.xld.lcoil  0
kgc     l.xdut.xlg.lcoil  l.xdut.xlc.lcoil  0

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset

  * uncoupled, 40 points a decade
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

  * each pair coupled in turn
  foreach pair kgd kcd kgc
    foreach coefficient 0.02 -0.02
      alter $pair k = $coefficient
      sp dec 40 0.1e9 10e9
      let s11_re = real(s_1_1)
      let s11_im = imag(s_1_1)
      let s12_re = real(s_1_2)
      let s12_im = imag(s_1_2)
      let s21_re = real(s_2_1)
      let s21_im = imag(s_2_1)
      let s22_re = real(s_2_2)
      let s22_im = imag(s_2_2)
      wrdata stab_c{$k}_{$pair}{$coefficient}.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
      destroy all
    end
    alter $pair k = 0
  end
end
.endc
.end
