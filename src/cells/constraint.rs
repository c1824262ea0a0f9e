use std::time::Instant;

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::cells::bench::{Driver, Flop, Thresholds, load, loading_lines, node, same, source};
use crate::spice::ngspice::{Session, Table};

pub const TEMPLATE: &str = include_str!("../../decks/constraint.sp");

/// The constraints of a flop with an active-low clear, each with the Liberty group that holds it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Kind {
    Recovery,
    Removal,
    ClockHigh,
    ClockLow,
    ClearLow,
}

impl Kind {
    pub const ALL: [Kind; 5] = [Kind::Recovery, Kind::Removal, Kind::ClockHigh, Kind::ClockLow, Kind::ClearLow];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Recovery => "recovery",
            Kind::Removal => "removal",
            Kind::ClockHigh => "clock high pulse",
            Kind::ClockLow => "clock low pulse",
            Kind::ClearLow => "clear low pulse",
        }
    }

    /// The name on the command line and in reports.
    pub fn key(self) -> &'static str {
        match self {
            Kind::Recovery => "recovery",
            Kind::Removal => "removal",
            Kind::ClockHigh => "clock_high",
            Kind::ClockLow => "clock_low",
            Kind::ClearLow => "clear_low",
        }
    }

    pub fn is_pulse(self) -> bool {
        matches!(self, Kind::ClockHigh | Kind::ClockLow | Kind::ClearLow)
    }

    /// The states in which a value of this kind is searched. A pulse width is searched from each
    /// side, and its Liberty value is the largest of them.
    pub fn states(self) -> &'static [State] {
        match self {
            Kind::Recovery | Kind::Removal => &[State::Any],
            Kind::ClockHigh | Kind::ClockLow => &[State::Captures(true), State::Captures(false)],
            Kind::ClearLow => &[State::Clock(true), State::Clock(false)],
        }
    }

    /// (Liberty timing_type, table) of the value
    pub fn liberty(self) -> (&'static str, &'static str) {
        match self {
            Kind::Recovery => ("recovery_rising", "rise_constraint"),
            Kind::Removal => ("removal_rising", "rise_constraint"),
            Kind::ClockHigh => ("min_pulse_width", "rise_constraint"),
            Kind::ClockLow => ("min_pulse_width", "fall_constraint"),
            Kind::ClearLow => ("min_pulse_width", "fall_constraint"),
        }
    }
}

/// The side state of a pulse search.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum State {
    /// recovery and removal, and the Liberty value of a pulse width over its states
    Any,
    /// a clock pulse that captures this data level, from the opposite output
    Captures(bool),
    /// a clear pulse with the clock held at this level, the master holding 1 where it is high
    Clock(bool),
}

impl State {
    /// The suffix of the state in reports and records.
    pub fn suffix(self) -> &'static str {
        match self {
            State::Any => "",
            State::Captures(true) => ".captures1",
            State::Captures(false) => ".captures0",
            State::Clock(true) => ".clock1",
            State::Clock(false) => ".clock0",
        }
    }

    pub fn describe(self) -> &'static str {
        match self {
            State::Any => "",
            State::Captures(true) => "capturing 1",
            State::Captures(false) => "capturing 0",
            State::Clock(true) => "with the clock high",
            State::Clock(false) => "with the clock low",
        }
    }
}

/// A kind and state from a report's key, for example `recovery` or `clock_high.captures0`.
pub fn parse_key(key: &str) -> Result<(Kind, State)> {
    for kind in Kind::ALL {
        for &state in kind.states() {
            if format!("{}{}", kind.key(), state.suffix()) == key {
                return Ok((kind, state));
            }
        }
    }
    let states: Vec<String> = Kind::ALL.iter().flat_map(|k| k.states().iter().map(move |s| format!("{}{}", k.key(), s.suffix()))).collect();
    bail!("no constraint search {key}; the searches are {}", states.join(", "))
}

// SEARCH

/// A bracketed bisection that ended: the passing end is the value.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Found {
    pub pass: f64,
    pub fail: f64,
    pub trials: usize,
}

/// Bisects between a passing and a failing end until they lie `resolution` apart, with at most
/// `limit` halvings after the bracket. With `check` the bracket is tried first, and an end that
/// does not give its outcome is an error. Each hint inside the bracket is tried before the
/// halvings and narrows the bracket by its outcome, whatever that is.
pub fn bisect(pass: f64, fail: f64, resolution: f64, limit: usize, check: bool, hints: &[f64], trial: &mut dyn FnMut(f64) -> Result<bool>) -> Result<Found> {
    let mut trials = 0;
    if check {
        if !trial(pass).with_context(|| format!("bracket does not hold: {pass:e} must pass and gives no verdict"))? {
            bail!("bracket does not hold: {pass:e} must pass and fails");
        }
        if trial(fail).with_context(|| format!("bracket does not hold: {fail:e} must fail and gives no verdict"))? {
            bail!("bracket does not hold: {fail:e} must fail and passes");
        }
        trials += 2;
    }
    let (mut pass, mut fail) = (pass, fail);
    for &hint in hints {
        if (hint - pass) * (fail - hint) <= 0.0 || (fail - pass).abs() <= resolution {
            continue;
        }
        trials += 1;
        if trial(hint)? {
            pass = hint;
        } else {
            fail = hint;
        }
    }
    let mut halvings = 0;
    while (fail - pass).abs() > resolution {
        if halvings == limit {
            bail!("no value within {resolution:e} after {limit} trials: {pass:e} passes and {fail:e} fails");
        }
        let middle = 0.5 * (pass + fail);
        if trial(middle)? {
            pass = middle;
        } else {
            fail = middle;
        }
        halvings += 1;
    }
    Ok(Found { pass, fail, trials: trials + halvings })
}

/// The larger of the push-out width and the full swing time. The wide pulse must pass; where a
/// pulse of the full swing time passes too, that time is the value and no bisection runs.
pub fn pulse_search(swing: f64, wide: f64, resolution: f64, limit: usize, hints: &[f64], trial: &mut dyn FnMut(f64) -> Result<bool>) -> Result<(Found, bool)> {
    if !trial(wide).with_context(|| format!("bracket does not hold: a pulse of {wide:e} s must pass and gives no verdict"))? {
        bail!("bracket does not hold: a pulse of {wide:e} s must pass and fails");
    }
    if trial(swing)? {
        return Ok((Found { pass: swing, fail: swing, trials: 2 }, false));
    }
    let mut found = bisect(wide, swing, resolution, limit, false, hints, trial)?;
    found.trials += 2;
    Ok((found, true))
}

// TRIAL WAVEFORMS

/// One input edge, placed by the time at which it crosses the input threshold.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub at: f64,
    pub rise: bool,
    pub slew: f64,
}

/// The driver's edge at a transition, as (time from its start, share of the swing), and the
/// time from its start to the input threshold of its sense.
fn shaped(driver: &Driver, thresholds: &Thresholds, edge: &Edge) -> Result<(Vec<(f64, f64)>, f64)> {
    let shape = driver.edge(edge.slew)?;
    let level = if edge.rise { thresholds.input.rise } else { thresholds.input.fall } / 100.0;
    let share = |s: f64| if edge.rise { s } else { 1.0 - s };
    for pair in shape.windows(2) {
        let (a, b) = (share(pair[0].1), share(pair[1].1));
        if (a - level) * (b - level) <= 0.0 && a != b {
            let at = pair[0].0 + (level - a) / (b - a) * (pair[1].0 - pair[0].0);
            return Ok((shape, at));
        }
    }
    bail!("the driver waveform at {:e} s never crosses the input threshold", edge.slew)
}

/// Where an edge starts and ends.
pub fn span(driver: &Driver, thresholds: &Thresholds, edge: &Edge) -> Result<(f64, f64)> {
    let (shape, to_threshold) = shaped(driver, thresholds, edge)?;
    let start = edge.at - to_threshold;
    Ok((start, start + shape.last().map(|p| p.0).unwrap_or(0.0)))
}

/// Whether ngspice's error is a time step that shrank to nothing, which a run with another step
/// passes.
pub fn too_small(error: &str) -> bool {
    error.contains("Timestep too small")
}

/// The PWL of one input from its level at time zero through alternating edges. Each edge takes
/// over from its start, so two edges closer than their swing make a pulse that turns before it
/// reaches the rail.
pub fn pwl(driver: &Driver, thresholds: &Thresholds, vdd: f64, start_high: bool, edges: &[Edge], stop: f64) -> Result<Vec<(f64, f64)>> {
    let mut pieces: Vec<Vec<(f64, f64)>> = Vec::new();
    let mut level = start_high;
    for edge in edges {
        if edge.rise == level {
            bail!("an edge drives the input to the level that it holds already");
        }
        let (shape, to_threshold) = shaped(driver, thresholds, edge)?;
        let start = edge.at - to_threshold;
        if start < 0.0 {
            bail!("an edge starts before time zero");
        }
        pieces.push(shape.iter().map(|(t, s)| (start + t, if edge.rise { *s } else { 1.0 - *s })).collect());
        level = edge.rise;
    }
    // the value at t and the piece in charge there (none before the first edge)
    let value = |t: f64| -> (f64, Option<usize>) {
        let mut v = if start_high { 1.0 } else { 0.0 };
        let mut charge = None;
        for (k, (piece, edge)) in pieces.iter().zip(edges).enumerate() {
            let own = along(piece, t);
            if (edge.rise && own >= v) || (!edge.rise && own <= v) {
                v = own;
                charge = Some(k);
            }
        }
        (v, charge)
    };
    let mut times: Vec<f64> = vec![0.0, stop];
    for piece in &pieces {
        times.extend(piece.iter().map(|p| p.0));
    }
    times.retain(|t| *t >= 0.0 && *t <= stop);
    times.sort_by(f64::total_cmp);
    times.dedup_by(|a, b| (*a - *b).abs() < 1e-16);
    // every piece is straight between these times, so where the piece in charge changes the
    // envelope turns where the two lines meet
    let mut points: Vec<(f64, f64)> = Vec::new();
    for pair in times.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        let (va, first) = value(a);
        points.push((a, va));
        let (_, second) = value(b);
        if let (Some(i), Some(j)) = (first, second)
            && i != j
        {
            let gap_a = along(&pieces[i], a) - along(&pieces[j], a);
            let gap_b = along(&pieces[i], b) - along(&pieces[j], b);
            if gap_a != gap_b {
                let turn = a + (b - a) * gap_a / (gap_a - gap_b);
                if turn > a && turn < b {
                    points.push((turn, value(turn).0));
                }
            }
        }
    }
    points.push((stop, value(stop).0));
    Ok(on_grid(points).into_iter().map(|(t, v)| (t, v * vdd)).collect())
}

/// PWL corners put on a 1 fs grid, each at least one grid step after the one before. ngspice
/// stops with "Timestep too small" where a source's breakpoint lies a few ulps past a point that
/// the time step reaches from an earlier breakpoint (dfrtp_1, recovery at CLK 1.375 ns and
/// RESET_B 0.35 ns: a breakpoint 312.5 steps of 5 ps plus 1.1e-19 s after the last one), and the
/// grid keeps such distances whole.
pub fn on_grid(points: Vec<(f64, f64)>) -> Vec<(f64, f64)> {
    let mut out: Vec<(f64, f64)> = Vec::with_capacity(points.len());
    for (t, v) in points {
        let mut steps = (t / GRID).round();
        if let Some((last, _)) = out.last() {
            steps = steps.max((last / GRID).round() + 1.0);
        }
        out.push((steps * GRID, v));
    }
    out
}

const GRID: f64 = 1e-15;

/// A time on the grid of the PWL corners, so that a run ends exactly on its sources' last corner.
pub fn grid_time(t: f64) -> f64 {
    (t / GRID).round() * GRID
}

fn along(piece: &[(f64, f64)], t: f64) -> f64 {
    if t <= piece[0].0 {
        return piece[0].1;
    }
    for pair in piece.windows(2) {
        if t <= pair[1].0 {
            return pair[0].1 + (t - pair[0].0) / (pair[1].0 - pair[0].0) * (pair[1].1 - pair[0].1);
        }
    }
    piece[piece.len() - 1].1
}

// JUDGING A TRIAL

/// What a trial asks of the watched output.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Rule {
    /// sits at the other rail at `ready`, then moves through the output threshold in the sense
    /// `rise` after `clock` and no later than `deadline`
    Capture { clock: f64, deadline: f64, rise: bool, ready: f64 },
    /// stays below `limit` (V) until `until`
    Stay { limit: f64, until: f64 },
    /// is high at `ready`, then falls below `low` (V) and stays there until `until`
    Clear { ready: f64, low: f64, until: f64 },
}

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Pending,
    /// passed; for a capture, the time at which the output crossed its threshold
    Pass(Option<f64>),
    Fail,
    /// the bench itself is wrong: the output was not where the sequence puts it
    Broken(String),
}

/// Reads the output one sample at a time, in the data callback and again on the finished rows.
#[derive(Clone, Debug)]
pub struct Judge {
    pub rule: Rule,
    pub vdd: f64,
    pub level: f64,
    last: Option<(f64, f64)>,
    fallen: bool,
    checked: bool,
    pub verdict: Verdict,
}

impl Judge {
    pub fn new(rule: Rule, vdd: f64, threshold_pct: f64) -> Judge {
        Judge { rule, vdd, level: threshold_pct / 100.0 * vdd, last: None, fallen: false, checked: false, verdict: Verdict::Pending }
    }

    pub fn feed(&mut self, t: f64, v: f64) -> &Verdict {
        if self.verdict != Verdict::Pending {
            return &self.verdict;
        }
        let previous = self.last.replace((t, v));
        self.verdict = match self.rule.clone() {
            Rule::Capture { clock, deadline, rise, ready } => {
                let from = if rise { 0.0 } else { self.vdd };
                let through = |a: f64, b: f64| if rise { a < self.level && b >= self.level } else { a > self.level && b <= self.level };
                if t < ready {
                    self.last = None;
                    Verdict::Pending
                } else if previous.is_none() && (v - from).abs() > 0.1 * self.vdd {
                    Verdict::Broken(format!("the output is at {v:.3} V when the trial's clock pulse is due, not at {from} V"))
                } else if let Some((t0, v0)) = previous.filter(|(_, v0)| through(*v0, v)) {
                    let crossed = t0 + (self.level - v0) / (v - v0) * (t - t0);
                    if crossed < clock {
                        Verdict::Broken(format!("the output {} at {crossed:e} s, before the clock edge at {clock:e} s", if rise { "rises" } else { "falls" }))
                    } else if crossed <= deadline {
                        Verdict::Pass(Some(crossed))
                    } else {
                        Verdict::Fail
                    }
                } else if t > deadline {
                    Verdict::Fail
                } else {
                    Verdict::Pending
                }
            }
            Rule::Stay { limit, until } => {
                if v > limit {
                    Verdict::Fail
                } else if t >= until {
                    Verdict::Pass(None)
                } else {
                    Verdict::Pending
                }
            }
            Rule::Clear { ready, low, until } => {
                if t < ready {
                    Verdict::Pending
                } else if !self.checked && v < 0.9 * self.vdd {
                    Verdict::Broken(format!("the output is at {v:.3} V when the clear pulse starts, not high"))
                } else {
                    self.checked = true;
                    if !self.fallen && v < low {
                        self.fallen = true;
                    }
                    if self.fallen && v > low {
                        Verdict::Fail
                    } else if t >= until {
                        if self.fallen { Verdict::Pass(None) } else { Verdict::Fail }
                    } else {
                        Verdict::Pending
                    }
                }
            }
        };
        &self.verdict
    }

    /// The verdict over a whole run; a run that ends before its rule can decide is an error.
    pub fn over(mut self, time: &[f64], output: &[f64]) -> Result<Verdict> {
        for (t, v) in time.iter().zip(output) {
            if self.feed(*t, *v) != &Verdict::Pending {
                break;
            }
        }
        match self.verdict {
            Verdict::Pending => bail!("the run ended at {:e} s, before the trial was decided", time.last().copied().unwrap_or(0.0)),
            Verdict::Broken(why) => bail!("{why}"),
            verdict => Ok(verdict),
        }
    }

    /// Time by which the rule has decided every trial.
    pub fn end(&self) -> f64 {
        match self.rule {
            Rule::Capture { deadline, .. } => deadline,
            Rule::Stay { until, .. } | Rule::Clear { until, .. } => until,
        }
    }
}

// BENCH

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Request {
    pub kind: Kind,
    /// transition of the related pin and of the constrained pin (s); equal for a pulse
    pub related: f64,
    pub constrained: f64,
    pub state: State,
}

impl Request {
    pub fn key(&self) -> String {
        format!("{}{}", self.kind.key(), self.state.suffix())
    }

    pub fn same_point(&self, other: &Request) -> bool {
        self.kind == other.kind && same(self.related, other.related) && same(self.constrained, other.constrained)
    }

    /// The table point that the search belongs to.
    pub fn point(&self) -> Request {
        Request { state: State::Any, ..*self }
    }
}

/// The Liberty value at each table point, with the state that sets it: a pulse width is the
/// largest over its states, and every state must have been searched once.
pub fn merged(values: &[Value]) -> Result<Vec<(Request, f64, State)>> {
    let mut out: Vec<(Request, f64, State)> = Vec::new();
    let mut seen: Vec<Request> = Vec::new();
    for value in values {
        let request = value.request;
        if !request.kind.states().contains(&request.state) {
            bail!("a {} value in the state '{}', which that kind has not", request.kind.name(), request.state.describe());
        }
        if seen.iter().any(|r| r.state == request.state && r.point().same_point(&request)) {
            bail!("{} at related {:e} s, constrained {:e} s is searched twice", request.key(), request.related, request.constrained);
        }
        seen.push(request);
        match out.iter_mut().find(|(r, _, _)| r.same_point(&request)) {
            Some(entry) if value.value > entry.1 => {
                entry.1 = value.value;
                entry.2 = request.state;
            }
            Some(_) => {}
            None => out.push((request.point(), value.value, request.state)),
        }
    }
    for (point, _, _) in &out {
        let count = seen.iter().filter(|r| r.same_point(point)).count();
        if count != point.kind.states().len() {
            bail!("{} at related {:e} s has {count} of its {} states", point.kind.name(), point.related, point.kind.states().len());
        }
    }
    Ok(out)
}

/// One constraint value, with the search that found it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Value {
    pub request: Request,
    /// what Liberty holds (s): -t for recovery, t for removal, the width for a pulse
    pub value: f64,
    /// the passing and failing ends of the search, as offsets or widths (s)
    pub pass: f64,
    pub fail: f64,
    /// for a pulse: the full swing time of the driver edge, and whether the push-out width was
    /// larger and so bisected
    pub swing: f64,
    pub pushout: bool,
    /// the settled clock-to-output delay of the bracket's passing trial (s), where it captures
    pub reference: Option<f64>,
    pub trials: usize,
    pub halted: usize,
    pub seconds: f64,
    /// the lines of the deck that ngspice loaded for the search that load files (`.lib`,
    /// `.include`), so that a record states what it was run on
    pub loaded: Vec<String>,
    /// every trial in the order run; records do not hold them
    #[serde(default)]
    pub tried: Vec<Tried>,
}

/// One trial of a search.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Tried {
    /// offset or width (s)
    pub x: f64,
    pub pass: bool,
    /// from the clock edge to the output's crossing (s), where the trial captures and passes
    pub clock_to_q: Option<f64>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Bench {
    pub title: String,
    pub deck: String,
    pub vdd: f64,
    pub flop: Flop,
    pub thresholds: Thresholds,
    pub driver: Driver,
    /// push-out allowed on a capture, in percent of the settled delay
    pub degrade_pct: f64,
    /// load on every output (F)
    pub load: f64,
    /// quiet time ahead of the first edge, and settling time after an edge (s)
    pub lead: f64,
    pub settle: f64,
    pub steps_per_edge: f64,
    pub max_step: f64,
    /// offsets of the recovery bracket, passing then failing (s); removal takes them reversed
    pub recovery_bracket: [f64; 2],
    /// the wide pulse of a pulse search is this much longer than the full swing (s)
    pub pulse_margin: f64,
    pub resolution: f64,
    pub trial_limit: usize,
    /// half the bracket that a hint opens (s)
    pub hint_margin: f64,
}

/// One trial: the inputs' edges, its rule and its run.
pub struct Trial {
    pub sources: Vec<(String, Vec<(f64, f64)>)>,
    pub rule: Rule,
    pub stop: f64,
    pub step: f64,
}

pub struct Outcome {
    pub pass: bool,
    pub crossed: Option<f64>,
    pub halted: bool,
}

impl Bench {
    /// The output that the flop's state drives without inversion.
    pub fn watched(&self) -> Result<&str> {
        self.flop.outputs.iter().find(|(_, inverted)| !inverted).map(|(pin, _)| pin.as_str()).ok_or_else(|| anyhow!("{}: the flop has no true output to watch", self.title))
    }

    fn ends(&self, edge: &Edge) -> Result<(f64, f64)> {
        span(&self.driver, &self.thresholds, edge)
    }

    fn to_threshold(&self, rise: bool, slew: f64) -> Result<f64> {
        let (start, _) = self.ends(&Edge { at: 0.0, rise, slew })?;
        Ok(-start)
    }

    fn swing(&self, slew: f64) -> Result<f64> {
        self.driver.full_swing(slew)
    }

    /// The edges and rule of one trial at offset or width `x`. `reference` is the settled delay
    /// of a capture; without it the trial is the bracket's passing one and gives that delay.
    pub fn trial(&self, request: &Request, x: f64, reference: Option<f64>) -> Result<Trial> {
        let (clock, data, clear) = (&self.flop.clock, &self.flop.data, &self.flop.clear);
        let push = 1.0 + self.degrade_pct / 100.0;
        let capture = |clock_at: f64, last: f64, rise: bool, ready: f64| match reference {
            Some(delay) => Rule::Capture { clock: clock_at, deadline: clock_at + push * delay, rise, ready },
            None => Rule::Capture { clock: clock_at, deadline: last + self.settle, rise, ready },
        };
        let mut data_edges = Vec::new();
        let mut levels: Vec<(String, bool, Vec<Edge>)> = Vec::new();
        let slews = [request.related, request.constrained];
        let rule = match request.kind {
            Kind::Recovery | Kind::Removal => {
                let to_clock = self.to_threshold(true, request.related)?;
                let to_clear = self.to_threshold(true, request.constrained)?;
                let clock_at = self.lead + to_clock.max(to_clear - x);
                let clock_edge = Edge { at: clock_at, rise: true, slew: request.related };
                let clear_edge = Edge { at: clock_at + x, rise: true, slew: request.constrained };
                let both_done = self.ends(&clock_edge)?.1.max(self.ends(&clear_edge)?.1);
                levels.push((clock.clone(), false, vec![clock_edge]));
                levels.push((clear.clone(), false, vec![clear_edge]));
                if request.kind == Kind::Recovery {
                    capture(clock_at, both_done, true, 0.0)
                } else {
                    Rule::Stay { limit: 0.1 * self.vdd, until: both_done + self.settle }
                }
            }
            Kind::ClockHigh | Kind::ClockLow => {
                let State::Captures(captures) = request.state else { bail!("a {} is searched capturing 1 or 0", request.kind.name()) };
                let slew = request.related;
                let high_pulse = request.kind == Kind::ClockHigh;
                let release = Edge { at: self.lead + self.to_threshold(true, slew)?, rise: true, slew };
                let mut free = self.ends(&release)?.1 + self.settle;
                let mut clock_edges = Vec::new();
                // a low pulse that captures 1 starts from the clock high, where the clear holds Q low
                let mut start_high = !high_pulse && captures;
                if !captures {
                    // the flop takes 1 first, so that the pulse must bring Q down; D then falls
                    start_high = false;
                    let rise = Edge { at: free + self.to_threshold(true, slew)?, rise: true, slew };
                    clock_edges.push(rise);
                    free = self.ends(&rise)?.1 + self.settle;
                    if high_pulse {
                        let fall = Edge { at: free + self.to_threshold(false, slew)?, rise: false, slew };
                        clock_edges.push(fall);
                        free = self.ends(&fall)?.1 + self.settle;
                    }
                    let data_fall = Edge { at: free + self.to_threshold(false, slew)?, rise: false, slew };
                    data_edges.push(data_fall);
                    free = self.ends(&data_fall)?.1 + self.settle;
                }
                let ready = free;
                let first = Edge { at: free + self.to_threshold(high_pulse, slew)?, rise: high_pulse, slew };
                let second = Edge { at: first.at + x, rise: !high_pulse, slew };
                let clock_at = if high_pulse { first.at } else { second.at };
                let last = self.ends(&first)?.1.max(self.ends(&second)?.1);
                clock_edges.extend([first, second]);
                levels.push((clock.clone(), start_high, clock_edges));
                levels.push((clear.clone(), false, vec![release]));
                capture(clock_at, last, captures, ready)
            }
            Kind::ClearLow => {
                let State::Clock(clock_high) = request.state else { bail!("a clear low pulse is searched with the clock high or low") };
                let slew = request.related;
                let release = Edge { at: self.lead + self.to_threshold(true, slew)?, rise: true, slew };
                let clock_rise = Edge { at: self.ends(&release)?.1 + self.settle + self.to_threshold(true, slew)?, rise: true, slew };
                let mut clock_edges = vec![clock_rise];
                let mut ready = self.ends(&clock_rise)?.1 + self.settle;
                if !clock_high {
                    let clock_fall = Edge { at: ready + self.to_threshold(false, slew)?, rise: false, slew };
                    clock_edges.push(clock_fall);
                    ready = self.ends(&clock_fall)?.1 + self.settle;
                }
                let fall = Edge { at: ready + self.to_threshold(false, slew)?, rise: false, slew };
                let rise = Edge { at: fall.at + x, rise: true, slew };
                let until = self.ends(&fall)?.1.max(self.ends(&rise)?.1) + self.settle;
                levels.push((clock.clone(), false, clock_edges));
                levels.push((clear.clone(), false, vec![release, fall, rise]));
                Rule::Clear { ready, low: 0.1 * self.vdd, until }
            }
        };
        levels.insert(0, (data.clone(), true, data_edges));
        let stop = self.judge_of(&rule).end();
        let fastest = slews.iter().map(|s| self.swing(*s)).collect::<Result<Vec<_>>>()?.into_iter().fold(f64::INFINITY, f64::min);
        let step = (fastest / self.steps_per_edge).min(self.max_step);
        let stop = grid_time(stop + 2.0 * step);
        let mut sources = Vec::new();
        for (pin, start_high, edges) in levels {
            sources.push((pin, pwl(&self.driver, &self.thresholds, self.vdd, start_high, &edges, stop)?));
        }
        Ok(Trial { sources, rule, stop, step })
    }

    /// Runs one trial in the background and stops it once the output has decided it.
    pub fn run(&self, session: &Session, trial: &Trial) -> Result<Outcome> {
        for (pin, points) in &trial.sources {
            let list: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect();
            session.command(&format!("alter @{}[pwl] = [ {} ]", source(pin), list.join(" ")))?;
        }
        // ngspice can stop with "Timestep too small" at a source's corner that its time step
        // meets to a few ulps; the same trial with a step 10 % smaller passes that corner
        let mut step = trial.step;
        for attempt in 1..=2 {
            let line = format!("tran {step:e} {:e} 0 {step:e}", trial.stop);
            match session.analyse_watched(&line, self.watch(&trial.rule)?) {
                Ok((table, halted)) => {
                    let verdict = self.judge(&table, trial)?;
                    return Ok(Outcome { pass: matches!(verdict, Verdict::Pass(_)), crossed: if let Verdict::Pass(c) = verdict { c } else { None }, halted });
                }
                Err(error) if attempt == 1 && too_small(&format!("{error:#}")) => step *= 0.9,
                Err(error) => return Err(error),
            }
        }
        unreachable!("the second attempt returns")
    }

    /// The data callback's judge of one trial: it reads the watched output row by row and says
    /// once the rule has decided.
    fn watch(&self, rule: &Rule) -> Result<crate::spice::ngspice::Watch> {
        let output = format!("v({})", node(self.watched()?));
        let bare = node(self.watched()?);
        let mut judge = self.judge_of(rule);
        let mut columns: Option<(usize, usize)> = None;
        Ok(Box::new(move |names: &[String], row: &[(f64, f64)]| {
            if columns.is_none() {
                let time = names.iter().position(|n| n == "time");
                let out = names.iter().position(|n| *n == output || *n == bare);
                if let (Some(t), Some(o)) = (time, out) {
                    columns = Some((t, o));
                }
            }
            match columns {
                Some((t, o)) if t < row.len() && o < row.len() => judge.feed(row[t].0, row[o].0) != &Verdict::Pending,
                _ => false,
            }
        }))
    }

    pub fn judge(&self, table: &Table, trial: &Trial) -> Result<Verdict> {
        let time = table.column("time")?;
        let output = table.column(&format!("v({})", node(self.watched()?)))?;
        self.judge_of(&trial.rule).over(&time, &output)
    }

    /// A judge of the rule at the output threshold of the sense that the rule watches.
    pub fn judge_of(&self, rule: &Rule) -> Judge {
        let falls = matches!(rule, Rule::Capture { rise: false, .. });
        Judge::new(rule.clone(), self.vdd, if falls { self.thresholds.output.fall } else { self.thresholds.output.rise })
    }

    /// Sets the output loads; every trial of a session shares them.
    pub fn prepare(&self, session: &Session) -> Result<()> {
        for (pin, _) in &self.flop.outputs {
            session.command(&format!("alter {} = {:e}", load(pin), self.load))?;
        }
        Ok(())
    }

    /// Trials that bracket a hint, the passing end of a search of the same point with the other
    /// card set, so that the bisection starts from a few picoseconds. The outcomes of these
    /// trials only narrow the bracket, so a poor hint costs two trials and changes nothing else.
    pub fn hints(&self, request: &Request, hint: Option<f64>) -> Vec<f64> {
        let Some(hint) = hint else { return Vec::new() };
        // towards the failing side of the search
        let sense = match request.kind {
            Kind::Recovery => 1.0,
            _ => -1.0,
        };
        vec![hint - sense * self.hint_margin, hint + sense * self.hint_margin]
    }

    /// The value of one request, from its bracket and bisection.
    pub fn search(&self, session: &Session, request: &Request, hint: Option<f64>) -> Result<Value> {
        let started = Instant::now();
        let state = if request.state == State::Any { String::new() } else { format!(" {}", request.state.describe()) };
        let what = format!("{} {}{state} at related transition {:e} s, constrained {:e} s", self.title, request.kind.name(), request.related, request.constrained);
        let mut reference: Option<f64> = None;
        let mut halted = 0;
        let mut tried = Vec::new();
        let mut trial = |x: f64| -> Result<bool> {
            let built = self.trial(request, x, reference)?;
            let outcome = self.run(session, &built).with_context(|| format!("trial at {x:e} s"))?;
            halted += outcome.halted as usize;
            let clock_to_q = match (&built.rule, outcome.crossed) {
                (Rule::Capture { clock, .. }, Some(crossed)) => Some(crossed - clock),
                _ => None,
            };
            if reference.is_none() {
                reference = clock_to_q;
            }
            tried.push(Tried { x, pass: outcome.pass, clock_to_q });
            Ok(outcome.pass)
        };
        let swing = self.swing(request.related)?;
        let wide = swing + self.pulse_margin;
        let [early, late] = self.recovery_bracket;
        let hints = self.hints(request, hint);
        let (found, pushout) = match request.kind {
            Kind::Recovery => (bisect(early, late, self.resolution, self.trial_limit, true, &hints, &mut trial).context(what.clone())?, false),
            Kind::Removal => (bisect(late, early, self.resolution, self.trial_limit, true, &hints, &mut trial).context(what.clone())?, false),
            _ => pulse_search(swing, wide, self.resolution, self.trial_limit, &hints, &mut trial).context(what.clone())?,
        };

        // a result at an end of its bracket means that the bisection never left it
        let ends: &[f64] = match request.kind {
            Kind::Recovery | Kind::Removal => &[early, late],
            _ if pushout => &[wide],
            _ => &[],
        };
        inside_bracket(found.pass, ends, self.resolution).context(what)?;

        let value = if request.kind == Kind::Recovery { -found.pass } else { found.pass };
        Ok(Value {
            request: *request,
            value,
            pass: found.pass,
            fail: found.fail,
            swing,
            pushout,
            reference,
            trials: found.trials,
            halted,
            seconds: started.elapsed().as_secs_f64(),
            loaded: loading_lines(&self.deck),
            tried,
        })
    }
}

/// A search's passing end must lie more than one resolution step inside every end of its
/// bracket that it is held to. A pulse is held to its wide end only, because a push-out width
/// can lie within a step of the full swing time.
pub fn inside_bracket(pass: f64, ends: &[f64], resolution: f64) -> Result<()> {
    for &end in ends {
        if (pass - end).abs() <= resolution {
            bail!("the search ended at {pass:e} s, within {resolution:e} s of its bracket's end at {end:e} s, so the bisection never left that end");
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::liberty::{Pair, Table2};

    fn thresholds() -> Thresholds {
        let half = Pair { rise: 50.0, fall: 50.0 };
        Thresholds { input: half, output: half, lower: Pair { rise: 20.0, fall: 20.0 }, upper: Pair { rise: 80.0, fall: 80.0 }, derate: 1.0 }
    }

    /// The library's ramp: the full swing is the transition over 0.6.
    fn driver() -> Driver {
        let x = vec![0.01e-9, 1.5e-9];
        let values = x.iter().map(|t| vec![0.0, t / 1.2, t / 0.6]).collect();
        Driver { table: Table2::new(x, vec![0.0, 0.5, 1.0], values).unwrap() }
    }

    /// A bench whose flop never runs: enough for the trials' waveforms and rules.
    fn bench() -> Bench {
        Bench {
            title: "case".into(),
            deck: String::new(),
            vdd: 1.8,
            flop: Flop { clock: "CK".into(), data: "DIN".into(), clear: "RB".into(), outputs: vec![("QO".into(), false)] },
            thresholds: thresholds(),
            driver: driver(),
            degrade_pct: 10.0,
            load: 0.5e-15,
            lead: 0.1e-9,
            settle: 1e-9,
            steps_per_edge: 10.0,
            max_step: 10e-12,
            recovery_bracket: [-3e-9, 1.5e-9],
            pulse_margin: 3e-9,
            resolution: 0.25e-12,
            trial_limit: 16,
            hint_margin: 2e-12,
        }
    }

    /// A cell whose trials pass at or below `edge` (recovery sense), counting its trials.
    fn cell(edge: f64) -> impl FnMut(f64) -> Result<bool> {
        move |x: f64| Ok(x <= edge)
    }

    #[test]
    fn bisection_finds_the_edge_from_a_bracket_that_holds() {
        let mut count = 0;
        let mut trial = |x: f64| {
            count += 1;
            Ok(x <= 0.2e-9)
        };
        let found = bisect(-3e-9, 1.5e-9, 0.25e-12, 16, true, &[], &mut trial).unwrap();
        assert!(found.pass <= 0.2e-9 && 0.2e-9 - found.pass <= 0.25e-12, "{found:?}");
        assert!(found.fail > 0.2e-9 && found.fail - found.pass <= 0.25e-12);
        // 4.5 ns to 0.25 ps takes 15 halvings, after the two trials of the bracket
        assert_eq!(found.trials, 17);
        assert_eq!(count, 17);
        // the reverse sense, as removal searches it
        let found = bisect(1.5e-9, -3e-9, 0.25e-12, 16, true, &[], &mut |x| Ok(x >= 0.3e-9)).unwrap();
        assert!(found.pass >= 0.3e-9 && found.pass - 0.3e-9 <= 0.25e-12, "{found:?}");
    }

    #[test]
    fn only_a_vanished_time_step_runs_a_trial_again() {
        assert!(too_small("ngspice reported during 'tran 5e-12 3.9225e-9 0 5e-12': stderr doAnalyses: TRAN:  Timestep too small; time = 3.9225e-09, timestep = 6.25e-24: trouble with node \"v_d#branch\""));
        assert!(!too_small("ngspice reported during 'tran 5e-12 3.9225e-9 0 5e-12': stderr Error: no such vector v(q)"));
        assert!(!too_small(""));
    }

    #[test]
    fn pwl_corners_sit_on_a_1_fs_grid_and_keep_their_order() {
        let points = on_grid(vec![(0.0, 0.0), (2.245833339297873e-9, 0.0), (2.2458333395e-9, 0.5), (3.3916666745937053e-9, 1.0)]);
        let steps: Vec<f64> = points.iter().map(|(t, _)| t / 1e-15).collect();
        assert!(steps.iter().all(|s| (s - s.round()).abs() < 1e-6), "{steps:?}");
        assert_eq!(steps.iter().map(|s| s.round() as i64).collect::<Vec<_>>(), vec![0, 2245833, 2245834, 3391667]);
        assert_eq!(points[2].1, 0.5);
        // a trial ends exactly on its sources' last corner
        let trial = bench().trial(&Request { kind: Kind::Removal, related: 1.125e-9, constrained: 0.45e-9, state: State::Any }, 1.5e-9, None).unwrap();
        assert!(trial.sources.iter().all(|(_, points)| points.last().unwrap().0 == trial.stop));
        assert_eq!(grid_time(trial.stop), trial.stop);
    }

    #[test]
    fn hints_narrow_the_bracket_whichever_way_they_fall() {
        // good hints around the edge: 2 bracket trials, 2 hints and 4 ps halved to 0.25 ps
        let found = bisect(-3e-9, 1.5e-9, 0.25e-12, 16, true, &[0.2e-9 - 2e-12, 0.2e-9 + 2e-12], &mut cell(0.2001e-9)).unwrap();
        assert!(found.pass <= 0.2001e-9 && 0.2001e-9 - found.pass <= 0.25e-12, "{found:?}");
        assert_eq!(found.trials, 2 + 2 + 4);
        // hints that both lie on the passing side, or both on the failing side, still find the edge
        for edge in [0.21e-9, 0.19e-9] {
            let found = bisect(-3e-9, 1.5e-9, 0.25e-12, 20, true, &[0.2e-9 - 2e-12, 0.2e-9 + 2e-12], &mut cell(edge)).unwrap();
            assert!(found.pass <= edge && edge - found.pass <= 0.25e-12, "{edge:e}: {found:?}");
        }
        // in the removal sense too, and a hint outside the bracket is not tried
        let mut count = 0;
        let found = bisect(1.5e-9, -3e-9, 0.25e-12, 16, true, &[0.3e-9 + 2e-12, 0.3e-9 - 2e-12, 2e-9], &mut |x| {
            count += 1;
            Ok(x >= 0.3e-9)
        })
        .unwrap();
        assert!(found.pass >= 0.3e-9 && found.pass - 0.3e-9 <= 0.25e-12, "{found:?}");
        assert_eq!((found.trials, count), (8, 8));
        let bench = bench();
        let recovery = Request { kind: Kind::Recovery, related: 0.01e-9, constrained: 0.01e-9, state: State::Any };
        assert_eq!(bench.hints(&recovery, Some(0.2e-9)), vec![0.2e-9 - 2e-12, 0.2e-9 + 2e-12]);
        assert_eq!(bench.hints(&Request { kind: Kind::Removal, ..recovery }, Some(0.3e-9)), vec![0.3e-9 + 2e-12, 0.3e-9 - 2e-12]);
        assert!(bench.hints(&recovery, None).is_empty());
    }

    #[test]
    fn a_bracket_that_does_not_hold_is_an_error() {
        let error = bisect(-3e-9, 1.5e-9, 0.25e-12, 16, true, &[], &mut cell(-4e-9)).unwrap_err().to_string();
        assert!(error.contains("bracket does not hold") && error.contains("must pass"), "{error}");
        let error = bisect(-3e-9, 1.5e-9, 0.25e-12, 16, true, &[], &mut cell(2e-9)).unwrap_err().to_string();
        assert!(error.contains("bracket does not hold") && error.contains("must fail"), "{error}");
        let error = format!("{:#}", bisect(-3e-9, 1.5e-9, 0.25e-12, 16, true, &[], &mut |_| Err(anyhow!("the trial crashed"))).unwrap_err());
        assert!(error.contains("bracket does not hold") && error.contains("crashed"), "{error}");
    }

    #[test]
    fn bisection_stops_at_the_resolution_and_the_limit_is_an_error() {
        // a bracket just inside the resolution needs no halving, one just past it needs one
        let found = bisect(0.0, 0.25e-12, 0.25e-12, 16, false, &[], &mut cell(0.1e-12)).unwrap();
        assert_eq!((found.pass, found.trials), (0.0, 0));
        let found = bisect(0.0, 0.2501e-12, 0.25e-12, 16, false, &[], &mut cell(0.1e-12)).unwrap();
        assert_eq!(found.trials, 1);
        assert_eq!(found.fail, 0.5 * 0.2501e-12);
        // a bracket that 16 halvings cannot bring to 0.25 ps gives no value
        let error = bisect(-30e-9, 15e-9, 0.25e-12, 16, true, &[], &mut cell(0.2e-9)).unwrap_err().to_string();
        assert!(error.contains("after 16 trials"), "{error}");
        assert!(bisect(-30e-9, 15e-9, 0.25e-12, 18, true, &[], &mut cell(0.2e-9)).is_ok());
    }

    #[test]
    fn pulse_width_is_the_larger_of_push_out_width_and_full_swing() {
        let swing = 0.833e-9;
        // push-out width above the swing time: bisected
        let (found, pushout) = pulse_search(swing, swing + 3e-9, 0.25e-12, 16, &[], &mut |w| Ok(w >= 1.2e-9)).unwrap();
        assert!(pushout && found.pass >= 1.2e-9 && found.pass - 1.2e-9 <= 0.25e-12, "{found:?}");
        // below it: the swing time, from two trials
        let (found, pushout) = pulse_search(swing, swing + 3e-9, 0.25e-12, 16, &[], &mut |w| Ok(w >= 0.32e-9)).unwrap();
        assert!(!pushout);
        assert_eq!((found.pass, found.trials), (swing, 2));
        // a wide pulse that fails is an error
        assert!(pulse_search(swing, swing + 3e-9, 0.25e-12, 16, &[], &mut |w| Ok(w >= 5e-9)).unwrap_err().to_string().contains("bracket does not hold"));
    }

    #[test]
    fn a_result_within_one_step_of_its_bracket_end_is_an_error() {
        let step = 0.25e-12;
        let [early, late] = bench().recovery_bracket;
        // recovery runs from early to late, removal from late to early
        for ends in [[early, late], [late, early]] {
            for (end, inward) in [(ends[0], (ends[1] - ends[0]).signum()), (ends[1], (ends[0] - ends[1]).signum())] {
                let error = inside_bracket(end + inward * 0.99 * step, &ends, step).unwrap_err().to_string();
                assert!(error.contains("never left"), "{error}");
                assert!(inside_bracket(end, &ends, step).is_err());
                assert!(inside_bracket(end + inward * 1.01 * step, &ends, step).is_ok(), "{end:e} in {ends:?}");
            }
        }
        // a pulse is held to its wide end only
        let swing = 333.333e-12;
        let wide = swing + 3e-9;
        assert!(inside_bracket(wide - 0.99 * step, &[wide], step).is_err());
        assert!(inside_bracket(wide - 1.01 * step, &[wide], step).is_ok());
        assert!(inside_bracket(333.481e-12, &[wide], step).is_ok());
        assert!(inside_bracket(swing, &[], step).is_ok());
    }

    fn crossing(points: &[(f64, f64)], level: f64) -> f64 {
        for pair in points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if (v0 - level) * (v1 - level) <= 0.0 && v0 != v1 {
                return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
            }
        }
        panic!("no crossing of {level}");
    }

    fn pin<'a>(trial: &'a Trial, name: &str) -> &'a [(f64, f64)] {
        &trial.sources.iter().find(|(p, _)| p == name).unwrap().1
    }

    #[test]
    fn recovery_and_removal_offsets_keep_their_sign() {
        let bench = bench();
        for offset in [-0.2e-9, 0.3e-9] {
            for kind in [Kind::Recovery, Kind::Removal] {
                let request = Request { kind, related: 0.01e-9, constrained: 0.5e-9, state: State::Any };
                let trial = bench.trial(&request, offset, Some(0.3e-9)).unwrap();
                let clock = crossing(pin(&trial, "CK"), 0.9);
                let clear = crossing(pin(&trial, "RB"), 0.9);
                assert!((clear - clock - offset).abs() < 2e-15, "{kind:?} at {offset:e}: {:e}", clear - clock);
                // the data input holds 1 throughout
                assert!(pin(&trial, "DIN").iter().all(|p| p.1 == 1.8));
            }
        }
        // the Liberty value of recovery is -t, so it is positive where the clear must rise first
        let mut session_free = |x: f64| Ok(x <= -0.2e-9);
        let found = bisect(-3e-9, 1.5e-9, 0.25e-12, 16, true, &[], &mut session_free).unwrap();
        assert!(-found.pass > 0.0);
    }

    #[test]
    fn a_capture_trial_has_its_deadline_at_the_push_out() {
        let bench = bench();
        let request = Request { kind: Kind::Recovery, related: 0.01e-9, constrained: 0.01e-9, state: State::Any };
        let trial = bench.trial(&request, 0.1e-9, Some(0.3e-9)).unwrap();
        let Rule::Capture { clock, deadline, rise: true, .. } = trial.rule else { panic!("recovery is a rising capture") };
        assert!((deadline - clock - 0.33e-9).abs() < 1e-18);
        assert!((crossing(pin(&trial, "CK"), 0.9) - clock).abs() < 2e-15);
        assert!(trial.step <= 0.01e-9 / 0.6 / 10.0 + 1e-18);
    }

    #[test]
    fn a_pulse_narrower_than_its_swing_turns_before_the_rail() {
        let bench = bench();
        for (kind, start_high) in [(Kind::ClockHigh, false), (Kind::ClockLow, true)] {
            let request = Request { kind, related: 0.5e-9, constrained: 0.5e-9, state: State::Captures(true) };
            // a settled delay long enough that the run outlasts the pulse
            let trial = bench.trial(&request, 0.4e-9, Some(1e-9)).unwrap();
            let clock = pin(&trial, "CK");
            assert_eq!(clock[0].1, if start_high { 1.8 } else { 0.0 });
            // 0.4 ns at 50 % with a 0.833 ns swing: the pulse peaks 0.24 of the swing past 50 %
            let peak = if start_high { clock.iter().map(|p| p.1).fold(f64::INFINITY, f64::min) } else { clock.iter().map(|p| p.1).fold(0.0, f64::max) };
            let expected = 0.9 + 0.2 / 0.8333333 * 1.8;
            let expected = if start_high { 1.8 - expected } else { expected };
            assert!((peak - expected).abs() < 1e-6, "{kind:?}: {peak} against {expected}");
            let rise = crossing(clock, 0.9);
            let after: Vec<(f64, f64)> = clock.iter().copied().filter(|p| p.0 > rise + 1e-15).collect();
            assert!((crossing(&after, 0.9) - rise - 0.4e-9).abs() < 2e-15);
        }
        // a wide clear pulse reaches the rail and lasts its width at 50 %
        let request = Request { kind: Kind::ClearLow, related: 0.01e-9, constrained: 0.01e-9, state: State::Clock(true) };
        let trial = bench.trial(&request, 0.2e-9, None).unwrap();
        let clear = pin(&trial, "RB");
        assert_eq!(clear.iter().map(|p| p.1).fold(f64::INFINITY, f64::min), 0.0);
        let Rule::Clear { ready, .. } = trial.rule else { panic!("the clear pulse has its own rule") };
        let fall = crossing(&clear.iter().copied().filter(|p| p.0 >= ready).collect::<Vec<_>>(), 0.9);
        let rise = crossing(&clear.iter().copied().filter(|p| p.0 > fall + 1e-15).collect::<Vec<_>>(), 0.9);
        assert!((rise - fall - 0.2e-9).abs() < 2e-15);
    }

    /// The edges of one input of a trial, as (time at 50 %, rising).
    fn edges(points: &[(f64, f64)]) -> Vec<(f64, bool)> {
        let mut out = Vec::new();
        for pair in points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if (v0 < 0.9 && v1 >= 0.9) || (v0 > 0.9 && v1 <= 0.9) {
                out.push((t0 + (0.9 - v0) / (v1 - v0) * (t1 - t0), v1 > v0));
            }
        }
        out
    }

    #[test]
    fn a_pulse_that_captures_0_starts_from_q_high_with_d_low() {
        let bench = bench();
        for kind in [Kind::ClockHigh, Kind::ClockLow] {
            let request = Request { kind, related: 0.01e-9, constrained: 0.01e-9, state: State::Captures(false) };
            let trial = bench.trial(&request, 0.2e-9, Some(0.35e-9)).unwrap();
            let clock = edges(pin(&trial, "CK"));
            let data = edges(pin(&trial, "DIN"));
            let clear = edges(pin(&trial, "RB"));
            // the clear goes first, a clock rise takes 1, then D falls, then the pulse
            assert_eq!(clear.len(), 1);
            assert_eq!(data.len(), 1);
            assert!(!data[0].1);
            assert!(clock[0].1 && clock[0].0 > clear[0].0, "{kind:?}: {clock:?}");
            let pulse = &clock[clock.len() - 2..];
            assert!(pulse[0].0 > data[0].0, "{kind:?}: the pulse starts before D falls");
            assert!((pulse[1].0 - pulse[0].0 - 0.2e-9).abs() < 2e-15);
            assert_eq!(pulse[0].1, kind == Kind::ClockHigh);
            // the output must fall, from high once Q holds 1, after the capturing edge
            let Rule::Capture { clock: at, deadline, rise, ready } = trial.rule else { panic!("a pulse is a capture") };
            assert!(!rise);
            assert!(ready > data[0].0 && ready < pulse[0].0);
            let capturing = if kind == Kind::ClockHigh { pulse[0].0 } else { pulse[1].0 };
            assert!((at - capturing).abs() < 2e-15 && (deadline - at - 1.1 * 0.35e-9).abs() < 1e-15);
            // captured 1 from the clear: one pulse and no data edge
            let request = Request { state: State::Captures(true), ..request };
            let trial = bench.trial(&request, 0.2e-9, Some(0.3e-9)).unwrap();
            assert_eq!(edges(pin(&trial, "CK")).len(), 2);
            assert!(edges(pin(&trial, "DIN")).is_empty());
            assert!(matches!(trial.rule, Rule::Capture { rise: true, .. }));
        }
        // a pulse search without its state is refused
        assert!(bench.trial(&Request { kind: Kind::ClockHigh, related: 0.01e-9, constrained: 0.01e-9, state: State::Any }, 0.2e-9, None).is_err());
        assert!(bench.trial(&Request { kind: Kind::ClearLow, related: 0.01e-9, constrained: 0.01e-9, state: State::Captures(true) }, 0.2e-9, None).is_err());
    }

    #[test]
    fn a_clear_pulse_with_the_clock_low_comes_after_the_clock_falls() {
        let bench = bench();
        for clock_high in [true, false] {
            let request = Request { kind: Kind::ClearLow, related: 0.01e-9, constrained: 0.01e-9, state: State::Clock(clock_high) };
            let trial = bench.trial(&request, 0.2e-9, None).unwrap();
            let clock = edges(pin(&trial, "CK"));
            let clear = edges(pin(&trial, "RB"));
            assert_eq!(clock.len(), if clock_high { 1 } else { 2 });
            assert_eq!(clear.len(), 3);
            let Rule::Clear { ready, .. } = trial.rule else { panic!("the clear pulse has its own rule") };
            assert!(clock.last().unwrap().0 < ready && ready < clear[1].0, "{clock:?} {clear:?}");
            assert!((clear[2].0 - clear[1].0 - 0.2e-9).abs() < 2e-15);
        }
    }

    #[test]
    fn a_falling_capture_passes_up_to_its_deadline_and_needs_q_high_when_ready() {
        let rule = Rule::Capture { clock: 1.0, deadline: 2.0, rise: false, ready: 0.5 };
        // low before it is ready does not count; high when ready, then falls through 50 %
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (0.5, 1.8), (1.5, 1.8), (1.9, 0.0)]).unwrap(), Verdict::Pass(Some(1.5 + 0.4 * 0.5)));
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (0.5, 1.8), (2.0, 1.8), (2.02, 0.0)]).unwrap(), Verdict::Fail);
        // low when ready, or falling before the clock edge, is a broken bench
        assert!(judged(rule.clone(), &[(0.0, 0.0), (0.5, 0.0), (2.1, 0.0)]).is_err());
        assert!(judged(rule.clone(), &[(0.0, 1.8), (0.5, 1.8), (0.9, 0.0), (2.1, 0.0)]).is_err());
        assert!(judged(rule, &[(0.0, 1.8), (0.5, 1.8), (1.5, 1.8)]).is_err());
    }

    fn pulse(state: State, related: f64, value: f64) -> Value {
        Value { request: Request { kind: Kind::ClockHigh, related, constrained: related, state }, value, pass: value, fail: value, swing: 0.0, pushout: true, reference: None, trials: 16, halted: 0, seconds: 0.0, loaded: Vec::new(), tried: Vec::new() }
    }

    #[test]
    fn a_pulse_width_is_the_largest_over_its_states_in_either_order() {
        let one = pulse(State::Captures(true), 0.01e-9, 159e-12);
        let zero = pulse(State::Captures(false), 0.01e-9, 128e-12);
        for list in [vec![one.clone(), zero.clone()], vec![zero.clone(), one.clone()]] {
            let merged = merged(&list).unwrap();
            assert_eq!(merged.len(), 1);
            assert_eq!((merged[0].1, merged[0].2, merged[0].0.state), (159e-12, State::Captures(true), State::Any));
        }
        // the other state larger, at a second point
        let wide = pulse(State::Captures(false), 0.5e-9, 900e-12);
        let swing = pulse(State::Captures(true), 0.5e-9, 833e-12);
        for list in [vec![one.clone(), zero.clone(), swing.clone(), wide.clone()], vec![wide.clone(), zero.clone(), one.clone(), swing.clone()]] {
            let merged = merged(&list).unwrap();
            let at = merged.iter().find(|(r, _, _)| same(r.related, 0.5e-9)).unwrap();
            assert_eq!((at.1, at.2), (900e-12, State::Captures(false)));
        }
        // a state missing, a state searched twice, or a state of another kind fails
        assert!(merged(std::slice::from_ref(&one)).is_err());
        assert!(merged(&[one.clone(), zero.clone(), one.clone()]).is_err());
        let mut odd = zero.clone();
        odd.request.state = State::Clock(true);
        assert!(merged(&[one, odd]).is_err());
    }

    #[test]
    fn search_keys_read_back() {
        for kind in Kind::ALL {
            for &state in kind.states() {
                let key = format!("{}{}", kind.key(), state.suffix());
                assert_eq!(parse_key(&key).unwrap(), (kind, state));
            }
        }
        assert!(parse_key("clock_high").is_err());
        assert!(parse_key("recovery.captures1").is_err());
        assert!(parse_key("clear_low.captures0").is_err());
    }

    fn judged(rule: Rule, samples: &[(f64, f64)]) -> Result<Verdict> {
        let (time, v): (Vec<f64>, Vec<f64>) = samples.iter().copied().unzip();
        Judge::new(rule, 1.8, 50.0).over(&time, &v)
    }

    #[test]
    fn a_capture_passes_up_to_its_deadline() {
        let rule = Rule::Capture { clock: 1.0, deadline: 2.0, rise: true, ready: 0.0 };
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (1.5, 0.0), (1.9, 1.8)]).unwrap(), Verdict::Pass(Some(1.5 + 0.4 * 0.5)));
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (1.99, 0.0), (2.01, 1.8)]).unwrap(), Verdict::Pass(Some(2.0)));
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (2.0, 0.0), (2.02, 1.8)]).unwrap(), Verdict::Fail);
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (2.1, 0.8)]).unwrap(), Verdict::Fail);
        // an output that is high at the start or rises before the clock means a broken bench
        assert!(judged(rule.clone(), &[(0.0, 1.8), (2.1, 1.8)]).is_err());
        assert!(judged(rule.clone(), &[(0.0, 0.0), (0.9, 1.8)]).is_err());
        // a run that ends undecided is an error
        assert!(judged(rule, &[(0.0, 0.0), (1.5, 0.0)]).is_err());
    }

    #[test]
    fn an_output_that_must_stay_low_fails_past_10_percent() {
        let rule = Rule::Stay { limit: 0.18, until: 3.0 };
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (1.0, 0.179), (3.0, 0.0)]).unwrap(), Verdict::Pass(None));
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (1.0, 0.181), (3.0, 0.0)]).unwrap(), Verdict::Fail);
        assert!(judged(rule, &[(0.0, 0.0), (2.0, 0.0)]).is_err());
    }

    #[test]
    fn a_clear_pulse_must_bring_the_output_down_and_keep_it_there() {
        let rule = Rule::Clear { ready: 1.0, low: 0.18, until: 3.0 };
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (1.0, 1.8), (1.5, 0.1), (3.0, 0.05)]).unwrap(), Verdict::Pass(None));
        // a dip that comes back, or one that never reaches 10 %
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (1.0, 1.8), (1.5, 0.1), (2.0, 0.5), (3.0, 1.8)]).unwrap(), Verdict::Fail);
        assert_eq!(judged(rule.clone(), &[(0.0, 0.0), (1.0, 1.8), (1.5, 0.3), (3.0, 1.8)]).unwrap(), Verdict::Fail);
        // the output must be high when the pulse starts
        assert!(judged(rule, &[(0.0, 0.0), (1.0, 1.5), (3.0, 0.0)]).is_err());
    }
}
