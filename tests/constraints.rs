use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use ifcard::cards::kit;
use ifcard::cells::bench::{load, node, source};
use ifcard::cells::characterise::{Job, Reply};
use ifcard::cells::characterise;
use ifcard::cells::index;
use ifcard::cells::constraint::{self, Kind, Request, Rule, State, Value};
use ifcard::cells::liberty::Shipped;
use ifcard::config::{Config, Corner, pdk_root};
use ifcard::spice::ngspice::Session;
use ifcard::spice::pool::{Pool, Task};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";

fn folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("constraints").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The extracted netlist, made once: the tests of this file run side by side, and two
/// extractions at once would write the same file.
fn netlist(config: &Config) -> PathBuf {
    static NETLIST: OnceLock<PathBuf> = OnceLock::new();
    NETLIST.get_or_init(|| characterise::extract(config, CELL).unwrap()).clone()
}

/// The constraint bench of a corner on a folder of cards.
fn bench(config: &Config, corner: &str, cards: &Path) -> constraint::Bench {
    let corner = config.corner(corner).unwrap();
    let models = characterise::card_models(cards, config, corner.temp).unwrap();
    bench_on(config, corner, &models)
}

/// The constraint bench of a corner on any model lines, fitted cards or a `.lib` of the kit.
fn bench_on(config: &Config, corner: &Corner, models: &str) -> constraint::Bench {
    let shipped = Shipped::open(&pdk_root().unwrap().join(&config.kit).join(&config.liberty.library)).unwrap();
    let header = shipped.header().unwrap();
    let view = shipped.cell(CELL).unwrap();
    let netlist = netlist(config);
    characterise::constraint_bench_for(config, &header, &view, corner, models, &netlist, "test", characterise::smallest_load(&view).unwrap() * header.capacitance.scale).unwrap()
}

fn search(pool: &Pool, jobs: Vec<(String, constraint::Bench, Request)>) -> Vec<Value> {
    let jobs = jobs.into_iter().map(|(name, bench, request)| (name, bench, vec![request])).collect();
    search_all(pool, jobs).into_iter().map(|mut values| values.remove(0)).collect()
}

/// Several searches a job, so that a worker loads each deck once.
fn search_all(pool: &Pool, jobs: Vec<(String, constraint::Bench, Vec<Request>)>) -> Vec<Vec<Value>> {
    let counts: Vec<usize> = jobs.iter().map(|job| job.2.len()).collect();
    let jobs = jobs.into_iter().map(|(name, bench, requests)| (name, Job::Constraint { bench: Box::new(bench), requests, hints: Vec::new(), follow: false })).collect();
    pool.run(jobs)
        .unwrap()
        .into_iter()
        .zip(counts)
        .map(|(reply, count)| match reply {
            Reply::Constraint(values) if values.len() == count => values,
            _ => panic!("a search came back as another kind or with another count"),
        })
        .collect()
}

fn pool(folder: &Path, config: &Config) -> Pool {
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), config.jobs(), folder.join("runs"))
}

// SECOND SIMULATION

/// Waveforms of one whole transient from the command-line program: time, output, clock, and the
/// clear or, for setup and hold, the data input.
type Wave = Vec<[f64; 4]>;

/// Runs every offset or width of a sweep, each as one whole transient with no early stop, in one
/// `ngspice -b` session, and reads the waveforms back from `wrdata` files.
fn sweep(bench: &constraint::Bench, request: &Request, points: &[f64], folder: &Path) -> Vec<Wave> {
    let third = if request.kind.data_check().is_some() { &bench.flop.data } else { &bench.flop.clear };
    let (q, clock, clear) = (node(bench.watched().unwrap()), node(&bench.flop.clock), node(third));
    // one thread a run: ngspice's OpenMP team spins, and three of them on two cores crawl
    let mut control = String::from(".control\nset noaskquit\nset num_threads=1\n");
    for (pin, _) in &bench.flop.outputs {
        control.push_str(&format!("alter {} = {:e}\n", load(pin), bench.load));
    }
    for (index, x) in points.iter().enumerate() {
        let trial = bench.trial(request, *x, Some(1e-9)).unwrap();
        for (pin, pwl) in &trial.sources {
            let list: Vec<String> = pwl.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect();
            control.push_str(&format!("alter @{}[pwl] = [ {} ]\n", source(pin), list.join(" ")));
        }
        // two nanoseconds past the trial's own end, to see that the outcome stays
        control.push_str(&format!("tran {:e} {:e} 0 {:e}\n", trial.step, trial.stop + 2e-9, trial.step));
        control.push_str(&format!("wrdata {} v({q}) v({clock}) v({clear})\ndestroy all\n", folder.join(format!("run{index}.txt")).display()));
    }
    control.push_str("quit\n.endc\n");
    let deck = bench.deck.trim_end().strip_suffix(".end").unwrap().to_string() + &control + ".end\n";
    let path = folder.join("sweep.sp");
    std::fs::write(&path, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(folder).env("OMP_NUM_THREADS", "1").output().expect("cannot run ngspice");
    assert!(output.status.success(), "ngspice -b failed:\n{}", String::from_utf8_lossy(&output.stderr));
    (0..points.len())
        .map(|index| {
            let text = std::fs::read_to_string(folder.join(format!("run{index}.txt"))).unwrap();
            text.lines()
                .filter_map(|line| {
                    let v: Vec<f64> = line.split_whitespace().filter_map(|w| w.parse().ok()).collect();
                    (v.len() == 6).then(|| [v[0], v[1], v[3], v[5]])
                })
                .collect()
        })
        .collect()
}

fn rising(wave: &Wave, column: usize, level: f64) -> Option<f64> {
    wave.windows(2).find(|w| w[0][column] < level && w[1][column] >= level).map(|w| w[0][0] + (level - w[0][column]) / (w[1][column] - w[0][column]) * (w[1][0] - w[0][0]))
}

/// Whether the flop captured: the output rises no later than the push-out past the clock, and
/// is still high at the end of the run.
fn captured(wave: &Wave, settled: f64, vdd: f64) -> bool {
    let (Some(clock), Some(out)) = (rising(wave, 2, 0.5 * vdd), rising(wave, 1, 0.5 * vdd)) else { return false };
    out - clock <= 1.1 * settled && wave.last().unwrap()[1] > 0.9 * vdd
}

/// The last passing point of a sweep that runs from passing to failing, with its one change.
fn edge(points: &[f64], passes: &[bool]) -> f64 {
    let changes = passes.windows(2).filter(|w| w[0] != w[1]).count();
    assert!(passes[0] && !passes[passes.len() - 1] && changes == 1, "the sweep does not change once from pass to fail: {passes:?}");
    points[passes.iter().position(|p| !p).unwrap() - 1]
}

/// Recovery, removal and the clock high pulse at the fastest transitions, each against a sweep
/// of the offset or width in 0.25 ps steps in the ngspice command-line program, whole transients
/// with no early stop. The change from pass to fail must lie within 1 ps of the search's value.
#[test]
fn searches_agree_with_a_fine_sweep_in_batch_ngspice() {
    let config = Config::default_run().unwrap();
    let root = folder("sweep");
    let corner = "tt_025C_1v80";
    let bench = bench(&config, corner, &config.cards.join(corner));
    let fast = 0.01e-9;
    let kinds = [Kind::Recovery, Kind::Removal, Kind::ClockHigh];
    let requests: Vec<Request> = kinds.iter().map(|&kind| Request { kind, related: fast, constrained: fast, state: kind.states()[0] }).collect();
    let found = search(&pool(&root, &config), requests.iter().map(|r| (r.kind.key().to_string(), bench.clone(), *r)).collect());
    let vdd = bench.vdd;
    std::thread::scope(|scope| {
        for (request, value) in requests.iter().zip(&found) {
            let bench = &bench;
            let root = &root;
            scope.spawn(move || {
                let folder = root.join(request.kind.key());
                std::fs::create_dir_all(&folder).unwrap();
                // from the passing side of the value to its failing side
                let sense = if request.kind == Kind::Recovery { 1.0 } else { -1.0 };
                let points: Vec<f64> = (-8..=8).map(|k| value.pass + sense * k as f64 * 0.25e-12).collect();
                let reference = match request.kind {
                    Kind::Recovery => Some(bench.recovery_bracket[0]),
                    Kind::ClockHigh => Some(value.swing + bench.pulse_margin),
                    _ => None,
                };
                let mut all = points.clone();
                all.extend(reference);
                let waves = sweep(bench, request, &all, &folder);
                let passes: Vec<bool> = match request.kind {
                    Kind::Removal => waves[..points.len()].iter().map(|w| w.iter().all(|s| s[1] <= 0.1 * vdd)).collect(),
                    _ => {
                        let last = &waves[points.len()];
                        let settled = rising(last, 1, 0.5 * vdd).unwrap() - rising(last, 2, 0.5 * vdd).unwrap();
                        waves[..points.len()].iter().map(|w| captured(w, settled, vdd)).collect()
                    }
                };
                let sweep_edge = edge(&points, &passes);
                eprintln!("{}: search {:.4} ps ({} trials), sweep {:.4} ps", request.kind.name(), value.pass * 1e12, value.trials, sweep_edge * 1e12);
                assert!((sweep_edge - value.pass).abs() <= 1e-12, "{}: the search gives {:e} s and the sweep {:e} s", request.kind.name(), value.pass, sweep_edge);
            });
        }
    });
}

/// The searches of the sweep test, run in this process's own ngspice session by the worker's
/// code, and then in the same session the trial at each written value and the trial one
/// resolution step further towards failing. The first must pass and the second must fail, so
/// that a search that writes its failing end, or one step past its passing end, is caught. Each
/// search must also list as many trials as it counts, with its passing and failing ends among
/// them.
#[test]
fn the_written_value_passes_and_one_step_further_fails_in_the_same_session() {
    let config = Config::default_run().unwrap();
    let root = folder("session");
    let corner = "tt_025C_1v80";
    let bench = bench(&config, corner, &config.cards.join(corner));
    let fast = 0.01e-9;
    let requests: Vec<Request> = [Kind::Recovery, Kind::Removal, Kind::ClockHigh].iter().map(|&kind| Request { kind, related: fast, constrained: fast, state: kind.states()[0] }).collect();

    // SEARCHES
    // The pool starts its workers with this, and libgomp reads it when ngspice is loaded. No
    // other test of this file loads ngspice into the test process.
    unsafe { std::env::set_var("OMP_NUM_THREADS", "1") };
    let session = Session::open().unwrap();
    let job = Job::Constraint { bench: Box::new(bench.clone()), requests: requests.clone(), hints: Vec::new(), follow: false };
    let reply = job.work(&session, &root, &mut None);
    std::fs::write(root.join("searches.log"), session.log_lines().join("\n") + "\n").unwrap();
    let Reply::Constraint(values) = reply.unwrap() else { panic!("the searches came back as another kind of reply") };
    assert_eq!(values.len(), requests.len());

    // TRIALS AT THE WRITTEN VALUES
    let mut failures = Vec::new();
    for value in &values {
        let request = &value.request;
        let name = request.key();
        assert_eq!(value.trials, value.tried.len(), "{name}: {} trials counted and {} listed", value.trials, value.tried.len());
        let listed = |x: f64, pass: bool| value.tried.iter().any(|t| t.x == x && t.pass == pass);
        assert!(listed(value.pass, true), "{name}: the passing end {:e} s is not a passing trial of {:?}", value.pass, value.tried);
        if value.pushout || !request.kind.is_pulse() {
            assert!(listed(value.fail, false), "{name}: the failing end {:e} s is not a failing trial of {:?}", value.fail, value.tried);
        }

        // the offset or width that the value stands for, and the sense in which trials fail
        let (x, failing) = match request.kind {
            Kind::Recovery => (-value.value, 1.0),
            _ => (value.value, -1.0),
        };
        let beyond = x + failing * bench.resolution;
        let run = |x: f64| {
            let trial = bench.trial(request, x, value.reference).unwrap();
            let outcome = bench.run(&session, &trial).unwrap();
            let clock_to_q = match (&trial.rule, outcome.crossed.first().copied().flatten()) {
                (Rule::Capture { clock, .. }, Some(crossed)) => format!("clock-to-Q {:.3} ps", (crossed - clock) * 1e12),
                _ => "no clock-to-Q".to_string(),
            };
            (outcome.pass, clock_to_q)
        };
        let ((at, at_delay), (past, past_delay)) = (run(x), run(beyond));
        let verdict = |pass: bool| if pass { "passes" } else { "fails" };
        eprintln!(
            "{name}: value {:.4} ps from {} trials; the trial at {:.4} ps {} ({at_delay}), at {:.4} ps {} ({past_delay})",
            value.value * 1e12,
            value.trials,
            x * 1e12,
            verdict(at),
            beyond * 1e12,
            verdict(past)
        );
        if !at {
            failures.push(format!("{name}: the trial at the written value ({x:e} s) fails"));
        }
        if past {
            failures.push(format!("{name}: the trial one step further ({beyond:e} s) passes"));
        }
    }
    std::fs::write(root.join("trials.log"), session.log_lines().join("\n") + "\n").unwrap();
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// Whether a setup or hold trial passed, read from its whole transient: after the last clock
/// rise Q crosses 50 % towards the captured value no later than the push-out past the settled
/// delay, and ends within 10 % of the swing of its rail. A hold also never moves back by more
/// than 10 % of the swing from the furthest it has come.
fn data_check_passes(wave: &Wave, kind: Kind, settled: f64, vdd: f64) -> bool {
    let (setup, data_rise) = kind.data_check().unwrap();
    let captured = if setup { data_rise } else { !data_rise };
    let Some(clock) = last_crossing(wave, 2, 0.5 * vdd, true) else { return false };
    let after: Vec<&[f64; 4]> = wave.iter().filter(|s| s[0] >= clock).collect();
    let towards = |v: f64| if captured { v } else { vdd - v };
    let Some(k) = after.windows(2).position(|w| towards(w[0][1]) < 0.5 * vdd && towards(w[1][1]) >= 0.5 * vdd) else { return false };
    let (a, b) = (after[k], after[k + 1]);
    let crossed = a[0] + (0.5 * vdd - towards(a[1])) / (towards(b[1]) - towards(a[1])) * (b[0] - a[0]);
    let settles = vdd - towards(after.last().unwrap()[1]) <= 0.1 * vdd;
    let mut furthest = 0.0f64;
    let mut glitch = false;
    for sample in &after[k + 1..] {
        furthest = furthest.max(towards(sample[1]));
        glitch |= furthest - towards(sample[1]) > 0.1 * vdd;
    }
    crossed - clock <= 1.1 * settled && settles && (setup || !glitch)
}

/// Setup and hold of dfrtp_1 with D rising and D falling at tt_125C_1v80 with the kit's full
/// models, each against a sweep of the offset in 0.25 ps steps in the ngspice command-line
/// program, whole transients with no early stop. The change from pass to fail must lie within
/// 0.5 ps of the search, and the two edges of D must come out apart, each on its own sweep.
#[test]
fn setup_and_hold_agree_with_a_fine_sweep_in_batch_ngspice() {
    let config = Config::default_run().unwrap();
    let root = folder("data_sweep");
    let corner = config.corner("tt_125C_1v80").unwrap();
    let bench = bench_on(&config, corner, &characterise::full_models(&config, corner).unwrap());
    let (related, constrained) = (0.01e-9, 0.5e-9);
    let kinds = [Kind::SetupRise, Kind::SetupFall, Kind::HoldRise, Kind::HoldFall];
    let requests: Vec<Request> = kinds.iter().map(|&kind| Request { kind, related, constrained, state: State::Any }).collect();
    let found = search(&pool(&root, &config), requests.iter().map(|r| (r.key(), bench.clone(), *r)).collect());
    let vdd = bench.vdd;
    let edges: Vec<f64> = std::thread::scope(|scope| {
        let handles: Vec<_> = requests
            .iter()
            .zip(&found)
            .map(|(request, value)| {
                let bench = &bench;
                let root = &root;
                scope.spawn(move || {
                    let folder = root.join(request.key());
                    std::fs::create_dir_all(&folder).unwrap();
                    // from the passing side of the value to its failing side, then the bracket's passing end
                    let sense = if request.kind.passes_early() { 1.0 } else { -1.0 };
                    let points: Vec<f64> = (-8..=8).map(|k| value.pass + sense * k as f64 * 0.25e-12).collect();
                    let [early, late] = bench.recovery_bracket;
                    let mut all = points.clone();
                    all.push(if request.kind.passes_early() { early } else { late });
                    let waves = sweep(bench, request, &all, &folder);
                    let last = &waves[points.len()];
                    let (setup, data_rise) = request.kind.data_check().unwrap();
                    let captured = if setup { data_rise } else { !data_rise };
                    let clock = last_crossing(last, 2, 0.5 * vdd, true).unwrap();
                    let settled = last_crossing(last, 1, 0.5 * vdd, captured).unwrap() - clock;
                    let passes: Vec<bool> = waves[..points.len()].iter().map(|w| data_check_passes(w, request.kind, settled, vdd)).collect();
                    let sweep_edge = edge(&points, &passes);
                    eprintln!("{}: search {:.4} ps ({} trials), sweep {:.4} ps, settled clock-to-Q {:.3} ps", request.kind.name(), value.pass * 1e12, value.trials, sweep_edge * 1e12, settled * 1e12);
                    assert!((sweep_edge - value.pass).abs() <= 0.5e-12, "{}: the search gives {:e} s and the sweep {:e} s", request.kind.name(), value.pass, sweep_edge);
                    sweep_edge
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    // a swapped edge or sense would give D rising and D falling the same offset
    for (pair, name) in [(&edges[0..2], "setup"), (&edges[2..4], "hold")] {
        assert!((pair[0] - pair[1]).abs() > 5e-12, "{name}: D rising and D falling give {:e} and {:e} s", pair[0], pair[1]);
    }
}

/// The last crossing of a level in either sense, interpolated.
fn last_crossing(wave: &Wave, column: usize, level: f64, rise: bool) -> Option<f64> {
    wave.windows(2)
        .filter(|w| if rise { w[0][column] < level && w[1][column] >= level } else { w[0][column] > level && w[1][column] <= level })
        .last()
        .map(|w| w[0][0] + (level - w[0][column]) / (w[1][column] - w[0][column]) * (w[1][0] - w[0][0]))
}

/// A clock low pulse that captures 0, and a clear pulse with the clock low, at the fastest
/// transition, each against a sweep of the width in 0.25 ps steps in the ngspice command-line
/// program, whole transients with no early stop. These are the states that set the clock low
/// and that the kit's own clear pulse takes.
#[test]
fn pulse_states_agree_with_a_fine_sweep_in_batch_ngspice() {
    let config = Config::default_run().unwrap();
    let root = folder("states");
    let corner = "tt_025C_1v80";
    let bench = bench(&config, corner, &config.cards.join(corner));
    let fast = 0.01e-9;
    let requests = [Request { kind: Kind::ClockLow, related: fast, constrained: fast, state: State::Captures(false) }, Request { kind: Kind::ClearLow, related: fast, constrained: fast, state: State::Clock(false) }];
    let found = search(&pool(&root, &config), requests.iter().map(|r| (r.key(), bench.clone(), *r)).collect());
    let vdd = bench.vdd;
    std::thread::scope(|scope| {
        for (request, value) in requests.iter().zip(&found) {
            let bench = &bench;
            let root = &root;
            scope.spawn(move || {
                let folder = root.join(request.key());
                std::fs::create_dir_all(&folder).unwrap();
                // from wider, passing pulses to narrower, failing ones
                let points: Vec<f64> = (-8..=8).map(|k| value.pass - k as f64 * 0.25e-12).collect();
                let mut all = points.clone();
                all.push(value.swing + bench.pulse_margin);
                let waves = sweep(bench, request, &all, &folder);
                let passes: Vec<bool> = if request.kind == Kind::ClockLow {
                    // Q falls after the clock's last rise, no later than the push-out, and stays low
                    let delay = |w: &Wave| Some(last_crossing(w, 1, 0.5 * vdd, false)? - last_crossing(w, 2, 0.5 * vdd, true)?);
                    let settled = delay(&waves[points.len()]).unwrap();
                    waves[..points.len()].iter().map(|w| delay(w).is_some_and(|d| d > 0.0 && d <= 1.1 * settled) && w.last().unwrap()[1] < 0.1 * vdd).collect()
                } else {
                    // from the pulse's fall on, Q drops below 10 % and never comes back past it
                    waves[..points.len()]
                        .iter()
                        .map(|w| {
                            let start = last_crossing(w, 3, 0.5 * vdd, false).unwrap();
                            let after: Vec<f64> = w.iter().filter(|s| s[0] >= start).map(|s| s[1]).collect();
                            let first_low = after.iter().position(|v| *v < 0.1 * vdd);
                            first_low.is_some_and(|k| after[k..].iter().all(|v| *v <= 0.1 * vdd))
                        })
                        .collect()
                };
                let sweep_edge = edge(&points, &passes);
                eprintln!("{}: search {:.4} ps ({} trials), sweep {:.4} ps", request.key(), value.pass * 1e12, value.trials, sweep_edge * 1e12);
                assert!((sweep_edge - value.pass).abs() <= 1e-12, "{}: the search gives {:e} s and the sweep {:e} s", request.key(), value.pass, sweep_edge);
            });
        }
    });
}

// REMOVAL AGAINST DEVICE CURRENT

/// Every card of a corner with each device's mobility multiplied by `factor`.
fn faster_cards(cards: &Path, factor: f64, out: &Path) {
    std::fs::create_dir_all(out).unwrap();
    for entry in std::fs::read_dir(cards).unwrap() {
        let path = entry.unwrap().path();
        let text = std::fs::read_to_string(&path).unwrap();
        let changed = text.replace(" l = {l} w = {w} ", &format!(" l = {{l}} w = {{w}} mulu0 = {factor} "));
        assert!(changed != text, "{} has no instance line to scale", path.display());
        std::fs::write(out.join(path.file_name().unwrap()), changed).unwrap();
    }
}

/// On-current at Vgs = Vds = 1.8 V of every size that the cell instantiates, by the batch program.
fn on_currents(config: &Config, cards: &Path, temp: f64, folder: &Path) -> Vec<f64> {
    let mut models = String::new();
    for device in &config.devices {
        models.push_str(&format!(".include {}\n", std::path::absolute(cards.join(format!("{}.spice", device.flavour))).unwrap().display()));
    }
    on_currents_with(config, &models, temp, folder, "on_current")
}

/// The same on-currents on any model lines, flavour by flavour in the configuration's order, from
/// a deck named `name`.
fn on_currents_with(config: &Config, models: &str, temp: f64, folder: &Path, name: &str) -> Vec<f64> {
    let mut deck = String::from("* on-current of the cell's devices\n");
    deck.push_str(models.trim_end());
    deck.push_str(&format!("\n.temp {temp}\nvg g 0 1.8\nvgp gp 0 0\nvdd vdd 0 1.8\n"));
    let mut count = 0;
    for device in config.devices.iter().filter(|d| !d.cells.is_empty()) {
        let pmos = device.flavour.starts_with("pfet");
        for (w, l) in device.cells.iter().map(|s| (s[0], s[1])) {
            let (drain, gate, source_node, bulk) = if pmos { ("0", "gp", "vdd", "vdd") } else { ("vdd", "g", "0", "0") };
            deck.push_str(&format!("vm{count} {drain} d{count} 0\nx{count} d{count} {gate} {source_node} {bulk} sky130_fd_pr__{} w={w} l={l}\n", device.flavour));
            count += 1;
        }
    }
    deck.push_str(".control\nop\n");
    for k in 0..count {
        deck.push_str(&format!("print i(vm{k})\n"));
    }
    deck.push_str("quit\n.endc\n.end\n");
    let path = folder.join(format!("{name}.sp"));
    std::fs::write(&path, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(folder).env("OMP_NUM_THREADS", "1").output().expect("cannot run ngspice");
    let text = String::from_utf8_lossy(&output.stdout);
    let currents: Vec<f64> = text.lines().filter(|l| l.trim_start().starts_with("i(vm")).map(|l| l.split('=').nth(1).unwrap().trim().parse::<f64>().unwrap().abs()).collect();
    assert_eq!(currents.len(), count, "ngspice printed {} currents of {count}:\n{text}", currents.len());
    currents
}

/// Records how far removal moves for each 1 % of on-current in the cell's devices, at the two
/// corners that bound it, at the fastest and the slowest transitions.
#[test]
fn removal_sensitivity_to_device_current_is_recorded() {
    let config = Config::default_run().unwrap();
    let root = folder("sensitivity");
    let factor = 1.02;
    let mut jobs = Vec::new();
    let mut gains = Vec::new();
    for corner in ["tt_025C_1v80", "tt_125C_1v80"] {
        let cards = config.cards.join(corner);
        let faster = root.join(format!("cards_{corner}"));
        faster_cards(&cards, factor, &faster);
        let temp = config.corner(corner).unwrap().temp;
        let base = on_currents(&config, &cards, temp, &root);
        let scaled = on_currents(&config, &faster, temp, &root);
        let gain: f64 = base.iter().zip(&scaled).map(|(a, b)| 100.0 * (b / a - 1.0)).sum::<f64>() / base.len() as f64;
        gains.push(gain);
        for slew in [0.01e-9, 1.5e-9] {
            let request = Request { kind: Kind::Removal, related: slew, constrained: slew, state: State::Any };
            jobs.push((format!("{corner} base {slew:e}"), bench(&config, corner, &cards), request));
            jobs.push((format!("{corner} faster {slew:e}"), bench(&config, corner, &faster), request));
        }
    }
    let values = search(&pool(&root, &config), jobs);
    let mut lines = Vec::new();
    for (index, corner) in ["tt_025C_1v80", "tt_125C_1v80"].iter().enumerate() {
        for (k, slew) in [0.01, 1.5].iter().enumerate() {
            let pair = &values[4 * index + 2 * k..4 * index + 2 * k + 2];
            let moved = (pair[1].value - pair[0].value) * 1e12;
            let per_pct = moved / gains[index];
            lines.push(format!("{corner} at {slew} ns: removal {:.3} ps, {moved:+.3} ps for {:+.3} % on-current, {per_pct:+.3} ps per 1 %", pair[0].value * 1e12, gains[index]));
            assert!(per_pct.is_finite() && per_pct.abs() > 0.0, "{}", lines.last().unwrap());
        }
    }
    for line in &lines {
        eprintln!("{line}");
    }
    std::fs::write(root.join("sensitivity.txt"), lines.join("\n") + "\n").unwrap();
}

// CURRENT OF EACH FLAVOUR

/// The `.lib` line of `characterise::full_models` for a kit that lies under `root`.
fn full_models_under(root: &Path, config: &Config, corner: &Corner) -> String {
    let lib = kit::lib_path(root, &config.kit).unwrap();
    format!(".lib {} {}", lib.display(), corner.process)
}

/// `base` joined with `target` and reduced by its `..`, without following links.
fn beside(base: &Path, target: &str) -> PathBuf {
    let mut out = PathBuf::new();
    for part in base.join(target).components() {
        match part {
            std::path::Component::ParentDir => assert!(out.pop(), "{target} climbs out of {}", base.display()),
            std::path::Component::CurDir => {}
            other => out.push(other),
        }
    }
    out
}

/// A model file that a section of the kit reaches, the file that includes it, and the
/// subcircuits that it defines.
struct Reached {
    path: PathBuf,
    parent: Option<usize>,
    subckts: Vec<String>,
}

/// Every file that `section` of `path` reaches, in the order that ngspice reads them.
fn reach(path: &Path, section: Option<&str>, parent: Option<usize>, out: &mut Vec<Reached>) {
    assert!(out.len() < 10_000, "the includes of {} do not end", path.display());
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
    let index = out.len();
    out.push(Reached { path: path.to_path_buf(), parent, subckts: Vec::new() });
    let folder = path.parent().unwrap();
    let mut inside = section.is_none();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().map(|word| word.trim_matches('"')).collect();
        let Some(first) = words.first().map(|word| word.to_ascii_lowercase()) else { continue };
        match (first.as_str(), words.len()) {
            (".lib", 2) if section.is_some() => inside = words[1].eq_ignore_ascii_case(section.unwrap()),
            (".endl", _) if section.is_some() => inside = false,
            _ if !inside => {}
            (".include" | ".inc", 2..) => reach(&beside(folder, words[1]), None, Some(index), out),
            (".lib", 3) => reach(&beside(folder, words[1]), Some(words[2]), Some(index), out),
            (".subckt", 2..) => out[index].subckts.push(words[1].to_ascii_lowercase()),
            _ => {}
        }
    }
}

/// The defining file's text with `mulu0` added to the flavour's device line, which must be the
/// only such line and must not set `mulu0` already.
fn with_mulu0(text: &str, flavour: &str, factor: f64, place: &Path) -> String {
    let instance = format!("msky130_fd_pr__{flavour}");
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let found: Vec<usize> = (0..lines.len()).filter(|&k| lines[k].split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(&instance))).collect();
    assert_eq!(found.len(), 1, "{} has {} device lines {instance}", place.display(), found.len());
    let at = found[0];

    // the line's own continuation, through the kit's comment lines between
    let statement: Vec<&str> = std::iter::once(lines[at])
        .chain(lines[at + 1..].iter().copied().take_while(|line| matches!(line.trim_start().chars().next(), None | Some('*') | Some('+'))))
        .filter(|line| !line.trim_start().starts_with('*'))
        .collect();
    assert!(!statement.iter().any(|line| line.to_ascii_lowercase().contains("mulu0")), "{}: {instance} sets mulu0 already", place.display());
    assert!(!lines[at].contains([';', '$']), "{}: the device line of {instance} ends in a comment", place.display());

    let body = lines[at].trim_end_matches(['\n', '\r']);
    let ending = &lines[at][body.len()..];
    let mut out = String::with_capacity(text.len() + 32);
    for (k, line) in lines.iter().enumerate() {
        if k == at {
            out.push_str(&format!("{} mulu0 = {factor}{ending}", body.trim_end()));
        } else {
            out.push_str(line);
        }
    }
    out
}

fn changed_lines(before: &str, after: &str) -> usize {
    let (before, after): (Vec<&str>, Vec<&str>) = (before.lines().collect(), after.lines().collect());
    assert_eq!(before.len(), after.len(), "a patch of the kit added or removed lines");
    before.iter().zip(&after).filter(|(a, b)| a != b).count()
}

/// Rebuilds `here` of the kit under `copy`: the folders in `real` as folders, the files in
/// `written` with their text, and every other entry as a link to the kit's own.
fn mirror(kit: &Path, copy: &Path, here: &Path, real: &BTreeSet<PathBuf>, written: &BTreeMap<PathBuf, String>) {
    std::fs::create_dir_all(copy.join(here)).unwrap();
    for entry in std::fs::read_dir(kit.join(here)).unwrap() {
        let relative = here.join(entry.unwrap().file_name());
        if real.contains(&relative) {
            mirror(kit, copy, &relative, real, written);
        } else if let Some(text) = written.get(&relative) {
            std::fs::write(copy.join(&relative), text).unwrap();
        } else {
            std::os::unix::fs::symlink(kit.join(&relative), copy.join(&relative)).unwrap();
        }
    }
}

/// A copy of the kit at `copy` in which every device of one flavour runs with its mobility times
/// `factor`, through an instance `mulu0` on the flavour's device line. The files from the
/// combined library down to the one that defines the flavour are written, and every other file
/// is a link into the kit. Every folder that holds a file of the section is real in the copy.
/// ngspice 45 looks for a relative include in the folders of the files it has read before the
/// includer's own (corners/tt.spice reaches libs.ref through continuous/), and a `..` taken
/// from a linked folder leads back into the kit and past the patch.
fn faster_kit(kit_root: &Path, copy: &Path, process: &str, flavour: &str, factor: f64) {
    let lib = kit::lib_path(kit_root.parent().unwrap(), kit_root.file_name().unwrap().to_str().unwrap()).unwrap();
    let mut files = Vec::new();
    reach(&lib, Some(process), None, &mut files);
    let subckt = format!("sky130_fd_pr__{flavour}");
    let defining: Vec<usize> = (0..files.len()).flat_map(|k| files[k].subckts.iter().filter(|name| **name == subckt).map(move |_| k)).collect();
    assert_eq!(defining.len(), 1, "section {process} of {} defines {subckt} {} times", lib.display(), defining.len());

    // the way from the library to the defining file
    let mut way = vec![defining[0]];
    while let Some(parent) = files[*way.last().unwrap()].parent {
        way.push(parent);
    }
    let relative = |path: &Path| path.strip_prefix(kit_root).unwrap_or_else(|_| panic!("{} lies outside the kit", path.display())).to_path_buf();
    let real: BTreeSet<PathBuf> = files.iter().flat_map(|file| relative(&file.path).ancestors().skip(1).map(Path::to_path_buf).collect::<Vec<_>>()).collect();
    let mut written = BTreeMap::new();
    for &k in &way {
        let relative = relative(&files[k].path);
        let text = std::fs::read_to_string(&files[k].path).unwrap();
        let text = if k == defining[0] {
            let patched = with_mulu0(&text, flavour, factor, &files[k].path);
            assert_eq!(changed_lines(&text, &patched), 1, "the patch of {} for {flavour} must change exactly one line", files[k].path.display());
            patched
        } else {
            text
        };
        written.insert(relative, text);
    }
    mirror(kit_root, copy, Path::new(""), &real, &written);

    // the copy against the kit, file by file on the way
    let mut changed = 0;
    for relative in written.keys() {
        let before = std::fs::read_to_string(kit_root.join(relative)).unwrap();
        let after = std::fs::read_to_string(copy.join(relative)).unwrap();
        changed += changed_lines(&before, &after);
    }
    assert_eq!(changed, 1, "the copy of the kit for {flavour} differs from it in {changed} lines");
}

/// Recovery at a fast CLK and slow RESET_B edge and removal at slow edges of both, with the kit's
/// full models at 125 C, against a 2 % mobility step on one flavour of the cell's devices at a
/// time. The table goes to `per_flavour.txt` in the test's folder.
#[test]
fn per_flavour_current_moves_recovery_and_removal() {
    let config = Config::default_run().unwrap();
    let root = folder("per_flavour");
    let corner = config.corner("tt_125C_1v80").unwrap().clone();
    let factor = 1.02;
    let kit_root = pdk_root().unwrap().join(&config.kit);
    let full = characterise::full_models(&config, &corner).unwrap();
    assert_eq!(full_models_under(&pdk_root().unwrap(), &config, &corner), full, "the copies' .lib line is not built as the direct runs build theirs");

    // KIT COPIES
    let flavours: Vec<_> = config.devices.iter().filter(|device| !device.cells.is_empty()).collect();
    let models: Vec<String> = flavours
        .iter()
        .map(|device| {
            let copy = root.join(format!("kit_{}", device.flavour));
            faster_kit(&kit_root, &copy.join(&config.kit), &corner.process, &device.flavour, factor);
            full_models_under(&copy, &config, &corner)
        })
        .collect();

    // ON-CURRENT
    // One batch run at a time, so that no more than the pool's workers run at once.
    let base = on_currents_with(&config, &full, corner.temp, &root, "on_current_base");
    let mut ranges = Vec::new();
    for device in &flavours {
        let start = ranges.last().map_or(0, |range: &std::ops::Range<usize>| range.end);
        ranges.push(start..start + device.cells.len());
    }
    let mut gains = Vec::new();
    for (index, device) in flavours.iter().enumerate() {
        let scaled = on_currents_with(&config, &models[index], corner.temp, &root, &format!("on_current_{}", device.flavour));
        for (other, range) in ranges.iter().enumerate() {
            let changes: Vec<f64> = range.clone().map(|k| 100.0 * (scaled[k] / base[k] - 1.0)).collect();
            if other == index {
                let gain = changes.iter().sum::<f64>() / changes.len() as f64;
                assert!(gain > 0.1, "mulu0 = {factor} moved the on-current of {} by {gain:.4} %, so ngspice did not read the patched copy", device.flavour);
                gains.push(gain);
            } else {
                assert!(changes.iter().all(|change| change.abs() < 1e-4), "mulu0 on {} moved {} by {changes:?} %", device.flavour, flavours[other].flavour);
            }
        }
    }

    // SEARCHES
    let recovery = Request { kind: Kind::Recovery, related: 0.01e-9, constrained: 1.5e-9, state: State::Any };
    let removal = Request { kind: Kind::Removal, related: 1.5e-9, constrained: 1.5e-9, state: State::Any };
    let mut benches = vec![("full".to_string(), bench_on(&config, &corner, &full))];
    for (device, models) in flavours.iter().zip(&models) {
        benches.push((device.flavour.clone(), bench_on(&config, &corner, models)));
    }
    // A worker keeps the folders of the first copy it loads on its include path, and would read
    // the next copy's includes from there, so every model set runs in a worker of its own.
    let mut values: Vec<Vec<Value>> = Vec::new();
    for group in benches.chunks(config.jobs()) {
        std::thread::scope(|scope| {
            let handles: Vec<_> = group
                .iter()
                .map(|(name, bench)| {
                    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 1, root.join("runs").join(name));
                    scope.spawn(move || search_all(&pool, vec![(name.clone(), bench.clone(), vec![recovery, removal])]).remove(0))
                })
                .collect();
            values.extend(handles.into_iter().map(|handle| handle.join().unwrap()));
        });
    }

    // TABLE
    let ps = |value: &Value| value.value * 1e12;
    let (base_recovery, base_removal) = (ps(&values[0][0]), ps(&values[0][1]));
    let mut lines = vec![
        format!("{CELL}, {}, kit's full models, mulu0 = {factor} on one flavour at a time", corner.name),
        format!("recovery at CLK 0.01 ns, RESET_B 1.5 ns: {base_recovery:.3} ps"),
        format!("removal at CLK 1.5 ns, RESET_B 1.5 ns: {base_removal:.3} ps"),
        format!("{:<18} {:>12} {:>13} {:>12} {:>15} {:>14}", "flavour", "on-current %", "recovery ps", "removal ps", "recovery ps/1%", "removal ps/1%"),
    ];
    let mut moves = Vec::new();
    for (index, device) in flavours.iter().enumerate() {
        let recovery_move = ps(&values[index + 1][0]) - base_recovery;
        let removal_move = ps(&values[index + 1][1]) - base_removal;
        let per_pct = [recovery_move / gains[index], removal_move / gains[index]];
        lines.push(format!("{:<18} {:>+12.3} {:>+13.3} {:>+12.3} {:>+15.3} {:>+14.3}", device.flavour, gains[index], recovery_move, removal_move, per_pct[0], per_pct[1]));
        moves.push((device.flavour.as_str(), per_pct));
    }
    for line in &lines {
        eprintln!("{line}");
    }
    std::fs::write(root.join("per_flavour.txt"), lines.join("\n") + "\n").unwrap();

    // SIGNS
    for (flavour, per_pct) in &moves {
        assert!(per_pct.iter().all(|v| v.is_finite()), "{flavour}: {per_pct:?} ps per 1 %");
        if ["nfet_01v8", "pfet_01v8_hvt"].contains(flavour) {
            assert!(per_pct.iter().all(|v| *v != 0.0), "{flavour} moves recovery or removal by nothing: {per_pct:?} ps per 1 %");
        }
    }
    let nfet = moves.iter().find(|(flavour, _)| *flavour == "nfet_01v8").expect("nfet_01v8 is not a cell flavour").1;

    // Once CLK has risen, a late RESET_B is a race on the master node: the hvt pull-up of the
    // master's feedback NAND, gated by RESET_B, drives it high while the nfet_01v8 stack under
    // it, also gated by RESET_B, holds it low, and the RESET_B nfet of the slave's NAND sets the
    // push-out of Q. A stronger nfet_01v8 wins both at a lower RESET_B voltage, so RESET_B may
    // rise later and recovery falls. The table showed -1.28 ps per 1 %.
    assert!(nfet[0] < 0.0, "a stronger nfet_01v8 raised recovery by {:+.3} ps per 1 %", nfet[0]);

    // Removal falls as well, -3.28 ps per 1 % in the table. The circuit alone suggested a rise,
    // because the RESET_B nfets of both NANDs conduct earlier on the slow RESET_B ramp and end
    // the master's reset sooner. The faster paths that outweigh this were not separated, so the
    // assertion holds the measured sign.
    assert!(nfet[1] < 0.0, "a stronger nfet_01v8 raised removal by {:+.3} ps per 1 %", nfet[1]);
}

// STEP

/// Halving the largest step at the fastest and slowest transitions moves recovery and removal by
/// less than 0.3 ps, within the 0.5 ps that numerics may take of the 3 ps bound.
#[test]
fn halving_the_step_moves_recovery_and_removal_by_less_than_03_ps() {
    let config = Config::default_run().unwrap();
    let root = folder("step");
    let corner = "tt_025C_1v80";
    let coarse = bench(&config, corner, &config.cards.join(corner));
    let mut fine = coarse.clone();
    fine.steps_per_edge *= 2.0;
    fine.max_step /= 2.0;
    let mut jobs = Vec::new();
    for kind in [Kind::Recovery, Kind::Removal] {
        for slew in [0.01e-9, 1.5e-9] {
            let request = Request { kind, related: slew, constrained: slew, state: State::Any };
            jobs.push((format!("coarse {} {slew:e}", kind.key()), coarse.clone(), request));
            jobs.push((format!("fine {} {slew:e}", kind.key()), fine.clone(), request));
        }
    }
    let values = search(&pool(&root, &config), jobs);
    let mut worst = 0.0f64;
    for pair in values.chunks(2) {
        let moved = (pair[0].value - pair[1].value).abs();
        eprintln!("{} at {:e} s: {:.4} ps against {:.4} ps", pair[0].request.kind.name(), pair[0].request.related, pair[0].value * 1e12, pair[1].value * 1e12);
        worst = worst.max(moved);
    }
    assert!(worst < 0.3e-12, "halving the step moved a constraint by {:.3} ps", worst * 1e12);
}

/// A table row run alone, as the CI sample runs it, gives the values that the committed fragment
/// holds for that row, entry for entry to the written digits: one recovery row of dfrtp_1 at
/// tt_025C_1v80 with the fitted cards, at a related transition that the sample does not rebuild.
#[test]
fn a_row_run_alone_equals_its_row_in_the_whole_table() {
    let config = Config::default_run().unwrap();
    let root = folder("row");
    let corner = "tt_025C_1v80";
    let related = 0.25e-9;
    assert!(!config.liberty.sample_related.iter().any(|ns| (ns * 1e-9 - related).abs() < 1e-15));
    let shipped = Shipped::open(&pdk_root().unwrap().join(&config.kit).join(&config.liberty.library)).unwrap();
    let scale = shipped.header().unwrap().time.scale;
    let view = shipped.cell(CELL).unwrap();
    let flop = ifcard::cells::bench::Flop::of(&view).unwrap();
    let row: Vec<Request> = index::requests(&view, &flop, scale, &index::Points::of(&config)).unwrap().into_iter().filter(|r| r.kind == Kind::Recovery && (r.related - related).abs() < 1e-15).collect();
    assert!(row.len() > 2, "the recovery index has no row at {related:e} s");

    let bench = bench(&config, corner, &config.cards.join(corner));
    let pool = pool(&root, &config);
    let job = Job::Constraint { bench: Box::new(bench), requests: row.clone(), hints: Vec::new(), follow: true };
    let Reply::Constraint(values) = pool.run(vec![("row".into(), job)]).unwrap().remove(0) else { panic!("the row came back as another kind") };

    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("lib").join(corner).join(format!("{CELL}.lib"))).unwrap();
    let written = index::written(&text, CELL, &flop, scale).unwrap();
    assert_eq!(values.len(), row.len());
    for value in &values {
        let (_, table) = written.iter().find(|(r, _)| r.same_point(&value.request)).unwrap_or_else(|| panic!("the fragment has no recovery at {:e} s, {:e} s", value.request.related, value.request.constrained));
        eprintln!("recovery at {:.4} ns, {:.4} ns: alone {:.4} ps, in the table {:.4} ps, {} trials", value.request.related * 1e9, value.request.constrained * 1e9, value.value * 1e12, table * 1e12, value.trials);
        assert!((value.value - table).abs() < 1e-18, "alone {:e} s, in the table {table:e} s", value.value);
    }
}
