use std::fmt::Write;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::cards::plan::FlavourPlan;
use crate::config::{Config, Sweep, is_pmos};
use crate::spice::ngspice::Session;

pub const TEMPLATE: &str = include_str!("../../decks/sweep.sp");

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Junction {
    Edge,
    Area,
    Side,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Curve {
    IdVg { vds: f64, vbs: f64 },
    IdVd { vgs: f64 },
    Cv(Junction),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Role {
    Fit,
    Held,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Instance {
    pub flavour: String,
    pub w: f64,
    pub l: f64,
    pub junction: Option<Junction>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Data {
    pub flavour: String,
    pub w: f64,
    pub l: f64,
    pub curve: Curve,
    pub role: Role,
    pub x: Vec<f64>,
    pub y: Vec<f64>,
}

impl Curve {
    pub fn label(&self) -> String {
        match self {
            Curve::IdVg { vds, vbs } => format!("Id-Vg Vds={vds} Vbs={vbs}"),
            Curve::IdVd { vgs } => format!("Id-Vd Vgs={vgs}"),
            Curve::Cv(j) => format!("C-V {j:?}"),
        }
    }

    pub fn is_dc(&self) -> bool {
        !matches!(self, Curve::Cv(_))
    }
}

impl Data {
    pub fn label(&self) -> String {
        format!("{} {}/{} {}", self.flavour, self.w, self.l, self.curve.label())
    }
}

/// Every DC curve of the specification, with its role at a fitted size.
pub fn dc_curves(sweep: &Sweep) -> Vec<(Curve, Role)> {
    let mut out = Vec::new();
    for b in &sweep.idvg_fit {
        out.push((Curve::IdVg { vds: b[0], vbs: b[1] }, Role::Fit));
    }
    for b in &sweep.idvg_held {
        out.push((Curve::IdVg { vds: b[0], vbs: b[1] }, Role::Held));
    }
    for v in &sweep.idvd_fit {
        out.push((Curve::IdVd { vgs: *v }, Role::Fit));
    }
    for v in &sweep.idvd_held {
        out.push((Curve::IdVd { vgs: *v }, Role::Held));
    }
    out
}

pub fn junctions() -> [Junction; 3] {
    [Junction::Edge, Junction::Area, Junction::Side]
}

// DECKS

fn instance_lines(instances: &[Instance], sweep: &Sweep) -> String {
    let mut out = String::new();
    for (index, instance) in instances.iter().enumerate() {
        let k = index + 1;
        let p = is_pmos(&instance.flavour);
        let name = format!("sky130_fd_pr__{}", instance.flavour);
        let (w, l) = (instance.w, instance.l);
        match instance.junction {
            None => {
                let (d, g, b) = if p { ("dp", "gp", "bp") } else { ("dn", "gn", "bn") };
                let _ = writeln!(out, "vm{k} {d} d{k} 0\nx{k} d{k} {g} 0 {b} {name} w={w} l={l}");
            }
            Some(junction) => {
                // the drain junction alone, read as BSIM4's own capbd, so that gate charge stays out
                let j = if p { "jp" } else { "jn" };
                let (area, perimeter) = match junction {
                    Junction::Edge => (0.0, w),
                    Junction::Area => (sweep.junction_area_um2, w),
                    Junction::Side => (0.0, w + sweep.junction_side_um),
                };
                let _ = writeln!(out, "x{k} {j} 0 0 0 {name} w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}");
            }
        }
    }
    out
}

pub fn capacitance_vector(index: usize, flavour: &str) -> String {
    format!("@m.x{}.msky130_fd_pr__{flavour}[capbd]", index + 1)
}

fn saves(instances: &[Instance]) -> String {
    let mut out = String::from(".save all");
    for (index, instance) in instances.iter().enumerate() {
        if instance.junction.is_some() {
            out.push_str(&format!("\n.save {}", capacitance_vector(index, &instance.flavour)));
        }
    }
    out
}

pub fn render(title: &str, models: &str, temp: f64, instances: &[Instance], sweep: &Sweep) -> String {
    TEMPLATE
        .replace("{saves}", &saves(instances))
        .replace("{title}", title)
        .replace("{models}", models)
        .replace("{temp}", &crate::cards::expr::number(temp))
        .replace("{instances}", &instance_lines(instances, sweep))
}

/// The deck that sweeps the kit's own model for the fit targets.
pub fn targets_deck(config: &Config, lib: &str, process: &str, temp: f64, instances: &[Instance]) -> String {
    render(&format!("kit targets {process} {temp} C"), &format!(".lib {lib} {process}"), temp, instances, &config.sweep)
}

// RUNNING

/// Runs every curve on a loaded deck; `dc` and `cv` limit what is swept.
pub fn run(session: &Session, instances: &[Instance], sweep: &Sweep, dc: &[Curve], cv: bool) -> Result<Vec<(usize, Curve, Vec<f64>, Vec<f64>)>> {
    let mut out = Vec::new();
    let top = sweep.top;
    let step = sweep.step;
    let dc_ids: Vec<usize> = instances.iter().enumerate().filter(|(_, i)| i.junction.is_none()).map(|(n, _)| n).collect();
    for curve in dc {
        let (setup, swept) = match curve {
            Curve::IdVg { vds, vbs } => (vec![format!("alter vdn dc={vds}"), format!("alter vbn dc={vbs}")], "vgn"),
            Curve::IdVd { vgs } => (vec![format!("alter vgn dc={vgs}"), "alter vbn dc=0".to_string()], "vdn"),
            Curve::Cv(_) => bail!("a C-V curve is not a DC sweep"),
        };
        for line in &setup {
            session.command(line)?;
        }
        let table = session.analyse(&format!("dc {swept} 0 {top} {step}")).with_context(|| curve.label())?;
        let x = table.column("v-sweep")?;
        for &id in &dc_ids {
            let y = table.column(&format!("i(vm{})", id + 1))?;
            out.push((id, *curve, x.clone(), y));
        }
        session.command(&format!("alter {swept} dc=0"))?;
    }
    if cv {
        let cv_ids: Vec<usize> = instances.iter().enumerate().filter(|(_, i)| i.junction.is_some()).map(|(n, _)| n).collect();
        if !cv_ids.is_empty() {
            for line in ["alter vdn dc=0", "alter vgn dc=0", "alter vbn dc=0"] {
                session.command(line)?;
            }
            let table = session.analyse(&format!("dc vjn 0 {top} {step}")).context("junction C-V")?;
            let x = table.column("v-sweep")?;
            check_reverse(&table.column("v(jn)")?, &table.column("v(jp)")?, top)?;
            for &id in &cv_ids {
                let y = table.column(&capacitance_vector(id, &instances[id].flavour))?;
                out.push((id, Curve::Cv(instances[id].junction.unwrap()), x.clone(), y));
            }
        }
    }
    Ok(out)
}

/// The junction sweep must reverse-bias both drains, from 0 V to `top`: the NMOS drain node
/// rises and the PMOS one falls.
pub fn check_reverse(nmos: &[f64], pmos: &[f64], top: f64) -> Result<()> {
    let (Some(first), Some(last)) = (nmos.first(), nmos.last()) else { bail!("the junction sweep gave no points") };
    if nmos.len() != pmos.len() {
        bail!("the junction sweep gave {} NMOS and {} PMOS drain points", nmos.len(), pmos.len());
    }
    let reverse = first.abs() < 1e-9
        && (last - top).abs() < 1e-6
        && nmos.windows(2).all(|p| p[1] >= p[0])
        && nmos.iter().zip(pmos).all(|(n, p)| (n + p).abs() < 1e-9);
    if !reverse {
        bail!("the junction sweep does not reverse-bias the drains from 0 to {top} V (NMOS drain {first} to {last} V)");
    }
    Ok(())
}

/// DC instances at every size of the plans, and junction instances at their fit sizes.
pub fn target_instances(plans: &[FlavourPlan]) -> Vec<Instance> {
    let mut out = Vec::new();
    for plan in plans {
        for size in plan.sizes() {
            out.push(Instance { flavour: plan.flavour.clone(), w: size[0], l: size[1], junction: None });
        }
        let mut fits: Vec<[f64; 2]> = Vec::new();
        for bin in &plan.bins {
            for size in &bin.fit {
                if !fits.contains(size) {
                    fits.push(*size);
                }
            }
        }
        for size in fits {
            for junction in junctions() {
                out.push(Instance { flavour: plan.flavour.clone(), w: size[0], l: size[1], junction: Some(junction) });
            }
        }
    }
    out
}

/// Gives each swept curve its role: at a fit size the fit bias curves and the junction are fitted
/// and the others held out; at every other size every curve is held out.
pub fn assign_roles(config: &Config, plans: &[FlavourPlan], instances: &[Instance], swept: Vec<(usize, Curve, Vec<f64>, Vec<f64>)>) -> Result<Vec<Data>> {
    let roles = dc_curves(&config.sweep);
    let mut out = Vec::new();
    for (id, curve, x, y) in swept {
        let instance = &instances[id];
        let plan = plans
            .iter()
            .find(|p| p.flavour == instance.flavour)
            .with_context(|| format!("no plan for {}", instance.flavour))?;
        let size = [instance.w, instance.l];
        let fit_size = plan.bins.iter().any(|b| b.fit.contains(&size));
        let role = if !fit_size {
            Role::Held
        } else if curve.is_dc() {
            roles.iter().find(|(c, _)| *c == curve).map(|(_, r)| *r).unwrap_or(Role::Held)
        } else {
            Role::Fit
        };
        out.push(Data { flavour: instance.flavour.clone(), w: instance.w, l: instance.l, curve, role, x, y });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_forward_biased_or_short_junction_sweep_fails() {
        let up: Vec<f64> = (0..=72).map(|k| k as f64 * 0.025).collect();
        let down: Vec<f64> = up.iter().map(|v| -v).collect();
        assert!(check_reverse(&up, &down, 1.8).is_ok());
        let error = check_reverse(&down, &up, 1.8).err().unwrap().to_string();
        assert!(error.contains("does not reverse-bias"), "{error}");
        assert!(check_reverse(&up[..60], &down[..60], 1.8).is_err());
        assert!(check_reverse(&up, &up, 1.8).is_err());
        assert!(check_reverse(&[], &[], 1.8).is_err());
    }
}
