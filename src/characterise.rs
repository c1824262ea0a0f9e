use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::bench::{self, Bench, Driver, EDGE, Flop, Point, PointResult, Thresholds, same};
use crate::card;
use crate::compare;
use crate::constraint;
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
    pub between: Vec<Between>,
    /// recovery, removal and pulse width from the fitted cards, each against the full models
    pub constraints: Vec<constraint::Value>,
    pub comparisons: Vec<compare::Comparison>,
    /// constraint tables left out of the fragment, each with its worst point
    pub left_out: Vec<String>,
    /// Wall time of the pool run that made every corner of this cell
    pub wall_seconds: f64,
}

/// The worst point between the grid of one table: the measured value against the table
/// interpolated there, as OpenSTA reads it.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Between {
    pub table: String,
    pub points: usize,
    pub slew: f64,
    pub load: f64,
    pub measured: f64,
    pub interpolated: f64,
    /// error over its bound (5 % or 2 ps of the measured value); above 1 misses
    pub share: f64,
    /// the largest error of the table between its grid points, in percent of the measured value
    pub largest_pct: f64,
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

/// The netlist's text, and its absolute path as a deck includes it.
fn netlist_for_deck(netlist: &Path) -> Result<(String, String)> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    Ok((text, std::path::absolute(netlist)?.display().to_string()))
}

pub fn bench_for(config: &Config, header: &Header, view: &CellView, corner: &Corner, models: &str, netlist: &Path, label: &str) -> Result<Bench> {
    let flop = Flop::of(view)?;
    let (text, path) = netlist_for_deck(netlist)?;
    let title = format!("{} {} {label}", view.name, corner.name);
    let deck = bench::deck(&title, models, &text, &path, view, &flop, corner.temp, corner.vdd, &config.liberty.options)?;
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

/// The kit's own models at the corner's process, for the direct runs.
pub fn full_models(config: &Config, corner: &Corner) -> Result<String> {
    let lib = crate::kit::lib_path(&pdk_root(), &config.kit)?;
    Ok(format!(".lib {} {}", lib.display(), corner.process))
}

/// The constraint bench of one corner and card set, loaded with the smallest load of the grid.
#[allow(clippy::too_many_arguments)]
pub fn constraint_bench_for(config: &Config, header: &Header, view: &CellView, corner: &Corner, models: &str, netlist: &Path, label: &str, load: f64) -> Result<constraint::Bench> {
    let flop = Flop::of(view)?;
    let (text, path) = netlist_for_deck(netlist)?;
    let title = format!("{} {} {label} constraints", view.name, corner.name);
    let lib = &config.liberty;
    let deck = bench::deck_from(constraint::TEMPLATE, &title, models, &text, &path, view, &flop, corner.temp, corner.vdd, &lib.options, false)?;
    Ok(constraint::Bench {
        title,
        deck,
        vdd: corner.vdd,
        flop,
        thresholds: Thresholds::of(header),
        driver: Driver::of(header)?,
        degrade_pct: view.degrade_pct,
        load,
        lead: lib.lead_ns * 1e-9,
        settle: lib.settle_ns * 1e-9,
        steps_per_edge: lib.steps_per_edge,
        max_step: lib.constraint_max_step_ps * 1e-12,
        recovery_bracket: [lib.recovery_bracket_ns[0] * 1e-9, lib.recovery_bracket_ns[1] * 1e-9],
        pulse_margin: lib.pulse_margin_ns * 1e-9,
        resolution: lib.resolution_ps * 1e-12,
        trial_limit: lib.bisection_trials,
    })
}

/// One search on one corner's fitted cards or full models, in a pool of one worker.
#[allow(clippy::too_many_arguments)]
pub fn search_one(config: &Config, cards: &Path, build: &Path, corner: &str, cell: &str, kind: &str, related: f64, constrained: f64, full: bool) -> Result<constraint::Value> {
    let kind = constraint::Kind::ALL.into_iter().find(|k| k.key() == kind).ok_or_else(|| anyhow!("no constraint kind {kind}; the kinds are recovery, removal, clock_high, clock_low and clear_low"))?;
    let corner = config.corner(corner)?;
    let kit_root = pdk_root().join(&config.kit);
    let shipped = Shipped::open(&kit_root.join(&config.liberty.library))?;
    let header = shipped.header()?;
    let view = shipped.cell(cell)?;
    let netlist = extract(config, cell)?;
    let (models, label) = if full { (full_models(config, corner)?, "full models") } else { (card_models(&cards.join(&corner.name), config, corner.temp)?, "fitted cards") };
    let load = view.loads[0] * header.capacitance.scale;
    let bench = constraint_bench_for(config, &header, &view, corner, &models, &netlist, label, load)?;
    let scale = header.time.scale;
    let request = constraint::Request { kind, related: related * scale, constrained: constrained * scale };
    let pool = Pool::new(std::env::current_exe()?, 1, build.join("runs"));
    match pool.run(vec![(format!("{cell} {} {label} {}", corner.name, kind.key()), Job::Constraint { bench: Box::new(bench), requests: vec![request] })])?.pop() {
        Some(Reply::Constraint(mut values)) if values.len() == 1 => Ok(values.remove(0)),
        _ => bail!("the search came back as another kind of reply"),
    }
}

pub fn describe(value: &constraint::Value) -> String {
    let r = &value.request;
    let ns = |s: f64| format!("{:.4} ns", s * 1e9);
    let mut text = format!("{} at related {}, constrained {}: {} (", r.kind.name(), ns(r.related), ns(r.constrained), ns(value.value));
    if r.kind.is_pulse() && !value.pushout {
        text.push_str(&format!("the full swing time; a pulse of {} passes", ns(value.pass)));
    } else {
        text.push_str(&format!("{} passes, {} fails", ns(value.pass), ns(value.fail)));
    }
    text.push_str(&format!("), {} trials, {} halted early", value.trials, value.halted));
    if let Some(delay) = value.reference {
        text.push_str(&format!(", settled clock-to-output {}", ns(delay)));
    }
    text.push_str(&format!(", {:.1} s", value.seconds));
    text
}

/// Delay and transition of one output and arc at one point: the largest of the measured side
/// states, each on its own. The transition of the slowest state alone jumps where another
/// state becomes the slowest (6.2 % between grid points at -40 C), while the largest one is
/// continuous. Also gives the slowest state's name.
pub fn worst_state(result: &PointResult, output: &str, kind: &str, rise: bool) -> Result<(f64, f64, String, String)> {
    let candidates: Vec<_> = result.measured.iter().filter(|m| m.output == output && m.rise == rise && m.arc.starts_with(kind)).collect();
    let Some(slowest) = candidates.iter().max_by(|a, b| a.delay.total_cmp(&b.delay)) else {
        bail!("no {kind} arc of {output} {} at transition {:e} s and load {:e} F", if rise { "rising" } else { "falling" }, result.point.slew, result.point.load);
    };
    let transition = candidates.iter().map(|m| m.slew).fold(f64::NEG_INFINITY, f64::max);
    Ok((slowest.delay, transition, slowest.arc.clone(), slowest.related.clone()))
}

/// Tables of one output and arc, from the worst side states at each point.
pub fn tables(points: &[PointResult], slews: &[f64], loads: &[f64], output: &str, kind: &str, rise: bool) -> Result<ArcTables> {
    let mut delay = vec![vec![f64::NAN; loads.len()]; slews.len()];
    let mut transition = delay.clone();
    let mut states = vec![vec![String::new(); loads.len()]; slews.len()];
    let mut related = String::new();
    for result in points {
        let i = slews.iter().position(|s| same(*s, result.point.slew)).ok_or_else(|| anyhow!("a result at transition {:e} s is off the grid", result.point.slew))?;
        let j = loads.iter().position(|l| same(*l, result.point.load)).ok_or_else(|| anyhow!("a result at load {:e} F is off the grid", result.point.load))?;
        let (worst_delay, worst_transition, state, pin) = worst_state(result, output, kind, rise)?;
        delay[i][j] = worst_delay;
        transition[i][j] = worst_transition;
        states[i][j] = state;
        related = pin;
    }
    if delay.iter().flatten().chain(transition.iter().flatten()).any(|v| !v.is_finite()) {
        bail!("the {kind} tables of {output} miss a point");
    }
    Ok(ArcTables { output: output.to_string(), related, kind: kind.to_string(), rise, delay, transition, states })
}

/// Every point halfway between neighbouring indices, in either axis or both, that is not on the
/// grid.
pub fn between_points(slews: &[f64], loads: &[f64]) -> Vec<Point> {
    let fine = |axis: &[f64]| -> Vec<(f64, bool)> {
        let mut out = Vec::new();
        for (k, value) in axis.iter().enumerate() {
            out.push((*value, true));
            if let Some(next) = axis.get(k + 1) {
                out.push((0.5 * (value + next), false));
            }
        }
        out
    };
    let mut points = Vec::new();
    for (slew, slew_on_grid) in fine(slews) {
        for (load, load_on_grid) in fine(loads) {
            if !(slew_on_grid && load_on_grid) {
                points.push(Point { slew, load });
            }
        }
    }
    points
}

/// The worst between point of each table, and every point that misses 5 % or 2 ps.
pub fn check_between(tables: &[ArcTables], slews: &[f64], loads: &[f64], points: &[PointResult], bound: (f64, f64)) -> Result<(Vec<Between>, Vec<String>)> {
    let mut worst = Vec::new();
    let mut misses = Vec::new();
    for table in tables {
        for (what, values) in [("delay", &table.delay), ("transition", &table.transition)] {
            let name = format!("{} {} {} {what}", table.output, table.kind, if table.rise { "rise" } else { "fall" });
            let grid = crate::liberty::Table2::new(slews.to_vec(), loads.to_vec(), values.clone())?;
            let mut found: Option<Between> = None;
            let mut largest_pct = 0.0f64;
            for result in points {
                let (delay, transition, _, _) = worst_state(result, &table.output, &table.kind, table.rise)?;
                let measured = if what == "delay" { delay } else { transition };
                let interpolated = grid.at(result.point.slew, result.point.load)?;
                let allowed = (bound.0 / 100.0 * measured.abs()).max(bound.1);
                let share = (interpolated - measured).abs() / allowed;
                largest_pct = largest_pct.max(100.0 * (interpolated - measured).abs() / measured.abs());
                if share > 1.0 {
                    misses.push(format!(
                        "{name} at {:.4} ns, {:.3} fF: table {:.2} ps, ngspice {:.2} ps ({:+.2} %)",
                        result.point.slew * 1e9,
                        result.point.load * 1e15,
                        interpolated * 1e12,
                        measured * 1e12,
                        100.0 * (interpolated - measured) / measured
                    ));
                }
                if found.as_ref().is_none_or(|f| share > f.share) {
                    found = Some(Between { table: name.clone(), points: points.len(), slew: result.point.slew, load: result.point.load, measured, interpolated, share, largest_pct: 0.0 });
                }
            }
            let mut found = found.ok_or_else(|| anyhow!("no point between the grid of {name}"))?;
            found.largest_pct = largest_pct;
            worst.push(found);
        }
    }
    Ok((worst, misses))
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
    let corners = config.selected(&options.corners)?;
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

        let between = between_points(&slews_s, &loads_f);
        let flop = Flop::of(&view)?;
        let requests = compare::requests(&view, &flop, header.time.scale)?;
        let mut jobs = Vec::new();
        let mut constraint_jobs = Vec::new();
        let mut benches = Vec::new();
        for corner in &corners {
            let models = card_models(&options.cards.join(&corner.name), config, corner.temp).with_context(|| format!("cards of {}", corner.name))?;
            let bench = bench_for(config, &header, &view, corner, &models, &netlist, "fitted cards")?;
            let full = full_models(config, corner)?;
            for (label, models) in [("fitted cards", &models), ("full models", &full)] {
                let constraint_bench = constraint_bench_for(config, &header, &view, corner, models, &netlist, label, loads_f[0])?;
                for request in &requests {
                    let name = format!("{cell} {} {label} {} {:e} {:e}", corner.name, request.kind.key(), request.related, request.constrained);
                    constraint_jobs.push((name, Job::Constraint { bench: Box::new(constraint_bench.clone()), requests: vec![*request] }));
                }
            }
            for &slew in &slews_s {
                let points: Vec<Point> = loads_f.iter().map(|&load| Point { slew, load }).collect();
                jobs.push((format!("{cell} {} transition {slew:e}", corner.name), Job::Cell { bench: Box::new(bench.clone()), points }));
            }
            for chunk in between.chunks(loads_f.len()) {
                jobs.push((format!("{cell} {} between, transition {:e}", corner.name, chunk[0].slew), Job::Cell { bench: Box::new(bench.clone()), points: chunk.to_vec() }));
            }
            benches.push((bench, full));
        }
        let between_jobs = between.len().div_ceil(loads_f.len());
        let delay_jobs = jobs.len();
        jobs.extend(constraint_jobs);
        let mut failures = Vec::new();
        let started = std::time::Instant::now();
        let mut replies = pool.run(jobs)?;
        let wall = started.elapsed().as_secs_f64();
        let mut searched = replies.split_off(delay_jobs).into_iter().map(|reply| match reply {
            Reply::Constraint(mut values) if values.len() == 1 => Ok(values.remove(0)),
            _ => Err(anyhow!("a constraint job of {cell} came back as another kind")),
        });
        let mut replies = replies.into_iter();

        for (corner, (bench, full)) in corners.iter().zip(&benches) {
            let mut points = Vec::new();
            let mut between_results = Vec::new();
            for index in 0..slews_s.len() + between_jobs {
                match replies.next() {
                    Some(Reply::Cell(results)) if index < slews_s.len() => points.extend(results),
                    Some(Reply::Cell(results)) => between_results.extend(results),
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
            let bound = (config.liberty.between_pct, config.liberty.between_ps * 1e-12);
            let (worst_between, misses) = check_between(&arc_tables, &slews_s, &loads_f, &between_results, bound)?;

            // CONSTRAINTS
            let fitted = (&mut searched).take(requests.len()).collect::<Result<Vec<_>>>()?;
            let direct = (&mut searched).take(requests.len()).collect::<Result<Vec<_>>>()?;
            if fitted.len() != requests.len() || direct.len() != requests.len() {
                bail!("the constraint jobs of {cell} at {} came back short", corner.name);
            }
            let record = compare::Direct { cell: cell.clone(), corner: corner.name.clone(), models: full.clone(), values: direct.clone() };
            let direct_path = compare::direct_path(&options.build.join("direct"), &corner.name, cell);
            std::fs::create_dir_all(direct_path.parent().unwrap())?;
            std::fs::write(&direct_path, serde_json::to_string_pretty(&record)?)?;
            let pairs: Vec<(constraint::Request, f64)> = fitted.iter().map(|v| (v.request, v.value)).collect();
            let comparisons = compare::compare(&pairs, &direct, &compare::Bounds::of(config))?;
            let missed = compare::misses(&comparisons);
            let left_out: Vec<String> = missed
                .values()
                .map(|worst| format!("{} {}", compare::key(cell, &corner.name, worst.request.kind), compare::line(&corner.name, worst)))
                .collect();
            let omit: Vec<constraint::Kind> = missed.keys().copied().collect();
            let groups = compare::groups(&view, &flop, &pairs, header.time.scale, &omit)?;

            let report = CellReport {
                cell: cell.clone(),
                corner: corner.name.clone(),
                slews: slews_s.clone(),
                loads: loads_f.clone(),
                points,
                tables: arc_tables,
                capacitance,
                between: worst_between,
                constraints: fitted,
                comparisons,
                left_out,
                wall_seconds: wall,
            };
            let folder = options.build.join("liberty").join(&corner.name);
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join(format!("{cell}.json")), serde_json::to_string_pretty(&report)?)?;
            if !misses.is_empty() {
                let stale = options.out.join(&corner.name).join(format!("{cell}.lib"));
                if stale.exists() {
                    std::fs::remove_file(&stale).with_context(|| format!("cannot remove {}", stale.display()))?;
                }
                failures.push(format!("{cell} at {} misses between its grid points, so its Liberty is not written:\n  {}", corner.name, misses.join("\n  ")));
                reports.push(report);
                continue;
            }
            let text = render(&report, &header, &view, &variables, area, corner, &slews, &loads, &options.generator, groups)?;
            let folder = options.out.join(&corner.name);
            std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
            let path = folder.join(format!("{cell}.lib"));
            std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
            reports.push(report);
        }
        if !failures.is_empty() {
            print_reports(&reports);
            bail!("{}", failures.join("\n"));
        }
    }
    Ok(reports)
}

#[allow(clippy::too_many_arguments)]
pub fn render(report: &CellReport, header: &Header, view: &CellView, variables: &[String; 2], area: f64, corner: &Corner, slews: &[f64], loads: &[f64], generator: &str, constraints: Vec<liberty::ConstraintOut>) -> Result<String> {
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
        constraints,
    };
    written.render()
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
    println!("constraints, fitted cards against full models, the largest difference of each kind:");
    println!("  {}", compare::HEADING);
    for report in reports {
        for kind in constraint::Kind::ALL {
            let worst = report.comparisons.iter().filter(|c| c.request.kind == kind).max_by(|a, b| (a.error().abs() / a.allowed).total_cmp(&(b.error().abs() / b.allowed)));
            let values: Vec<&constraint::Value> = report.constraints.iter().filter(|v| v.request.kind == kind).collect();
            let trials: usize = values.iter().map(|v| v.trials).sum();
            let most = values.iter().map(|v| v.trials).max().unwrap_or(0);
            if let Some(worst) = worst {
                println!("  {}   {} values, {:.1} trials a value, {most} at most", compare::line(&report.corner, worst), values.len(), trials as f64 / values.len().max(1) as f64);
            }
        }
        for row in &report.left_out {
            println!("  left out of the fragment: {row}");
        }
    }
    println!("worst point between the grid, error over its bound (5 % or 2 ps), and the largest error in %:");
    for report in reports {
        for between in &report.between {
            println!(
                "  {:<14} {:<28} {:.2} at {:.4} ns, {:.3} fF ({:.2} ps against {:.2} ps, {} points), largest {:.2} %",
                report.corner,
                between.table,
                between.share,
                between.slew * 1e9,
                between.load * 1e15,
                between.interpolated * 1e12,
                between.measured * 1e12,
                between.points,
                between.largest_pct
            );
        }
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
    fn the_largest_delay_and_transition_over_side_states_set_the_entry_in_either_order() {
        let slow = clear("clear clock=0 data=1", 2.0e-10, 5.0e-11);
        let fast = clear("clear clock=1 data=1", 1.5e-10, 6.0e-11);
        for measured in [vec![slow.clone(), fast.clone()], vec![fast.clone(), slow.clone()]] {
            let points = vec![result(1e-11, 1e-15, measured)];
            let t = tables(&points, &[1e-11], &[1e-15], "Q", "clear", false).unwrap();
            assert_eq!(t.delay[0][0], 2.0e-10);
            assert_eq!(t.transition[0][0], 6.0e-11);
            assert_eq!(t.states[0][0], "clear clock=0 data=1");
        }
        // a missing point or arc fails
        let points = vec![result(1e-11, 1e-15, vec![slow])];
        assert!(tables(&points, &[1e-11], &[1e-15, 2e-15], "Q", "clear", false).is_err());
        assert!(tables(&points, &[1e-11], &[1e-15], "Q", EDGE, true).is_err());
        assert!(tables(&points, &[2e-11], &[1e-15], "Q", "clear", false).is_err());
    }

    #[test]
    fn between_points_halve_every_interval_and_leave_the_grid_out() {
        let points = between_points(&[1.0, 2.0, 4.0], &[10.0, 30.0]);
        // a 5 by 3 fine grid less the 3 by 2 grid
        assert_eq!(points.len(), 15 - 6);
        assert!(points.contains(&Point { slew: 3.0, load: 20.0 }));
        assert!(points.contains(&Point { slew: 4.0, load: 20.0 }));
        assert!(!points.contains(&Point { slew: 2.0, load: 30.0 }));
    }

    /// A table whose corners all differ, and one point between them that is measured off the
    /// table's plane by a chosen amount.
    fn between_case(measured_delay: f64) -> (Vec<ArcTables>, Vec<PointResult>) {
        let table = ArcTables {
            output: "Q".into(),
            related: "RESET_B".into(),
            kind: "clear".into(),
            rise: false,
            delay: vec![vec![100e-12, 300e-12], vec![200e-12, 600e-12]],
            transition: vec![vec![40e-12, 80e-12], vec![50e-12, 120e-12]],
            states: vec![vec![String::new(); 2]; 2],
        };
        // interpolated at the centre: delay 300 ps, transition 72.5 ps
        let point = result(1.5e-11, 1.5e-15, vec![clear("clear clock=0 data=0", measured_delay, 72.5e-12)]);
        (vec![table], vec![point])
    }

    #[test]
    fn a_point_between_the_grid_is_judged_against_5_percent_or_2_ps() {
        let bound = (5.0, 2e-12);
        // the table gives 300 ps; 5 % of the measured value allows 285.7 to 315.8 ps
        for (measured, misses) in [(300e-12 / 0.951, 0), (300e-12 / 0.949, 1), (300e-12 / 1.049, 0), (300e-12 / 1.051, 1)] {
            let (tables, points) = between_case(measured);
            let (worst, found) = check_between(&tables, &[1e-11, 2e-11], &[1e-15, 2e-15], &points, bound).unwrap();
            assert_eq!(found.len(), misses, "{measured:e}: {found:?}");
            assert_eq!(worst.len(), 2);
            assert!((worst[0].interpolated - 300e-12).abs() < 1e-18);
        }
        // below 40 ps the 2 ps floor rules
        let mut tables = between_case(300e-12).0;
        tables[0].delay = vec![vec![10e-12, 12e-12], vec![14e-12, 16e-12]];
        let inside = vec![result(1.5e-11, 1.5e-15, vec![clear("clear clock=0 data=0", 14.9e-12, 72.5e-12)])];
        assert!(check_between(&tables, &[1e-11, 2e-11], &[1e-15, 2e-15], &inside, bound).unwrap().1.is_empty());
        let past = vec![result(1.5e-11, 1.5e-15, vec![clear("clear clock=0 data=0", 10.9e-12, 72.5e-12)])];
        assert_eq!(check_between(&tables, &[1e-11, 2e-11], &[1e-15, 2e-15], &past, bound).unwrap().1.len(), 1);
        // a point off the table, or one without the arc, fails
        let outside = vec![result(3e-11, 1.5e-15, vec![clear("clear clock=0 data=0", 300e-12, 72.5e-12)])];
        assert!(check_between(&tables, &[1e-11, 2e-11], &[1e-15, 2e-15], &outside, bound).is_err());
        let empty = vec![result(1.5e-11, 1.5e-15, Vec::new())];
        assert!(check_between(&tables, &[1e-11, 2e-11], &[1e-15, 2e-15], &empty, bound).is_err());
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
