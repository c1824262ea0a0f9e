use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::cells::bench::{Flop, same};
use crate::cells::constraint::{Kind, Request, Value, merged};
use crate::cells::index::{Points, between_requests, complete, pins, points_of, same_request, sample_rows, sampled_requests, table_of, table_points, written};
use crate::cells::liberty::Shipped;
use crate::cells::record::{BetweenRecord, Record, between_path, expected_card_loaded, expected_loaded, read_between, read_record, record_path, written_capacitance};
use crate::cells::record::{SAMPLE, against_committed, covers, digest, entries, netlist_path, record_entries, tie_view};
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

// TIES TO WHAT MADE THE FILES AND TO THE SAMPLE

/// The digest lines of a committed fragment, full-model record and between record against those
/// of what would make them now; each file that differs is named with the inputs that changed.
pub fn provenance(config: &Config, corner: &Corner, cell: &str, lib: &Path, between: &Path, failures: &mut Vec<String>) {
    let now = match digest::made(config, corner, cell, &config.cards, &netlist_path(config, cell)) {
        Ok(now) => now,
        Err(error) => {
            failures.push(format!("{cell} at {}: what makes its files cannot be digested: {error:#}", corner.name));
            return;
        }
    };
    let fragment = lib.join(&corner.name).join(format!("{cell}.lib"));
    let files = [(fragment.clone(), fragment.exists()), (record_path(lib, &corner.name, cell), true), (between_path(between, &corner.name, cell), true)];
    for (path, wanted) in files {
        if !wanted {
            continue;
        }
        let read = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display())).and_then(|text| digest::read(&text));
        match read {
            Ok(committed) => {
                let stale = digest::stale(&committed, &now);
                if !stale.is_empty() {
                    failures.push(format!("{} is stale, remake it with make lib: {}", path.display(), stale.join("; ")));
                }
            }
            Err(error) => failures.push(format!("{}: {error:#}", path.display())),
        }
    }
}

/// The committed views of a sample pair against the committed fragment and record they were cut
/// from. A record view is needed always, a fragment view exactly where the fragment is written.
pub fn tie_views(cell: &str, corner: &str, lib: &Path, rows: &[f64], time_scale: f64, failures: &mut Vec<String>) {
    let views = lib.join(SAMPLE);
    let (fragment, fragment_view) = (lib.join(corner).join(format!("{cell}.lib")), views.join(corner).join(format!("{cell}.lib")));
    match (fragment.exists(), fragment_view.exists()) {
        (true, true) => {
            let pair = (|| -> Result<Vec<String>> {
                let whole = entries(&std::fs::read_to_string(&fragment)?, cell).with_context(|| fragment.display().to_string())?;
                let cut = entries(&std::fs::read_to_string(&fragment_view)?, cell).with_context(|| fragment_view.display().to_string())?;
                Ok(tie_view(&cut, &whole, rows))
            })();
            match pair {
                Ok(misses) => failures.extend(misses.into_iter().map(|m| format!("{} against {}: {m}", fragment_view.display(), fragment.display()))),
                Err(error) => failures.push(format!("{error:#}")),
            }
        }
        (true, false) => failures.push(format!("{} is written and its sample view {} is missing", fragment.display(), fragment_view.display())),
        (false, true) => failures.push(format!("{} is a view of a fragment that is left out", fragment_view.display())),
        (false, false) => {}
    }
    let (record, record_view) = (record_path(lib, corner, cell), record_path(&views, corner, cell));
    // a record names its transitions in ns
    let rows_ns: Vec<f64> = rows.iter().map(|r| r * time_scale / 1e-9).collect();
    let pair = read_record(&record).and_then(|whole| Ok((whole, read_record(&record_view)?)));
    match pair {
        Ok((whole, cut)) => {
            let misses = tie_view(&record_entries(&cut), &record_entries(&whole), &rows_ns);
            failures.extend(misses.into_iter().map(|m| format!("{} against {}: {m}", record_view.display(), record.display())));
        }
        Err(error) => failures.push(format!("{error:#}")),
    }
}

/// The fresh views of a sample pair against the committed ones: every time within `time` and
/// every capacitance within `capacitance` (in the library's units, the record's in ps and fF).
#[allow(clippy::too_many_arguments)]
pub fn against_committed_views(cell: &str, corner: &str, fresh: &Path, committed: &Path, time: f64, capacitance: f64, listed: bool, failures: &mut Vec<String>) {
    let (fresh, committed) = (fresh.join(SAMPLE), committed.join(SAMPLE));
    let fragment = |folder: &Path| folder.join(corner).join(format!("{cell}.lib"));
    match (fragment(&fresh).exists(), fragment(&committed).exists()) {
        (true, true) => {
            let pair = (|| -> Result<Vec<String>> {
                let new = entries(&std::fs::read_to_string(fragment(&fresh))?, cell).with_context(|| fragment(&fresh).display().to_string())?;
                let old = entries(&std::fs::read_to_string(fragment(&committed))?, cell).with_context(|| fragment(&committed).display().to_string())?;
                Ok(against_committed(&new, &old, time, capacitance))
            })();
            match pair {
                Ok(misses) => failures.extend(misses.into_iter().map(|m| format!("{}: {m}", fragment(&fresh).display()))),
                Err(error) => failures.push(format!("{error:#}")),
            }
        }
        (false, false) if listed => {}
        (new, old) => failures.push(format!("the fresh view {} {} and the committed view {} {}", fragment(&fresh).display(), if new { "is written" } else { "is missing" }, fragment(&committed).display(), if old { "is written" } else { "is missing" })),
    }
    let (new, old) = (record_path(&fresh, corner, cell), record_path(&committed, corner, cell));
    match read_record(&new).and_then(|a| Ok((a, read_record(&old)?))) {
        Ok((a, b)) => {
            let misses = against_committed(&record_entries(&a), &record_entries(&b), time * 1e3, capacitance * 1e3);
            failures.extend(misses.into_iter().map(|m| format!("{}: {m}", new.display())));
        }
        Err(error) => failures.push(format!("{error:#}")),
    }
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
    let sample_rows = sample_rows(config, scale);
    let view_time = config.liberty.resolution_ps * 1e-12 / scale;
    let view_capacitance = config.liberty.sample_capacitance_ff * 1e-15 / header.capacitance.scale;
    for cell in &config.liberty.cells {
        let view = shipped.cell(cell)?;
        let flop = Flop::of(&view)?;
        // the sample judges its fresh views, cut to the sampled rows
        let table_points = if options.sample { points_of(sampled_requests(&view, &flop, scale, added, &sample_rows)?) } else { table_points(&view, &flop, scale, added)? };
        let between_wanted = between_requests(&view, &flop, scale, added)?;
        for corner in config.corners_of(cell, &options.corners, options.sample)? {
            let folder = if options.sample { options.lib.join(SAMPLE) } else { options.lib.clone() };
            let absent = absent_row(cell, &corner.name);
            let listed = rows.iter().any(|r| stands_for(r, &absent));
            // a sample pair left out of its corner is still rebuilt and printed, but not judged
            let mut failures_here = Vec::new();
            let failures = if options.sample && listed { &mut failures_here } else { &mut failures };
            if !options.sample {
                provenance(config, corner, cell, &options.lib, &options.between, failures);
                if config.is_sampled(cell, &corner.name) {
                    tie_views(cell, &corner.name, &options.lib, &sample_rows, scale, failures);
                }
            } else {
                against_committed_views(cell, &corner.name, &options.lib, &config.liberty.out, view_time, view_capacitance, listed, failures);
            }
            let record_path = record_path(&folder, &corner.name, cell);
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
            let path = folder.join(&corner.name).join(format!("{cell}.lib"));
            let present = path.try_exists().with_context(|| format!("cannot look for {}", path.display()))?;
            if options.sample && listed {
                let reason = pending.lines().find(|l| l.split_whitespace().next().is_some_and(|key| stands_for(key, &absent))).unwrap_or_default();
                println!("{:<14} {cell} is listed as left out: {}", corner.name, reason.split_once(char::is_whitespace).map(|(_, r)| r.trim()).unwrap_or(""));
                println!("{:<14} the fresh view of {cell} {}; what follows is printed beside the listed error and not judged", corner.name, if present { "is written" } else { "is left out too" });
            } else if let Some(failure) = presence(cell, &corner.name, present, &rows, &options.pending) {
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
            // the fresh sample's rows are judged there through the committed fragment
            if options.sample {
                for failure in &failures_here {
                    println!("{:<14} not judged: {failure}", corner.name);
                }
                continue;
            }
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
    use crate::cells::constraint::State;
    use crate::cells::record::bare;

    const KIT: &str = ".lib $PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice tt";
    const CELL: &str = ".include build/extracted/case_dff.spice";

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

    fn case() -> (Shipped, crate::cells::liberty::CellView, Flop) {
        let shipped = Shipped::parse(include_str!("../../tests/cases/liberty/header.lib"), Path::new("header.lib")).unwrap();
        let view = shipped.cell("case_dff").unwrap();
        let flop = Flop::of(&view).unwrap();
        (shipped, view, flop)
    }

    #[test]
    fn a_miss_names_its_pins_point_and_bound() {
        let (_, _, flop) = case();
        let recovery = Comparison { request: Request { kind: Kind::Recovery, related: 0.02e-9, constrained: 1.1e-9, state: State::Any }, fitted: -196.0e-12, direct: -199.85e-12, allowed: 3e-12 };
        assert_eq!(miss_text(&recovery, &flop), "recovery +3.85 ps against the full models (CK 0.0200 ns, RB 1.1000 ns), bound 3.00 ps");
        let pulse = Comparison { request: Request { kind: Kind::ClearLow, related: 0.04e-9, constrained: 0.04e-9, state: State::Any }, fitted: 300e-12, direct: 320e-12, allowed: 16e-12 };
        assert_eq!(miss_text(&pulse, &flop), "clear low pulse -20.00 ps against the full models (RB 0.0400 ns), bound 16.00 ps");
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
    fn record_values_that_no_written_table_holds_are_reported() {
        let record = record();
        let recovery = record.values[0].request;
        let pulse = record.values[1].request;
        assert_eq!(unmatched(&record, &[(recovery, -2e-10), (pulse.point(), 1.5e-10)]), None);
        let line = unmatched(&record, &[(recovery, -2e-10)]).unwrap();
        assert!(line.starts_with("1 values") && line.contains("clock_high.captures0"), "{line}");
    }
}
