# Isothermal cards

## Method

A card is one flavour of the kit at one process corner, restated at the target temperature and re-fitted there, following *DC Cryogenic Modeling of Open-Source SkyWater 130 nm MOSFETs at 77 K Using BSIM4* (abstract and review notes). We apply the method at 25 C, -40 C and 125 C.

- The restatement sets TNOM to the target temperature and zeroes KT1, KT1L, KT2, UTE, UA1, UB1, UC1, AT, PRT, TVOFF, XTIS, TPB, TPBSW, TPBSWG, TCJ, TCJSW and TCJSWG, with their L, W and P terms. It also zeroes every other parameter of ngspice's BSIM4v5 table that acts only through the temperature equations (UD1, XTID, TVFBSDOFF, the XTS and TNJTS families and TKU0) where the kit's bin sets it.
- It then writes into each bin what BSIM4's temperature routine makes of the kit's bin at the target temperature, in the parameters that carry it (next section), so that the restated card already behaves as the kit does there.
- The fit starts from the restated card. The targets are ngspice sweeps of the kit's own model (`libs.tech/combined`) at the target temperature. The fit never sees a held-out curve or size (`cards::flow::tests`), and the configuration reader refuses a bias curve that is both fitted and held out.
- The card file keeps the kit's wrapper subcircuit (`sky130_fd_pr__nfet_01v8` and so on) with the corner's global parameters folded in. It holds every bin that a cell size or listed fit size selects, and no other. Without `ngbehavior` hs or hsa, ngspice 45 accepts a size up to 1 nm past a bin edge and takes the last bin defined that covers it, and the planner selects bins by the same rule. Under hsa, which the kit's spinit sets, the cards refuse the flops' W = 1.0 um devices, so decks that use the cards run without hs or hsa.
- A parameter that neither the restatement nor the fit moves is written with the shortest text that reads back as the kit's folded double, so that it equals the kit's value exactly. Some bins' ETA0 terms cancel to about 1e-15 at a corner of the bin (nshort_model.48 at 0.42/0.15 um), and the earlier 11-digit cards turned that sum into -9.41e-11, which ngspice reported as a negative ETA0 on every load. `tests/cards.rs` compares 8355 values of the committed cards with the kit's value or its restated value to 1e-15 relative, 306 of them restated.
- A deck that uses cards states `.temp` equal to their TNOM. The playback bench refuses any other temperature.

At 30 C, the TNOM of the kit's bins, the restatement changes nothing, so a restated card must reproduce the kit before any fit. The test `restatement` runs the flow for nfet_01v8 and pfet_01v8_hvt at 30 C and requires every DC and junction curve of every bin to start below 0.001 %. At -40 C and 125 C the same test requires the restated card to start within 1 % of the kit on every fit curve of every bin, which a wrong sign or law in any family of the restatement would break by tens of percent.

The kit has no 1.8 V high-threshold NMOS, so that row of the specification cannot be built. There is no card for it.

## Restatement

BSIM4v5 (ngspice's code for version 4.5, which every 1.8 V kit bin states) derives a few quantities once from Vtm0 = kT/q and the intrinsic density n_i at TNOM and uses them unchanged at the simulation temperature. Moving TNOM from the kit's 30 C to the target moves them, and with them body effect, threshold roll-off and DIBL. Every other temperature effect of tempMod 0 is a coefficient times (T/TNOM - 1), which the zeroed coefficients remove. We read ngspice's b4v5temp.c and b4v5ld.c for the list below. Every 1.8 V kit bin has tempMod 0, capMod 2, rdsMod 0, igcMod 0 and igbMod 0, K1 and K2 given, NGATE 1e23 cm^-3, and no L, W or P term of NDEP, NSD or PHIN.

| Quantity at TNOM | Used in | Carried by | Exact |
| --- | --- | --- | --- |
| PHI = Vtm0 ln(NDEP/n_i) + PHIN + 0.4, and through it sqrt(PHI), XDEP0, CDEP0, theta0vb0, vbsc | drain current and charge | PHIN, raised by PHI(30 C) - PHI(T) | yes |
| VBI = Vtm0 ln(NSD NDEP/n_i^2), used as VBI - PHI in the DVT0 and DVT0W roll-off | drain current | NSD, the value that gives VBI(30 C) at T | yes |
| VFBSD = Vtm0 ln(NGATE/NSD) | Rs(V) with rdsMod 1, Igs and Igd with igcMod | none needed | no kit bin reads it |
| LDEB, charge centroid of capMod 2 | charge only | none without moving the drain current | no, see Validity |
| Junction saturation factor exp((Eg0/Vtm0 - Eg/Vtm + XTIS ln(T/TNOM))/NJS) | junction current | JSS, JSWS, JSWGS (and the drain terms where given) times the factor | yes |

| Coefficient at T | Carried by | Exact |
| --- | --- | --- |
| KT1, KT1L (threshold, with the device type) | VTH0, LVTH0, WVTH0, PVTH0 | yes, term by term |
| KT2 (threshold slope in Vbseff) | K2 and its terms | in Vth, not in Abulk and vbsc, where K2 also acts |
| UA1, UB1, UC1, UD1 | UA, UB, UC, UD and their terms | yes |
| AT | VSAT and its terms | yes |
| PRT | RDSW and its terms | yes (PRT is zero in every kit bin) |
| UTE | U0 and its terms, through the four corners of the bin | at the corners only, because U0 (T/TNOM)^UTE is not bilinear in 1/Leff and 1/Weff where UTE is binned |
| TVOFF | VOFF | yes where TVOFF is not binned; zero in every 1.8 V bin |
| TCJ, TPB and their sidewall terms | CJS, PBS and the sidewall terms | left to the junction fit, whose values lie within 0.0024 % of the closed forms |

At 125 C PHI moves by -0.0715 V and VBI by -0.0907 V, and at -40 C by +0.0485 and +0.0585 V, so PHIN becomes +0.0715 and -0.0485 V, and NSD 1.4066e21 and 5.440e18 cm^-3, 14 times and a nineteenth of the kit's 1e20. The unit tests of `bsim4` hold these shifts to 1e-4 V and the restored PHI and VBI to 1e-12 V, and `tests/cards.rs` holds every committed PHIN and NSD to its closed form. ngspice reads an NSD above 1e23 as m^-3, so no trial of the fit may go there.

UTE varies strongly across some bins (phighvt_model.48 has UTE 10.79 with L, W and P terms of -13 to +15 at the bin's middle), and the corner match of U0 is what the restated card misses most. Played back without a fit, the restated cards lie 1.12 % (-40 C) and 1.44 % (125 C) from the kit at the worst held-out curve, and 0.665 % and 0.871 % at the worst switching point of the cells' sizes. The fit takes up the rest.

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
- A fit size that no cell uses may not sit on an edge that two bins share, because ngspice would run it in the bin defined last. The message names the bin that ngspice selects. Cell sizes may sit there (the W = 1.0 um devices of both flops run in the 0.55 to 1.0 um bins without hs or hsa).
- The playback bench reads every size of its cell's extracted netlist and fails when one is not listed in `cells`.

Every fit, held-out and probe size is checked to run in the same bin in card and kit, from what ngspice reports for the instance. `showmod` cuts model names at 20 characters with the instance prefix (`x1:sky130_fd_pr__spec`), so the check takes the name as far as it is printed together with the bin's `lmin`, `lmax`, `wmin` and `wmax`. The flow checks the kit's targets, each fit deck and the probe of the finished cards, and the playback bench compares its kit and card decks.

### Narrowing

After the fit the flow plays every card of the corner back over each bin's probe grid. A bin whose worst relative RMS error over the grid exceeds 5 % is narrowed to the largest part of it, bounded by its own edges or by probe lines, on which every probe passes and which still covers every cell, listed and held-out size of the bin. The card then states the narrower `lmin`, `lmax`, `wmin` or `wmax`, so that ngspice refuses a size outside it (`could not find a valid modelname`, `tests/narrowed.rs`), and the bin is fitted and probed again on the narrowed range, with new edge sizes. The title comment of the card names the narrowed range and the worst error over the declared one, and the run prints the row `ifcard:bin:<corner>/<flavour>/<bin>` that `signoff/pending` must then hold with that error. `tests/cards.rs` fails while a narrowed bin of a committed card is not listed, or a listed one is not narrowed.

- A bin whose fit stopped on its evaluation cap is reported as such and never narrowed on that ground.
- A bin for which no part holds 5 % while keeping its named sizes is written whole, so that its spec row fails CI with the measured figure. Narrowing nfet_01v8's 0.55 to 1.0 um bin to wmin = 0.65 um is refused this way, because dfrtp_1's 0.64 um device would fall outside every bin.
- A bin still missing after three fits is written as it stands.

With the default subset no bin needs narrowing (results below), and with the restatement of today no subset tried so far does either. The rule was exercised before the restatement carried the temperature coefficients, on a run with no binning terms in the subset (`binned = []`, `ifcard run --corner tt_125C_1v80`), where nshort_model.40 was narrowed to L 0.15 to 0.1693 um (5.59 % over the declared range, 3.92 % after), nshort_model.48 to W 0.42 to 0.506 um and L 0.15 to 0.1693 um (7.20 %, then 4.75 %) and nlowvt_model.40 to L 0.15 to 0.1693 um (6.82 %, then 4.61 %), and the pfet bins, at 9 to 20 %, could not be narrowed without losing a named size and were written whole. `tests/narrowed.rs` keeps the rule covered on a narrowed card.

## Fit

The DC subset is fitted by Levenberg-Marquardt (MINPACK's method, `levenberg-marquardt` crate) on e = (I_card - I_kit) / max(|I_kit|, 1 nA x W/L) over every fit curve of every fit size of the bin, starting from the restated card. The junction subset is then fitted on a second deck that holds only the junction instances.

- A bin gets at most 25 x (unknowns + 1) model evaluations for its DC fit and the same rule for its junction fit, so 475 for the 18 DC unknowns (450 where ETA0 cannot move) and 175 for the six junction ones. A fit stopped by its cap is reported as capped.
- VTH0, VOFF, K2, UA and UB move by steps of a fixed scale. U0, VSAT, NFACTOR, ETA0 and RDSW move as one factor on the value and those of its L, W and P terms that are not fitted on their own, which keeps their sign over the bin.
- The binning terms of the subset (`binned` in `ifcard.toml`) are fitted on their own. One step of such a term moves its parameter by one scale step at the middle of the bin.
- ngspice checks the model after each `altermod` and stops for good on an instance whose U0 or VSAT is not positive. A trial that makes either zero or negative at a corner of the bin, where the kit's value is positive, is refused without a simulation, and the altermod lines of a trial go in an order whose every intermediate state passes the same test. BSIM4's binning is bilinear in 1/Leff and 1/Weff, so the four corners decide it. The writer applies the same test to every finished card, and refuses one that fails with a message naming the bin, the parameter and the size.
- PBS, PBSWS and PBSWGS stay at 0.1 V or above, ngspice's floor for a given potential. nfet_01v8_lvt's PBSWS starts on that floor.
- Threshold and mobility (VTH0, U0) are fitted alone first, with at most 40 evaluations. From a start 30 to 900 % off (the kit's values before the restatement carried the coefficients) the full subset otherwise crept, because its first trust regions are small against such errors. From the restated card, which starts within 0.94 %, the stage costs a few evaluations.
- The fit may also carry PHIN and NSD (`phin` and `nsd` in `fit.dc`). NSD then moves as a factor and is refused above 1e23 cm^-3, and PHIN by steps of 0.1 V. The default subset leaves both at their closed forms (below).
- A parameter whose Jacobian column is below 1e-3 of the largest at the start of the full fit is left at its start value. ETA0 is zero in the special_nfet_01v8 bins, so a factor cannot move it, and it is left out there too.
- The junction subset (CJS, CJSWS, CJSWGS, PBS, PBSWS, PBSWGS) is fitted to BSIM4's own drain junction capacitance (`capbd`) over 0 to 1.8 V of reverse bias, on three geometries of each fit size: gate edge only (AD = 0, PD = W), area (AD = 4 um2) and sidewall (PD = W + 20 um). The sweep checks that both drains are reverse-biased from 0 to 1.8 V and fails otherwise. The fitted terms lie within 0.0024 % of their closed forms at the new TNOM (PB - TPB x dT, CJ x (1 + TCJ x dT)), checked on every committed card by `tests/cards.rs`.

### Subset

The DC subset is VTH0, K2, VOFF, NFACTOR, U0, UA, UB, VSAT, ETA0 and RDSW, with the binning terms LVTH0, WVTH0, PVTH0, LU0, LUA, LUB, LVSAT and WVSAT, in every bin, apart from what cannot act there: the screening leaves PBSWS at the kit's value in every NMOS bin (MJSWS is about 1e-3, so PBSWS has no effect on `capbd`) and ETA0 in both pfet_01v8_lvt bins, and ETA0 is zero in the special_nfet_01v8 bins, so its factor cannot move. A run prints what it left out in each bin's stop reason. K2 is fitted only together with the Id-Vg curve at Vbs = -0.9 V (PMOS +0.9 V), and the configuration reader refuses K2 without a body-biased fit curve.

The restatement carries the temperature coefficients, PHI and VBI, so the subset no longer has to absorb them. What it takes up is the part of U0's temperature law that the binning cannot express, and the effect of KT2 on Abulk. We measured each candidate that BSIM4's temperature routine names (PHIN, NSD, UC with LUC, LK2) and the binning terms as a group, by the figures of runs that change one of them (`ifcard --config FILE run --corner tt_n40C_1v80 --corner tt_125C_1v80` with the list changed in `fit.dc` or `fit.binned`, and the playback bench on the cards that it wrote). The columns give -40 C / 125 C, the worst held-out figure over the six flavours, the worst over the bins' probe grids, and the worst switching point and on-current error over the cells' device sizes.

| Subset | Held out (%) | Over the bins (%) | Switching (%) | On-current (%) |
| --- | --- | --- | --- | --- |
| Restated, no fit | 1.12 / 1.44 | 1.25 / 1.57 | 0.665 / 0.871 | 0.353 / 0.370 |
| The subset above | 0.39 / 0.38 | 0.48 / 0.52 | 0.178 / 0.250 | 0.094 / 0.056 |
| and PHIN and NSD | 0.95 / 1.04 | 0.97 / 1.07 | 0.149 / 0.227 | 0.074 / 0.040 |
| and PHIN | 0.39 / 0.48 | 0.47 / 0.51 | 0.169 / 0.259 | 0.087 / 0.059 |
| and NSD | 0.39 / 0.44 | 0.48 / 0.49 | 0.173 / 0.259 | 0.089 / 0.059 |
| and UC with LUC | 0.36 / 0.39 | 0.44 / 0.40 | 0.168 / 0.223 | 0.037 / 0.044 |
| and LK2 | 0.39 / 0.39 | 0.47 / 0.52 | 0.177 / 0.250 | 0.104 / 0.055 |
| without LUA, LUB, LVSAT, WVSAT | 0.40 / 0.47 | 0.55 / 0.54 | 0.246 / 0.225 | 0.073 / 0.059 |
| without any binning term | 0.42 / 0.50 | 0.56 / 0.67 | 0.174 / 0.226 | 0.048 / 0.060 |

- **PHIN and NSD** restore PHI and VBI exactly, so they take their closed forms and are not fitted. Fitted as well, they move the cells' sizes by 0.02 to 0.03 % at most and let pfet_01v8_lvt use them as free knobs: its NSD ran to the end of its reach (7.7e22 cm^-3, 55 times the closed form at 125 C), and its held-out figure went from 0.38 to 1.04 %. Fitted, nfet_01v8's PHIN stayed within 3 to 5 % of the closed shift and its NSD within 8 to 13 %, while pfet_01v8_hvt's moved by up to 64 % and a factor of 4.4 (`tests/cards.rs` printed both at cc16df7, whose cards fitted them).
- **UC and LUC** gain 0.04 to 0.12 % over the bins and 0.01 to 0.03 % at the switching points. UC1 is carried by the restatement, so the fit would use UC only as one more knob for U0's law, and it is left out to keep the subset small.
- **LK2** changes no figure by more than 0.01 %.
- **The binning terms** hold the figure over the bins 0.08 to 0.15 % lower than without them. They no longer absorb the binned temperature coefficients, which the restatement now carries, but the part of U0's law that varies across the bin. LUA, LUB, LVSAT and WVSAT alone are worth 0.07 % at the -40 C switching points.

The cells' device sizes reached the former 0.3 % switching target with the subset as it is fitted today (0.2499 % at worst at tt_125C_1v80 in the `signoff run` of `.ci/run` at 0330a36, which misses the 0.2 % that the target is now), with no weight on their sizes in the fit, so no weighting was tried. A pfet_01v8_hvt bin starts at most 0.45 % off after the restatement, against 387 % before it carried the coefficients, and the evaluations that the first cards spent closing that gap now go to the part that the restatement cannot carry.

The table gives the RMS change of e for one unit of each fitted variable (a step of its scale, or a factor of e) at the start of the full fit, printed by every run (`make cards` at 0ee4bfb).

| Corner | Bin | VTH0 | K2 | VOFF | NFACTOR | U0 | UA | UB | VSAT | ETA0 | RDSW |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_125C_1v80 | nfet_01v8 0.55 to 1.0 um | 85.1 | 30.6 | 69.0 | 17.8 | 94.5 | 41.9 | 62.3 | 2.36 | 5.91 | 2.23 |
| tt_125C_1v80 | pfet_01v8_hvt 0.42 to 0.55 um | 63.0 | 22.6 | 23.8 | 15.8 | 367.4 | 265.2 | 145.3 | 231.6 | 7.67 | 4.60 |
| tt_125C_1v80 | special_nfet_01v8 0.39 to 0.42 um | 88.2 | 31.3 | 65.9 | 13.3 | 738.3 | 48.4 | 107.7 | 81.2 | fixed | 2.34 |
| tt_n40C_1v80 | pfet_01v8 0.55 to 1.0 um | 82.3 | 27.2 | 0.29 | 53.2 | 269.1 | 60.2 | 86.5 | 111.7 | 73.5 | 4.76 |
| tt_n40C_1v80 | pfet_01v8_lvt 0.55 to 1.0 um | 62.0 | 27.4 | 25.1 | 14.4 | 45.4 | 395.5 | 167.0 | 13.1 | 0.00 | 4.92 |

| Corner | Bin | LVTH0 | WVTH0 | PVTH0 | LU0 | LUA | LUB | LVSAT | WVSAT |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_125C_1v80 | nfet_01v8 0.55 to 1.0 um | 90.2 | 93.9 | 99.5 | 80.4 | 44.6 | 38.1 | 21.5 | 21.8 |
| tt_125C_1v80 | pfet_01v8_hvt 0.42 to 0.55 um | 64.4 | 66.5 | 68.2 | 228.8 | 270.0 | 119.8 | 8.54 | 8.09 |
| tt_125C_1v80 | special_nfet_01v8 0.39 to 0.42 um | 91.2 | 87.6 | 90.5 | 79.6 | 41.7 | 41.5 | 22.1 | 20.9 |
| tt_n40C_1v80 | pfet_01v8 0.55 to 1.0 um | 84.4 | 93.2 | 95.7 | 151.9 | 323.3 | 148.9 | 8.30 | 7.56 |
| tt_n40C_1v80 | pfet_01v8_lvt 0.55 to 1.0 um | 65.9 | 70.4 | 75.1 | 149.0 | 367.5 | 171.1 | 9.72 | 10.0 |

## Validity

A card is isothermal only in its fitted parameters. BSIM4 still applies kT/q, the band gap and n_i at `.temp`, while the card has none of the kit's temperature coefficients, so it holds only at its TNOM. A second simulation (`ngspice -b` of the tt_125C_1v80 cards of 7cf4f41 and of the kit at `.temp 145`, the four held-out and fit Id-Vg curves at 0.84/0.15 um) put the 125 C card 7.3 to 9.5 % off for nfet_01v8 and 18.4 to 20.8 % off for pfet_01v8 at 145 C, and 9.8 to 13.6 % and 32.6 to 37.3 % on the points below 100 nA, against 0.4 to 2.6 % at 125 C. Each card's title comment names its temperature and says so.

- **Charge centroid.** LDEB = sqrt(eps_si Vtm0 / (q NDEP)) / 3 sets the charge centroid of capMod 2 and goes with the square root of TNOM in kelvin. No parameter carries it without moving the drain current, so the cards' flat-band charge-thickness capacitance lies about 3.0 % below the kit's at 125 C and 2.7 % above it at -40 C, in the gate charge only. The constraint comparison of the cells (`characterisation.md`), which runs the cards and the full models on the same extracted netlist, includes its effect.
- **Junction current.** The restatement scales the junction saturation currents by their closed-form factor, 7.55e3 at 125 C and 1.71e-5 at -40 C for NJS 1.2928 and XTIS 2, so the cards' junction leakage is the kit's. Before it, the cards kept the 30 C currents. No spec row judges leakage yet.

## Results

Figures from `signoff run signoff/sky130_hd.toml` at 0ee4bfb (the cards of `make cards` at that commit), against the cards of 7cf4f41 (before). The held-out figure is the locked spec row (limit 5 %): the held-out bias curves at every fit size and every curve at every held-out size. The figure over the bins is the project's row on the four by four probe grids (limit 5 %), the junction figure compares `capbd` at the held-out geometries (limit 5 %), and the slope is the least-squares slope of e against Vds over the held-out Id-Vd points (stretch limit 1 %/V). The 77 K paper reports about 20 % at 77 K, quoted for comparison only.

| Flavour | Corner | Held out before (%) | Held out (%) | Over its bins before (%) | Over its bins (%) | Junction (%) | Slope (%/V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | tt_025C_1v80 | 0.064 | 0.005 | 0.072 | 0.007 | 0.000 | 0.001 |
| nfet_01v8 | tt_n40C_1v80 | 0.914 | 0.067 | 1.105 | 0.085 | 0.000 | 0.009 |
| nfet_01v8 | tt_125C_1v80 | 1.217 | 0.108 | 1.541 | 0.140 | 0.000 | -0.013 |
| nfet_01v8_lvt | tt_025C_1v80 | 0.089 | 0.002 | 0.142 | 0.005 | 0.000 | 0.000 |
| nfet_01v8_lvt | tt_n40C_1v80 | 1.396 | 0.026 | 2.227 | 0.073 | 0.000 | 0.000 |
| nfet_01v8_lvt | tt_125C_1v80 | 1.493 | 0.036 | 2.334 | 0.078 | 0.000 | -0.001 |
| pfet_01v8 | tt_025C_1v80 | 0.154 | 0.014 | 0.156 | 0.017 | 0.000 | -0.003 |
| pfet_01v8 | tt_n40C_1v80 | 2.417 | 0.184 | 2.443 | 0.236 | 0.000 | -0.047 |
| pfet_01v8 | tt_125C_1v80 | 2.813 | 0.275 | 2.842 | 0.309 | 0.000 | 0.058 |
| pfet_01v8_lvt | tt_025C_1v80 | 0.118 | 0.021 | 0.209 | 0.023 | 0.000 | -0.005 |
| pfet_01v8_lvt | tt_n40C_1v80 | 1.821 | 0.266 | 3.347 | 0.314 | 0.000 | -0.077 |
| pfet_01v8_lvt | tt_125C_1v80 | 1.706 | 0.380 | 3.015 | 0.516 | 0.000 | 0.069 |
| pfet_01v8_hvt | tt_025C_1v80 | 0.143 | 0.021 | 0.156 | 0.022 | 0.000 | -0.003 |
| pfet_01v8_hvt | tt_n40C_1v80 | 3.625 | 0.390 | 3.729 | 0.482 | 0.000 | -0.039 |
| pfet_01v8_hvt | tt_125C_1v80 | 3.033 | 0.365 | 3.434 | 0.364 | 0.000 | 0.047 |
| special_nfet_01v8 | tt_025C_1v80 | 0.061 | 0.012 | 0.065 | 0.013 | 0.000 | 0.001 |
| special_nfet_01v8 | tt_n40C_1v80 | 0.755 | 0.162 | 0.800 | 0.178 | 0.000 | 0.012 |
| special_nfet_01v8 | tt_125C_1v80 | 1.412 | 0.229 | 1.513 | 0.244 | 0.000 | -0.017 |

The junction fits end below 0.001 % at every corner, because a restated junction is exactly a junction with other CJ and PB values. A 10 % raise of nfet_01v8's CJS in a copy of the tt_025C_1v80 cards reads 9.819 % in the junction figure, equal to its closed form (`tests/junction.rs`).

This is why the `cv %` column of the run's table reads 0.000 on every row. It is the junction fit's rRMS after the fit, printed to three decimals, and `make cards` on the code of 339b21b left it between 7.8e-14 and 1.5e-8 % at tt_025C_1v80, 1.2e-11 and 1.3e-9 % at tt_n40C_1v80, and 2.8e-11 and 1.3e-5 % at tt_125C_1v80 (`build/fit/<corner>.json`). The `cv0 %` column beside it gives the error before the fit, 0.13 to 0.24 %, 2.0 to 3.8 % and 2.0 to 3.5 % at the three corners. That is the drift of CJ and PB between the kit's TNOM of 30 C and the corner, which the restatement leaves to the junction fit (TCJ, TPB and their sidewall terms, above). The fit takes 27 or 30 evaluations of its cap of 175.

Every written bin, with the worst error over its probe grid, the worst held-out curve of the bin and the DC evaluations against the cap, from `make cards` at 0ee4bfb. No bin is narrowed. The restated cards start 0.00 to 0.94 % from the kit on their fit curves (`dc0 %` of the run), where the cards of 7cf4f41 started 2 to 731 % off.

| Corner | Flavour | Bin | W (um) | L (um) | Over its range | Held out | DC evaluations |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | nfet_01v8 | nshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.00 % | 0.00 % | 67/475 |
| tt_025C_1v80 | nfet_01v8 | nshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.01 % | 0.01 % | 89/475 |
| tt_025C_1v80 | nfet_01v8_lvt | nlowvt_model.40 | 0.42 to 1 | 0.15 to 0.18 | 0.01 % | 0.00 % | 67/475 |
| tt_025C_1v80 | pfet_01v8 | pshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.02 % | 0.01 % | 165/475 |
| tt_025C_1v80 | pfet_01v8 | pshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.01 % | 0.01 % | 89/475 |
| tt_025C_1v80 | pfet_01v8_hvt | phighvt_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.02 % | 0.02 % | 199/475 |
| tt_025C_1v80 | pfet_01v8_hvt | phighvt_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.02 % | 0.01 % | 254/475 |
| tt_025C_1v80 | pfet_01v8_lvt | plowvt_model.35 | 0.55 to 1 | 0.35 to 0.5 | 0.02 % | 0.01 % | 71/475 |
| tt_025C_1v80 | pfet_01v8_lvt | plowvt_model.42 | 0.42 to 0.55 | 0.35 to 0.5 | 0.02 % | 0.02 % | 252/475 |
| tt_025C_1v80 | special_nfet_01v8 | model.0 | 0.39 to 0.42 | 0.15 to 0.18 | 0.01 % | 0.01 % | 113/450 |
| tt_025C_1v80 | special_nfet_01v8 | model.1 | 0.36 to 0.39 | 0.15 to 0.18 | 0.01 % | 0.01 % | 85/450 |
| tt_n40C_1v80 | nfet_01v8 | nshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.06 % | 0.05 % | 92/475 |
| tt_n40C_1v80 | nfet_01v8 | nshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.09 % | 0.07 % | 73/475 |
| tt_n40C_1v80 | nfet_01v8_lvt | nlowvt_model.40 | 0.42 to 1 | 0.15 to 0.18 | 0.07 % | 0.03 % | 67/475 |
| tt_n40C_1v80 | pfet_01v8 | pshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.24 % | 0.18 % | 161/475 |
| tt_n40C_1v80 | pfet_01v8 | pshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.19 % | 0.18 % | 475/475 (capped) |
| tt_n40C_1v80 | pfet_01v8_hvt | phighvt_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.38 % | 0.39 % | 176/475 |
| tt_n40C_1v80 | pfet_01v8_hvt | phighvt_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.48 % | 0.32 % | 199/475 |
| tt_n40C_1v80 | pfet_01v8_lvt | plowvt_model.35 | 0.55 to 1 | 0.35 to 0.5 | 0.21 % | 0.20 % | 71/475 |
| tt_n40C_1v80 | pfet_01v8_lvt | plowvt_model.42 | 0.42 to 0.55 | 0.35 to 0.5 | 0.31 % | 0.27 % | 470/475 (capped) |
| tt_n40C_1v80 | special_nfet_01v8 | model.0 | 0.39 to 0.42 | 0.15 to 0.18 | 0.12 % | 0.12 % | 110/450 |
| tt_n40C_1v80 | special_nfet_01v8 | model.1 | 0.36 to 0.39 | 0.15 to 0.18 | 0.18 % | 0.16 % | 64/450 |
| tt_125C_1v80 | nfet_01v8 | nshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.09 % | 0.08 % | 89/475 |
| tt_125C_1v80 | nfet_01v8 | nshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.14 % | 0.11 % | 72/475 |
| tt_125C_1v80 | nfet_01v8_lvt | nlowvt_model.40 | 0.42 to 1 | 0.15 to 0.18 | 0.08 % | 0.04 % | 67/475 |
| tt_125C_1v80 | pfet_01v8 | pshort_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.31 % | 0.28 % | 309/475 |
| tt_125C_1v80 | pfet_01v8 | pshort_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.24 % | 0.23 % | 178/475 |
| tt_125C_1v80 | pfet_01v8_hvt | phighvt_model.40 | 0.55 to 1 | 0.15 to 0.18 | 0.36 % | 0.36 % | 247/475 |
| tt_125C_1v80 | pfet_01v8_hvt | phighvt_model.48 | 0.42 to 0.55 | 0.15 to 0.18 | 0.18 % | 0.14 % | 456/475 |
| tt_125C_1v80 | pfet_01v8_lvt | plowvt_model.35 | 0.55 to 1 | 0.35 to 0.5 | 0.32 % | 0.30 % | 89/475 |
| tt_125C_1v80 | pfet_01v8_lvt | plowvt_model.42 | 0.42 to 0.55 | 0.35 to 0.5 | 0.52 % | 0.38 % | 327/475 |
| tt_125C_1v80 | special_nfet_01v8 | model.0 | 0.39 to 0.42 | 0.15 to 0.18 | 0.18 % | 0.17 % | 92/450 |
| tt_125C_1v80 | special_nfet_01v8 | model.1 | 0.36 to 0.39 | 0.15 to 0.18 | 0.24 % | 0.23 % | 89/450 |

A capped fit still holds its bin. Two fits at -40 C spend their cap (pshort_model.48 and plowvt_model.42), where the first cards spent it in six bins.

Over every device size that dfrtp_1 and dfrbp_2 instantiate, the playback bench prints the worst rRMS over all curves (`cell_devices_rrms_pct`, limit 5 %), the worst on-current error at Vgs = Vds = 1.8 V (`cell_devices_ion_pct`, stretch limit 1 %) and the worst point error on Id-Vg at Vds = 0.1, 0.9 and 1.8 V between Vgs = 0.4 and 1.8 V, PMOS mirrored (`cell_devices_switching_pct`, the project's stretch row at 0.2 %, because recovery and removal follow that region). Before, the first two covered dfrtp_1's sizes only. The switching figure before is the same bench on the cards of 7cf4f41.

| Corner | cell_devices_rrms_pct (before) | cell_devices_ion_pct (before) | cell_devices_switching_pct (before) | Worst switching point |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 0.010 (0.108) | 0.004 (0.129) | 0.019 (0.183) | pfet_01v8_hvt 1/0.15 um, Vds 1.8 V, Vgs 0.5 V |
| tt_n40C_1v80 | 0.129 (1.655) | 0.094 (0.929) | 0.178 (2.262) | pfet_01v8_hvt 0.42/0.15 um, Vds 1.8 V, Vgs 0.875 V |
| tt_125C_1v80 | 0.198 (1.637) | 0.056 (0.710) | 0.250 (2.627) | pfet_01v8_hvt 1/0.15 um, Vds 0.1 V, Vgs 0.75 V |

`tests/playback.rs` checks the switching figure at one point against a second simulation in the ngspice command-line program.

## Plots

`ifcard run` draws one PNG for each flavour and corner, `build/plots/<corner>/<flavour>.png`, and prints where they went. Each row of panels is one held-out size of the flavour, its Id-Vg curves on a log axis at left and its Id-Vd curves on a linear one at right. The kit's curve is a light band and the card's a dashed line of the same colour, and a circle marks the largest point error e of the panel with its value and bias. The plots are not committed.

As an example, `build/plots/tt_125C_1v80/pfet_01v8_lvt.png` of `make cards` on the code of 339b21b holds the held-out size 0.84/0.35 um and the interior sizes 0.77/0.43 and 0.49/0.41 um of the two bins. On all six panels the dashed card lies inside the kit's band for all five Id-Vg and five Id-Vd curves. Every marked error lies at the start of a sweep. On Id-Vg they are -0.53, -0.80 and -0.79 %, each on the curve at Vds = 0.05 V and Vbs = -0.45 V near Vgs = 0, where the current is a few nA. On Id-Vd they are -0.37, -0.39 and -0.60 % on the curve at Vgs = 0.6 V near Vds = 0, where the error is taken over the 1 nA x W/L floor. The card is therefore slightly weak in weak inversion under back bias, well inside the limit, and the flavour's held-out rRMS at that corner is 0.265 %.

## Budget

| Item | Figure | Run |
| --- | --- | --- |
| Cards of all three corners | 50 s wall on 8 workers, 3 min 47 s of CPU (7 min 48 s of CPU for the cards of 7cf4f41) | `make cards JOBS=8` at 0ee4bfb |
| Cards of all three corners, with the 18 plots | 37 s wall on 6 workers, 2 min 30 s of CPU | `taskset -c 0-5 make cards` on the code of 339b21b |
| Fit of one bin | 64 to 475 DC and 27 to 30 junction evaluations, against caps of 475 (450) and 175 | the same run |
| Playback of three corners | 11 s | `signoff run signoff/sky130_hd.toml` at 0ee4bfb, its spec check |
| `signoff run`, whole, with three faults | 2 min 41 s wall on 8 cores, of which the fault check 148 s | the same run |

The restated start halves the CPU of the fits, because fewer bins run to their cap and the coarse stage ends in a few evaluations.

The `destroy` of the plot just read costs 0.1 ms, while `destroy all` after every sweep took 96 ms a sweep once a few hundred plots had been made, so a worker destroys only the current plot. ngspice sizes its OpenMP team from its own variable `num_threads`, not from OMP_NUM_THREADS, so every session sets it to 1. Without it a second thread spun at full load and a fit took 270 s instead of 18 s.
