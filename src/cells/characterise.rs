use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::cards::card;
use crate::cells::bench::{self, Bench, Driver, EDGE, Flop, Point, PointResult, Thresholds, same};
use crate::cells::compare;
use crate::cells::index;
use crate::cells::record;
use crate::cells::constraint;
use crate::cells::liberty::{self, Arc2, CellView, Header, InputPin, OutputPin, Shipped, Timing, Written};
use crate::config::{Config, Corner, pdk_root};
use crate::spice::ngspice::Session;
use crate::spice::pool::{Pool, Task, keep_loaded};

// JOBS OF THE CELL FLOW

/// What a worker of the cell flow does: transients of the delay bench at some points, or
/// constraint searches on one constraint bench.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum Job {
    Cell { bench: Box<Bench>, points: Vec<Point> },
    /// searches, each with the hint of the other card set's search there where it is known;
    /// with `follow`, a search without one starts from the searches of its table row found
    /// before it in the same job
    Constraint { bench: Box<constraint::Bench>, requests: Vec<constraint::Request>, hints: Vec<Option<constraint::Hint>>, follow: bool },
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum Reply {
    Cell(Vec<PointResult>),
    Constraint(Vec<constraint::Value>),
}

impl Task for Job {
    type Reply = Reply;
    const KIND: &'static str = "cells";

    fn work(&self, session: &Session, _folder: &Path, loaded: &mut Option<String>) -> Result<Reply> {
        match self {
            Job::Cell { bench, points } => {
                keep_loaded(session, &bench.deck, loaded)?;
                let results = points.iter().map(|point| bench.run(session, point)).collect::<Result<Vec<_>>>()?;
                Ok(Reply::Cell(results))
            }
            Job::Constraint { bench, requests, hints, follow } => {
                keep_loaded(session, &bench.deck, loaded)?;
                bench.prepare(session)?;
                let mut values = Vec::new();
                for (k, request) in requests.iter().enumerate() {
                    let hint = hints.get(k).copied().flatten().or_else(|| if *follow { constraint::foreseen(&values, request) } else { None });
                    values.push(bench.search(session, request, hint)?);
                }
                Ok(Reply::Constraint(values))
            }
        }
    }
}

pub struct Options {
    pub corners: Vec<String>,
    pub cards: PathBuf,
    pub out: PathBuf,
    pub build: PathBuf,
    pub generator: String,
    /// only the configuration's fixed sample, one corner of each cell
    pub sample: bool,
}

/// Every figure of one cell at one corner, in SI units, as the Liberty and the report take them.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellReport {
    pub cell: String,
    pub corner: String,
    pub slews: Vec<f64>,
    /// each output's load index (F)
    pub loads: Vec<(String, Vec<f64>)>,
    pub points: Vec<PointResult>,
    /// (output, arc kind, output rises) and its delay and transition tables [slew][load] in s
    pub tables: Vec<ArcTables>,
    /// (pin, rise capacitance, fall capacitance) in F
    pub capacitance: Vec<(String, f64, f64)>,
    pub between: Vec<Between>,
    /// recovery, removal and pulse width in each state from the fitted cards, each table point
    /// against the full models
    pub constraints: Vec<constraint::Value>,
    pub comparisons: Vec<compare::Comparison>,
    /// pin capacitance with both card sets
    pub capacitance_comparisons: Vec<compare::PinComparison>,
    /// every point between the constraint index points, where the whole run measured them
    pub between_constraints: Vec<compare::BetweenPoint>,
    pub limits: Vec<Limit>,
    /// every arc that misses, with its worst point; one keeps the whole fragment out
    pub misses: Vec<String>,
    /// Wall time of the pool runs that made every corner of this cell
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

impl Between {
    pub fn misses(&self) -> bool {
        self.share > 1.0
    }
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

/// The index of a cell: the shipped grid with the configured points added, the loads to each
/// output's own index.
pub fn grid(view: &CellView, extra_slews: &[f64], extra_loads: &[f64]) -> Result<(Vec<f64>, Vec<(String, Vec<f64>)>)> {
    let merge = liberty::merge_index;
    let loads = view.loads.iter().map(|(output, loads)| Ok((output.clone(), merge(loads, extra_loads, "load")?))).collect::<Result<Vec<_>>>()?;
    if loads.iter().any(|(_, l)| l.len() != loads[0].1.len()) {
        bail!("an added load point falls outside the index of one output and inside another's");
    }
    Ok((merge(&view.slews, extra_slews, "slew")?, loads))
}

/// The least load of any output, which the constraint benches put on every output.
pub fn smallest_load(view: &CellView) -> Result<f64> {
    view.loads.iter().map(|(_, l)| l[0]).reduce(f64::min).ok_or_else(|| anyhow!("{} has no output load index", view.name))
}

/// Runs the configured extraction into a fresh folder beside the netlist, and renames its netlist
/// into place only once it is written, so that a failed extraction leaves the last one whole.
pub fn extract(config: &Config, cell: &str) -> Result<PathBuf> {
    let path = record::netlist_path(config, cell);
    let folder = path.parent().filter(|f| !f.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let name = path.file_name().ok_or_else(|| anyhow!("liberty.netlist {} names no file", path.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make the netlist folder {}", folder.display()))?;
    // one folder a call, since tests extract from several threads of one process
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let fresh = folder.join(format!(".extract-{cell}-{}-{call}", std::process::id()));
    if fresh.exists() {
        std::fs::remove_dir_all(&fresh).with_context(|| format!("cannot empty {}", fresh.display()))?;
    }
    std::fs::create_dir_all(&fresh).with_context(|| format!("cannot make {}", fresh.display()))?;
    let to = fresh.display().to_string();
    let words: Vec<String> = config.liberty.extract.iter().map(|w| w.replace("{cell}", cell).replace("{to}", &to)).collect();
    let (program, arguments) = words.split_first().ok_or_else(|| anyhow!("liberty.extract is empty"))?;
    // the child reads the kit from another working folder, so it gets the absolute path
    let output = std::process::Command::new(program).args(arguments).env("PDK_ROOT", pdk_root()?).output().with_context(|| format!("cannot run {program}"))?;
    let command = words.join(" ");
    if !output.status.success() {
        bail!("'{command}' failed ({}); its standard output ends: {}; its standard error ends: {}; its files are in {to}", output.status, last_lines(&output.stdout), last_lines(&output.stderr));
    }
    let written = fresh.join(name);
    if !written.is_file() {
        bail!("'{command}' wrote no {}; its standard output ends: {}; its files are in {to}", written.display(), last_lines(&output.stdout));
    }
    std::fs::rename(&written, &path).with_context(|| format!("cannot move {} onto {}", written.display(), path.display()))?;
    std::fs::remove_dir_all(&fresh).with_context(|| format!("cannot remove {}", fresh.display()))?;
    Ok(path)
}

/// The last lines of a child's stream, on one line, or a word that says it was empty.
pub fn last_lines(stream: &[u8]) -> String {
    let text = String::from_utf8_lossy(stream);
    let lines: Vec<&str> = text.lines().map(str::trim).filter(|l| !l.is_empty()).collect();
    if lines.is_empty() {
        return "(nothing)".into();
    }
    lines[lines.len().saturating_sub(4)..].join(" | ")
}

/// Includes of every card of a corner, refused unless they sit at the corner's temperature and
/// were fitted on the kit under PDK_ROOT.
pub fn card_models(cards: &Path, config: &Config, temp: f64) -> Result<String> {
    card::check_stamps(cards, config)?;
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
    record::kit_models(config, corner)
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
        hint_margin: lib.hint_ps * 1e-12,
    })
}

/// One search on one corner's fitted cards or full models, in a pool of one worker.
#[allow(clippy::too_many_arguments)]
pub fn search_one(config: &Config, cards: &Path, build: &Path, corner: &str, cell: &str, kind: &str, related: f64, constrained: f64, full: bool) -> Result<constraint::Value> {
    let (kind, state) = constraint::parse_key(kind)?;
    let corner = config.corner(corner)?;
    let kit_root = pdk_root()?.join(&config.kit);
    let shipped = Shipped::open(&kit_root.join(&config.liberty.library))?;
    let header = shipped.header()?;
    for (option, value) in [("--related", related), ("--constrained", constrained)] {
        check_transition(&header, option, value)?;
    }
    let view = shipped.cell(cell)?;
    Flop::of(&view)?;
    let (models, label) = if full { (full_models(config, corner)?, "full models") } else { (card_models(&cards.join(&corner.name), config, corner.temp)?, "fitted cards") };
    let netlist = extract(config, cell)?;
    let load = smallest_load(&view)? * header.capacitance.scale;
    let bench = constraint_bench_for(config, &header, &view, corner, &models, &netlist, label, load)?;
    let scale = header.time.scale;
    let request = constraint::Request { kind, related: related * scale, constrained: constrained * scale, state };
    let pool = Pool::new(std::env::current_exe()?, 1, build.join("runs"));
    match pool.run(vec![(format!("{cell} {} {label} {}", corner.name, kind.key()), Job::Constraint { bench: Box::new(bench), requests: vec![request], hints: Vec::new(), follow: false })])?.pop() {
        Some(Reply::Constraint(mut values)) if values.len() == 1 => Ok(values.remove(0)),
        _ => bail!("the search came back as another kind of reply"),
    }
}

/// A transition that the library's driver waveform covers, in its time unit, or an error that
/// names the option and the range.
pub fn check_transition(header: &Header, option: &str, value: f64) -> Result<()> {
    let axis = &header.waveform.table.x;
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if !(value >= first && value <= last) {
        let unit = &header.time.text;
        let unit = unit.strip_prefix('1').filter(|rest| rest.starts_with(|c: char| c.is_ascii_alphabetic())).map(str::to_string).unwrap_or_else(|| format!("x {unit}"));
        bail!("{option} {value} lies outside the transitions of the library's driver waveform, {first} to {last} {unit}");
    }
    Ok(())
}

/// A search as `ifcard search` prints it: one line a trial, then the value and its search.
pub fn describe(value: &constraint::Value) -> String {
    let r = &value.request;
    let ns = |s: f64| format!("{:.4} ns", s * 1e9);
    let mut text = String::new();

    // TRIALS
    let x = if r.kind.is_pulse() { "width" } else { "offset" };
    for (index, tried) in value.tried.iter().enumerate() {
        let delay = tried.clock_to_q.map(|d| format!("{:.3} ps", d * 1e12)).unwrap_or_else(|| "-".into());
        let margin = tried.margin.map(|m| format!("{m:.4}")).unwrap_or_else(|| "-".into());
        text.push_str(&format!("trial {:>2}: {x} {:>10.6} ns, {}, clock-to-Q {delay}, margin {margin}\n", index + 1, tried.x * 1e9, if tried.pass { "pass" } else { "fail" }));
    }

    // SUMMARY
    let state = if r.state == constraint::State::Any { String::new() } else { format!(" {}", r.state.describe()) };
    text.push_str(&format!("{}{state} at related {}, constrained {}: {} (", r.kind.name(), ns(r.related), ns(r.constrained), ns(value.value)));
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
        bail!("no {kind} arc of {output} {} at {}", if rise { "rising" } else { "falling" }, result.point.describe());
    };
    let transition = candidates.iter().map(|m| m.slew).fold(f64::NEG_INFINITY, f64::max);
    Ok((slowest.delay, transition, slowest.arc.clone(), slowest.related.clone()))
}

/// Tables of one output and arc, from the worst side states at each point. `position` is the
/// output's place among the loads of a point.
pub fn tables(points: &[PointResult], slews: &[f64], loads: &[f64], position: usize, output: &str, kind: &str, rise: bool) -> Result<ArcTables> {
    let mut delay = vec![vec![f64::NAN; loads.len()]; slews.len()];
    let mut transition = delay.clone();
    let mut states = vec![vec![String::new(); loads.len()]; slews.len()];
    let mut related = String::new();
    for result in points {
        let i = slews.iter().position(|s| same(*s, result.point.slew)).ok_or_else(|| anyhow!("a result at transition {:e} s is off the grid", result.point.slew))?;
        let load = *result.point.loads.get(position).ok_or_else(|| anyhow!("a result has no load for {output}"))?;
        let j = loads.iter().position(|l| same(*l, load)).ok_or_else(|| anyhow!("a result at load {load:e} F on {output} is off the grid"))?;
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
/// grid. Each output takes the same position in its own load index.
pub fn between_points(slews: &[f64], loads: &[(String, Vec<f64>)]) -> Vec<Point> {
    let fine = index::fine;
    let columns: Vec<Vec<(f64, bool)>> = loads.iter().map(|(_, l)| fine(l)).collect();
    let mut points = Vec::new();
    for (slew, slew_on_grid) in fine(slews) {
        for j in 0..columns.first().map_or(0, Vec::len) {
            let load_on_grid = columns[0][j].1;
            if !(slew_on_grid && load_on_grid) {
                points.push(Point { slew, loads: columns.iter().map(|c| c[j].0).collect() });
            }
        }
    }
    points
}

/// The worst point between the grid of each table, against 5 % or 2 ps.
pub fn check_between(tables: &[ArcTables], slews: &[f64], loads: &[(String, Vec<f64>)], points: &[PointResult], bound: (f64, f64)) -> Result<Vec<Between>> {
    let mut worst = Vec::new();
    for table in tables {
        let position = loads.iter().position(|(p, _)| *p == table.output).ok_or_else(|| anyhow!("no load index of {}", table.output))?;
        for (what, values) in [("delay", &table.delay), ("transition", &table.transition)] {
            let name = format!("{} {} {} {what}", table.output, table.kind, if table.rise { "rise" } else { "fall" });
            let grid = crate::cells::liberty::Table2::new(slews.to_vec(), loads[position].1.clone(), values.clone())?;
            let mut found: Option<Between> = None;
            let mut largest_pct = 0.0f64;
            for result in points {
                let (delay, transition, _, _) = worst_state(result, &table.output, &table.kind, table.rise)?;
                let measured = if what == "delay" { delay } else { transition };
                let load = *result.point.loads.get(position).ok_or_else(|| anyhow!("a point between the grid has no load for {}", table.output))?;
                let interpolated = grid.at(result.point.slew, load)?;
                let allowed = (bound.0 / 100.0 * measured.abs()).max(bound.1);
                let share = (interpolated - measured).abs() / allowed;
                largest_pct = largest_pct.max(100.0 * (interpolated - measured).abs() / measured.abs());
                if found.as_ref().is_none_or(|f| share > f.share) {
                    found = Some(Between { table: name.clone(), points: points.len(), slew: result.point.slew, load, measured, interpolated, share, largest_pct: 0.0 });
                }
            }
            let mut found = found.ok_or_else(|| anyhow!("no point between the grid of {name}"))?;
            found.largest_pct = largest_pct;
            worst.push(found);
        }
    }
    Ok(worst)
}

/// Rise and fall capacitance of each input pin: the driver's charge over the swing, at the
/// smallest loads and the configured transition.
pub fn capacitances(points: &[PointResult], slew: f64, loads: &[f64], vdd: f64, inputs: &[String]) -> Result<Vec<(String, f64, f64)>> {
    let point = points
        .iter()
        .find(|p| same(p.point.slew, slew) && p.point.loads.len() == loads.len() && p.point.loads.iter().zip(loads).all(|(a, b)| same(*a, *b)))
        .ok_or_else(|| anyhow!("no point at transition {slew:e} s and loads {loads:?} F for the pin capacitance"))?;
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

// OUTPUT LIMITS

/// The load at which an output's transition reaches max_transition at the largest input
/// transition, and the transient that checks it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Limit {
    pub output: String,
    /// the arc and edge whose transition table sets the limit
    pub kind: String,
    pub rise: bool,
    pub slew: f64,
    pub max_transition: f64,
    pub max_capacitance: f64,
    /// false where no table reaches max_transition on the grid, so the grid's last load is written
    pub reached: bool,
    /// the transition of that arc and edge in the transient at max_capacitance
    pub measured: Option<f64>,
}

impl Limit {
    fn edge(&self) -> String {
        format!("{} {} {}", self.output, self.kind, if self.rise { "rise" } else { "fall" })
    }

    /// The transient's transition against max_transition, in percent.
    pub fn error_pct(&self) -> Result<f64> {
        match self.measured {
            Some(measured) if measured.is_finite() => Ok(100.0 * (measured - self.max_transition) / self.max_transition),
            _ => bail!("{} has no transient at max_capacitance {:e} F", self.edge(), self.max_capacitance),
        }
    }

    /// On the limit within `pct` where the grid reaches it, at or below it where the last load
    /// is written.
    pub fn holds(&self, pct: f64) -> Result<bool> {
        let error = self.error_pct()?;
        Ok(if self.reached { error.abs() <= pct } else { error <= 0.0 })
    }

    pub fn describe(&self) -> String {
        let set_by = if self.reached { format!("{} transition reaches the limit", self.edge()) } else { format!("the grid's last load, {} transition stays below the limit", self.edge()) };
        let measured = self.measured.map(|m| format!("{:.4} ns", m * 1e9)).unwrap_or_else(|| "not run".into());
        let error = self.error_pct().map(|e| format!(" ({e:+.3} %)")).unwrap_or_default();
        format!(
            "{} max_capacitance {:.5} pF ({set_by}), transient at input transition {:.4} ns: {measured} against max_transition {:.4} ns{error}",
            self.output,
            self.max_capacitance * 1e12,
            self.slew * 1e9,
            self.max_transition * 1e9
        )
    }
}

/// max_capacitance of an output: the smaller of the grid's last load and the least load at which
/// one of its transition tables, at the largest input transition, reaches `max_transition`. The
/// load is interpolated linearly between the two loads that bracket the crossing.
pub fn max_capacitance(tables: &[ArcTables], output: &str, slews: &[f64], loads: &[f64], max_transition: f64) -> Result<Limit> {
    let own: Vec<&ArcTables> = tables.iter().filter(|t| t.output == output).collect();
    if own.is_empty() {
        bail!("no transition table of {output} to set its max_capacitance");
    }
    let (Some(&slew), Some(&last)) = (slews.last(), loads.last()) else { bail!("the grid is empty") };
    let mut least: Option<Limit> = None;
    let mut largest: Option<(f64, &ArcTables)> = None;
    for table in own {
        let what = format!("{output} {} {} transition", table.kind, if table.rise { "rise" } else { "fall" });
        let row = match table.transition.last() {
            Some(row) if table.transition.len() == slews.len() && row.len() == loads.len() => row,
            _ => bail!("the {what} table is not {} by {}", slews.len(), loads.len()),
        };
        if row.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
            bail!("the {what} table holds a value that is not a positive number");
        }
        if row[0] >= max_transition {
            bail!("the {what} is {:e} s at the smallest load, at or past max_transition {max_transition:e} s", row[0]);
        }
        if largest.is_none_or(|(value, _)| row[row.len() - 1] > value) {
            largest = Some((row[row.len() - 1], table));
        }
        let Some(j) = row.iter().position(|v| *v >= max_transition) else { continue };
        let load = loads[j - 1] + (max_transition - row[j - 1]) / (row[j] - row[j - 1]) * (loads[j] - loads[j - 1]);
        if least.as_ref().is_none_or(|l| load < l.max_capacitance) {
            least = Some(Limit { output: output.into(), kind: table.kind.clone(), rise: table.rise, slew, max_transition, max_capacitance: load, reached: true, measured: None });
        }
    }
    Ok(least.unwrap_or_else(|| {
        let (_, table) = largest.expect("an output with a table has a largest transition");
        Limit { output: output.into(), kind: table.kind.clone(), rise: table.rise, slew, max_transition, max_capacitance: last, reached: false, measured: None }
    }))
}

// ARCS THAT MISS

/// Every arc of a cell at a corner that misses, each with its worst point and error: a table
/// between its grid points, a constraint kind against the full models, an output limit.
pub fn arc_misses(between: &[Between], bound: (f64, f64), comparisons: &[compare::Comparison], flop: &Flop, limits: &[Limit], limit_pct: f64) -> Result<Vec<String>> {
    let mut out = Vec::new();
    for worst in between.iter().filter(|b| b.misses()) {
        out.push(format!(
            "{} between the grid points {:+.2} % at {:.4} ns, {:.3} fF (table {:.2} ps, ngspice {:.2} ps), bound {} % or {} ps",
            worst.table,
            100.0 * (worst.interpolated - worst.measured) / worst.measured,
            worst.slew * 1e9,
            worst.load * 1e15,
            worst.interpolated * 1e12,
            worst.measured * 1e12,
            bound.0,
            bound.1 * 1e12
        ));
    }
    for worst in compare::misses(comparisons).values() {
        out.push(compare::miss_text(worst, flop));
    }
    for limit in limits {
        if !limit.holds(limit_pct)? {
            let bound = if limit.reached { format!("bound {limit_pct} %") } else { "bound: at most the limit".into() };
            out.push(format!("{}, {bound}", limit.describe()));
        }
    }
    Ok(out)
}

/// The worst point of each constraint kind between the index points that misses its bound against
/// the full models.
pub fn between_misses(points: &[compare::BetweenPoint], flop: &Flop) -> Vec<String> {
    let mut worst: BTreeMap<constraint::Kind, &compare::BetweenPoint> = BTreeMap::new();
    for point in points.iter().filter(|p| p.misses()) {
        let share = |p: &compare::BetweenPoint| (p.table - p.direct).abs() / p.allowed;
        if worst.get(&point.request.kind).is_none_or(|w| share(point) > share(w)) {
            worst.insert(point.request.kind, point);
        }
    }
    worst.values().map(|p| p.describe(flop)).collect()
}

/// Writes the fragment, and a sample pair's fragment view cut to the rows given with it, where no
/// arc misses, together with the records. Otherwise a stale fragment or view is removed as the
/// records are written, and the row that the corner needs on the
/// pending list comes back, followed by the misses.
pub fn place(fragments: &[(PathBuf, Option<&Vec<f64>>)], row: &str, misses: &[String], records: &[(PathBuf, String)], render: impl Fn(Option<&Vec<f64>>) -> Result<String>) -> Result<Option<String>> {
    let mut files: Vec<(PathBuf, Option<String>)> = records.iter().map(|(p, text)| (p.clone(), Some(text.clone()))).collect();
    for (path, rows) in fragments {
        let fragment = if misses.is_empty() { Some(render(*rows)?) } else { None };
        files.push((path.clone(), fragment));
    }
    write_together(&files)?;
    Ok((!misses.is_empty()).then(|| absent_line(row, misses)))
}

/// Writes every file with a text to a temporary file beside it, and only once all are written
/// renames them into place and removes the files without one, so that a failed write leaves the
/// old set as it was.
pub fn write_together(files: &[(PathBuf, Option<String>)]) -> Result<()> {
    let temporary = |path: &Path| -> Result<PathBuf> {
        let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
        Ok(path.with_file_name(format!(".{}.new", name.to_string_lossy())))
    };
    let write = |path: &Path, text: &str| -> Result<PathBuf> {
        if let Some(folder) = path.parent().filter(|f| !f.as_os_str().is_empty()) {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        }
        let temp = temporary(path)?;
        std::fs::write(&temp, text).with_context(|| format!("cannot write {}", temp.display()))?;
        Ok(temp)
    };
    let mut written: Vec<(PathBuf, &Path)> = Vec::new();
    for (path, text) in files {
        let Some(text) = text else { continue };
        match write(path, text) {
            Ok(temp) => written.push((temp, path)),
            Err(error) => {
                for (temp, _) in &written {
                    let _ = std::fs::remove_file(temp);
                }
                return Err(error.context("nothing of the set was replaced"));
            }
        }
    }
    for (temp, path) in &written {
        std::fs::rename(temp, path).with_context(|| format!("cannot move {} onto {}", temp.display(), path.display()))?;
    }
    for (path, _) in files.iter().filter(|(_, text)| text.is_none()) {
        if path.try_exists().with_context(|| format!("cannot look for {}", path.display()))? {
            std::fs::remove_file(path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }
    Ok(())
}

/// A file that a run will replace must be a file that may be replaced: a read-only one is the
/// user's and is refused, even where the run could rename over it.
pub fn check_replaceable(path: &Path) -> Result<()> {
    let Ok(metadata) = std::fs::symlink_metadata(path) else { return Ok(()) };
    if metadata.is_dir() {
        bail!("{} is a folder, where the run writes a file", path.display());
    }
    if metadata.permissions().readonly() {
        bail!("{} is read-only: make it writable or remove it, and run again", path.display());
    }
    std::fs::OpenOptions::new().write(true).open(path).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

/// Every configured cell's roles, cards and files, checked before the first job, so that a cell
/// that cannot be characterised or a file that cannot be written stops the run at its start.
fn preflight(config: &Config, options: &Options, shipped: &Shipped, lef: &str) -> Result<()> {
    for cell in &config.liberty.cells {
        let view = shipped.cell(cell)?;
        Flop::of(&view)?;
        shipped.template_variables(cell)?;
        liberty::lef_area(lef, cell)?;
        grid(&view, &config.liberty.extra_slews, &config.liberty.extra_loads).with_context(|| cell.clone())?;
        for corner in config.corners_of(cell, &options.corners, options.sample)? {
            card_models(&options.cards.join(&corner.name), config, corner.temp).with_context(|| format!("cards of {}", corner.name))?;
            crate::config::check_writable(&options.build.join("liberty").join(&corner.name))?;
            let mut targets = vec![options.build.join("liberty").join(&corner.name).join(format!("{cell}.json"))];
            if !options.sample {
                crate::config::check_writable(&options.out.join(&corner.name))?;
                targets.extend([options.out.join(&corner.name).join(format!("{cell}.lib")), record::record_path(&options.out, &corner.name, cell), record::between_path(&options.out, &corner.name, cell)]);
            }
            if config.is_sampled(cell, &corner.name) {
                let views = options.out.join(record::SAMPLE);
                crate::config::check_writable(&views.join(&corner.name))?;
                targets.extend([views.join(&corner.name).join(format!("{cell}.lib")), record::record_path(&views, &corner.name, cell)]);
            }
            index::sampled_indices(&view, &Flop::of(&view)?, &index::Points::of(config), &index::sample_rows(config, shipped.header()?.time.scale)).with_context(|| format!("{cell}: liberty.sample_related"))?;
            for path in &targets {
                check_replaceable(path)?;
            }
        }
    }
    Ok(())
}

pub fn absent_line(row: &str, misses: &[String]) -> String {
    format!("{row}   {}", misses.join("; "))
}

// THE COMMAND

/// One corner of a cell, measured, before its output limits are checked.
struct CornerRun {
    points: Vec<PointResult>,
    tables: Vec<ArcTables>,
    capacitance: Vec<(String, f64, f64)>,
    between: Vec<Between>,
    fitted: Vec<constraint::Value>,
    comparisons: Vec<compare::Comparison>,
    capacitance_comparisons: Vec<compare::PinComparison>,
    between_constraints: Vec<compare::BetweenPoint>,
    limits: Vec<Limit>,
    /// the full-model record and the whole run's between record, and a sample pair's record view,
    /// with their paths
    records: Vec<(PathBuf, String)>,
    /// the digest lines of what made the fragment and its records
    provenance: Vec<String>,
}

pub fn run(config: &Config, pool: &Pool, options: &Options) -> Result<Vec<CellReport>> {
    let kit_root = pdk_root()?.join(&config.kit);
    let shipped_path = kit_root.join(&config.liberty.library);
    let shipped = Shipped::open(&shipped_path)?;
    let header = shipped.header()?;
    let lef_path = kit_root.join(&config.liberty.lef);
    let lef = std::fs::read_to_string(&lef_path).with_context(|| format!("cannot read the kit's LEF {}", lef_path.display()))?;
    preflight(config, options, &shipped, &lef)?;
    let netlists = config.liberty.cells.iter().map(|cell| extract(config, cell)).collect::<Result<Vec<_>>>()?;

    let mut reports = Vec::new();
    for (cell, netlist) in config.liberty.cells.iter().zip(netlists) {
        let corners = config.corners_of(cell, &options.corners, options.sample)?;
        let view = shipped.cell(cell)?;
        let variables = shipped.template_variables(cell)?;
        let area = liberty::lef_area(&lef, cell)?;
        let flop = Flop::of(&view)?;
        let (slews, loads) = grid(&view, &config.liberty.extra_slews, &config.liberty.extra_loads)?;
        let slews_s: Vec<f64> = slews.iter().map(|s| s * header.time.scale).collect();
        // in the order of the flop's outputs, which is the order of a point's loads
        let loads_f = flop
            .outputs
            .iter()
            .map(|(output, _)| {
                let (_, own) = loads.iter().find(|(p, _)| p == output).ok_or_else(|| anyhow!("{cell}: output {output} has no load index"))?;
                Ok((output.clone(), own.iter().map(|v| v * header.capacitance.scale).collect::<Vec<f64>>()))
            })
            .collect::<Result<Vec<_>>>()?;
        let columns = loads_f[0].1.len();
        let least: Vec<f64> = loads_f.iter().map(|(_, l)| l[0]).collect();
        let constraint_load = smallest_load(&view)? * header.capacitance.scale;

        let between = between_points(&slews_s, &loads_f);
        let added = &index::Points::of(config);
        let rows = index::sample_rows(config, header.time.scale);
        // the sample rebuilds the rows at the kit's related transitions, and only the whole run
        // searches between the index points
        let requests = if options.sample { index::sampled_requests(&view, &flop, header.time.scale, added, &rows)? } else { index::requests(&view, &flop, header.time.scale, added)? };
        let between_requests = if options.sample { Vec::new() } else { index::between_requests(&view, &flop, header.time.scale, added)? };
        let cap_slew = *slews_s
            .iter()
            .min_by(|a, b| (*a - config.liberty.capacitance_slew_ns * 1e-9).abs().total_cmp(&(*b - config.liberty.capacitance_slew_ns * 1e-9).abs()))
            .unwrap();
        let mut jobs = Vec::new();
        let mut constraint_jobs = Vec::new();
        let mut full_benches = Vec::new();
        let mut benches = Vec::new();
        for corner in &corners {
            let models = card_models(&options.cards.join(&corner.name), config, corner.temp).with_context(|| format!("cards of {}", corner.name))?;
            let bench = bench_for(config, &header, &view, corner, &models, &netlist, "fitted cards")?;
            let full = full_models(config, corner)?;
            // the fitted cards first; the full models then start from their values
            let fitted_bench = constraint_bench_for(config, &header, &view, corner, &models, &netlist, "fitted cards", constraint_load)?;
            for row in index::rows(&requests).into_iter().chain(index::rows(&between_requests)) {
                let name = format!("{cell} {} fitted cards {} {:e} from {:e}", corner.name, row[0].key(), row[0].related, row[0].constrained);
                constraint_jobs.push((name, Job::Constraint { bench: Box::new(fitted_bench.clone()), requests: row, hints: Vec::new(), follow: true }));
            }
            full_benches.push(constraint_bench_for(config, &header, &view, corner, &full, &netlist, "full models", constraint_load)?);
            for &slew in &slews_s {
                let points: Vec<Point> = (0..columns).map(|j| Point { slew, loads: loads_f.iter().map(|(_, l)| l[j]).collect() }).collect();
                jobs.push((format!("{cell} {} transition {slew:e}", corner.name), Job::Cell { bench: Box::new(bench.clone()), points }));
            }
            for chunk in between.chunks(columns) {
                jobs.push((format!("{cell} {} between, transition {:e}", corner.name, chunk[0].slew), Job::Cell { bench: Box::new(bench.clone()), points: chunk.to_vec() }));
            }
            // pin capacitance with the full models, at the point that the fitted cards give it
            let full_bench = bench_for(config, &header, &view, corner, &full, &netlist, "full models")?;
            jobs.push((format!("{cell} {} full models, pin capacitance", corner.name), Job::Cell { bench: Box::new(full_bench), points: vec![Point { slew: cap_slew, loads: least.clone() }] }));
            benches.push(bench);
        }
        let between_jobs = between.len().div_ceil(columns);
        let delay_jobs = jobs.len();
        jobs.extend(constraint_jobs);
        let bound = (config.liberty.between_pct, config.liberty.between_ps * 1e-12);
        let started = std::time::Instant::now();
        let mut replies = pool.run(jobs)?;
        let single = |reply: Reply| match reply {
            Reply::Constraint(mut values) if values.len() == 1 => Ok(values.remove(0)),
            _ => Err(anyhow!("a constraint job of {cell} came back as another kind")),
        };
        let mut fitted_values = Vec::new();
        for reply in replies.split_off(delay_jobs) {
            match reply {
                Reply::Constraint(values) => fitted_values.extend(values),
                _ => bail!("a constraint job of {cell} came back as another kind"),
            }
        }
        let searches = requests.len() + between_requests.len();
        if fitted_values.len() != corners.len() * searches {
            bail!("the fitted-card searches of {cell} came back short");
        }
        let mut full_jobs = Vec::new();
        for ((corner, bench), values) in corners.iter().zip(&full_benches).zip(fitted_values.chunks(searches)) {
            for value in values {
                let request = value.request;
                let name = format!("{cell} {} full models {} {:e} {:e}", corner.name, request.key(), request.related, request.constrained);
                full_jobs.push((name, Job::Constraint { bench: Box::new(bench.clone()), requests: vec![request], hints: vec![Some(constraint::Hint::of(value))], follow: false }));
            }
        }
        let full_values = pool.run(full_jobs)?.into_iter().map(single).collect::<Result<Vec<_>>>()?;
        let wall = started.elapsed().as_secs_f64();
        let mut fitted_searched = fitted_values.into_iter();
        let mut full_searched = full_values.into_iter();
        let mut replies = replies.into_iter();

        let mut measured = Vec::new();
        for (corner, bench) in corners.iter().zip(&benches) {
            let mut points = Vec::new();
            let mut between_results = Vec::new();
            for index in 0..slews_s.len() + between_jobs {
                match replies.next() {
                    Some(Reply::Cell(results)) if index < slews_s.len() => points.extend(results),
                    Some(Reply::Cell(results)) => between_results.extend(results),
                    _ => bail!("a job of {cell} at {} came back as another kind", corner.name),
                }
            }
            let Some(Reply::Cell(full_points)) = replies.next() else { bail!("the full-model capacitance job of {cell} at {} came back as another kind", corner.name) };
            let mut arc_tables = Vec::new();
            for (position, (output, inverted)) in bench.flop.outputs.iter().enumerate() {
                let own = &loads_f[position].1;
                arc_tables.push(tables(&points, &slews_s, own, position, output, EDGE, true)?);
                arc_tables.push(tables(&points, &slews_s, own, position, output, EDGE, false)?);
                arc_tables.push(tables(&points, &slews_s, own, position, output, "clear", *inverted)?);
            }
            let capacitance = capacitances(&points, cap_slew, &least, corner.vdd, &bench.flop.inputs())?;
            let full_capacitance = capacitances(&full_points, cap_slew, &least, corner.vdd, &bench.flop.inputs()).context("with the full models")?;
            let capacitance_comparisons = compare::compare_capacitance(&capacitance, &full_capacitance, &compare::CapacitanceBound::of(config))?;
            let between = check_between(&arc_tables, &slews_s, &loads_f, &between_results, bound)?;

            // CONSTRAINTS
            let take = |from: &mut std::vec::IntoIter<constraint::Value>, count: usize| -> Result<Vec<constraint::Value>> {
                let values: Vec<constraint::Value> = from.take(count).collect();
                if values.len() != count {
                    bail!("the constraint jobs of {cell} at {} came back short", corner.name);
                }
                Ok(values)
            };
            let fitted = take(&mut fitted_searched, requests.len())?;
            let fitted_between = take(&mut fitted_searched, between_requests.len())?;
            let direct = take(&mut full_searched, requests.len())?;
            let full_between = take(&mut full_searched, between_requests.len())?;
            // the record beside the fragment, written with it and also where the fragment is left out
            let (root, here) = (std::path::absolute(pdk_root()?)?, std::env::current_dir()?);
            let record = record::Record::of(cell, &corner.name, direct.clone(), full_capacitance, &root, &here)?;
            let provenance = record::digest::made(config, corner, cell, &options.cards, &netlist)?.lines();
            let mut records = Vec::new();
            if !options.sample {
                records.push((record::record_path(&options.out, &corner.name, cell), record::noted(&record.render(), &provenance)));
            }
            if config.is_sampled(cell, &corner.name) {
                let view = record::Record { values: record::sampled_values(&direct, &rows, header.time.scale), ..record.clone() };
                let note = record::view_note(&record::record_path(&config.liberty.out, &corner.name, cell), &config.liberty.sample_related);
                records.push((record::record_path(&options.out.join(record::SAMPLE), &corner.name, cell), record::noted(&view.render(), &[format!("# {note}")])));
            }
            let pairs: Vec<(constraint::Request, f64)> = constraint::merged(&fitted)?.into_iter().map(|(r, v, _)| (r, v)).collect();
            let bounds = compare::Bounds::of(config);
            let comparisons = compare::compare(&pairs, &direct, &bounds)?;

            // BETWEEN THE INDEX POINTS
            // the sample's rows are judged between the index points through the committed
            // fragment, which ifcard compare holds to the committed between record
            let between_constraints = if options.sample {
                Vec::new()
            } else {
                let made = record::BetweenRecord::of(cell, &corner.name, fitted_between, full_between, &root, &here)?;
                records.push((record::between_path(&options.out, &corner.name, cell), record::noted(&made.render(), &provenance)));
                compare::judge_between(&pairs, &made, &bounds, &compare::Bounds::share_of(config))?
            };

            // OUTPUT LIMITS
            let max_transition = header.max_transition * header.time.scale;
            let limits = bench.flop.outputs.iter().zip(&loads_f).map(|((output, _), (_, own))| max_capacitance(&arc_tables, output, &slews_s, own, max_transition)).collect::<Result<Vec<_>>>()?;
            measured.push(CornerRun { points, tables: arc_tables, capacitance, between, fitted, comparisons, capacitance_comparisons, between_constraints, limits, records, provenance });
        }

        // one transient at every output's max_capacitance
        let mut limit_jobs = Vec::new();
        for (corner, (bench, run)) in corners.iter().zip(benches.iter().zip(&measured)) {
            for limit in &run.limits {
                // the other outputs keep their least load
                let loads = bench.flop.outputs.iter().zip(&least).map(|((output, _), l)| if *output == limit.output { limit.max_capacitance } else { *l }).collect();
                let point = Point { slew: limit.slew, loads };
                limit_jobs.push((format!("{cell} {} {} max_capacitance", corner.name, limit.output), Job::Cell { bench: Box::new(bench.clone()), points: vec![point] }));
            }
        }
        let started = std::time::Instant::now();
        let mut limit_replies = pool.run(limit_jobs)?.into_iter();
        let wall = wall + started.elapsed().as_secs_f64();

        for (corner, mut run) in corners.iter().zip(measured) {
            for limit in &mut run.limits {
                let Some(Reply::Cell(results)) = limit_replies.next() else { bail!("the max_capacitance transient of {cell} at {} came back as another kind", corner.name) };
                let [result] = results.as_slice() else { bail!("the max_capacitance transient of {cell} at {} gave {} points", corner.name, results.len()) };
                limit.measured = Some(worst_state(result, &limit.output, &limit.kind, limit.rise)?.1);
            }
            let mut misses = arc_misses(&run.between, bound, &run.comparisons, &flop, &run.limits, config.liberty.output_limit_pct)?;
            misses.extend(run.capacitance_comparisons.iter().filter(|c| !c.passes()).map(|c| c.describe()));
            misses.extend(between_misses(&run.between_constraints, &flop));
            let pairs: Vec<(constraint::Request, f64)> = run.comparisons.iter().map(|c| (c.request, c.fitted)).collect();
            let report = CellReport {
                cell: cell.clone(),
                corner: corner.name.clone(),
                slews: slews_s.clone(),
                loads: loads_f.clone(),
                points: run.points,
                tables: run.tables,
                capacitance: run.capacitance,
                between: run.between,
                constraints: run.fitted,
                comparisons: run.comparisons,
                capacitance_comparisons: run.capacitance_comparisons,
                between_constraints: run.between_constraints,
                limits: run.limits,
                misses,
                wall_seconds: wall,
            };
            let folder = options.build.join("liberty").join(&corner.name);
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join(format!("{cell}.json")), serde_json::to_string_pretty(&report)?)?;
            // the fragment and its records, and a sample pair's views, are written together
            let mut fragments = Vec::new();
            if !options.sample {
                fragments.push((options.out.join(&corner.name).join(format!("{cell}.lib")), None));
            }
            if config.is_sampled(cell, &corner.name) {
                fragments.push((options.out.join(record::SAMPLE).join(&corner.name).join(format!("{cell}.lib")), Some(&rows)));
            }
            place(&fragments, &compare::absent_row(cell, &corner.name), &report.misses, &run.records, |rows| {
                let (groups, notes) = match rows {
                    None => (index::groups(&view, &flop, &pairs, header.time.scale, added)?, run.provenance.clone()),
                    Some(rows) => {
                        let whole = config.liberty.out.join(&corner.name).join(format!("{cell}.lib"));
                        (index::sampled_groups(&view, &flop, &pairs, header.time.scale, added, rows)?, vec![record::view_note(&whole, &config.liberty.sample_related)])
                    }
                };
                render(&report, &header, &view, &variables, area, corner, &slews, &loads, &options.generator, notes, groups)
            })?;
            reports.push(report);
        }
    }
    Ok(reports)
}

/// The arc from the clear pin to one output, named by the edge that it drives.
#[derive(Debug, PartialEq)]
pub struct ResetArc {
    pub timing_type: &'static str,
    pub sense: &'static str,
    pub delay: &'static str,
    pub transition: &'static str,
}

impl ResetArc {
    /// Liberty's clear arc drives its pin low and its preset arc drives it high, so the clear of
    /// an inverted output is written as a preset arc. OpenSTA builds no arc from a clear group
    /// that holds only rise tables.
    pub fn of(inverted: bool) -> ResetArc {
        if inverted {
            ResetArc { timing_type: "preset", sense: "negative_unate", delay: "cell_rise", transition: "rise_transition" }
        } else {
            ResetArc { timing_type: "clear", sense: "positive_unate", delay: "cell_fall", transition: "fall_transition" }
        }
    }
}

#[allow(clippy::too_many_arguments)]
pub fn render(report: &CellReport, header: &Header, view: &CellView, variables: &[String; 2], area: f64, corner: &Corner, slews: &[f64], loads: &[(String, Vec<f64>)], generator: &str, notes: Vec<String>, constraints: Vec<liberty::ConstraintOut>) -> Result<String> {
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
        let arc = ResetArc::of(*inverted);
        let clear = Timing {
            related_pin: flop.clear.clone(),
            timing_type: arc.timing_type.into(),
            timing_sense: arc.sense.into(),
            tables: vec![Arc2 { name: arc.delay, values: in_time(&clear.delay) }, Arc2 { name: arc.transition, values: in_time(&clear.transition) }],
        };
        outputs.insert(output.clone(), vec![edge, clear]);
    }
    let cap = header.capacitance.scale;
    let mut pins = Vec::new();
    for (name, timings) in outputs {
        let limit = report.limits.iter().find(|l| l.output == name).ok_or_else(|| anyhow!("no max_capacitance of {name}"))?;
        pins.push(OutputPin { max_transition: header.max_transition, max_capacitance: limit.max_capacitance / cap, name, timings });
    }
    let written = Written {
        generator,
        notes,
        header,
        corner: liberty::Corner { name: &corner.name, vdd: corner.vdd, temp: corner.temp },
        view,
        variables,
        area,
        slews,
        loads,
        inputs: report.capacitance.iter().map(|(pin, rise, fall)| InputPin { name: pin.clone(), rise_capacitance: rise / cap, fall_capacitance: fall / cap }).collect(),
        outputs: pins,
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
    }
    println!("pin capacitance, fitted cards against full models:");
    for report in reports {
        for pair in &report.capacitance_comparisons {
            println!("  {:<14} {}{}", report.corner, pair.describe(), if pair.passes() { "" } else { " MISS" });
        }
    }
    println!("constraints between the index points, the worst point of each kind against the full models and against the fitted cards:");
    for report in reports {
        if report.between_constraints.is_empty() {
            println!("  {:<14} {} not searched between the index points in this run", report.corner, report.cell);
        }
        for kind in constraint::Kind::ALL {
            let own: Vec<&compare::BetweenPoint> = report.between_constraints.iter().filter(|p| p.request.kind == kind).collect();
            let full = own.iter().max_by(|a, b| ((a.table - a.direct).abs() / a.allowed).total_cmp(&((b.table - b.direct).abs() / b.allowed)));
            let fitted = own.iter().max_by(|a, b| ((a.table - a.fitted).abs() / a.share).total_cmp(&((b.table - b.fitted).abs() / b.share)));
            if let (Some(full), Some(fitted)) = (full, fitted) {
                println!(
                    "  {:<14} {:<17} {} points, full models {:+.2} ps of {:.2} at {:.4}/{:.4} ns, fitted cards {:+.2} ps of {:.2} at {:.4}/{:.4} ns",
                    report.corner,
                    kind.name(),
                    own.len(),
                    (full.table - full.direct) * 1e12,
                    full.allowed * 1e12,
                    full.request.related * 1e9,
                    full.request.constrained * 1e9,
                    (fitted.table - fitted.fitted) * 1e12,
                    fitted.share * 1e12,
                    fitted.request.related * 1e9,
                    fitted.request.constrained * 1e9
                );
            }
        }
    }
    println!("output limits, the transient at max_capacitance against max_transition:");
    for report in reports {
        for limit in &report.limits {
            println!("  {:<14} {}", report.corner, limit.describe());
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
    let absent: Vec<&CellReport> = reports.iter().filter(|r| !r.misses.is_empty()).collect();
    if !absent.is_empty() {
        println!("fragments not written, each with the row that signoff/pending needs and the arcs that miss:");
        for report in absent {
            println!("{}", absent_line(&compare::absent_row(&report.cell, &report.corner), &report.misses));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::bench::Measured;

    fn clear(arc: &str, delay: f64, slew: f64) -> Measured {
        Measured { output: "Q".into(), related: "RESET_B".into(), arc: arc.into(), rise: false, delay, slew }
    }

    fn result(slew: f64, load: f64, measured: Vec<Measured>) -> PointResult {
        PointResult { point: Point { slew, loads: vec![load] }, measured, charges: vec![("CLK".into(), true, 3.6e-15), ("CLK".into(), false, -3.2e-15)], step: 1e-12, runs: 1, seconds: 0.0 }
    }

    #[test]
    fn the_largest_delay_and_transition_over_side_states_set_the_entry_in_either_order() {
        let slow = clear("clear clock=0 data=1", 2.0e-10, 5.0e-11);
        let fast = clear("clear clock=1 data=1", 1.5e-10, 6.0e-11);
        for measured in [vec![slow.clone(), fast.clone()], vec![fast.clone(), slow.clone()]] {
            let points = vec![result(1e-11, 1e-15, measured)];
            let t = tables(&points, &[1e-11], &[1e-15], 0, "Q", "clear", false).unwrap();
            assert_eq!(t.delay[0][0], 2.0e-10);
            assert_eq!(t.transition[0][0], 6.0e-11);
            assert_eq!(t.states[0][0], "clear clock=0 data=1");
        }
        // a missing point or arc fails
        let points = vec![result(1e-11, 1e-15, vec![slow])];
        assert!(tables(&points, &[1e-11], &[1e-15, 2e-15], 0, "Q", "clear", false).is_err());
        assert!(tables(&points, &[1e-11], &[1e-15], 0, "Q", EDGE, true).is_err());
        assert!(tables(&points, &[2e-11], &[1e-15], 0, "Q", "clear", false).is_err());
    }

    #[test]
    fn the_clear_of_an_inverted_output_is_a_preset_arc_with_rise_tables() {
        let q = ResetArc::of(false);
        assert_eq!((q.timing_type, q.sense, q.delay, q.transition), ("clear", "positive_unate", "cell_fall", "fall_transition"));
        let q_n = ResetArc::of(true);
        assert_eq!((q_n.timing_type, q_n.sense, q_n.delay, q_n.transition), ("preset", "negative_unate", "cell_rise", "rise_transition"));
    }

    #[test]
    fn between_points_halve_every_interval_and_leave_the_grid_out() {
        let points = between_points(&[1.0, 2.0, 4.0], &[("Q".into(), vec![10.0, 30.0])]);
        // a 5 by 3 fine grid less the 3 by 2 grid
        assert_eq!(points.len(), 15 - 6);
        assert!(points.contains(&Point { slew: 3.0, loads: vec![20.0] }));
        assert!(points.contains(&Point { slew: 4.0, loads: vec![20.0] }));
        assert!(!points.contains(&Point { slew: 2.0, loads: vec![30.0] }));
        // a second output with its own index takes the same position in it
        let points = between_points(&[1.0, 2.0], &[("Q".into(), vec![10.0, 30.0]), ("Q_N".into(), vec![10.0, 50.0])]);
        assert_eq!(points.len(), 9 - 4);
        assert!(points.contains(&Point { slew: 1.5, loads: vec![20.0, 30.0] }));
        assert!(points.contains(&Point { slew: 1.0, loads: vec![20.0, 30.0] }));
        assert!(points.contains(&Point { slew: 1.5, loads: vec![30.0, 50.0] }));
    }

    fn q_loads() -> Vec<(String, Vec<f64>)> {
        vec![("Q".into(), vec![1e-15, 2e-15])]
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
        let misses = |tables: &[ArcTables], points: &[PointResult]| check_between(tables, &[1e-11, 2e-11], &q_loads(), points, bound).unwrap().iter().filter(|b| b.misses()).count();
        // the table gives 300 ps; 5 % of the measured value allows 285.7 to 315.8 ps
        for (measured, count) in [(300e-12 / 0.951, 0), (300e-12 / 0.949, 1), (300e-12 / 1.049, 0), (300e-12 / 1.051, 1)] {
            let (tables, points) = between_case(measured);
            let worst = check_between(&tables, &[1e-11, 2e-11], &q_loads(), &points, bound).unwrap();
            assert_eq!(misses(&tables, &points), count, "{measured:e}");
            assert_eq!(worst.len(), 2);
            assert!((worst[0].interpolated - 300e-12).abs() < 1e-18);
        }
        // below 40 ps the 2 ps floor rules
        let mut tables = between_case(300e-12).0;
        tables[0].delay = vec![vec![10e-12, 12e-12], vec![14e-12, 16e-12]];
        let inside = vec![result(1.5e-11, 1.5e-15, vec![clear("clear clock=0 data=0", 14.9e-12, 72.5e-12)])];
        assert_eq!(misses(&tables, &inside), 0);
        let past = vec![result(1.5e-11, 1.5e-15, vec![clear("clear clock=0 data=0", 10.9e-12, 72.5e-12)])];
        assert_eq!(misses(&tables, &past), 1);
        // a point off the table, or one without the arc, fails
        let outside = vec![result(3e-11, 1.5e-15, vec![clear("clear clock=0 data=0", 300e-12, 72.5e-12)])];
        assert!(check_between(&tables, &[1e-11, 2e-11], &q_loads(), &outside, bound).is_err());
        let empty = vec![result(1.5e-11, 1.5e-15, Vec::new())];
        assert!(check_between(&tables, &[1e-11, 2e-11], &q_loads(), &empty, bound).is_err());
    }

    // OUTPUT LIMITS

    const SLEWS: [f64; 2] = [0.01e-9, 1.5e-9];
    const LOADS: [f64; 4] = [1e-15, 10e-15, 50e-15, 150e-15];
    const LIMIT: f64 = 1.5e-9;

    /// A transition table of Q whose row at the largest input transition is `last` (ns); the row
    /// at the smallest input transition is far below the limit.
    fn transition(kind: &str, rise: bool, last: [f64; 4]) -> ArcTables {
        ArcTables {
            output: "Q".into(),
            related: "CLK".into(),
            kind: kind.into(),
            rise,
            delay: vec![vec![1e-10; 4]; 2],
            transition: vec![vec![1e-11; 4], last.iter().map(|v| v * 1e-9).collect()],
            states: vec![vec![String::new(); 4]; 2],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs()
    }

    #[test]
    fn max_capacitance_is_where_the_transition_crosses_the_limit() {
        // 0.7 ns at 50 fF and 1.9 ns at 150 fF: 1.5 ns at 50 + 0.8 / 1.2 of 100 fF
        let rise = transition(EDGE, true, [0.05, 0.2, 0.7, 1.9]);
        let limit = max_capacitance(&[rise], "Q", &SLEWS, &LOADS, LIMIT).unwrap();
        assert!(close(limit.max_capacitance, 50e-15 + 0.8 / 1.2 * 100e-15), "{:e}", limit.max_capacitance);
        assert!(limit.reached && limit.rise && limit.kind == EDGE);
        assert_eq!((limit.slew, limit.max_transition), (1.5e-9, LIMIT));
        // on the limit at a grid load gives that load
        let rise = transition(EDGE, true, [0.05, 0.2, 1.5, 1.9]);
        assert!(close(max_capacitance(&[rise], "Q", &SLEWS, &LOADS, LIMIT).unwrap().max_capacitance, 50e-15));
    }

    #[test]
    fn just_inside_the_limit_writes_the_last_load_and_just_past_it_does_not() {
        let inside = transition(EDGE, true, [0.05, 0.2, 0.7, 1.4999]);
        let limit = max_capacitance(&[inside], "Q", &SLEWS, &LOADS, LIMIT).unwrap();
        assert!(!limit.reached);
        assert_eq!(limit.max_capacitance, 150e-15);
        let past = transition(EDGE, true, [0.05, 0.2, 0.7, 1.5001]);
        let limit = max_capacitance(&[past], "Q", &SLEWS, &LOADS, LIMIT).unwrap();
        assert!(limit.reached);
        assert!(limit.max_capacitance < 150e-15 && limit.max_capacitance > 149.9e-15, "{:e}", limit.max_capacitance);
    }

    #[test]
    fn the_edge_that_reaches_the_limit_first_sets_it_in_either_order() {
        // rise crosses at 50 + 0.8 / 1.2 of 100 fF (116.7 fF), fall at 10 + 1.0 / 1.1 of 40 fF (46.4 fF)
        let rise = transition(EDGE, true, [0.05, 0.2, 0.7, 1.9]);
        let fall = transition(EDGE, false, [0.05, 0.5, 1.6, 2.0]);
        for tables in [vec![rise.clone(), fall.clone()], vec![fall.clone(), rise.clone()]] {
            let limit = max_capacitance(&tables, "Q", &SLEWS, &LOADS, LIMIT).unwrap();
            assert!(!limit.rise, "{limit:?}");
            assert!(close(limit.max_capacitance, 10e-15 + 1.0 / 1.1 * 40e-15));
        }
        // and the other way round, with the clear arc's fall as the later one
        let rise = transition(EDGE, true, [0.05, 0.6, 1.7, 2.0]);
        let fall = transition("clear", false, [0.05, 0.2, 0.7, 1.6]);
        for tables in [vec![rise.clone(), fall.clone()], vec![fall.clone(), rise.clone()]] {
            let limit = max_capacitance(&tables, "Q", &SLEWS, &LOADS, LIMIT).unwrap();
            assert!(limit.rise && limit.kind == EDGE, "{limit:?}");
            assert!(close(limit.max_capacitance, 10e-15 + 0.9 / 1.1 * 40e-15));
        }
        // another output's table does not count
        let mut other = transition(EDGE, false, [0.05, 1.0, 1.6, 2.0]);
        other.output = "Q_N".into();
        let limit = max_capacitance(&[rise.clone(), other], "Q", &SLEWS, &LOADS, LIMIT).unwrap();
        assert!(limit.rise);
    }

    #[test]
    fn a_limit_never_reached_writes_the_last_load_with_the_slowest_edge() {
        let rise = transition(EDGE, true, [0.05, 0.2, 0.7, 1.2]);
        let fall = transition(EDGE, false, [0.05, 0.2, 0.6, 1.3]);
        for tables in [vec![rise.clone(), fall.clone()], vec![fall.clone(), rise.clone()]] {
            let limit = max_capacitance(&tables, "Q", &SLEWS, &LOADS, LIMIT).unwrap();
            assert!(!limit.reached && !limit.rise);
            assert_eq!(limit.max_capacitance, 150e-15);
        }
    }

    #[test]
    fn a_missing_or_garbled_transition_table_fails() {
        let rise = transition(EDGE, true, [0.05, 0.2, 0.7, 1.9]);
        assert!(max_capacitance(&[], "Q", &SLEWS, &LOADS, LIMIT).is_err());
        assert!(max_capacitance(std::slice::from_ref(&rise), "Q_N", &SLEWS, &LOADS, LIMIT).is_err());
        let mut short = rise.clone();
        short.transition[1].pop();
        assert!(max_capacitance(&[short], "Q", &SLEWS, &LOADS, LIMIT).is_err());
        let mut rows = rise.clone();
        rows.transition.pop();
        assert!(max_capacitance(&[rows], "Q", &SLEWS, &LOADS, LIMIT).is_err());
        let mut nan = rise.clone();
        nan.transition[1][1] = f64::NAN;
        assert!(max_capacitance(&[nan], "Q", &SLEWS, &LOADS, LIMIT).is_err());
        // past the limit at the smallest load leaves no load to write
        let over = transition(EDGE, true, [1.5, 1.6, 1.7, 1.9]);
        assert!(max_capacitance(&[rise, over], "Q", &SLEWS, &LOADS, LIMIT).is_err());
    }

    fn limit(reached: bool, measured: Option<f64>) -> Limit {
        Limit { output: "Q".into(), kind: EDGE.into(), rise: true, slew: 1.5e-9, max_transition: LIMIT, max_capacitance: 116e-15, reached, measured }
    }

    #[test]
    fn the_transient_lands_on_the_limit_within_2_percent_or_stays_below_it() {
        for (measured, holds) in [(1.0199, true), (1.0201, false), (0.9801, true), (0.9799, false)] {
            assert_eq!(limit(true, Some(LIMIT * measured)).holds(2.0).unwrap(), holds, "{measured}");
        }
        for (measured, holds) in [(1.0, true), (0.5, true), (1.0001, false)] {
            assert_eq!(limit(false, Some(LIMIT * measured)).holds(2.0).unwrap(), holds, "{measured}");
        }
        // no transient, or one that gave no number, fails
        assert!(limit(true, None).holds(2.0).is_err());
        assert!(limit(false, Some(f64::NAN)).holds(2.0).is_err());
    }

    // ONE SET OF ARCS A CORNER

    fn flop() -> Flop {
        let lib = Shipped::parse(include_str!("../../tests/cases/liberty/header.lib"), Path::new("header.lib")).unwrap();
        Flop::of(&lib.cell("case_dff").unwrap()).unwrap()
    }

    fn between(table: &str, share: f64) -> Between {
        Between { table: table.into(), points: 9, slew: 0.4665e-9, load: 1.327e-15, measured: 36.56e-12, interpolated: 36.56e-12 * (1.0 + 0.05 * share), share, largest_pct: 5.0 * share }
    }

    fn comparison(kind: constraint::Kind, error: f64) -> compare::Comparison {
        compare::Comparison { request: constraint::Request { kind, related: 0.02e-9, constrained: 1.1e-9, state: constraint::State::Any }, fitted: -200e-12 + error, direct: -200e-12, allowed: 3e-12 }
    }

    #[test]
    fn one_arc_that_misses_keeps_the_whole_fragment_out_and_lists_the_corner() {
        let bound = (5.0, 2e-12);
        let flop = flop();
        let fine_between = vec![between("Q edge rise delay", 0.5), between("Q clear fall transition", 0.99)];
        let fine_comparisons = vec![comparison(constraint::Kind::Recovery, 2.9e-12), comparison(constraint::Kind::Removal, -1e-12)];
        let fine_limits = vec![limit(true, Some(LIMIT * 1.01))];
        let folder = std::env::temp_dir().join(format!("ifcard_place_{}", std::process::id()));
        let path = folder.join("tt_n40C_1v80").join("case_dff.lib");
        let row = compare::absent_row("case_dff", "tt_n40C_1v80");

        // every arc holds: the fragment is written
        let misses = arc_misses(&fine_between, bound, &fine_comparisons, &flop, &fine_limits, 2.0).unwrap();
        assert!(misses.is_empty(), "{misses:?}");
        assert_eq!(place(&[(path.clone(), None)], &row, &misses, &[], |_| Ok("library".into())).unwrap(), None);
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "library");

        // one arc of each kind that misses: no fragment, the stale one goes, and the row is given
        let mut between_miss = fine_between.clone();
        between_miss[1] = between("Q clear fall transition", 1.01);
        let mut constraint_miss = fine_comparisons.clone();
        constraint_miss.push(comparison(constraint::Kind::Recovery, 3.85e-12));
        let limit_miss = vec![limit(true, Some(LIMIT * 1.03))];
        let cases = [
            (between_miss.clone(), fine_comparisons.clone(), fine_limits.clone(), "Q clear fall transition between the grid points +5.05 %"),
            (fine_between.clone(), constraint_miss, fine_limits.clone(), "recovery +3.85 ps against the full models (CK 0.0200 ns, RB 1.1000 ns)"),
            (fine_between.clone(), fine_comparisons.clone(), limit_miss, "Q max_capacitance 0.11600 pF"),
        ];
        for (between, comparisons, limits, text) in cases {
            std::fs::write(&path, "stale").unwrap();
            let misses = arc_misses(&between, bound, &comparisons, &flop, &limits, 2.0).unwrap();
            assert_eq!(misses.len(), 1, "{misses:?}");
            assert!(misses[0].starts_with(text), "{}", misses[0]);
            let line = place(&[(path.clone(), None)], &row, &misses, &[], |_| panic!("a fragment with a missing arc is rendered")).unwrap().unwrap();
            assert!(line.starts_with("sky130_hd:liberty:case_dff/tt_n40C_1v80/present   "), "{line}");
            assert!(line.contains(text), "{line}");
            assert!(!path.exists());
        }

        // every arc that misses is listed, each once with its worst point
        let mut worse = fine_comparisons.clone();
        worse.push(comparison(constraint::Kind::Removal, -7.28e-12));
        worse.push(comparison(constraint::Kind::Removal, -3.5e-12));
        let misses = arc_misses(&between_miss, bound, &worse, &flop, &[limit(false, Some(LIMIT * 1.001))], 2.0).unwrap();
        assert_eq!(misses.len(), 3, "{misses:?}");
        assert!(misses[1].starts_with("removal -7.28 ps"), "{}", misses[1]);
        assert!(misses[2].contains("the grid's last load") && misses[2].ends_with("bound: at most the limit"), "{}", misses[2]);
        assert!(place(&[(path.clone(), None)], &row, &misses, &[], |_| panic!("rendered")).unwrap().is_some());
        assert!(!path.exists());

        // a limit whose transient did not run cannot pass
        assert!(arc_misses(&fine_between, bound, &fine_comparisons, &flop, &[limit(true, None)], 2.0).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_fragment_and_its_records_are_replaced_together_or_not_at_all() {
        let folder = std::env::temp_dir().join(format!("ifcard_together_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let fragment = folder.join("cell.lib");
        let record = folder.join("cell.full_models.txt");
        std::fs::write(&fragment, "old library").unwrap();
        std::fs::write(&record, "old record").unwrap();
        let leftovers = || std::fs::read_dir(&folder).unwrap().filter(|e| e.as_ref().unwrap().file_name().to_string_lossy().ends_with(".new")).count();

        // the second file cannot be written, under a name whose folder is a file
        let blocked = fragment.join("inside.lib");
        for files in [
            vec![(record.clone(), Some("new record".to_string())), (blocked.clone(), Some("new library".to_string()))],
            vec![(blocked.clone(), Some("new library".to_string())), (record.clone(), Some("new record".to_string()))],
        ] {
            let error = format!("{:#}", write_together(&files).unwrap_err());
            assert!(error.contains("nothing of the set was replaced") && error.contains("cell.lib"), "{error}");
            assert_eq!(std::fs::read_to_string(&record).unwrap(), "old record");
            assert_eq!(std::fs::read_to_string(&fragment).unwrap(), "old library");
            assert_eq!(leftovers(), 0);
        }

        // both written, then a left-out fragment goes as its record is written
        write_together(&[(record.clone(), Some("new record".into())), (fragment.clone(), Some("new library".into()))]).unwrap();
        assert_eq!(std::fs::read_to_string(&fragment).unwrap(), "new library");
        assert_eq!(std::fs::read_to_string(&record).unwrap(), "new record");
        let line = place(&[(fragment.clone(), None)], "row", &["recovery +3.85 ps".into()], &[(record.clone(), "third record".into())], |_| panic!("rendered")).unwrap();
        assert_eq!(line.as_deref(), Some("row   recovery +3.85 ps"));
        assert!(!fragment.exists());
        assert_eq!(std::fs::read_to_string(&record).unwrap(), "third record");
        assert_eq!(leftovers(), 0);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_read_only_file_or_a_folder_in_its_place_is_refused() {
        let folder = std::env::temp_dir().join(format!("ifcard_replaceable_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("cell.lib")).unwrap();
        let path = folder.join("cell.full_models.txt");
        assert!(check_replaceable(&path).is_ok(), "a file that is not there yet can be written");
        std::fs::write(&path, "record").unwrap();
        assert!(check_replaceable(&path).is_ok());
        let mut permissions = std::fs::metadata(&path).unwrap().permissions();
        permissions.set_readonly(true);
        std::fs::set_permissions(&path, permissions).unwrap();
        let error = format!("{:#}", check_replaceable(&path).unwrap_err());
        assert!(error.contains("cell.full_models.txt is read-only"), "{error}");
        let error = format!("{:#}", check_replaceable(&folder.join("cell.lib")).unwrap_err());
        assert!(error.contains("cell.lib is a folder"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_transition_outside_the_driver_waveform_names_the_option_and_range() {
        let shipped = Shipped::parse(include_str!("../../tests/cases/liberty/header.lib"), Path::new("header.lib")).unwrap();
        let mut header = shipped.header().unwrap();
        for inside in [0.02, 0.5, 1.2] {
            assert!(check_transition(&header, "--related", inside).is_ok(), "{inside}");
        }
        for (outside, text) in [(0.0199, "0.0199"), (1.2001, "1.2001"), (-0.5, "-0.5"), (f64::NAN, "NaN")] {
            let error = check_transition(&header, "--constrained", outside).unwrap_err().to_string();
            assert_eq!(error, format!("--constrained {text} lies outside the transitions of the library's driver waveform, 0.02 to 1.2 ns"));
        }
        header.time.text = "100ps".into();
        assert!(check_transition(&header, "--related", 5.0).unwrap_err().to_string().ends_with("0.02 to 1.2 x 100ps"));
    }

    #[test]
    fn pin_capacitance_is_the_charge_over_the_swing() {
        let points = vec![result(1e-11, 1e-15, Vec::new())];
        let caps = capacitances(&points, 1e-11, &[1e-15], 1.8, &["CLK".to_string()]).unwrap();
        assert!((caps[0].1 - 2e-15).abs() < 1e-27 && (caps[0].2 - 3.2e-15 / 1.8).abs() < 1e-27);
        // a charge of the wrong sense, a missing pin and a missing point fail
        let mut wrong = points.clone();
        wrong[0].charges[0].2 = -3.6e-15;
        assert!(capacitances(&wrong, 1e-11, &[1e-15], 1.8, &["CLK".to_string()]).is_err());
        assert!(capacitances(&points, 1e-11, &[1e-15], 1.8, &["D".to_string()]).is_err());
        assert!(capacitances(&points, 2e-11, &[1e-15], 1.8, &["CLK".to_string()]).is_err());
    }

    #[test]
    fn added_index_points_lie_inside_and_off_the_grid() {
        let lib = Shipped::parse(include_str!("../../tests/cases/liberty/header.lib"), Path::new("header.lib")).unwrap();
        let view = lib.cell("case_dff").unwrap();
        let (slews, loads) = grid(&view, &[0.5], &[0.03]).unwrap();
        assert_eq!(slews, vec![0.02, 0.5, 1.2]);
        assert_eq!(loads, vec![("QO".to_string(), vec![0.001, 0.01, 0.03, 0.1])]);
        assert!(grid(&view, &[1.5], &[]).is_err());
        assert!(grid(&view, &[], &[0.01]).is_err());
    }

    #[test]
    fn a_search_prints_each_trial_then_its_value() {
        use constraint::{Kind, Request, State, Tried, Value};
        let tried = |x: f64, pass: bool, clock_to_q: Option<f64>, margin: Option<f64>| Tried { x, pass, clock_to_q, margin };
        let mut value = Value {
            request: Request { kind: Kind::Recovery, related: 0.01e-9, constrained: 0.01e-9, state: State::Any },
            value: -201.75e-12,
            pass: 201.75e-12,
            fail: 202e-12,
            swing: 16.667e-12,
            pushout: false,
            reference: Some(300.578e-12),
            trials: 4,
            halted: 3,
            seconds: 2.04,
            loaded: Vec::new(),
            tried: vec![tried(-3e-9, true, Some(300.578e-12), None), tried(1.5e-9, false, None, None), tried(201.75e-12, true, Some(329.9e-12), Some(0.97552)), tried(202e-12, false, None, None)],
        };
        let expected = "\
trial  1: offset  -3.000000 ns, pass, clock-to-Q 300.578 ps, margin -
trial  2: offset   1.500000 ns, fail, clock-to-Q -, margin -
trial  3: offset   0.201750 ns, pass, clock-to-Q 329.900 ps, margin 0.9755
trial  4: offset   0.202000 ns, fail, clock-to-Q -, margin -
recovery at related 0.0100 ns, constrained 0.0100 ns: -0.2018 ns (0.2018 ns passes, 0.2020 ns fails), 4 trials, 3 halted early, settled clock-to-output 0.3006 ns, 2.0 s";
        assert_eq!(describe(&value), expected);

        // a clear pulse has no clock-to-Q, and its search runs over widths
        value.request = Request { kind: Kind::ClearLow, related: 0.5e-9, constrained: 0.5e-9, state: State::Clock(false) };
        value.tried = vec![tried(3.833e-9, true, None, None), tried(0.833e-9, true, None, None)];
        (value.value, value.pass, value.fail, value.reference, value.trials) = (0.833e-9, 0.833e-9, 0.833e-9, None, 2);
        let text = describe(&value);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 3, "{text}");
        assert_eq!(lines[0], "trial  1: width   3.833000 ns, pass, clock-to-Q -, margin -");
        assert!(lines[2].starts_with("clear low pulse with the clock low at related 0.5000 ns, constrained 0.5000 ns: 0.8330 ns (the full swing time"), "{text}");
    }
}
