use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::card::{self, CardFile};
use crate::config::Config;
use crate::metric;
use crate::ngspice::Session;
use crate::sweep::{self, Curve, Instance, Role};

/// Device sizes that a cell netlist instantiates, by flavour.
pub fn netlist_sizes(text: &str) -> Result<BTreeMap<String, Vec<[f64; 2]>>> {
    let mut out: BTreeMap<String, Vec<[f64; 2]>> = BTreeMap::new();
    for (number, line) in crate::kit::statements(text) {
        if !line.to_ascii_lowercase().starts_with('x') {
            continue;
        }
        let (head, pairs) = crate::kit::assignments(&line).with_context(|| format!("netlist line {number}"))?;
        let Some(model) = head.last() else { continue };
        let Some(flavour) = model.to_ascii_lowercase().strip_prefix("sky130_fd_pr__").map(str::to_string) else { continue };
        let get = |key: &str| -> Result<f64> {
            let text = &pairs.iter().find(|(n, _)| n == key).ok_or_else(|| anyhow!("netlist line {number}: no {key}"))?.1;
            crate::expr::parse(text)?.value(&Default::default()).with_context(|| format!("netlist line {number}: {key}"))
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

    // INSTANCES
    let mut instances: Vec<Instance> = Vec::new();
    let mut add = |flavour: &str, size: [f64; 2]| {
        let instance = Instance { flavour: flavour.to_string(), w: size[0], l: size[1], junction: None };
        if !instances.contains(&instance) {
            instances.push(instance);
        }
    };
    for device in &config.devices {
        for size in device.fitted.iter().chain(std::iter::once(&device.held)) {
            add(&device.flavour, *size);
        }
    }
    for (flavour, sizes) in &cell {
        for size in sizes {
            add(flavour, *size);
        }
    }

    // CARDS
    let mut flavours: Vec<String> = config.devices.iter().map(|d| d.flavour.clone()).collect();
    for flavour in cell.keys() {
        if !flavours.contains(flavour) {
            flavours.push(flavour.clone());
        }
    }
    let mut files: Vec<CardFile> = Vec::new();
    let mut includes = String::new();
    for flavour in &flavours {
        let path = cards.join(format!("{flavour}.spice"));
        files.push(card::read_card(&path)?);
        includes.push_str(&format!(".include {}\n", path.canonicalize()?.display()));
    }
    card::check_temperature(&files, temp)?;

    // SWEEPS
    let curves: Vec<(Curve, Role)> = sweep::dc_curves(&config.sweep);
    let list: Vec<Curve> = curves.iter().map(|(c, _)| *c).collect();
    let session = Session::open()?;
    let kit_deck = sweep::render("playback kit", &format!(".include {}", header.display()), temp, &instances, &config.sweep);
    session.load(&kit_deck)?;
    let kit = sweep::run(&session, &instances, &config.sweep, &list, false)?;
    let card_deck = sweep::render("playback cards", &includes, temp, &instances, &config.sweep);
    session.load(&card_deck)?;
    let played = sweep::run(&session, &instances, &config.sweep, &list, false)?;
    judge(config, &instances, &cell, &kit, &played)
}

type Swept = Vec<(usize, Curve, Vec<f64>, Vec<f64>)>;

pub fn judge(config: &Config, instances: &[Instance], cell: &BTreeMap<String, Vec<[f64; 2]>>, kit: &Swept, played: &Swept) -> Result<Figures> {
    let roles = sweep::dc_curves(&config.sweep);
    let find = |set: &Swept, id: usize, curve: Curve| -> Result<Vec<f64>> {
        set.iter()
            .find(|(i, c, _, _)| *i == id && *c == curve)
            .map(|(_, _, _, y)| y.clone())
            .ok_or_else(|| anyhow!("no run of {} at {} {}/{}", curve.label(), instances[id].flavour, instances[id].w, instances[id].l))
    };
    let mut lines = Vec::new();
    let mut detail = Vec::new();
    for device in &config.devices {
        let mut held: Vec<(String, f64)> = Vec::new();
        let mut held_size_curves: Vec<(String, f64)> = Vec::new();
        let mut slope_x = Vec::new();
        let mut slope_e = Vec::new();
        for (id, instance) in instances.iter().enumerate() {
            if instance.flavour != device.flavour {
                continue;
            }
            let size = [instance.w, instance.l];
            let held_size = size == device.held;
            if !held_size && !device.fitted.contains(&size) {
                continue;
            }
            for (curve, role) in &roles {
                if !held_size && *role == Role::Fit {
                    continue;
                }
                let k = find(kit, id, *curve)?;
                let c = find(played, id, *curve)?;
                let x = kit.iter().find(|(i, cv, _, _)| *i == id && cv == curve).unwrap().2.clone();
                let e = metric::errors(&c, &k, metric::floor(config.fit.floor_amps, instance.w, instance.l))?;
                let r = 100.0 * metric::rrms(&e)?;
                let label = format!("{} {}/{} {}", device.flavour, instance.w, instance.l, curve.label());
                detail.push(format!("held-out {label}: {r:.3} %"));
                if held_size {
                    held_size_curves.push((label.clone(), r));
                }
                held.push((label, r));
                if let Curve::IdVd { .. } = curve {
                    slope_x.extend(x);
                    slope_e.extend(e.iter().map(|v| 100.0 * v));
                }
            }
        }
        let (label, value) = metric::worst(&held).with_context(|| format!("{} has no held-out curve", device.flavour))?;
        let (_, size_value) = metric::worst(&held_size_curves)?;
        let slope = metric::slope(&slope_x, &slope_e)?;
        detail.push(format!("worst of {}: {label}", device.flavour));
        detail.push(format!(
            "summary {}: worst held-out {value:.3} %, held-out size {size_value:.3} %, slope {slope:.3} %/V",
            device.flavour
        ));
        lines.push((format!("{}_rrms_pct", device.flavour), *value));
        lines.push((format!("{}_slope_pct_per_v", device.flavour), slope));
    }

    // CELL SIZES
    let mut every: Vec<(String, f64)> = Vec::new();
    let mut on: Vec<(String, f64)> = Vec::new();
    for (flavour, sizes) in cell {
        for size in sizes {
            let id = instances
                .iter()
                .position(|i| i.flavour == *flavour && [i.w, i.l] == *size)
                .ok_or_else(|| anyhow!("no instance of {flavour} {size:?}"))?;
            for (curve, _) in &roles {
                let k = find(kit, id, *curve)?;
                let c = find(played, id, *curve)?;
                let e = metric::errors(&c, &k, metric::floor(config.fit.floor_amps, size[0], size[1]))?;
                every.push((format!("{flavour} {}/{} {}", size[0], size[1], curve.label()), 100.0 * metric::rrms(&e)?));
                if let Curve::IdVd { vgs } = curve {
                    if (*vgs - config.sweep.top).abs() < 1e-9 {
                        let (ck, cc) = (k[k.len() - 1], c[c.len() - 1]);
                        on.push((format!("{flavour} {}/{}", size[0], size[1]), 100.0 * ((cc - ck) / ck).abs()));
                    }
                }
            }
        }
    }
    let (label, value) = metric::worst(&every)?;
    detail.push(format!("worst cell curve: {label}"));
    lines.push(("cell_devices_rrms_pct".into(), *value));
    let (label, value) = metric::worst(&on).context("no on-current point at Vgs = Vds = top of sweep")?;
    detail.push(format!("worst cell on-current: {label}"));
    lines.push(("cell_devices_ion_pct".into(), *value));
    Ok(Figures { lines, detail })
}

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
    fn a_netlist_without_devices_or_sizes_fails() {
        assert!(netlist_sizes(".subckt cell A Y\n.ends\n").is_err());
        assert!(netlist_sizes("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n").is_err());
        assert!(netlist_sizes("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={0.65 l=0.15\n").is_err());
    }
}
