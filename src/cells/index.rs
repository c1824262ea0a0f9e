use std::collections::BTreeMap;

use anyhow::{Context, Result, anyhow, bail};
use liberty_db::{DefaultCtx, Library};

use crate::cells::bench::{Flop, same};
use crate::cells::constraint::{Kind, Request, State};
use crate::cells::liberty::{CellView, ConstraintOut, Table2, merge_index};
use crate::config::Config;

/// The same table point in the same state.
pub fn same_request(a: &Request, b: &Request) -> bool {
    a.same_point(b) && a.state == b.state
}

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
    groups_on(view, flop, indices(view, flop, points)?, values, time_scale)
}

/// The Liberty groups of a sample view: every table cut to the rows at the sampled related
/// transitions (in the library's time unit).
pub fn sampled_groups(view: &CellView, flop: &Flop, values: &[(Request, f64)], time_scale: f64, points: &Points, rows: &[f64]) -> Result<Vec<ConstraintOut>> {
    groups_on(view, flop, sampled_indices(view, flop, points, rows)?, values, time_scale)
}

/// The related transitions of the sample's rows, in the library's time unit.
pub fn sample_rows(config: &Config, time_scale: f64) -> Vec<f64> {
    config.liberty.sample_related.iter().map(|ns| ns * 1e-9 / time_scale).collect()
}

/// One request a table point, in the order first met.
pub fn points_of(requests: Vec<Request>) -> Vec<Request> {
    let mut out: Vec<Request> = Vec::new();
    for request in requests {
        if !out.iter().any(|r| r.same_point(&request)) {
            out.push(request.point());
        }
    }
    out
}

/// Each index cut to the sampled related transitions, every one of which it must hold.
pub fn sampled_indices(view: &CellView, flop: &Flop, points: &Points, rows: &[f64]) -> Result<Vec<Index>> {
    let mut out = Vec::new();
    for mut index in indices(view, flop, points)? {
        if let Some(row) = rows.iter().find(|row| !index.related.iter().any(|a| same(*a, **row))) {
            bail!("{}: the {} index has no related transition {row}, which the sample rebuilds", view.name, index.kind.name());
        }
        index.related.retain(|a| rows.iter().any(|row| same(*a, *row)));
        out.push(index);
    }
    Ok(out)
}

/// The searches of a sample view: those at the sampled related transitions (in the library's
/// time unit), every one of which each index must hold.
pub fn sampled_requests(view: &CellView, flop: &Flop, time_scale: f64, points: &Points, rows: &[f64]) -> Result<Vec<Request>> {
    let mut out = Vec::new();
    for index in sampled_indices(view, flop, points, rows)? {
        requests_on(&index, &index.related, &index.constrained, time_scale, &mut out);
    }
    Ok(out)
}

fn groups_on(view: &CellView, flop: &Flop, indices: Vec<Index>, values: &[(Request, f64)], time_scale: f64) -> Result<Vec<ConstraintOut>> {
    let mut out: Vec<ConstraintOut> = Vec::new();
    for index in indices {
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

/// The fitted-card searches of a cell, one job a table row: the consecutive searches of one kind,
/// state and related transition, in their order, so that each starts from the row's passing ends
/// before it. A pulse width is searched alone.
pub fn rows(requests: &[Request]) -> Vec<Vec<Request>> {
    let mut out: Vec<Vec<Request>> = Vec::new();
    for request in requests {
        match out.last_mut() {
            Some(row) if !request.kind.is_pulse() && row[0].kind == request.kind && row[0].state == request.state && same(row[0].related, request.related) => row.push(*request),
            _ => out.push(vec![*request]),
        }
    }
    out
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    use crate::cells::liberty::Shipped;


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
                notes: Vec::new(),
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
    fn the_fitted_searches_run_a_table_row_a_job_in_order() {
        let at = |kind: Kind, related: f64, constrained: f64, state: State| Request { kind, related, constrained, state };
        let requests = vec![
            at(Kind::Recovery, 0.01e-9, 0.01e-9, State::Any),
            at(Kind::Recovery, 0.01e-9, 0.5e-9, State::Any),
            at(Kind::Recovery, 0.5e-9, 0.01e-9, State::Any),
            at(Kind::SetupRise, 0.5e-9, 0.01e-9, State::Any),
            at(Kind::SetupFall, 0.5e-9, 0.01e-9, State::Any),
            at(Kind::SetupFall, 0.5e-9, 0.5e-9, State::Any),
            at(Kind::ClockHigh, 0.01e-9, 0.01e-9, State::Captures(true)),
            at(Kind::ClockHigh, 0.01e-9, 0.01e-9, State::Captures(false)),
        ];
        let grouped = rows(&requests);
        assert_eq!(grouped.iter().map(Vec::len).collect::<Vec<_>>(), vec![2, 1, 1, 2, 1, 1]);
        // nothing is lost or reordered
        assert_eq!(grouped.concat(), requests);
        assert!(rows(&[]).is_empty());
    }

    #[test]
    fn a_sample_keeps_the_rows_at_its_related_transitions_and_refuses_one_an_index_lacks() {
        let (_, view, flop) = case();
        let every = Points::every();
        // 1.2 ns is on every shipped index of the case
        let rows = [1.2];
        let sampled = sampled_requests(&view, &flop, 1e-9, &every, &rows).unwrap();
        let all = requests(&view, &flop, 1e-9, &every).unwrap();
        let kept: Vec<Request> = all.iter().copied().filter(|r| same(r.related, 1.2e-9)).collect();
        assert_eq!(sampled, kept);
        assert!(sampled.iter().any(|r| r.kind == Kind::ClearLow) && sampled.iter().any(|r| r.kind == Kind::Recovery && same(r.constrained, 1.1e-9)));
        assert_eq!(points_of(sampled.clone()).len(), sampled.iter().filter(|r| r.state == r.kind.states()[0]).count());
        // 0.02 ns is on the clock's and the data's indices but not on the clear pulse's
        let error = format!("{:#}", sampled_indices(&view, &flop, &every, &[0.02]).unwrap_err());
        assert!(error.contains("clear low pulse") && error.contains("0.02"), "{error}");
        assert!(sampled_requests(&view, &flop, 1e-9, &every, &[0.5]).is_err());
        // both rows in either order of the index
        let both = sampled_indices(&view, &flop, &every, &[1.2, 0.02]);
        assert!(both.is_err());
        let cut = sampled_indices(&view, &flop, &Points { written: vec!["recovery".into()], added: BTreeMap::new() }, &[0.02, 1.2]).unwrap();
        assert_eq!(cut[0].related, vec![0.02, 1.2]);
        // the groups of a view hold only the sampled rows, and a missing value fails
        let values: Vec<(Request, f64)> = points_of(all.clone()).into_iter().enumerate().map(|(k, r)| (r, k as f64 * 1e-12)).collect();
        let groups = sampled_groups(&view, &flop, &values, 1e-9, &every, &rows).unwrap();
        assert!(groups.iter().all(|g| g.related_slews == vec![1.2]));
        assert!(groups.iter().all(|g| g.tables.iter().all(|(_, table)| table.len() == 1)));
        let short: Vec<(Request, f64)> = values.iter().copied().filter(|(r, _)| !(r.kind == Kind::Removal && same(r.related, 1.2e-9))).collect();
        assert!(sampled_groups(&view, &flop, &short, 1e-9, &every, &rows).is_err());
        sampled_groups(&view, &flop, &short, 1e-9, &Points { written: vec!["recovery".into()], added: BTreeMap::new() }, &rows).unwrap();
    }
}
