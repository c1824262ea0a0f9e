use std::fmt::Write;

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::cells::liberty::{CellView, Header, Pair, Table2};
use crate::spice::ngspice::{Session, Table};

pub const TEMPLATE: &str = include_str!("../../decks/flop.sp");

/// Runs of one point at most, each with the step that the last one's outputs asked for.
pub const RUNS: usize = 4;

/// What one input edge of the sequence checks on an output.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Measure {
    pub output: String,
    pub arc: String,
    pub rise: bool,
}

/// One input edge. Every edge has a slot of its own, long enough for the cell to settle; the
/// slot of an edge that moves the outputs also lets the load charge.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Event {
    pub pin: String,
    pub rise: bool,
    pub measures: Vec<Measure>,
    pub moves_outputs: bool,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Flop {
    pub clock: String,
    pub data: String,
    pub clear: String,
    /// Output pins, each with true where it carries the inverted state.
    pub outputs: Vec<(String, bool)>,
}

/// Arc names: the clock edge, and the clear with the clock and data levels that it meets.
pub const EDGE: &str = "edge";

pub fn clear_arc(clock: bool, data: bool) -> String {
    format!("clear clock={} data={}", clock as u8, data as u8)
}

fn plain_pin(expression: &str, view: &CellView, what: &str) -> Result<String> {
    let name = expression.trim();
    if view.pins.iter().any(|p| p.name == name) {
        Ok(name.to_string())
    } else {
        bail!("{}: {what} '{expression}' is not a single pin, which the flop bench needs", view.name)
    }
}

impl Flop {
    /// A rising-edge flop with an active-low clear, as its ff group states it.
    pub fn of(view: &CellView) -> Result<Flop> {
        let ff = &view.flop;
        if ff.preset.is_some() {
            bail!("{}: a flop with a preset has no bench yet", view.name);
        }
        let clock = plain_pin(&ff.clocked_on, view, "clocked_on")?;
        let data = plain_pin(&ff.next_state, view, "next_state")?;
        let clear = ff.clear.as_deref().ok_or_else(|| anyhow!("{}: the flop has no clear", view.name))?;
        let clear = clear.trim().strip_prefix('!').ok_or_else(|| anyhow!("{}: clear '{clear}' is not active low", view.name))?;
        let clear = plain_pin(clear, view, "clear")?;
        let mut outputs = Vec::new();
        for pin in view.pins.iter().filter(|p| p.direction == "output") {
            match pin.function.as_deref().map(str::trim) {
                Some(f) if f == ff.state => outputs.push((pin.name.clone(), false)),
                Some(f) if f == ff.state_inverted => outputs.push((pin.name.clone(), true)),
                other => bail!("{}: output {} has function {other:?}, not a state of the flop", view.name, pin.name),
            }
        }
        if outputs.is_empty() {
            bail!("{} has no output", view.name);
        }
        Ok(Flop { clock, data, clear, outputs })
    }

    pub fn inputs(&self) -> Vec<String> {
        vec![self.clock.clone(), self.data.clone(), self.clear.clone()]
    }

    /// Levels before the first edge: clear asserted, clock low, data high.
    pub fn start(&self) -> Vec<(String, bool)> {
        vec![(self.clear.clone(), false), (self.clock.clone(), false), (self.data.clone(), true)]
    }

    fn outputs_to(&self, state: bool, arc: &str) -> Vec<Measure> {
        self.outputs.iter().map(|(pin, inverted)| Measure { output: pin.clone(), arc: arc.to_string(), rise: state != *inverted }).collect()
    }

    /// The sequence of one point: the clock captures 1 and 0, then the clear meets each level of
    /// clock and data, with the flop holding 1 each time.
    pub fn events(&self) -> Vec<Event> {
        let (c, d, r) = (&self.clock, &self.data, &self.clear);
        let edge = |pin: &String, rise: bool| Event { pin: pin.clone(), rise, measures: Vec::new(), moves_outputs: false };
        let with = |pin: &String, rise: bool, measures: Vec<Measure>| Event { pin: pin.clone(), rise, measures, moves_outputs: false };
        let clears = |clock: bool, data: bool| self.outputs_to(false, &clear_arc(clock, data));
        let mut events = vec![
            edge(r, true),
            with(c, true, self.outputs_to(true, EDGE)),
            edge(c, false),
            edge(d, false),
            with(c, true, self.outputs_to(false, EDGE)),
            edge(c, false),
            edge(d, true),
            edge(c, true),
            with(r, false, clears(true, true)),
            edge(r, true),
            edge(c, false),
            edge(c, true),
            edge(d, false),
            with(r, false, clears(true, false)),
            edge(r, true),
            edge(c, false),
            edge(d, true),
            edge(c, true),
            edge(c, false),
            with(r, false, clears(false, true)),
            edge(r, true),
            edge(c, true),
            edge(c, false),
            edge(d, false),
            with(r, false, clears(false, false)),
        ];
        let mut levels: std::collections::BTreeMap<String, bool> = self.start().into_iter().collect();
        let mut state = false;
        for event in &mut events {
            levels.insert(event.pin.clone(), event.rise);
            let before = state;
            state = self.next(&levels, &event.pin, event.rise, state);
            event.moves_outputs = state != before;
        }
        events
    }

    /// The flop's state after an edge of `pin`, with the levels after that edge.
    pub fn next(&self, levels: &std::collections::BTreeMap<String, bool>, pin: &str, rise: bool, state: bool) -> bool {
        if !levels[&self.clear] {
            false
        } else if pin == self.clock && rise {
            levels[&self.data]
        } else {
            state
        }
    }
}

// THRESHOLDS AND DRIVER

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input: Pair,
    pub output: Pair,
    pub lower: Pair,
    pub upper: Pair,
    pub derate: f64,
}

impl Thresholds {
    pub fn of(header: &Header) -> Thresholds {
        Thresholds { input: header.input_threshold, output: header.output_threshold, lower: header.slew_lower, upper: header.slew_upper, derate: header.slew_derate }
    }
}

/// The driver waveform in seconds: times at which an edge of a given transition (s) reaches each
/// share of the swing.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Driver {
    pub table: Table2,
}

impl Driver {
    pub fn of(header: &Header) -> Result<Driver> {
        let scale = header.time.scale;
        let table = &header.waveform.table;
        let values = table.values.iter().map(|row| row.iter().map(|t| t * scale).collect()).collect();
        Ok(Driver { table: Table2::new(table.x.iter().map(|x| x * scale).collect(), table.y.clone(), values)? })
    }

    /// (time from the edge's start, share of the swing) at the table's voltage points.
    pub fn edge(&self, slew: f64) -> Result<Vec<(f64, f64)>> {
        let mut out = Vec::new();
        for &share in &self.table.y {
            out.push((self.table.at(slew, share).with_context(|| format!("driver waveform at transition {slew:e} s"))?, share));
        }
        let start = out[0].0;
        let out: Vec<(f64, f64)> = out.into_iter().map(|(t, v)| (t - start, v)).collect();
        if out.windows(2).any(|w| !(w[1].0 > w[0].0)) {
            bail!("the driver waveform at transition {slew:e} s does not move forward in time");
        }
        Ok(out)
    }

    pub fn full_swing(&self, slew: f64) -> Result<f64> {
        Ok(self.edge(slew)?.last().map(|p| p.0).unwrap_or(0.0))
    }
}

// BENCH

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub slew: f64,
    /// the load on each output, in the order of the flop's outputs (F)
    pub loads: Vec<f64>,
}

impl Point {
    pub fn largest_load(&self) -> f64 {
        self.loads.iter().copied().fold(0.0, f64::max)
    }

    pub fn describe(&self) -> String {
        let loads: Vec<String> = self.loads.iter().map(|l| format!("{l:e}")).collect();
        format!("transition {:e} s and load {} F", self.slew, loads.join(", "))
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Bench {
    pub title: String,
    pub deck: String,
    pub vdd: f64,
    pub flop: Flop,
    pub events: Vec<Event>,
    pub thresholds: Thresholds,
    pub driver: Driver,
    /// Settling time of a slot: a fixed part (s) and a part per farad of load (s/F).
    pub settle: [f64; 2],
    /// The largest step is the fastest edge's full swing over this.
    pub steps_per_edge: f64,
    /// and never more than this (s), because the numerical error of a long delay grows with the
    /// step and not with the delay's share of the bound
    pub max_step: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Measured {
    pub output: String,
    pub related: String,
    pub arc: String,
    pub rise: bool,
    pub delay: f64,
    pub slew: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointResult {
    pub point: Point,
    pub measured: Vec<Measured>,
    /// (input pin, rising edge, charge that the driver delivered in C)
    pub charges: Vec<(String, bool, f64)>,
    pub step: f64,
    /// Transients run for this point, and their wall time (s)
    pub runs: usize,
    pub seconds: f64,
}

/// Grid values come back from the workers through JSON, which keeps them to a few ulps.
pub fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

pub fn source(pin: &str) -> String {
    format!("v_{}", node(pin))
}

pub fn load(pin: &str) -> String {
    format!("c_{}", node(pin))
}

/// The deck for one corner and card set: models, netlist, supplies, sources and loads.
pub fn deck(title: &str, models: &str, netlist_text: &str, netlist_path: &str, view: &CellView, flop: &Flop, temp: f64, vdd: f64, options: &str) -> Result<String> {
    deck_from(TEMPLATE, title, models, netlist_text, netlist_path, view, flop, temp, vdd, options, true)
}

/// A deck on another template; `currents` saves the input sources' currents as well.
#[allow(clippy::too_many_arguments)]
pub fn deck_from(template: &str, title: &str, models: &str, netlist_text: &str, netlist_path: &str, view: &CellView, flop: &Flop, temp: f64, vdd: f64, options: &str, currents: bool) -> Result<String> {
    let ports = subckt_ports(netlist_text, &view.name)?;
    let mut instance = String::from("x1");
    for port in &ports {
        if view.pg_pins.iter().any(|p| p.name == *port) {
            instance.push_str(if view.is_power(port)? { " vpwr" } else { " vgnd" });
        } else {
            view.pin(port).with_context(|| format!("port {port} of the netlist"))?;
            instance.push_str(&format!(" {}", node(port)));
        }
    }
    instance.push_str(&format!(" {}", view.name));
    let mut sources = String::new();
    for (pin, level) in flop.start() {
        let volts = if level { vdd } else { 0.0 };
        let _ = writeln!(sources, "{} {} 0 pwl(0 {volts} 1 {volts})", source(&pin), node(&pin));
    }
    let mut loads = String::new();
    let mut saves = String::new();
    for (pin, _) in &flop.outputs {
        let _ = writeln!(loads, "{} {} 0 1f", load(pin), node(pin));
        let _ = write!(saves, " v({})", node(pin));
    }
    for pin in flop.inputs() {
        let _ = write!(saves, " v({})", node(&pin));
        if currents {
            let _ = write!(saves, " i({})", source(&pin));
        }
    }
    Ok(template
        .replace("{title}", title)
        .replace("{models}", models)
        .replace("{netlist}", netlist_path)
        .replace("{temp}", &crate::cards::expr::number(temp))
        .replace("{options}", options)
        .replace("{vdd}", &crate::cards::expr::number(vdd))
        .replace("{sources}", sources.trim_end())
        .replace("{instance}", &instance)
        .replace("{loads}", loads.trim_end())
        .replace("{saves}", saves.trim()))
}

/// The lines of a deck that load files (`.lib`, `.include`, `.inc`), with their words single-spaced.
pub fn loading_lines(deck: &str) -> Vec<String> {
    deck.lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .filter(|words| words.first().is_some_and(|w| [".lib", ".include", ".inc"].contains(&w.to_ascii_lowercase().as_str())))
        .map(|words| words.join(" "))
        .collect()
}

pub fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>> {
    for (_, line) in crate::cards::kit::statements(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect());
        }
    }
    bail!("the netlist defines no subcircuit {cell}")
}

/// Slot timing of a point: where each edge starts, the slot length and the run's end.
pub struct Timing {
    pub starts: Vec<f64>,
    pub ends: Vec<f64>,
    pub stop: f64,
    pub step: f64,
}

impl Bench {
    pub fn timing(&self, point: &Point) -> Result<Timing> {
        let swing = self.driver.full_swing(point.slew)?;
        let short = swing + self.settle[0];
        let slot = short + self.settle[1] * point.largest_load();
        let lead = self.settle[0];
        let mut starts = Vec::new();
        let mut ends = Vec::new();
        let mut at = lead;
        for event in &self.events {
            starts.push(at);
            at += if event.moves_outputs { slot } else { short };
            ends.push(at);
        }
        // quiet time ahead of the first edge and behind the last slot
        let stop = at + lead;
        Ok(Timing { starts, ends, stop, step: (swing / self.steps_per_edge).min(self.max_step) })
    }

    /// PWL points of every input for one point.
    pub fn sources(&self, point: &Point) -> Result<Vec<(String, Vec<(f64, f64)>)>> {
        let timing = self.timing(point)?;
        let edge = self.driver.edge(point.slew)?;
        let mut out = Vec::new();
        for (pin, start_level) in self.flop.start() {
            let mut level = start_level;
            let mut points = vec![(0.0, if level { self.vdd } else { 0.0 })];
            for (event, start) in self.events.iter().zip(&timing.starts) {
                if event.pin != pin {
                    continue;
                }
                if event.rise == level {
                    bail!("the sequence drives {pin} to a level that it holds already");
                }
                for &(t, share) in &edge {
                    let v = if event.rise { share } else { 1.0 - share };
                    points.push((start + t, v * self.vdd));
                }
                level = event.rise;
            }
            points.push((timing.stop, if level { self.vdd } else { 0.0 }));
            out.push((pin, points));
        }
        Ok(out)
    }

    /// Alters the sources and loads to one point, runs the transient and measures it. The largest
    /// step is a tenth of the fastest edge in the run (the input's full swing, or an output's
    /// transition where that is shorter) and at most `max_step`. The run itself measures the
    /// outputs, so a point runs again with a smaller step until the step holds.
    pub fn run(&self, session: &Session, point: &Point) -> Result<PointResult> {
        let mut timing = self.timing(point)?;
        for (pin, points) in self.sources(point)? {
            let list: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect();
            session.command(&format!("alter @{}[pwl] = [ {} ]", source(&pin), list.join(" ")))?;
        }
        if point.loads.len() != self.flop.outputs.len() {
            bail!("{}: a point with {} loads for {} outputs", self.title, point.loads.len(), self.flop.outputs.len());
        }
        for ((pin, _), value) in self.flop.outputs.iter().zip(&point.loads) {
            session.command(&format!("alter {} = {value:e}", load(pin)))?;
        }
        let started = std::time::Instant::now();
        for run in 1..=RUNS {
            let table = session.analyse(&format!("tran {:e} {:e} 0 {:e}", timing.step, timing.stop, timing.step))?;
            let mut result = self.measure(&table, point, &timing).with_context(|| format!("{} at {}", self.title, point.describe()))?;
            result.runs = run;
            result.seconds = started.elapsed().as_secs_f64();
            let fastest = result.measured.iter().map(|m| m.slew * self.thresholds.derate).fold(f64::INFINITY, f64::min);
            match next_step(timing.step, fastest, self.steps_per_edge, self.max_step) {
                None => return Ok(result),
                Some(step) => timing.step = step,
            }
        }
        bail!("{} at {}: the step still shrinks after {RUNS} runs", self.title, point.describe())
    }

    pub fn measure(&self, table: &Table, point: &Point, timing: &Timing) -> Result<PointResult> {
        let time = table.column("time")?;
        let mut measured = Vec::new();
        for (index, event) in self.events.iter().enumerate() {
            let start = timing.starts[index];
            let end = timing.ends[index];
            for measure in &event.measures {
                let input = table.column(&format!("v({})", node(&event.pin)))?;
                let output = table.column(&format!("v({})", node(&measure.output)))?;
                let what = format!("{} {} after {} {}", measure.output, if measure.rise { "rise" } else { "fall" }, event.pin, if event.rise { "rise" } else { "fall" });
                let (delay, slew) = edge_figures(&time, &input, &output, event.rise, measure.rise, start, end, self.vdd, &self.thresholds).with_context(|| what.clone())?;
                measured.push(Measured { output: measure.output.clone(), related: event.pin.clone(), arc: measure.arc.clone(), rise: measure.rise, delay, slew });
            }
        }
        let mut charges = Vec::new();
        for pin in self.flop.inputs() {
            let current = table.column(&format!("i({})", source(&pin)))?;
            for rise in [true, false] {
                let Some(index) = self.events.iter().position(|e| e.pin == pin && e.rise == rise) else { continue };
                let charge = -integral(&time, &current, timing.starts[index], timing.ends[index])?;
                charges.push((pin.clone(), rise, charge));
            }
        }
        Ok(PointResult { point: point.clone(), measured, charges, step: timing.step, runs: 1, seconds: 0.0 })
    }
}

/// The step for another run, or None where the one just taken holds: within 10 % of a tenth of
/// the fastest output transition (or of the cap).
pub fn next_step(step: f64, fastest_output: f64, steps_per_edge: f64, max_step: f64) -> Option<f64> {
    let bound = (fastest_output / steps_per_edge).min(max_step);
    if bound >= 0.9 * step { None } else { Some(bound) }
}

// MEASUREMENT

/// The first time after `after` at which `v` crosses `level` in the given sense, interpolated
/// linearly between the samples.
pub fn crossing(time: &[f64], v: &[f64], level: f64, rise: bool, after: f64) -> Option<f64> {
    for k in 1..time.len().min(v.len()) {
        if time[k] <= after {
            continue;
        }
        let (a, b) = (v[k - 1], v[k]);
        let crossed = if rise { a < level && b >= level } else { a > level && b <= level };
        if crossed {
            let t = time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]);
            if t >= after {
                return Some(t);
            }
        }
    }
    None
}

fn value_at(time: &[f64], v: &[f64], at: f64) -> Result<f64> {
    let k = time.iter().position(|&t| t >= at).ok_or_else(|| anyhow!("the run ends before {at:e} s"))?;
    if k == 0 {
        return Ok(v[0]);
    }
    let share = (at - time[k - 1]) / (time[k] - time[k - 1]);
    Ok(v[k - 1] + share * (v[k] - v[k - 1]))
}

/// Delay and transition of one output edge that an input edge starting at `start` causes. The
/// output must start at the other rail, cross every threshold once inside the slot, and settle to
/// within 2 % of the swing before the slot ends.
#[allow(clippy::too_many_arguments)]
pub fn edge_figures(time: &[f64], input: &[f64], output: &[f64], input_rise: bool, output_rise: bool, start: f64, end: f64, vdd: f64, th: &Thresholds) -> Result<(f64, f64)> {
    if time.len() < 2 || input.len() != time.len() || output.len() != time.len() {
        bail!("the vectors are empty or of different lengths");
    }
    let from = if output_rise { 0.0 } else { vdd };
    let to = vdd - from;
    let before = value_at(time, output, start)?;
    if (before - from).abs() > 0.1 * vdd {
        bail!("the output sits at {before:.3} V when the input edge starts, not at {from} V");
    }
    let pct = |p: f64| p / 100.0 * vdd;
    let input_level = pct(if input_rise { th.input.rise } else { th.input.fall });
    let t_in = crossing(time, input, input_level, input_rise, start).filter(|t| *t < end).ok_or_else(|| anyhow!("the input never crosses {input_level:.3} V in its slot"))?;
    let output_level = pct(if output_rise { th.output.rise } else { th.output.fall });
    let t_out = crossing(time, output, output_level, output_rise, start).filter(|t| *t < end).ok_or_else(|| anyhow!("the output never crosses {output_level:.3} V in its slot"))?;
    let (lower, upper) = if output_rise { (pct(th.lower.rise), pct(th.upper.rise)) } else { (pct(th.lower.fall), pct(th.upper.fall)) };
    let first = if output_rise { lower } else { upper };
    let second = if output_rise { upper } else { lower };
    let t_first = crossing(time, output, first, output_rise, start).filter(|t| *t < end).ok_or_else(|| anyhow!("the output never crosses {first:.3} V in its slot"))?;
    let t_second = crossing(time, output, second, output_rise, t_first).filter(|t| *t < end).ok_or_else(|| anyhow!("the output never crosses {second:.3} V in its slot"))?;
    let after = value_at(time, output, end)?;
    if (after - to).abs() > 0.02 * vdd {
        bail!("the output has not settled when the slot ends ({after:.3} V against {to} V); the slot is too short");
    }
    Ok((t_out - t_in, (t_second - t_first) / th.derate))
}

/// Trapezoidal integral of `y` over [from, to], with the ends interpolated.
pub fn integral(time: &[f64], y: &[f64], from: f64, to: f64) -> Result<f64> {
    if time.len() < 2 || y.len() != time.len() {
        bail!("the vectors are empty or of different lengths");
    }
    if from < time[0] || to > time[time.len() - 1] || !(to > from) {
        bail!("the window {from:e} to {to:e} s lies outside the run");
    }
    let mut sum = 0.0;
    let mut last = (from, value_at(time, y, from)?);
    for k in 0..time.len() {
        if time[k] <= from {
            continue;
        }
        if time[k] >= to {
            break;
        }
        sum += 0.5 * (y[k] + last.1) * (time[k] - last.0);
        last = (time[k], y[k]);
    }
    let end = value_at(time, y, to)?;
    sum += 0.5 * (end + last.1) * (to - last.0);
    Ok(sum)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::liberty::Shipped;

    fn case() -> (CellView, Header) {
        let lib = Shipped::parse(include_str!("../../tests/cases/liberty/header.lib"), std::path::Path::new("header.lib")).unwrap();
        (lib.cell("case_dff").unwrap(), lib.header().unwrap())
    }

    fn thresholds(derate: f64) -> Thresholds {
        let half = Pair { rise: 50.0, fall: 50.0 };
        Thresholds { input: half, output: half, lower: Pair { rise: 20.0, fall: 20.0 }, upper: Pair { rise: 80.0, fall: 80.0 }, derate }
    }

    /// A 1 V ramp of `duration` starting at `start`, sampled every 1 ps over 0 to 2 ns.
    fn ramp(start: f64, duration: f64, rise: bool) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=2000).map(|k| k as f64 * 1e-12).collect();
        let v = time
            .iter()
            .map(|t| {
                let share = ((t - start) / duration).clamp(0.0, 1.0);
                if rise { share } else { 1.0 - share }
            })
            .collect();
        (time, v)
    }

    #[test]
    fn crossings_are_interpolated_and_sensed() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let v = [0.0, 1.0, 0.0, 1.0];
        assert_eq!(crossing(&time, &v, 0.25, true, 0.0), Some(0.25));
        assert_eq!(crossing(&time, &v, 0.25, false, 0.0), Some(1.75));
        assert_eq!(crossing(&time, &v, 0.25, true, 1.0), Some(2.25));
        assert_eq!(crossing(&time, &v, 1.5, true, 0.0), None);
    }

    #[test]
    fn delay_and_transition_of_ramps_match_their_construction() {
        // input rises from 100 ps over 100 ps (50 % at 150 ps); output falls from 300 ps over 500 ps
        // (50 % at 550 ps, 80 % to 20 % in 300 ps)
        let (time, input) = ramp(100e-12, 100e-12, true);
        let (_, output) = ramp(300e-12, 500e-12, false);
        let (delay, slew) = edge_figures(&time, &input, &output, true, false, 50e-12, 1.9e-9, 1.0, &thresholds(1.0)).unwrap();
        assert!((delay - 400e-12).abs() < 1e-15, "{delay}");
        assert!((slew - 300e-12).abs() < 1e-15, "{slew}");
        // a derate of 0.5 writes the transition twice as long
        let (_, slew) = edge_figures(&time, &input, &output, true, false, 50e-12, 1.9e-9, 1.0, &thresholds(0.5)).unwrap();
        assert!((slew - 600e-12).abs() < 1e-15);
        // the wrong output sense, an output still moving at the slot's end, and short vectors fail
        assert!(edge_figures(&time, &input, &output, true, true, 50e-12, 1.9e-9, 1.0, &thresholds(1.0)).is_err());
        assert!(edge_figures(&time, &input, &output, true, false, 50e-12, 0.7e-9, 1.0, &thresholds(1.0)).is_err());
        assert!(edge_figures(&time[..10], &input, &output, true, false, 50e-12, 1.9e-9, 1.0, &thresholds(1.0)).is_err());
    }

    /// Input and output thresholds that differ, and differ between rise and fall, each set their
    /// own crossing: the input's at its own level, the output's at its own, and the slew between
    /// the output's lower and upper levels of its own sense. The shipped library states 50 % for
    /// both, where a measurement that took one threshold for the other would still pass.
    #[test]
    fn thresholds_that_differ_set_their_own_crossings() {
        let th = Thresholds {
            input: Pair { rise: 30.0, fall: 60.0 },
            output: Pair { rise: 40.0, fall: 70.0 },
            lower: Pair { rise: 10.0, fall: 20.0 },
            upper: Pair { rise: 90.0, fall: 80.0 },
            derate: 1.0,
        };
        // input rises from 100 ps over 100 ps (30 % at 130 ps); output falls from 300 ps over
        // 500 ps (70 % at 450 ps, 80 % to 20 % in 300 ps)
        let (time, input) = ramp(100e-12, 100e-12, true);
        let (_, fall) = ramp(300e-12, 500e-12, false);
        let (delay, slew) = edge_figures(&time, &input, &fall, true, false, 50e-12, 1.9e-9, 1.0, &th).unwrap();
        assert!((delay - 320e-12).abs() < 1e-15, "{delay}");
        assert!((slew - 300e-12).abs() < 1e-15, "{slew}");
        // input falls from 100 ps over 100 ps (60 % at 140 ps); output rises from 300 ps over
        // 500 ps (40 % at 500 ps, 10 % to 90 % in 400 ps)
        let (_, input) = ramp(100e-12, 100e-12, false);
        let (_, rise) = ramp(300e-12, 500e-12, true);
        let (delay, slew) = edge_figures(&time, &input, &rise, false, true, 50e-12, 1.9e-9, 1.0, &th).unwrap();
        assert!((delay - 360e-12).abs() < 1e-15, "{delay}");
        assert!((slew - 400e-12).abs() < 1e-15, "{slew}");
        // the header's thresholds reach the measurement each in its own place
        let text = include_str!("../../tests/cases/liberty/header.lib")
            .replace("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 30.0")
            .replace("input_threshold_pct_fall : 50.0", "input_threshold_pct_fall : 60.0")
            .replace("output_threshold_pct_rise : 50.0", "output_threshold_pct_rise : 40.0")
            .replace("output_threshold_pct_fall : 50.0", "output_threshold_pct_fall : 70.0")
            .replace("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 10.0")
            .replace("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 90.0");
        let header = Shipped::parse(&text, std::path::Path::new("header.lib")).unwrap().header().unwrap();
        assert_eq!(Thresholds::of(&header), th);
    }

    #[test]
    fn a_deck_states_the_files_it_loads() {
        let deck = "* title .lib in a comment\n.LIB  /kit/models.spice   tt\n.include /cards/nfet.spice\n.inc /x.spice\n.endl\n.libx y\nr1 a b 1\n  .include /cell.spice\n";
        assert_eq!(loading_lines(deck), [".LIB /kit/models.spice tt", ".include /cards/nfet.spice", ".inc /x.spice", ".include /cell.spice"]);
        assert!(loading_lines("r1 a b 1\n").is_empty());
    }

    #[test]
    fn a_point_runs_again_only_where_an_output_is_faster_than_the_step() {
        assert_eq!(next_step(10e-12, 100e-12, 10.0, 1e-9), None);
        assert_eq!(next_step(10e-12, 90e-12, 10.0, 1e-9), None);
        assert_eq!(next_step(10e-12, 89e-12, 10.0, 1e-9), Some(8.9e-12));
        assert_eq!(next_step(10e-12, 1e-9, 10.0, 5e-12), Some(5e-12));
    }

    #[test]
    fn the_output_must_start_within_10_and_end_within_2_percent_of_its_rails() {
        let (time, input) = ramp(100e-12, 100e-12, true);
        let (_, rise) = ramp(300e-12, 500e-12, true);
        let shifted = |offset: f64, from: f64| -> Vec<f64> { rise.iter().zip(&time).map(|(v, t)| if *t < from { v + offset } else { *v }).collect() };
        let th = thresholds(1.0);
        assert!(edge_figures(&time, &input, &shifted(0.09, 0.2e-9), true, true, 50e-12, 1.9e-9, 1.0, &th).is_ok());
        assert!(edge_figures(&time, &input, &shifted(0.11, 0.2e-9), true, true, 50e-12, 1.9e-9, 1.0, &th).is_err());
        let ending = |level: f64| -> Vec<f64> { rise.iter().map(|v| v.min(level)).collect() };
        assert!(edge_figures(&time, &input, &ending(0.981), true, true, 50e-12, 1.9e-9, 1.0, &th).is_ok());
        assert!(edge_figures(&time, &input, &ending(0.979), true, true, 50e-12, 1.9e-9, 1.0, &th).is_err());
    }

    #[test]
    fn the_integral_is_exact_on_straight_lines() {
        let time = [0.0, 1.0, 3.0];
        let y = [0.0, 2.0, 6.0];
        assert!((integral(&time, &y, 0.5, 2.0).unwrap() - (4.0 - 0.25)).abs() < 1e-12);
        assert!(integral(&time, &y, -1.0, 2.0).is_err());
        assert!(integral(&time, &y, 2.0, 1.0).is_err());
    }

    /// Plays the sequence on a logical flop and checks every measured edge against it.
    #[test]
    fn the_sequence_measures_what_its_labels_say() {
        let (view, _) = case();
        let flop = Flop::of(&view).unwrap();
        assert_eq!((flop.clock.as_str(), flop.data.as_str(), flop.clear.as_str()), ("CK", "DIN", "RB"));
        let mut levels: std::collections::BTreeMap<String, bool> = flop.start().into_iter().collect();
        let mut state = false;
        let mut clears = Vec::new();
        let mut edges = Vec::new();
        for event in flop.events() {
            assert_ne!(levels[&event.pin], event.rise, "{} driven to the level it holds", event.pin);
            levels.insert(event.pin.clone(), event.rise);
            let before = state;
            if !levels[&flop.clear] {
                state = false;
            } else if event.pin == flop.clock && event.rise {
                state = levels[&flop.data];
            }
            assert_eq!(event.moves_outputs, before != state, "{} {}", event.pin, event.rise);
            for measure in &event.measures {
                assert_ne!(before, state, "{} measured where the flop does not change", measure.arc);
                assert_eq!(measure.rise, state, "{}", measure.arc);
                if measure.arc.starts_with("clear") {
                    assert_eq!(measure.arc, clear_arc(levels[&flop.clock], levels[&flop.data]));
                    clears.push(measure.arc.clone());
                } else {
                    assert_eq!(event.pin, flop.clock);
                    edges.push(measure.rise);
                }
            }
        }
        clears.sort();
        clears.dedup();
        assert_eq!(clears.len(), 4);
        assert_eq!(edges, vec![true, false]);
    }

    #[test]
    fn sources_follow_the_driver_waveform() {
        let (view, header) = case();
        let flop = Flop::of(&view).unwrap();
        let bench = Bench {
            title: "case".into(),
            deck: String::new(),
            vdd: 1.8,
            events: flop.events(),
            flop,
            thresholds: Thresholds::of(&header),
            driver: Driver::of(&header).unwrap(),
            settle: [1e-9, 0.0],
            steps_per_edge: 10.0,
            max_step: 1e-9,
        };
        // 0.02 ns in the table: the full swing takes 0.0333 ns
        let point = Point { slew: 0.02e-9, loads: vec![1e-15] };
        let timing = bench.timing(&point).unwrap();
        assert!((timing.step - 0.033333333e-9 / 10.0).abs() < 1e-18);
        for (pin, points) in bench.sources(&point).unwrap() {
            assert!(points.windows(2).all(|w| w[1].0 > w[0].0), "{pin}: time runs back");
            let first_edge = &points[1..4];
            assert!((first_edge[1].0 - first_edge[0].0 - 0.016666667e-9).abs() < 1e-18, "{pin}: 50 % of the swing is not at half the edge");
        }
        // off the waveform's grid the edge is interpolated, past its end it is refused
        assert!((bench.driver.full_swing(0.61e-9).unwrap() - 1.0166666668e-9).abs() < 1e-15);
        assert!(bench.driver.full_swing(1.5e-9).is_err());
    }

    #[test]
    fn a_flop_needs_single_pins_and_an_active_low_clear() {
        let (view, _) = case();
        let mut other = view.clone();
        other.flop.clear = Some("RB".into());
        assert!(Flop::of(&other).is_err());
        let mut other = view.clone();
        other.flop.next_state = "DIN&RB".into();
        assert!(Flop::of(&other).is_err());
        let mut other = view;
        other.pins.retain(|p| p.direction != "output");
        assert!(Flop::of(&other).is_err());
    }
}
