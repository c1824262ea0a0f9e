use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::cards::card::{self, CardFile};
use crate::cards::fit;
use crate::cards::metric;
use crate::cards::plan::{self, FlavourPlan};
use crate::cards::sweep::{self, Curve, Instance, Role};
use crate::config::Config;
use crate::spice::ngspice::Session;

/// Device sizes that a cell netlist instantiates, by flavour.
pub fn netlist_sizes(text: &str) -> Result<BTreeMap<String, Vec<[f64; 2]>>> {
    let mut out: BTreeMap<String, Vec<[f64; 2]>> = BTreeMap::new();
    for (number, line) in crate::cards::kit::statements(text) {
        if !line.to_ascii_lowercase().starts_with('x') {
            continue;
        }
        let (head, pairs) = crate::cards::kit::assignments(&line).with_context(|| format!("netlist line {number}"))?;
        let Some(model) = head.last() else { continue };
        let Some(flavour) = model.to_ascii_lowercase().strip_prefix("sky130_fd_pr__").map(str::to_string) else { continue };
        let get = |key: &str| -> Result<f64> {
            let text = &pairs.iter().find(|(n, _)| n == key).ok_or_else(|| anyhow!("netlist line {number}: no {key}"))?.1;
            crate::cards::expr::parse(text)?.value(&Default::default()).with_context(|| format!("netlist line {number}: {key}"))
        };
        let size = [get("w")?, get("l")?];
        let list = out.entry(flavour).or_default();
        if !list.contains(&size) {
            list.push(size);
        }
    }
    if out.is_empty() {
        bail!("the netlist instantiates no sky130_fd_pr device");
    }
    Ok(out)
}

pub struct Figures {
    pub lines: Vec<(String, f64)>,
    pub detail: Vec<String>,
}

fn env(name: &str) -> Result<String> {
    std::env::var(name).map_err(|_| anyhow!("{name} is not set; playback runs as a signoff bench"))
}

pub fn from_environment(config: &Config) -> Result<Figures> {
    let header = PathBuf::from(env("SIGNOFF_HEADER")?);
    let netlist = PathBuf::from(env("SIGNOFF_NETLIST")?);
    let corner = env("SIGNOFF_CORNER")?;
    let temp: f64 = env("SIGNOFF_TEMP")?.parse().context("SIGNOFF_TEMP is not a number")?;
    let cards = std::path::absolute(config.cards.join(&corner))?;
    // BSIM4 writes its parameter check file into the working folder
    if let Ok(folder) = std::env::var("SIGNOFF_DIR") {
        std::env::set_current_dir(&folder).with_context(|| format!("cannot work in {folder}"))?;
    }
    playback(config, &header, &netlist, &cards, temp)
}

pub fn playback(config: &Config, header: &Path, netlist: &Path, cards: &Path, temp: f64) -> Result<Figures> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    let cell = netlist_sizes(&text)?;
    for (flavour, sizes) in &cell {
        let device = config.device(flavour).with_context(|| format!("the cell instantiates {flavour}"))?;
        for size in sizes {
            if !device.cells.contains(size) {
                bail!("{flavour} {}/{} um is a size of the cell that ifcard.toml does not list in cells, so no fit saw it", size[0], size[1]);
            }
        }
    }

    // CARDS AND PLANS
    card::check_stamps(cards, config)?;
    let mut files: Vec<CardFile> = Vec::new();
    let mut includes = String::new();
    let mut plans = Vec::new();
    for device in &config.devices {
        let path = cards.join(format!("{}.spice", device.flavour));
        let file = card::read_card(&path)?;
        includes.push_str(&format!(".include {}\n", path.canonicalize()?.display()));
        plans.push(plan::plan(device, &config.fit, &file.bins, &Default::default()).with_context(|| format!("card {}", path.display()))?);
        files.push(file);
    }
    card::check_temperature(&files, temp)?;

    // INSTANCES
    let mut instances: Vec<Instance> = Vec::new();
    let mut add = |instance: Instance| {
        if !instances.contains(&instance) {
            instances.push(instance);
        }
    };
    for flavour_plan in &plans {
        for size in flavour_plan.sizes() {
            add(Instance { flavour: flavour_plan.flavour.clone(), w: size[0], l: size[1], junction: None });
        }
    }
    for (flavour, sizes) in &cell {
        for size in sizes {
            add(Instance { flavour: flavour.clone(), w: size[0], l: size[1], junction: None });
        }
    }
    for device in &config.devices {
        for size in &device.held {
            for junction in sweep::junctions() {
                add(Instance { flavour: device.flavour.clone(), w: size[0], l: size[1], junction: Some(junction) });
            }
        }
    }

    // SWEEPS
    let mut list: Vec<Curve> = sweep::dc_curves(&config.sweep).iter().map(|(c, _)| *c).collect();
    for curve in switching_curves(config) {
        if !list.contains(&curve) {
            list.push(curve);
        }
    }
    let session = Session::open()?;
    let kit_deck = sweep::render("playback kit", &format!(".include {}", header.display()), temp, &instances, &config.sweep);
    session.load(&kit_deck)?;
    let kit = sweep::run(&session, &instances, &config.sweep, &list, true)?;
    let kit_bins = fit::bins_in_session(&session, &instances)?;
    let card_deck = sweep::render("playback cards", &includes, temp, &instances, &config.sweep);
    session.load(&card_deck)?;
    let played = sweep::run(&session, &instances, &config.sweep, &list, true)?;
    let card_bins = fit::bins_in_session(&session, &instances)?;
    for ((instance, kit_bin), card_bin) in instances.iter().zip(&kit_bins).zip(&card_bins) {
        let (Some(kit_bin), Some(card_bin)) = (kit_bin, card_bin) else { continue };
        let flavour = config.devices.iter().position(|d| d.flavour == instance.flavour);
        let written = flavour.map(|d| &files[d].bins).into_iter().flatten().find(|(name, span)| card_bin.is(name, span));
        let same = written.is_some_and(|(name, span)| name.starts_with(&kit_bin.name) && kit_bin.span.contains_span(span));
        if !same {
            bail!("{} {}/{} um runs in kit bin {kit_bin:?} but in card bin {card_bin:?}", instance.flavour, instance.w, instance.l);
        }
    }
    judge(config, &plans, &instances, &kit, &played)
}

/// Id-Vg at zero body bias at each drain voltage of the switching target.
pub fn switching_curves(config: &Config) -> Vec<Curve> {
    config.sweep.switching_vds.iter().map(|vds| Curve::IdVg { vds: *vds, vbs: 0.0 }).collect()
}

type Swept = Vec<(usize, Curve, Vec<f64>, Vec<f64>)>;

pub fn judge(config: &Config, plans: &[FlavourPlan], instances: &[Instance], kit: &Swept, played: &Swept) -> Result<Figures> {
    let roles = sweep::dc_curves(&config.sweep);
    let find = |set: &Swept, id: usize, curve: Curve| -> Result<(Vec<f64>, Vec<f64>)> {
        set.iter()
            .find(|(i, c, _, _)| *i == id && *c == curve)
            .map(|(_, _, x, y)| (x.clone(), y.clone()))
            .ok_or_else(|| anyhow!("no run of {} at {} {}/{}", curve.label(), instances[id].flavour, instances[id].w, instances[id].l))
    };
    let id_of = |flavour: &str, size: [f64; 2], junction: Option<sweep::Junction>| -> Result<usize> {
        instances
            .iter()
            .position(|i| i.flavour == flavour && [i.w, i.l] == size && i.junction == junction)
            .ok_or_else(|| anyhow!("no instance of {flavour} {}/{}", size[0], size[1]))
    };
    let curve_error = |flavour: &str, size: [f64; 2], curve: Curve| -> Result<(String, f64, Vec<f64>, Vec<f64>)> {
        let id = id_of(flavour, size, None)?;
        let (x, k) = find(kit, id, curve)?;
        let (_, c) = find(played, id, curve)?;
        let e = metric::errors(&c, &k, metric::floor(config.fit.floor_amps, size[0], size[1]))?;
        let label = format!("{flavour} {}/{} {}", size[0], size[1], curve.label());
        Ok((label, 100.0 * metric::rrms(&e)?, x, e))
    };
    let mut lines = Vec::new();
    let mut detail = Vec::new();
    for (device, flavour_plan) in config.devices.iter().zip(plans) {
        let flavour = &device.flavour;
        let mut held: Vec<(String, f64)> = Vec::new();
        let mut probes: Vec<(String, f64)> = Vec::new();
        let mut junction: Vec<(String, f64)> = Vec::new();
        let mut slope_x = Vec::new();
        let mut slope_e = Vec::new();
        for bin in &flavour_plan.bins {
            let mut bin_held = Vec::new();
            let mut judged: Vec<([f64; 2], bool)> = bin.fit.iter().map(|s| (*s, false)).collect();
            judged.extend(bin.held.iter().map(|s| (*s, true)));
            for (size, held_size) in judged {
                for (curve, role) in &roles {
                    if !held_size && *role == Role::Fit {
                        continue;
                    }
                    let (label, r, x, e) = curve_error(flavour, size, *curve)?;
                    detail.push(format!("held-out {label}: {r:.3} %"));
                    if let Curve::IdVd { .. } = curve {
                        slope_x.extend(x);
                        slope_e.extend(e.iter().map(|v| 100.0 * v));
                    }
                    bin_held.push((label, r));
                }
            }
            let mut bin_probes = Vec::new();
            for size in &bin.probes {
                for (curve, _) in &roles {
                    let (label, r, _, _) = curve_error(flavour, *size, *curve)?;
                    bin_probes.push((label, r));
                }
            }
            let (held_label, held_value) = metric::worst(&bin_held)?;
            let (probe_label, probe_value) = metric::worst(&bin_probes)?;
            detail.push(format!("bin {} ({}): worst held-out {held_value:.3} % at {held_label}; worst over its range {probe_value:.3} % at {probe_label}", bin.name, bin.span));
            held.extend(bin_held);
            probes.extend(bin_probes);
        }
        for size in &device.held {
            for kind in sweep::junctions() {
                let id = id_of(flavour, *size, Some(kind))?;
                let (_, k) = find(kit, id, Curve::Cv(kind))?;
                let (_, c) = find(played, id, Curve::Cv(kind))?;
                let e = metric::errors(&c, &k, JUNCTION_FLOOR)?;
                junction.push((format!("{flavour} {}/{} {}", size[0], size[1], Curve::Cv(kind).label()), 100.0 * metric::rrms(&e)?));
            }
        }
        let (label, value) = metric::worst(&held).with_context(|| format!("{flavour} has no held-out curve"))?;
        let (probe_label, probe_value) = metric::worst(&probes)?;
        let (junction_label, junction_value) = metric::worst(&junction)?;
        let slope = metric::slope(&slope_x, &slope_e)?;
        detail.push(format!("worst of {flavour}: {label}"));
        detail.push(format!("worst of {flavour} over its bins: {probe_label}"));
        detail.push(format!("worst junction of {flavour}: {junction_label}"));
        detail.push(format!(
            "summary {flavour}: worst held-out {value:.3} %, over its bins {probe_value:.3} %, junction {junction_value:.3} %, slope {slope:.3} %/V"
        ));
        lines.push((format!("{flavour}_rrms_pct"), *value));
        lines.push((format!("{flavour}_slope_pct_per_v"), slope));
        lines.push((format!("{flavour}_bin_rrms_pct"), *probe_value));
        lines.push((format!("{flavour}_junction_rrms_pct"), *junction_value));
    }

    // CELL SIZES
    // every size that a cell of the configuration instantiates, not only the bench's own netlist
    let mut every: Vec<(String, f64)> = Vec::new();
    let mut on: Vec<(String, f64)> = Vec::new();
    let mut switching: Vec<(String, f64)> = Vec::new();
    let [low, high] = config.sweep.switching_vgs;
    for device in &config.devices {
        let flavour = &device.flavour;
        for size in &device.cells {
            let id = id_of(flavour, *size, None)?;
            for (curve, _) in &roles {
                let (label, r, _, _) = curve_error(flavour, *size, *curve)?;
                every.push((label, r));
                if let Curve::IdVd { vgs } = curve {
                    if (*vgs - config.sweep.top).abs() < 1e-9 {
                        let (_, k) = find(kit, id, *curve)?;
                        let (_, c) = find(played, id, *curve)?;
                        let (ck, cc) = (k[k.len() - 1], c[c.len() - 1]);
                        on.push((format!("{flavour} {}/{}", size[0], size[1]), 100.0 * ((cc - ck) / ck).abs()));
                    }
                }
            }
            for curve in switching_curves(config) {
                let (label, _, x, e) = curve_error(flavour, *size, curve)?;
                switching.extend(switching_points(&label, &x, &e, [low, high])?);
            }
        }
    }
    let (label, value) = metric::worst(&every).context("the configuration lists no cell size")?;
    detail.push(format!("worst cell curve: {label}"));
    lines.push(("cell_devices_rrms_pct".into(), *value));
    let (label, value) = metric::worst(&on).context("no on-current point at Vgs = Vds = top of sweep")?;
    detail.push(format!("worst cell on-current: {label}"));
    lines.push(("cell_devices_ion_pct".into(), *value));
    let (label, value) = metric::worst(&switching)?;
    detail.push(format!("worst cell switching point: {label}"));
    lines.push(("cell_devices_switching_pct".into(), *value));
    Ok(Figures { lines, detail })
}

/// Every point of a curve inside the gate window, as |e| in % with its place and signed error.
pub fn switching_points(label: &str, vgs: &[f64], errors: &[f64], window: [f64; 2]) -> Result<Vec<(String, f64)>> {
    if vgs.len() != errors.len() {
        bail!("{label}: {} gate voltages against {} errors", vgs.len(), errors.len());
    }
    let points: Vec<(String, f64)> = vgs
        .iter()
        .zip(errors)
        .filter(|(v, _)| **v >= window[0] - 1e-9 && **v <= window[1] + 1e-9)
        .map(|(v, e)| (format!("{label} at Vgs = {v:.3} V ({:+.3} %)", 100.0 * e), 100.0 * e.abs()))
        .collect();
    if points.is_empty() {
        bail!("{label} has no point between Vgs = {} and {} V", window[0], window[1]);
    }
    Ok(points)
}

/// Junction capacitances never come near zero on a reverse-biased sweep, so the floor only guards
/// against a zero read.
pub const JUNCTION_FLOOR: f64 = 1e-21;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn netlist_sizes_by_flavour() {
        let text = "\
.subckt cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 A Y sub_cell
Cw0 A VGND 1e-16
.ends
";
        let sizes = netlist_sizes(text).unwrap();
        assert_eq!(sizes["nfet_01v8"], vec![[0.65, 0.15]]);
        assert_eq!(sizes["pfet_01v8_hvt"], vec![[1.0, 0.15]]);
        assert_eq!(sizes.len(), 2);
    }

    #[test]
    fn the_switching_window_keeps_its_edges_and_the_worst_point_wins_in_either_order() {
        let vgs = [0.375, 0.4, 1.0, 1.8];
        let points = switching_points("c", &vgs, &[0.9, -0.002, 0.001, 0.003], [0.4, 1.8]).unwrap();
        assert_eq!(points.len(), 3, "0.375 V lies outside the window, 0.4 and 1.8 V inside");
        assert!(metric::worst(&points).unwrap().0.contains("Vgs = 1.800 V (+0.300 %)"));
        let points = switching_points("c", &vgs, &[0.9, -0.003, 0.001, 0.002], [0.4, 1.8]).unwrap();
        assert!(metric::worst(&points).unwrap().0.contains("Vgs = 0.400 V (-0.300 %)"));
        assert!(switching_points("c", &[0.1, 0.2], &[0.0, 0.0], [0.4, 1.8]).is_err());
        assert!(switching_points("c", &vgs, &[0.0], [0.4, 1.8]).is_err());
    }

    #[test]
    fn a_netlist_without_devices_or_sizes_fails() {
        assert!(netlist_sizes(".subckt cell A Y\n.ends\n").is_err());
        assert!(netlist_sizes("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n").is_err());
        assert!(netlist_sizes("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={0.65 l=0.15\n").is_err());
    }
}
