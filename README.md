# Sahna

Sahna is a band-tunable low-noise amplifier IP for SKY130. One inductively degenerated cascode in nfet_01v8 covers 1.7 to 2.7 GHz in eight overlapping sub-bands, chosen by a static 3-bit code. The code moves the noise match rather than the power match: a fixed shunt coil L_c at the 50 ohm input lowers the source resistance towards R_opt, and a switched series capacitor C_m with a fixed gate coil L_g brings the source reactance at the gate to X_opt in each sub-band, so that C_m = 1/(w(X' + wL_g - X_opt)). A second bank of the same form tunes the load tank, and a MIM capacitor couples the tank to the 200 ohm mixer input. The design and its budgets are in the Sahna design notes, the review of the plan in the Sahna design review, and the failures met in the Sahna design failures, all in the doc folder.

## 1. Block diagram

```
 rf_in ──┬── bank_in (C_m) ── mid ── L_g ── gate ┐
         L_c                                      lna_core ── tank ──┬── bank_out ── rf_out ── 200 ohm || 300 fF
        vss          iref ── bias ── R_bias ─────┘    │    │         L_d
                                                      L_s  vdd       vdd
                                                      vss
```

The blocks are hand-written SPICE subcircuits, one a file, in circuits/. The coils are lumped constant-Q models outside the blocks.

| block | file | contents |
|---|---|---|
| lna_core | circuits/lna_core.sp | M1 (112 fingers of 5 um) and cascode M2, gate resistance, cascode gate feed and decoupling |
| bank_in | circuits/bank_in.sp | 0.33 pF fixed MIM and three binary units of 0.18, 0.36 and 0.72 pF, each a switch between two MIMs |
| bank_out | circuits/bank_out.sp | three binary MIM units of 0.21, 0.41 and 0.82 pF switched to vss, and 2.6 pF of output coupling MIM |
| bias | circuits/bias.sp | mirror device at 1/56 of M1, MIM decoupling, 20 kohm res_high_po gate feed |
| coil | circuits/coil.sp | L in parallel with R_p = 2Qw0L, in series with R_s = w0L/(2Q), w0 at 2.2 GHz |
| sahna_lna | circuits/sahna_lna.sp | top level: the four blocks and the four coils (L_c 4.5 nH, L_g 10.5 nH, L_s 0.4 nH at Q 12, L_d 3 nH at Q 10) |

## 2. Pins

The top-level pins are listed in the following table.

| pin | type | direction | range |
|---|---|---|---|
| rf_in | RF | input | 50 ohm source, DC 0 V through L_c |
| rf_out | RF | output | 200 ohm in parallel with 300 fF, AC coupled |
| vdd | supply | input | 1.62 to 1.98 V |
| vss | ground | input | 0 V |
| iref | bias | input | 100 uA sourced from vdd |
| b0, b1, b2 | digital, static | input | 0 V or vdd; code 0 is the lowest sub-band |

## 3. Results

The results are listed in the following table. Every figure is from the schematic, with estimated wire loads, bottom plates, gate resistance and junction areas, and was made by `signoff run signoff/sahna.toml`, whose bench is named beside it. No layout is drawn yet, so no figure is extracted. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot_low (fast transistors and passives at 1.62 V and 125 C), and the mismatch run has ten fixed-seed samples at tt.

| figure | value (worst) | limit | from | run |
|---|---|---|---|---|
| span of 1.7 to 2.7 GHz in no sub-band, tt | 0 MHz at tt | 0 MHz | schematic | signoff run, band bench |
| span in no sub-band, every corner and sample | 0 MHz | 0 MHz | schematic | signoff run, band bench |
| least overlap of adjacent sub-bands | 190 MHz at ff_cold | 20 MHz or more | schematic | signoff run, band bench |
| least rise of the centre from code to code | 25 MHz at ss_cold | 5 MHz or more | schematic | signoff run, band bench |
| least S21 at a centre | 10.83 dB at ff_hot_low | 10 dB or more | schematic | signoff run, band bench |
| worst NF of the serving code, tt | 3.76 dB at tt | 4.5 dB | schematic | signoff run, band bench |
| worst NF of the serving code | 5.02 dB at ff_hot_low | 5.5 dB | schematic | signoff run, band bench |
| worst NF, mismatch | 3.78 dB in sample 2 | 4.5 dB | schematic | signoff run, band bench |
| worst S11 of the serving code | -7.04 dB at ff_hot_low | -6 dB | schematic | signoff run, band bench |
| worst S11, tt (stretch, not met) | -9.12 dB at tt | -10 dB | schematic | signoff run, band bench |
| C_bank against the C_m equation (not met, open) | 22.2 % at ff_cold | 15 % | schematic | signoff run, tuning bench |
| least Rollett K, 0.1 to 10 GHz | 2.29 at ff_cold | above 1 | schematic | signoff run, stability bench |
| largest delta, 0.1 to 10 GHz | 0.900 at ff_hot_low | below 1 | schematic | signoff run, stability bench |
| supply power at 1.8 V and 27 C | 12.40 mW with ff_cold transistors | 15 mW | schematic | signoff run, power bench |
| IIP3 at 2.2 GHz, tt (stretch) | +1.5 dBm at tt | -12 dBm or more | schematic | signoff run, twotone bench |
| off-switch margin above the input P1dB, code 7 (not met, open) | -3.03 dB at ff_hot_low | 0 dB or more | schematic | signoff sim at tt and ff_hot_low, compression bench |
| fitter error on a synthetic two-port | 0.0015 % | 5 % | synthetic two-port | signoff run, fitter bench |
| share of F - 1 from M1's gate resistance | 0.047 at tt | 0.005 or more | schematic | signoff run, breakdown bench |
| model NF against the transistors (open) | not built | 0.5 dB | model | not built |

The sub-bands at tt, from `make sim` (band bench, schematic), are listed in the following table.

| code | lowest point | centre | highest point | lowest NF |
|---|---|---|---|---|
| 0 | 1.62 GHz | 1.910 GHz | 2.20 GHz | 3.22 dB |
| 1 | 1.67 GHz | 1.945 GHz | 2.22 GHz | 3.29 dB |
| 2 | 1.72 GHz | 1.995 GHz | 2.27 GHz | 3.35 dB |
| 3 | 1.79 GHz | 2.065 GHz | 2.34 GHz | 3.45 dB |
| 4 | 1.88 GHz | 2.165 GHz | 2.45 GHz | 3.49 dB |
| 5 | 2.01 GHz | 2.300 GHz | 2.59 GHz | 3.62 dB |
| 6 | 2.21 GHz | 2.505 GHz | 2.80 GHz | 3.68 dB |
| 7 | 2.56 GHz | 2.840 GHz | 3.12 GHz | 3.60 dB |

NF and S11 of every code at tt are plotted in doc/band_tt.png, which doc/plot_band.py makes from the tables of `make sim`.

The open items, with their figures and reasons, are in signoff/pending, which CI prints.

## 4. Use

The project needs ngspice, the SKY130 PDK under $PDK_ROOT, Python 3.10 or later, and `signoff`, the sign-off tool installed on the machine. Only the last line of a signoff run, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failed item is on the list of open items.

Two commands set up and run the work. The first simulates the whole amplifier at tt and prints each code's sub-band, and the second passes the tests:

```
make install && make sim
make install && make test
```

`make signoff` runs every bench at every corner and the mismatch run, as CI does after the tests. `make tuning` and `make corners` run the tuning and band benches at every corner, and `make crossings` runs the band, stability, power, tuning and bank_in benches at the crossings of the ranges as well (tests/cases/crossings.toml), outside CI.

## 5. Files

| folder | contents |
|---|---|
| circuits/ | the blocks, the coil model and the top level |
| benches/ | ngspice decks and the command benches, with their post-processing |
| sahna/ | measurement code: sub-band analysis, stability, source-pull fitter, tuning arithmetic, two-tone analysis |
| tests/ | unit tests; tests/cases/ holds the inputs that the project writes |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design notes, design review and failure notes |
