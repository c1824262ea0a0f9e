use std::path::PathBuf;

use ifcard::cells::bench::{Bench, Point, PointResult};
use ifcard::cells::characterise::{Job, Reply};
use ifcard::cells::characterise;
use ifcard::cells::liberty::Shipped;
use ifcard::config::{Config, pdk_root};
use ifcard::spice::pool::Pool;

mod common;
use common::{one_point, written_table};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";
const CORNER: &str = "tt_025C_1v80";

fn bench(config: &Config) -> (Bench, Vec<f64>, Vec<Vec<f64>>) {
    let kit = pdk_root().unwrap().join(&config.kit);
    let shipped = Shipped::open(&kit.join(&config.liberty.library)).unwrap();
    let header = shipped.header().unwrap();
    let view = shipped.cell(CELL).unwrap();
    let netlist = characterise::extract(config, CELL).unwrap();
    let corner = config.corner(CORNER).unwrap();
    let models = characterise::card_models(&config.cards.join(CORNER), config, corner.temp).unwrap();
    let bench = characterise::bench_for(config, &header, &view, corner, &models, &netlist, "step test").unwrap();
    let slews = view.slews.iter().map(|s| s * header.time.scale).collect();
    let loads = view.loads.iter().map(|(_, l)| l.iter().map(|v| v * header.capacitance.scale).collect()).collect();
    (bench, slews, loads)
}

/// Halving the largest step at the four corners of the table moves every delay and transition of
/// every arc and side state by less than 0.2 ps.
#[test]
fn halving_the_step_at_the_table_corners_moves_nothing_by_02_ps() {
    let config = Config::default_run().unwrap();
    let (coarse, slews, loads) = bench(&config);
    let mut fine = coarse.clone();
    fine.steps_per_edge *= 2.0;
    fine.max_step /= 2.0;
    let last = loads[0].len() - 1;
    let corners = [(0, 0), (0, last), (slews.len() - 1, 0), (slews.len() - 1, last)];
    let mut jobs = Vec::new();
    for (i, j) in corners {
        let point = Point { slew: slews[i], loads: loads.iter().map(|l| l[j]).collect() };
        for (label, bench) in [("coarse", &coarse), ("fine", &fine)] {
            jobs.push((format!("{label} {i} {j}"), Job::Cell { bench: Box::new(bench.clone()), points: vec![point.clone()] }));
        }
    }
    let runs = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("step_runs");
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), config.jobs(), runs);
    let replies = pool.run(jobs).unwrap();
    let results: Vec<PointResult> = replies
        .into_iter()
        .map(|r| match r {
            Reply::Cell(mut list) => list.remove(0),
            _ => panic!("a step job came back as another kind"),
        })
        .collect();
    let mut worst = (0.0f64, String::new());
    for pair in results.chunks(2) {
        let (a, b) = (&pair[0], &pair[1]);
        assert!(b.step < a.step, "the fine run did not take a smaller step");
        assert_eq!(a.measured.len(), b.measured.len());
        for (x, y) in a.measured.iter().zip(&b.measured) {
            assert_eq!((&x.output, &x.arc, x.rise), (&y.output, &y.arc, y.rise));
            for (what, p, q) in [("delay", x.delay, y.delay), ("transition", x.slew, y.slew)] {
                let moved = (p - q).abs();
                let label = format!("{what} of {} {} at {:e} s, {:e} F: {:.4} ps against {:.4} ps", x.output, x.arc, a.point.slew, a.point.loads[0], p * 1e12, q * 1e12);
                eprintln!("{label}");
                if moved > worst.0 {
                    worst = (moved, label);
                }
            }
        }
    }
    eprintln!("largest move {:.4} ps: {}", worst.0 * 1e12, worst.1);
    assert!(worst.0 < 0.2e-12, "halving the step moved {}", worst.1);
}

// BETWEEN THE INDICES, AGAINST THE FULL MODELS

/// The clear fall transition of dfrbp_2's Q at tt_n40C_1v80, inside the cell of its table
/// between 0.6507 and 1.5 ns and between 31.8 and 89.8 fF, against the largest transition of the
/// four side states run with the kit's full models there. Q_N takes the same position in its
/// own load index. The slowest side state changes inside that interval, so the largest
/// transition has a kink that a straight line across the interval overshoots.
#[test]
fn dfrbp_2_clear_fall_transition_between_indices_holds_against_the_full_models_at_n40c() {
    const CELL: &str = "sky130_fd_sc_hd__dfrbp_2";
    const CORNER: &str = "tt_n40C_1v80";
    const SLEW_NS: f64 = 0.9905;
    const Q_LOAD_PF: f64 = 0.0492;

    let config = Config::default_run().unwrap();
    let fragment = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(&config.liberty.out).join(CORNER).join(format!("{CELL}.lib"));
    let text = std::fs::read_to_string(&fragment).unwrap_or_else(|e| panic!("cannot read {}: {e}", fragment.display()));
    let q = written_table(&text, CELL, "Q", "RESET_B", Some("clear"), "fall_transition");
    let q_n = written_table(&text, CELL, "Q_N", "CLK", Some("rising_edge"), "rise_transition");

    // Q_N at the same position in its own index
    let j = q.y.windows(2).position(|w| w[0] <= Q_LOAD_PF && Q_LOAD_PF <= w[1]).expect("49.2 fF lies outside Q's load index");
    let share = (Q_LOAD_PF - q.y[j]) / (q.y[j + 1] - q.y[j]);
    let q_n_load_pf = q_n.y[j] + share * (q_n.y[j + 1] - q_n.y[j]);

    let kit = pdk_root().unwrap().join(&config.kit);
    let shipped = Shipped::open(&kit.join(&config.liberty.library)).unwrap();
    let header = shipped.header().unwrap();
    let view = shipped.cell(CELL).unwrap();
    let netlist = characterise::extract(&config, CELL).unwrap();
    let corner = config.corner(CORNER).unwrap();
    let models = characterise::full_models(&config, corner).unwrap();
    let bench = characterise::bench_for(&config, &header, &view, corner, &models, &netlist, "between full").unwrap();
    let loads = bench
        .flop
        .outputs
        .iter()
        .map(|(pin, _)| match pin.as_str() {
            "Q" => Q_LOAD_PF * header.capacitance.scale,
            "Q_N" => q_n_load_pf * header.capacitance.scale,
            other => panic!("{CELL} has an output {other}"),
        })
        .collect();
    let point = Point { slew: SLEW_NS * header.time.scale, loads };
    eprintln!("{CELL} {CORNER}, full models: {}", point.describe());

    let runs = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("between_full_runs");
    let result = one_point(bench, point, &format!("{CELL} {CORNER} between full"), &runs);
    for m in result.measured.iter().filter(|m| m.output == "Q" && !m.rise && m.arc.starts_with("clear")) {
        eprintln!("{}: Q fall transition {:.2} ps", m.arc, m.slew * 1e12);
    }

    let direct = characterise::worst_state(&result, "Q", "clear", false).unwrap().1;
    let table = q.at(SLEW_NS, Q_LOAD_PF).unwrap() * header.time.scale;
    let allowed = (config.liberty.between_pct / 100.0 * direct).max(config.liberty.between_ps * 1e-12);
    let error = table - direct;
    eprintln!(
        "Q clear fall transition at {SLEW_NS} ns, {:.1} fF (Q_N {:.1} fF): table {:.2} ps, full models {:.2} ps, {:+.2} ps ({:+.2} %) against {:.2} ps allowed",
        Q_LOAD_PF * 1e3,
        q_n_load_pf * 1e3,
        table * 1e12,
        direct * 1e12,
        error * 1e12,
        100.0 * error / direct,
        allowed * 1e12
    );
    assert!(error.abs() <= allowed, "the table misses the full models by {:+.2} ps ({:+.2} %), {:.2} ps allowed", error * 1e12, 100.0 * error / direct, allowed * 1e12);
}
