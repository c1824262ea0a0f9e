use std::path::PathBuf;

use ifcard::cells::bench::{Bench, Point, PointResult};
use ifcard::cells::characterise::{Job, Reply};
use ifcard::cells::characterise;
use ifcard::cells::liberty::Shipped;
use ifcard::config::{Config, pdk_root};
use ifcard::spice::pool::Pool;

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
