use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::cards::card::Card;
use crate::cards::fit::{self, FitJob, FitResult, Geometry, Param};
use crate::cards::kit::{self, Kit};
use crate::cards::{metric, plot};
use crate::cards::plan::{self, FlavourPlan, Narrowing, Reported, Span};
use crate::cards::sweep::{self, Curve, Data, Instance, Role};
use crate::config::{Config, pdk_root};
use crate::spice::ngspice::Session;
use crate::spice::pool::{Pool, Task, keep_loaded};

// JOBS OF THE CARD FLOW

/// What a worker of the card flow does: sweep the kit's targets, sweep a card (a probe), or fit a bin.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum Job {
    Targets { deck: String, instances: Vec<Instance>, sweep: crate::config::Sweep, curves: Vec<Curve> },
    Probe { files: Vec<(String, String)>, title: String, temp: f64, instances: Vec<Instance>, sweep: crate::config::Sweep, curves: Vec<Curve> },
    Fit(Box<FitJob>),
}

pub type Swept = Vec<(usize, Curve, Vec<f64>, Vec<f64>)>;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum Reply {
    /// The curves, and the bin that ngspice ran each DC instance on.
    Swept(Swept, Vec<Option<Reported>>),
    Fitted(FitResult),
}

impl Task for Job {
    type Reply = Reply;
    const KIND: &'static str = "cards";

    fn work(&self, session: &Session, folder: &Path, loaded: &mut Option<String>) -> Result<Reply> {
        match self {
            Job::Targets { deck, instances, sweep, curves } => {
                keep_loaded(session, deck, loaded)?;
                let swept = sweep::run(session, instances, sweep, curves, true)?;
                Ok(Reply::Swept(swept, fit::bins_in_session(session, instances)?))
            }
            Job::Probe { files, title, temp, instances, sweep, curves } => {
                *loaded = None;
                let mut includes = String::new();
                for (name, text) in files {
                    let path = folder.join(name);
                    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
                    includes.push_str(&format!(".include {}\n", path.display()));
                }
                session.load(&sweep::render(title, &includes, *temp, instances, sweep))?;
                let swept = sweep::run(session, instances, sweep, curves, true)?;
                Ok(Reply::Swept(swept, fit::bins_in_session(session, instances)?))
            }
            Job::Fit(fit_job) => {
                *loaded = None;
                Ok(Reply::Fitted(fit::fit_bin(session, fit_job, folder)?))
            }
        }
    }
}

/// A bin that still misses after this many fits is written as it stands, so that its spec row fails.
pub const ROUNDS: usize = 3;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct BinReport {
    pub flavour: String,
    pub bin: String,
    pub declared: Span,
    pub span: Span,
    pub full_range_pct: f64,
    pub range_pct: f64,
    pub worst: String,
    pub held_pct: f64,
    pub capped: bool,
    pub outcome: String,
}

/// The error of a flavour's held-out size (the first of its `held` list) over every curve.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct HeldReport {
    pub flavour: String,
    pub size: [f64; 2],
    pub worst: String,
    pub pct: f64,
}

#[derive(Debug, Serialize, Deserialize)]
pub struct CornerReport {
    pub corner: String,
    pub fits: Vec<FitResult>,
    pub bins: Vec<BinReport>,
    pub held: Vec<HeldReport>,
    /// the plots of this corner, one a flavour
    pub plots: Vec<PathBuf>,
}

pub struct Options {
    pub corners: Vec<String>,
    pub out: PathBuf,
    pub build: PathBuf,
    pub generator: String,
}

pub fn fit_targets(targets: &[Data], flavour: &str, sizes: &[[f64; 2]]) -> Vec<Data> {
    targets
        .iter()
        .filter(|t| t.flavour == flavour && t.role == Role::Fit && sizes.contains(&[t.w, t.l]))
        .cloned()
        .collect()
}

type Key = (String, String);

/// Every DC instance must run in the bin that the plan gives its size, with the kit's range in the
/// kit and the planned range in the card.
fn check_bins(plans: &[FlavourPlan], kit_bins: &BTreeMap<String, Vec<(String, Span)>>, instances: &[Instance], bins: &[Option<Reported>], card: bool) -> Result<()> {
    for (instance, bin) in instances.iter().zip(bins) {
        if instance.junction.is_some() {
            continue;
        }
        let size = [instance.w, instance.l];
        let list = &kit_bins[&instance.flavour];
        let Some(index) = plan::select(list, size) else { bail!("{} {}/{} um lies in no bin", instance.flavour, size[0], size[1]) };
        let (expected, declared) = &list[index];
        let Some(planned) = plans.iter().find(|p| p.flavour == instance.flavour).and_then(|p| p.bin(expected)) else { continue };
        let span = if card { planned.span } else { *declared };
        if !bin.as_ref().is_some_and(|b| b.is(expected, &span)) {
            let what = if card { "card" } else { "kit" };
            bail!("{} {}/{} um runs in {what} bin {bin:?}, while the plan puts it in {expected} ({span})", instance.flavour, size[0], size[1]);
        }
    }
    Ok(())
}

fn data_of(instances: &[Instance], swept: Vec<(usize, Curve, Vec<f64>, Vec<f64>)>) -> Vec<Data> {
    swept
        .into_iter()
        .map(|(id, curve, x, y)| {
            let i = &instances[id];
            Data { flavour: i.flavour.clone(), w: i.w, l: i.l, curve, role: Role::Held, x, y }
        })
        .collect()
}

/// Relative RMS error of every listed curve at one size, card against kit.
pub fn errors_at(kit: &[Data], card: &[Data], flavour: &str, size: [f64; 2], curves: &[Curve], floor_amps: f64) -> Result<Vec<(String, f64)>> {
    let find = |set: &[Data], curve: Curve| -> Result<Vec<f64>> {
        set.iter()
            .find(|d| d.flavour == flavour && [d.w, d.l] == size && d.curve == curve)
            .map(|d| d.y.clone())
            .with_context(|| format!("no run of {flavour} {}/{} um {}", size[0], size[1], curve.label()))
    };
    let mut out = Vec::new();
    for curve in curves {
        let e = metric::errors(&find(card, *curve)?, &find(kit, *curve)?, metric::floor(floor_amps, size[0], size[1]))?;
        out.push((format!("{flavour} {}/{} {}", size[0], size[1], curve.label()), 100.0 * metric::rrms(&e)?));
    }
    Ok(out)
}

pub fn run(config: &Config, pool: &Pool, options: &Options) -> Result<Vec<CornerReport>> {
    fit::check_binned(&config.fit)?;
    let corners = config.selected(&options.corners)?;
    for corner in &corners {
        crate::config::check_writable(&options.out.join(&corner.name))?;
    }
    crate::config::check_writable(&options.build)?;
    let root = pdk_root()?;
    let lib = kit::lib_path(&root, &config.kit)?;
    let all_curves: Vec<(Curve, Role)> = sweep::dc_curves(&config.sweep);
    let curves: Vec<Curve> = all_curves.iter().map(|(c, _)| *c).collect();
    let held_curves: Vec<Curve> = all_curves.iter().filter(|(_, r)| *r == Role::Held).map(|(c, _)| *c).collect();

    let mut kits: BTreeMap<String, Kit> = BTreeMap::new();
    for corner in &corners {
        if !kits.contains_key(&corner.process) {
            let mut kit = Kit::from_lib(&config.kit, &lib, &corner.process)?;
            kit.stamp = kit::stamp(&root, &config.kit)?;
            kits.insert(corner.process.clone(), kit);
        }
    }
    let mut kit_bins: BTreeMap<String, Vec<(String, Span)>> = BTreeMap::new();
    for device in &config.devices {
        let subckt = kits[&corners[0].process].subckt(&device.flavour)?;
        kit_bins.insert(device.flavour.clone(), plan::kit_bins(&subckt)?);
    }

    let count = corners.len();
    let mut narrowed: Vec<BTreeMap<Key, Span>> = vec![BTreeMap::new(); count];
    let mut full_range: Vec<BTreeMap<Key, f64>> = vec![BTreeMap::new(); count];
    let mut results: Vec<BTreeMap<Key, FitResult>> = vec![BTreeMap::new(); count];
    let mut done: Vec<BTreeMap<Key, BinReport>> = vec![BTreeMap::new(); count];
    let mut cards: Vec<Vec<Card>> = vec![Vec::new(); count];
    let mut plans: Vec<Vec<FlavourPlan>> = vec![Vec::new(); count];
    let mut kit_curves: Vec<Vec<Data>> = vec![Vec::new(); count];
    let mut card_curves: Vec<Vec<Data>> = vec![Vec::new(); count];

    for round in 0..ROUNDS {
        let open: Vec<usize> = (0..count).filter(|c| round == 0 || !narrowed[*c].keys().all(|k| done[*c].contains_key(k))).collect();
        if open.is_empty() {
            break;
        }

        // KIT TARGETS
        let mut jobs = Vec::new();
        let mut instances: Vec<Vec<Instance>> = vec![Vec::new(); count];
        for &c in &open {
            let corner = corners[c];
            plans[c] = plan::plans(config, &kits[&corner.process], &narrowed[c]).with_context(|| format!("corner {}", corner.name))?;
            instances[c] = sweep::target_instances(&plans[c]);
            let deck = sweep::targets_deck(config, &lib.display().to_string(), &corner.process, corner.temp, &instances[c]);
            jobs.push((format!("targets {}", corner.name), Job::Targets { deck, instances: instances[c].clone(), sweep: config.sweep.clone(), curves: curves.clone() }));
        }
        let replies = pool.run(jobs).with_context(|| format!("the kit's sweeps, which load {}", lib.display()))?;
        let mut targets: Vec<Vec<Data>> = vec![Vec::new(); count];
        for (&c, reply) in open.iter().zip(replies) {
            let Reply::Swept(swept, bins) = reply else { bail!("targets of {} came back as another kind", corners[c].name) };
            check_bins(&plans[c], &kit_bins, &instances[c], &bins, false)?;
            targets[c] = sweep::assign_roles(config, &plans[c], &instances[c], swept)?;
            let folder = options.build.join("targets");
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join(format!("{}.json", corners[c].name)), serde_json::to_string(&targets[c])?)?;
        }

        // CARDS AND FIT JOBS
        let mut jobs = Vec::new();
        let mut owners: Vec<(usize, usize)> = Vec::new();
        for &c in &open {
            let corner = corners[c];
            let kit = &kits[&corner.process];
            cards[c].clear();
            for (d, device) in config.devices.iter().enumerate() {
                let flavour_plan = &plans[c][d];
                let mut card = Card::restated(kit, &device.flavour, &corner.name, corner.temp, &device.named_fit_sizes())?;
                for bin in flavour_plan.bins.iter().filter(|b| b.is_narrowed()) {
                    let key = (device.flavour.clone(), bin.name.clone());
                    card.narrow(&bin.name, bin.span, full_range[c].get(&key).copied().unwrap_or(f64::NAN))?;
                }
                let text = card.render(&options.generator);
                for bin in &flavour_plan.bins {
                    let key = (device.flavour.clone(), bin.name.clone());
                    if round > 0 && !(narrowed[c].contains_key(&key) && !done[c].contains_key(&key)) {
                        continue;
                    }
                    let model = card.bin(&bin.name)?;
                    let geometry = Geometry::of(model, &bin.span)?;
                    let alone: Vec<String> = config.fit.binned.clone();
                    let params = |names: &[String]| -> Result<Vec<Param>> {
                        names
                            .iter()
                            .map(|n| Param::from_model(model, n, &alone, &geometry).with_context(|| format!("{} {}", device.flavour, bin.name)))
                            .collect()
                    };
                    let mut dc_names = config.fit.dc.clone();
                    dc_names.extend(config.fit.binned.iter().cloned());
                    let (dc, dc_fixed): (Vec<Param>, Vec<Param>) = params(&dc_names)?.into_iter().partition(|p| p.is_movable());
                    let (junction, junction_fixed): (Vec<Param>, Vec<Param>) = params(&config.fit.junction)?.into_iter().partition(|p| p.is_movable());
                    let job = FitJob {
                        flavour: device.flavour.clone(),
                        bin: bin.name.clone(),
                        device: card.device_name(),
                        card: text.clone(),
                        tnom: card.tnom,
                        dc,
                        junction,
                        fixed: dc_fixed.iter().chain(&junction_fixed).map(|p| p.name.clone()).collect(),
                        evaluations_per_unknown: config.fit.evaluations_per_unknown,
                        floor_amps: config.fit.floor_amps,
                        sweep: config.sweep.clone(),
                        sizes: bin.fit.clone(),
                        span: bin.span,
                        corners: geometry.corners(),
                        targets: fit_targets(&targets[c], &device.flavour, &bin.fit),
                    };
                    jobs.push((format!("fit {} {} {}", corner.name, device.flavour, bin.name), Job::Fit(Box::new(job))));
                    owners.push((c, d));
                }
                cards[c].push(card);
            }
        }
        let replies = pool.run(jobs).context("the fits")?;
        for ((c, _), reply) in owners.iter().zip(replies) {
            let Reply::Fitted(result) = reply else { bail!("a fit came back as another kind") };
            results[*c].insert((result.flavour.clone(), result.bin.clone()), result);
        }
        for &c in &open {
            for card in &mut cards[c] {
                let flavour = card.flavour.clone();
                for (key, result) in results[c].iter().filter(|(k, _)| k.0 == flavour) {
                    if card.bin(&key.1).is_ok() {
                        let values = card_values(card, &result.bin, &result.fitted)?;
                        card.apply(&result.bin, &values)?;
                    }
                }
            }
        }

        for &c in &open {
            for card in &cards[c] {
                card.check_positive()?;
            }
        }

        // PROBES OVER EVERY WRITTEN BIN
        let mut jobs = Vec::new();
        let mut probed: Vec<Vec<Instance>> = vec![Vec::new(); count];
        for &c in &open {
            probed[c] = instances[c].iter().filter(|i| i.junction.is_none()).cloned().collect();
            let files = cards[c].iter().map(|card| (card.file_name(), card.render(&options.generator))).collect();
            jobs.push((
                format!("probe {}", corners[c].name),
                Job::Probe {
                    files,
                    title: format!("probe cards {}", corners[c].name),
                    temp: corners[c].temp,
                    instances: probed[c].clone(),
                    sweep: config.sweep.clone(),
                    curves: curves.clone(),
                },
            ));
        }
        let replies = pool.run(jobs).context("the probes of the fitted cards")?;
        for (&c, reply) in open.iter().zip(replies) {
            let Reply::Swept(swept, bins) = reply else { bail!("probe of {} came back as another kind", corners[c].name) };
            check_bins(&plans[c], &kit_bins, &probed[c], &bins, true)?;
            let played = data_of(&probed[c], swept);
            kit_curves[c] = targets[c].clone();
            card_curves[c] = played.clone();
            for (d, device) in config.devices.iter().enumerate() {
                for bin in &plans[c][d].bins {
                    let key = (device.flavour.clone(), bin.name.clone());
                    if done[c].contains_key(&key) {
                        continue;
                    }
                    let mut per_size = Vec::new();
                    let mut every = Vec::new();
                    for size in &bin.probes {
                        let list = errors_at(&targets[c], &played, &device.flavour, *size, &curves, config.fit.floor_amps)?;
                        per_size.push((*size, metric::worst(&list)?.1));
                        every.extend(list);
                    }
                    let (worst, range_pct) = metric::worst(&every)?.clone();
                    let mut held = Vec::new();
                    for size in &bin.fit {
                        held.extend(errors_at(&targets[c], &played, &device.flavour, *size, &held_curves, config.fit.floor_amps)?);
                    }
                    for size in &bin.held {
                        held.extend(errors_at(&targets[c], &played, &device.flavour, *size, &curves, config.fit.floor_amps)?);
                    }
                    let held_pct = metric::worst(&held)?.1;
                    if round == 0 {
                        full_range[c].insert(key.clone(), range_pct);
                    }
                    let capped = results[c][&key].capped;
                    let report = |outcome: String| BinReport {
                        flavour: device.flavour.clone(),
                        bin: bin.name.clone(),
                        declared: bin.declared,
                        span: bin.span,
                        full_range_pct: full_range[c][&key],
                        range_pct,
                        worst: worst.clone(),
                        held_pct,
                        capped,
                        outcome,
                    };
                    let outcome = if range_pct <= config.fit.limit_pct {
                        Some(if bin.is_narrowed() { "narrowed".to_string() } else { "whole".to_string() })
                    } else if capped {
                        Some("misses; the fit stopped on its cap, so the bin is not narrowed".to_string())
                    } else if round + 1 == ROUNDS {
                        Some(format!("misses after {ROUNDS} fits"))
                    } else {
                        let mut required = device.named_fit_sizes();
                        required.extend(device.held.iter().copied());
                        required.retain(|s| plan::select(&kit_bins[&device.flavour], *s).is_some_and(|k| kit_bins[&device.flavour][k].0 == bin.name));
                        match plan::narrowing(&bin.span, &per_size, config.fit.limit_pct, &required) {
                            Narrowing::Narrow(span) => {
                                // the narrowed bin must still meet every rule of the planner
                                let mut trial: BTreeMap<String, Span> =
                                    narrowed[c].iter().filter(|(k, _)| k.0 == device.flavour).map(|(k, s)| (k.1.clone(), *s)).collect();
                                trial.insert(bin.name.clone(), span);
                                match plan::plan(device, &config.fit, &kit_bins[&device.flavour], &trial) {
                                    Ok(_) => {
                                        narrowed[c].insert(key.clone(), span);
                                        None
                                    }
                                    Err(error) => Some(format!("misses and is written whole: narrowing it to {span} breaks a rule: {error:#}")),
                                }
                            }
                            Narrowing::Keep => Some("whole".to_string()),
                            Narrowing::Impossible(reason) => Some(format!("misses and is written whole: {reason}")),
                        }
                    };
                    if let Some(outcome) = outcome {
                        done[c].insert(key.clone(), report(outcome));
                    }
                }
            }
        }
    }

    // WRITE
    let mut reports = Vec::new();
    for (c, corner) in corners.iter().enumerate() {
        let folder = options.out.join(&corner.name);
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
        for card in &cards[c] {
            std::fs::write(folder.join(card.file_name()), card.render(&options.generator))?;
        }
        let fits: Vec<FitResult> = results[c].values().cloned().collect();
        let bins: Vec<BinReport> = done[c].values().cloned().collect();
        let missing: BTreeSet<&Key> = results[c].keys().filter(|k| !done[c].contains_key(*k)).collect();
        if !missing.is_empty() {
            bail!("corner {}: bins left without a judgement: {missing:?}", corner.name);
        }
        let mut held = Vec::new();
        let mut plots = Vec::new();
        for device in &config.devices {
            let size = device.held[0];
            let list = errors_at(&kit_curves[c], &card_curves[c], &device.flavour, size, &curves, config.fit.floor_amps)?;
            let (worst, pct) = metric::worst(&list)?.clone();
            let worst = worst.strip_prefix(&format!("{} {}/{} ", device.flavour, size[0], size[1])).unwrap_or(&worst).to_string();
            held.push(HeldReport { flavour: device.flavour.clone(), size, worst, pct });
            let path = options.build.join("plots").join(&corner.name).join(format!("{}.png", device.flavour));
            plot_flavour(&path, &corner.name, device, &kit_curves[c], &card_curves[c], config.fit.floor_amps)?;
            plots.push(path);
        }
        let report = CornerReport { corner: corner.name.clone(), fits, bins, held, plots };
        let report_folder = options.build.join("fit");
        std::fs::create_dir_all(&report_folder)?;
        std::fs::write(report_folder.join(format!("{}.json", corner.name)), serde_json::to_string_pretty(&report)?)?;
        reports.push(report);
    }
    Ok(reports)
}

/// One PNG of a flavour at a corner: a row for each held-out size, its Id-Vg curves on a log axis
/// and its Id-Vd curves on a linear one, kit and card, each panel's worst error marked.
fn plot_flavour(path: &Path, corner: &str, device: &crate::config::Device, kit: &[Data], card: &[Data], floor_amps: f64) -> Result<()> {
    let mut panels = Vec::new();
    for size in &device.held {
        let at = |set: &[Data], curve: Curve| set.iter().find(|d| d.flavour == device.flavour && [d.w, d.l] == *size && d.curve == curve).cloned();
        let mut idvg = Vec::new();
        let mut idvd = Vec::new();
        for target in kit.iter().filter(|d| d.flavour == device.flavour && [d.w, d.l] == *size && d.curve.is_dc()) {
            let played = at(card, target.curve).with_context(|| format!("no card run of {}", target.label()))?;
            let errors = metric::errors(&played.y, &target.y, metric::floor(floor_amps, size[0], size[1]))?;
            let (index, error) = errors.iter().enumerate().fold((0, 0.0f64), |(i, e), (j, v)| if v.abs() > e.abs() { (j, *v) } else { (i, e) });
            let (label, list) = match target.curve {
                Curve::IdVg { vds, vbs } => (format!("Vds {vds} V, Vbs {vbs} V"), &mut idvg),
                Curve::IdVd { vgs } => (format!("Vgs {vgs} V"), &mut idvd),
                Curve::Cv(_) => continue,
            };
            let worst = plot::Worst { x: target.x[index], y: target.y[index], text: format!("{:+.2} % ({label})", 100.0 * error) };
            list.push((plot::Curve { label, x: target.x.clone(), kit: target.y.clone(), card: played.y.clone() }, worst, error.abs()));
        }
        for (title, x_label, log_y, list) in [("Id-Vg", "Vgs (V)", true, idvg), ("Id-Vd", "Vds (V)", false, idvd)] {
            if list.is_empty() {
                bail!("{} {}/{} um has no {title} curve to plot", device.flavour, size[0], size[1]);
            }
            let worst = list.iter().max_by(|a, b| a.2.total_cmp(&b.2)).map(|(_, w, _)| plot::Worst { x: w.x, y: w.y, text: w.text.clone() });
            panels.push(plot::Panel {
                title: format!("{title} at W/L = {}/{} um", size[0], size[1]),
                x_label: x_label.into(),
                y_label: "Id (A)".into(),
                log_y,
                curves: list.into_iter().map(|(curve, _, _)| curve).collect(),
                worst,
            });
        }
    }
    plot::write_png(path, &format!("{} at {corner}: kit (light band) and card (dashed) at the held-out sizes", device.flavour), 2, &panels)
}

/// The values of a bin from the fit's own variables, each a shift or a factor on the kit's value.
pub fn card_values(card: &Card, bin: &str, fitted: &[(String, f64)]) -> Result<Vec<(String, f64)>> {
    let model = card.bin(bin)?;
    let mut out = Vec::new();
    let alone: Vec<String> = fitted.iter().map(|(n, _)| n.clone()).filter(|n| crate::cards::fit::binned_term(n).is_some()).collect();
    let span = Span::of(model)?;
    let geometry = Geometry::of(model, &span)?;
    for (name, x) in fitted {
        out.extend(Param::from_model(model, name, &alone, &geometry)?.at(*x));
    }
    Ok(out)
}

pub fn print_sensitivity(reports: &[CornerReport]) {
    println!("\nRMS change of e (%) for one unit of each fitted variable, at the start of the full fit");
    for report in reports {
        for fit in &report.fits {
            let row: Vec<String> = fit.sensitivity.iter().map(|(n, v)| format!("{n} {:.2}", 100.0 * v)).collect();
            println!("{:<14} {:<18} {:<22} {}", report.corner, fit.flavour, fit.bin, row.join("  "));
        }
    }
}

/// The DC fit's stop in a word or two: the solver's verdict, less its Debug form.
pub fn stop_reason(stop: &str) -> String {
    let dc = stop.split("; junction").next().unwrap_or_default().trim_start_matches("dc ");
    let verdict = dc.split(';').next().unwrap_or_default();
    let mut out = if verdict.starts_with("Converged") { "converged".to_string() } else { verdict.split([' ', '{']).next().unwrap_or_default().to_ascii_lowercase() };
    if dc.contains("stopped by its cap") {
        out.push_str(", capped");
    }
    if dc.contains("a trial failed") {
        out.push_str(", a trial failed");
    }
    if let Some(dropped) = dc.split("no effect, left at the kit's value: ").nth(1) {
        out.push_str(&format!(", no effect: {}", dropped.split(';').next().unwrap_or_default()));
    }
    out
}

pub fn print_reports(config: &Config, reports: &[CornerReport], options: &Options) {
    println!();
    println!("Each row is one bin of a card. Errors are relative RMS in percent, card against kit, point by point over");
    println!("max(|Id of the kit|, floor), the floor being {:e} A times W/L.", config.fit.floor_amps);
    println!("  dc0 %    DC error of the restated card before the fit, over the fit curves at the fit sizes");
    println!("  dc %     DC error after the fit, same curves and sizes; evals is evaluations used / the bin's cap");
    println!("  cv0 %    junction C-V error of the restated card before its fit");
    println!("  cv %     junction C-V error after its fit; near 0 because a restated junction is exactly a junction");
    println!("           with other CJ and PB values (doc/cards.md)");
    println!("  range %  worst curve over every probe size across the written bin (the spec's limit is {} %)", config.fit.limit_pct);
    println!("  full %   the same over the bin's declared range, before any narrowing");
    println!("  held %   worst held-out curve: held-out biases at the fit sizes, every curve at the held-out sizes");
    println!("  stop     why the DC fit stopped: converged, capped by its evaluations, or no effect of some parameters");
    println!();
    println!(
        "{:<14} {:<18} {:<42} {:>7} {:>7} {:>9} {:>7} {:>7} {:>7} {:>8} {:>8} {:>8}  stop",
        "corner", "flavour", "bin", "dc0 %", "dc %", "evals", "cv0 %", "cv %", "evals", "range %", "full %", "held %"
    );
    for report in reports {
        for fit in &report.fits {
            let bin = report.bins.iter().find(|b| b.flavour == fit.flavour && b.bin == fit.bin);
            let (range, full, held) = bin.map_or((f64::NAN, f64::NAN, f64::NAN), |b| (b.range_pct, b.full_range_pct, b.held_pct));
            let stop = stop_reason(&fit.stop);
            println!(
                "{:<14} {:<18} {:<42} {:>7.2} {:>7.3} {:>4}/{:<4} {:>7.3} {:>7.3} {:>3}/{:<3} {:>8.3} {:>8.3} {:>8.3}  {}{}",
                report.corner,
                fit.flavour,
                fit.bin,
                fit.dc_start_pct,
                fit.dc_rrms_pct,
                fit.dc_evaluations,
                fit.dc_cap,
                fit.cv_start_pct,
                fit.cv_rrms_pct,
                fit.cv_evaluations,
                fit.cv_cap,
                range,
                full,
                held,
                stop,
                if fit.capped && !stop.contains("capped") { ", capped" } else { "" }
            );
        }
        for bin in &report.bins {
            if bin.outcome == "narrowed" {
                println!(
                    "{:<14} {:<18} {:<42} narrowed to {}; list it as ifcard:bin:{}/{}/{} with {:.2} % over {}",
                    report.corner, bin.flavour, bin.bin, bin.span, report.corner, bin.flavour, bin.bin, bin.full_range_pct, bin.declared
                );
            } else if bin.outcome != "whole" {
                println!("{:<14} {:<18} {:<42} {}: {}", report.corner, bin.flavour, bin.bin, bin.outcome, bin.span);
            }
        }
    }
    println!();
    println!("Held-out size of each flavour, never fitted, every curve:");
    for report in reports {
        for held in &report.held {
            println!("{:<14} {:<18} {}/{} um  {:>7.3} %  worst {}", report.corner, held.flavour, held.size[0], held.size[1], held.pct, held.worst);
        }
    }
    println!();
    for report in reports {
        println!("{}: cards in {}, plots in {}", report.corner, options.out.join(&report.corner).display(), options.build.join("plots").join(&report.corner).display());
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_stop_reads_in_words() {
        assert_eq!(stop_reason("dc Converged { ftol: true, xtol: false }; junction Converged { ftol: false, xtol: true }"), "converged");
        let capped = "dc LostPatience; no effect, left at the kit's value: eta0; stopped by its cap of 475 evaluations; junction Converged { ftol: true, xtol: true }; no effect, left at the kit's value: pbsws";
        assert_eq!(stop_reason(capped), "lostpatience, capped, no effect: eta0");
        assert_eq!(stop_reason("dc Orthogonal; a trial failed: ngspice stopped; junction Orthogonal"), "orthogonal, a trial failed");
    }

    #[test]
    fn the_fit_never_sees_a_held_out_curve_or_size() {
        let config = Config::default_run().unwrap();
        let kit = Kit::open(&pdk_root().unwrap(), &config.kit, "tt").unwrap();
        let plans = plan::plans(&config, &kit, &BTreeMap::new()).unwrap();
        let instances = sweep::target_instances(&plans);
        let mut swept = Vec::new();
        for (id, instance) in instances.iter().enumerate() {
            let curves: Vec<Curve> = match instance.junction {
                None => sweep::dc_curves(&config.sweep).into_iter().map(|(c, _)| c).collect(),
                Some(j) => vec![Curve::Cv(j)],
            };
            for curve in curves {
                swept.push((id, curve, vec![0.0, 1.0], vec![1e-6, 2e-6]));
            }
        }
        let data = sweep::assign_roles(&config, &plans, &instances, swept).unwrap();
        for (device, flavour_plan) in config.devices.iter().zip(&plans) {
            for held in &device.held {
                let at: Vec<&Data> = data.iter().filter(|d| d.flavour == device.flavour && [d.w, d.l] == *held).collect();
                assert!(!at.is_empty() && at.iter().all(|d| d.role == Role::Held), "{} {held:?}", device.flavour);
            }
            for bin in &flavour_plan.bins {
                let targets = fit_targets(&data, &device.flavour, &bin.fit);
                assert!(!targets.is_empty());
                for target in &targets {
                    assert_eq!(target.role, Role::Fit);
                    assert!(!device.held.contains(&[target.w, target.l]));
                    assert!(!bin.probes.contains(&[target.w, target.l]) || bin.fit.contains(&[target.w, target.l]));
                    if let Curve::IdVg { vds, vbs } = target.curve {
                        assert!(config.sweep.idvg_fit.contains(&[vds, vbs]));
                    }
                    if let Curve::IdVd { vgs } = target.curve {
                        assert!(config.sweep.idvd_fit.contains(&vgs));
                    }
                }
                // the body-biased fit curve reaches the fit, so K2 has something to fit
                assert!(targets.iter().any(|t| matches!(t.curve, Curve::IdVg { vbs, .. } if vbs != 0.0)));
                // every cell size of the bin is a fit size
                for size in &device.cells {
                    if plan::select(&plan::kit_bins(&kit.subckt(&device.flavour).unwrap()).unwrap(), *size)
                        .is_some_and(|k| plan::kit_bins(&kit.subckt(&device.flavour).unwrap()).unwrap()[k].0 == bin.name)
                    {
                        assert!(bin.fit.contains(size));
                    }
                }
            }
        }
    }
}
