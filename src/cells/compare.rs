use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use liberty_db::{DefaultCtx, Library};
use serde::{Deserialize, Serialize};

use crate::cells::bench::{Flop, same};
use crate::cells::constraint::{Kind, Request, Value};
use crate::cells::liberty::{CellView, ConstraintOut, Shipped};
use crate::config::{Config, pdk_root};

/// How far the fitted cards' constraints may lie from the full models'.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bounds {
    /// recovery and removal (s)
    pub offset: f64,
    /// pulse width: a share of the full-model value (%) or a floor (s), whichever is larger
    pub pulse_pct: f64,
    pub pulse_floor: f64,
}

impl Bounds {
    pub fn of(config: &Config) -> Bounds {
        let lib = &config.liberty;
        Bounds { offset: lib.compare_ps * 1e-12, pulse_pct: lib.compare_pulse_pct, pulse_floor: lib.compare_pulse_ps * 1e-12 }
    }

    pub fn allowed(&self, kind: Kind, direct: f64) -> f64 {
        if kind.is_pulse() { (self.pulse_pct / 100.0 * direct.abs()).max(self.pulse_floor) } else { self.offset }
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

/// The full-model runs of one cell at one corner, as `ifcard liberty` writes them.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Direct {
    pub cell: String,
    pub corner: String,
    pub models: String,
    pub values: Vec<Value>,
}

pub fn direct_path(folder: &Path, corner: &str, cell: &str) -> PathBuf {
    folder.join(corner).join(format!("{cell}.json"))
}

pub fn read_direct(path: &Path) -> Result<Direct> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the full-model runs {}", path.display()))?;
    let direct: Direct = serde_json::from_str(&text).with_context(|| format!("{} is not a record of full-model runs", path.display()))?;
    if direct.values.iter().any(|v| !v.value.is_finite()) {
        bail!("{} holds a value that is not a number", path.display());
    }
    Ok(direct)
}

fn same_request(a: &Request, b: &Request) -> bool {
    a.kind == b.kind && same(a.related, b.related) && same(a.constrained, b.constrained)
}

/// Pairs every fitted value with the full-model value of the same request.
pub fn compare(fitted: &[(Request, f64)], direct: &[Value], bounds: &Bounds) -> Result<Vec<Comparison>> {
    let mut out = Vec::new();
    for (request, value) in fitted {
        let matches: Vec<&Value> = direct.iter().filter(|d| same_request(&d.request, request)).collect();
        let [full] = matches.as_slice() else {
            bail!(
                "{} full-model values for {} at related {:.4} ns, constrained {:.4} ns, where one is needed",
                matches.len(),
                request.kind.name(),
                request.related * 1e9,
                request.constrained * 1e9
            );
        };
        out.push(Comparison { request: *request, fitted: *value, direct: full.value, allowed: bounds.allowed(request.kind, full.value) });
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
    }
}

/// The requests of every constraint of a cell, on the shipped indices (in s).
pub fn requests(view: &CellView, flop: &Flop, time_scale: f64) -> Result<Vec<Request>> {
    let mut out = Vec::new();
    for kind in Kind::ALL {
        let (pin, related, _) = pins(kind, flop);
        let (timing_type, table) = kind.liberty();
        let group = view.constraint(&pin, timing_type, &related)?;
        let present = if table == "rise_constraint" { group.rise } else { group.fall };
        if !present {
            bail!("{}: the shipped {timing_type} of {pin} has no {table}, so the {} index is unknown", view.name, kind.name());
        }
        for &a in &group.related_slews {
            if kind.is_pulse() {
                out.push(Request { kind, related: a * time_scale, constrained: a * time_scale });
            } else {
                if group.constrained_slews.is_empty() {
                    bail!("{}: the shipped {timing_type} of {pin} has no constrained index", view.name);
                }
                for &b in &group.constrained_slews {
                    out.push(Request { kind, related: a * time_scale, constrained: b * time_scale });
                }
            }
        }
    }
    Ok(out)
}

/// The Liberty groups of the values, in the library's time unit.
pub fn groups(view: &CellView, flop: &Flop, values: &[(Request, f64)], time_scale: f64) -> Result<Vec<ConstraintOut>> {
    let mut out: Vec<ConstraintOut> = Vec::new();
    for kind in Kind::ALL {
        let (pin, related, related_output) = pins(kind, flop);
        let (timing_type, table) = kind.liberty();
        let group = view.constraint(&pin, timing_type, &related)?;
        let columns: Vec<f64> = if kind.is_pulse() { vec![f64::NAN] } else { group.constrained_slews.clone() };
        let mut rows = Vec::new();
        for &a in &group.related_slews {
            let mut row = Vec::new();
            for &b in &columns {
                let request = Request { kind, related: a * time_scale, constrained: if kind.is_pulse() { a * time_scale } else { b * time_scale } };
                let found = values
                    .iter()
                    .find(|(r, _)| same_request(r, &request))
                    .ok_or_else(|| anyhow!("no {} value at related {a}, constrained {b}", kind.name()))?;
                row.push(found.1 / time_scale);
            }
            rows.push(row);
        }
        let constrained = if kind.is_pulse() { Vec::new() } else { group.constrained_slews.clone() };
        match out.iter_mut().find(|g| g.pin == pin && g.related == related && g.timing_type == timing_type) {
            Some(existing) => existing.tables.push((table, rows)),
            None => out.push(ConstraintOut { pin, related, timing_type: timing_type.into(), related_output, related_slews: group.related_slews.clone(), constrained_slews: constrained, tables: vec![(table, rows)] }),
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
                        out.push((Request { kind, related: a * time_scale, constrained: b * time_scale }, table.values[i * columns + j] * time_scale));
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
    pub lib: PathBuf,
    pub direct: PathBuf,
    pub pending: PathBuf,
}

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

/// Compares every written constraint with the full-model runs and prints every point. A written
/// point that misses fails, and so does a fragment short of a constraint, a fragment absent
/// without its pending row, and a pending row whose fragment is written.
pub fn run(config: &Config, options: &Options) -> Result<()> {
    let corners = config.selected(&options.corners)?;
    let shipped = Shipped::open(&pdk_root().join(&config.kit).join(&config.liberty.library))?;
    let header = shipped.header()?;
    let scale = header.time.scale;
    let bounds = Bounds::of(config);
    let pending = std::fs::read_to_string(&options.pending).with_context(|| format!("cannot read {}", options.pending.display()))?;
    let rows = pending_rows(&pending).with_context(|| options.pending.display().to_string())?;
    let mut failures = Vec::new();
    let mut points = 0;
    println!("{HEADING}");
    for cell in &config.liberty.cells {
        let view = shipped.cell(cell)?;
        let flop = Flop::of(&view)?;
        let requests = requests(&view, &flop, scale)?;
        for corner in &corners {
            let direct = read_direct(&direct_path(&options.direct, &corner.name, cell))?;
            if direct.cell != *cell || direct.corner != corner.name {
                bail!("the full-model record for {cell} at {} names {} at {}", corner.name, direct.cell, direct.corner);
            }
            let path = options.lib.join(&corner.name).join(format!("{cell}.lib"));
            let present = path.try_exists().with_context(|| format!("cannot look for {}", path.display()))?;
            if let Some(failure) = presence(cell, &corner.name, present, &rows, &options.pending) {
                failures.push(failure);
            }
            if !present {
                println!("{:<14} no fragment of {cell}", corner.name);
                continue;
            }
            let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
            let written = written(&text, cell, &flop, scale).with_context(|| path.display().to_string())?;
            if let Err(error) = complete(&written, &requests) {
                failures.push(format!("{}: {error}", path.display()));
            }
            let comparisons = compare(&written, &direct.values, &bounds).with_context(|| format!("{cell} at {}", corner.name))?;
            for comparison in &comparisons {
                println!("{}", line(&corner.name, comparison));
                points += 1;
                if !comparison.passes() {
                    failures.push(format!("{cell} at {}: {}", corner.name, line(&corner.name, comparison)));
                }
            }
        }
    }
    println!("{points} points compared, bounds {} ps for recovery and removal, {} % or {} ps for pulse width", bounds.offset * 1e12, bounds.pulse_pct, bounds.pulse_floor * 1e12);
    if !failures.is_empty() {
        bail!("ifcard compare:\n  {}", failures.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn request(kind: Kind) -> Request {
        Request { kind, related: 0.01e-9, constrained: 0.5e-9 }
    }

    fn value(request: Request, value: f64) -> Value {
        Value { request, value, pass: 0.0, fail: 0.0, swing: 0.0, pushout: false, reference: None, trials: 17, halted: 0, seconds: 0.0 }
    }

    const BOUNDS: Bounds = Bounds { offset: 3e-12, pulse_pct: 5.0, pulse_floor: 2e-12 };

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
    fn pulse_width_holds_5_percent_or_2_ps() {
        let kind = Kind::ClockHigh;
        // 5 % of 200 ps is 10 ps
        for (fitted, passes) in [(209.99e-12, true), (210.01e-12, false), (190.01e-12, true), (189.99e-12, false)] {
            let found = compare(&[(request(kind), fitted)], &[value(request(kind), 200e-12)], &BOUNDS).unwrap();
            assert_eq!(found[0].passes(), passes, "{fitted:e}");
        }
        // below 40 ps the 2 ps floor rules
        for (fitted, passes) in [(31.99e-12, true), (32.01e-12, false)] {
            let found = compare(&[(request(kind), fitted)], &[value(request(kind), 30e-12)], &BOUNDS).unwrap();
            assert_eq!(found[0].passes(), passes, "{fitted:e}");
        }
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
        let all = requests(&view, &flop, 1e-9).unwrap();
        let count = |kind: Kind| all.iter().filter(|r| r.kind == kind).count();
        assert_eq!([count(Kind::Recovery), count(Kind::Removal), count(Kind::ClockHigh), count(Kind::ClockLow), count(Kind::ClearLow)], [4, 4, 2, 2, 2]);
        assert!(all.iter().any(|r| r.kind == Kind::Recovery && same(r.related, 1.2e-9) && same(r.constrained, 0.03e-9)));
        assert!(all.iter().any(|r| r.kind == Kind::ClearLow && same(r.related, 0.04e-9)));
        // a cell without a clear pulse group cannot be searched
        let mut other = view.clone();
        other.constraints.retain(|c| !(c.pin == "RB" && c.kind == "min_pulse_width"));
        assert!(requests(&other, &flop, 1e-9).is_err());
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
                loads: &[0.001, 0.1],
                inputs: Vec::new(),
                outputs: Vec::new(),
                constraints,
            }
            .render()
            .unwrap()
        };
        let all = requests(&view, &flop, 1e-9).unwrap();
        let values: Vec<(Request, f64)> = all.iter().enumerate().map(|(k, r)| (*r, (k as f64 + 1.0) * 1e-11 - 5e-11)).collect();
        let text = fragment(groups(&view, &flop, &values, 1e-9).unwrap());
        let back = written(&text, "case_dff", &flop, 1e-9).unwrap();
        assert_eq!(back.len(), values.len());
        for (request, value) in &values {
            let found = back.iter().find(|(r, _)| same_request(r, request)).unwrap();
            assert!((found.1 - value).abs() < 1e-19, "{request:?}: {} against {value}", found.1);
        }
        complete(&back, &all).unwrap();
        // without the removal group, or without the clock low table, the fragment is short
        let mut short = groups(&view, &flop, &values, 1e-9).unwrap();
        short.retain(|g| g.timing_type != "removal_rising");
        let back = written(&fragment(short), "case_dff", &flop, 1e-9).unwrap();
        let error = format!("{:#}", complete(&back, &all).unwrap_err());
        assert!(error.contains("removal") && !error.contains("recovery"), "{error}");
        let mut short = groups(&view, &flop, &values, 1e-9).unwrap();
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
        assert!(groups(&view, &flop, &values[1..], 1e-9).is_err());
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
        let recovery = Comparison { request: Request { kind: Kind::Recovery, related: 0.02e-9, constrained: 1.1e-9 }, fitted: -196.0e-12, direct: -199.85e-12, allowed: 3e-12 };
        assert_eq!(miss_text(&recovery, &flop), "recovery +3.85 ps against the full models (CK 0.0200 ns, RB 1.1000 ns), bound 3.00 ps");
        let pulse = Comparison { request: Request { kind: Kind::ClearLow, related: 0.04e-9, constrained: 0.04e-9 }, fitted: 300e-12, direct: 320e-12, allowed: 16e-12 };
        assert_eq!(miss_text(&pulse, &flop), "clear low pulse -20.00 ps against the full models (RB 0.0400 ns), bound 16.00 ps");
    }

    #[test]
    fn a_missing_or_garbled_record_fails() {
        let folder = std::env::temp_dir().join(format!("ifcard_direct_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(read_direct(&folder.join("absent.json")).is_err());
        let path = folder.join("garbled.json");
        std::fs::write(&path, "{\"cell\": \"c\", \"corner\": \"k\", \"models\": \"m\", \"values\": [").unwrap();
        assert!(read_direct(&path).is_err());
        let record = Direct { cell: "c".into(), corner: "k".into(), models: "m".into(), values: vec![value(request(Kind::Recovery), -2e-10)] };
        std::fs::write(&path, serde_json::to_string(&record).unwrap()).unwrap();
        assert_eq!(read_direct(&path).unwrap().values.len(), 1);
        std::fs::write(&path, serde_json::to_string(&record).unwrap().replace("-2e-10", "\"x\"")).unwrap();
        assert!(read_direct(&path).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
