use std::time::Instant;

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::cells::bench::{Driver, Flop, Thresholds, load, loading_lines, node, same, source};
use crate::spice::ngspice::{Session, Table};

pub const TEMPLATE: &str = include_str!("../../decks/constraint.sp");

/// The constraints of a flop with an active-low clear, each with the Liberty group that holds it.
/// Setup and hold are of D against the rising CLK, for a rising and for a falling D.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Kind {
    Recovery,
    Removal,
    ClockHigh,
    ClockLow,
    ClearLow,
    SetupRise,
    SetupFall,
    HoldRise,
    HoldFall,
}

impl Kind {
    pub const ALL: [Kind; 9] = [Kind::Recovery, Kind::Removal, Kind::ClockHigh, Kind::ClockLow, Kind::ClearLow, Kind::SetupRise, Kind::SetupFall, Kind::HoldRise, Kind::HoldFall];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Recovery => "recovery",
            Kind::Removal => "removal",
            Kind::ClockHigh => "clock high pulse",
            Kind::ClockLow => "clock low pulse",
            Kind::ClearLow => "clear low pulse",
            Kind::SetupRise => "setup, D rising",
            Kind::SetupFall => "setup, D falling",
            Kind::HoldRise => "hold, D rising",
            Kind::HoldFall => "hold, D falling",
        }
    }

    /// For setup and hold: (a setup, D rises at the tested edge).
    pub fn data_check(self) -> Option<(bool, bool)> {
        match self {
            Kind::SetupRise => Some((true, true)),
            Kind::SetupFall => Some((true, false)),
            Kind::HoldRise => Some((false, true)),
            Kind::HoldFall => Some((false, false)),
            _ => None,
        }
    }

    /// A kind searched on an offset that passes early and fails late, whose Liberty value is
    /// the offset's negative: recovery and setup. Removal and hold pass late and fail early,
    /// and their value is the offset.
    pub fn passes_early(self) -> bool {
        matches!(self, Kind::Recovery | Kind::SetupRise | Kind::SetupFall)
    }

    /// The key of the kind's index in `liberty.constraint_points`: the rise and fall tables of
    /// one Liberty group share one index.
    pub fn index_key(self) -> &'static str {
        match self {
            Kind::SetupRise | Kind::SetupFall => "setup",
            Kind::HoldRise | Kind::HoldFall => "hold",
            _ => self.key(),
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
            Kind::SetupRise => "setup_rise",
            Kind::SetupFall => "setup_fall",
            Kind::HoldRise => "hold_rise",
            Kind::HoldFall => "hold_fall",
        }
    }

    pub fn is_pulse(self) -> bool {
        matches!(self, Kind::ClockHigh | Kind::ClockLow | Kind::ClearLow)
    }

    /// The states in which a value of this kind is searched. A pulse width is searched from each
    /// side, and its Liberty value is the largest of them.
    pub fn states(self) -> &'static [State] {
        match self {
            Kind::Recovery | Kind::Removal | Kind::SetupRise | Kind::SetupFall | Kind::HoldRise | Kind::HoldFall => &[State::Any],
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
            Kind::SetupRise => ("setup_rising", "rise_constraint"),
            Kind::SetupFall => ("setup_rising", "fall_constraint"),
            Kind::HoldRise => ("hold_rising", "rise_constraint"),
            Kind::HoldFall => ("hold_rising", "fall_constraint"),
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

/// A bracketed search that ended: the passing end is the value.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Found {
    pub pass: f64,
    pub fail: f64,
    pub trials: usize,
}

/// What a search learns from one trial: its outcome, and for a pass how near it came to failing,
/// 0 far from the limit and 1 at it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub pass: bool,
    pub margin: Option<f64>,
}

impl From<bool> for Reading {
    fn from(pass: bool) -> Reading {
        Reading { pass, margin: None }
    }
}

/// A start for a search from an earlier one nearby: the passing end expected near the edge, how
/// far to its passing side the first trial goes, and the scale of the margin's hyperbola that the
/// earlier search measured, where known.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Guess {
    pub at: f64,
    pub reach: f64,
    pub scale: Option<f64>,
}

/// What an earlier search tells a later one: a passing end, found or foreseen, and the scale of
/// the margin's hyperbola near it, where known.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Hint {
    pub pass: f64,
    pub scale: Option<f64>,
}

impl Hint {
    /// The hint of a finished search, for the same point with the other card set.
    pub fn of(value: &Value) -> Hint {
        Hint { pass: value.pass, scale: value.scale() }
    }
}

// MARGIN MODEL
// Towards the failing end a passing trial's margin follows a hyperbola m = a / (x0 - x), with x
// measured towards failing, so that 1/m falls on a straight line and a, the scale, is its slope
// turned over. On the push-out curves of the flops 1/m flattens towards the crossing, so the line
// through two trials lands a little short of it, on the passing side.

/// Margins below this are too far from the limit to place a trial by: from them the hyperbola
/// misses the crossing by tens of ps.
const USABLE: f64 = 0.5;

/// A search guided by a guess places at most this many trials by the model before it steps
/// outwards towards the failing end.
const CHASED: usize = 4;

/// Passing trials (offset or width, margin) with a usable margin, nearest the failing end first.
fn nearest_first(points: &[(f64, f64)], sense: f64) -> Vec<(f64, f64)> {
    let mut usable: Vec<(f64, f64)> = points.iter().copied().filter(|(x, m)| x.is_finite() && m.is_finite() && *m >= USABLE).collect();
    usable.sort_by(|a, b| (sense * b.0).total_cmp(&(sense * a.0)));
    usable
}

/// The scale of the hyperbola through a passing trial and one farther from the failing end, or
/// none where the margin does not grow towards the failing end.
pub fn scale_between(near: (f64, f64), far: (f64, f64), sense: f64) -> Option<f64> {
    let run = sense * (near.0 - far.0);
    if !(run > 0.0 && far.1 > 0.0 && near.1 > far.1) {
        return None;
    }
    let scale = run / (1.0 / far.1 - 1.0 / near.1);
    (scale.is_finite() && scale > 0.0).then_some(scale)
}

/// Where the hyperbola of this scale through a passing trial reaches the limit.
pub fn limit_from(point: (f64, f64), scale: f64, sense: f64) -> f64 {
    point.0 + sense * scale * (1.0 / point.1 - 1.0)
}

/// Where the passing trials' margins, extrapolated, reach the limit: on the hyperbola through
/// the two usable trials nearest the failing end, or through the only one with the carried
/// scale. None where those two margins do not grow towards the failing end, or where no usable
/// trial or no scale is known.
pub fn predicted(points: &[(f64, f64)], sense: f64, carried: Option<f64>) -> Option<f64> {
    let usable = nearest_first(points, sense);
    let scale = match usable.as_slice() {
        [near, far, ..] => scale_between(*near, *far, sense),
        [_] => carried,
        [] => None,
    }?;
    Some(limit_from(usable[0], scale, sense))
}

/// The passing and failing ends of a search, with its passing trials' margins.
struct Bracket<'a> {
    pass: f64,
    fail: f64,
    sense: f64,
    resolution: f64,
    points: Vec<(f64, f64)>,
    trials: usize,
    trial: &'a mut dyn FnMut(f64) -> Result<Reading>,
}

impl Bracket<'_> {
    fn width(&self) -> f64 {
        (self.fail - self.pass).abs()
    }

    /// Ends one resolution step apart, give or take the rounding of the sums that placed them.
    fn narrow(&self) -> bool {
        self.width() <= self.resolution * (1.0 + 1e-9)
    }

    fn inside(&self, x: f64) -> bool {
        self.sense * (x - self.pass) > 0.0 && self.sense * (self.fail - x) > 0.0
    }

    fn run(&mut self, x: f64) -> Result<bool> {
        let reading = (self.trial)(x)?;
        self.trials += 1;
        if reading.pass {
            self.pass = x;
            self.points.extend(reading.margin.map(|m| (x, m)));
        } else {
            self.fail = x;
        }
        Ok(reading.pass)
    }

    /// One trial strictly inside the bracket, or none where the point is not or the bracket is
    /// already narrow enough.
    fn probe(&mut self, x: f64) -> Result<Option<bool>> {
        if !self.inside(x) || self.narrow() {
            return Ok(None);
        }
        self.run(x).map(Some)
    }

    /// The predicted crossing, where it lies at or past the passing end and short of the
    /// failing end.
    fn crossing(&self, carried: Option<f64>) -> Option<f64> {
        predicted(&self.points, self.sense, carried).filter(|c| self.sense * (c - self.pass) >= 0.0 && self.sense * (self.fail - c) > 0.0)
    }

    /// The trial that a predicted crossing asks for: half a step to its passing side, or where
    /// it lies within a step of the passing end, half a step past it and no more than a step
    /// past that end, so that a good prediction closes the bracket with its next trial.
    fn aim(&self, crossing: f64) -> Option<f64> {
        let half = 0.5 * self.resolution;
        let ahead = self.sense * (crossing - self.pass);
        let x = if ahead <= self.resolution { self.pass + self.sense * (ahead + half).min(self.resolution) } else { crossing - self.sense * half };
        self.inside(x).then_some(x)
    }
}

/// Searches between a passing and a failing end until they lie `resolution` apart. Each trial
/// goes where the passing trials' margins, extrapolated, reach the limit, and the search halves
/// the bracket instead after a model step that did not halve it, where the model places no
/// trial strictly inside it, and once the steps left equal the halvings still needed, so that it
/// never runs out of its `limit` of steps where bisection would have finished. With `check` the
/// bracket is tried first, and an end that does not give its outcome is an error.
///
/// A guess brackets the edge before the counted steps. Its first trial lies `reach` to its
/// passing side. Where that passes, the next go just past the crossing that the margins predict
/// (at most a few times), and otherwise outwards from `reach` past the guess, each step twice
/// the last, until one fails. Where it fails, trials step outwards on the passing side until one
/// passes. Every trial narrows the bracket by its outcome, so a poor guess costs trials and
/// changes nothing else.
pub fn search(pass: f64, fail: f64, resolution: f64, limit: usize, check: bool, guess: Option<Guess>, trial: &mut dyn FnMut(f64) -> Result<Reading>) -> Result<Found> {
    let mut points = Vec::new();
    let mut trials = 0;
    if check {
        let first = trial(pass).with_context(|| format!("bracket does not hold: {pass:e} must pass and gives no verdict"))?;
        if !first.pass {
            bail!("bracket does not hold: {pass:e} must pass and fails");
        }
        points.extend(first.margin.map(|m| (pass, m)));
        if trial(fail).with_context(|| format!("bracket does not hold: {fail:e} must fail and gives no verdict"))?.pass {
            bail!("bracket does not hold: {fail:e} must fail and passes");
        }
        trials += 2;
    }
    let sense = (fail - pass).signum();
    let half = 0.5 * resolution;
    let mut bracket = Bracket { pass, fail, sense, resolution, points, trials, trial };
    let scale = guess.and_then(|g| g.scale);

    // GUESS
    if let Some(Guess { at, reach, .. }) = guess {
        let low = at - sense * reach;
        match bracket.probe(low)? {
            Some(true) => {
                let (mut x, mut step) = (at + sense * reach, 2.0 * reach);
                let mut chased = 0;
                loop {
                    let past = if chased < CHASED { bracket.crossing(scale).map(|c| c + sense * half) } else { None };
                    let next = match past {
                        Some(past) => {
                            chased += 1;
                            past
                        }
                        None => {
                            while sense * (x - bracket.pass) <= 0.0 {
                                x += sense * step;
                                step *= 2.0;
                            }
                            x
                        }
                    };
                    if bracket.probe(next)? != Some(true) {
                        break;
                    }
                }
            }
            Some(false) => {
                let (mut x, mut step) = (low - sense * 2.0 * reach, 4.0 * reach);
                while bracket.probe(x)? == Some(false) {
                    x -= sense * step;
                    step *= 2.0;
                }
            }
            None => {}
        }
    }

    // COUNTED STEPS
    let mut steps = 0;
    let mut halve = false;
    while !bracket.narrow() {
        if steps == limit {
            bail!("no value within {resolution:e} after {limit} trials: {:e} passes and {:e} fails", bracket.pass, bracket.fail);
        }
        let width = bracket.width();
        let needed = ((width / resolution).log2() - 1e-9).ceil().max(0.0) as usize;
        let modelled = if halve || limit - steps <= needed { None } else { bracket.crossing(scale).and_then(|c| bracket.aim(c)) };
        bracket.run(modelled.unwrap_or(0.5 * (bracket.pass + bracket.fail)))?;
        steps += 1;
        halve = modelled.is_some() && bracket.width() > 0.5 * width;
    }
    Ok(Found { pass: bracket.pass, fail: bracket.fail, trials: bracket.trials })
}

/// The larger of the push-out width and the full swing time. The wide pulse must pass; where a
/// pulse of the full swing time passes too, that time is the value and no search runs.
pub fn pulse_search(swing: f64, wide: f64, resolution: f64, limit: usize, guess: Option<Guess>, trial: &mut dyn FnMut(f64) -> Result<Reading>) -> Result<(Found, bool)> {
    if !trial(wide).with_context(|| format!("bracket does not hold: a pulse of {wide:e} s must pass and gives no verdict"))?.pass {
        bail!("bracket does not hold: a pulse of {wide:e} s must pass and fails");
    }
    if trial(swing)?.pass {
        return Ok((Found { pass: swing, fail: swing, trials: 2 }, false));
    }
    let mut found = search(wide, swing, resolution, limit, false, guess, trial)?;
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
    /// a capture as above, after which the output never moves back by more than `band` (V)
    /// from the furthest it has reached towards its new rail, and ends within `band` of that
    /// rail at `until`
    Keep { clock: f64, deadline: f64, rise: bool, ready: f64, band: f64, until: f64 },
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
    /// for a capture that must keep its value: the crossing, and the furthest the output has
    /// come towards its new rail since (V from the old rail)
    kept: Option<(f64, f64)>,
    /// the highest level of an output that must stay low, and for a hold the largest move back
    /// from the furthest point and the gap to the new rail at the end (V)
    peak: f64,
    glitch: f64,
    gap: f64,
    pub verdict: Verdict,
}

impl Judge {
    pub fn new(rule: Rule, vdd: f64, threshold_pct: f64) -> Judge {
        Judge { rule, vdd, level: threshold_pct / 100.0 * vdd, last: None, fallen: false, checked: false, kept: None, peak: f64::NEG_INFINITY, glitch: 0.0, gap: 0.0, verdict: Verdict::Pending }
    }

    /// How near a passed output came to failing, 1 at its limit. A capture gives its push-out
    /// above `settled`, the delay that its deadline was set from, over the push-out allowed; an
    /// output that must stay low its highest level over the limit; a hold the largest of its
    /// push-out, its glitch and its end gap, the last two over the band. A clear pulse, an output
    /// that has not passed and a capture without its settled delay have none.
    pub fn margin(&self, settled: Option<f64>) -> Option<f64> {
        let Verdict::Pass(crossed) = self.verdict else { return None };
        let pushout = |clock: f64, deadline: f64| match (crossed, settled) {
            (Some(crossed), Some(settled)) if deadline - clock > settled && settled > 0.0 => Some((crossed - clock - settled) / (deadline - clock - settled)),
            _ => None,
        };
        match self.rule {
            Rule::Capture { clock, deadline, .. } => pushout(clock, deadline),
            Rule::Keep { clock, deadline, band, .. } => pushout(clock, deadline).map(|m| m.max(self.glitch / band).max(self.gap / band)),
            Rule::Stay { limit, .. } => Some(self.peak / limit),
            Rule::Clear { .. } => None,
        }
    }

    pub fn feed(&mut self, t: f64, v: f64) -> &Verdict {
        if self.verdict != Verdict::Pending {
            return &self.verdict;
        }
        let previous = self.last.replace((t, v));
        self.verdict = match self.rule.clone() {
            Rule::Capture { clock, deadline, rise, ready } => self.capture(t, v, previous, clock, deadline, rise, ready, None),
            Rule::Keep { clock, deadline, rise, ready, band, until } => self.capture(t, v, previous, clock, deadline, rise, ready, Some((band, until))),
            Rule::Stay { limit, until } => {
                self.peak = self.peak.max(v);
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

    /// A capture through the output threshold by the deadline, and where `keep` gives a band and
    /// an end, the value kept from the crossing to that end.
    #[allow(clippy::too_many_arguments)]
    fn capture(&mut self, t: f64, v: f64, previous: Option<(f64, f64)>, clock: f64, deadline: f64, rise: bool, ready: f64, keep: Option<(f64, f64)>) -> Verdict {
        let from = if rise { 0.0 } else { self.vdd };
        // how far the output has come from its old rail towards the new one
        let towards = if rise { v } else { self.vdd - v };
        if let (Some((crossed, furthest)), Some((band, until))) = (self.kept, keep) {
            let furthest = furthest.max(towards);
            self.kept = Some((crossed, furthest));
            self.glitch = self.glitch.max(furthest - towards);
            return if furthest - towards > band {
                Verdict::Fail
            } else if t >= until {
                self.gap = self.vdd - towards;
                if self.gap <= band { Verdict::Pass(Some(crossed)) } else { Verdict::Fail }
            } else {
                Verdict::Pending
            };
        }
        let through = |a: f64, b: f64| if rise { a < self.level && b >= self.level } else { a > self.level && b <= self.level };
        if t < ready {
            self.last = None;
            Verdict::Pending
        } else if previous.is_none() && (v - from).abs() > 0.1 * self.vdd {
            Verdict::Broken(format!("the output is at {v:.3} V when the trial's clock edge is due, not at {from} V: the bench does not start from the opposite value"))
        } else if let Some((t0, v0)) = previous.filter(|(_, v0)| through(*v0, v)) {
            let crossed = t0 + (self.level - v0) / (v - v0) * (t - t0);
            if crossed < clock {
                Verdict::Broken(format!("the output {} at {crossed:e} s, before the clock edge at {clock:e} s", if rise { "rises" } else { "falls" }))
            } else if crossed > deadline {
                Verdict::Fail
            } else if keep.is_some() {
                self.kept = Some((crossed, towards));
                Verdict::Pending
            } else {
                Verdict::Pass(Some(crossed))
            }
        } else if t > deadline {
            Verdict::Fail
        } else {
            Verdict::Pending
        }
    }

    /// Time by which the rule has decided every trial.
    pub fn end(&self) -> f64 {
        match self.rule {
            Rule::Capture { deadline, .. } => deadline,
            Rule::Keep { until, .. } | Rule::Stay { until, .. } | Rule::Clear { until, .. } => until,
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

/// The hint foreseen for a search from the searches before it in the same job: those of its
/// kind, state and related transition, that is of its table row. With two of them its passing end
/// is their straight line in the constrained transition, with one that search's passing end, and
/// with none there is no hint. Its scale is that of the latest of them that measured one. A pulse
/// width is not foreseen.
pub fn foreseen(before: &[Value], request: &Request) -> Option<Hint> {
    if request.kind.is_pulse() {
        return None;
    }
    let row: Vec<&Value> = before.iter().filter(|v| v.request.kind == request.kind && v.request.state == request.state && same(v.request.related, request.related)).collect();
    let pass = match row.as_slice() {
        [] => return None,
        [only] => only.pass,
        [.., a, b] => {
            let run = b.request.constrained - a.request.constrained;
            if run == 0.0 { b.pass } else { b.pass + (b.pass - a.pass) / run * (request.constrained - b.request.constrained) }
        }
    };
    Some(Hint { pass, scale: row.iter().rev().find_map(|v| v.scale()) })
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

impl Value {
    /// The scale of the margin's hyperbola through the passing trial nearest the failing end and
    /// the farthest one with a usable margin, where the margin grows between them. A search from
    /// a guess starts some ps from its edge, so the scale is taken over that range rather than at
    /// the edge, where the push-out curves steepen and a scale would overshoot from farther out.
    pub fn scale(&self) -> Option<f64> {
        let sense = (self.fail - self.pass).signum();
        let points: Vec<(f64, f64)> = self.tried.iter().filter(|t| t.pass).filter_map(|t| t.margin.map(|m| (t.x, m))).collect();
        match nearest_first(&points, sense).as_slice() {
            [near, .., far] if sense != 0.0 => scale_between(*near, *far, sense),
            _ => None,
        }
    }
}

/// One trial of a search.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Tried {
    /// offset or width (s)
    pub x: f64,
    pub pass: bool,
    /// from the clock edge to the output's crossing (s), where the trial captures and passes
    pub clock_to_q: Option<f64>,
    /// how near a pass came to failing, 1 at the limit
    #[serde(default)]
    pub margin: Option<f64>,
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
    /// how far to the passing side of a hint the first trial goes (s)
    pub hint_margin: f64,
}

/// One trial: the inputs' edges, its rule and its run.
pub struct Trial {
    pub sources: Vec<(String, Vec<(f64, f64)>)>,
    /// the rule of the output that the flop's state drives without inversion
    pub rule: Rule,
    /// the rules of the other outputs that the trial watches: a setup or hold holds only where
    /// every output takes the value
    pub others: Vec<(String, Rule)>,
    /// the settled delay of each watched output that the deadlines were set from, where set
    pub references: Option<Vec<f64>>,
    pub stop: f64,
    pub step: f64,
}

pub struct Outcome {
    pub pass: bool,
    /// where each watched output crossed its threshold, the true output first
    pub crossed: Vec<Option<f64>>,
    /// how near a pass came to failing, 1 at the limit
    pub margin: Option<f64>,
    pub halted: bool,
}

/// The margin of a trial from those of its outputs: the largest, and none where an output has
/// none.
pub fn largest_margin(margins: &[Option<f64>]) -> Option<f64> {
    margins.iter().copied().collect::<Option<Vec<f64>>>().filter(|list| !list.is_empty()).map(|list| list.into_iter().fold(f64::NEG_INFINITY, f64::max))
}

/// The verdict of a trial from the verdicts of its outputs: a broken one or a failing one
/// decides it, and it passes once every output has passed.
pub fn combined(verdicts: &[&Verdict]) -> Verdict {
    if let Some(Verdict::Broken(why)) = verdicts.iter().find(|v| matches!(v, Verdict::Broken(_))) {
        return Verdict::Broken(why.clone());
    }
    if verdicts.iter().any(|v| **v == Verdict::Fail) {
        return Verdict::Fail;
    }
    if verdicts.iter().all(|v| matches!(v, Verdict::Pass(_))) {
        return verdicts.first().map(|v| (*v).clone()).unwrap_or(Verdict::Pending);
    }
    Verdict::Pending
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

    /// The outputs that a search of this kind watches, the true output first: every output for
    /// setup and hold, the true output alone otherwise.
    pub fn outputs_of(&self, kind: Kind) -> Result<Vec<(String, bool)>> {
        let first = self.watched()?.to_string();
        let mut out = vec![(first.clone(), false)];
        if kind.data_check().is_some() {
            out.extend(self.flop.outputs.iter().filter(|(pin, _)| *pin != first).cloned());
        }
        Ok(out)
    }

    /// The edges and rule of one trial at offset or width `x`. `reference` is the settled delay
    /// of a capture, taken for every watched output; without it the trial is the bracket's
    /// passing one and gives that delay.
    pub fn trial(&self, request: &Request, x: f64, reference: Option<f64>) -> Result<Trial> {
        let count = self.outputs_of(request.kind)?.len();
        self.trial_with(request, x, reference.map(|r| vec![r; count]).as_deref())
    }

    /// A trial with each watched output's own settled delay, in the order of `outputs_of`.
    pub fn trial_with(&self, request: &Request, x: f64, references: Option<&[f64]>) -> Result<Trial> {
        let (clock, data, clear) = (&self.flop.clock, &self.flop.data, &self.flop.clear);
        let push = 1.0 + self.degrade_pct / 100.0;
        let outputs = self.outputs_of(request.kind)?;
        if let Some(list) = references
            && list.len() != outputs.len()
        {
            bail!("{} settled delays for {} watched outputs", list.len(), outputs.len());
        }
        let reference = references.map(|list| list[0]);
        let capture = |clock_at: f64, last: f64, rise: bool, ready: f64| match reference {
            Some(delay) => Rule::Capture { clock: clock_at, deadline: clock_at + push * delay, rise, ready },
            None => Rule::Capture { clock: clock_at, deadline: last + self.settle, rise, ready },
        };
        let mut data_start_high = true;
        let mut others = Vec::new();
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
            Kind::SetupRise | Kind::SetupFall | Kind::HoldRise | Kind::HoldFall => {
                let Some((setup, data_rise)) = request.kind.data_check() else { unreachable!("setup and hold are data checks") };
                let (clock_slew, data_slew) = (request.related, request.constrained);
                // a setup captures the new value of D, a hold the value before its edge; Q starts
                // from the opposite of what the clock edge captures
                let captured = if setup { data_rise } else { !data_rise };
                // the edges that only set the state up take the library's fastest transition, so
                // that a trial at slow transitions does not spend most of its run on them; each is
                // followed by the settling time
                let quick = self.driver.table.x[0];
                let release = Edge { at: self.lead + self.to_threshold(true, quick)?, rise: true, slew: quick };
                let mut free = self.ends(&release)?.1 + self.settle;
                let mut clock_edges = Vec::new();
                // D before its tested edge
                data_start_high = !data_rise;
                if !captured {
                    // the flop takes 1 first, with D high, so that the clock edge must bring Q down
                    data_start_high = true;
                    let rise = Edge { at: free + self.to_threshold(true, quick)?, rise: true, slew: quick };
                    let fall = Edge { at: self.ends(&rise)?.1 + self.settle + self.to_threshold(false, quick)?, rise: false, slew: quick };
                    clock_edges.extend([rise, fall]);
                    free = self.ends(&fall)?.1 + self.settle;
                    if data_rise {
                        // the hold of a rising D: D falls first, so that the clock captures 0
                        let fall = Edge { at: free + self.to_threshold(false, quick)?, rise: false, slew: quick };
                        data_edges.push(fall);
                        free = self.ends(&fall)?.1 + self.settle;
                    }
                }
                let ready = free;
                let to_clock = self.to_threshold(true, clock_slew)?;
                let to_data = self.to_threshold(data_rise, data_slew)?;
                let clock_at = ready + to_clock.max(to_data - x);
                let clock_edge = Edge { at: clock_at, rise: true, slew: clock_slew };
                let data_edge = Edge { at: clock_at + x, rise: data_rise, slew: data_slew };
                data_edges.push(data_edge);
                let both_done = self.ends(&clock_edge)?.1.max(self.ends(&data_edge)?.1);
                levels.push((clock.clone(), false, clock_edges.into_iter().chain([clock_edge]).collect()));
                levels.push((clear.clone(), false, vec![release]));
                let rule_for = |rise: bool, delay: Option<f64>| {
                    let deadline = match delay {
                        Some(delay) => clock_at + push * delay,
                        None => both_done + self.settle,
                    };
                    if setup {
                        Rule::Capture { clock: clock_at, deadline, rise, ready }
                    } else {
                        Rule::Keep { clock: clock_at, deadline, rise, ready, band: 0.1 * self.vdd, until: both_done + self.settle }
                    }
                };
                for (k, (pin, inverted)) in outputs.iter().enumerate().skip(1) {
                    others.push((pin.clone(), rule_for(captured != *inverted, references.map(|list| list[k]))));
                }
                rule_for(captured, reference)
            }
        };
        levels.insert(0, (data.clone(), data_start_high, data_edges));
        let stop = others.iter().map(|(_, rule)| self.judge_of(rule).end()).fold(self.judge_of(&rule).end(), f64::max);
        let fastest = slews.iter().map(|s| self.swing(*s)).collect::<Result<Vec<_>>>()?.into_iter().fold(f64::INFINITY, f64::min);
        let step = (fastest / self.steps_per_edge).min(self.max_step);
        let stop = grid_time(stop + 2.0 * step);
        let mut sources = Vec::new();
        for (pin, start_high, edges) in levels {
            sources.push((pin, pwl(&self.driver, &self.thresholds, self.vdd, start_high, &edges, stop)?));
        }
        Ok(Trial { sources, rule, others, references: references.map(<[f64]>::to_vec), stop, step })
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
            match session.analyse_watched(&line, self.watch(trial)?) {
                Ok((table, halted)) => {
                    let judges = self.judges(&table, trial)?;
                    let verdict = combined(&judges.iter().map(|j| &j.verdict).collect::<Vec<_>>());
                    let crossed = judges.iter().map(|j| if let Verdict::Pass(c) = j.verdict { c } else { None }).collect();
                    let pass = matches!(verdict, Verdict::Pass(_));
                    let settled = |k: usize| trial.references.as_ref().and_then(|list| list.get(k).copied());
                    let margins: Vec<Option<f64>> = judges.iter().enumerate().map(|(k, judge)| judge.margin(settled(k))).collect();
                    let margin = if pass { largest_margin(&margins) } else { None };
                    return Ok(Outcome { pass, crossed, margin, halted });
                }
                Err(error) if attempt == 1 && too_small(&format!("{error:#}")) => step *= 0.9,
                Err(error) => return Err(error),
            }
        }
        unreachable!("the second attempt returns")
    }

    /// Each watched output's name and rule, the true output first.
    fn watched_rules<'a>(&self, trial: &'a Trial) -> Result<Vec<(String, &'a Rule)>> {
        let mut out = vec![(self.watched()?.to_string(), &trial.rule)];
        out.extend(trial.others.iter().map(|(pin, rule)| (pin.clone(), rule)));
        Ok(out)
    }

    /// The data callback's judge of one trial: it reads the watched outputs row by row and says
    /// once the rules have decided.
    fn watch(&self, trial: &Trial) -> Result<crate::spice::ngspice::Watch> {
        let outputs: Vec<(String, String, Judge)> = self.watched_rules(trial)?.into_iter().map(|(pin, rule)| (format!("v({})", node(&pin)), node(&pin), self.judge_of(rule))).collect();
        let (names_of, mut judges): (Vec<(String, String)>, Vec<Judge>) = outputs.into_iter().map(|(a, b, j)| ((a, b), j)).unzip();
        let mut columns: Option<(usize, Vec<usize>)> = None;
        Ok(Box::new(move |names: &[String], row: &[(f64, f64)]| {
            if columns.is_none() {
                let time = names.iter().position(|n| n == "time");
                let outs: Option<Vec<usize>> = names_of.iter().map(|(full, bare)| names.iter().position(|n| n == full || n == bare)).collect();
                if let (Some(t), Some(o)) = (time, outs) {
                    columns = Some((t, o));
                }
            }
            match &columns {
                Some((t, outs)) if *t < row.len() && outs.iter().all(|o| *o < row.len()) => {
                    for (judge, o) in judges.iter_mut().zip(outs) {
                        judge.feed(row[*t].0, row[*o].0);
                    }
                    combined(&judges.iter().map(|j| &j.verdict).collect::<Vec<_>>()) != Verdict::Pending
                }
                _ => false,
            }
        }))
    }

    /// The judges of every watched output over a finished run, fed row by row until the trial is
    /// decided. A run that ends undecided, or a bench that is broken, is an error.
    pub fn judges(&self, table: &Table, trial: &Trial) -> Result<Vec<Judge>> {
        let time = table.column("time")?;
        let mut columns = Vec::new();
        let mut judges = Vec::new();
        for (pin, rule) in self.watched_rules(trial)? {
            columns.push(table.column(&format!("v({})", node(&pin)))?);
            judges.push(self.judge_of(rule));
        }
        decide(&mut judges, &time, &columns)?;
        Ok(judges)
    }

    /// A judge of the rule at the output threshold of the sense that the rule watches.
    pub fn judge_of(&self, rule: &Rule) -> Judge {
        let falls = matches!(rule, Rule::Capture { rise: false, .. } | Rule::Keep { rise: false, .. });
        Judge::new(rule.clone(), self.vdd, if falls { self.thresholds.output.fall } else { self.thresholds.output.rise })
    }

    /// Sets the output loads; every trial of a session shares them.
    pub fn prepare(&self, session: &Session) -> Result<()> {
        for (pin, _) in &self.flop.outputs {
            session.command(&format!("alter {} = {:e}", load(pin), self.load))?;
        }
        Ok(())
    }

    /// The guess that a hint gives, a passing end expected near the edge with its scale: the
    /// other card set's at the same point, or one foreseen from the earlier points of the same
    /// table row. Its first trial lies the hint margin to its passing side.
    pub fn guess(&self, hint: Option<Hint>) -> Option<Guess> {
        hint.map(|hint| Guess { at: hint.pass, reach: self.hint_margin, scale: hint.scale })
    }

    /// The value of one request, from its bracket and search.
    pub fn search(&self, session: &Session, request: &Request, hint: Option<Hint>) -> Result<Value> {
        let started = Instant::now();
        let state = if request.state == State::Any { String::new() } else { format!(" {}", request.state.describe()) };
        let what = format!("{} {}{state} at related transition {:e} s, constrained {:e} s", self.title, request.kind.name(), request.related, request.constrained);
        // the settled delay of each watched output, from the bracket's passing trial
        let mut references: Option<Vec<f64>> = None;
        let mut halted = 0;
        let mut tried = Vec::new();
        let mut trial = |x: f64| -> Result<Reading> {
            let built = self.trial_with(request, x, references.as_deref())?;
            let outcome = self.run(session, &built).with_context(|| format!("trial at {x:e} s"))?;
            halted += outcome.halted as usize;
            let delays: Vec<Option<f64>> = std::iter::once(&built.rule)
                .chain(built.others.iter().map(|(_, rule)| rule))
                .zip(&outcome.crossed)
                .map(|(rule, crossed)| match (rule, crossed) {
                    (Rule::Capture { clock, .. } | Rule::Keep { clock, .. }, Some(crossed)) => Some(crossed - clock),
                    _ => None,
                })
                .collect();
            if references.is_none() && outcome.pass && !delays.is_empty() && delays.iter().all(Option::is_some) {
                references = Some(delays.iter().flatten().copied().collect());
            }
            tried.push(Tried { x, pass: outcome.pass, clock_to_q: delays.first().copied().flatten(), margin: outcome.margin });
            Ok(Reading { pass: outcome.pass, margin: outcome.margin })
        };
        let swing = self.swing(request.related)?;
        let wide = swing + self.pulse_margin;
        let [early, late] = self.recovery_bracket;
        let guess = self.guess(hint);
        let (found, pushout) = match request.kind {
            kind if kind.is_pulse() => pulse_search(swing, wide, self.resolution, self.trial_limit, guess, &mut trial).context(what.clone())?,
            kind if kind.passes_early() => (search(early, late, self.resolution, self.trial_limit, true, guess, &mut trial).context(what.clone())?, false),
            _ => (search(late, early, self.resolution, self.trial_limit, true, guess, &mut trial).context(what.clone())?, false),
        };

        // a result at an end of its bracket means that the search never left it
        let ends: &[f64] = match request.kind {
            kind if !kind.is_pulse() => &[early, late],
            _ if pushout => &[wide],
            _ => &[],
        };
        inside_bracket(found.pass, ends, self.resolution).context(what)?;

        let value = if request.kind.passes_early() { -found.pass } else { found.pass };
        let reference = references.as_ref().and_then(|list| list.first().copied());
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

/// Feeds the judges of one trial's outputs sample by sample until the trial is decided: a
/// broken or failing output decides it at once, and it passes once every output has passed.
pub fn decide(judges: &mut [Judge], time: &[f64], columns: &[Vec<f64>]) -> Result<Verdict> {
    if judges.len() != columns.len() {
        bail!("{} judges for {} output columns", judges.len(), columns.len());
    }
    for (row, t) in time.iter().enumerate() {
        for (judge, column) in judges.iter_mut().zip(columns) {
            let v = *column.get(row).ok_or_else(|| anyhow!("an output column is shorter than the time column"))?;
            judge.feed(*t, v);
        }
        match combined(&judges.iter().map(|j| &j.verdict).collect::<Vec<_>>()) {
            Verdict::Pending => {}
            Verdict::Broken(why) => bail!("{why}"),
            verdict => return Ok(verdict),
        }
    }
    bail!("the run ended at {:e} s, before the trial was decided", time.last().copied().unwrap_or(0.0))
}

/// A search's passing end must lie more than one resolution step inside every end of its
/// bracket that it is held to. A pulse is held to its wide end only, because a push-out width
/// can lie within a step of the full swing time.
pub fn inside_bracket(pass: f64, ends: &[f64], resolution: f64) -> Result<()> {
    for &end in ends {
        if (pass - end).abs() <= resolution {
            bail!("the search ended at {pass:e} s, within {resolution:e} s of its bracket's end at {end:e} s, so the search never left that end");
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
    fn cell(edge: f64) -> impl FnMut(f64) -> Result<Reading> {
        move |x: f64| Ok((x <= edge).into())
    }

    #[test]
    fn bisection_finds_the_edge_from_a_bracket_that_holds() {
        let mut count = 0;
        let mut trial = |x: f64| {
            count += 1;
            Ok((x <= 0.2e-9).into())
        };
        let found = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, None, &mut trial).unwrap();
        assert!(found.pass <= 0.2e-9 && 0.2e-9 - found.pass <= 0.25e-12, "{found:?}");
        assert!(found.fail > 0.2e-9 && found.fail - found.pass <= 0.25e-12);
        // 4.5 ns to 0.25 ps takes 15 halvings, after the two trials of the bracket
        assert_eq!(found.trials, 17);
        assert_eq!(count, 17);
        // the reverse sense, as removal searches it
        let found = search(1.5e-9, -3e-9, 0.25e-12, 16, true, None, &mut |x| Ok((x >= 0.3e-9).into())).unwrap();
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
    fn a_guess_narrows_the_bracket_whichever_way_it_falls() {
        let guess = |at: f64| Some(Guess { at, reach: 2e-12, scale: None });
        // a good guess: 2 bracket trials, its two sides and 4 ps halved to 0.25 ps
        let found = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, guess(0.2e-9), &mut cell(0.2001e-9)).unwrap();
        assert!(found.pass <= 0.2001e-9 && 0.2001e-9 - found.pass <= 0.25e-12, "{found:?}");
        assert_eq!(found.trials, 2 + 2 + 4);
        // an edge beyond either side of the guess is found by steps outwards, each twice the last
        for edge in [0.21e-9, 0.19e-9, 0.2025e-9, 0.1975e-9, 0.9e-9, -2.5e-9] {
            let mut tried = Vec::new();
            let found = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, guess(0.2e-9), &mut |x| {
                tried.push(x);
                Ok((x <= edge).into())
            })
            .unwrap();
            assert!(found.pass <= edge && edge - found.pass <= 0.25e-12, "{edge:e}: {found:?}");
            assert_eq!(found.trials, tried.len());
        }
        // 10 ps above the guess: its sides, then 2 + 4 and 2 + 4 + 8 ps past the failing side
        let mut tried = Vec::new();
        let found = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, guess(0.2e-9), &mut |x| {
            tried.push(x);
            Ok((x <= 0.21e-9).into())
        })
        .unwrap();
        let ps: Vec<f64> = tried[2..6].iter().map(|x| ((x - 0.2e-9) * 1e12 * 1000.0).round() / 1000.0).collect();
        assert_eq!(ps, vec![-2.0, 2.0, 6.0, 14.0]);
        // an 8 ps bracket takes 5 halvings
        assert_eq!(found.trials, 2 + 4 + 5);
        // in the removal sense too, where a guess outside the bracket is not tried
        let mut count = 0;
        let found = search(1.5e-9, -3e-9, 0.25e-12, 16, true, guess(0.3e-9), &mut |x| {
            count += 1;
            Ok((x >= 0.3e-9).into())
        })
        .unwrap();
        assert!(found.pass >= 0.3e-9 && found.pass - 0.3e-9 <= 0.25e-12, "{found:?}");
        assert_eq!((found.trials, count), (8, 8));
        let outside = search(1.5e-9, -3e-9, 0.25e-12, 16, true, guess(2e-9), &mut |x| Ok((x >= 0.3e-9).into())).unwrap();
        assert!(outside.pass >= 0.3e-9 && outside.pass - 0.3e-9 <= 0.25e-12);
        assert_eq!(bench().guess(Some(Hint { pass: 0.2e-9, scale: None })), guess(0.2e-9));
        assert!(bench().guess(None).is_none());
    }

    /// A made cell that passes on the passing side of `edge`, with a margin given by `margin`
    /// of the distance from the edge (s).
    fn made(edge: f64, sense: f64, margin: impl Fn(f64) -> f64) -> impl FnMut(f64) -> Result<Reading> {
        move |x: f64| {
            let distance = sense * (edge - x);
            Ok(if distance >= 0.0 { Reading { pass: true, margin: Some(margin(distance)) } } else { Reading { pass: false, margin: None } })
        }
    }

    /// A push-out that grows as 1 / (t0 - t) towards the failing end, at the limit at the edge.
    fn hyperbola(scale: f64) -> impl Fn(f64) -> f64 {
        move |distance| scale / (scale + distance)
    }

    /// A push-out that grows in a straight line, at the limit at the edge.
    fn straight(length: f64) -> impl Fn(f64) -> f64 {
        move |distance| 1.0 - distance / length
    }

    #[test]
    fn a_search_on_made_margin_curves_lands_on_the_crossing_from_its_passing_side() {
        let resolution = 0.25e-12;
        // recovery and setup pass early, removal and hold pass late
        for (early, late, sense) in [(-3e-9, 1.5e-9, 1.0), (1.5e-9, -3e-9, -1.0)] {
            for edge in [0.2e-9, -0.1234567e-9, 0.9876e-9] {
                for shape in 0..4 {
                    let margin: Box<dyn Fn(f64) -> f64> = match shape {
                        0 => Box::new(hyperbola(30e-12)),
                        1 => Box::new(hyperbola(3e-12)),
                        2 => Box::new(straight(40e-12)),
                        _ => Box::new(straight(8e-12)),
                    };
                    let scale = [Some(30e-12), Some(3e-12), Some(20e-12), None][shape];
                    // no guess, a guess on the passing side with a scale, one past the edge without
                    let guesses = [None, Some(Guess { at: edge - sense * 1.3e-12, reach: 2e-12, scale }), Some(Guess { at: edge + sense * 2.7e-12, reach: 2e-12, scale: None })];
                    for guess in guesses {
                        let mut cell = made(edge, sense, &margin);
                        let mut tried = Vec::new();
                        let found = search(early, late, resolution, 16, true, guess, &mut |x| {
                            tried.push(x);
                            cell(x)
                        })
                        .unwrap();
                        let inside = sense * (edge - found.pass);
                        assert!((0.0..=resolution).contains(&inside), "{shape} at {edge:e} from {guess:?}: {found:?}");
                        assert!(sense * (found.fail - edge) > 0.0 && (found.fail - found.pass).abs() <= resolution * (1.0 + 1e-9), "{found:?}");
                        assert_eq!(found.trials, tried.len());
                    }
                }
            }
        }
    }

    #[test]
    fn a_good_prediction_ends_the_search_in_a_few_trials() {
        let resolution = 0.25e-12;
        let edge = 0.2e-9;
        // the bracket's two trials, the guess's passing side, just past the predicted crossing
        // and just inside it
        let guess = Some(Guess { at: edge - 0.7e-12, reach: 2e-12, scale: Some(30e-12) });
        let found = search(-3e-9, 1.5e-9, resolution, 16, true, guess, &mut made(edge, 1.0, hyperbola(30e-12))).unwrap();
        assert_eq!(found.trials, 5, "{found:?}");
        // without margins the same guess takes its two sides and four halvings
        let found = search(-3e-9, 1.5e-9, resolution, 16, true, guess, &mut cell(edge)).unwrap();
        assert_eq!(found.trials, 2 + 2 + 4, "{found:?}");
        // a straight push-out in the removal sense, with the scale that a search of the same
        // curve carries
        let edge = 0.3e-9;
        let mut first = made(edge, -1.0, straight(12e-12));
        let mut tried = Vec::new();
        let found = search(1.5e-9, -3e-9, resolution, 16, true, None, &mut |x| {
            let reading = first(x)?;
            tried.push(Tried { x, pass: reading.pass, clock_to_q: None, margin: reading.margin });
            Ok(reading)
        })
        .unwrap();
        let before = Value { pass: found.pass, fail: found.fail, tried, ..self::found(Request { kind: Kind::Removal, related: 0.5e-9, constrained: 0.5e-9, state: State::Any }, found.pass) };
        let guess = bench().guess(Some(Hint { pass: edge + 1.1e-12, scale: before.scale() }));
        let found = search(1.5e-9, -3e-9, resolution, 16, true, guess, &mut made(edge, -1.0, straight(12e-12))).unwrap();
        assert!(found.trials <= 6, "{found:?} from {guess:?}");
    }

    #[test]
    fn an_extrapolation_past_the_bracket_falls_back_to_bisection() {
        let resolution = 0.25e-12;
        // margins that grow slowly, so that the hyperbola reaches the limit far past the failing
        // end, on a cell that fails abruptly at 6 ps
        let slow = |x: f64| Ok(if x <= 6e-12 { Reading { pass: true, margin: Some(0.5 + 0.3 * x / 10e-12) } } else { Reading::from(false) });
        let mut modelled = Vec::new();
        let found = search(0.0, 10e-12, resolution, 16, false, None, &mut |x| {
            modelled.push(x);
            slow(x)
        })
        .unwrap();
        let mut halved = Vec::new();
        let plain = search(0.0, 10e-12, resolution, 16, false, None, &mut |x| {
            halved.push(x);
            Ok((x <= 6e-12).into())
        })
        .unwrap();
        assert_eq!(modelled, halved);
        assert_eq!(found, plain);
        assert!(found.pass <= 6e-12 && 6e-12 - found.pass <= resolution);
        // the prediction from the two passing trials nearest the failing end lies past it
        let points = [(5e-12, 0.65), (5.625e-12, 0.66875)];
        assert!(predicted(&points, 1.0, None).unwrap() > 10e-12);
    }

    #[test]
    fn a_failing_trial_inside_the_first_extrapolated_step_still_ends_at_the_right_value() {
        let resolution = 0.25e-12;
        // the margins follow a hyperbola that reaches the limit at 8 ps, but the cell fails from
        // 6 ps on
        let curve = hyperbola(20e-12);
        let mut tried = Vec::new();
        let found = search(-3e-9, 1.5e-9, resolution, 16, true, Some(Guess { at: 7e-12, reach: 2e-12, scale: Some(20e-12) }), &mut |x| {
            let reading = if x <= 6e-12 { Reading { pass: true, margin: Some(curve(8e-12 - x)) } } else { Reading::from(false) };
            tried.push((x, reading.pass));
            Ok(reading)
        })
        .unwrap();
        // the guess's passing side at 5 ps predicts 8 ps; just past it fails, and so does the
        // first counted step, half a step short of it
        let ps: Vec<(f64, bool)> = tried[2..5].iter().map(|(x, pass)| ((x * 1e15).round() / 1e3, *pass)).collect();
        assert_eq!(ps, vec![(5.0, true), (8.125, false), (7.875, false)]);
        assert!(found.pass <= 6e-12 && 6e-12 - found.pass <= resolution, "{found:?}");
        assert_eq!(found.trials, tried.len());
    }

    /// A cell whose margins always put the crossing a tenth of a picosecond past its passing end,
    /// wherever that is, so that every model step creeps.
    fn creeping(edge: f64) -> impl FnMut(f64) -> Result<Reading> {
        let mut last: Option<(f64, f64)> = None;
        move |x: f64| {
            if x > edge {
                return Ok(Reading::from(false));
            }
            let margin = match last {
                Some((before, margin)) if x > before => {
                    let run = (x - before) / 1e-12;
                    1.0 / ((0.1 / margin + run) / (run + 0.1))
                }
                Some((_, margin)) => margin,
                None => 0.6,
            };
            last = Some((x, margin));
            Ok(Reading { pass: true, margin: Some(margin) })
        }
    }

    #[test]
    fn a_trial_limit_just_reached_passes_and_one_just_past_fails() {
        let resolution = 0.25e-12;
        // 4.5 ns to 0.25 ps takes 15 halvings, which the search must never need more than,
        // whatever the margins say
        for edge in [0.2e-9, 0.2001e-9] {
            let found = search(-3e-9, 1.5e-9, resolution, 15, true, None, &mut cell(edge)).unwrap();
            assert_eq!(found.trials, 2 + 15);
            let error = search(-3e-9, 1.5e-9, resolution, 14, true, None, &mut cell(edge)).unwrap_err().to_string();
            assert!(error.contains("no value within") && error.contains("after 14 trials"), "{error}");
            for limit in [15, 16, 20] {
                let found = search(-3e-9, 1.5e-9, resolution, limit, true, None, &mut creeping(edge)).unwrap();
                assert!(found.pass <= edge && edge - found.pass <= resolution, "{limit}: {found:?}");
                assert!(found.trials <= 2 + limit);
            }
            assert!(search(-3e-9, 1.5e-9, resolution, 14, true, None, &mut creeping(edge)).unwrap_err().to_string().contains("no value within"));
        }
        // the creeping margins predict the crossing a tenth of a picosecond ahead
        let mut creep = creeping(1.0);
        let first = creep(0.0).unwrap().margin.unwrap();
        let second = creep(2e-12).unwrap().margin.unwrap();
        let c = predicted(&[(0.0, first), (2e-12, second)], 1.0, None).unwrap();
        assert!((c - 2.1e-12).abs() < 1e-18, "{c:e}");
        // a bracket of 4 ps narrowed by an accurate model within its 4 halvings, and not within 3
        let curve = hyperbola(10e-12);
        assert!(search(0.0, 4e-12, resolution, 4, false, None, &mut made(2.6e-12, 1.0, &curve)).is_ok());
        assert!(search(0.0, 4e-12, resolution, 3, false, None, &mut made(2.6e-12, 1.0, &curve)).unwrap_err().to_string().contains("no value within"));
    }

    #[test]
    fn the_same_inputs_give_the_same_trials() {
        let run = || {
            let mut tried = Vec::new();
            let guess = Some(Guess { at: 0.2013e-9, reach: 2e-12, scale: Some(25e-12) });
            let mut curve = made(0.2e-9, 1.0, hyperbola(30e-12));
            let found = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, guess, &mut |x| {
                tried.push(x);
                curve(x)
            })
            .unwrap();
            (found, tried)
        };
        assert_eq!(run(), run());
    }

    #[test]
    fn the_model_takes_the_two_usable_trials_nearest_the_failing_end() {
        // a hyperbola of 10 ps scale with its crossing at 20 ps, in both senses
        let m = |x: f64| 10.0 / (30.0 - x);
        let points: Vec<(f64, f64)> = [0.0, 12.0, 15.0, 18.0].iter().map(|x| (x * 1e-12, m(*x))).collect();
        let c = predicted(&points, 1.0, None).unwrap();
        assert!((c - 20e-12).abs() < 1e-18, "{c:e}");
        let mirrored: Vec<(f64, f64)> = points.iter().rev().map(|(x, m)| (-x, *m)).collect();
        assert!((predicted(&mirrored, -1.0, None).unwrap() + 20e-12).abs() < 1e-18);
        // one usable trial takes the carried scale, and none without one
        let one = [(0.0, 0.3), (15e-12, m(15.0))];
        assert!((predicted(&one, 1.0, Some(10e-12)).unwrap() - 20e-12).abs() < 1e-18);
        assert_eq!(predicted(&one, 1.0, None), None);
        // margins that do not grow towards the failing end give nothing, whatever is carried
        let flat = [(12e-12, 0.9), (15e-12, 0.8)];
        assert_eq!(predicted(&flat, 1.0, Some(10e-12)), None);
        assert_eq!(predicted(&[], 1.0, Some(10e-12)), None);
        // a garbled margin is not a usable one
        let garbled = [(12e-12, f64::NAN), (15e-12, m(15.0))];
        assert!((predicted(&garbled, 1.0, Some(10e-12)).unwrap() - 20e-12).abs() < 1e-18);
        assert_eq!(predicted(&[(15e-12, f64::INFINITY)], 1.0, Some(10e-12)), None);
        assert_eq!(scale_between((15e-12, 0.8), (15e-12, 0.7), 1.0), None);
    }

    fn found(request: Request, pass: f64) -> Value {
        Value { request, value: pass, pass, fail: pass, swing: 0.0, pushout: false, reference: None, trials: 17, halted: 0, seconds: 0.0, loaded: Vec::new(), tried: Vec::new() }
    }

    #[test]
    fn a_row_foresees_its_next_passing_end_on_its_straight_line() {
        let at = |kind: Kind, related: f64, constrained: f64| Request { kind, related, constrained, state: State::Any };
        let next = at(Kind::Removal, 0.5e-9, 0.4e-9);
        // none before it, one, and two on the same row in either spacing
        assert_eq!(foreseen(&[], &next), None);
        let first = found(at(Kind::Removal, 0.5e-9, 0.1e-9), 300e-12);
        assert_eq!(foreseen(std::slice::from_ref(&first), &next), Some(Hint { pass: 300e-12, scale: None }));
        let second = found(at(Kind::Removal, 0.5e-9, 0.2e-9), 320e-12);
        let line = foreseen(&[first.clone(), second.clone()], &next).unwrap().pass;
        assert!((line - 360e-12).abs() < 1e-18, "{line:e}");
        // searches of another row, kind or state are not its row
        let others = [found(at(Kind::Removal, 0.6e-9, 0.3e-9), 900e-12), found(at(Kind::Recovery, 0.5e-9, 0.3e-9), -900e-12)];
        let mixed = [first.clone(), others[0].clone(), second.clone(), others[1].clone()];
        assert!((foreseen(&mixed, &next).unwrap().pass - 360e-12).abs() < 1e-18);
        // a pulse width is never foreseen
        let pulse = Request { kind: Kind::ClockHigh, related: 0.5e-9, constrained: 0.5e-9, state: State::Captures(true) };
        assert_eq!(foreseen(&[found(pulse, 200e-12)], &Request { related: 0.6e-9, constrained: 0.6e-9, ..pulse }), None);
    }

    #[test]
    fn a_search_carries_its_scale_over_its_usable_passing_trials() {
        let request = Request { kind: Kind::Recovery, related: 0.5e-9, constrained: 0.5e-9, state: State::Any };
        let tried = |x: f64, pass: bool, margin: Option<f64>| Tried { x, pass, clock_to_q: None, margin };
        let mut value = found(request, 200e-12);
        value.fail = 200.25e-12;
        // far, usable, near; the failing trials and the far one do not count
        value.tried = vec![tried(-3e-9, true, None), tried(1.5e-9, false, None), tried(150e-12, true, Some(0.3)), tried(190e-12, true, Some(0.8)), tried(201e-12, false, None), tried(198e-12, true, Some(0.95)), tried(200e-12, true, Some(0.99))];
        let scale = value.scale().unwrap();
        assert!((scale - 10e-12 / (1.0 / 0.8 - 1.0 / 0.99)).abs() < 1e-18, "{scale:e}");
        assert_eq!(Hint::of(&value), Hint { pass: 200e-12, scale: Some(scale) });
        // the same trials in another order
        value.tried.reverse();
        assert!((value.scale().unwrap() - scale).abs() < 1e-24);
        // one usable trial, margins that fall towards the failing end, or a pulse that ended at
        // its swing time give none
        value.tried = vec![tried(190e-12, true, Some(0.3)), tried(200e-12, true, Some(0.99))];
        assert_eq!(value.scale(), None);
        value.tried = vec![tried(190e-12, true, Some(0.99)), tried(200e-12, true, Some(0.8))];
        assert_eq!(value.scale(), None);
        let mut swing = found(Request { kind: Kind::ClockHigh, state: State::Captures(true), ..request }, 833e-12);
        swing.tried = vec![tried(3.833e-9, true, None), tried(833e-12, true, Some(0.9))];
        assert_eq!(swing.scale(), None);
        // in the removal sense, where the failing end lies below the passing one
        let mut removal = found(Request { kind: Kind::Removal, ..request }, 300e-12);
        removal.fail = 299.75e-12;
        removal.tried = vec![tried(310e-12, true, Some(0.8)), tried(300e-12, true, Some(0.99))];
        assert!((removal.scale().unwrap() - scale).abs() < 1e-24);
    }

    #[test]
    fn a_row_carries_the_scale_of_its_latest_search_that_measured_one() {
        let at = |constrained: f64| Request { kind: Kind::Recovery, related: 0.5e-9, constrained, state: State::Any };
        let with = |constrained: f64, pass: f64, near: Option<f64>| {
            let mut value = found(at(constrained), pass);
            value.fail = pass + 0.25e-12;
            value.tried = vec![Tried { x: pass - 10e-12, pass: true, clock_to_q: None, margin: Some(0.8) }, Tried { x: pass, pass: true, clock_to_q: None, margin: near }];
            value
        };
        let scaled = with(0.1e-9, 200e-12, Some(0.99));
        let bare = with(0.2e-9, 190e-12, None);
        let scale = scaled.scale().unwrap();
        let hint = foreseen(&[scaled.clone(), bare.clone()], &at(0.3e-9)).unwrap();
        assert!((hint.pass - 180e-12).abs() < 1e-18 && hint.scale == Some(scale), "{hint:?}");
        let other = with(0.2e-9, 190e-12, Some(0.95));
        assert_eq!(foreseen(&[scaled.clone(), other.clone()], &at(0.3e-9)).unwrap().scale, other.scale());
        assert_eq!(foreseen(std::slice::from_ref(&bare), &at(0.3e-9)).unwrap().scale, None);
    }

    #[test]
    fn a_bracket_that_does_not_hold_is_an_error() {
        let error = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, None, &mut cell(-4e-9)).unwrap_err().to_string();
        assert!(error.contains("bracket does not hold") && error.contains("must pass"), "{error}");
        let error = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, None, &mut cell(2e-9)).unwrap_err().to_string();
        assert!(error.contains("bracket does not hold") && error.contains("must fail"), "{error}");
        let error = format!("{:#}", search(-3e-9, 1.5e-9, 0.25e-12, 16, true, None, &mut |_| Err(anyhow!("the trial crashed"))).unwrap_err());
        assert!(error.contains("bracket does not hold") && error.contains("crashed"), "{error}");
    }

    #[test]
    fn bisection_stops_at_the_resolution_and_the_limit_is_an_error() {
        // a bracket just inside the resolution needs no halving, one just past it needs one
        let found = search(0.0, 0.25e-12, 0.25e-12, 16, false, None, &mut cell(0.1e-12)).unwrap();
        assert_eq!((found.pass, found.trials), (0.0, 0));
        let found = search(0.0, 0.2501e-12, 0.25e-12, 16, false, None, &mut cell(0.1e-12)).unwrap();
        assert_eq!(found.trials, 1);
        assert_eq!(found.fail, 0.5 * 0.2501e-12);
        // a bracket that 16 halvings cannot bring to 0.25 ps gives no value
        let error = search(-30e-9, 15e-9, 0.25e-12, 16, true, None, &mut cell(0.2e-9)).unwrap_err().to_string();
        assert!(error.contains("after 16 trials"), "{error}");
        assert!(search(-30e-9, 15e-9, 0.25e-12, 18, true, None, &mut cell(0.2e-9)).is_ok());
    }

    #[test]
    fn pulse_width_is_the_larger_of_push_out_width_and_full_swing() {
        let swing = 0.833e-9;
        // push-out width above the swing time: bisected
        let (found, pushout) = pulse_search(swing, swing + 3e-9, 0.25e-12, 16, None, &mut |w| Ok((w >= 1.2e-9).into())).unwrap();
        assert!(pushout && found.pass >= 1.2e-9 && found.pass - 1.2e-9 <= 0.25e-12, "{found:?}");
        // below it: the swing time, from two trials
        let (found, pushout) = pulse_search(swing, swing + 3e-9, 0.25e-12, 16, None, &mut |w| Ok((w >= 0.32e-9).into())).unwrap();
        assert!(!pushout);
        assert_eq!((found.pass, found.trials), (swing, 2));
        // a wide pulse that fails is an error
        assert!(pulse_search(swing, swing + 3e-9, 0.25e-12, 16, None, &mut |w| Ok((w >= 5e-9).into())).unwrap_err().to_string().contains("bracket does not hold"));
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
        let mut session_free = |x: f64| Ok((x <= -0.2e-9).into());
        let found = search(-3e-9, 1.5e-9, 0.25e-12, 16, true, None, &mut session_free).unwrap();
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
        decide(&mut [Judge::new(rule, 1.8, 50.0)], &time, &[v])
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

    /// The margin that a judge gives a run, with the settled delay that the deadline was set from.
    fn margin_of(rule: Rule, samples: &[(f64, f64)], settled: Option<f64>) -> Option<f64> {
        let (time, v): (Vec<f64>, Vec<f64>) = samples.iter().copied().unzip();
        let mut judges = [Judge::new(rule, 1.8, 50.0)];
        decide(&mut judges, &time, &[v]).unwrap();
        judges[0].margin(settled)
    }

    fn close(margin: Option<f64>, expected: f64) -> bool {
        margin.is_some_and(|m| (m - expected).abs() < 1e-9)
    }

    #[test]
    fn a_capture_measures_its_push_out_over_the_push_out_allowed() {
        // settled 0.5, deadline 10 % later: a crossing at 5 % push-out is halfway to the limit
        let rule = Rule::Capture { clock: 1.0, deadline: 1.55, rise: true, ready: 0.0 };
        let at = |crossing: f64| [(0.0, 0.0), (crossing - 0.01, 0.0), (crossing + 0.01, 1.8)];
        assert!(close(margin_of(rule.clone(), &at(1.525), Some(0.5)), 0.5));
        assert!(close(margin_of(rule.clone(), &at(1.549), Some(0.5)), 0.98));
        // as fast as settled is 0, faster is below it
        assert!(close(margin_of(rule.clone(), &at(1.5), Some(0.5)), 0.0));
        assert!(margin_of(rule.clone(), &at(1.45), Some(0.5)).unwrap() < 0.0);
        // the bracket's own passing trial has no settled delay, a failing trial no margin, and
        // a settled delay that leaves no push-out before the deadline is refused
        assert_eq!(margin_of(rule.clone(), &at(1.525), None), None);
        assert_eq!(margin_of(rule.clone(), &[(0.0, 0.0), (1.56, 0.0), (1.58, 1.8)], Some(0.5)), None);
        assert_eq!(margin_of(rule, &at(1.525), Some(0.6)), None);
    }

    #[test]
    fn an_output_that_must_stay_low_measures_its_highest_level_over_the_limit() {
        let rule = Rule::Stay { limit: 0.18, until: 3.0 };
        // the larger of two bumps, in either order
        for wave in [[(0.0, 0.0), (1.0, 0.09), (1.5, 0.0), (2.0, 0.045), (3.0, 0.0)], [(0.0, 0.0), (1.0, 0.045), (1.5, 0.0), (2.0, 0.09), (3.0, 0.0)]] {
            assert!(close(margin_of(rule.clone(), &wave, None), 0.5));
        }
        // just inside the limit, and past it, where the trial fails
        assert!(close(margin_of(rule.clone(), &[(0.0, 0.0), (1.0, 0.1791), (3.0, 0.0)], None), 0.1791 / 0.18));
        assert_eq!(margin_of(rule, &[(0.0, 0.0), (1.0, 0.181), (3.0, 0.0)], None), None);
    }

    #[test]
    fn a_hold_takes_the_largest_of_its_push_out_glitch_and_end_gap() {
        // Q falls through 50 % after the clock; settled 0.5 and the deadline 10 % later
        let rule = Rule::Keep { clock: 1.0, deadline: 1.55, rise: false, ready: 0.5, band: 0.18, until: 3.0 };
        let wave = |crossing: f64, glitch: f64, end: f64| vec![(0.0, 1.8), (0.5, 1.8), (crossing - 0.01, 1.8), (crossing + 0.01, 0.0), (2.0, glitch), (2.2, 0.0), (3.0, end)];
        // push-out 0.5, glitch 0.7, end gap 0.3 of the band; then each of the others largest
        assert!(close(margin_of(rule.clone(), &wave(1.525, 0.126, 0.054), Some(0.5)), 0.7));
        assert!(close(margin_of(rule.clone(), &wave(1.525, 0.036, 0.162), Some(0.5)), 0.9));
        assert!(close(margin_of(rule.clone(), &wave(1.54, 0.036, 0.054), Some(0.5)), 0.8));
        // without its settled delay a hold has no margin, and a glitch past the band fails
        assert_eq!(margin_of(rule.clone(), &wave(1.525, 0.126, 0.054), None), None);
        assert_eq!(margin_of(rule, &wave(1.525, 0.19, 0.054), Some(0.5)), None);
    }

    #[test]
    fn a_clear_pulse_has_no_margin() {
        let rule = Rule::Clear { ready: 1.0, low: 0.18, until: 3.0 };
        assert_eq!(margin_of(rule, &[(0.0, 0.0), (1.0, 1.8), (1.5, 0.1), (3.0, 0.05)], Some(0.5)), None);
    }

    #[test]
    fn a_trial_takes_the_largest_margin_of_its_outputs() {
        for (a, b) in [(0.3, 0.8), (0.8, 0.3)] {
            assert_eq!(largest_margin(&[Some(a), Some(b)]), Some(0.8));
        }
        assert_eq!(largest_margin(&[Some(0.3)]), Some(0.3));
        // an output without one leaves the trial without one
        assert_eq!(largest_margin(&[Some(0.3), None]), None);
        assert_eq!(largest_margin(&[None, Some(0.3)]), None);
        assert_eq!(largest_margin(&[]), None);
    }

    /// A bench of a flop with Q and Q_N, for the data checks that watch both.
    fn two_outputs() -> Bench {
        Bench { flop: Flop { outputs: vec![("QO".into(), false), ("QN".into(), true)], ..bench().flop }, ..bench() }
    }

    #[test]
    fn setup_and_hold_offsets_put_d_against_the_clock_from_the_opposite_q() {
        let bench = two_outputs();
        for kind in [Kind::SetupRise, Kind::SetupFall, Kind::HoldRise, Kind::HoldFall] {
            let (setup, data_rise) = kind.data_check().unwrap();
            for offset in [-0.2e-9, 0.15e-9] {
                let request = Request { kind, related: 0.01e-9, constrained: 0.5e-9, state: State::Any };
                let trial = bench.trial_with(&request, offset, Some(&[0.3e-9, 0.35e-9])).unwrap();
                let clock = edges(pin(&trial, "CK"));
                let data = edges(pin(&trial, "DIN"));
                let clear = edges(pin(&trial, "RB"));
                // the tested edges are the last of each input, D at the offset from CLK
                let (tested_clock, tested_data) = (clock.last().unwrap(), data.last().unwrap());
                assert!(tested_clock.1 && tested_data.1 == data_rise, "{kind:?}: {clock:?} {data:?}");
                assert!((tested_data.0 - tested_clock.0 - offset).abs() < 2e-15, "{kind:?} at {offset:e}");
                assert_eq!(clear.len(), 1);
                assert!(clear[0].1 && clear[0].0 < clock[0].0);
                // D starts at the level before its tested edge; a run that must start from Q high
                // takes 1 with D high first, and the hold of a rising D then lowers D
                let captured = if setup { data_rise } else { !data_rise };
                assert_eq!(pin(&trial, "DIN")[0].1, if captured { if data_rise { 0.0 } else { 1.8 } } else { 1.8 });
                assert_eq!(clock.len(), if captured { 1 } else { 3 }, "{kind:?}");
                assert_eq!(data.len(), if !captured && data_rise { 2 } else { 1 }, "{kind:?}");
                // Q moves to the captured value and Q_N the other way, each to its own deadline
                let (Rule::Capture { clock: at, deadline, rise, ready } | Rule::Keep { clock: at, deadline, rise, ready, .. }) = trial.rule else { panic!("{kind:?} is a capture") };
                assert_eq!(rise, captured);
                assert!((at - tested_clock.0).abs() < 2e-15 && (deadline - at - 1.1 * 0.3e-9).abs() < 1e-15);
                assert!(ready < tested_clock.0.min(tested_data.0) && ready > clear[0].0);
                let [(name, other)] = trial.others.as_slice() else { panic!("{kind:?} watches both outputs") };
                assert_eq!(name, "QN");
                let (Rule::Capture { rise: other_rise, deadline: other_deadline, .. } | Rule::Keep { rise: other_rise, deadline: other_deadline, .. }) = *other else { panic!() };
                assert!(other_rise != rise && (other_deadline - at - 1.1 * 0.35e-9).abs() < 1e-15);
                // a hold keeps its value to the end of the run, a setup only captures
                assert_eq!(matches!(trial.rule, Rule::Keep { band, .. } if (band - 0.18).abs() < 1e-12), !setup, "{kind:?}");
            }
        }
        // recovery watches the true output alone, and a count of delays that is not one an output fails
        let recovery = Request { kind: Kind::Recovery, related: 0.01e-9, constrained: 0.01e-9, state: State::Any };
        assert!(bench.trial(&recovery, 0.0, Some(0.3e-9)).unwrap().others.is_empty());
        let setup = Request { kind: Kind::SetupRise, ..recovery };
        assert!(bench.trial_with(&setup, 0.0, Some(&[0.3e-9])).is_err());
    }

    #[test]
    fn setup_and_hold_take_the_kits_sign() {
        // setup passes early and is the lead of D, hold passes late and is the lag of D
        assert!(Kind::SetupRise.passes_early() && Kind::SetupFall.passes_early());
        assert!(!Kind::HoldRise.passes_early() && !Kind::HoldFall.passes_early());
        assert_eq!(Kind::SetupRise.liberty(), ("setup_rising", "rise_constraint"));
        assert_eq!(Kind::HoldFall.liberty(), ("hold_rising", "fall_constraint"));
        assert_eq!((Kind::SetupFall.index_key(), Kind::HoldRise.index_key(), Kind::Recovery.index_key()), ("setup", "hold", "recovery"));
    }

    #[test]
    fn a_setup_capture_passes_just_inside_10_percent_push_out_and_fails_just_past_it() {
        let bench = bench();
        let request = Request { kind: Kind::SetupRise, related: 0.01e-9, constrained: 0.01e-9, state: State::Any };
        let settled = 0.3e-9;
        let trial = bench.trial(&request, -0.1e-9, Some(settled)).unwrap();
        let Rule::Capture { clock, ready, .. } = trial.rule else { panic!("setup is a capture") };
        for (factor, passes) in [(1.099, true), (1.101, false)] {
            let at = clock + factor * settled;
            let wave = [(ready, 0.0), (at - 1e-12, 0.0), (at + 1e-12, 1.8), (trial.stop, 1.8)];
            let verdict = judged(trial.rule.clone(), &wave).unwrap();
            assert_eq!(matches!(verdict, Verdict::Pass(_)), passes, "{factor}: {verdict:?}");
        }
    }

    /// A hold's run: Q falls from high through 50 % at 1.25, then does what `after` says.
    fn hold_wave(after: &[(f64, f64)]) -> Vec<(f64, f64)> {
        let mut wave = vec![(0.0, 1.8), (0.5, 1.8), (1.0, 1.8), (1.5, 0.0)];
        wave.extend_from_slice(after);
        wave
    }

    #[test]
    fn a_hold_keeps_its_value_within_10_percent_of_the_swing() {
        let rule = Rule::Keep { clock: 1.0, deadline: 1.5, rise: false, ready: 0.5, band: 0.18, until: 3.0 };
        // settled low: passes, with the crossing as its time
        assert_eq!(judged(rule.clone(), &hold_wave(&[(3.0, 0.0)])).unwrap(), Verdict::Pass(Some(1.25)));
        // a glitch back up just inside and just past 10 % of the swing
        assert_eq!(judged(rule.clone(), &hold_wave(&[(2.0, 0.179), (2.2, 0.0), (3.0, 0.0)])).unwrap(), Verdict::Pass(Some(1.25)));
        assert_eq!(judged(rule.clone(), &hold_wave(&[(2.0, 0.181), (2.2, 0.0), (3.0, 0.0)])).unwrap(), Verdict::Fail);
        // a glitch measured from where the output had got to, not from the rail
        assert_eq!(judged(rule.clone(), &[(0.0, 1.8), (0.5, 1.8), (1.0, 1.8), (1.5, 0.6), (1.6, 0.79), (1.7, 0.0), (3.0, 0.0)]).unwrap(), Verdict::Fail);
        // an output that never settles within 10 % of its rail fails
        assert_eq!(judged(rule.clone(), &[(0.0, 1.8), (0.5, 1.8), (1.0, 1.8), (1.5, 0.5), (3.0, 0.5)]).unwrap(), Verdict::Fail);
        assert_eq!(judged(rule.clone(), &[(0.0, 1.8), (0.5, 1.8), (1.0, 1.8), (1.5, 0.6), (2.0, 0.19), (3.0, 0.19)]).unwrap(), Verdict::Fail);
        // late past the push-out fails; from the wrong starting value is a broken bench
        assert_eq!(judged(rule.clone(), &[(0.0, 1.8), (0.5, 1.8), (1.5, 1.8), (1.52, 0.0), (3.0, 0.0)]).unwrap(), Verdict::Fail);
        let error = judged(rule.clone(), &[(0.0, 0.0), (0.5, 0.0), (3.0, 0.0)]).unwrap_err().to_string();
        assert!(error.contains("does not start from the opposite value"), "{error}");
        // a run that ends before the end of the hold is undecided, and an error
        assert!(judged(rule, &hold_wave(&[(2.5, 0.0)])).is_err());
    }

    #[test]
    fn a_setup_from_q_already_at_the_new_value_is_refused_not_measured_as_zero() {
        let bench = bench();
        let request = Request { kind: Kind::SetupRise, related: 0.01e-9, constrained: 0.01e-9, state: State::Any };
        let trial = bench.trial(&request, 0.0, None).unwrap();
        let Rule::Capture { ready, .. } = trial.rule else { panic!("setup is a capture") };
        let error = judged(trial.rule.clone(), &[(0.0, 1.8), (ready, 1.8), (trial.stop, 1.8)]).unwrap_err().to_string();
        assert!(error.contains("does not start from the opposite value"), "{error}");
    }

    #[test]
    fn a_trial_passes_when_every_output_passes_and_fails_when_either_fails() {
        let pass = Verdict::Pass(Some(1.25));
        let other = Verdict::Pass(Some(1.25));
        assert_eq!(combined(&[&pass, &other]), pass);
        for (a, b) in [(&pass, &Verdict::Fail), (&Verdict::Fail, &pass)] {
            assert_eq!(combined(&[a, b]), Verdict::Fail);
        }
        for (a, b) in [(&pass, &Verdict::Pending), (&Verdict::Pending, &pass)] {
            assert_eq!(combined(&[a, b]), Verdict::Pending);
        }
        let broken = Verdict::Broken("the output is at 0 V".into());
        for (a, b) in [(&Verdict::Fail, &broken), (&broken, &Verdict::Fail)] {
            assert_eq!(combined(&[a, b]), broken);
        }
        // Q passes and Q_N fails in the same run: the trial fails as soon as Q_N does
        let q = Judge::new(Rule::Capture { clock: 1.0, deadline: 1.5, rise: true, ready: 0.5 }, 1.8, 50.0);
        let q_n = Judge::new(Rule::Capture { clock: 1.0, deadline: 1.5, rise: false, ready: 0.5 }, 1.8, 50.0);
        let time = vec![0.0, 0.5, 1.0, 1.5, 1.6, 2.0];
        let columns = vec![vec![0.0, 0.0, 0.0, 1.8, 1.8, 1.8], vec![1.8, 1.8, 1.8, 1.8, 1.8, 0.0]];
        assert_eq!(decide(&mut [q.clone(), q_n.clone()], &time, &columns).unwrap(), Verdict::Fail);
        let together = vec![columns[0].clone(), vec![1.8, 1.8, 1.8, 0.0, 0.0, 0.0]];
        assert_eq!(decide(&mut [q.clone(), q_n.clone()], &time, &together).unwrap(), Verdict::Pass(Some(1.25)));
        // a short column or a missing judge is an error, not a verdict
        assert!(decide(&mut [q.clone(), q_n.clone()], &time, &[columns[0].clone(), vec![1.8, 1.8]]).is_err());
        assert!(decide(&mut [q], &time, &columns).is_err());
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
