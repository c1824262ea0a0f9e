# Isothermal cards

## Method

A card is one kit bin of a device flavour at one process corner, restated at the target temperature and re-fitted there, following *DC Cryogenic Modeling of Open-Source SkyWater 130 nm MOSFETs at 77 K Using BSIM4* (abstract and review notes). We apply the method at 25 C, -40 C and 125 C.

- The restatement sets TNOM to the target temperature and zeroes KT1, KT1L, KT2, UTE, UA1, UB1, UC1, AT, PRT, TVOFF, XTIS, TPB, TPBSW, TPBSWG, TCJ, TCJSW and TCJSWG, with their L, W and P terms. Nothing else of the bin changes apart from the fitted subset.
- The targets are ngspice sweeps of the kit's own model (`libs.tech/combined`) at the target temperature, on the sizes and bias curves of the architecture's tables. The fit curves and sizes never include a held-out curve or the held-out size (`flow::tests`).
- The card file keeps the kit's wrapper subcircuit (`sky130_fd_pr__nfet_01v8` and so on) with the corner's global parameters folded in, and holds every bin that a fitted size selects, and no other. ngspice 45 accepts a size up to 1 nm past a bin edge and takes the last bin defined that covers it, and the card reader selects bins by the same rule.
- A deck that uses cards states `.temp` equal to their TNOM. The playback bench refuses any other temperature, because a card has no temperature equations.

At 30 C, the TNOM of the kit's bins, the zeroed coefficients have nothing to act on, so a restated card must reproduce the kit before any fit. The test `restatement` runs the flow for nfet_01v8 and pfet_01v8_hvt at 30 C and requires every DC and junction curve to start below 0.001 %. A run of all six flavours at 30 C gave 0.000 % on every bin.

The kit has no 1.8 V high-threshold NMOS, so that row of the specification cannot be built. There is no card for it.

## Fit

The DC subset is fitted by Levenberg-Marquardt (MINPACK's method, `levenberg-marquardt` crate) on e = (I_card - I_kit) / max(|I_kit|, 1 nA x W/L) over every fit curve of the bin's fitted sizes, starting from the kit's values. A bin gets at most 200 model evaluations for its DC fit and 200 for its junction fit, each evaluation being one pass over all its curves.

- VTH0, VOFF, K2, UA and UB move by steps of a fixed scale. U0, VSAT, NFACTOR, ETA0 and RDSW move as one factor on the value and its L, W and P terms. A trial that makes U0 or VSAT negative at some size makes BSIM4 stop ngspice for good, and the factor keeps their sign over the whole bin.
- ngspice checks the model after each `altermod`, so the terms are altered in the order that keeps every intermediate value between the old and the new one.
- Threshold and mobility (VTH0, U0) are fitted alone first, with at most 40 of the 200 evaluations. From the kit's values the full subset otherwise creeps, because its first trust regions are small against start errors of 30 to 900 %.
- A parameter whose Jacobian column is below 1e-3 of the largest at the start of the full fit is left at its start value. A near-zero column sends the Gauss-Newton step far out and stalls the trust region. ETA0 is zero in the special_nfet_01v8 bins, so a factor cannot move it, and it is left out there too.
- The junction subset (CJS, CJSWS, CJSWGS, PBS, PBSWS, PBSWGS) is fitted to BSIM4's own drain junction capacitance (`capbd`) swept over 0 to 1.8 V of reverse bias, on three geometries of each fitted size: gate edge only (AD = 0, PD = W), area (AD = 4 um2) and sidewall (PD = W + 20 um). Reading `capbd` keeps gate and channel charge out of the junction fit.
- Where a bin holds more than one fitted width, the W term of VTH0 joins the subset. With ngspice's edge rule, W = 1.0 um selects the 0.55 to 1.0 um bin of nfet_01v8, nfet_01v8_lvt (0.42 to 1.0 um), pfet_01v8 and pfet_01v8_hvt, so those bins hold two or three fitted widths.

### Subset

The candidates of the architecture were kept whole. The table gives the RMS change of e for one unit of each fitted variable (a step of its scale, or a factor of e), at the start of the full fit. It comes from `ifcard run` on the default configuration and is printed by every run. Every candidate moves e by more than 2 % in at least one bin of every flavour except ETA0, which is below the screening bound in the nfet_01v8 0.42 um bin, the pfet_01v8_lvt bins and the special_nfet_01v8 bins. K2 is fitted only together with the Id-Vg curve at Vbs = -0.9 V (PMOS +0.9 V), and the configuration reader refuses K2 without a body-biased fit curve.

| Corner | Bin | VTH0 | K2 | VOFF | NFACTOR | U0 | UA | UB | VSAT | ETA0 | RDSW |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_125C_1v80 | nfet_01v8 0.55 to 1.0 um | 84.1 | 30.9 | 71.0 | 20.5 | 76.5 | 28.8 | 52.1 | 20.0 | 0.13 | 2.4 |
| tt_125C_1v80 | pfet_01v8_hvt 0.55 to 1.0 um | 58.5 | 23.4 | 24.4 | 15.5 | 85.9 | 12.2 | 32.5 | 7.3 | 7.7 | 5.3 |
| tt_125C_1v80 | special_nfet_01v8 0.39 to 0.42 um | 87.8 | 32.2 | 71.1 | 17.4 | 79.2 | 47.2 | 102.7 | 20.7 | fixed | 2.5 |
| tt_n40C_1v80 | pfet_01v8 0.55 to 1.0 um | 84.3 | 21.7 | 0.21 | 52.2 | 78.6 | 69.3 | 53.9 | 9.6 | 114.1 | 5.1 |
| tt_n40C_1v80 | pfet_01v8_lvt 0.55 to 1.0 um | 59.9 | 23.1 | 25.3 | 13.7 | 81.2 | 253.3 | 92.8 | 8.9 | 0.00 | 5.1 |

Values in %, from the sample flow run on the commit that adds this note.

## Results

Figures from `signoff run signoff/sky130_hd.toml --only spec` and the sample flow, both on the commit that adds this note. The worst held-out rRMS is the spec row's figure (limit 5 %). The held-out size column is the worst curve of the held-out size alone. The slope is the least-squares slope of e against Vds over the held-out Id-Vd points (stretch limit 1 %/V). The fit rRMS is the worst bin of the flavour over its fit curves. The 77 K paper reports about 20 % at 77 K, quoted for comparison only.

| Flavour | Corner | Worst held-out rRMS (%) | Held-out size rRMS (%) | Slope (%/V) | Fit rRMS (%) | Kit start (%) |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | tt_025C_1v80 | 0.054 | 0.054 | 0.020 | 0.038 | 2.2 |
| nfet_01v8 | tt_n40C_1v80 | 0.770 | 0.770 | 0.542 | 0.525 | 59.1 |
| nfet_01v8 | tt_125C_1v80 | 1.057 | 1.057 | -0.355 | 0.768 | 25.6 |
| nfet_01v8_lvt | tt_025C_1v80 | 0.057 | 0.052 | 0.004 | 0.019 | 3.2 |
| nfet_01v8_lvt | tt_n40C_1v80 | 0.873 | 0.787 | 0.052 | 0.278 | 100.1 |
| nfet_01v8_lvt | tt_125C_1v80 | 1.011 | 0.930 | -0.072 | 0.391 | 31.9 |
| pfet_01v8 | tt_025C_1v80 | 0.120 | 0.103 | -0.003 | 0.035 | 9.5 |
| pfet_01v8 | tt_n40C_1v80 | 1.832 | 1.550 | 0.002 | 0.491 | 880.5 |
| pfet_01v8 | tt_125C_1v80 | 2.284 | 1.958 | 0.061 | 0.679 | 56.1 |
| pfet_01v8_lvt | tt_025C_1v80 | 0.040 | 0.039 | -0.006 | 0.016 | 5.7 |
| pfet_01v8_lvt | tt_n40C_1v80 | 0.545 | 0.531 | -0.068 | 0.197 | 336.1 |
| pfet_01v8_lvt | tt_125C_1v80 | 0.483 | 0.448 | 0.094 | 0.325 | 34.9 |
| pfet_01v8_hvt | tt_025C_1v80 | 0.070 | 0.064 | -0.007 | 0.038 | 10.1 |
| pfet_01v8_hvt | tt_n40C_1v80 | 0.928 | 0.830 | 0.011 | 0.543 | 407.0 |
| pfet_01v8_hvt | tt_125C_1v80 | 1.307 | 1.307 | 0.123 | 0.593 | 58.5 |
| special_nfet_01v8 | tt_025C_1v80 | 0.176 | 0.176 | 0.038 | 0.039 | 2.2 |
| special_nfet_01v8 | tt_n40C_1v80 | 3.094 | 3.094 | 0.562 | 0.536 | 59.3 |
| special_nfet_01v8 | tt_125C_1v80 | 2.815 | 2.815 | -0.626 | 0.794 | 25.1 |

The kit start column is the rRMS of the restated card before the fit, which shows how much the moved TNOM alone changes the card. The junction fits end below 0.001 % at every corner, because a restated junction is exactly a junction with other CJ and PB values.

Over the device sizes that the extracted dfrtp_1 instantiates, the worst rRMS over all curves (`cell_devices_rrms_pct`, limit 5 %) and the worst on-current error at Vgs = Vds = 1.8 V (`cell_devices_ion_pct`, stretch limit 1 %) are:

| Corner | cell_devices_rrms_pct | cell_devices_ion_pct | Worst on-current device |
| --- | --- | --- | --- |
| tt_025C_1v80 | 0.070 | 0.032 | pfet_01v8_hvt 1.0/0.15 |
| tt_n40C_1v80 | 0.964 | 0.755 | pfet_01v8_hvt 1.0/0.15 |
| tt_125C_1v80 | 1.414 | 0.915 | pfet_01v8_hvt 0.64/0.15 |

The 0.915 % at 125 C meets the 1 % row but not the 0.6 % that a second review of the plan derives for removal (see `design_review.rst`). That case stays on `signoff/pending` until the constraint bench measures removal's sensitivity to device current.

## Budget

| Item | Figure | Run |
| --- | --- | --- |
| Cards of one corner, all six flavours | 18 s wall on 8 workers, 58 s of CPU | `ifcard run --corner tt_125C_1v80 --jobs 8` |
| Cards of all three corners | 31 s wall on 8 workers, 148 s of CPU | `make cards JOBS=8` |
| One DC fit evaluation (seven sweeps of 73 points, one size) | about 15 ms | libngspice, one thread |
| `signoff run`, whole, with both faults | 58 s wall on 8 cores; 1 min 42 s pinned to two cores, the fault copies recompiling the crate | `signoff run signoff/sky130_hd.toml`, and the same under `taskset -c 0,1` |
| Playback of one corner | 0.9 s | `ifcard playback` at tt_125C_1v80 |
| `.ci/run` on a clean clone, empty HOME, pinned to two cores | 5 min 38 s, of which the crate's first build is about 2 min | `taskset -c 0,1 bash .ci/run` on commit 634ab5d |

The `destroy` of the plot just read costs 0.1 ms, while `destroy all` after every sweep took 96 ms a sweep once a few hundred plots had been made, so a worker destroys only the current plot. ngspice sizes its OpenMP team from its own variable `num_threads`, not from OMP_NUM_THREADS, so every session sets it to 1. Without it a second thread spun at full load and a fit took 270 s instead of 18 s.
