# Sahna

Sahna is a band-tunable low-noise amplifier IP for SKY130. One inductively degenerated cascode in nfet_01v8 covers 1.7 to 2.7 GHz in eight overlapping sub-bands, chosen by a static 3-bit code. The code moves the noise match rather than the power match: a fixed shunt coil L_c at the 50 ohm input lowers the source resistance towards R_opt, and a switched series capacitor C_m with a fixed gate coil L_g brings the source reactance at the gate to X_opt in each sub-band, so that C_m = 1/(w(X' + wL_g - X_opt)). A second bank of the same form tunes the load tank, and a MIM capacitor couples the tank to the 200 ohm mixer input. The datasheet is the Sahna datasheet, and the design and its budgets are in the Sahna design notes, the review of the plan in the Sahna design review, and the failures met in the Sahna design failures, all in the doc folder.

## 1. Block diagram

```
 rf_in ──┬── bank_in (C_m) ── mid ── L_g ── R_g ── gate ┐
         L_c                                             lna_core ── tank ──┬── bank_out ── rf_out ── 200 ohm || 300 fF
        vss          iref ── bias ── R_bias ────────────┘    │    │         L_d
                                                             L_s  vdd       vdd
                                                             vss
```

The blocks are hand-written SPICE subcircuits, one a file, in circuits/. lna_core and bank_in are drawn, and every figure of the specification is judged with both of them extracted. The coils are lumped models of SKY130 metal5 spirals outside the blocks, and the routes between the blocks and the coils are modelled from the floor plan. The blocks are listed in the following table.

| block | file | contents |
|---|---|---|
| lna_core | circuits/lna_core.sp, layout/lna_core.* | M1 (224 fingers of 2.5 um) with a 0.40 pF gate-source MIM, cascode M2 (56 of 5 um), metal4 gate spine, cascode gate feed and 1.8 pF decoupling MIM; drawn |
| bank_in | circuits/bank_in.sp, layout/bank_in.* | 0.70 pF fixed MIM and three binary units of 0.255, 0.51 and 1.02 pF, each a MIM on both sides of an nfet_01v8 switch of 26.75, 48.15 or 85.6 um, bias resistors and bit inverters on vgh; drawn |
| bank_out | circuits/bank_out.sp | three binary MIM units of 0.14, 0.28 and 0.55 pF switched to vss, each through a stack of three nfet_01v8 in isolated p-wells, 2.6 pF of output coupling MIM with 3 ohm of poly in series, and 0.7 kohm of poly across the tank |
| bias | circuits/bias.sp | replica of M1 and M2 at 1/64 on the reference, level shift to the gate line, loop and RF-ground MIMs, start-up clamp, 20 kohm res_high_po gate feed; bank levels: a ladder for vgh (0.94 vdd) and 0.75 vdd, and vgh-level copies of the bits |
| coil | circuits/coil.sp | metal5 spiral: L with its winding resistance, which follows the corner's sheet resistance and temperature and gives the coil's Q at 2.2 GHz and 27 C, the capacitance across it and from each end to the substrate, scaled per nH from the kit's sky130_fd_pr__ind_05_220 |
| route | circuits/route.sp | strip of metal5 over metal4 from a block to a coil: the kit's metal resistors, its inductance and its capacitance |
| sahna_lna | circuits/sahna_lna.sp | top level: the four blocks, the four coils (L_c 4.9 nH, L_g 5.5 nH, L_s 0.387 nH at Q 12, L_d 4.5 nH at Q 10), M1's 2.37 ohm gate and feed resistance and the five routes to the coils |

The drawn blocks are shown below, lna_core (3234 um2) first and bank_in (19513 um2) second, both areas from LVS.

![lna_core layout](doc/lna_core_layout.png)

![bank_in layout](doc/bank_in_layout.png)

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

The results are listed in the following table. Every figure was made by `signoff run signoff/sahna.toml` in `.ci/run` on a clean clone of the final design, whose bench is named beside it, on the amplifier with lna_core and bank_in extracted by Magic (capacitance only), the coil models and the routes attached, and bank_out and bias simulated from their schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_slow_passives (fast transistors with slow passives at 1.98 V and 27 C), and the mismatch run has ten fixed-seed samples at tt. The design, its budgets and the attempts that led to it are in the design notes.

| figure | value (worst) | limit | from | run |
|---|---|---|---|---|
| span of 1.7 to 2.7 GHz in no sub-band, tt | 0 MHz | 0 MHz | extracted | signoff run, band bench |
| span in no sub-band, every corner and sample | 0 MHz | 0 MHz | extracted | signoff run, band bench |
| least overlap of adjacent sub-bands | 630 MHz at ss_hot | 20 MHz or more | extracted | signoff run, band bench |
| least rise of the centre from code to code | 25 MHz at ss_hot | 5 MHz or more | extracted | signoff run, band bench |
| least S21 at a centre | 12.40 dB at ss_hot | 10 dB or more | extracted | signoff run, band bench |
| worst NF of the serving code, tt | 3.09 dB | 4.5 dB | extracted | signoff run, band bench |
| worst NF of the serving code | 5.25 dB at ss_hot | 5.5 dB | extracted | signoff run, band bench |
| worst NF, mismatch | 3.19 dB in sample 5 | 4.5 dB | extracted | signoff run, band bench |
| worst NF with the switches' full noise, tt | 3.09 dB | 4.5 dB | extracted | signoff run, band_full_noise bench |
| worst NF with the switches' full noise | 5.25 dB at ss_hot | 5.5 dB | extracted | signoff run, band_full_noise bench |
| worst S11 of the serving code | -8.93 dB at ff_slow_passives | -6 dB | extracted | signoff run, band bench |
| worst S11, tt (stretch) | -11.43 dB | -10 dB | extracted | signoff run, band bench |
| C_bank against the C_m equation on the coil models' impedances | 13.7 % at ss_hot | 15 % | extracted | signoff run, tuning bench |
| C_bank against the C_m equation on the coil models' impedances, mismatch | 12.8 % in sample 5 | 15 % | extracted | signoff run, tuning bench |
| least Rollett K, 0.1 to 10 GHz | 2.49 at ff_cold | above 1 | extracted | signoff run, stability bench |
| least Rollett K, coils coupled at k of +0.02 and -0.02 | 1.08 at ff_cold | above 1 | extracted | signoff run, stability bench |
| largest delta, 0.1 to 10 GHz, coupled or not | 0.904 at ss_hot | below 1 | extracted | signoff run, stability bench |
| supply power at 1.8 V and 27 C | 11.85 mW with ff_cold transistors | 15 mW | extracted | signoff run, power bench |
| IIP3 at 2.2 GHz, tt (stretch) | +2.49 dBm | -12 dBm or more | extracted | signoff run, twotone bench |
| off input-bank nodes above the input P1dB, code 7 | 14.34 dB or more at ss_hot | 0 dB or more | extracted | signoff run, compression bench |
| fitter error on a synthetic two-port | 0.0015 % | 5 % | synthetic two-port | signoff run, fitter bench |
| share of F - 1 from M1's gate resistance | 0.076 at tt | 0.005 or more | extracted | signoff run, breakdown bench |
| model NF against the transistors at the sub-band centres | 0.066 dB at ff_cold | 0.5 dB | model against extracted | signoff run, model bench |
| NF above the amplifier's NFmin at rf_in, sub-band centres, tt | 0.068 dB | 0.5 dB | extracted | signoff run, noise_match bench |
| input bank's Q at the sub-band centres, tt | 10.6 at code 0 | 10 or more | extracted | signoff run, noise_match bench |
| core current against 64 times the reference | 3.5 % at ss_hot | 10 % | extracted | signoff run, mirror bench |
| voltage left for the reference source | 0.35 V at ss_cold | 0.3 V or more | extracted | signoff run, mirror bench |
| phase margin of the bias loop | 95.8 degrees at ss_cold | 60 degrees or more | extracted | signoff run, mirror bench |
| input-bank terminal voltage to the input P1dB, codes 0 and 7 | 1.976 V at ff_slow_passives | 1.98 V | extracted | signoff run, compression bench |
| core terminal voltage to the input P1dB (not met) | 3.64 V at ff_cold | 1.98 V | extracted | signoff run, compression bench |
| output-bank terminal voltage to the input P1dB, codes 0 and 7 | 1.885 V at ff_cold | 1.98 V | schematic | signoff run, compression bench |
| largest junction forward bias, any block | 0.17 V in the input bank at ss_hot | 0.3 V | extracted and schematic | signoff run, compression bench |

The sub-bands at tt, from the band bench of the same run (extracted), are listed in the following table.

| code | lowest point | centre | highest point | lowest NF |
|---|---|---|---|---|
| 0 | 1.43 GHz | 2.010 GHz | 2.59 GHz | 2.62 dB |
| 1 | 1.47 GHz | 2.040 GHz | 2.61 GHz | 2.64 dB |
| 2 | 1.52 GHz | 2.085 GHz | 2.65 GHz | 2.67 dB |
| 3 | 1.58 GHz | 2.130 GHz | 2.68 GHz | 2.70 dB |
| 4 | 1.66 GHz | 2.210 GHz | 2.76 GHz | 2.73 dB |
| 5 | 1.76 GHz | 2.285 GHz | 2.81 GHz | 2.77 dB |
| 6 | 1.92 GHz | 2.410 GHz | 2.90 GHz | 2.79 dB |
| 7 | 2.13 GHz | 2.575 GHz | 3.02 GHz | 2.78 dB |

The curves of the datasheet are drawn by doc/plot_datasheet.py from the tables of one signoff run, and are listed in the following table.

| plot | curves | from | run |
|---|---|---|---|
| doc/band_curves_tt.png | NF, S21 and S11 of every code at tt | extracted | signoff run, band bench |
| doc/nf_centres_corners.png | NF at each sub-band centre, every corner and mismatch sample | extracted | signoff run, band bench |
| doc/stability_tt.png | Rollett K and delta of every code at tt | extracted | signoff run, stability bench |
| doc/nf_bank_q_tt.png | NF at the centres of codes 0, 4 and 7 against the Q of the input bank, tt | model | signoff run, model bench |

The open items, with their figures and reasons, are in signoff/pending, which CI prints.

## 4. Use

The project needs ngspice, Magic, netgen, KLayout's Python module, the SKY130 PDK under $PDK_ROOT, Python 3.11 or later, and `signoff`, the sign-off tool installed on the machine. Only the last line of a signoff run, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failed item is on the list of open items. The kit's models need ngspice's HSPICE compatibility, `set ngbehavior=hsa` in a `.spiceinit`, which the sign-off tool sets for every run; a deck run by hand without it gives S21 about 1 dB lower.

Two commands set up and run the work. The first draws the layouts, simulates the whole amplifier at tt and prints each code's sub-band, and the second draws the layouts and passes the tests:

```
make install && make layout && make sim
make install && make test
```

`make signoff` runs every bench at every corner and the mismatch run on signoff/sahna.toml, as CI does after the tests, and CI also runs signoff/lna_core.toml and signoff/bank_in.toml, which check each drawn block's DRC, LVS and extraction. `make pictures` redraws the layout pictures, and `make plots` redraws the datasheet plots from build/signoff/sahna, the folder that `make signoff` leaves (RUN and MODEL name another run folder and another model bench folder). The following targets run outside CI: `make tuning` and `make corners` run the tuning and band benches at every corner, `make crossings` runs the band, band_full_noise, stability, power, tuning, bank_in and compression benches at the crossings of the ranges as well (tests/cases/crossings.toml), `make mim-scaled` runs the band bench at the slow corners with every input-bank MIM 4.6% larger on the schematic, `make route-loads` runs the band bench at ss_hot and the tuning bench at tt on the design and with every route shorted, `make coil-tolerance` runs the band bench at ss_hot and ff_cold with every coil's capacitance, at its ends and across it, scaled by 0.5 to 2, and prints the largest factor that keeps every band row, `make coil-loads` runs the band bench at ss_hot and tt on the design and with the constant-Q coils of the earlier model (no capacitance, no corner or temperature), `make mirror` prints the core current, its ratio to the reference and the bias loop's phase margin at the five corners and at the supply and temperature range ends at tt (tests/cases/range_ends.toml), `make switch-noise` compares the noise of an on input-bank switch with that of a resistor at every corner, `make coupling` finds at ff_cold the largest coupling of each coil pair that keeps Rollett K above 1, and `make full-noise-check` compares, on the schematic at tt and ff_cold, the switch-noise restoration of the band_full_noise bench with the same noise placed at each switch. `make bias-lines` runs the band bench at tt and ss_hot with the input bank's bias resistors as the RC lines they are, beside the kit's lumped model. `make touchstone` writes one Touchstone 2.0 file a code at tt into build/touchstone/ (sahna_code0.s2p to sahna_code7.s2p), holding the S-parameters of the extracted amplifier on 50 ohm at rf_in and 200 ohm at rf_out with the 300 fF mixer load inside, and the noise parameters fitted from a source-pull at rf_in.

## 5. Files

| folder | contents |
|---|---|
| circuits/ | the blocks, the coil and route models and the top level |
| layout/ | device generation (Magic) and placement (klayout.db) of the drawn blocks, and the picture script |
| benches/ | ngspice decks and the command benches, with their post-processing |
| sahna/ | the amplifier model and its two-port arithmetic, and the measurement code: sub-band analysis, stability and coil coupling, source-pull fitter, tuning arithmetic, switch-noise restoration, gate-feed resistance, bias ratio and loop margin, two-tone and compression analysis, Touchstone export |
| tests/ | unit tests; tests/cases/ holds the inputs that the project writes, tests/faults/ the planted faults |
| signoff/ | sign-off configurations, the locked limits and the list of open items |
| doc/ | design notes, design review, failure notes and pictures |
