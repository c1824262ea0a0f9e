use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

pub const DEFAULT: &str = include_str!("../ifcard.toml");

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: String,
    #[serde(default)]
    pub jobs: usize,
    pub cards: PathBuf,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub sweep: Sweep,
    pub fit: Fit,
    #[serde(rename = "device")]
    pub devices: Vec<Device>,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub step: f64,
    pub top: f64,
    pub idvg_fit: Vec<[f64; 2]>,
    pub idvg_held: Vec<[f64; 2]>,
    pub idvd_fit: Vec<f64>,
    pub idvd_held: Vec<f64>,
    pub junction_area_um2: f64,
    pub junction_side_um: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Fit {
    pub max_evaluations: usize,
    pub floor_amps: f64,
    pub dc: Vec<String>,
    pub junction: Vec<String>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub flavour: String,
    pub fitted: Vec<[f64; 2]>,
    pub held: [f64; 2],
}

impl Config {
    pub fn default_run() -> Result<Config> {
        Config::parse(DEFAULT, "the embedded ifcard.toml")
    }

    pub fn load(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Config::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, place: &str) -> Result<Config> {
        let config: Config = toml::from_str(text).with_context(|| format!("cannot parse {place}"))?;
        config.check().with_context(|| format!("in {place}"))?;
        Ok(config)
    }

    fn check(&self) -> Result<()> {
        if self.corners.is_empty() || self.devices.is_empty() {
            bail!("a run needs at least one corner and one device");
        }
        if self.sweep.step <= 0.0 || self.sweep.top <= 0.0 {
            bail!("sweep step and top must be positive");
        }
        if self.fit.max_evaluations == 0 {
            bail!("fit.max_evaluations must be positive");
        }
        if self.fit.dc.iter().any(|p| p == "k2") && !self.sweep.idvg_fit.iter().any(|b| b[1] != 0.0) {
            bail!("k2 is fitted only together with a body-biased Id-Vg fit curve");
        }
        for device in &self.devices {
            if device.fitted.iter().any(|size| *size == device.held) {
                bail!("{}: the held-out size is also a fitted size", device.flavour);
            }
        }
        Ok(())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corners.iter().find(|c| c.name == name) {
            Some(corner) => Ok(corner),
            None => bail!("no corner {name} in the configuration"),
        }
    }

    pub fn device(&self, flavour: &str) -> Result<&Device> {
        match self.devices.iter().find(|d| d.flavour == flavour) {
            Some(device) => Ok(device),
            None => bail!("no device {flavour} in the configuration"),
        }
    }

    pub fn jobs(&self) -> usize {
        if self.jobs > 0 {
            self.jobs
        } else {
            std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
        }
    }
}

pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

pub fn is_pmos(flavour: &str) -> bool {
    flavour.starts_with('p') || flavour.starts_with("special_p")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_default_run_reads() {
        let config = Config::default_run().unwrap();
        assert_eq!(config.corners.len(), 3);
        assert_eq!(config.devices.len(), 6);
        assert_eq!(config.fit.max_evaluations, 200);
    }

    #[test]
    fn k2_needs_a_body_biased_fit_curve() {
        let text = DEFAULT.replace("idvg_fit = [[0.05, 0.0], [1.8, 0.0], [0.05, -0.9]]", "idvg_fit = [[0.05, 0.0], [1.8, 0.0]]");
        let error = format!("{:#}", Config::parse(&text, "test").err().unwrap());
        assert!(error.contains("body-biased"), "{error}");
        let without_k2 = text.replace("dc = [\"vth0\", \"k2\", ", "dc = [\"vth0\", ");
        assert!(Config::parse(&without_k2, "test").is_ok());
    }

    #[test]
    fn a_held_out_size_cannot_be_fitted_and_garbled_files_fail() {
        let text = DEFAULT.replace("held = [0.84, 0.15]", "held = [0.65, 0.15]");
        assert!(Config::parse(&text, "test").is_err());
        assert!(Config::parse("kit = 3", "test").is_err());
        assert!(Config::parse(&DEFAULT.replace("[sweep]", "[sweep]\nspeed = 2"), "test").is_err());
        assert!(Config::load(Path::new("tests/cases/no_such_run.toml")).is_err());
    }
}
