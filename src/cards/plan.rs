use std::collections::BTreeMap;
use std::fmt;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::cards::kit::{BIN_TOLERANCE_M, Model, Subckt};
use crate::config::{Device, Fit};

/// Probe sizes sit this far inside a bin edge, past ngspice's 1 nm tolerance, so that each one
/// runs in the bin it probes.
pub const PROBE_INSET_UM: f64 = 0.002;

/// Probe points along each axis of a bin, so that a narrowed edge moves by a third of the span.
pub const PROBE_POINTS: usize = 4;

/// A bin's range of drawn W and L in um.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Span {
    pub w: [f64; 2],
    pub l: [f64; 2],
}

pub fn round_size(value: f64) -> f64 {
    (value * 1e4).round() / 1e4
}

impl Span {
    pub fn of(model: &Model) -> Result<Span> {
        let um = |name: &str| -> Result<f64> { Ok(round_size(model.number(name)? * 1e6)) };
        let span = Span { w: [um("wmin")?, um("wmax")?], l: [um("lmin")?, um("lmax")?] };
        if !(span.w[0] < span.w[1] && span.l[0] < span.l[1]) {
            bail!("bin {} has an empty range {span}", model.name);
        }
        Ok(span)
    }

    /// Whether ngspice runs a size in this range, 1 nm past each edge included.
    pub fn covers(&self, size: [f64; 2]) -> bool {
        let slack = BIN_TOLERANCE_M * 1e6 + 1e-9;
        size[0] >= self.w[0] - slack && size[0] <= self.w[1] + slack && size[1] >= self.l[0] - slack && size[1] <= self.l[1] + slack
    }

    pub fn contains_span(&self, other: &Span) -> bool {
        other.w[0] >= self.w[0] - 1e-9 && other.w[1] <= self.w[1] + 1e-9 && other.l[0] >= self.l[0] - 1e-9 && other.l[1] <= self.l[1] + 1e-9
    }

    fn insets(&self, fraction: f64) -> (f64, f64) {
        let inset = |range: [f64; 2]| round_size((fraction * (range[1] - range[0])).max(PROBE_INSET_UM));
        (inset(self.w), inset(self.l))
    }

    /// The four fit sizes near the corners of the range.
    pub fn edges(&self, fraction: f64) -> Vec<[f64; 2]> {
        let (iw, il) = self.insets(fraction);
        let ws = [round_size(self.w[0] + iw), round_size(self.w[1] - iw)];
        let ls = [round_size(self.l[0] + il), round_size(self.l[1] - il)];
        let mut out = Vec::new();
        for w in ws {
            for l in ls {
                out.push([w, l]);
            }
        }
        out
    }

    /// Strictly between the edge fit sizes in both axes.
    pub fn interior(&self, size: [f64; 2], fraction: f64) -> bool {
        let (iw, il) = self.insets(fraction);
        size[0] > self.w[0] + iw + 1e-9 && size[0] < self.w[1] - iw - 1e-9 && size[1] > self.l[0] + il + 1e-9 && size[1] < self.l[1] - il - 1e-9
    }

    pub fn probe_axis(range: [f64; 2]) -> Vec<f64> {
        let low = range[0] + PROBE_INSET_UM;
        let high = range[1] - PROBE_INSET_UM;
        (0..PROBE_POINTS).map(|k| round_size(low + (high - low) * k as f64 / (PROBE_POINTS - 1) as f64)).collect()
    }

    /// A grid over the whole range, edges included, on which the narrowing rule judges a bin.
    pub fn probes(&self) -> Vec<[f64; 2]> {
        let mut out = Vec::new();
        for w in Span::probe_axis(self.w) {
            for l in Span::probe_axis(self.l) {
                out.push([w, l]);
            }
        }
        out
    }
}

impl fmt::Display for Span {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "W {} to {} um, L {} to {} um", self.w[0], self.w[1], self.l[0], self.l[1])
    }
}

/// The model of an instance as ngspice reports it: its name as far as ngspice prints it, and its range.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Reported {
    pub name: String,
    pub span: Span,
}

impl Reported {
    pub fn from_range(name: String, range: [f64; 4]) -> Reported {
        let um = |v: f64| round_size(v * 1e6);
        Reported { name, span: Span { w: [um(range[2]), um(range[3])], l: [um(range[0]), um(range[1])] } }
    }

    /// Whether this is the bin `name` with the range `span`.
    pub fn is(&self, name: &str, span: &Span) -> bool {
        name.starts_with(&self.name) && self.span == *span
    }
}

/// One written bin: the range it declares, the sizes it is fitted on, held out at and probed at.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct BinPlan {
    pub name: String,
    pub declared: Span,
    pub span: Span,
    pub fit: Vec<[f64; 2]>,
    pub held: Vec<[f64; 2]>,
    pub probes: Vec<[f64; 2]>,
}

impl BinPlan {
    pub fn is_narrowed(&self) -> bool {
        self.span != self.declared
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FlavourPlan {
    pub flavour: String,
    pub bins: Vec<BinPlan>,
}

impl FlavourPlan {
    pub fn bin(&self, name: &str) -> Option<&BinPlan> {
        self.bins.iter().find(|b| b.name == name)
    }

    /// Every size that the plan simulates, each once.
    pub fn sizes(&self) -> Vec<[f64; 2]> {
        let mut out: Vec<[f64; 2]> = Vec::new();
        for bin in &self.bins {
            for size in bin.fit.iter().chain(&bin.held).chain(&bin.probes) {
                if !out.contains(size) {
                    out.push(*size);
                }
            }
        }
        out
    }
}

/// The kit's bins of a flavour, in the order the kit defines them.
pub fn kit_bins(subckt: &Subckt) -> Result<Vec<(String, Span)>> {
    subckt.models.iter().map(|m| Ok((m.name.clone(), Span::of(m)?))).collect()
}

/// The bin that ngspice selects: the last one defined that covers the size.
pub fn select(bins: &[(String, Span)], size: [f64; 2]) -> Option<usize> {
    (0..bins.len()).rev().find(|&k| bins[k].1.covers(size))
}

/// The least and greatest W and L over a flavour's bins.
fn reach(bins: &[(String, Span)]) -> ([f64; 2], [f64; 2]) {
    let mut w = [f64::INFINITY, f64::NEG_INFINITY];
    let mut l = [f64::INFINITY, f64::NEG_INFINITY];
    for (_, span) in bins {
        w = [w[0].min(span.w[0]), w[1].max(span.w[1])];
        l = [l[0].min(span.l[0]), l[1].max(span.l[1])];
    }
    (w, l)
}

fn show(size: [f64; 2]) -> String {
    format!("{}/{} um", size[0], size[1])
}

/// The plan of one flavour. `bins` are the kit's bins in their order, `narrowed` the ranges that
/// replace some of them.
pub fn plan(device: &Device, fit: &Fit, bins: &[(String, Span)], narrowed: &BTreeMap<String, Span>) -> Result<FlavourPlan> {
    let flavour = &device.flavour;
    let named = device.named_fit_sizes();

    // NAMED SIZES
    let mut written: Vec<usize> = Vec::new();
    for size in named.iter().chain(&device.held) {
        let Some(index) = select(bins, *size) else {
            let (w, l) = reach(bins);
            bail!("{flavour}: no bin of the kit covers W/L = {}; its bins reach W {} to {} um and L {} to {} um, not every pair of them", show(*size), w[0], w[1], l[0], l[1])
        };
        let covering: Vec<&str> = bins.iter().filter(|b| b.1.covers(*size)).map(|b| b.0.as_str()).collect();
        if covering.len() > 1 && !device.cells.contains(size) {
            bail!(
                "{flavour}: the size {} lies on the edge that bins {} share, and ngspice selects {}; a size that no cell uses must lie inside one bin",
                show(*size),
                covering.join(" and "),
                bins[index].0
            );
        }
        if named.contains(size) && !written.contains(&index) {
            written.push(index);
        }
    }
    written.sort();
    for size in &device.held {
        let index = select(bins, *size).unwrap();
        if !written.contains(&index) {
            bail!("{flavour}: the held-out size {} lies in bin {}, which no fitted size selects", show(*size), bins[index].0);
        }
    }
    for name in narrowed.keys() {
        if !written.iter().any(|&k| bins[k].0 == *name) {
            bail!("{flavour}: bin {name} is narrowed but not written");
        }
    }

    // BINS
    let mut out = Vec::new();
    for index in written {
        let (name, declared) = &bins[index];
        let span = narrowed.get(name).copied().unwrap_or(*declared);
        if !declared.contains_span(&span) {
            bail!("{flavour}: bin {name} cannot be narrowed to {span}, which reaches past its declared {declared}");
        }
        let mine = |size: &[f64; 2]| select(bins, *size) == Some(index);
        let own_named: Vec<[f64; 2]> = named.iter().filter(|s| mine(s)).copied().collect();
        let held: Vec<[f64; 2]> = device.held.iter().filter(|s| mine(s)).copied().collect();
        for size in own_named.iter().chain(&held) {
            if !span.covers(*size) {
                let kind = if device.cells.contains(size) { "cell" } else if held.contains(size) { "held-out" } else { "fit" };
                bail!("{flavour}: narrowing bin {name} to {span} leaves the {kind} size {} outside every bin", show(*size));
            }
        }
        let mut fit_sizes = own_named.clone();
        for size in span.edges(fit.edge_inset) {
            if select(bins, size) != Some(index) {
                bail!("{flavour}: the edge fit size {} of bin {name} runs in another bin", show(size));
            }
            if !fit_sizes.contains(&size) {
                fit_sizes.push(size);
            }
        }
        let bin = BinPlan { name: name.clone(), declared: *declared, span, fit: fit_sizes, held, probes: span.probes() };
        check_bin(flavour, &bin, fit.edge_inset)?;
        out.push(bin);
    }
    Ok(FlavourPlan { flavour: flavour.clone(), bins: out })
}

/// The rules a written bin must meet before it is fitted.
pub fn check_bin(flavour: &str, bin: &BinPlan, edge_inset: f64) -> Result<()> {
    let name = &bin.name;
    let mut lengths: Vec<f64> = bin.fit.iter().map(|s| s[1]).collect();
    let mut widths: Vec<f64> = bin.fit.iter().map(|s| s[0]).collect();
    lengths.sort_by(f64::total_cmp);
    lengths.dedup();
    widths.sort_by(f64::total_cmp);
    widths.dedup();
    if lengths.len() < 2 {
        bail!("{flavour}: bin {name} ({}) is fitted at one length, {} um, so its L terms are extrapolation", bin.span, lengths[0]);
    }
    if widths.len() < 2 {
        bail!("{flavour}: bin {name} ({}) is fitted at one width, {} um, so its W terms are extrapolation", bin.span, widths[0]);
    }
    let corners = bin.span.edges(edge_inset);
    let reach = |low: bool, axis: usize| {
        let target = if low { corners[0][axis] } else { corners[3][axis] };
        let values = if axis == 0 { &widths } else { &lengths };
        if low { values[0] <= target + 1e-9 } else { values[values.len() - 1] >= target - 1e-9 }
    };
    for (axis, word) in [(0, "W"), (1, "L")] {
        if !reach(true, axis) || !reach(false, axis) {
            bail!("{flavour}: the fit sizes of bin {name} do not reach both {word} edges of {}", bin.span);
        }
    }
    if !bin.held.iter().any(|s| bin.span.interior(*s, edge_inset)) {
        bail!("{flavour}: bin {name} ({}) has no held-out size inside it in both W and L", bin.span);
    }
    for size in &bin.held {
        if bin.fit.contains(size) {
            bail!("{flavour}: the held-out size {} of bin {name} is also a fit size", show(*size));
        }
    }
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub enum Narrowing {
    Keep,
    Narrow(Span),
    Impossible(String),
}

/// The largest part of a bin, bounded by its own edges or by probe lines, on which every probe
/// holds the limit and which still covers every size in `required`. A probe that passes keeps its
/// line inside; a failing edge line moves the edge to the next passing line.
pub fn narrowing(span: &Span, errors: &[([f64; 2], f64)], limit: f64, required: &[[f64; 2]]) -> Narrowing {
    let ws = Span::probe_axis(span.w);
    let ls = Span::probe_axis(span.l);
    let error_at = |w: f64, l: f64| errors.iter().find(|(s, _)| (s[0] - w).abs() < 1e-9 && (s[1] - l).abs() < 1e-9).map(|e| e.1);
    let mut missing = Vec::new();
    for &w in &ws {
        for &l in &ls {
            if error_at(w, l).is_none() {
                missing.push(format!("{w}/{l}"));
            }
        }
    }
    if !missing.is_empty() {
        return Narrowing::Impossible(format!("no probe result at {}", missing.join(", ")));
    }
    let passes = |i: usize, j: usize| error_at(ws[i], ls[j]).is_some_and(|e| e <= limit);
    if (0..ws.len()).all(|i| (0..ls.len()).all(|j| passes(i, j))) {
        return Narrowing::Keep;
    }
    let last = ws.len() - 1;
    let mut best: Option<(f64, Span)> = None;
    for i0 in 0..ws.len() {
        for i1 in i0 + 1..ws.len() {
            for j0 in 0..ls.len() {
                for j1 in j0 + 1..ls.len() {
                    if !(i0..=i1).all(|i| (j0..=j1).all(|j| passes(i, j))) {
                        continue;
                    }
                    let candidate = Span {
                        w: [if i0 == 0 { span.w[0] } else { ws[i0] }, if i1 == last { span.w[1] } else { ws[i1] }],
                        l: [if j0 == 0 { span.l[0] } else { ls[j0] }, if j1 == last { span.l[1] } else { ls[j1] }],
                    };
                    if !required.iter().all(|s| candidate.covers(*s)) {
                        continue;
                    }
                    let share = (candidate.w[1] - candidate.w[0]) / (span.w[1] - span.w[0]) * (candidate.l[1] - candidate.l[0]) / (span.l[1] - span.l[0]);
                    if best.as_ref().is_none_or(|(b, _)| share > *b + 1e-12) {
                        best = Some((share, candidate));
                    }
                }
            }
        }
    }
    match best {
        Some((_, narrowed)) => Narrowing::Narrow(narrowed),
        None => Narrowing::Impossible(format!("no part of the bin that holds {limit} % keeps every named size")),
    }
}

/// Plans of every device of a run, with the kit's bins.
pub fn plans(config: &crate::config::Config, kit: &crate::cards::kit::Kit, narrowed: &BTreeMap<(String, String), Span>) -> Result<Vec<FlavourPlan>> {
    let mut out = Vec::new();
    for device in &config.devices {
        let subckt = kit.subckt(&device.flavour)?;
        let bins = kit_bins(&subckt).with_context(|| format!("bins of {}", device.flavour))?;
        let mine: BTreeMap<String, Span> =
            narrowed.iter().filter(|((f, _), _)| *f == device.flavour).map(|((_, b), s)| (b.clone(), *s)).collect();
        out.push(plan(device, &config.fit, &bins, &mine)?);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;

    fn nfet_bins() -> Vec<(String, Span)> {
        let bin = |name: &str, w: [f64; 2], l: [f64; 2]| (name.to_string(), Span { w, l });
        vec![
            bin("nshort_model.32", [1.0, 3.0], [0.15, 0.18]),
            bin("nshort_model.39", [0.55, 1.0], [0.18, 0.25]),
            bin("nshort_model.40", [0.55, 1.0], [0.15, 0.18]),
            bin("nshort_model.47", [0.42, 0.55], [0.18, 0.25]),
            bin("nshort_model.48", [0.42, 0.55], [0.15, 0.18]),
        ]
    }

    fn nfet() -> (Device, Fit) {
        let config = Config::default_run().unwrap();
        let device = config.device("nfet_01v8").unwrap().clone();
        (device, config.fit.clone())
    }

    #[test]
    fn the_default_nfet_plan_fits_both_bins_across_their_range() {
        let (device, fit) = nfet();
        let plan = plan(&device, &fit, &nfet_bins(), &BTreeMap::new()).unwrap();
        let names: Vec<&str> = plan.bins.iter().map(|b| b.name.as_str()).collect();
        assert_eq!(names, ["nshort_model.40", "nshort_model.48"]);
        let upper = &plan.bins[0];
        for size in [[0.64, 0.15], [0.65, 0.15], [1.0, 0.15], [0.5725, 0.152], [0.9775, 0.178]] {
            assert!(upper.fit.contains(&size), "{size:?} in {:?}", upper.fit);
        }
        assert_eq!(upper.held, vec![[0.84, 0.15], [0.77, 0.166]]);
        let lower = &plan.bins[1];
        assert!(lower.fit.contains(&[0.42, 0.15]) && lower.fit.contains(&[0.5435, 0.178]));
        assert_eq!(lower.probes.len(), 16);
        assert!(lower.probes.contains(&[0.422, 0.152]) && lower.probes.contains(&[0.548, 0.178]));
    }

    #[test]
    fn a_bin_fitted_at_one_length_or_without_an_interior_held_size_is_refused() {
        let (device, fit) = nfet();
        let plan = plan(&device, &fit, &nfet_bins(), &BTreeMap::new()).unwrap();
        let mut bin = plan.bins[0].clone();
        bin.fit.retain(|s| s[1] == 0.15);
        let error = check_bin("nfet_01v8", &bin, fit.edge_inset).err().unwrap().to_string();
        assert!(error.contains("fitted at one length, 0.15 um"), "{error}");
        let mut bin = plan.bins[0].clone();
        bin.held.retain(|s| s[1] == 0.15);
        let error = check_bin("nfet_01v8", &bin, fit.edge_inset).err().unwrap().to_string();
        assert!(error.contains("no held-out size inside it"), "{error}");

        let mut device = device.clone();
        device.held.retain(|s| *s != [0.49, 0.163]);
        let error = super::plan(&device, &fit, &nfet_bins(), &BTreeMap::new()).err().unwrap().to_string();
        assert!(error.contains("nshort_model.48") && error.contains("no held-out size"), "{error}");
    }

    #[test]
    fn a_fit_size_on_a_shared_edge_that_no_cell_uses_is_refused() {
        let (mut device, fit) = nfet();
        device.fitted.push([0.55, 0.15]);
        let error = plan(&device, &fit, &nfet_bins(), &BTreeMap::new()).err().unwrap().to_string();
        assert!(error.contains("nshort_model.40 and nshort_model.48") && error.contains("ngspice selects nshort_model.48"), "{error}");
        // a cell may sit on a shared edge, as dfrtp_1's W = 1.0 um devices do
        let (device, _) = nfet();
        assert!(device.cells.contains(&[1.0, 0.15]));
        assert!(plan(&device, &fit, &nfet_bins(), &BTreeMap::new()).is_ok());
    }

    #[test]
    fn a_narrowing_that_leaves_a_cell_size_outside_is_refused() {
        let (device, fit) = nfet();
        let mut narrowed = BTreeMap::new();
        narrowed.insert("nshort_model.40".to_string(), Span { w: [0.65, 1.0], l: [0.15, 0.18] });
        let error = plan(&device, &fit, &nfet_bins(), &narrowed).err().unwrap().to_string();
        assert!(error.contains("cell size 0.64/0.15 um outside every bin"), "{error}");
        // a narrowing that keeps every named size is accepted, and the edges move with it
        narrowed.insert("nshort_model.40".to_string(), Span { w: [0.55, 1.0], l: [0.15, 0.17] });
        let plan = plan(&device, &fit, &nfet_bins(), &narrowed).unwrap();
        assert!(plan.bins[0].is_narrowed());
        assert!(plan.bins[0].fit.contains(&[0.5725, 0.168]));
        assert!(plan.bins[0].probes.iter().all(|s| s[1] <= 0.168));
        // wider than the kit's range is refused
        let mut wide = BTreeMap::new();
        wide.insert("nshort_model.40".to_string(), Span { w: [0.55, 1.2], l: [0.15, 0.18] });
        assert!(super::plan(&nfet().0, &fit, &nfet_bins(), &wide).is_err());
    }

    fn grid(span: &Span, error: impl Fn(f64, f64) -> f64) -> Vec<([f64; 2], f64)> {
        span.probes().into_iter().map(|s| (s, error(s[0], s[1]))).collect()
    }

    #[test]
    fn an_edge_just_inside_the_limit_keeps_its_range_and_one_just_past_is_narrowed() {
        let span = Span { w: [0.55, 1.0], l: [0.15, 0.18] };
        let required = [[0.64, 0.15], [1.0, 0.15], [0.77, 0.166]];
        let inside = grid(&span, |_, l| if l > 0.177 { 4.99 } else { 1.0 });
        assert_eq!(narrowing(&span, &inside, 5.0, &required), Narrowing::Keep);
        let past = grid(&span, |_, l| if l > 0.177 { 5.01 } else { 1.0 });
        assert_eq!(narrowing(&span, &past, 5.0, &required), Narrowing::Narrow(Span { w: [0.55, 1.0], l: [0.15, 0.1693] }));
        // the low W edge past the limit moves that edge instead
        let past = grid(&span, |w, _| if w < 0.553 { 5.01 } else { 1.0 });
        let required = [[0.77, 0.166]];
        assert_eq!(narrowing(&span, &past, 5.0, &required), Narrowing::Narrow(Span { w: [0.7007, 1.0], l: [0.15, 0.18] }));
    }

    #[test]
    fn a_narrowing_that_would_drop_a_named_size_is_impossible_and_a_missing_probe_fails() {
        let span = Span { w: [0.55, 1.0], l: [0.15, 0.18] };
        let past = grid(&span, |w, _| if w < 0.553 { 7.0 } else { 1.0 });
        match narrowing(&span, &past, 5.0, &[[0.64, 0.15]]) {
            Narrowing::Impossible(reason) => assert!(reason.contains("keeps every named size"), "{reason}"),
            other => panic!("{other:?}"),
        }
        let mut short = grid(&span, |_, _| 1.0);
        short.pop();
        assert!(matches!(narrowing(&span, &short, 5.0, &[]), Narrowing::Impossible(_)));
    }

    #[test]
    fn a_reported_bin_needs_the_name_and_the_range() {
        let span = Span { w: [0.39, 0.42], l: [0.15, 0.18] };
        let reported = Reported::from_range("sky130_fd_pr__spec".into(), [1.5e-7, 1.8e-7, 3.9e-7, 4.2e-7]);
        assert!(reported.is("sky130_fd_pr__special_nfet_01v8__model.0", &span));
        assert!(!reported.is("sky130_fd_pr__special_nfet_01v8__model.1", &Span { w: [0.36, 0.39], l: [0.15, 0.18] }));
        assert!(!reported.is("nshort_model.40", &span));
    }

    #[test]
    fn selection_takes_the_last_bin_defined() {
        let bins = nfet_bins();
        assert_eq!(bins[select(&bins, [0.55, 0.15]).unwrap()].0, "nshort_model.48");
        assert_eq!(bins[select(&bins, [1.0, 0.15]).unwrap()].0, "nshort_model.40");
        assert_eq!(bins[select(&bins, [0.65, 0.18]).unwrap()].0, "nshort_model.40");
        assert_eq!(bins[select(&bins, [0.65, 0.1815]).unwrap()].0, "nshort_model.39");
        assert!(select(&bins, [0.4185, 0.15]).is_none());
    }
}
