use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::card::Card;
use crate::config::{Config, Corner, pdk_root};
use crate::fit::{FitJob, FitResult, Param};
use crate::kit::{self, Kit};
use crate::pool::{Job, Pool, Reply};
use crate::sweep::{self, Data, Role};

#[derive(Debug, Serialize, Deserialize)]
pub struct CornerReport {
    pub corner: String,
    pub fits: Vec<FitResult>,
}

pub struct Options {
    pub corners: Vec<String>,
    pub out: PathBuf,
    pub build: PathBuf,
    pub generator: String,
}

fn selected<'a>(config: &'a Config, names: &[String]) -> Result<Vec<&'a Corner>> {
    if names.is_empty() {
        return Ok(config.corners.iter().collect());
    }
    names.iter().map(|n| config.corner(n)).collect()
}

/// The fitted sizes of each bin, by bin name.
pub fn bins_of(card: &Card, fitted: &[[f64; 2]]) -> Result<BTreeMap<String, Vec<[f64; 2]>>> {
    let mut out: BTreeMap<String, Vec<[f64; 2]>> = BTreeMap::new();
    for size in fitted {
        out.entry(card.bin_for(size[0], size[1])?).or_default().push(*size);
    }
    Ok(out)
}

pub fn fit_targets(targets: &[Data], flavour: &str, sizes: &[[f64; 2]]) -> Vec<Data> {
    targets
        .iter()
        .filter(|t| t.flavour == flavour && t.role == Role::Fit && sizes.contains(&[t.w, t.l]))
        .cloned()
        .collect()
}

pub fn run(config: &Config, pool: &Pool, options: &Options) -> Result<Vec<CornerReport>> {
    let corners = selected(config, &options.corners)?;
    let root = pdk_root();
    let lib = kit::lib_path(&root, &config.kit)?;
    let instances = sweep::target_instances(config);
    let curves: Vec<_> = sweep::dc_curves(&config.sweep).into_iter().map(|(c, _)| c).collect();

    // KIT TARGETS
    let mut jobs = Vec::new();
    for corner in &corners {
        let deck = sweep::targets_deck(config, &lib.display().to_string(), &corner.process, corner.temp, &instances);
        jobs.push((
            format!("targets {}", corner.name),
            Job::Targets { deck, instances: instances.clone(), sweep: config.sweep.clone(), curves: curves.clone() },
        ));
    }
    let replies = pool.run(jobs)?;
    let mut targets = Vec::new();
    for (corner, reply) in corners.iter().zip(replies) {
        let Reply::Swept(swept) = reply else { bail!("targets of {} came back as another kind", corner.name) };
        let data = sweep::assign_roles(config, &instances, swept)?;
        let folder = options.build.join("targets");
        std::fs::create_dir_all(&folder)?;
        std::fs::write(folder.join(format!("{}.json", corner.name)), serde_json::to_string(&data)?)?;
        targets.push(data);
    }

    // RESTATED CARDS AND FIT JOBS
    let mut kits: BTreeMap<String, Kit> = BTreeMap::new();
    let mut cards: Vec<Vec<Card>> = Vec::new();
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (c, corner) in corners.iter().enumerate() {
        if !kits.contains_key(&corner.process) {
            kits.insert(corner.process.clone(), Kit::from_lib(&config.kit, &lib, &corner.process)?);
        }
        let kit = &kits[&corner.process];
        let mut corner_cards = Vec::new();
        for (d, device) in config.devices.iter().enumerate() {
            let card = Card::restated(kit, &device.flavour, &corner.name, corner.temp, &device.fitted)?;
            let bins = bins_of(&card, &device.fitted)?;
            let held_bin = card.bin_for(device.held[0], device.held[1]);
            if held_bin.is_err() {
                bail!("{}: the held-out size {:?} lies in no fitted bin", device.flavour, device.held);
            }
            let text = card.render(&options.generator);
            for (bin, sizes) in bins {
                let model = card.bin(&bin)?;
                let params = |names: &[String]| -> Result<Vec<Param>> {
                    names.iter().map(|n| Param::from_model(model, n).with_context(|| format!("{} {bin}", device.flavour))).collect()
                };
                let mut dc_names = config.fit.dc.clone();
                let widths: BTreeSet<u64> = sizes.iter().map(|s| s[0].to_bits()).collect();
                if widths.len() > 1 && dc_names.iter().any(|n| n == "vth0") {
                    dc_names.push("wvth0".into());
                }
                let dc_params = params(&dc_names)?;
                let (dc, dc_fixed): (Vec<Param>, Vec<Param>) = dc_params.into_iter().partition(|p| p.is_movable());
                let (junction, junction_fixed): (Vec<Param>, Vec<Param>) =
                    params(&config.fit.junction)?.into_iter().partition(|p| p.is_movable());
                let job = FitJob {
                    flavour: device.flavour.clone(),
                    bin: bin.clone(),
                    device: card.device_name(),
                    card: text.clone(),
                    tnom: card.tnom,
                    dc,
                    junction,
                    fixed: dc_fixed.iter().chain(&junction_fixed).map(|p| p.name.clone()).collect(),
                    max_evaluations: config.fit.max_evaluations,
                    floor_amps: config.fit.floor_amps,
                    sweep: config.sweep.clone(),
                    targets: fit_targets(&targets[c], &device.flavour, &sizes),
                };
                jobs.push((format!("fit {} {} {bin}", corner.name, device.flavour), Job::Fit(Box::new(job))));
                owners.push((c, d));
            }
            corner_cards.push(card);
        }
        cards.push(corner_cards);
    }
    let replies = pool.run(jobs)?;

    // WRITE
    let mut reports: Vec<CornerReport> =
        corners.iter().map(|c| CornerReport { corner: c.name.clone(), fits: Vec::new() }).collect();
    for ((c, d), reply) in owners.into_iter().zip(replies) {
        let Reply::Fitted(result) = reply else { bail!("a fit came back as another kind") };
        let values = card_values(&cards[c][d], &result.bin, &result.fitted)?;
        cards[c][d].apply(&result.bin, &values)?;
        reports[c].fits.push(result);
    }
    for (c, corner) in corners.iter().enumerate() {
        let folder = options.out.join(&corner.name);
        std::fs::create_dir_all(&folder)?;
        for card in &cards[c] {
            std::fs::write(folder.join(card.file_name()), card.render(&options.generator))?;
        }
        let report_folder = options.build.join("fit");
        std::fs::create_dir_all(&report_folder)?;
        std::fs::write(report_folder.join(format!("{}.json", corner.name)), serde_json::to_string_pretty(&reports[c])?)?;
    }
    Ok(reports)
}

/// The values of a bin from the fit's own variables, each a shift or a factor on the kit's value.
pub fn card_values(card: &Card, bin: &str, fitted: &[(String, f64)]) -> Result<Vec<(String, f64)>> {
    let model = card.bin(bin)?;
    let mut out = Vec::new();
    for (name, x) in fitted {
        out.extend(Param::from_model(model, name)?.at(*x));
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

pub fn print_reports(reports: &[CornerReport]) {
    println!("{:<14} {:<18} {:<22} {:>9} {:>9} {:>5} {:>9} {:>9} {:>5}", "corner", "flavour", "bin", "dc0 %", "dc %", "evals", "cv0 %", "cv %", "evals");
    for report in reports {
        for fit in &report.fits {
            println!(
                "{:<14} {:<18} {:<22} {:>9.3} {:>9.3} {:>5} {:>9.3} {:>9.3} {:>5}",
                report.corner, fit.flavour, fit.bin, fit.dc_start_pct, fit.dc_rrms_pct, fit.dc_evaluations, fit.cv_start_pct, fit.cv_rrms_pct, fit.cv_evaluations
            );
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sweep::{Curve, target_instances};

    #[test]
    fn the_fit_never_sees_a_held_out_curve_or_size() {
        let config = Config::default_run().unwrap();
        let instances = target_instances(&config);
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
        let data = sweep::assign_roles(&config, &instances, swept).unwrap();
        for device in &config.devices {
            let held: Vec<&Data> = data.iter().filter(|d| d.flavour == device.flavour && [d.w, d.l] == device.held).collect();
            assert!(!held.is_empty() && held.iter().all(|d| d.role == Role::Held));
            let targets = fit_targets(&data, &device.flavour, &device.fitted);
            assert!(!targets.is_empty());
            for target in &targets {
                assert_eq!(target.role, Role::Fit);
                assert_ne!([target.w, target.l], device.held);
                if let Curve::IdVg { vds, vbs } = target.curve {
                    assert!(config.sweep.idvg_fit.contains(&[vds, vbs]));
                }
                if let Curve::IdVd { vgs } = target.curve {
                    assert!(config.sweep.idvd_fit.contains(&vgs));
                }
            }
            // the body-biased fit curve reaches the fit, so K2 has something to fit
            assert!(targets.iter().any(|t| matches!(t.curve, Curve::IdVg { vbs, .. } if vbs != 0.0)));
        }
    }
}
