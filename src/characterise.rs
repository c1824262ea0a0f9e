use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::bench::{self, Bench, Driver, EDGE, Flop, Point, PointResult, Thresholds};
use crate::card;
use crate::config::{Config, Corner, pdk_root};
use crate::liberty::{self, Arc2, CellView, Header, InputPin, OutputPin, Shipped, Timing, Written};
use crate::pool::{Job, Pool, Reply};

pub struct Options {
    pub corners: Vec<String>,
    pub cards: PathBuf,
    pub out: PathBuf,
    pub build: PathBuf,
    pub generator: String,
}

/// Every figure of one cell at one corner, in SI units, as the Liberty and the report take them.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellReport {
    pub cell: String,
    pub corner: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub points: Vec<PointResult>,
    /// (output, arc kind, output rises) and its delay and transition tables [slew][load] in s
    pub tables: Vec<ArcTables>,
    /// (pin, rise capacitance, fall capacitance) in F
    pub capacitance: Vec<(String, f64, f64)>,
    /// Wall time of the pool run that made every corner of this cell
    pub wall_seconds: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcTables {
    pub output: String,
    pub related: String,
    pub kind: String,
    pub rise: bool,
    pub delay: Vec<Vec<f64>>,
    pub transition: Vec<Vec<f64>>,
    /// The arc that set each entry, where several side states are measured (the slowest wins).
    pub states: Vec<Vec<String>>,
}

fn selected<'a>(config: &'a Config, names: &[String]) -> Result<Vec<&'a Corner>> {
    if names.is_empty() {
        return Ok(config.corners.iter().collect());
    }
    names.iter().map(|n| config.corner(n)).collect()
}

/// The index of a cell: the shipped grid with the configured points added.
pub fn grid(view: &CellView, extra_slews: &[f64], extra_loads: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
    let merge = |base: &[f64], extra: &[f64], what: &str| -> Result<Vec<f64>> {
        let mut out = base.to_vec();
        for &value in extra {
            if !(value > base[0] && value < base[base.len() - 1]) {
                bail!("an added {what} point {value} lies outside the shipped index {} to {}", base[0], base[base.len() - 1]);
            }
            if out.iter().any(|v| (v - value).abs() <= 1e-9 * value.abs()) {
                bail!("the added {what} point {value} is on the index already");
            }
            out.push(value);
        }
        out.sort_by(|a, b| a.total_cmp(b));
        Ok(out)
    };
    Ok((merge(&view.slews, extra_slews, "slew")?, merge(&view.loads, extra_loads, "load")?))
}

pub fn netlist_path(config: &Config, cell: &str) -> PathBuf {
    PathBuf::from(config.liberty.netlist.replace("{cell}", cell))
}

/// Runs the configured extraction, so that the benches use the netlist that signoff simulates.
pub fn extract(config: &Config, cell: &str) -> Result<PathBuf> {
    let words: Vec<String> = config.liberty.extract.iter().map(|w| w.replace("{cell}", cell)).collect();
    let (program, arguments) = words.split_first().ok_or_else(|| anyhow!("liberty.extract is empty"))?;
    let output = std::process::Command::new(program).args(arguments).output().with_context(|| format!("cannot run {program}"))?;
    if !output.status.success() {
        bail!("'{}' failed: {}", words.join(" "), String::from_utf8_lossy(&output.stderr).trim());
    }
    let path = netlist_path(config, cell);
    if !path.is_file() {
        bail!("'{}' wrote no {}", words.join(" "), path.display());
    }
    Ok(path)
}

/// Includes of every card of a corner, refused unless they sit at the corner's temperature.
pub fn card_models(cards: &Path, config: &Config, temp: f64) -> Result<String> {
    let mut files = Vec::new();
    let mut includes = String::new();
    for device in &config.devices {
        let path = std::path::absolute(cards.join(format!("{}.spice", device.flavour)))?;
        files.push(card::read_card(&path)?);
        includes.push_str(&format!(".include {}\n", path.display()));
    }
    card::check_temperature(&files, temp)?;
    Ok(includes.trim_end().to_string())
}

pub fn bench_for(config: &Config, header: &Header, view: &CellView, corner: &Corner, models: &str, netlist: &Path, label: &str) -> Result<Bench> {
    let flop = Flop::of(view)?;
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    let netlist = std::path::absolute(netlist)?;
    let title = format!("{} {} {label}", view.name, corner.name);
    let deck = bench::deck(&title, models, &text, &netlist.display().to_string(), view, &flop, corner.temp, corner.vdd, &config.liberty.options)?;
    Ok(Bench {
        title,
        deck,
        vdd: corner.vdd,
        events: flop.events(),
        flop,
        thresholds: Thresholds::of(header),
        driver: Driver::of(header)?,
        settle: [config.liberty.settle_ns * 1e-9, config.liberty.settle_ns_per_pf * 1e-9 / 1e-12],
        steps_per_edge: config.liberty.steps_per_edge,
        max_step: config.liberty.max_step_ps * 1e-12,
    })
}

/// Grid values come back from the workers through JSON, which keeps them to a few ulps.
fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

/// Tables of one output and arc: the slowest of the measured side states at each point.
pub fn tables(points: &[PointResult], slews: &[f64], loads: &[f64], output: &str, kind: &str, rise: bool) -> Result<ArcTables> {
    let mut delay = vec![vec![f64::NAN; loads.len()]; slews.len()];
    let mut transition = delay.clone();
    let mut states = vec![vec![String::new(); loads.len()]; slews.len()];
    let mut related = String::new();
    for result in points {
        let i = slews.iter().position(|s| same(*s, result.point.slew)).ok_or_else(|| anyhow!("a result at transition {:e} s is off the grid", result.point.slew))?;
        let j = loads.iter().position(|l| same(*l, result.point.load)).ok_or_else(|| anyhow!("a result at load {:e} F is off the grid", result.point.load))?;
        let candidates: Vec<_> = result.measured.iter().filter(|m| m.output == output && m.rise == rise && m.arc.starts_with(kind)).collect();
        let Some(slowest) = candidates.iter().max_by(|a, b| a.delay.total_cmp(&b.delay)) else {
            bail!("no {kind} arc of {output} {} at transition {:e} s and load {:e} F", if rise { "rising" } else { "falling" }, result.point.slew, result.point.load);
        };
        delay[i][j] = slowest.delay;
        transition[i][j] = slowest.slew;
        states[i][j] = slowest.arc.clone();
        related = slowest.related.clone();
    }
    if delay.iter().flatten().chain(transition.iter().flatten()).any(|v| !v.is_finite()) {
        bail!("the {kind} tables of {output} miss a point");
    }
    Ok(ArcTables { output: output.to_string(), related, kind: kind.to_string(), rise, delay, transition, states })
}

/// Rise and fall capacitance of each input pin: the driver's charge over the swing, at the
/// smallest load and the configured transition.
pub fn capacitances(points: &[PointResult], slew: f64, load: f64, vdd: f64, inputs: &[String]) -> Result<Vec<(String, f64, f64)>> {
    let point = points
        .iter()
        .find(|p| same(p.point.slew, slew) && same(p.point.load, load))
        .ok_or_else(|| anyhow!("no point at transition {slew:e} s and load {load:e} F for the pin capacitance"))?;
    let mut out = Vec::new();
    for pin in inputs {
        let charge = |rise: bool| -> Result<f64> {
            let found = point.charges.iter().find(|(p, r, _)| p == pin && *r == rise).ok_or_else(|| anyhow!("no {} edge of {pin} to measure its capacitance", if rise { "rising" } else { "falling" }))?;
            let signed = if rise { found.2 } else { -found.2 };
            if !(signed > 0.0) {
                bail!("the driver of {pin} delivered {:e} C on its {} edge, not a charge of the input's sense", found.2, if rise { "rising" } else { "falling" });
            }
            Ok(signed / vdd)
        };
        out.push((pin.clone(), charge(true)?, charge(false)?));
    }
    Ok(out)
}

pub fn run(config: &Config, pool: &Pool, options: &Options) -> Result<Vec<CellReport>> {
    let corners = selected(config, &options.corners)?;
    let kit_root = pdk_root().join(&config.kit);
    let shipped_path = kit_root.join(&config.liberty.library);
    let shipped = Shipped::open(&shipped_path)?;
    let header = shipped.header()?;
    let lef_path = kit_root.join(&config.liberty.lef);
    let lef = std::fs::read_to_string(&lef_path).with_context(|| format!("cannot read the kit's LEF {}", lef_path.display()))?;

    let mut reports = Vec::new();
    for cell in &config.liberty.cells {
        let view = shipped.cell(cell)?;
        let variables = shipped.template_variables(cell)?;
        let area = liberty::lef_area(&lef, cell)?;
        let netlist = extract(config, cell)?;
        let (slews, loads) = grid(&view, &config.liberty.extra_slews, &config.liberty.extra_loads)?;
        let slews_s: Vec<f64> = slews.iter().map(|s| s * header.time.scale).collect();
        let loads_f: Vec<f64> = loads.iter().map(|l| l * header.capacitance.scale).collect();

        let mut jobs = Vec::new();
        let mut benches = Vec::new();
        for corner in &corners {
            let models = card_models(&options.cards.join(&corner.name), config, corner.temp).with_context(|| format!("cards of {}", corner.name))?;
            let bench = bench_for(config, &header, &view, corner, &models, &netlist, "fitted cards")?;
            for &slew in &slews_s {
                let points: Vec<Point> = loads_f.iter().map(|&load| Point { slew, load }).collect();
                jobs.push((format!("{cell} {} transition {slew:e}", corner.name), Job::Cell { bench: Box::new(bench.clone()), points }));
            }
            benches.push(bench);
        }
        let started = std::time::Instant::now();
        let replies = pool.run(jobs)?;
        let wall = started.elapsed().as_secs_f64();
        let mut replies = replies.into_iter();

        for (corner, bench) in corners.iter().zip(&benches) {
            let mut points = Vec::new();
            for _ in &slews_s {
                match replies.next() {
                    Some(Reply::Cell(results)) => points.extend(results),
                    _ => bail!("a job of {cell} at {} came back as another kind", corner.name),
                }
            }
            let mut arc_tables = Vec::new();
            for (output, inverted) in &bench.flop.outputs {
                arc_tables.push(tables(&points, &slews_s, &loads_f, output, EDGE, true)?);
                arc_tables.push(tables(&points, &slews_s, &loads_f, output, EDGE, false)?);
                arc_tables.push(tables(&points, &slews_s, &loads_f, output, "clear", *inverted)?);
            }
            let cap_slew = *slews_s
                .iter()
                .min_by(|a, b| (*a - config.liberty.capacitance_slew_ns * 1e-9).abs().total_cmp(&(*b - config.liberty.capacitance_slew_ns * 1e-9).abs()))
                .unwrap();
            let capacitance = capacitances(&points, cap_slew, loads_f[0], corner.vdd, &bench.flop.inputs())?;
            let report = CellReport {
                cell: cell.clone(),
                corner: corner.name.clone(),
                slews: slews_s.clone(),
                loads: loads_f.clone(),
                points,
                tables: arc_tables,
                capacitance,
                wall_seconds: wall,
            };
            let text = render(&report, &header, &view, &variables, area, corner, &slews, &loads, &options.generator)?;
            let folder = options.out.join(&corner.name);
            std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
            let path = folder.join(format!("{cell}.lib"));
            std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
            let folder = options.build.join("liberty").join(&corner.name);
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join(format!("{cell}.json")), serde_json::to_string_pretty(&report)?)?;
            reports.push(report);
        }
    }
    Ok(reports)
}

#[allow(clippy::too_many_arguments)]
pub fn render(report: &CellReport, header: &Header, view: &CellView, variables: &[String; 2], area: f64, corner: &Corner, slews: &[f64], loads: &[f64], generator: &str) -> Result<String> {
    let time = header.time.scale;
    let in_time = |t: &Vec<Vec<f64>>| -> Vec<Vec<f64>> { t.iter().map(|row| row.iter().map(|v| v / time).collect()).collect() };
    let mut outputs: BTreeMap<String, Vec<Timing>> = BTreeMap::new();
    let flop = Flop::of(view)?;
    for (output, inverted) in &flop.outputs {
        let find = |kind: &str, rise: bool| {
            report.tables.iter().find(|t| t.output == *output && t.kind == kind && t.rise == rise).ok_or_else(|| anyhow!("no {kind} table of {output}"))
        };
        let rise = find(EDGE, true)?;
        let fall = find(EDGE, false)?;
        let edge = Timing {
            related_pin: flop.clock.clone(),
            timing_type: "rising_edge".into(),
            timing_sense: "non_unate".into(),
            tables: vec![
                Arc2 { name: "cell_rise", values: in_time(&rise.delay) },
                Arc2 { name: "rise_transition", values: in_time(&rise.transition) },
                Arc2 { name: "cell_fall", values: in_time(&fall.delay) },
                Arc2 { name: "fall_transition", values: in_time(&fall.transition) },
            ],
        };
        let clear = find("clear", *inverted)?;
        let (delay_name, transition_name, sense) = if *inverted { ("cell_rise", "rise_transition", "negative_unate") } else { ("cell_fall", "fall_transition", "positive_unate") };
        let clear = Timing {
            related_pin: flop.clear.clone(),
            timing_type: "clear".into(),
            timing_sense: sense.into(),
            tables: vec![Arc2 { name: delay_name, values: in_time(&clear.delay) }, Arc2 { name: transition_name, values: in_time(&clear.transition) }],
        };
        outputs.insert(output.clone(), vec![edge, clear]);
    }
    let cap = header.capacitance.scale;
    let written = Written {
        generator,
        header,
        corner: liberty::Corner { name: &corner.name, vdd: corner.vdd, temp: corner.temp },
        view,
        variables,
        area,
        slews,
        loads,
        inputs: report.capacitance.iter().map(|(pin, rise, fall)| InputPin { name: pin.clone(), rise_capacitance: rise / cap, fall_capacitance: fall / cap }).collect(),
        outputs: outputs.into_iter().map(|(name, timings)| OutputPin { name, timings }).collect(),
    };
    Ok(written.render())
}

pub fn print_reports(reports: &[CellReport]) {
    println!("{:<28} {:<14} {:>6} {:>10} {:>10} {:>6} {:>10} {:>10}", "cell", "corner", "points", "max delay", "max slew", "runs", "point s", "cell wall s");
    for report in reports {
        let max = |f: fn(&ArcTables) -> &Vec<Vec<f64>>| report.tables.iter().flat_map(|t| f(t).iter().flatten()).fold(0.0f64, |a, b| a.max(*b));
        let runs: usize = report.points.iter().map(|p| p.runs).sum();
        let seconds: Vec<f64> = report.points.iter().map(|p| p.seconds).collect();
        let least = seconds.iter().copied().fold(f64::INFINITY, f64::min);
        let most = seconds.iter().copied().fold(0.0, f64::max);
        println!(
            "{:<28} {:<14} {:>6} {:>8.1}ps {:>8.1}ps {:>6} {:>4.1}-{:<5.1} {:>10.1}",
            report.cell,
            report.corner,
            report.points.len(),
            max(|t| &t.delay) * 1e12,
            max(|t| &t.transition) * 1e12,
            runs,
            least,
            most,
            report.wall_seconds
        );
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::Measured;

    fn clear(arc: &str, delay: f64, slew: f64) -> Measured {
        Measured { output: "Q".into(), related: "RESET_B".into(), arc: arc.into(), rise: false, delay, slew }
    }

    fn result(slew: f64, load: f64, measured: Vec<Measured>) -> PointResult {
        PointResult { point: Point { slew, load }, measured, charges: vec![("CLK".into(), true, 3.6e-15), ("CLK".into(), false, -3.2e-15)], step: 1e-12, runs: 1, seconds: 0.0 }
    }

    #[test]
    fn the_slowest_side_state_sets_the_entry_in_either_order() {
        let slow = clear("clear clock=0 data=1", 2.0e-10, 5.0e-11);
        let fast = clear("clear clock=1 data=1", 1.5e-10, 6.0e-11);
        for measured in [vec![slow.clone(), fast.clone()], vec![fast.clone(), slow.clone()]] {
            let points = vec![result(1e-11, 1e-15, measured)];
            let t = tables(&points, &[1e-11], &[1e-15], "Q", "clear", false).unwrap();
            assert_eq!(t.delay[0][0], 2.0e-10);
            assert_eq!(t.transition[0][0], 5.0e-11);
            assert_eq!(t.states[0][0], "clear clock=0 data=1");
        }
        // a missing point or arc fails
        let points = vec![result(1e-11, 1e-15, vec![slow])];
        assert!(tables(&points, &[1e-11], &[1e-15, 2e-15], "Q", "clear", false).is_err());
        assert!(tables(&points, &[1e-11], &[1e-15], "Q", EDGE, true).is_err());
        assert!(tables(&points, &[2e-11], &[1e-15], "Q", "clear", false).is_err());
    }

    #[test]
    fn pin_capacitance_is_the_charge_over_the_swing() {
        let points = vec![result(1e-11, 1e-15, Vec::new())];
        let caps = capacitances(&points, 1e-11, 1e-15, 1.8, &["CLK".to_string()]).unwrap();
        assert!((caps[0].1 - 2e-15).abs() < 1e-27 && (caps[0].2 - 3.2e-15 / 1.8).abs() < 1e-27);
        // a charge of the wrong sense, a missing pin and a missing point fail
        let mut wrong = points.clone();
        wrong[0].charges[0].2 = -3.6e-15;
        assert!(capacitances(&wrong, 1e-11, 1e-15, 1.8, &["CLK".to_string()]).is_err());
        assert!(capacitances(&points, 1e-11, 1e-15, 1.8, &["D".to_string()]).is_err());
        assert!(capacitances(&points, 2e-11, 1e-15, 1.8, &["CLK".to_string()]).is_err());
    }

    #[test]
    fn added_index_points_lie_inside_and_off_the_grid() {
        let lib = Shipped::parse(include_str!("../tests/cases/liberty/header.lib"), Path::new("header.lib")).unwrap();
        let view = lib.cell("case_dff").unwrap();
        let (slews, loads) = grid(&view, &[0.5], &[0.03]).unwrap();
        assert_eq!(slews, vec![0.02, 0.5, 1.2]);
        assert_eq!(loads, vec![0.001, 0.01, 0.03, 0.1]);
        assert!(grid(&view, &[1.5], &[]).is_err());
        assert!(grid(&view, &[], &[0.01]).is_err());
    }
}
