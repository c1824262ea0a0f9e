use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use liberty_db::{DefaultCtx, Library};
use serde::{Deserialize, Serialize};

use crate::cells::bench::{Flop, same};
use crate::cells::constraint::{Kind, Request, State, Value, merged, parse_key};
use crate::cells::liberty::{CellView, ConstraintOut, Shipped, Table2, merge_index};
use crate::config::{Config, Corner, pdk_root};

/// How far the fitted cards' constraints may lie from the full models'.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bounds {
    /// recovery and removal (s)
    pub offset: f64,
    /// pulse width: a share of the full-model value (%) or a floor (s), whichever is larger
    pub pulse_pct: f64,
    pub pulse_floor: f64,
    /// setup and hold: a share (%) or a floor (s), whichever is larger, and never more than the cap
    pub setup_pct: f64,
    pub setup_floor: f64,
    pub setup_cap: f64,
}

/// How far pin capacitance with the fitted cards may lie from the full models': a share (%) or a
/// floor (F), whichever is larger.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CapacitanceBound {
    pub pct: f64,
    pub floor: f64,
}

impl CapacitanceBound {
    pub fn of(config: &Config) -> CapacitanceBound {
        CapacitanceBound { pct: config.liberty.compare_capacitance_pct, floor: config.liberty.compare_capacitance_ff * 1e-15 }
    }

    pub fn allowed(&self, direct: f64) -> f64 {
        (self.pct / 100.0 * direct.abs()).max(self.floor)
    }
}

/// One input pin's capacitance with both card sets (F).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinComparison {
    pub pin: String,
    pub rise: bool,
    pub fitted: f64,
    pub direct: f64,
    pub allowed: f64,
}

impl PinComparison {
    pub fn error(&self) -> f64 {
        self.fitted - self.direct
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= self.allowed
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {}_capacitance {:.4} fF against {:.4} fF with the full models ({:+.4} fF, bound {:.4} fF)",
            self.pin,
            if self.rise { "rise" } else { "fall" },
            self.fitted * 1e15,
            self.direct * 1e15,
            self.error() * 1e15,
            self.allowed * 1e15
        )
    }
}

/// Pairs each pin's rise and fall capacitance with the full models' value.
pub fn compare_capacitance(fitted: &[(String, f64, f64)], direct: &[(String, f64, f64)], bound: &CapacitanceBound) -> Result<Vec<PinComparison>> {
    let mut out = Vec::new();
    for (pin, rise, fall) in fitted {
        let matches: Vec<_> = direct.iter().filter(|(p, _, _)| p == pin).collect();
        let [(_, full_rise, full_fall)] = matches.as_slice() else { bail!("{} full-model capacitances of pin {pin}, where one is needed", matches.len()) };
        for (is_rise, a, b) in [(true, *rise, *full_rise), (false, *fall, *full_fall)] {
            if !(a.is_finite() && b.is_finite() && a > 0.0 && b > 0.0) {
                bail!("pin {pin} has a capacitance that is not a positive number ({a:e} and {b:e} F)");
            }
            out.push(PinComparison { pin: pin.clone(), rise: is_rise, fitted: a, direct: b, allowed: bound.allowed(b) });
        }
    }
    if let Some((pin, _, _)) = direct.iter().find(|(p, _, _)| !fitted.iter().any(|(f, _, _)| f == p)) {
        bail!("the full models give a capacitance of pin {pin}, which has none with the fitted cards");
    }
    Ok(out)
}

impl Bounds {
    pub fn of(config: &Config) -> Bounds {
        let lib = &config.liberty;
        Bounds {
            offset: lib.compare_ps * 1e-12,
            pulse_pct: lib.compare_pulse_pct,
            pulse_floor: lib.compare_pulse_ps * 1e-12,
            setup_pct: lib.compare_setup_pct,
            setup_floor: lib.compare_setup_ps * 1e-12,
            setup_cap: lib.compare_setup_max_ps * 1e-12,
        }
    }

    /// Interpolation's share of the bound between index points.
    pub fn share_of(config: &Config) -> Bounds {
        let lib = &config.liberty;
        Bounds {
            offset: lib.share_ps * 1e-12,
            pulse_pct: lib.share_pulse_pct,
            pulse_floor: lib.share_pulse_ps * 1e-12,
            setup_pct: lib.share_setup_pct,
            setup_floor: lib.share_setup_ps * 1e-12,
            setup_cap: lib.share_setup_max_ps * 1e-12,
        }
    }

    pub fn allowed(&self, kind: Kind, direct: f64) -> f64 {
        if kind.is_pulse() {
            (self.pulse_pct / 100.0 * direct.abs()).max(self.pulse_floor)
        } else if kind.data_check().is_some() {
            (self.setup_pct / 100.0 * direct.abs()).max(self.setup_floor).min(self.setup_cap)
        } else {
            self.offset
        }
    }
}

/// One constraint point with both card sets.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Comparison {
    pub request: Request,
    pub fitted: f64,
    pub direct: f64,
    pub allowed: f64,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        self.fitted - self.direct
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= self.allowed
    }
}

// THE FULL-MODEL RECORD

/// The full-model runs of one cell at one corner, which `ifcard liberty` writes beside the
/// fragment as a short report and which is committed with it.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub cell: String,
    pub corner: String,
    /// the lines of the searches' deck that loaded files, the kit's root written as $PDK_ROOT and
    /// a path under the working folder relative to it
    pub loaded: Vec<String>,
    pub values: Vec<Value>,
    /// (input pin, rise, fall) in F
    pub capacitance: Vec<(String, f64, f64)>,
}

const RECORD_TITLE: &str = "# Generated by ifcard liberty; do not edit. Recovery, removal, pulse widths in each state and pin capacitance of one cell at one corner with the kit's full models, which ifcard compare holds the fragment beside it to.";
const RECORD_COLUMNS: &str = "# search               related_ns  constrained_ns    value_ps     pass_ps     fail_ps    swing_ps  pushout  settled_ps  trials";
const CAPACITANCE_COLUMNS: &str = "# capacitance  pin        rise_fF      fall_fF";

/// A field of a record that must read as a finite number.
fn finite(word: &str) -> Result<f64> {
    let x: f64 = word.parse().with_context(|| format!("'{word}' is not a number"))?;
    if !x.is_finite() {
        bail!("'{word}' is not a finite number");
    }
    Ok(x)
}

/// Where the record of a cell at a corner sits: beside its fragment.
pub fn record_path(folder: &Path, corner: &str, cell: &str) -> PathBuf {
    folder.join(corner).join(format!("{cell}.full_models.txt"))
}

/// A deck line in a form that does not depend on the machine: the kit's root as $PDK_ROOT, and an
/// absolute path under the working folder relative to it.
pub fn portable(line: &str, pdk_root: &Path, here: &Path) -> String {
    line.split(' ')
        .map(|word| {
            let path = Path::new(word);
            if !path.is_absolute() {
                word.to_string()
            } else if let Ok(rest) = path.strip_prefix(pdk_root) {
                format!("$PDK_ROOT/{}", rest.display())
            } else if let Ok(rest) = path.strip_prefix(here) {
                rest.display().to_string()
            } else {
                word.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join(" ")
}

/// The deck line that loads the kit's full models at a corner, as ngspice is given it.
pub fn kit_models(config: &Config, corner: &Corner) -> Result<String> {
    let lib = crate::cards::kit::lib_path(&pdk_root()?, &config.kit)?;
    Ok(format!(".lib {} {}", lib.display(), corner.process))
}

/// The extracted netlist of a cell, as the configuration names it.
pub fn netlist_path(config: &Config, cell: &str) -> PathBuf {
    PathBuf::from(config.liberty.netlist.replace("{cell}", cell))
}

impl Record {
    /// The record of one cell at one corner from its searches, which must all have loaded the
    /// same files.
    pub fn of(cell: &str, corner: &str, values: Vec<Value>, capacitance: Vec<(String, f64, f64)>, pdk_root: &Path, here: &Path) -> Result<Record> {
        let Some(first) = values.first() else { bail!("no full-model value of {cell} at {corner}") };
        if let Some(other) = values.iter().find(|v| v.loaded != first.loaded) {
            bail!("the full-model searches of {cell} at {corner} loaded different files: {} and {}", first.loaded.join("; "), other.loaded.join("; "));
        }
        let loaded = first.loaded.iter().map(|line| portable(line, pdk_root, here)).collect();
        Ok(Record { cell: cell.to_string(), corner: corner.to_string(), loaded, values, capacitance })
    }

    pub fn render(&self) -> String {
        let ps = |s: f64| format!("{:.3}", s * 1e12);
        let mut text = format!("{RECORD_TITLE}\ncell {}\ncorner {}\n", self.cell, self.corner);
        for line in &self.loaded {
            text.push_str(&format!("loaded {line}\n"));
        }
        if !self.capacitance.is_empty() {
            text.push_str(CAPACITANCE_COLUMNS);
            text.push('\n');
        }
        for (pin, rise, fall) in &self.capacitance {
            text.push_str(&format!("capacitance    {pin:<8} {:>10.6} {:>12.6}\n", rise * 1e15, fall * 1e15));
        }
        text.push_str(RECORD_COLUMNS);
        text.push('\n');
        for v in &self.values {
            text.push_str(&format!(
                "{:<22} {:>13.10} {:>15.10} {:>11} {:>11} {:>11} {:>11} {:>8} {:>11} {:>7}\n",
                v.request.key(),
                v.request.related * 1e9,
                v.request.constrained * 1e9,
                ps(v.value),
                ps(v.pass),
                ps(v.fail),
                ps(v.swing),
                if v.pushout { "yes" } else { "no" },
                v.reference.map(ps).unwrap_or_else(|| "-".into()),
                v.trials
            ));
        }
        text
    }

    /// Reads a record back; a line that is not one of its own, a value that is not a number and a
    /// record short of its cell, corner, loaded files or values fail.
    pub fn parse(text: &str) -> Result<Record> {
        let (mut cell, mut corner, mut loaded, mut values, mut capacitance) = (None, None, Vec::new(), Vec::new(), Vec::new());
        for (number, line) in text.lines().enumerate() {
            let at = || format!("line {}", number + 1);
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let (key, rest) = line.split_once(' ').unwrap_or((line, ""));
            match key {
                "cell" if cell.is_none() && !rest.trim().is_empty() => cell = Some(rest.trim().to_string()),
                "corner" if corner.is_none() && !rest.trim().is_empty() => corner = Some(rest.trim().to_string()),
                "loaded" if !rest.trim().is_empty() && values.is_empty() => loaded.push(rest.trim().to_string()),
                "capacitance" => {
                    let words: Vec<&str> = rest.split_whitespace().collect();
                    let [pin, rise, fall] = words.as_slice() else { bail!("{}: a capacitance line has a pin and two values, not '{rest}'", at()) };
                    let farads = |word: &str| -> Result<f64> {
                        let x: f64 = word.parse().with_context(|| format!("{}: '{word}' is not a number", at()))?;
                        if !(x.is_finite() && x > 0.0) {
                            bail!("{}: '{word}' is not a positive capacitance", at());
                        }
                        Ok(x * 1e-15)
                    };
                    if capacitance.iter().any(|(p, _, _)| p == pin) {
                        bail!("{}: pin {pin} has a second capacitance line", at());
                    }
                    capacitance.push((pin.to_string(), farads(rise)?, farads(fall)?));
                }
                _ => {
                    let (kind, state) = parse_key(key).with_context(|| format!("{}: '{line}' is not a line of a full-model record", at()))?;
                    let words: Vec<&str> = line.split_whitespace().collect();
                    if words.len() != 10 {
                        bail!("{}: {} fields where a value has 10", at(), words.len());
                    }
                    let number = |k: usize| finite(words[k]).with_context(at);
                    let pushout = match words[7] {
                        "yes" => true,
                        "no" => false,
                        other => bail!("{}: pushout is yes or no, not '{other}'", at()),
                    };
                    let reference = if words[8] == "-" { None } else { Some(number(8)? * 1e-12) };
                    let trials = words[9].parse().with_context(|| format!("{}: '{}' is not a count of trials", at(), words[9]))?;
                    values.push(Value {
                        request: Request { kind, related: number(1)? * 1e-9, constrained: number(2)? * 1e-9, state },
                        value: number(3)? * 1e-12,
                        pass: number(4)? * 1e-12,
                        fail: number(5)? * 1e-12,
                        swing: number(6)? * 1e-12,
                        pushout,
                        reference,
                        trials,
                        halted: 0,
                        seconds: 0.0,
                        loaded: Vec::new(),
                        tried: Vec::new(),
                    });
                }
            }
        }
        let cell = cell.ok_or_else(|| anyhow!("the record names no cell"))?;
        let corner = corner.ok_or_else(|| anyhow!("the record names no corner"))?;
        if loaded.is_empty() {
            bail!("the record names no file that its runs loaded");
        }
        if values.is_empty() {
            bail!("the record holds no value");
        }
        if capacitance.is_empty() {
            bail!("the record holds no pin capacitance");
        }
        Ok(Record { cell, corner, loaded, values, capacitance })
    }

    /// The record must be of this cell and corner, and its runs must have loaded the kit's full
    /// models at the corner's process and the cell's extracted netlist, and no other file.
    pub fn check(&self, cell: &str, corner: &str, expected: &[String]) -> Result<()> {
        if self.cell != cell || self.corner != corner {
            bail!("it is the record of {} at {}", self.cell, self.corner);
        }
        let mut loaded = self.loaded.clone();
        let mut wanted = expected.to_vec();
        loaded.sort();
        wanted.sort();
        if loaded != wanted {
            bail!("its runs loaded {}, where the kit's full models and the cell's netlist are {}", self.loaded.join("; "), expected.join("; "));
        }
        Ok(())
    }
}

// BETWEEN THE INDEX POINTS

/// The searches of one cell at one corner halfway between its index points, with the fitted cards
/// and with the full models. `ifcard liberty` writes it beside the fragment; the CI sample does not
/// rerun it.
#[derive(Clone, Debug, PartialEq)]
pub struct BetweenRecord {
    pub cell: String,
    pub corner: String,
    pub fitted_loaded: Vec<String>,
    pub full_loaded: Vec<String>,
    pub fitted: Vec<Value>,
    pub full: Vec<Value>,
}

const BETWEEN_TITLE: &str = "# Generated by ifcard liberty; do not edit. Recovery, removal and pulse widths in each state of one cell at one corner halfway between the index points, with the fitted cards and with the kit's full models, which ifcard compare holds the tables of the fragment beside it to.";
const BETWEEN_COLUMNS: &str = "# search               related_ns  constrained_ns   fitted_ps     full_ps";

pub fn between_path(folder: &Path, corner: &str, cell: &str) -> PathBuf {
    folder.join(corner).join(format!("{cell}.between.txt"))
}

/// A value that a between record gives back: only the point and the value.
fn bare(request: Request, value: f64) -> Value {
    Value { request, value, pass: value, fail: value, swing: 0.0, pushout: false, reference: None, trials: 0, halted: 0, seconds: 0.0, loaded: Vec::new(), tried: Vec::new() }
}

impl BetweenRecord {
    pub fn of(cell: &str, corner: &str, fitted: Vec<Value>, full: Vec<Value>, pdk_root: &Path, here: &Path) -> Result<BetweenRecord> {
        let loaded_of = |values: &[Value], what: &str| -> Result<Vec<String>> {
            let Some(first) = values.first() else { bail!("no {what} value of {cell} at {corner} between the index points") };
            if values.iter().any(|v| v.loaded != first.loaded) {
                bail!("the {what} searches of {cell} at {corner} between the index points loaded different files");
            }
            Ok(first.loaded.iter().map(|line| portable(line, pdk_root, here)).collect())
        };
        if fitted.len() != full.len() || fitted.iter().zip(&full).any(|(a, b)| !same_request(&a.request, &b.request)) {
            bail!("the searches of {cell} at {corner} between the index points differ between the card sets");
        }
        Ok(BetweenRecord { cell: cell.into(), corner: corner.into(), fitted_loaded: loaded_of(&fitted, "fitted-card")?, full_loaded: loaded_of(&full, "full-model")?, fitted, full })
    }

    pub fn render(&self) -> String {
        let mut text = format!("{BETWEEN_TITLE}\ncell {}\ncorner {}\n", self.cell, self.corner);
        for line in &self.fitted_loaded {
            text.push_str(&format!("fitted {line}\n"));
        }
        for line in &self.full_loaded {
            text.push_str(&format!("full {line}\n"));
        }
        text.push_str(BETWEEN_COLUMNS);
        text.push('\n');
        for (a, b) in self.fitted.iter().zip(&self.full) {
            text.push_str(&format!("{:<22} {:>13.10} {:>15.10} {:>11.3} {:>11.3}\n", a.request.key(), a.request.related * 1e9, a.request.constrained * 1e9, a.value * 1e12, b.value * 1e12));
        }
        text
    }

    pub fn parse(text: &str) -> Result<BetweenRecord> {
        let (mut cell, mut corner, mut fitted_loaded, mut full_loaded, mut fitted, mut full) = (None, None, Vec::new(), Vec::new(), Vec::new(), Vec::new());
        for (number, line) in text.lines().enumerate() {
            let at = || format!("line {}", number + 1);
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let (key, rest) = line.split_once(' ').unwrap_or((line, ""));
            let rest = rest.trim();
            match key {
                "cell" if cell.is_none() && !rest.is_empty() => cell = Some(rest.to_string()),
                "corner" if corner.is_none() && !rest.is_empty() => corner = Some(rest.to_string()),
                "fitted" if !rest.is_empty() && fitted.is_empty() => fitted_loaded.push(rest.to_string()),
                "full" if !rest.is_empty() && fitted.is_empty() => full_loaded.push(rest.to_string()),
                _ => {
                    let (kind, state) = parse_key(key).with_context(|| format!("{}: '{line}' is not a line of a between record", at()))?;
                    let words: Vec<&str> = line.split_whitespace().collect();
                    if words.len() != 5 {
                        bail!("{}: {} fields where a point has 5", at(), words.len());
                    }
                    let number = |k: usize| finite(words[k]).with_context(at);
                    let request = Request { kind, related: number(1)? * 1e-9, constrained: number(2)? * 1e-9, state };
                    fitted.push(bare(request, number(3)? * 1e-12));
                    full.push(bare(request, number(4)? * 1e-12));
                }
            }
        }
        let cell = cell.ok_or_else(|| anyhow!("the between record names no cell"))?;
        let corner = corner.ok_or_else(|| anyhow!("the between record names no corner"))?;
        if fitted_loaded.is_empty() || full_loaded.is_empty() {
            bail!("the between record does not name the files that both card sets loaded");
        }
        if fitted.is_empty() {
            bail!("the between record holds no point");
        }
        Ok(BetweenRecord { cell, corner, fitted_loaded, full_loaded, fitted, full })
    }

    /// Of this cell and corner, the full models and the netlist on one side and the corner's
    /// committed cards and the netlist on the other.
    pub fn check(&self, cell: &str, corner: &str, full: &[String], fitted: &[String]) -> Result<()> {
        if self.cell != cell || self.corner != corner {
            bail!("it is the between record of {} at {}", self.cell, self.corner);
        }
        for (what, loaded, expected) in [("fitted-card", &self.fitted_loaded, fitted), ("full-model", &self.full_loaded, full)] {
            let (mut a, mut b) = (loaded.clone(), expected.to_vec());
            a.sort();
            b.sort();
            if a != b {
                bail!("its {what} runs loaded {}, where {} belong", loaded.join("; "), expected.join("; "));
            }
        }
        Ok(())
    }
}

pub fn read_between(path: &Path) -> Result<BetweenRecord> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the between record {}", path.display()))?;
    BetweenRecord::parse(&text).with_context(|| format!("{} is not a between record", path.display()))
}

/// What the fitted-card runs of a between record must name as loaded: the corner's committed cards
/// and the cell's netlist.
pub fn expected_card_loaded(config: &Config, corner: &Corner, cell: &str) -> Result<Vec<String>> {
    let (root, here) = (std::path::absolute(pdk_root()?)?, std::env::current_dir()?);
    let mut out = Vec::new();
    for device in &config.devices {
        let path = std::path::absolute(config.cards.join(&corner.name).join(format!("{}.spice", device.flavour)))?;
        out.push(portable(&format!(".include {}", path.display()), &root, &here));
    }
    let netlist = std::path::absolute(netlist_path(config, cell))?;
    out.push(portable(&format!(".include {}", netlist.display()), &root, &here));
    Ok(out)
}

/// One point halfway between index points: the written table interpolated there, the full models'
/// value (held to the bound) and the fitted cards' own value (held to interpolation's share).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct BetweenPoint {
    pub request: Request,
    pub table: f64,
    pub fitted: f64,
    pub direct: f64,
    pub allowed: f64,
    pub share: f64,
}

impl BetweenPoint {
    pub fn misses(&self) -> bool {
        (self.table - self.direct).abs() > self.allowed
    }

    pub fn over_share(&self) -> bool {
        (self.table - self.fitted).abs() > self.share
    }

    pub fn describe(&self, flop: &Flop) -> String {
        let r = &self.request;
        let (constrained, related, _) = pins(r.kind, flop);
        let at = if r.kind.is_pulse() { format!("{related} {:.4} ns", r.related * 1e9) } else { format!("{related} {:.4} ns, {constrained} {:.4} ns", r.related * 1e9, r.constrained * 1e9) };
        format!(
            "{} between the index points ({at}): table {:.2} ps, full models {:.2} ps ({:+.2} ps, bound {:.2} ps), fitted cards {:.2} ps ({:+.2} ps, share {:.2} ps)",
            r.kind.name(),
            self.table * 1e12,
            self.direct * 1e12,
            (self.table - self.direct) * 1e12,
            self.allowed * 1e12,
            self.fitted * 1e12,
            (self.table - self.fitted) * 1e12,
            self.share * 1e12
        )
    }
}

/// The written table of one kind, for interpolation. A pulse width's table is one column wide, so
/// it is given a second, equal column.
pub fn table_of(kind: Kind, written: &[(Request, f64)]) -> Result<Table2> {
    let points: Vec<&(Request, f64)> = written.iter().filter(|(r, _)| r.kind == kind).collect();
    let mut related: Vec<f64> = Vec::new();
    let mut constrained: Vec<f64> = Vec::new();
    for (r, _) in &points {
        if !related.iter().any(|a| same(*a, r.related)) {
            related.push(r.related);
        }
        if !kind.is_pulse() && !constrained.iter().any(|b| same(*b, r.constrained)) {
            constrained.push(r.constrained);
        }
    }
    related.sort_by(f64::total_cmp);
    constrained.sort_by(f64::total_cmp);
    let columns = if kind.is_pulse() { 1 } else { constrained.len() };
    if points.len() != related.len() * columns {
        bail!("the {} table holds {} values over its {} by {columns} index", kind.name(), points.len(), related.len());
    }
    let mut values = vec![vec![f64::NAN; columns]; related.len()];
    for (r, v) in &points {
        let i = related.iter().position(|a| same(*a, r.related)).unwrap();
        let j = if kind.is_pulse() { 0 } else { constrained.iter().position(|b| same(*b, r.constrained)).unwrap() };
        values[i][j] = *v;
    }
    if kind.is_pulse() {
        Table2::new(related, vec![0.0, 1.0], values.into_iter().map(|row| vec![row[0], row[0]]).collect())
    } else {
        Table2::new(related, constrained, values)
    }
}

/// A between record holds every search that the configured indices ask for between their points,
/// once, and no other, so that a record of another index cannot stand in.
pub fn covers(record: &BetweenRecord, wanted: &[Request]) -> Result<()> {
    let held = |r: &Request| record.fitted.iter().filter(|v| same_request(&v.request, r)).count();
    let missing: Vec<String> = wanted.iter().filter(|r| held(r) != 1).map(|r| format!("{} at {:.4} ns, {:.4} ns", r.key(), r.related * 1e9, r.constrained * 1e9)).collect();
    if !missing.is_empty() {
        bail!("the between record does not hold {} searches of the index once: {}", missing.len(), missing.join("; "));
    }
    if record.fitted.len() != wanted.len() {
        bail!("the between record holds {} searches where the index has {}", record.fitted.len(), wanted.len());
    }
    Ok(())
}

/// Every point of a between record against the written tables.
pub fn judge_between(written: &[(Request, f64)], record: &BetweenRecord, bounds: &Bounds, shares: &Bounds) -> Result<Vec<BetweenPoint>> {
    let fitted = merged(&record.fitted)?;
    let full = merged(&record.full)?;
    let mut out = Vec::new();
    for kind in Kind::ALL {
        let own: Vec<_> = fitted.iter().filter(|(r, _, _)| r.kind == kind).collect();
        if own.is_empty() {
            continue;
        }
        let table = table_of(kind, written)?;
        for (request, value, _) in own {
            let direct = full.iter().find(|(r, _, _)| r.same_point(request)).map(|f| f.1).ok_or_else(|| anyhow!("{} at {:e} s has no full-model value between the index points", kind.name(), request.related))?;
            let at = table.at(request.related, if kind.is_pulse() { 0.0 } else { request.constrained }).with_context(|| format!("{} between the index points", kind.name()))?;
            if table.x.iter().any(|x| same(*x, request.related)) && (kind.is_pulse() || table.y.iter().any(|y| same(*y, request.constrained))) {
                bail!("{} at related {:e} s, constrained {:e} s lies on the written index, not between its points", kind.name(), request.related, request.constrained);
            }
            out.push(BetweenPoint { request: *request, table: at, fitted: *value, direct, allowed: bounds.allowed(kind, direct), share: shares.allowed(kind, *value) });
        }
    }
    Ok(out)
}

/// What a full-model record of a cell at a corner must name as loaded, in portable form.
pub fn expected_loaded(config: &Config, corner: &Corner, cell: &str) -> Result<Vec<String>> {
    let (root, here) = (std::path::absolute(pdk_root()?)?, std::env::current_dir()?);
    let netlist = std::path::absolute(netlist_path(config, cell))?;
    Ok(vec![portable(&kit_models(config, corner)?, &root, &here), portable(&format!(".include {}", netlist.display()), &root, &here)])
}

pub fn read_record(path: &Path) -> Result<Record> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the full-model record {}", path.display()))?;
    Record::parse(&text).with_context(|| format!("{} is not a full-model record", path.display()))
}

fn same_request(a: &Request, b: &Request) -> bool {
    a.same_point(b) && a.state == b.state
}

/// Pairs every fitted value with the full-model value at the same point, the largest over its
/// states for a pulse width.
pub fn compare(fitted: &[(Request, f64)], direct: &[Value], bounds: &Bounds) -> Result<Vec<Comparison>> {
    let direct = merged(direct)?;
    let mut out = Vec::new();
    for (request, value) in fitted {
        let matches: Vec<_> = direct.iter().filter(|(d, _, _)| same_request(d, request)).collect();
        let [full] = matches.as_slice() else {
            bail!(
                "{} full-model values for {} at related {:.4} ns, constrained {:.4} ns, where one is needed",
                matches.len(),
                request.kind.name(),
                request.related * 1e9,
                request.constrained * 1e9
            );
        };
        out.push(Comparison { request: *request, fitted: *value, direct: full.1, allowed: bounds.allowed(request.kind, full.1) });
    }
    Ok(out)
}

/// Each kind with a point that misses, with its largest error over the bound.
pub fn misses(comparisons: &[Comparison]) -> BTreeMap<Kind, Comparison> {
    let mut worst: BTreeMap<Kind, Comparison> = BTreeMap::new();
    for comparison in comparisons.iter().filter(|c| !c.passes()) {
        let share = |c: &Comparison| c.error().abs() / c.allowed;
        if worst.get(&comparison.request.kind).is_none_or(|w| share(comparison) > share(w)) {
            worst.insert(comparison.request.kind, comparison.clone());
        }
    }
    worst
}

pub fn line(corner: &str, comparison: &Comparison) -> String {
    let r = &comparison.request;
    format!(
        "{:<14} {:<17} {:>8.4} {:>8.4} {:>10.2} {:>10.2} {:>+8.2} {:>7.2} {}",
        corner,
        r.kind.name(),
        r.related * 1e9,
        r.constrained * 1e9,
        comparison.fitted * 1e12,
        comparison.direct * 1e12,
        comparison.error() * 1e12,
        comparison.allowed * 1e12,
        if comparison.passes() { "ok" } else { "MISS" }
    )
}

/// The worst miss of one kind, as a pending row gives it.
pub fn miss_text(comparison: &Comparison, flop: &Flop) -> String {
    let r = &comparison.request;
    let (constrained, related, _) = pins(r.kind, flop);
    let at = if r.kind.is_pulse() { format!("{related} {:.4} ns", r.related * 1e9) } else { format!("{related} {:.4} ns, {constrained} {:.4} ns", r.related * 1e9, r.constrained * 1e9) };
    format!("{} {:+.2} ps against the full models ({at}), bound {:.2} ps", r.kind.name(), comparison.error() * 1e12, comparison.allowed * 1e12)
}

pub const HEADING: &str = "corner         constraint         related  constr.  fitted ps  direct ps  diff ps  bound";

// THE CELL'S CONSTRAINT GROUPS

/// Where each kind sits in Liberty: (constrained pin, related pin, related output).
pub fn pins(kind: Kind, flop: &Flop) -> (String, String, Option<String>) {
    let watched = flop.outputs.iter().find(|(_, inverted)| !inverted).map(|(p, _)| p.clone());
    match kind {
        Kind::Recovery | Kind::Removal => (flop.clear.clone(), flop.clock.clone(), None),
        Kind::ClockHigh | Kind::ClockLow => (flop.clock.clone(), flop.clock.clone(), None),
        Kind::ClearLow => (flop.clear.clone(), flop.clear.clone(), watched),
        Kind::SetupRise | Kind::SetupFall | Kind::HoldRise | Kind::HoldFall => (flop.data.clone(), flop.clock.clone(), None),
    }
}

/// The index of one constraint kind in the library's time unit: the shipped one with the
/// configured points added. `constrained` is empty for a pulse width.
#[derive(Clone, Debug, PartialEq)]
pub struct Index {
    pub kind: Kind,
    pub related: Vec<f64>,
    pub constrained: Vec<f64>,
}

/// The constraint groups that a run characterises and writes, by index key, and the points added
/// to each shipped index (ns): the related transitions, then the constrained ones.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Points {
    pub written: Vec<String>,
    pub added: BTreeMap<String, Vec<Vec<f64>>>,
}

impl Points {
    pub fn of(config: &Config) -> Points {
        Points { written: config.liberty.constraints.clone(), added: config.liberty.constraint_points.clone() }
    }

    /// Every constraint group, on its shipped index.
    pub fn every() -> Points {
        let mut written: Vec<String> = Kind::ALL.iter().map(|k| k.index_key().to_string()).collect();
        written.dedup();
        Points { written, added: BTreeMap::new() }
    }

    pub fn insert(&mut self, key: &str, lists: Vec<Vec<f64>>) {
        self.added.insert(key.to_string(), lists);
    }

    pub fn writes(&self, kind: Kind) -> bool {
        self.written.iter().any(|w| w == kind.index_key())
    }
}

/// The index of every constraint of a cell that the run writes.
pub fn indices(view: &CellView, flop: &Flop, points: &Points) -> Result<Vec<Index>> {
    let mut out = Vec::new();
    for kind in Kind::ALL.into_iter().filter(|k| points.writes(*k)) {
        let (pin, related, _) = pins(kind, flop);
        let (timing_type, table) = kind.liberty();
        let group = view.constraint(&pin, timing_type, &related)?;
        let present = if table == "rise_constraint" { group.rise } else { group.fall };
        if !present {
            bail!("{}: the shipped {timing_type} of {pin} has no {table}, so the {} index is unknown", view.name, kind.name());
        }
        if !kind.is_pulse() && group.constrained_slews.is_empty() {
            bail!("{}: the shipped {timing_type} of {pin} has no constrained index", view.name);
        }
        let added = points.added.get(kind.index_key()).cloned().unwrap_or_default();
        let axis = |k: usize| added.get(k).cloned().unwrap_or_default();
        let related = merge_index(&group.related_slews, &axis(0), &format!("{} related transition", kind.name())).with_context(|| view.name.clone())?;
        let constrained = if kind.is_pulse() { Vec::new() } else { merge_index(&group.constrained_slews, &axis(1), &format!("{} constrained transition", kind.name())).with_context(|| view.name.clone())? };
        out.push(Index { kind, related, constrained });
    }
    Ok(out)
}

fn requests_on(index: &Index, related: &[f64], constrained: &[f64], time_scale: f64, out: &mut Vec<Request>) {
    for &a in related {
        let columns: Vec<f64> = if index.kind.is_pulse() { vec![a] } else { constrained.to_vec() };
        for b in columns {
            for &state in index.kind.states() {
                out.push(Request { kind: index.kind, related: a * time_scale, constrained: b * time_scale, state });
            }
        }
    }
}

/// Every search of a cell's constraints at its index points (in s), each state of a pulse width.
pub fn requests(view: &CellView, flop: &Flop, time_scale: f64, points: &Points) -> Result<Vec<Request>> {
    let mut out = Vec::new();
    for index in indices(view, flop, points)? {
        requests_on(&index, &index.related, &index.constrained, time_scale, &mut out);
    }
    Ok(out)
}

/// Each index value and the midpoint after it, marked true where it is on the index.
pub fn fine(axis: &[f64]) -> Vec<(f64, bool)> {
    let mut out = Vec::new();
    for (k, value) in axis.iter().enumerate() {
        out.push((*value, true));
        if let Some(next) = axis.get(k + 1) {
            out.push((0.5 * (value + next), false));
        }
    }
    out
}

/// Every search halfway between neighbouring index points, in either axis or both.
pub fn between_requests(view: &CellView, flop: &Flop, time_scale: f64, points: &Points) -> Result<Vec<Request>> {
    let mut out = Vec::new();
    for index in indices(view, flop, points)? {
        let columns = if index.kind.is_pulse() { vec![(f64::NAN, true)] } else { fine(&index.constrained) };
        for (a, a_on) in fine(&index.related) {
            for &(b, b_on) in &columns {
                if !(a_on && b_on) {
                    let constrained: Vec<f64> = if index.kind.is_pulse() { Vec::new() } else { vec![b] };
                    requests_on(&index, &[a], &constrained, time_scale, &mut out);
                }
            }
        }
    }
    Ok(out)
}

/// The Liberty groups of the values, in the library's time unit.
pub fn groups(view: &CellView, flop: &Flop, values: &[(Request, f64)], time_scale: f64, points: &Points) -> Result<Vec<ConstraintOut>> {
    let mut out: Vec<ConstraintOut> = Vec::new();
    for index in indices(view, flop, points)? {
        let kind = index.kind;
        let (pin, related, related_output) = pins(kind, flop);
        let (timing_type, table) = kind.liberty();
        let columns: Vec<f64> = if kind.is_pulse() { vec![f64::NAN] } else { index.constrained.clone() };
        let mut rows = Vec::new();
        for &a in &index.related {
            let mut row = Vec::new();
            for &b in &columns {
                let request = Request { kind, related: a * time_scale, constrained: if kind.is_pulse() { a * time_scale } else { b * time_scale }, state: State::Any };
                let found = values
                    .iter()
                    .find(|(r, _)| same_request(r, &request))
                    .ok_or_else(|| anyhow!("no {} value at related {a}, constrained {b}", kind.name()))?;
                row.push(found.1 / time_scale);
            }
            rows.push(row);
        }
        match out.iter_mut().find(|g| g.pin == pin && g.related == related && g.timing_type == timing_type) {
            Some(existing) if existing.related_slews == index.related && existing.constrained_slews == index.constrained => existing.tables.push((table, rows)),
            Some(_) => bail!("{}: the {timing_type} group of {pin} gets two indices; its rise and fall tables must share one", view.name),
            None => out.push(ConstraintOut { pin, related, timing_type: timing_type.into(), related_output, related_slews: index.related.clone(), constrained_slews: index.constrained.clone(), tables: vec![(table, rows)] }),
        }
    }
    Ok(out)
}

/// The constraint values that a written fragment holds, by kind, in s.
pub fn written(text: &str, cell: &str, flop: &Flop, time_scale: f64) -> Result<Vec<(Request, f64)>> {
    let library = Library::<DefaultCtx>::parse_lib(text, None).map_err(|e| anyhow!("the fragment does not parse: {e}"))?;
    let found = library.cell.iter().find(|c| c.name.as_str() == cell).ok_or_else(|| anyhow!("the fragment has no cell {cell}"))?;
    let mut out = Vec::new();
    for pin in found.pin.iter() {
        let name = pin.name.to_string();
        for timing in pin.timing.iter() {
            let timing_type = timing.timing_type.map(|t| t.to_string()).unwrap_or_default();
            if !crate::cells::liberty::CONSTRAINTS.contains(&timing_type.as_str()) {
                continue;
            }
            let related = timing.related_pin.to_string();
            for (table_name, table) in [("rise_constraint", &timing.rise_constraint), ("fall_constraint", &timing.fall_constraint)] {
                let Some(table) = table else { continue };
                let kind = Kind::ALL
                    .into_iter()
                    .find(|k| {
                        let (p, r, _) = pins(*k, flop);
                        k.liberty() == (timing_type.as_str(), table_name) && p == name && r == related.trim()
                    })
                    .ok_or_else(|| anyhow!("{cell}: {table_name} of {timing_type} on {name} related to {related} is not a constraint that ifcard measures"))?;
                let columns = if kind.is_pulse() { 1 } else { table.index_2.len() };
                if columns == 0 || table.values.len() != table.index_1.len() * columns || (kind.is_pulse() && !table.index_2.is_empty()) {
                    bail!("{cell}: the {} table holds {} values over its {} by {columns} index", kind.name(), table.values.len(), table.index_1.len());
                }
                for (i, a) in table.index_1.iter().enumerate() {
                    for j in 0..columns {
                        let b = if kind.is_pulse() { *a } else { table.index_2[j] };
                        out.push((Request { kind, related: a * time_scale, constrained: b * time_scale, state: State::Any }, table.values[i * columns + j] * time_scale));
                    }
                }
            }
        }
    }
    Ok(out)
}

// THE COMMAND

pub struct Options {
    pub corners: Vec<String>,
    /// the folder of the fragments and of the full-model records beside them
    pub lib: PathBuf,
    /// the folder of the between records, which only the whole run writes
    pub between: PathBuf,
    pub pending: PathBuf,
    /// only the configuration's fixed sample
    pub sample: bool,
}

/// The own pending row that stands while interpolation takes more than its share between the
/// constraint index points.
pub const SHARE_ROW: &str = "ifcard:constraints_between_points";

/// signoff's prefix of a Liberty part that is left out, by the name of its configuration
const PRESENCE: &str = "sky130_hd:liberty:";

/// The pending row of a cell whose fragment is not written at a corner, as signoff reads it.
pub fn absent_row(cell: &str, corner: &str) -> String {
    format!("{PRESENCE}{cell}/{corner}/present")
}

/// The keys of a pending list. A presence row of signoff's Liberty must name a cell and a corner,
/// or a corner, and give the error that keeps the part out.
pub fn pending_rows(text: &str) -> Result<Vec<String>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        if let Some(rest) = key.strip_prefix(PRESENCE) {
            let parts: Vec<&str> = rest.split('/').collect();
            let (last, names) = parts.split_last().unwrap();
            if *last != "present" || !(1..=2).contains(&names.len()) || names.iter().any(|n| n.is_empty()) {
                bail!("line {}: {key} is not a row of the form {PRESENCE}CELL/CORNER/present", number + 1);
            }
            if reason.trim().is_empty() {
                bail!("line {}: {key} gives no measured error", number + 1);
            }
        }
        rows.push(key.to_string());
    }
    Ok(rows)
}

/// A cell's fragment at a corner is either written or absent with its row on the pending list.
pub fn presence(cell: &str, corner: &str, written: bool, rows: &[String], pending: &Path) -> Option<String> {
    let row = absent_row(cell, corner);
    let listed = rows.iter().any(|listed| stands_for(listed, &row));
    match (written, listed) {
        (false, false) => Some(format!("{cell} has no fragment at {corner} and {row} is not on {}", pending.display())),
        (true, true) => Some(format!("{row} stands on {} while the fragment of {cell} at {corner} is written", pending.display())),
        _ => None,
    }
}

/// Whether a pending key covers a row, with signoff's * standing for a whole cell or corner.
fn stands_for(key: &str, row: &str) -> bool {
    let (Some(key), Some(row)) = (key.strip_prefix(PRESENCE), row.strip_prefix(PRESENCE)) else { return false };
    let (keys, rows): (Vec<&str>, Vec<&str>) = (key.split('/').collect(), row.split('/').collect());
    keys.len() == rows.len() && keys.iter().zip(&rows).all(|(k, r)| k == r || *k == "*")
}

/// A written fragment holds every constraint of the cell, once at each point.
pub fn complete(written: &[(Request, f64)], requests: &[Request]) -> Result<()> {
    let mut gaps = Vec::new();
    for request in requests {
        let count = written.iter().filter(|(r, _)| same_request(r, request)).count();
        if count != 1 {
            gaps.push(format!("{} at related {:.4} ns, constrained {:.4} ns is written {count} times", request.kind.name(), request.related * 1e9, request.constrained * 1e9));
        }
    }
    if !gaps.is_empty() {
        bail!("the fragment does not hold every constraint once: {}", gaps.join("; "));
    }
    Ok(())
}

/// Full-model values that no written constraint was compared with, as a report line.
pub fn unmatched(record: &Record, written: &[(Request, f64)]) -> Option<String> {
    let left: Vec<String> = record
        .values
        .iter()
        .filter(|v| !written.iter().any(|(r, _)| r.same_point(&v.request)))
        .map(|v| format!("{} at {:.4} ns, {:.4} ns", v.request.key(), v.request.related * 1e9, v.request.constrained * 1e9))
        .collect();
    if left.is_empty() { None } else { Some(format!("{} values of the record match no written table: {}", left.len(), left.join("; "))) }
}

/// The input pins' rise and fall capacitance that a written fragment holds (F).
pub fn written_capacitance(text: &str, cell: &str, inputs: &[String], capacitance_scale: f64) -> Result<Vec<(String, f64, f64)>> {
    let library = Library::<DefaultCtx>::parse_lib(text, None).map_err(|e| anyhow!("the fragment does not parse: {e}"))?;
    let found = library.cell.iter().find(|c| c.name.as_str() == cell).ok_or_else(|| anyhow!("the fragment has no cell {cell}"))?;
    let mut out = Vec::new();
    for input in inputs {
        let pin = found.pin.iter().find(|p| p.name.to_string() == *input).ok_or_else(|| anyhow!("{cell}: the fragment has no pin {input}"))?;
        let (Some(rise), Some(fall)) = (pin.rise_capacitance, pin.fall_capacitance) else { bail!("{cell}: pin {input} has no rise_capacitance and fall_capacitance") };
        out.push((input.clone(), rise * capacitance_scale, fall * capacitance_scale));
    }
    Ok(out)
}

/// The table points of a cell's constraints, one request a point.
pub fn table_points(view: &CellView, flop: &Flop, time_scale: f64, points: &Points) -> Result<Vec<Request>> {
    let mut out: Vec<Request> = Vec::new();
    for request in requests(view, flop, time_scale, points)? {
        if !out.iter().any(|r| r.same_point(&request)) {
            out.push(request.point());
        }
    }
    Ok(out)
}

/// Compares every written constraint and pin capacitance with the full-model record beside its
/// fragment, and every table between its index points with the between record of the whole run,
/// and prints every point. A written point that misses fails, and so do a missing, garbled or
/// foreign record, a record whose runs did not load the kit's full models, a fragment short of a
/// constraint, a fragment absent without its pending row, and a pending row whose fragment is
/// written. Interpolation past its share against the fitted cards' own runs needs its own pending
/// row. A record whose fragment is left out, and record values that no written table holds, are
/// reported.
pub fn run(config: &Config, options: &Options) -> Result<()> {
    let shipped = Shipped::open(&pdk_root()?.join(&config.kit).join(&config.liberty.library))?;
    let header = shipped.header()?;
    let scale = header.time.scale;
    let bounds = Bounds::of(config);
    let shares = Bounds::share_of(config);
    let capacitance_bound = CapacitanceBound::of(config);
    let added = &Points::of(config);
    let pending = std::fs::read_to_string(&options.pending).with_context(|| format!("cannot read {}", options.pending.display()))?;
    let rows = pending_rows(&pending).with_context(|| options.pending.display().to_string())?;
    // fragments made on cards of another kit version are not judged against this kit's records;
    // the cells of a corner share its cards
    let mut corners = std::collections::BTreeSet::new();
    for cell in &config.liberty.cells {
        corners.extend(config.corners_of(cell, &options.corners, options.sample)?.into_iter().map(|c| c.name.clone()));
    }
    for corner in &corners {
        crate::cards::card::check_stamps(&config.cards.join(corner), config)?;
    }
    let mut failures = Vec::new();
    let mut reports = Vec::new();
    let mut over_share = Vec::new();
    let (mut points, mut pins, mut between_points) = (0, 0, 0);
    println!("{HEADING}");
    for cell in &config.liberty.cells {
        let view = shipped.cell(cell)?;
        let flop = Flop::of(&view)?;
        let table_points = table_points(&view, &flop, scale, added)?;
        let between_wanted = between_requests(&view, &flop, scale, added)?;
        for corner in config.corners_of(cell, &options.corners, options.sample)? {
            let record_path = record_path(&options.lib, &corner.name, cell);
            let record = read_record(&record_path).and_then(|record| {
                record.check(cell, &corner.name, &expected_loaded(config, corner, cell)?).with_context(|| record_path.display().to_string())?;
                Ok(record)
            });
            let record = match record {
                Ok(record) => Some(record),
                Err(error) => {
                    failures.push(format!("{error:#}"));
                    None
                }
            };
            let path = options.lib.join(&corner.name).join(format!("{cell}.lib"));
            let present = path.try_exists().with_context(|| format!("cannot look for {}", path.display()))?;
            if let Some(failure) = presence(cell, &corner.name, present, &rows, &options.pending) {
                failures.push(failure);
            }
            if !present {
                let held = record.as_ref().map(|r| format!("; its full-model record holds {} values", r.values.len())).unwrap_or_default();
                println!("{:<14} no fragment of {cell}{held}", corner.name);
                if record.is_some() {
                    reports.push(format!("{}: a record of {cell} at {} whose fragment is left out", record_path.display(), corner.name));
                }
                continue;
            }
            let Some(record) = record else { continue };
            let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
            let written = match written(&text, cell, &flop, scale) {
                Ok(written) => written,
                Err(error) => {
                    failures.push(format!("{}: {error:#}", path.display()));
                    continue;
                }
            };
            if let Err(error) = complete(&written, &table_points) {
                failures.push(format!("{}: {error}", path.display()));
            }
            if let Some(line) = unmatched(&record, &written) {
                reports.push(format!("{}: {line}", record_path.display()));
            }
            match compare(&written, &record.values, &bounds) {
                Ok(comparisons) => {
                    for comparison in &comparisons {
                        println!("{}", line(&corner.name, comparison));
                        points += 1;
                        if !comparison.passes() {
                            failures.push(format!("{cell} at {}: {}", corner.name, line(&corner.name, comparison)));
                        }
                    }
                }
                Err(error) => failures.push(format!("{cell} at {} against {}: {error:#}", corner.name, record_path.display())),
            }

            // PIN CAPACITANCE
            let pin_pairs = written_capacitance(&text, cell, &flop.inputs(), header.capacitance.scale).and_then(|fitted| compare_capacitance(&fitted, &record.capacitance, &capacitance_bound));
            match pin_pairs {
                Ok(pairs) => {
                    for pair in &pairs {
                        println!("{:<14} {}{}", corner.name, pair.describe(), if pair.passes() { "" } else { " MISS" });
                        pins += 1;
                        if !pair.passes() {
                            failures.push(format!("{cell} at {}: {}", corner.name, pair.describe()));
                        }
                    }
                }
                Err(error) => failures.push(format!("{cell} at {}: pin capacitance against {}: {error:#}", corner.name, record_path.display())),
            }

            // BETWEEN THE INDEX POINTS
            let between_path = between_path(&options.between, &corner.name, cell);
            let judged = read_between(&between_path).and_then(|between| {
                between.check(cell, &corner.name, &expected_loaded(config, corner, cell)?, &expected_card_loaded(config, corner, cell)?).with_context(|| between_path.display().to_string())?;
                covers(&between, &between_wanted).with_context(|| between_path.display().to_string())?;
                judge_between(&written, &between, &bounds, &shares).with_context(|| between_path.display().to_string())
            });
            match judged {
                Ok(judged) => {
                    for point in &judged {
                        between_points += 1;
                        if point.misses() {
                            failures.push(format!("{cell} at {}: {}", corner.name, point.describe(&flop)));
                        }
                    }
                    let worst = |f: &dyn Fn(&BetweenPoint) -> f64| judged.iter().max_by(|a, b| f(a).total_cmp(&f(b))).cloned();
                    if let Some(point) = worst(&|p| (p.table - p.direct).abs() / p.allowed) {
                        println!("{:<14} worst against the full models: {}", corner.name, point.describe(&flop));
                    }
                    if let Some(point) = worst(&|p| (p.table - p.fitted).abs() / p.share) {
                        println!("{:<14} worst against the fitted cards: {}", corner.name, point.describe(&flop));
                    }
                    over_share.extend(judged.iter().filter(|p| p.over_share()).map(|p| format!("{cell} at {}: {}", corner.name, p.describe(&flop))));
                }
                Err(error) => failures.push(format!("{cell} at {}: {error:#}", corner.name)),
            }
        }
    }
    println!("{points} points compared, bounds {} ps for recovery and removal, {} % or {} ps for pulse width", bounds.offset * 1e12, bounds.pulse_pct, bounds.pulse_floor * 1e12);
    println!("{pins} pin capacitances compared, bound {} % or {} fF", capacitance_bound.pct, capacitance_bound.floor * 1e15);
    println!(
        "{between_points} points between the index points compared, bounds as above against the full models, and {} ps or {} % or {} ps against the fitted cards; {} past that share",
        shares.offset * 1e12,
        shares.pulse_pct,
        shares.pulse_floor * 1e12,
        over_share.len()
    );
    let listed = rows.iter().any(|r| r == SHARE_ROW);
    if !over_share.is_empty() && !listed {
        failures.push(format!("interpolation takes more than its share at {} points between the index points, and {SHARE_ROW} is not on {}: {}", over_share.len(), options.pending.display(), over_share.join("; ")));
    }
    for report in &reports {
        println!("report: {report}");
    }
    if !failures.is_empty() {
        bail!("ifcard compare:\n  {}", failures.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn request(kind: Kind) -> Request {
        Request { kind, related: 0.01e-9, constrained: 0.5e-9, state: State::Any }
    }

    fn value(request: Request, value: f64) -> Value {
        Value { request, value, pass: 0.0, fail: 0.0, swing: 0.0, pushout: false, reference: None, trials: 17, halted: 0, seconds: 0.0, loaded: Vec::new(), tried: Vec::new() }
    }

    const BOUNDS: Bounds = Bounds { offset: 3e-12, pulse_pct: 5.0, pulse_floor: 2e-12, setup_pct: 5.0, setup_floor: 2e-12, setup_cap: 3e-12 };

    #[test]
    fn recovery_and_removal_hold_3_ps_in_both_orders() {
        for kind in [Kind::Recovery, Kind::Removal] {
            for (fitted, direct, passes) in [(-200.0e-12, -202.99e-12, true), (-200.0e-12, -203.01e-12, false), (-203.01e-12, -200.0e-12, false), (-202.99e-12, -200.0e-12, true)] {
                let found = compare(&[(request(kind), fitted)], &[value(request(kind), direct)], &BOUNDS).unwrap();
                assert_eq!(found[0].passes(), passes, "{kind:?} {fitted:e} against {direct:e}");
            }
        }
    }

    #[test]
    fn setup_and_hold_hold_5_percent_or_2_ps_and_never_more_than_3_ps() {
        for kind in [Kind::SetupRise, Kind::SetupFall, Kind::HoldRise, Kind::HoldFall] {
            // on 30 ps the 2 ps floor rules, on 600 ps the 3 ps cap, either side of the full models
            for (direct, apart, passes) in [(30e-12, 2.1e-12, false), (30e-12, 1.9e-12, true), (600e-12, 3.1e-12, false), (600e-12, 2.9e-12, true), (-600e-12, 2.9e-12, true), (-600e-12, 3.1e-12, false)] {
                for sign in [1.0, -1.0] {
                    let found = compare(&[(request(kind), direct + sign * apart)], &[value(request(kind), direct)], &BOUNDS).unwrap();
                    assert_eq!(found[0].passes(), passes, "{kind:?}: {apart:e} from {direct:e}");
                }
            }
            // between the floor and the cap, 5 %: 2.4 ps on 48 ps
            assert!((BOUNDS.allowed(kind, 48e-12) - 2.4e-12).abs() < 1e-18);
            assert!((BOUNDS.allowed(kind, -48e-12) - 2.4e-12).abs() < 1e-18);
        }
        // the worst setup miss is kept in either order, apart from the other kinds
        let small = Comparison { request: request(Kind::SetupFall), fitted: 33e-12, direct: 30e-12, allowed: 2e-12 };
        let large = Comparison { request: request(Kind::SetupFall), fitted: 606e-12, direct: 600e-12, allowed: 3e-12 };
        let hold = Comparison { request: request(Kind::HoldRise), fitted: -40e-12, direct: -37.5e-12, allowed: 2e-12 };
        for list in [vec![small.clone(), large.clone(), hold.clone()], vec![hold.clone(), large.clone(), small.clone()]] {
            let worst = misses(&list);
            assert_eq!((worst.len(), worst[&Kind::SetupFall].fitted, worst[&Kind::HoldRise].fitted), (2, 606e-12, -40e-12));
        }
    }

    /// Both states of a clock high pulse, the larger one `value`.
    fn both_states(value: f64) -> [Value; 2] {
        let state = |captures: bool| Request { state: State::Captures(captures), ..request(Kind::ClockHigh) };
        [self::value(state(true), value), self::value(state(false), 0.6 * value)]
    }

    #[test]
    fn pulse_width_holds_5_percent_or_2_ps() {
        let kind = Kind::ClockHigh;
        // 5 % of 200 ps is 10 ps
        for (fitted, passes) in [(209.99e-12, true), (210.01e-12, false), (190.01e-12, true), (189.99e-12, false)] {
            let found = compare(&[(request(kind), fitted)], &both_states(200e-12), &BOUNDS).unwrap();
            assert_eq!(found[0].passes(), passes, "{fitted:e}");
            assert_eq!(found[0].direct, 200e-12);
        }
        // below 40 ps the 2 ps floor rules
        for (fitted, passes) in [(31.99e-12, true), (32.01e-12, false)] {
            let found = compare(&[(request(kind), fitted)], &both_states(30e-12), &BOUNDS).unwrap();
            assert_eq!(found[0].passes(), passes, "{fitted:e}");
        }
        // the full models' value is the larger state in either order
        let [a, b] = both_states(200e-12);
        let found = compare(&[(request(kind), 200e-12)], &[b.clone(), a], &BOUNDS).unwrap();
        assert!(found[0].passes() && found[0].direct == 200e-12);
        // one state alone is no value
        assert!(compare(&[(request(kind), 200e-12)], &[b], &BOUNDS).is_err());
    }

    #[test]
    fn a_point_without_its_full_model_value_fails() {
        let fitted = [(request(Kind::Recovery), -200e-12)];
        assert!(compare(&fitted, &[], &BOUNDS).is_err());
        assert!(compare(&fitted, &[value(request(Kind::Removal), -200e-12)], &BOUNDS).is_err());
        let twice = [value(request(Kind::Recovery), -200e-12), value(request(Kind::Recovery), -201e-12)];
        assert!(compare(&fitted, &twice, &BOUNDS).is_err());
    }

    #[test]
    fn the_worst_miss_of_each_kind_is_kept_in_either_order() {
        let a = Comparison { request: request(Kind::Removal), fitted: 5e-12, direct: 0.0, allowed: 3e-12 };
        let b = Comparison { request: request(Kind::Removal), fitted: 9e-12, direct: 0.0, allowed: 3e-12 };
        let fine = Comparison { request: request(Kind::Recovery), fitted: 1e-12, direct: 0.0, allowed: 3e-12 };
        for list in [vec![a.clone(), b.clone(), fine.clone()], vec![b.clone(), fine.clone(), a.clone()]] {
            let worst = misses(&list);
            assert_eq!(worst.len(), 1);
            assert_eq!(worst[&Kind::Removal].fitted, 9e-12);
        }
    }

    fn case() -> (Shipped, CellView, Flop) {
        let shipped = Shipped::parse(include_str!("../../tests/cases/liberty/header.lib"), Path::new("header.lib")).unwrap();
        let view = shipped.cell("case_dff").unwrap();
        let flop = Flop::of(&view).unwrap();
        (shipped, view, flop)
    }

    #[test]
    fn requests_follow_the_shipped_indices() {
        let (_, view, flop) = case();
        let all = requests(&view, &flop, 1e-9, &Points::every()).unwrap();
        let count = |kind: Kind| all.iter().filter(|r| r.kind == kind).count();
        // every pulse width is searched in two states
        assert_eq!([count(Kind::Recovery), count(Kind::Removal), count(Kind::ClockHigh), count(Kind::ClockLow), count(Kind::ClearLow)], [4, 4, 4, 4, 4]);
        // setup and hold of a rising and of a falling D, each on the shipped 2 by 2 index
        assert_eq!([count(Kind::SetupRise), count(Kind::SetupFall), count(Kind::HoldRise), count(Kind::HoldFall)], [4, 4, 4, 4]);
        assert!(all.iter().any(|r| r.kind == Kind::HoldFall && same(r.related, 1.2e-9) && same(r.constrained, 1.3e-9)));
        let points = table_points(&view, &flop, 1e-9, &Points::every()).unwrap();
        assert_eq!(points.len(), 4 + 4 + 2 + 2 + 2 + 16);
        assert!(points.iter().all(|p| p.state == State::Any));
        assert!(all.iter().any(|r| r.kind == Kind::Recovery && same(r.related, 1.2e-9) && same(r.constrained, 0.03e-9)));
        assert!(all.iter().any(|r| r.kind == Kind::ClearLow && same(r.related, 0.04e-9)));
        // a cell without a clear pulse group cannot be searched
        let mut other = view.clone();
        other.constraints.retain(|c| !(c.pin == "RB" && c.kind == "min_pulse_width"));
        assert!(requests(&other, &flop, 1e-9, &Points::every()).is_err());
    }

    /// Every value written is read back from the fragment at its own point, and a fragment short
    /// of a table is not complete.
    #[test]
    fn written_constraints_read_back_at_their_points() {
        let (shipped, view, flop) = case();
        let header = shipped.header().unwrap();
        let variables = shipped.template_variables("case_dff").unwrap();
        let fragment = |constraints: Vec<ConstraintOut>| {
            crate::cells::liberty::Written {
                generator: "test",
                header: &header,
                corner: crate::cells::liberty::Corner { name: "tt_025C_1v80", vdd: 1.8, temp: 25.0 },
                view: &view,
                variables: &variables,
                area: 1.0,
                slews: &[0.02, 1.2],
                loads: &[("QO".to_string(), vec![0.001, 0.1])],
                inputs: Vec::new(),
                outputs: Vec::new(),
                constraints,
            }
            .render()
            .unwrap()
        };
        let all = table_points(&view, &flop, 1e-9, &Points::every()).unwrap();
        let values: Vec<(Request, f64)> = all.iter().enumerate().map(|(k, r)| (*r, (k as f64 + 1.0) * 1e-11 - 5e-11)).collect();
        let text = fragment(groups(&view, &flop, &values, 1e-9, &Points::every()).unwrap());
        let back = written(&text, "case_dff", &flop, 1e-9).unwrap();
        assert_eq!(back.len(), values.len());
        for (request, value) in &values {
            let found = back.iter().find(|(r, _)| same_request(r, request)).unwrap();
            assert!((found.1 - value).abs() < 1e-19, "{request:?}: {} against {value}", found.1);
        }
        complete(&back, &all).unwrap();
        // without the removal group, or without the clock low table, the fragment is short
        let mut short = groups(&view, &flop, &values, 1e-9, &Points::every()).unwrap();
        short.retain(|g| g.timing_type != "removal_rising");
        let back = written(&fragment(short), "case_dff", &flop, 1e-9).unwrap();
        let error = format!("{:#}", complete(&back, &all).unwrap_err());
        assert!(error.contains("removal") && !error.contains("recovery"), "{error}");
        let mut short = groups(&view, &flop, &values, 1e-9, &Points::every()).unwrap();
        for group in short.iter_mut().filter(|g| g.pin == "CK") {
            group.tables.retain(|(name, _)| *name != "fall_constraint");
        }
        let back = written(&fragment(short), "case_dff", &flop, 1e-9).unwrap();
        assert!(format!("{:#}", complete(&back, &all).unwrap_err()).contains("clock low pulse"));
        // a point written twice is no more complete than one left out
        let mut twice = written(&text, "case_dff", &flop, 1e-9).unwrap();
        twice.push(twice[0]);
        assert!(complete(&twice, &all).is_err());
        // a value missing from the results fails
        assert!(groups(&view, &flop, &values[1..], 1e-9, &Points::every()).is_err());
        // a garbled fragment, a table short of a value and a group that ifcard does not measure fail
        assert!(written(&text[..text.len() / 2], "case_dff", &flop, 1e-9).is_err());
        assert!(written(&text, "nokit_dff", &flop, 1e-9).is_err());
        let short = text.replacen("values (\"-0.04, -0.03\", \\\n                        \"-0.02, -0.01\");", "values (\"-0.04, -0.03\", \\\n                        \"-0.02\");", 1);
        assert_ne!(short, text);
        assert!(written(&short, "case_dff", &flop, 1e-9).is_err());
        let other = text.replacen("timing_type : \"removal_rising\"", "timing_type : \"hold_rising\"", 1);
        assert!(written(&other, "case_dff", &flop, 1e-9).is_err());
    }

    #[test]
    fn a_fragment_is_written_or_absent_with_its_row() {
        let pending = Path::new("signoff/pending");
        let row = absent_row("case_dff", "tt_n40C_1v80");
        assert_eq!(row, "sky130_hd:liberty:case_dff/tt_n40C_1v80/present");
        let listed = pending_rows(&format!("# reasons\nifcard:yosys   not built\n{row}   recovery +3.85 ps against the full models\n")).unwrap();
        let other = pending_rows("ifcard:yosys   not built\nsky130_hd:liberty:case_dff/tt_125C_1v80/present   removal +3.98 ps\n").unwrap();
        // absent and listed, or written and not listed, passes
        assert_eq!(presence("case_dff", "tt_n40C_1v80", false, &listed, pending), None);
        assert_eq!(presence("case_dff", "tt_n40C_1v80", true, &other, pending), None);
        // absent without the row, or written while it stands, fails
        assert!(presence("case_dff", "tt_n40C_1v80", false, &other, pending).unwrap().contains("is not on"));
        assert!(presence("case_dff", "tt_n40C_1v80", true, &listed, pending).unwrap().contains("stands on"));
        // the row of another corner or cell does not stand for this one
        assert!(presence("case_dff", "tt_025C_1v80", false, &listed, pending).is_some());
        assert!(presence("other_dff", "tt_n40C_1v80", false, &listed, pending).is_some());
        // a * stands for every corner of its cell, as signoff reads it, and for no other cell
        let every = pending_rows("sky130_hd:liberty:case_dff/*/present   not built yet\n").unwrap();
        assert_eq!(presence("case_dff", "tt_025C_1v80", false, &every, pending), None);
        assert!(presence("case_dff", "tt_025C_1v80", true, &every, pending).is_some());
        assert!(presence("other_dff", "tt_025C_1v80", false, &every, pending).is_some());
        let cells = pending_rows("sky130_hd:liberty:*/tt_125C_1v80/present   not built yet\nifcard:x/*/present   not ours\n").unwrap();
        assert_eq!(presence("other_dff", "tt_125C_1v80", false, &cells, pending), None);
        assert!(presence("other_dff", "tt_n40C_1v80", false, &cells, pending).is_some());
    }

    #[test]
    fn a_garbled_presence_row_fails() {
        assert_eq!(pending_rows("sky130_hd:liberty:c/tt_025C_1v80/present   why\nsky130_hd:liberty:tt_125C_1v80/present   why\n").unwrap().len(), 2);
        for garbled in [
            "sky130_hd:liberty:c/tt_025C_1v80/present",
            "sky130_hd:liberty:c/tt_025C_1v80/present   ",
            "sky130_hd:liberty:c/tt_025C_1v80   recovery +3.85 ps",
            "sky130_hd:liberty:c/tt_025C_1v80/absent   recovery +3.85 ps",
            "sky130_hd:liberty:c//present   recovery +3.85 ps",
            "sky130_hd:liberty:a/c/tt_025C_1v80/present   recovery +3.85 ps",
            "sky130_hd:liberty:present   recovery +3.85 ps",
        ] {
            assert!(pending_rows(&format!("ifcard:yosys   not built\n{garbled}\n")).is_err(), "{garbled}");
        }
    }

    #[test]
    fn a_miss_names_its_pins_point_and_bound() {
        let (_, _, flop) = case();
        let recovery = Comparison { request: Request { kind: Kind::Recovery, related: 0.02e-9, constrained: 1.1e-9, state: State::Any }, fitted: -196.0e-12, direct: -199.85e-12, allowed: 3e-12 };
        assert_eq!(miss_text(&recovery, &flop), "recovery +3.85 ps against the full models (CK 0.0200 ns, RB 1.1000 ns), bound 3.00 ps");
        let pulse = Comparison { request: Request { kind: Kind::ClearLow, related: 0.04e-9, constrained: 0.04e-9, state: State::Any }, fitted: 300e-12, direct: 320e-12, allowed: 16e-12 };
        assert_eq!(miss_text(&pulse, &flop), "clear low pulse -20.00 ps against the full models (RB 0.0400 ns), bound 16.00 ps");
    }

    #[test]
    fn configured_points_join_the_shipped_indices() {
        let (_, view, flop) = case();
        let mut points = Points::every();
        points.insert("recovery", vec![vec![0.5], vec![0.3, 0.6]]);
        points.insert("clock_high", vec![vec![0.1]]);
        // the clock's two pulse widths share one group, so one index
        assert!(groups(&view, &flop, &table_points(&view, &flop, 1e-9, &points).unwrap().into_iter().map(|r| (r, 1e-10)).collect::<Vec<_>>(), 1e-9, &points).is_err());
        points.insert("clock_low", vec![vec![0.1]]);
        let all = indices(&view, &flop, &points).unwrap();
        let recovery = all.iter().find(|i| i.kind == Kind::Recovery).unwrap();
        assert_eq!((recovery.related.clone(), recovery.constrained.clone()), (vec![0.02, 0.5, 1.2], vec![0.03, 0.3, 0.6, 1.1]));
        let removal = all.iter().find(|i| i.kind == Kind::Removal).unwrap();
        assert_eq!(removal.related, vec![0.02, 1.2]);
        let high = all.iter().find(|i| i.kind == Kind::ClockHigh).unwrap();
        assert_eq!((high.related.clone(), high.constrained.len()), (vec![0.02, 0.1, 1.2], 0));
        assert_eq!(table_points(&view, &flop, 1e-9, &points).unwrap().len(), 12 + 4 + 3 + 3 + 2 + 16);
        // setup takes one index for D rising and D falling, which are one group's two tables
        points.insert("setup", vec![vec![0.5], vec![0.25]]);
        let all = indices(&view, &flop, &points).unwrap();
        for kind in [Kind::SetupRise, Kind::SetupFall] {
            let setup = all.iter().find(|i| i.kind == kind).unwrap();
            assert_eq!((setup.related.clone(), setup.constrained.clone()), (vec![0.02, 0.5, 1.2], vec![0.05, 0.25, 1.3]));
        }
        assert_eq!(all.iter().find(|i| i.kind == Kind::HoldRise).unwrap().related, vec![0.02, 1.2]);
        points.added.remove("setup");
        // the written groups take the same index
        let values: Vec<(Request, f64)> = table_points(&view, &flop, 1e-9, &points).unwrap().into_iter().map(|r| (r, 1e-10)).collect();
        let written = groups(&view, &flop, &values, 1e-9, &points).unwrap();
        let group = written.iter().find(|g| g.timing_type == "recovery_rising").unwrap();
        assert_eq!((group.related_slews.len(), group.constrained_slews.len()), (3, 4));
        // a point past the shipped index, or on it, is refused
        points.insert("removal", vec![vec![1.3], vec![]]);
        assert!(indices(&view, &flop, &points).is_err());
        points.insert("removal", vec![vec![0.02], vec![]]);
        assert!(indices(&view, &flop, &points).is_err());
    }

    #[test]
    fn between_requests_halve_each_interval_in_each_axis() {
        let (_, view, flop) = case();
        let all = between_requests(&view, &flop, 1e-9, &Points::every()).unwrap();
        let count = |kind: Kind| all.iter().filter(|r| r.kind == kind).count();
        // 3 by 3 fine grid less the 2 by 2 index; one midpoint a pulse, in two states
        assert_eq!([count(Kind::Recovery), count(Kind::Removal), count(Kind::ClockHigh), count(Kind::ClockLow), count(Kind::ClearLow)], [5, 5, 2, 2, 2]);
        assert!(all.iter().any(|r| r.kind == Kind::Recovery && same(r.related, 0.61e-9) && same(r.constrained, 0.565e-9)));
        assert!(all.iter().any(|r| r.kind == Kind::Recovery && same(r.related, 0.02e-9) && same(r.constrained, 0.565e-9)));
        assert!(!all.iter().any(|r| r.kind == Kind::Recovery && same(r.related, 0.02e-9) && same(r.constrained, 0.03e-9)));
        assert!(all.iter().any(|r| r.kind == Kind::ClearLow && same(r.related, 0.62e-9) && r.state == State::Clock(false)));
    }

    const CAPACITANCE: CapacitanceBound = CapacitanceBound { pct: 5.0, floor: 0.05e-15 };

    #[test]
    fn pin_capacitance_holds_5_percent_or_005_ff_in_both_orders() {
        let full = vec![("CK".to_string(), 2.0e-15, 0.5e-15)];
        // 5 % of 2 fF is 0.1 fF; below 1 fF the 0.05 fF floor rules
        for (rise, fall, passes) in [(2.0999e-15, 0.5499e-15, [true, true]), (2.1001e-15, 0.5501e-15, [false, false]), (1.9001e-15, 0.4501e-15, [true, true]), (1.8999e-15, 0.4499e-15, [false, false])] {
            let found = compare_capacitance(&[("CK".into(), rise, fall)], &full, &CAPACITANCE).unwrap();
            assert_eq!([found[0].passes(), found[1].passes()], passes, "{rise:e} {fall:e}");
            assert!(found[0].rise && !found[1].rise);
        }
        // a pin missing on either side, or a value that is no capacitance, fails
        assert!(compare_capacitance(&[("D".into(), 2e-15, 2e-15)], &full, &CAPACITANCE).is_err());
        assert!(compare_capacitance(&[("CK".into(), 2e-15, 0.5e-15), ("D".into(), 2e-15, 2e-15)], &full, &CAPACITANCE).is_err());
        assert!(compare_capacitance(&[], &full, &CAPACITANCE).is_err());
        assert!(compare_capacitance(&[("CK".into(), f64::NAN, 0.5e-15)], &full, &CAPACITANCE).is_err());
        assert!(compare_capacitance(&[("CK".into(), -2e-15, 0.5e-15)], &full, &CAPACITANCE).is_err());
    }

    // BETWEEN THE INDEX POINTS

    fn at(kind: Kind, related: f64, constrained: f64, state: State) -> Request {
        Request { kind, related: related * 1e-9, constrained: constrained * 1e-9, state }
    }

    /// A recovery table whose corners all differ, over a 3 by 3 index, and a two-point pulse.
    fn tables() -> Vec<(Request, f64)> {
        let related = [0.01, 0.5, 1.5];
        let constrained = [0.01, 0.5, 1.5];
        let values = [[-200.0, -60.0, 260.0], [-340.0, -220.0, 50.0], [-440.0, -330.0, -80.0]];
        let mut out = Vec::new();
        for (i, a) in related.iter().enumerate() {
            for (j, b) in constrained.iter().enumerate() {
                out.push((at(Kind::Recovery, *a, *b, State::Any), values[i][j] * 1e-12));
            }
        }
        out.push((at(Kind::ClockHigh, 0.01, 0.01, State::Any), 160e-12));
        out.push((at(Kind::ClockHigh, 0.5, 0.5, State::Any), 833.333e-12));
        out
    }

    fn between(points: &[(Request, f64, f64)]) -> BetweenRecord {
        let (fitted, full) = points.iter().map(|(r, a, b)| (bare(*r, *a), bare(*r, *b))).unzip();
        BetweenRecord { cell: "case_dff".into(), corner: "tt_025C_1v80".into(), fitted_loaded: vec![".include cards/tt_025C_1v80/nfet_01v8.spice".into(), CELL.into()], full_loaded: vec![KIT.into(), CELL.into()], fitted, full }
    }

    #[test]
    fn a_table_is_interpolated_off_its_index_in_both_axes_and_in_the_last_interval() {
        let table = table_of(Kind::Recovery, &tables()).unwrap();
        // in the first interval of both axes: bilinear over -200, -60, -340, -220
        let a = (0.2 - 0.01) / 0.49;
        let b = (0.3 - 0.01) / 0.49;
        let expected = (1.0 - a) * ((1.0 - b) * -200.0 + b * -60.0) + a * ((1.0 - b) * -340.0 + b * -220.0);
        assert!((table.at(0.2e-9, 0.3e-9).unwrap() * 1e12 - expected).abs() < 1e-9);
        // in the last interval of both axes: over -220, 50, -330, -80
        let (a, b) = (0.25, 0.75);
        let expected = (1.0 - a) * ((1.0 - b) * -220.0 + b * 50.0) + a * ((1.0 - b) * -330.0 + b * -80.0);
        assert!((table.at(0.75e-9, 1.25e-9).unwrap() * 1e12 - expected).abs() < 1e-9);
        // a pulse table is linear in its one axis
        let pulse = table_of(Kind::ClockHigh, &tables()).unwrap();
        assert!((pulse.at(0.255e-9, 0.0).unwrap() - 0.5 * (160e-12 + 833.333e-12)).abs() < 1e-21);
        // off the table, or a table short of a point, fails
        assert!(table.at(1.6e-9, 0.3e-9).is_err());
        assert!(table_of(Kind::Recovery, &tables()[1..]).is_err());
    }

    #[test]
    fn a_point_between_the_index_is_held_to_3_ps_and_interpolation_to_its_share() {
        let shares = Bounds { offset: 1e-12, pulse_pct: 2.0, pulse_floor: 0.8e-12, setup_pct: 1.667, setup_floor: 0.667e-12, setup_cap: 1e-12 };
        let point = at(Kind::Recovery, 0.255, 1.0, State::Any);
        let table = table_of(Kind::Recovery, &tables()).unwrap().at(point.related, point.constrained).unwrap();
        let pulse = |full: f64| [(at(Kind::ClockHigh, 0.255, 0.255, State::Captures(true)), 496.0e-12, full), (at(Kind::ClockHigh, 0.255, 0.255, State::Captures(false)), 300e-12, 310e-12)];
        for (full, fitted, misses, over) in [(table - 2.99e-12, table - 0.99e-12, false, false), (table - 3.01e-12, table, true, false), (table + 3.01e-12, table, true, false), (table + 2.99e-12, table + 1.01e-12, false, true)] {
            let mut points = vec![(point, fitted, full)];
            points.extend(pulse(496.0e-12));
            let judged = judge_between(&tables(), &between(&points), &BOUNDS, &shares).unwrap();
            let recovery = judged.iter().find(|p| p.request.kind == Kind::Recovery).unwrap();
            assert!((recovery.table - table).abs() < 1e-21);
            assert_eq!((recovery.misses(), recovery.over_share()), (misses, over), "{full:e} {fitted:e}");
        }
        // a pulse takes the larger state, against 5 % of the full models
        let mut points = vec![(point, table, table)];
        points.extend(pulse(496.0e-12 * 1.06));
        let judged = judge_between(&tables(), &between(&points), &BOUNDS, &shares).unwrap();
        let high = judged.iter().find(|p| p.request.kind == Kind::ClockHigh).unwrap();
        assert!(high.misses() && !high.over_share(), "{high:?}");
        // a point on the index, or one with no table, fails
        let on = vec![(at(Kind::Recovery, 0.5, 0.5, State::Any), -220e-12, -220e-12)];
        assert!(judge_between(&tables(), &between(&on), &BOUNDS, &shares).is_err());
        let removal = vec![(at(Kind::Removal, 0.255, 1.0, State::Any), 500e-12, 500e-12)];
        assert!(judge_between(&tables(), &between(&removal), &BOUNDS, &shares).is_err());
    }

    #[test]
    fn a_between_record_reads_back_and_a_garbled_or_foreign_one_fails() {
        let record = between(&[(at(Kind::Recovery, 0.255, 1.0, State::Any), -120.5e-12, -120.75e-12), (at(Kind::ClearLow, 0.255, 0.255, State::Clock(false)), 420e-12, 421e-12)]);
        let text = record.render();
        assert!(text.starts_with("# Generated by ifcard liberty"));
        let back = BetweenRecord::parse(&text).unwrap();
        assert_eq!(back.render(), text);
        assert_eq!(back.full[1].request.state, State::Clock(false));
        let expected_full = [KIT.to_string(), CELL.to_string()];
        let expected_cards = [".include cards/tt_025C_1v80/nfet_01v8.spice".to_string(), CELL.to_string()];
        back.check("case_dff", "tt_025C_1v80", &expected_full, &expected_cards).unwrap();
        // the card sets swapped, another corner or cell
        assert!(back.check("case_dff", "tt_025C_1v80", &expected_cards, &expected_full).is_err());
        assert!(back.check("case_dff", "tt_125C_1v80", &expected_full, &expected_cards).is_err());
        assert!(back.check("other_dff", "tt_025C_1v80", &expected_full, &expected_cards).is_err());
        for garbled in [
            text.replace("cell case_dff\n", ""),
            text.replace(&format!("full {KIT}\n"), "").replace(&format!("full {CELL}\n"), ""),
            text.replace("-120.500", "x"),
            text.replace("-120.500", "inf"),
            text.replace("clear_low.clock0", "clear_low.sideways"),
            text.replace(" 421.000", ""),
            text[..text.len() / 2].to_string(),
            text.clone() + "stray line\n",
        ] {
            assert!(BetweenRecord::parse(&garbled).is_err(), "{garbled}");
        }
        // a record holds the index's between searches exactly, in either order
        let wanted: Vec<Request> = record.fitted.iter().map(|v| v.request).collect();
        covers(&record, &wanted).unwrap();
        covers(&record, &wanted.iter().rev().copied().collect::<Vec<_>>()).unwrap();
        assert!(covers(&record, &wanted[..1]).is_err());
        let mut more = wanted.clone();
        more.push(at(Kind::Removal, 0.255, 1.0, State::Any));
        assert!(covers(&record, &more).is_err());
        // values of two card sets that do not pair up make no record
        let root = Path::new("/opt/pdk");
        let mut fitted = record.fitted.clone();
        fitted.pop();
        assert!(BetweenRecord::of("case_dff", "tt_025C_1v80", fitted, record.full.clone(), root, root).is_err());
    }

    const KIT: &str = ".lib $PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice tt";
    const CELL: &str = ".include build/extracted/case_dff.spice";

    fn record() -> Record {
        let mut recovery = value(request(Kind::Recovery), -201.234e-12);
        recovery.pass = 201.234e-12;
        recovery.fail = 201.484e-12;
        recovery.reference = Some(310.5e-12);
        let mut pulse = value(Request { kind: Kind::ClockHigh, related: 0.0230506e-9, constrained: 0.0230506e-9, state: State::Captures(false) }, 150.0e-12);
        pulse.swing = 38.418e-12;
        pulse.pushout = true;
        pulse.trials = 12;
        Record { cell: "case_dff".into(), corner: "tt_025C_1v80".into(), loaded: vec![KIT.into(), CELL.into()], values: vec![recovery, pulse], capacitance: vec![("CK".into(), 2.0712e-15, 2.1523e-15)] }
    }

    #[test]
    fn a_record_reads_back_what_it_wrote() {
        let record = record();
        let text = record.render();
        assert!(text.starts_with("# Generated by ifcard liberty"), "{text}");
        let back = Record::parse(&text).unwrap();
        assert_eq!((&back.cell, &back.corner, &back.loaded), (&record.cell, &record.corner, &record.loaded));
        assert_eq!(back.values.len(), record.values.len());
        for (read, wrote) in back.values.iter().zip(&record.values) {
            assert!(same_request(&read.request, &wrote.request), "{read:?}");
            for (a, b) in [(read.value, wrote.value), (read.pass, wrote.pass), (read.fail, wrote.fail), (read.swing, wrote.swing), (read.reference.unwrap_or(0.0), wrote.reference.unwrap_or(0.0))] {
                assert!((a - b).abs() < 1e-18, "{a:e} against {b:e}");
            }
            assert_eq!((read.pushout, read.trials, read.request.state), (wrote.pushout, wrote.trials, wrote.request.state));
        }
        assert_eq!(back.capacitance.len(), 1);
        assert!((back.capacitance[0].1 - 2.0712e-15).abs() < 1e-21 && (back.capacitance[0].2 - 2.1523e-15).abs() < 1e-21);
        assert_eq!(back.render(), text);
    }

    #[test]
    fn a_missing_or_garbled_record_fails() {
        let text = record().render();
        let folder = std::env::temp_dir().join(format!("ifcard_record_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(read_record(&folder.join("absent.full_models.txt")).is_err());
        let path = folder.join("case.full_models.txt");
        std::fs::write(&path, &text).unwrap();
        assert_eq!(read_record(&path).unwrap().values.len(), 2);
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert!(read_record(&path).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
        let garbled = [
            text.replace("cell case_dff\n", ""),
            text.replace("corner tt_025C_1v80\n", ""),
            text.replace(&format!("loaded {KIT}\nloaded {CELL}\n"), ""),
            text.replace("-201.234", "x"),
            text.replace("-201.234", "NaN"),
            text.replace("yes", "maybe"),
            text.replace("clock_high", "clock_sideways"),
            text.replace(" 12\n", " 12 3\n"),
            text.replace("capacitance    CK", "capacitance    CK 1.0"),
            text.replace("2.071200", "-2.071200"),
            text.replace("capacitance    CK", "capacitance"),
            text.lines().filter(|l| !l.starts_with("capacitance")).map(|l| format!("{l}\n")).collect(),
            text.clone() + "capacitance    CK   2.0 2.0\n",
            text + "stray line\n",
        ];
        for (k, case) in garbled.iter().enumerate() {
            assert!(Record::parse(case).is_err(), "case {k}:\n{case}");
        }
        let header_only: String = record().render().lines().filter(|l| !l.starts_with("recovery") && !l.starts_with("clock_high")).map(|l| format!("{l}\n")).collect();
        assert!(Record::parse(&header_only).is_err());
    }

    #[test]
    fn a_setup_or_hold_record_reads_back_and_a_missing_or_garbled_one_fails() {
        let mut setup = value(Request { kind: Kind::SetupFall, related: 0.01e-9, constrained: 0.5e-9, state: State::Any }, 292.419e-12);
        (setup.pass, setup.fail, setup.reference) = (-292.419e-12, -292.169e-12, Some(341.892e-12));
        let hold = value(Request { kind: Kind::HoldRise, related: 0.01e-9, constrained: 0.5e-9, state: State::Any }, -128.861e-12);
        let mut case = record();
        case.values = vec![setup.clone(), hold.clone()];
        let text = case.render();
        let read = Record::parse(&text).unwrap();
        assert_eq!(read.values.iter().map(|v| (v.request.kind, v.request.state)).collect::<Vec<_>>(), vec![(Kind::SetupFall, State::Any), (Kind::HoldRise, State::Any)]);
        assert!((read.values[0].value - 292.419e-12).abs() < 1e-18 && (read.values[1].value + 128.861e-12).abs() < 1e-18);
        // a garbled line, or a setup that names a state, fails
        for garbled in [text.replace("292.419", "2 92.419"), text.replace("setup_fall", "setup_falling"), text.replace("setup_fall", "setup_fall.captures1")] {
            assert!(Record::parse(&garbled).is_err(), "{garbled}");
        }
        // a written setup point that the record lacks fails the comparison
        let fitted = [(setup.request, 293.0e-12), (Request { kind: Kind::SetupRise, ..setup.request }, 177.0e-12)];
        let error = compare(&fitted, &read.values, &BOUNDS).unwrap_err().to_string();
        assert!(error.contains("0 full-model values for setup, D rising"), "{error}");
        assert!(compare(&fitted[..1], &read.values, &BOUNDS).unwrap()[0].passes());
    }

    #[test]
    fn a_record_must_have_loaded_the_kit_and_the_cell_only() {
        let expected = [KIT.to_string(), CELL.to_string()];
        record().check("case_dff", "tt_025C_1v80", &expected).unwrap();
        // in the other order too
        let mut turned = record();
        turned.loaded.reverse();
        turned.check("case_dff", "tt_025C_1v80", &expected).unwrap();
        // runs on the fitted cards, with or without the kit, are refused
        let mut cards = record();
        cards.loaded = vec![".include cards/tt_025C_1v80/nfet_01v8.spice".into(), CELL.into()];
        let error = format!("{:#}", cards.check("case_dff", "tt_025C_1v80", &expected).unwrap_err());
        assert!(error.contains("cards/tt_025C_1v80/nfet_01v8.spice"), "{error}");
        let mut both = record();
        both.loaded.push(".include cards/tt_025C_1v80/nfet_01v8.spice".into());
        assert!(both.check("case_dff", "tt_025C_1v80", &expected).is_err());
        // another process section of the kit, another cell or another corner is refused
        let mut section = record();
        section.loaded[0] = KIT.replace(" tt", " ss");
        assert!(section.check("case_dff", "tt_025C_1v80", &expected).is_err());
        assert!(record().check("other_dff", "tt_025C_1v80", &expected).is_err());
        assert!(record().check("case_dff", "tt_125C_1v80", &expected).is_err());
    }

    #[test]
    fn a_record_takes_its_files_from_the_runs_in_portable_form() {
        let (root, here) = (Path::new("/opt/pdk"), Path::new("/work/project"));
        let loaded = vec![".lib /opt/pdk/nokit/libs.tech/combined/sky130.lib.spice tt".to_string(), ".include /work/project/build/extracted/case_dff.spice".to_string()];
        let mut values = record().values;
        for v in &mut values {
            v.loaded = loaded.clone();
        }
        let made = Record::of("case_dff", "tt_025C_1v80", values.clone(), Vec::new(), root, here).unwrap();
        assert_eq!(made.loaded, [KIT, CELL]);
        assert_eq!(portable(".include /elsewhere/x.spice", root, here), ".include /elsewhere/x.spice");
        assert_eq!(portable(".include cards/x.spice", root, here), ".include cards/x.spice");
        // searches that loaded different files make no record, in either order
        let mut mixed = values.clone();
        mixed[1].loaded = vec![".include /work/project/cards/tt_025C_1v80/nfet_01v8.spice".into()];
        assert!(Record::of("case_dff", "tt_025C_1v80", mixed.clone(), Vec::new(), root, here).is_err());
        mixed.reverse();
        assert!(Record::of("case_dff", "tt_025C_1v80", mixed, Vec::new(), root, here).is_err());
        assert!(Record::of("case_dff", "tt_025C_1v80", Vec::new(), Vec::new(), root, here).is_err());
    }

    #[test]
    fn record_values_that_no_written_table_holds_are_reported() {
        let record = record();
        let recovery = record.values[0].request;
        let pulse = record.values[1].request;
        assert_eq!(unmatched(&record, &[(recovery, -2e-10), (pulse.point(), 1.5e-10)]), None);
        let line = unmatched(&record, &[(recovery, -2e-10)]).unwrap();
        assert!(line.starts_with("1 values") && line.contains("clock_high.captures0"), "{line}");
    }
}
