# Ifcard

Ifcard characterises SKY130 devices and standard cells at the temperature edges of the kit with ngspice, driven through the libngspice shared API. It fits isothermal BSIM4 cards for the six 1.8 V device flavours at tt_025C_1v80, tt_n40C_1v80 and tt_125C_1v80 by the method of *DC Cryogenic Modeling of Open-Source SkyWater 130 nm MOSFETs at 77 K Using BSIM4* (abstract and review notes), and plays them back against the kit through `signoff`. Each card is first restated through BSIM4's own temperature equations (PHIN and NSD restore what TNOM moves, and every temperature coefficient is folded into the parameter that it moves), and a small subset is then fitted from there. Every bin that a card writes is fitted across its W and L range and held to 5 % over all of it, and a bin that cannot hold is narrowed and listed (`doc/cards.md`). sky130_fd_sc_hd__dfrtp_1 and sky130_fd_sc_hd__dfrbp_2 are characterised on their extracted netlists with the fitted cards of each corner. Their delay and slew (Q, and dfrbp_2's Q_N, each on its own load index), pin capacitance, recovery, removal and pulse widths are written as one Liberty library a cell and corner (`lib/<corner>/<cell>.lib`, `doc/characterisation.md`). A pulse width is searched in both of its states (CLK capturing 1 and 0, RESET_B low with CLK high and low), and the larger is written. The constraint indices are the kit's with points added where interpolation needed them. Each output's `max_capacitance` is the load at which its own transition reaches the kit's `default_max_transition`. The constraints and pin capacitances are measured again with the kit's full models and written beside each fragment as a short record (`lib/<corner>/<cell>.full_models.txt`), and every constraint is also searched halfway between its index points with both card sets (`lib/<corner>/<cell>.between.txt`), both committed with the fragment. `ifcard compare` holds the fragments to those records. A fragment holds every arc of its cell, and a cell with an arc that misses at a corner is left out of that corner and listed on `signoff/pending` with its error.

## Commands

On a fresh machine with the tools below, from the project root:

| Command | What it does |
| --- | --- |
| `make` | the main job on the default configuration (`ifcard.toml`): sweeps the kit, fits every card and writes `cards/<corner>/<flavour>.spice`, then characterises every cell at every corner on those cards and writes `lib/<corner>/<cell>.lib`, its full-model record `lib/<corner>/<cell>.full_models.txt` and its between record `lib/<corner>/<cell>.between.txt` |
| `make check` | `cargo test` and the examples' build, the sample flow (every card rebuilt into `build/cards`, and the fixed sample of `ifcard.toml`, dfrtp_1 at tt_025C_1v80 and dfrbp_2 at tt_125C_1v80, characterised on them into views under `build/lib/sample`: every delay and transition table whole, and of each constraint table the rows at the kit's related transitions 0.01, 0.5 and 1.5 ns, with their full-model records), `ifcard compare` of every committed fragment against the records committed beside it, the digests of what made it and its committed sample views, and of the fresh views against the committed ones and their fresh records, and `signoff run signoff/sky130_hd.toml`, whose `[[rebuilt]]` holds the fresh views equal to the committed ones; then prints `signoff/pending` |

Every run reads `ifcard.toml` from the working folder when it starts, so an edit takes effect without a rebuild, and `--config FILE` names another file. `PDK_ROOT` must name the folder that holds the kit, and a relative path is taken from the working folder. A run stops at once without it, and otherwise prints the kit's path and its open_pdks version stamp before any work. The same stamp, with the path written as `$PDK_ROOT`, is the third line of every card. `ifcard run` writes one PNG for each flavour and corner to `build/plots/<corner>/<flavour>.png`, with the kit's and the card's curves at every held-out size (Id-Vg on a log axis, Id-Vd on a linear one) and each panel's worst point error marked. Plots are not committed. The run ends with its table of bins (each column explained above it), the error at each flavour's held-out size, the folders of the cards and plots, and every worker death with its job and cause. `ifcard --help` and `ifcard <command> --help` describe every option, `--corner` takes a repeated flag or a comma list, and `-j N` sets the workers.

`make lib` took 64 min 15 s of wall time on eight workers for both flops at the three corners (`ifcard liberty --jobs 8` of the run that added the 1.0754 ns transition, with nothing else on the machine for all but its first minute); `make cards` takes about 2 min on two cores. `make cards CORNER=tt_125C_1v80` remakes the cards of one corner and `make lib CORNER=tt_125C_1v80` its Liberty; `JOBS=N` sets the number of workers (one a core by default). `make lib` runs `signoff extract` for each cell first, so the benches use the very netlist that signoff simulates. `make search CORNER=tt_025C_1v80 KIND=removal RELATED=0.5` runs one constraint search on the committed cards and prints its value and trials (`ifcard search --help` gives the other arguments, `--full` for the kit's models); a pulse width takes its state in `KIND`, for example `KIND=clock_low.captures0`, and setup and hold of D take `KIND=setup_rise`, `setup_fall`, `hold_rise` or `hold_fall` (the edge of D), with `ifcard search --constrained` for D's transition. `cargo run --release --example constraint_grid -- --out FILE --axis 0.01,0.25,0.5,1.0,1.5` searches setup and hold on a grid of transitions with both card sets, which is how their index is being sized. `.ci/run` installs what it needs and runs `make check`.

## Sign-off

The project needs `signoff`, the workplace's sign-off command, configured in `signoff/sky130_hd.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. The locked specification is `signoff/sky130_hd.limits.toml`, an unchanged copy of the locked file. The playback bench `ifcard playback` is its `[[bench]]` named `cards`. The `[[goal]]` holds the constraints of both flops within 25 % of the kit's tables at the median at tt_025C_1v80, and the `[[fault]]` reset_polarity runs one recovery search with the clear inverted. Besides the locked rows, the project's configuration holds every flavour's card to 5 % over a grid across each written bin (`*_bin_rrms`) and its drain junction capacitance to 5 % of the kit's (`*_junction_rrms`), and, as a stretch row, every device size of the configured cells to 0.2 % over the switching region (`cell_devices_switching`), the target that keeps recovery and removal within their share of `ifcard compare`'s 3 ps. That row is not met yet (0.2499 % at tt_125C_1v80 in the `signoff run` of `.ci/run` at 0330a36, on the cards committed today), and as a stretch row it prints as unmet without failing the run. Every part of the specification that is not built yet is a row of `signoff/pending`, and no release is cut while it holds one.

## Tools

| Tool | Use |
| --- | --- |
| Rust (cargo) | the `ifcard` crate |
| ngspice 45 with libngspice | every simulation, run without `ngbehavior` hs or hsa; the library is loaded at run time (`IFCARD_LIBNGSPICE` overrides the name `libngspice.so.0`) |
| sky130A under `$PDK_ROOT` | the kit's combined models, `libs.tech/combined/sky130.lib.spice` |
| signoff | sign-off, the spec rows that judge the cards, and the extracted cell netlists (`signoff extract`) |
| OpenSTA (`sta`) | `tests/sta.rs` times a two-flop netlist on each corner's fragments, and the arcs from RESET_B of each dfrbp_2 fragment and sample view |

## Crates

| Crate | Why |
| --- | --- |
| libloading | opens libngspice at run time, so that the build needs no ngspice headers |
| levenberg-marquardt, nalgebra | the fit, MINPACK's trust-region method over a Jacobian built by forward differences, and the bilinear U0 of a restated bin through its four corners |
| clap, serde, toml, serde_json | command line, the run configuration, and the messages between the pool and its workers |
| indicatif | the progress bar, fed by ngspice's status callback |
| anyhow | errors that name the job, deck and point |
| plotters | the I-V plots, drawn into PNG by its bitmap back end with the DejaVu Sans font of Debian's fonts-dejavu-core, which `.ci/run` installs where it is missing |
| liberty-db | reads the shipped sky130_fd_sc_hd library: the header (units, thresholds, slew derating, driver waveform), the cell's index grid, pins, power pins and `ff` group, and `violation_delay_degrade_pct`. It parses a whole Liberty library into typed groups, and read the 12.8 MB file in 0.45 s here. It fills a value that it cannot read with the format's default, so the reader also takes each header attribute's own text from the library group and refuses a file where the two differ or one is missing |

## Layout

| Path | Contents |
| --- | --- |
| `src/spice/` | the simulation core: `ngspice` (binding, session, background runs halted by a watch) and `pool` (worker processes, each running one flow's own kind of job) |
| `src/cards/` | the card flow: `kit` (model reader and version stamp), `expr` (SPICE expressions), `plan` (fit, held-out and probe sizes of every written bin, and narrowing), `sweep`, `fit`, `metric`, `card`, `playback`, `plot` (I-V overlays), `flow` |
| `src/cells/` | the cell flow: `liberty` (shipped header and cell view, tables, writer), `bench` (flop sequence and measurement), `constraint` (trials, their rules and margins, and the bracketed search), `index` (each constraint table's index, its rows and the points between them), `record` (the full-model, between and sample records and views, their reading and the digests of what made them), `compare` (the judging only), `characterise` |
| `src/config.rs`, `src/bsim4.rs`, `src/main.rs` | the run configuration; what BSIM4 computes at TNOM, the restated values of a bin and the model's own facts (binning terms, temperature-only parameters, parameters kept positive); the command line. The cell flow uses the card flow and the core, the card flow uses the core, and `config` and `bsim4` import none of them (`tests/layout.rs`) |
| `decks/` | the sweep deck template, the flop bench template and the constraint bench template |
| `examples/` | `constraint_grid`, setup and hold on a grid of transitions with both card sets |
| `cards/` | the fitted cards, generated by `make` |
| `lib/` | the Liberty fragments and beside each its full-model and between records, generated by `make`; `lib/sample/` holds the views of the CI sample's fragments and records, cut to the sampled rows by the same run |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `doc/` | the card method and results, the design review table |
| `tests/` | integration tests: libngspice against batch ngspice, the pool, restatement at the kit's TNOM and the restated start at -40 C and 125 C, the committed cards against the kit and their closed forms, the switching figure against a second simulation, a narrowed card, the junction figure against a hand calculation, step halving of the flop bench at the table's corners, dfrbp_2's Q clear fall transition table between its indices against the full models, a halted run, constraint searches against a fine sweep in batch ngspice (the pulse states capturing 0 and with the clock low as well), step halving of the constraint searches, setup and hold of both edges of D against a fine sweep in batch ngspice with the full models, dfrbp_2's pin capacitance and Q_N delay against hand calculations (`tests/hand.rs`), OpenSTA on each corner's fragments, with both arcs from RESET_B of dfrbp_2 and a path through each (`tests/sta.rs`), removal against device current, and recovery and removal against each flavour's current with the full models, `ifcard compare` on copies of the committed fragment and records, the sample against signoff's `[[rebuilt]]` entries, the source tree's floors, and the binary on bad inputs, each of which must stop the run with a line naming its cause (`tests/run.rs`) |
| `tests/cases/` | inputs written for the tests, including the fault patches and the bad run configurations of `tests/run.rs` |
