# Isothermal cards

## Method

A card is one flavour of the kit at one process corner, restated at the target temperature and re-fitted there, following *DC Cryogenic Modeling of Open-Source SkyWater 130 nm MOSFETs at 77 K Using BSIM4* (abstract and review notes). We apply the method at 25 C, -40 C and 125 C.

- The restatement sets TNOM to the target temperature and zeroes KT1, KT1L, KT2, UTE, UA1, UB1, UC1, AT, PRT, TVOFF, XTIS, TPB, TPBSW, TPBSWG, TCJ, TCJSW and TCJSWG, with their L, W and P terms. It also zeroes every other parameter of ngspice's BSIM4v5 table that acts only through the temperature equations (UD1, XTID, TVFBSDOFF, the XTS and TNJTS families and TKU0) where the kit's bin sets it. Nothing else of the bin changes apart from the fitted subset.
- The targets are ngspice sweeps of the kit's own model (`libs.tech/combined`) at the target temperature. The fit never sees a held-out curve or size (`flow::tests`), and the configuration reader refuses a bias curve that is both fitted and held out.
- The card file keeps the kit's wrapper subcircuit (`sky130_fd_pr__nfet_01v8` and so on) with the corner's global parameters folded in. It holds every bin that a cell size or listed fit size selects, and no other. ngspice 45 accepts a size up to 1 nm past a bin edge and takes the last bin defined that covers it, and the planner selects bins by the same rule.
- A parameter outside the subset is written with the shortest text that reads back as the kit's folded double, so that it equals the kit's value exactly. Some bins' ETA0 terms cancel to about 1e-15 at a corner of the bin (nshort_model.48 at 0.42/0.15 um), and the earlier 11-digit cards turned that sum into -9.41e-11, which ngspice reported as a negative ETA0 on every load. `tests/cards.rs` compares 8382 such values of the committed cards with the kit to 1e-15 relative.
- A deck that uses cards states `.temp` equal to their TNOM. The playback bench refuses any other temperature.

At 30 C, the TNOM of the kit's bins, the zeroed coefficients have nothing to act on, so a restated card must reproduce the kit before any fit. The test `restatement` runs the flow for nfet_01v8 and pfet_01v8_hvt at 30 C and requires every DC and junction curve of every bin to start below 0.001 %.

The kit has no 1.8 V high-threshold NMOS, so that row of the specification cannot be built. There is no card for it.

## Whole bins

A card declares whole kit bins, and a user may instantiate any size inside them. Each written bin is therefore fitted, judged and, where needed, narrowed over its whole range.

| Sizes | Where | Role |
| --- | --- | --- |
| Cell sizes | every size that the extracted dfrtp_1 and dfrbp_2 instantiate (`cells` in `ifcard.toml`) | fit |
| Listed sizes | the architecture's table sizes that no cell uses and that lie inside one bin | fit |
| Edge sizes | the four corners of the bin, 5 % of the span inside each edge and 2 nm at least | fit |
| Held-out sizes | the flavour's size at the shortest length, and one size inside every written bin in both W and L | held out, every curve |
| Probe grid | four by four sizes over the bin, 2 nm inside each edge | judged, every curve |

The planner (`plan.rs`) derives these for every written bin from the kit's ranges, before any simulation, and refuses a configuration that breaks the rules below.

- A bin fitted at one length or one width, or whose fit sizes do not reach both edges of each axis, is refused.
- A written bin without a held-out size strictly between its edge fit sizes in both W and L is refused.
- A held-out size may be neither a cell size nor a fit size.
- A fit size that no cell uses may not sit on an edge that two bins share, because ngspice would run it in the bin defined last. The message names the bin that ngspice selects. Cell sizes may sit there (dfrtp_1's W = 1.0 um devices run in the 0.55 to 1.0 um bins).
- The playback bench reads every size of its cell's extracted netlist and fails when one is not listed in `cells`.

Every fit, held-out and probe size is checked to run in the same bin in card and kit, from what ngspice reports for the instance. `showmod` cuts model names at 20 characters with the instance prefix (`x1:sky130_fd_pr__spec`), so the check takes the name as far as it is printed together with the bin's `lmin`, `lmax`, `wmin` and `wmax`. The flow checks the kit's targets, each fit deck and the probe of the finished cards, and the playback bench compares its kit and card decks.

### Narrowing

After the fit the flow plays every card of the corner back over each bin's probe grid. A bin whose worst relative RMS error over the grid exceeds 5 % is narrowed to the largest part of it, bounded by its own edges or by probe lines, on which every probe passes and which still covers every cell, listed and held-out size of the bin. The card then states the narrower `lmin`, `lmax`, `wmin` or `wmax`, so that ngspice refuses a size outside it (`could not find a valid modelname`, `tests/narrowed.rs`), and the bin is fitted and probed again on the narrowed range, with new edge sizes. The title comment of the card names the narrowed range and the worst error over the declared one, and the run prints the row `ifcard:bin:<corner>/<flavour>/<bin>` that `signoff/pending` must then hold with that error. `tests/cards.rs` fails while a narrowed bin of a committed card is not listed, or a listed one is not narrowed.

- A bin whose fit stopped on its evaluation cap is reported as such and never narrowed on that ground.
- A bin for which no part holds 5 % while keeping its named sizes is written whole, so that its spec row fails CI with the measured figure. Narrowing nfet_01v8's 0.55 to 1.0 um bin to wmin = 0.65 um is refused this way, because dfrtp_1's 0.64 um device would fall outside every bin.
- A bin still missing after three fits is written as it stands.

With the default subset no bin needs narrowing (results below). The rule was exercised on a run with no binning terms in the subset (`binned = []`, `ifcard run --corner tt_125C_1v80`), where nshort_model.40 was narrowed to L 0.15 to 0.1693 um (5.59 % over the declared range, 3.92 % after), nshort_model.48 to W 0.42 to 0.506 um and L 0.15 to 0.1693 um (7.20 %, then 4.75 %) and nlowvt_model.40 to L 0.15 to 0.1693 um (6.82 %, then 4.61 %), and the pfet bins, at 9 to 20 %, could not be narrowed without losing a named size and were written whole.

## Fit

The DC subset is fitted by Levenberg-Marquardt (MINPACK's method, `levenberg-marquardt` crate) on e = (I_card - I_kit) / max(|I_kit|, 1 nA x W/L) over every fit curve of every fit size of the bin, starting from the kit's values. The junction subset is then fitted on a second deck that holds only the junction instances.

- A bin gets at most 25 x (unknowns + 1) model evaluations for its DC fit and the same rule for its junction fit, so 475 for the 18 DC unknowns (450 where ETA0 cannot move) and 175 for the six junction ones. A fit stopped by its cap is reported as capped.
- VTH0, VOFF, K2, UA and UB move by steps of a fixed scale. U0, VSAT, NFACTOR, ETA0 and RDSW move as one factor on the value and those of its L, W and P terms that are not fitted on their own, which keeps their sign over the bin.
- The binning terms of the subset (`binned` in `ifcard.toml`) are fitted on their own. One step of such a term moves its parameter by one scale step at the middle of the bin.
- ngspice checks the model after each `altermod` and stops for good on an instance whose U0 or VSAT is not positive. A trial that makes either zero or negative at a corner of the bin, where the kit's value is positive, is refused without a simulation, and the altermod lines of a trial go in an order whose every intermediate state passes the same test. BSIM4's binning is bilinear in 1/Leff and 1/Weff, so the four corners decide it. The writer applies the same test to every finished card, and refuses one that fails with a message naming the bin, the parameter and the size.
- PBS, PBSWS and PBSWGS stay at 0.1 V or above, ngspice's floor for a given potential. nfet_01v8_lvt's PBSWS starts on that floor.
- Threshold and mobility (VTH0, U0) are fitted alone first, with at most 40 evaluations. From the kit's values the full subset otherwise creeps, because its first trust regions are small against start errors of 30 to 900 %.
- A parameter whose Jacobian column is below 1e-3 of the largest at the start of the full fit is left at its start value. ETA0 is zero in the special_nfet_01v8 bins, so a factor cannot move it, and it is left out there too.
- The junction subset (CJS, CJSWS, CJSWGS, PBS, PBSWS, PBSWGS) is fitted to BSIM4's own drain junction capacitance (`capbd`) over 0 to 1.8 V of reverse bias, on three geometries of each fit size: gate edge only (AD = 0, PD = W), area (AD = 4 um2) and sidewall (PD = W + 20 um). The sweep checks that both drains are reverse-biased from 0 to 1.8 V and fails otherwise. The fitted terms lie within 0.0024 % of their closed forms at the new TNOM (PB - TPB x dT, CJ x (1 + TCJ x dT)), checked on every committed card by `tests/cards.rs`.

### Subset

The DC candidates of the architecture are kept whole: VTH0, K2, VOFF, NFACTOR, U0, UA, UB, VSAT, ETA0 and RDSW. Every bin gets the same subset, apart from what cannot act there: the screening leaves PBSWS at the kit's value in every NMOS bin (MJSWS is about 1e-3, so PBSWS has no effect on `capbd`) and ETA0 in both pfet_01v8_lvt bins, and ETA0 is zero in the special_nfet_01v8 bins, so its factor cannot move. A run prints what it left out in each bin's stop reason. K2 is fitted only together with the Id-Vg curve at Vbs = -0.9 V (PMOS +0.9 V), and the configuration reader refuses K2 without a body-biased fit curve.

The binning terms LVTH0, WVTH0, PVTH0, LU0, LUA, LUB, LVSAT and WVSAT join the subset. Each takes up a binned temperature coefficient of the kit that the restatement zeroes: the three VTH0 terms absorb LKT1, WKT1 and PKT1, LU0 absorbs LUTE, LUA and LUB absorb LUA1 and LUB1, and LVSAT and WVSAT absorb LAT and WAT. At tt_125C_1v80, LAT/Leff alone moves VSAT by about 10 % across the L range of nshort_model.40. LK2, which would absorb LKT2, was tried and left out, because the cards meet every figure without it.

The tables give the RMS change of e for one unit of each fitted variable (a step of its scale, or a factor of e) at the start of the full fit, printed by every run (`make cards`), and, for the choice of terms, the figures of runs that leave one group out of the nine terms LVTH0 to WVSAT with LK2 (`ifcard --config FILE run --corner C` with that group removed from `binned`, and `ifcard playback` on the cards it wrote).

| Corner | Bin | VTH0 | K2 | VOFF | NFACTOR | U0 | UA | UB | VSAT | ETA0 | RDSW |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_125C_1v80 | nfet_01v8 0.55 to 1.0 um | 84.1 | 31.1 | 68.8 | 18.9 | 102.9 | 28.8 | 51.8 | 17.6 | 4.95 | 2.26 |
| tt_125C_1v80 | pfet_01v8_hvt 0.42 to 0.55 um | 60.4 | 22.9 | 23.3 | 15.9 | 123.8 | 335.4 | 146.4 | 168.4 | 6.36 | 4.76 |
| tt_125C_1v80 | special_nfet_01v8 0.39 to 0.42 um | 87.2 | 32.1 | 65.5 | 14.1 | 1047.9 | 50.9 | 111.4 | 70.2 | fixed | 2.40 |
| tt_n40C_1v80 | pfet_01v8 0.55 to 1.0 um | 83.4 | 21.7 | 0.28 | 52.4 | 231.3 | 69.2 | 54.8 | 116.6 | 88.2 | 4.61 |
| tt_n40C_1v80 | pfet_01v8_lvt 0.55 to 1.0 um | 63.0 | 23.6 | 24.8 | 13.7 | 44.8 | 273.7 | 102.9 | 21.0 | 0.00 | 4.52 |

| Corner | Bin | LVTH0 | WVTH0 | PVTH0 | LU0 | LUA | LUB | LVSAT | WVSAT |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_125C_1v80 | nfet_01v8 0.55 to 1.0 um | 89.7 | 92.0 | 98.0 | 125.0 | 47.8 | 37.2 | 20.1 | 20.1 |
| tt_125C_1v80 | pfet_01v8_hvt 0.42 to 0.55 um | 61.2 | 65.2 | 66.2 | 278.2 | 340.5 | 148.5 | 6.14 | 6.05 |
| tt_125C_1v80 | special_nfet_01v8 0.39 to 0.42 um | 90.5 | 86.8 | 90.0 | 120.0 | 44.0 | 40.6 | 20.7 | 19.6 |
| tt_n40C_1v80 | pfet_01v8 0.55 to 1.0 um | 86.6 | 93.3 | 96.8 | 130.3 | 276.1 | 131.7 | 9.00 | 8.35 |
| tt_n40C_1v80 | pfet_01v8_lvt 0.55 to 1.0 um | 66.8 | 71.4 | 76.0 | 123.2 | 274.8 | 129.1 | 9.17 | 10.1 |

Values in %, from `make cards` on the commit that adds this note.

| Left out | Worst over the bins, 125 C | Worst over the bins, -40 C | cell_devices_ion, 125 C | cell_devices_ion, -40 C |
| --- | --- | --- | --- | --- |
| LK2 (the default subset) | 3.43 % | 3.73 % | 0.71 % | 0.93 % |
| LVTH0, WVTH0, PVTH0 | 17.7 % | 18.3 % | not measured | not measured |
| PVTH0 | 9.69 % | 7.73 % | 1.58 % | 1.93 % |
| LU0 | 3.79 % | 9.40 % | 1.39 % | 2.00 % |
| LUA, LUB | 3.24 % | 3.27 % | 1.11 % | 1.42 % |
| LVSAT, WVSAT | 3.43 % | 2.66 % | 1.45 % | 1.02 % |
| all but LVTH0, WVTH0, PVTH0, LU0 | 3.24 % | 3.42 % | above 1 % | 1.83 % |
| every binning term | 20.3 % | not run | not measured | not measured |

The bins alone would allow the four terms of the second last row, but the flop's devices then miss the 1 % on-current target (`cell_devices_ion`, a stretch row that keeps card-induced delay within its 2 % share). LUA and LUB, and LVSAT and WVSAT, are what hold it.

## Validity

A card is isothermal only in its fitted parameters. BSIM4 still applies kT/q, the band gap and n_i at `.temp`, while the card has none of the kit's temperature coefficients, so it holds only at its TNOM. A second simulation (`ngspice -b` of the committed tt_125C_1v80 cards and of the kit at `.temp 145`, the four held-out and fit Id-Vg curves at 0.84/0.15 um) put the 125 C card 7.3 to 9.5 % off for nfet_01v8 and 18.4 to 20.8 % off for pfet_01v8 at 145 C, and 9.8 to 13.6 % and 32.6 to 37.3 % on the points below 100 nA, against 0.4 to 2.6 % at 125 C. Each card's title comment names its temperature and says so.

## Results

Figures from `signoff run signoff/sky130_hd.toml --only spec` and `make cards`, both on the commit that adds this note. The held-out figure is the locked spec row (limit 5 %): the held-out bias curves at every fit size and every curve at every held-out size. The figure over the bins is the project's row on the four by four probe grids (limit 5 %), the junction figure compares `capbd` at the held-out geometries (limit 5 %), and the slope is the least-squares slope of e against Vds over the held-out Id-Vd points (stretch limit 1 %/V). The 77 K paper reports about 20 % at 77 K, quoted for comparison only.

| Flavour | Corner | Held out (%) | Over its bins (%) | Junction (%) | Slope (%/V) | Kit start (%) |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | tt_025C_1v80 | 0.064 | 0.072 | 0.000 | 0.034 | 2.4 |
| nfet_01v8 | tt_n40C_1v80 | 0.914 | 1.105 | 0.000 | 0.478 | 62.4 |
| nfet_01v8 | tt_125C_1v80 | 1.217 | 1.541 | 0.000 | -0.618 | 26.9 |
| nfet_01v8_lvt | tt_025C_1v80 | 0.089 | 0.142 | 0.000 | 0.005 | 3.1 |
| nfet_01v8_lvt | tt_n40C_1v80 | 1.396 | 2.227 | 0.000 | 0.068 | 97.0 |
| nfet_01v8_lvt | tt_125C_1v80 | 1.493 | 2.334 | 0.000 | -0.077 | 31.7 |
| pfet_01v8 | tt_025C_1v80 | 0.154 | 0.156 | 0.000 | -0.008 | 9.2 |
| pfet_01v8 | tt_n40C_1v80 | 2.417 | 2.443 | 0.000 | -0.148 | 730.7 |
| pfet_01v8 | tt_125C_1v80 | 2.813 | 2.842 | 0.000 | 0.174 | 56.7 |
| pfet_01v8_lvt | tt_025C_1v80 | 0.118 | 0.209 | 0.000 | -0.006 | 5.6 |
| pfet_01v8_lvt | tt_n40C_1v80 | 1.821 | 3.347 | 0.000 | -0.080 | 318.7 |
| pfet_01v8_lvt | tt_125C_1v80 | 1.706 | 3.015 | 0.001 | 0.107 | 35.9 |
| pfet_01v8_hvt | tt_025C_1v80 | 0.143 | 0.156 | 0.000 | -0.011 | 9.9 |
| pfet_01v8_hvt | tt_n40C_1v80 | 3.625 | 3.729 | 0.000 | -0.165 | 387.0 |
| pfet_01v8_hvt | tt_125C_1v80 | 3.033 | 3.434 | 0.000 | 0.268 | 58.2 |
| special_nfet_01v8 | tt_025C_1v80 | 0.061 | 0.065 | 0.000 | 0.039 | 2.1 |
| special_nfet_01v8 | tt_n40C_1v80 | 0.755 | 0.800 | 0.000 | 0.560 | 53.2 |
| special_nfet_01v8 | tt_125C_1v80 | 1.412 | 1.513 | 0.000 | -0.708 | 25.7 |

The kit start column is the worst bin's rRMS of the restated card before the fit, over its fit curves, which shows how much the moved TNOM alone changes the card. The junction fits end below 0.001 % at every corner, because a restated junction is exactly a junction with other CJ and PB values. A 10 % raise of nfet_01v8's CJS in a copy of the tt_025C_1v80 cards reads 9.819 % in the junction figure, equal to its closed form (`tests/junction.rs`).

Every written bin, with the worst error over its probe grid, the worst held-out curve of the bin and the DC evaluations against the cap, from `make cards`. No bin is narrowed.

| Corner | Flavour | Bin | W (um) | L (um) | Over its range | Held out | DC evaluations |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | nfet_01v8 | nshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.07 % | 0.06 % | 71/475 |
| tt_025C_1v80 | nfet_01v8 | nshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.07 % | 0.06 % | 128/475 |
| tt_025C_1v80 | nfet_01v8_lvt | nlowvt_model.40 | 0.42 to 1 | 0.15 to 0.18 | 0.14 % | 0.09 % | 90/475 |
| tt_025C_1v80 | pfet_01v8 | pshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.16 % | 0.15 % | 115/475 |
| tt_025C_1v80 | pfet_01v8 | pshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.10 % | 0.10 % | 134/475 |
| tt_025C_1v80 | pfet_01v8_hvt | phighvt_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.12 % | 0.10 % | 253/475 |
| tt_025C_1v80 | pfet_01v8_hvt | phighvt_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.16 % | 0.14 % | 369/475 |
| tt_025C_1v80 | pfet_01v8_lvt | plowvt_model.35 | 0.55 to 1 | 0.35 to 0.5 | 0.21 % | 0.12 % | 93/475 |
| tt_025C_1v80 | pfet_01v8_lvt | plowvt_model.42 | 0.42 to 0.55 | 0.35 to 0.5 | 0.08 % | 0.07 % | 93/475 |
| tt_025C_1v80 | special_nfet_01v8 | model.0 | 0.39 to 0.42 | 0.15 to 0.18 | 0.06 % | 0.06 % | 86/450 |
| tt_025C_1v80 | special_nfet_01v8 | model.1 | 0.36 to 0.39 | 0.15 to 0.18 | 0.07 % | 0.06 % | 86/450 |
| tt_n40C_1v80 | nfet_01v8 | nshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 1.10 % | 0.91 % | 366/475 |
| tt_n40C_1v80 | nfet_01v8 | nshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.90 % | 0.86 % | 134/475 |
| tt_n40C_1v80 | nfet_01v8_lvt | nlowvt_model.40 | 0.42 to 1 | 0.15 to 0.18 | 2.23 % | 1.40 % | 292/475 |
| tt_n40C_1v80 | pfet_01v8 | pshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 2.44 % | 2.42 % | 475/475 (capped) |
| tt_n40C_1v80 | pfet_01v8 | pshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 1.40 % | 1.35 % | 472/475 (capped) |
| tt_n40C_1v80 | pfet_01v8_hvt | phighvt_model.40 | 0.55 to 1 | 0.15 to 0.18 | 2.25 % | 2.23 % | 459/475 (capped) |
| tt_n40C_1v80 | pfet_01v8_hvt | phighvt_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 3.73 % | 3.62 % | 462/475 (capped) |
| tt_n40C_1v80 | pfet_01v8_lvt | plowvt_model.35 | 0.55 to 1 | 0.35 to 0.5 | 3.35 % | 1.82 % | 145/475 |
| tt_n40C_1v80 | pfet_01v8_lvt | plowvt_model.42 | 0.42 to 0.55 | 0.35 to 0.5 | 1.29 % | 1.10 % | 161/475 |
| tt_n40C_1v80 | special_nfet_01v8 | model.0 | 0.39 to 0.42 | 0.15 to 0.18 | 0.78 % | 0.76 % | 434/450 (capped) |
| tt_n40C_1v80 | special_nfet_01v8 | model.1 | 0.36 to 0.39 | 0.15 to 0.18 | 0.80 % | 0.75 % | 91/450 |
| tt_125C_1v80 | nfet_01v8 | nshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 1.54 % | 1.22 % | 401/475 |
| tt_125C_1v80 | nfet_01v8 | nshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 1.46 % | 1.04 % | 118/475 |
| tt_125C_1v80 | nfet_01v8_lvt | nlowvt_model.40 | 0.42 to 1 | 0.15 to 0.18 | 2.33 % | 1.49 % | 371/475 |
| tt_125C_1v80 | pfet_01v8 | pshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 2.84 % | 2.81 % | 241/475 |
| tt_125C_1v80 | pfet_01v8 | pshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 1.89 % | 1.74 % | 352/475 |
| tt_125C_1v80 | pfet_01v8_hvt | phighvt_model.40 | 0.55 to 1 | 0.15 to 0.18 | 2.69 % | 1.80 % | 406/475 |
| tt_125C_1v80 | pfet_01v8_hvt | phighvt_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 3.43 % | 3.03 % | 220/475 |
| tt_125C_1v80 | pfet_01v8_lvt | plowvt_model.35 | 0.55 to 1 | 0.35 to 0.5 | 3.02 % | 1.71 % | 152/475 |
| tt_125C_1v80 | pfet_01v8_lvt | plowvt_model.42 | 0.42 to 0.55 | 0.35 to 0.5 | 1.45 % | 1.35 % | 464/475 (capped) |
| tt_125C_1v80 | special_nfet_01v8 | model.0 | 0.39 to 0.42 | 0.15 to 0.18 | 1.44 % | 1.32 % | 169/450 |
| tt_125C_1v80 | special_nfet_01v8 | model.1 | 0.36 to 0.39 | 0.15 to 0.18 | 1.51 % | 1.41 % | 143/450 |

A capped fit still holds its bin. The cap counts finite-difference Jacobians, so the fits of the PMOS bins at -40 C, which start 300 to 730 % off, spend it.

Over the device sizes that the extracted dfrtp_1 instantiates, the worst rRMS over all curves (`cell_devices_rrms_pct`, limit 5 %) and the worst on-current error at Vgs = Vds = 1.8 V (`cell_devices_ion_pct`, stretch limit 1 %) are:

| Corner | cell_devices_rrms_pct | cell_devices_ion_pct | Worst on-current device |
| --- | --- | --- | --- |
| tt_025C_1v80 | 0.108 | 0.129 | pfet_01v8_hvt 0.42/0.15 |
| tt_n40C_1v80 | 1.655 | 0.929 | pfet_01v8_hvt 0.42/0.15 |
| tt_125C_1v80 | 1.637 | 0.710 | pfet_01v8_hvt 0.64/0.15 |

The 0.929 % at -40 C meets the 1 % row but not the 0.6 % that a second review of the plan derives for removal (see `design_review.rst`). That case stays on `signoff/pending` until the constraint bench measures removal's sensitivity to device current.

## Budget

| Item | Figure | Run |
| --- | --- | --- |
| Cards of all three corners | 1 min 34 s wall on 8 workers, 7 min 48 s of CPU | `make cards JOBS=8` |
| Sample flow of all three corners | 1 min 25 s wall on 8 workers | `make sample JOBS=8` |
| Cards of one corner | 36 s wall and 79 s of CPU at tt_025C_1v80, 53 s and 161 s at tt_n40C_1v80, 49 s and 144 s at tt_125C_1v80, on 6 workers | `ifcard run --corner C --jobs 6` on six cores |
| Fit of one bin | 71 to 475 DC and 27 to 37 junction evaluations, against caps of 475 (450) and 175 | `make cards` |
| Playback of three corners | 12 s | `signoff run signoff/sky130_hd.toml --only spec` |
| `signoff run`, whole, with both faults | 2 min 5 s wall on 8 cores | `signoff run signoff/sky130_hd.toml` |
| `.ci/run` on a clean clone, empty HOME, pinned to two cores | 12 min 4 s and 12 min 43 s in two runs, of which the crate's first build is about 2 min and signoff's fault check 4 min 34 s to 5 min 16 s | `taskset -c 0,1 bash .ci/run` |

The fits cost twice the CPU of the first cards (58 s a corner then, 2 to 3 min now) because each bin now has five to eight fit sizes and up to 18 unknowns.

The `destroy` of the plot just read costs 0.1 ms, while `destroy all` after every sweep took 96 ms a sweep once a few hundred plots had been made, so a worker destroys only the current plot. ngspice sizes its OpenMP team from its own variable `num_threads`, not from OMP_NUM_THREADS, so every session sets it to 1. Without it a second thread spun at full load and a fit took 270 s instead of 18 s.
