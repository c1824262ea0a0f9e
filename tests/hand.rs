use std::path::PathBuf;
use std::process::Command;
use std::sync::OnceLock;

use ifcard::cards::kit;
use ifcard::cells::bench::{Bench, EDGE, Point, PointResult};
use ifcard::cells::characterise;
use ifcard::cells::liberty::Shipped;
use ifcard::config::{Config, pdk_root};

mod common;
use common::{bin_value, one_point};

const CELL: &str = "sky130_fd_sc_hd__dfrbp_2";
const CORNER: &str = "tt_025C_1v80";
const STAGE_IN: &str = "a_1283_21"; // drives Q's output stage and the small inverter
const STAGE_OUT: &str = "a_1659_47"; // drives Q_N's output stage
const EPSILON_0: f64 = 8.8541878128e-12; // F/m
const STAGE_ROW: &str = "ifcard:q_n_stage_hand";

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// EXTRACTED NETLIST

/// One transistor of the netlist, sizes in um and um2 as Magic writes them.
struct Device {
    name: String,
    drain: String,
    gate: String,
    source: String,
    bulk: String,
    flavour: String,
    width: f64,
    length: f64,
    drain_area: f64,
    drain_perimeter: f64,
    source_area: f64,
    source_perimeter: f64,
}

struct Netlist {
    path: PathBuf,
    devices: Vec<Device>,
    wires: Vec<(String, String, f64)>, // F
}

impl Netlist {
    fn parse(path: PathBuf) -> Netlist {
        let text = std::fs::read_to_string(&path).unwrap();
        let mut devices = Vec::new();
        let mut wires = Vec::new();
        for (_, line) in kit::statements(&text) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let value = |key: &str| -> f64 {
                let found = words.iter().find_map(|w| w.strip_prefix(key).and_then(|rest| rest.strip_prefix('=')));
                found.unwrap_or_else(|| panic!("{}: no {key}", words[0])).parse().unwrap()
            };
            match words[0].chars().next().map(|c| c.to_ascii_uppercase()) {
                Some('X') => devices.push(Device {
                    name: words[0].into(),
                    drain: words[1].into(),
                    gate: words[2].into(),
                    source: words[3].into(),
                    bulk: words[4].into(),
                    flavour: words[5].trim_start_matches("sky130_fd_pr__").into(),
                    width: value("w"),
                    length: value("l"),
                    drain_area: value("ad"),
                    drain_perimeter: value("pd"),
                    source_area: value("as"),
                    source_perimeter: value("ps"),
                }),
                Some('C') => wires.push((words[1].into(), words[2].into(), words[3].parse().unwrap())),
                _ => {}
            }
        }
        Netlist { path, devices, wires }
    }

    fn gated_by(&self, net: &str) -> Vec<&Device> {
        self.devices.iter().filter(|d| d.gate == net).collect()
    }

    fn touching(&self, net: &str) -> Vec<&Device> {
        self.devices.iter().filter(|d| d.drain == net || d.source == net).collect()
    }

    /// Every extracted capacitor with one end on the net, whatever the other end does.
    fn wire(&self, net: &str) -> f64 {
        self.wires.iter().filter(|(a, b, _)| a == net || b == net).map(|(_, _, c)| c).sum()
    }
}

/// The extracted netlist, made once: the tests of this file run side by side, and two
/// extractions at once would write the same file.
fn netlist(config: &Config) -> &'static Netlist {
    static NETLIST: OnceLock<Netlist> = OnceLock::new();
    NETLIST.get_or_init(|| Netlist::parse(characterise::extract(config, CELL).unwrap()))
}

// FITTED CARDS

fn parameter(config: &Config, device: &Device, name: &str) -> f64 {
    let path = config.cards.join(CORNER).join(format!("{}.spice", device.flavour));
    let card = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    bin_value(&card, [device.width, device.length], name)
}

// HAND FIGURES

/// Gate capacitance of a device (F): the oxide over the drawn gate and the two overlaps.
fn gate(config: &Config, device: &Device) -> f64 {
    let value = |name: &str| parameter(config, device, name);
    let oxide = value("epsrox") * EPSILON_0 / value("toxe") * device.width * device.length * 1e-12;
    let overlap = (value("cgso") + value("cgdo")) * device.width * 1e-6;
    oxide + overlap
}

/// Junction capacitance (F) of a device's diffusion on `net` while the net moves between two
/// voltages, as the charge taken over that move divided by the move. The cards state only the
/// source terms (CJS, CJSWS, CJSWGS), which BSIM4 also takes for the drain.
fn junction(config: &Config, device: &Device, net: &str, from: f64, to: f64, vdd: f64) -> f64 {
    let value = |name: &str| parameter(config, device, name);
    let (area, perimeter) = if device.drain == net { (device.drain_area, device.drain_perimeter) } else { (device.source_area, device.source_perimeter) };

    // PERMOD = 1 counts the gate edge in the perimeter, and the gate edge has its own term
    assert_eq!(value("permod"), 1.0, "{}: the perimeter split needs PERMOD = 1", device.name);
    let parts = [("cjs", "pbs", "mjs", area * 1e-12), ("cjsws", "pbsws", "mjsws", (perimeter - device.width) * 1e-6), ("cjswgs", "pbswgs", "mjswgs", device.width * 1e-6)];

    let bulk = if device.bulk == "VPB" { vdd } else { 0.0 };
    let charge = |v: f64| -> f64 {
        let bias = (v - bulk).abs();
        parts.iter().map(|(c, pb, m, size)| value(c) * size * value(pb) / (1.0 - value(m)) * ((1.0 + bias / value(pb)).powf(1.0 - value(m)) - 1.0)).sum()
    };
    ((charge(to) - charge(from)) / (to - from)).abs()
}

/// Drain current magnitude (A) of each device with its gate fully on and each |Vds| in turn,
/// from one operating point of the fitted cards in the command-line ngspice.
fn drain_currents(config: &Config, devices: &[&Device], drops: &[f64]) -> Vec<Vec<f64>> {
    let corner = config.corner(CORNER).unwrap();
    let vdd = corner.vdd;
    let models = characterise::card_models(&config.cards.join(CORNER), config, corner.temp).unwrap();
    let mut deck = format!("* hand drive currents\n{models}\n.temp {}\nvdd vdd 0 {vdd}\n", corner.temp);
    let mut names = Vec::new();
    for (k, device) in devices.iter().enumerate() {
        for (j, drop) in drops.iter().enumerate() {
            let (drain, name) = (format!("d{k}_{j}"), format!("vd{k}_{j}"));
            let (gate, source, level) = if device.bulk == "VPB" { ("0", "vdd", vdd - drop) } else { ("vdd", "0", *drop) };
            deck.push_str(&format!("x{k}_{j} {drain} {gate} {source} {source} sky130_fd_pr__{} w={} l={}\n", device.flavour, device.width, device.length));
            deck.push_str(&format!("{name} {drain} 0 {level}\n"));
            names.push(format!("i({name})"));
        }
    }
    deck.push_str(&format!(".control\nop\nprint {}\n.endc\n.end\n", names.join(" ")));

    let folder = scratch("drive");
    let path = folder.join("drive.sp");
    std::fs::write(&path, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&folder).env("OMP_NUM_THREADS", "1").output().expect("cannot run ngspice");
    assert!(output.status.success(), "ngspice -b failed:\n{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    let current = |name: &str| -> f64 {
        let line = text.lines().find(|l| l.trim_start().starts_with(&format!("{name} ="))).unwrap_or_else(|| panic!("ngspice printed no {name}:\n{text}"));
        line.split('=').nth(1).unwrap().trim().parse::<f64>().unwrap().abs()
    };
    names.chunks(drops.len()).map(|chunk| chunk.iter().map(|n| current(n)).collect()).collect()
}

// DELAY BENCH

/// One point of the delay bench on the fitted cards, a pool of one worker: the transition index
/// nearest `slew_ns`, every output at the least load of its own index.
fn run_point(config: &Config, slew_ns: f64, label: &str) -> (Bench, PointResult) {
    let shipped = Shipped::open(&pdk_root().unwrap().join(&config.kit).join(&config.liberty.library)).unwrap();
    let header = shipped.header().unwrap();
    let view = shipped.cell(CELL).unwrap();
    let corner = config.corner(CORNER).unwrap();
    let models = characterise::card_models(&config.cards.join(CORNER), config, corner.temp).unwrap();
    let bench = characterise::bench_for(config, &header, &view, corner, &models, &netlist(config).path, "hand").unwrap();

    let wanted = slew_ns * 1e-9;
    let slew = view.slews.iter().map(|s| s * header.time.scale).min_by(|a, b| (a - wanted).abs().total_cmp(&(b - wanted).abs())).unwrap();
    let loads = bench.flop.outputs.iter().map(|(pin, _)| view.loads_of(pin).unwrap()[0] * header.capacitance.scale).collect();
    let point = Point { slew, loads };
    eprintln!("{label}: {}", point.describe());

    let result = one_point(bench.clone(), point, &format!("{CELL} {CORNER} {label}"), &scratch(label).join("runs"));
    (bench, result)
}

// TESTS

/// Q_N after CLK is Q's path with the small inverter from a_1283_21 to a_1659_47 added, so
/// Q_N's delay on the opposite edge should exceed Q's by that stage's delay, C (Vdd/2) / I. C is the
/// load on a_1659_47 and I the average of the driving device's current at |Vds| = Vdd and
/// Vdd/2, which is the span the output crosses on its way to the 50 % point. The hand figure
/// takes a step at a_1283_21.
#[test]
fn q_n_lags_q_by_the_small_inverter() {
    let config = Config::default_run().unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let netlist = netlist(&config);

    // stage devices
    let stage: Vec<&Device> = netlist.gated_by(STAGE_IN).into_iter().filter(|d| d.drain == STAGE_OUT || d.source == STAGE_OUT).collect();
    let pull_up = *stage.iter().find(|d| d.bulk == "VPB").expect("no pull-up in the stage");
    let pull_down = *stage.iter().find(|d| d.bulk == "VNB").expect("no pull-down in the stage");
    assert_eq!(stage.len(), 2);
    assert_eq!((pull_up.flavour.as_str(), pull_up.width, pull_up.length), ("pfet_01v8_hvt", 0.64, 0.15));
    assert_eq!((pull_down.flavour.as_str(), pull_down.width, pull_down.length), ("nfet_01v8", 0.42, 0.15));

    // load on a_1659_47
    let fanout = netlist.gated_by(STAGE_OUT);
    assert_eq!(fanout.len(), 4, "Q_N's output stage");
    let gates: f64 = fanout.iter().map(|d| gate(&config, d)).sum();
    let wire = netlist.wire(STAGE_OUT);
    let junctions = |from: f64, to: f64| -> f64 { netlist.touching(STAGE_OUT).iter().map(|d| junction(&config, d, STAGE_OUT, from, to, vdd)).sum() };
    let load_rising = gates + wire + junctions(0.0, vdd / 2.0);
    let load_falling = gates + wire + junctions(vdd, vdd / 2.0);

    // drive of the stage
    let currents = drain_currents(&config, &[pull_up, pull_down], &[vdd, vdd / 2.0]);
    let average = |k: usize| 0.5 * (currents[k][0] + currents[k][1]);
    let (pull_up_current, pull_down_current) = (average(0), average(1));

    eprintln!("a_1659_47: gates {:.3} fF, wire {:.3} fF, junctions {:.3} fF rising, {:.3} fF falling", gates * 1e15, wire * 1e15, (load_rising - gates - wire) * 1e15, (load_falling - gates - wire) * 1e15);
    eprintln!("{} {}: {:.1} uA at |Vds| = Vdd, {:.1} uA at Vdd/2, {:.1} uA average", pull_up.name, pull_up.flavour, currents[0][0] * 1e6, currents[0][1] * 1e6, pull_up_current * 1e6);
    eprintln!("{} {}: {:.1} uA at |Vds| = Vdd, {:.1} uA at Vdd/2, {:.1} uA average", pull_down.name, pull_down.flavour, currents[1][0] * 1e6, currents[1][1] * 1e6, pull_down_current * 1e6);
    let hand_rising = load_rising * (vdd / 2.0) / pull_up_current;
    let hand_falling = load_falling * (vdd / 2.0) / pull_down_current;

    // measured at the smallest transition
    let (_, result) = run_point(&config, 0.01, "stage");
    let delay = |output: &str, rise: bool| characterise::worst_state(&result, output, EDGE, rise).unwrap().0;

    let mut misses = Vec::new();
    for (q_rise, hand, what) in [(true, hand_rising, "Q rise, Q_N fall (a_1659_47 rises)"), (false, hand_falling, "Q fall, Q_N rise (a_1659_47 falls)")] {
        let (q, q_n) = (delay("Q", q_rise), delay("Q_N", !q_rise));
        let lag = q_n - q;
        let error = (lag - hand) / hand;
        eprintln!("{what}: Q {:.2} ps, Q_N {:.2} ps, lag {:.2} ps against hand {:.2} ps ({:+.1} %)", q * 1e12, q_n * 1e12, lag * 1e12, hand * 1e12, 100.0 * error);
        if error.abs() > 0.2 {
            misses.push(format!("{what}: lag {:.2} ps against hand {:.2} ps ({:+.1} %)", lag * 1e12, hand * 1e12, 100.0 * error));
        }
    }
    // a miss stands on the pending list with its figures, and the row goes once the case holds
    let pending = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    let listed = pending.lines().any(|line| line.split_whitespace().next() == Some(STAGE_ROW));
    if misses.is_empty() {
        assert!(!listed, "{STAGE_ROW} stands on signoff/pending while the case holds");
    } else {
        eprintln!("listed miss {STAGE_ROW}: {}", misses.join("; "));
        assert!(listed, "outside 20 % of the hand stage delay, and {STAGE_ROW} is not on signoff/pending: {}", misses.join("; "));
    }
}

/// Each input's capacitance against the gates that it drives (oxide over the drawn gate and both
/// overlaps), the wire of its net and any diffusion on it.
#[test]
fn pin_capacitance_follows_the_gates_and_wire() {
    let config = Config::default_run().unwrap();
    let netlist = netlist(&config);
    let (bench, result) = run_point(&config, config.liberty.capacitance_slew_ns, "pins");
    let inputs = bench.flop.inputs();
    let measured = characterise::capacitances(std::slice::from_ref(&result), result.point.slew, &result.point.loads, bench.vdd, &inputs).unwrap();

    let mut misses = Vec::new();
    for (pin, rise, fall) in measured {
        let gates: f64 = netlist.gated_by(&pin).iter().map(|d| gate(&config, d)).sum();
        let wire = netlist.wire(&pin);
        let junctions = netlist.touching(&pin).iter().map(|d| junction(&config, d, &pin, 0.0, bench.vdd, bench.vdd)).fold(0.0, |sum, c| sum + c);
        let hand = gates + wire + junctions;
        let names: Vec<&str> = netlist.gated_by(&pin).iter().map(|d| d.name.as_str()).collect();
        eprintln!("{pin}: gates of {} {:.3} fF, wire {:.3} fF, junctions {:.3} fF, hand {:.3} fF", names.join(" "), gates * 1e15, wire * 1e15, junctions * 1e15, hand * 1e15);
        for (edge, value) in [("rise", rise), ("fall", fall)] {
            let ratio = value / hand;
            eprintln!("{pin} {edge}: measured {:.3} fF, measured over hand {ratio:.3}", value * 1e15);
            if ratio.max(1.0 / ratio) > 1.3 {
                misses.push(format!("{pin} {edge} {:.3} fF against hand {:.3} fF (ratio {ratio:.3})", value * 1e15, hand * 1e15));
            }
        }
    }
    assert!(misses.is_empty(), "beyond a factor of 1.3 of the hand figure: {}", misses.join("; "));
}
