use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use ifcard::bench::{load, node, source};
use ifcard::characterise;
use ifcard::config::{Config, pdk_root};
use ifcard::constraint::{self, Kind, Request, Value};
use ifcard::liberty::Shipped;
use ifcard::pool::{Job, Pool, Reply};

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
    let shipped = Shipped::open(&pdk_root().join(&config.kit).join(&config.liberty.library)).unwrap();
    let header = shipped.header().unwrap();
    let view = shipped.cell(CELL).unwrap();
    let netlist = netlist(config);
    let corner = config.corner(corner).unwrap();
    let models = characterise::card_models(cards, config, corner.temp).unwrap();
    characterise::constraint_bench_for(config, &header, &view, corner, &models, &netlist, "test", view.loads[0] * header.capacitance.scale).unwrap()
}

fn search(pool: &Pool, jobs: Vec<(String, constraint::Bench, Request)>) -> Vec<Value> {
    let jobs = jobs.into_iter().map(|(name, bench, request)| (name, Job::Constraint { bench: Box::new(bench), requests: vec![request] })).collect();
    pool.run(jobs)
        .unwrap()
        .into_iter()
        .map(|reply| match reply {
            Reply::Constraint(mut values) => values.remove(0),
            _ => panic!("a search came back as another kind"),
        })
        .collect()
}

fn pool(folder: &Path, config: &Config) -> Pool {
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), config.jobs(), folder.join("runs"))
}

// SECOND SIMULATION

/// Waveforms of one whole transient from the command-line program: time, output, clock, clear.
type Wave = Vec<[f64; 4]>;

/// Runs every offset or width of a sweep, each as one whole transient with no early stop, in one
/// `ngspice -b` session, and reads the waveforms back from `wrdata` files.
fn sweep(bench: &constraint::Bench, request: &Request, points: &[f64], folder: &Path) -> Vec<Wave> {
    let (q, clock, clear) = (node(bench.watched().unwrap()), node(&bench.flop.clock), node(&bench.flop.clear));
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
    let requests: Vec<Request> = kinds.iter().map(|&kind| Request { kind, related: fast, constrained: fast }).collect();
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
    let mut deck = String::from("* on-current of the cell's devices\n");
    for device in &config.devices {
        deck.push_str(&format!(".include {}\n", std::path::absolute(cards.join(format!("{}.spice", device.flavour))).unwrap().display()));
    }
    deck.push_str(&format!(".temp {temp}\nvg g 0 1.8\nvgp gp 0 0\nvdd vdd 0 1.8\n"));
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
    let path = folder.join("on_current.sp");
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
            let request = Request { kind: Kind::Removal, related: slew, constrained: slew };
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
            let request = Request { kind, related: slew, constrained: slew };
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
