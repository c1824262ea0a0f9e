use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

/// The run configuration that a run reads from its working folder when none is named.
pub const FILE: &str = "ifcard.toml";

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
    pub liberty: Liberty,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Liberty {
    pub library: String,
    pub lef: String,
    pub extract: Vec<String>,
    pub netlist: String,
    pub out: PathBuf,
    pub cells: Vec<String>,
    /// the fixed sample that `make check` characterises afresh: one corner of each cell
    pub sample: Vec<Sample>,
    /// the related transitions (ns) of the constraint table rows that the sample rebuilds
    pub sample_related: Vec<f64>,
    /// a fresh sample view's capacitances may lie this far from the committed view's (fF); its
    /// times one search resolution
    pub sample_capacitance_ff: f64,
    #[serde(default)]
    pub extra_slews: Vec<f64>,
    #[serde(default)]
    pub extra_loads: Vec<f64>,
    pub options: String,
    pub steps_per_edge: f64,
    pub max_step_ps: f64,
    pub settle_ns: f64,
    pub settle_ns_per_pf: f64,
    pub capacitance_slew_ns: f64,
    pub between_pct: f64,
    pub between_ps: f64,
    pub output_limit_pct: f64,
    pub lead_ns: f64,
    pub constraint_max_step_ps: f64,
    pub recovery_bracket_ns: [f64; 2],
    pub pulse_margin_ns: f64,
    pub resolution_ps: f64,
    pub bisection_trials: usize,
    /// the full-model search of a point first brackets the fitted cards' value by this much
    pub hint_ps: f64,
    pub compare_ps: f64,
    pub compare_pulse_pct: f64,
    pub compare_pulse_ps: f64,
    pub compare_capacitance_pct: f64,
    pub compare_capacitance_ff: f64,
    /// setup and hold: this share of the full-model value or the floor, whichever is larger, and
    /// never more than the cap
    pub compare_setup_pct: f64,
    pub compare_setup_ps: f64,
    pub compare_setup_max_ps: f64,
    /// the constraint groups that ifcard liberty characterises and writes, by index key
    pub constraints: Vec<String>,
    /// points added to the shipped index of each constraint kind (ns): the related transitions,
    /// then for recovery, removal, setup and hold the constrained ones
    #[serde(default)]
    pub constraint_points: std::collections::BTreeMap<String, Vec<Vec<f64>>>,
    /// interpolation's share of the bound between index points, against the fitted cards' own runs
    pub share_ps: f64,
    pub share_pulse_pct: f64,
    pub share_pulse_ps: f64,
    pub share_setup_pct: f64,
    pub share_setup_ps: f64,
    pub share_setup_max_ps: f64,
}

/// One cell at one corner of the fixed sample.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub cell: String,
    pub corner: String,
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
    pub switching_vds: Vec<f64>,
    pub switching_vgs: [f64; 2],
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Fit {
    pub evaluations_per_unknown: usize,
    pub floor_amps: f64,
    pub limit_pct: f64,
    pub edge_inset: f64,
    pub dc: Vec<String>,
    pub binned: Vec<String>,
    pub junction: Vec<String>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub flavour: String,
    #[serde(default)]
    pub cells: Vec<[f64; 2]>,
    #[serde(default)]
    pub fitted: Vec<[f64; 2]>,
    pub held: Vec<[f64; 2]>,
}

impl Device {
    /// Sizes named for the fit: every size the cells instantiate, then the other listed ones.
    pub fn named_fit_sizes(&self) -> Vec<[f64; 2]> {
        let mut out = self.cells.clone();
        for size in &self.fitted {
            if !out.contains(size) {
                out.push(*size);
            }
        }
        out
    }
}

impl Config {
    /// The working folder's ifcard.toml, read afresh at every run.
    pub fn default_run() -> Result<Config> {
        Config::parse(&default_text()?, FILE)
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
        // The DC fit gives its first stage (VTH0 and U0) up to half the cap, so at one evaluation
        // an unknown the second stage cannot pay for its start point and first Jacobian.
        if self.fit.evaluations_per_unknown < MIN_EVALUATIONS_PER_UNKNOWN {
            bail!(
                "fit.evaluations_per_unknown = {} is below the least the fit can run on, {MIN_EVALUATIONS_PER_UNKNOWN}: a bin's cap of {} evaluations for its {} DC unknowns leaves the full fit less than its start point and first Jacobian",
                self.fit.evaluations_per_unknown,
                self.fit.evaluations_per_unknown * (self.fit.dc.len() + self.fit.binned.len() + 1),
                self.fit.dc.len() + self.fit.binned.len()
            );
        }
        if !(self.fit.limit_pct > 0.0) {
            bail!("fit.limit_pct must be positive");
        }
        if !(self.fit.edge_inset > 0.0 && self.fit.edge_inset <= 0.25) {
            bail!("fit.edge_inset is a share of a bin's span, above 0 and at most 0.25, not {}", self.fit.edge_inset);
        }
        for name in &self.fit.binned {
            let base = crate::bsim4::binned_base(name).ok_or_else(|| anyhow!("fit.binned: {name} is not an L, W or P term"))?;
            if !self.fit.dc.iter().any(|p| p == base) {
                bail!("fit.binned: {name} is fitted only together with {base} in fit.dc");
            }
        }
        if self.fit.dc.iter().any(|p| p == "k2") && !self.sweep.idvg_fit.iter().any(|b| b[1] != 0.0) {
            bail!("k2 is fitted only together with a body-biased Id-Vg fit curve");
        }
        self.check_bias_lists()?;
        let [low, high] = self.sweep.switching_vgs;
        if !(0.0 <= low && low < high && high <= self.sweep.top) || self.sweep.switching_vds.is_empty() || self.sweep.switching_vds.iter().any(|v| !(*v > 0.0 && *v <= self.sweep.top)) {
            bail!("sweep.switching_vgs must rise within 0 to {} V and switching_vds hold drain voltages in that range", self.sweep.top);
        }
        let liberty = &self.liberty;
        if liberty.cells.is_empty() {
            bail!("liberty.cells names no cell");
        }
        // the extractor writes into a folder of its own, so that a failed run leaves the last netlist
        for field in ["{cell}", "{to}"] {
            if !liberty.extract.iter().any(|word| word.contains(field)) {
                bail!("liberty.extract must name {field}: the cell, and the fresh folder that the extractor writes its netlist into");
            }
        }
        if !liberty.netlist.contains("{cell}") {
            bail!("liberty.netlist must name {{cell}}");
        }
        self.check_sample()?;
        if !(liberty.between_pct > 0.0 && liberty.between_ps > 0.0) {
            bail!("liberty.between_pct and between_ps must be positive");
        }
        if !(liberty.output_limit_pct > 0.0) {
            bail!("liberty.output_limit_pct must be positive");
        }
        let [pass, fail] = liberty.recovery_bracket_ns;
        if !(pass < fail) {
            bail!("liberty.recovery_bracket_ns: recovery passes at the first offset, so it must lie below the second, not {pass} and {fail}");
        }
        if !(liberty.lead_ns > 0.0 && liberty.constraint_max_step_ps > 0.0 && liberty.pulse_margin_ns > 0.0 && liberty.resolution_ps > 0.0 && liberty.bisection_trials > 0 && liberty.hint_ps > 0.0) {
            bail!("liberty.lead_ns, constraint_max_step_ps, pulse_margin_ns, resolution_ps and bisection_trials must be positive");
        }
        if !(liberty.compare_ps > 0.0 && liberty.compare_pulse_pct > 0.0 && liberty.compare_pulse_ps > 0.0 && liberty.compare_capacitance_pct > 0.0 && liberty.compare_capacitance_ff > 0.0) {
            bail!("liberty.compare_ps, compare_pulse_pct, compare_pulse_ps, compare_capacitance_pct and compare_capacitance_ff must be positive");
        }
        if !(liberty.share_ps > 0.0 && liberty.share_ps <= liberty.compare_ps && liberty.share_pulse_pct > 0.0 && liberty.share_pulse_pct <= liberty.compare_pulse_pct && liberty.share_pulse_ps > 0.0 && liberty.share_pulse_ps <= liberty.compare_pulse_ps) {
            bail!("liberty.share_ps, share_pulse_pct and share_pulse_ps must be positive and within the bounds that they are shares of");
        }
        let setup = [liberty.compare_setup_pct, liberty.compare_setup_ps, liberty.compare_setup_max_ps];
        let share = [liberty.share_setup_pct, liberty.share_setup_ps, liberty.share_setup_max_ps];
        if !(setup.iter().all(|x| *x > 0.0) && liberty.compare_setup_ps <= liberty.compare_setup_max_ps) {
            bail!("liberty.compare_setup_pct, compare_setup_ps and compare_setup_max_ps must be positive, with the floor within the cap");
        }
        if !(share.iter().all(|x| *x > 0.0) && share.iter().zip(&setup).all(|(a, b)| a <= b) && liberty.share_setup_ps <= liberty.share_setup_max_ps) {
            bail!("liberty.share_setup_pct, share_setup_ps and share_setup_max_ps must be positive, within the bounds that they are shares of, with the floor within the cap");
        }
        const INDICES: [&str; 7] = ["recovery", "removal", "clock_high", "clock_low", "clear_low", "setup", "hold"];
        for (k, key) in liberty.constraints.iter().enumerate() {
            if !INDICES.contains(&key.as_str()) {
                bail!("liberty.constraints: {key} is no constraint index; the indices are {}", INDICES.join(", "));
            }
            if liberty.constraints[..k].contains(key) {
                bail!("liberty.constraints names {key} twice");
            }
        }
        if liberty.constraints.iter().any(|k| k == "clock_high") != liberty.constraints.iter().any(|k| k == "clock_low") {
            bail!("liberty.constraints: clock_high and clock_low are one Liberty group, so they are written together");
        }
        for (key, lists) in &liberty.constraint_points {
            let axes = match key.as_str() {
                "recovery" | "removal" | "setup" | "hold" => 2,
                "clock_high" | "clock_low" | "clear_low" => 1,
                other => bail!("liberty.constraint_points: {other} is no constraint index; the indices are recovery, removal, clock_high, clock_low, clear_low, setup and hold"),
            };
            if lists.len() != axes {
                bail!("liberty.constraint_points.{key} gives {} lists, where the kind has {axes} axes", lists.len());
            }
        }
        // the clock's high and low widths are the two tables of one min_pulse_width group
        if liberty.constraint_points.get("clock_high") != liberty.constraint_points.get("clock_low") {
            bail!("liberty.constraint_points: clock_high and clock_low share one Liberty group, so they take the same points");
        }
        if !(liberty.max_step_ps > 0.0) {
            bail!("liberty.max_step_ps must be positive");
        }
        if !(liberty.steps_per_edge >= 1.0) {
            bail!("liberty.steps_per_edge must be 1 or more, not {}", liberty.steps_per_edge);
        }
        if !(liberty.settle_ns > 0.0 && liberty.settle_ns_per_pf >= 0.0 && liberty.capacitance_slew_ns > 0.0) {
            bail!("liberty.settle_ns and capacitance_slew_ns must be positive, settle_ns_per_pf not negative");
        }
        for device in &self.devices {
            if device.held.is_empty() {
                bail!("{}: no held-out size", device.flavour);
            }
            for size in device.named_fit_sizes().iter().chain(&device.held) {
                if !(size[0] > 0.0 && size[1] > 0.0) {
                    bail!("{}: size {size:?} is not positive", device.flavour);
                }
            }
            for size in &device.held {
                if device.cells.contains(size) {
                    bail!("{}: the held-out size {}/{} um is a cell size, so it cannot be held out", device.flavour, size[0], size[1]);
                }
                if device.fitted.contains(size) {
                    bail!("{}: the held-out size {}/{} um is also a fitted size", device.flavour, size[0], size[1]);
                }
            }
        }
        Ok(())
    }

    /// The sample names cells and corners of the configuration, and one corner of each cell.
    fn check_sample(&self) -> Result<()> {
        let sample = &self.liberty.sample;
        for entry in sample {
            if !self.liberty.cells.contains(&entry.cell) {
                bail!("liberty.sample: {} is not a cell of liberty.cells", entry.cell);
            }
            if !self.corners.iter().any(|c| c.name == entry.corner) {
                bail!("liberty.sample: {} is not a corner of the configuration", entry.corner);
            }
        }
        for cell in &self.liberty.cells {
            let count = sample.iter().filter(|s| s.cell == *cell).count();
            if count != 1 {
                bail!("liberty.sample names {count} corners of {cell}, where it takes one corner of each cell");
            }
        }
        let rows = &self.liberty.sample_related;
        if rows.is_empty() {
            bail!("liberty.sample_related names no related transition");
        }
        if rows.iter().any(|r| !(r.is_finite() && *r > 0.0)) {
            bail!("liberty.sample_related holds a transition that is not a positive number");
        }
        if rows.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("liberty.sample_related must rise, each transition once");
        }
        let capacitance = self.liberty.sample_capacitance_ff;
        if !(capacitance.is_finite() && capacitance > 0.0) {
            bail!("liberty.sample_capacitance_ff must be a positive number, not {capacitance}");
        }
        Ok(())
    }

    /// A bias curve may be fitted or held out, never both.
    fn check_bias_lists(&self) -> Result<()> {
        for pair in &self.sweep.idvg_fit {
            if self.sweep.idvg_held.contains(pair) {
                bail!("the Id-Vg curve at Vds = {} V, Vbs = {} V is in both the fit and the held-out list", pair[0], pair[1]);
            }
        }
        for vgs in &self.sweep.idvd_fit {
            if self.sweep.idvd_held.contains(vgs) {
                bail!("the Id-Vd curve at Vgs = {vgs} V is in both the fit and the held-out list");
            }
        }
        if self.sweep.idvd_held.is_empty() || self.sweep.idvg_held.is_empty() {
            bail!("the held-out bias lists must name at least one Id-Vg and one Id-Vd curve");
        }
        Ok(())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corners.iter().find(|c| c.name == name) {
            Some(corner) => Ok(corner),
            None => {
                let names: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
                bail!("no corner {name} in the configuration; its corners are {}", names.join(", "))
            }
        }
    }

    /// The named corners, or every corner where none is named.
    pub fn selected(&self, names: &[String]) -> Result<Vec<&Corner>> {
        if names.is_empty() {
            return Ok(self.corners.iter().collect());
        }
        names.iter().map(|n| self.corner(n)).collect()
    }

    /// The corners at which a cell is characterised: its one corner of the sample, or the named
    /// corners, or every corner where none is named.
    pub fn corners_of(&self, cell: &str, names: &[String], sample: bool) -> Result<Vec<&Corner>> {
        if !sample {
            return self.selected(names);
        }
        if !names.is_empty() {
            bail!("the sample fixes the corner of each cell, so it takes no corner names");
        }
        let entry = self.liberty.sample.iter().find(|s| s.cell == cell).ok_or_else(|| anyhow!("liberty.sample holds no corner of {cell}"))?;
        Ok(vec![self.corner(&entry.corner)?])
    }

    /// Whether the fixed sample holds this cell at this corner.
    pub fn is_sampled(&self, cell: &str, corner: &str) -> bool {
        self.liberty.sample.iter().any(|s| s.cell == cell && s.corner == corner)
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

/// The least `fit.evaluations_per_unknown` that pays for both stages of the DC fit.
pub const MIN_EVALUATIONS_PER_UNKNOWN: usize = 2;

/// The text of the working folder's ifcard.toml.
pub fn default_text() -> Result<String> {
    let here = std::env::current_dir().context("cannot read the working folder")?;
    let path = here.join(FILE);
    if !path.is_file() {
        bail!("no {FILE} in {}: run ifcard from the project folder, or name a configuration with --config", here.display());
    }
    std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))
}

/// The folder that holds the kits, from PDK_ROOT, which every run must set. It is made absolute,
/// because the workers run ngspice in folders of their own.
pub fn pdk_root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => std::path::absolute(&root).with_context(|| format!("PDK_ROOT {} cannot be made absolute", PathBuf::from(&root).display())),
        _ => bail!("PDK_ROOT is not set: it must name the folder that holds the kit (for example the folder with sky130A in it)"),
    }
}

/// Makes a folder and writes and removes a file in it, so that a run fails before its work and not after.
pub fn check_writable(folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make the output folder {}", folder.display()))?;
    let probe = folder.join(".ifcard-write-check");
    std::fs::write(&probe, b"").with_context(|| format!("cannot write into the output folder {}", folder.display()))?;
    std::fs::remove_file(&probe).with_context(|| format!("cannot remove {}", probe.display()))?;
    Ok(())
}

pub fn is_pmos(flavour: &str) -> bool {
    flavour.starts_with('p') || flavour.starts_with("special_p")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn default() -> String {
        default_text().unwrap()
    }

    #[test]
    fn the_default_run_reads() {
        let config = Config::default_run().unwrap();
        assert_eq!(config.corners.len(), 3);
        assert_eq!(config.devices.len(), 6);
        assert_eq!(config.fit.evaluations_per_unknown, 25);
    }

    #[test]
    fn k2_needs_a_body_biased_fit_curve() {
        let text = default().replace("idvg_fit = [[0.05, 0.0], [1.8, 0.0], [0.05, -0.9]]", "idvg_fit = [[0.05, 0.0], [1.8, 0.0]]");
        let error = format!("{:#}", Config::parse(&text, "test").err().unwrap());
        assert!(error.contains("body-biased"), "{error}");
        let without_k2 = text.replace("dc = [\"vth0\", \"k2\", ", "dc = [\"vth0\", ");
        assert!(Config::parse(&without_k2, "test").is_ok());
    }

    #[test]
    fn a_held_out_size_cannot_be_fitted_or_a_cell_size_and_garbled_files_fail() {
        let text = default().replacen("held = [[0.84, 0.15],", "held = [[0.65, 0.15],", 1);
        let error = format!("{:#}", Config::parse(&text, "test").err().unwrap());
        assert!(error.contains("cell size"), "{error}");
        let text = default().replacen("held = [[0.84, 0.15],", "held = [[0.42, 0.15],", 2);
        assert!(Config::parse(&text, "test").is_err());
        assert!(Config::parse("kit = 3", "test").is_err());
        assert!(Config::parse(&default().replace("[sweep]", "[sweep]\nspeed = 2"), "test").is_err());
        assert!(Config::load(Path::new("tests/cases/no_such_run.toml")).is_err());
    }

    #[test]
    fn fit_and_held_out_bias_lists_may_not_overlap() {
        let text = default().replace("idvd_fit = [0.6, 1.0, 1.4, 1.8]", "idvd_fit = [0.6, 1.0, 1.2, 1.4, 1.8]");
        let error = format!("{:#}", Config::parse(&text, "test").err().unwrap());
        assert!(error.contains("Vgs = 1.2 V is in both"), "{error}");
        let text = default().replace("idvg_held = [[0.9, 0.0], [0.05, -0.45]]", "idvg_held = [[0.9, 0.0], [0.05, -0.9]]");
        let error = format!("{:#}", Config::parse(&text, "test").err().unwrap());
        assert!(error.contains("Vbs = -0.9 V is in both"), "{error}");
        let text = default().replace("idvd_held = [1.2]", "idvd_held = []");
        assert!(Config::parse(&text, "test").is_err());
    }

    #[test]
    fn the_extraction_names_its_cell_and_its_fresh_folder() {
        let line = default().lines().find(|l| l.starts_with("extract = ")).unwrap().to_string();
        let without = |field: &str| format!("{:#}", Config::parse(&default().replace(&line, &line.replace(field, "x")), "test").err().unwrap());
        assert!(without("{to}").contains("liberty.extract must name {to}"));
        assert!(without("{cell}").contains("liberty.extract must name {cell}"));
        let netlist = default().replace("netlist = \"build/extracted/{cell}.spice\"", "netlist = \"build/extracted/cell.spice\"");
        assert!(format!("{:#}", Config::parse(&netlist, "test").err().unwrap()).contains("liberty.netlist must name {cell}"));
    }

    #[test]
    fn the_switching_window_must_lie_inside_the_sweep() {
        assert!(Config::parse(&default().replace("switching_vgs = [0.4, 1.8]", "switching_vgs = [0.4, 1.825]"), "test").is_err());
        assert!(Config::parse(&default().replace("switching_vgs = [0.4, 1.8]", "switching_vgs = [1.8, 0.4]"), "test").is_err());
        assert!(Config::parse(&default().replace("switching_vds = [0.1, 0.9, 1.8]", "switching_vds = []"), "test").is_err());
        assert!(Config::parse(&default().replace("switching_vds = [0.1, 0.9, 1.8]", "switching_vds = [0.0, 0.9]"), "test").is_err());
        assert!(Config::parse(&default().replace("switching_vgs = [0.4, 1.8]", "switching_vgs = [0.4, 1.75]"), "test").is_ok());
    }

    #[test]
    fn the_sample_names_known_cells_and_corners_once_each() {
        const LINE: &str = "sample = [{ cell = \"sky130_fd_sc_hd__dfrtp_1\", corner = \"tt_025C_1v80\" }, { cell = \"sky130_fd_sc_hd__dfrbp_2\", corner = \"tt_125C_1v80\" }]";
        assert!(default().contains(LINE));
        let config = Config::parse(&default(), "test").unwrap();
        let corners = config.corners_of("sky130_fd_sc_hd__dfrtp_1", &[], true).unwrap();
        assert_eq!(corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["tt_025C_1v80"]);
        let corners = config.corners_of("sky130_fd_sc_hd__dfrbp_2", &[], true).unwrap();
        assert_eq!(corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["tt_125C_1v80"]);
        assert_eq!(config.corners_of("sky130_fd_sc_hd__dfrtp_1", &[], false).unwrap().len(), 3);
        assert!(config.corners_of("sky130_fd_sc_hd__dfrtp_1", &["tt_125C_1v80".to_string()], true).is_err());
        assert!(config.corners_of("nokit_dff", &[], true).is_err());
        // an unknown cell or corner is an error that names it
        let error = |line: &str| format!("{:#}", Config::parse(&default().replace(LINE, line), "test").err().unwrap());
        let unknown_cell = error("sample = [{ cell = \"nokit_dff\", corner = \"tt_025C_1v80\" }]");
        assert!(unknown_cell.contains("nokit_dff"), "{unknown_cell}");
        let unknown_corner = error("sample = [{ cell = \"sky130_fd_sc_hd__dfrtp_1\", corner = \"tt_100C_1v80\" }]");
        assert!(unknown_corner.contains("tt_100C_1v80"), "{unknown_corner}");
        // a cell without a corner, or with two, is refused
        assert!(error("sample = []").contains("sky130_fd_sc_hd__dfrtp_1"));
        let twice = error("sample = [{ cell = \"sky130_fd_sc_hd__dfrtp_1\", corner = \"tt_025C_1v80\" }, { cell = \"sky130_fd_sc_hd__dfrtp_1\", corner = \"tt_125C_1v80\" }]");
        assert!(twice.contains("2 corners"), "{twice}");
        // a garbled entry fails
        assert!(Config::parse(&default().replace(LINE, "sample = [{ cell = \"sky130_fd_sc_hd__dfrtp_1\" }]"), "test").is_err());
        assert!(Config::parse(&default().replace(LINE, "sample = [{ cell = \"sky130_fd_sc_hd__dfrtp_1\", corner = \"tt_025C_1v80\", seed = 1 }]"), "test").is_err());

        // the sampled rows rise, each once, and are positive
        const ROWS: &str = "sample_related = [0.01, 0.5, 1.5]";
        assert!(default().contains(ROWS));
        assert_eq!(config.liberty.sample_related, [0.01, 0.5, 1.5]);
        for bad in ["sample_related = []", "sample_related = [0.5, 0.01, 1.5]", "sample_related = [0.01, 0.5, 0.5]", "sample_related = [0.0, 0.5]", "sample_related = [-0.01, 0.5]"] {
            assert!(Config::parse(&default().replace(ROWS, bad), "test").is_err(), "{bad}");
        }
        assert!(Config::parse(&default().replace(ROWS, "sample_related = [0.01, 0.5]"), "test").is_ok());
    }

    #[test]
    fn constraint_points_name_a_kind_and_its_axes_and_the_clock_takes_one_index() {
        const LINE: &str = "clear_low = [[0.04, 0.15, 0.23, 0.27, 0.3, 0.35]]";
        assert!(default().contains(LINE));
        let error = |line: &str| format!("{:#}", Config::parse(&default().replace(LINE, line), "test").err().unwrap());
        assert!(error("clear_high = [[0.1]]").contains("clear_high"));
        assert!(error("clear_low = [[0.1], [0.2]]").contains("2 lists"));
        assert!(error("clear_low = [[0.1]]\nrecovery_rising = [[0.1], [0.2]]").contains("recovery_rising"));
        let clock = "clock_low = [[0.02, 0.05, 0.1, 0.11, 0.14, 0.16, 0.18, 0.2, 0.22, 0.3]]";
        assert!(default().contains(clock));
        assert!(format!("{:#}", Config::parse(&default().replace(clock, "clock_low = [[0.02]]"), "test").err().unwrap()).contains("clock_high and clock_low"));
    }

    #[test]
    fn the_written_constraints_name_known_indices_once_and_the_clock_together() {
        const LINE: &str = "constraints = [\"recovery\", \"removal\", \"clock_high\", \"clock_low\", \"clear_low\"]";
        assert!(default().contains(LINE));
        let error = |line: &str| format!("{:#}", Config::parse(&default().replace(LINE, line), "test").err().unwrap());
        assert!(error("constraints = [\"recovery\", \"setup_rising\"]").contains("setup_rising"));
        assert!(error("constraints = [\"recovery\", \"recovery\"]").contains("twice"));
        assert!(error("constraints = [\"clock_high\"]").contains("clock_high and clock_low"));
        assert!(Config::parse(&default().replace(LINE, "constraints = [\"setup\", \"hold\", \"recovery\"]"), "test").is_ok());
        // setup and hold take two axes of added points
        let points = "clear_low = [[0.04, 0.15, 0.23, 0.27, 0.3, 0.35]]";
        assert!(format!("{:#}", Config::parse(&default().replace(points, &format!("{points}\nsetup = [[0.1]]")), "test").err().unwrap()).contains("2 axes"));
        assert!(Config::parse(&default().replace(points, &format!("{points}\nhold = [[0.1], [0.25]]")), "test").is_ok());
        // the setup and hold bound keeps its floor within its cap, and its share within it
        assert!(error_of("compare_setup_max_ps = 3", "compare_setup_max_ps = 1.5").contains("compare_setup"));
        assert!(error_of("share_setup_ps = 0.667", "share_setup_ps = 2.5").contains("share_setup"));
    }

    fn error_of(line: &str, with: &str) -> String {
        assert!(default().contains(line), "{line}");
        format!("{:#}", Config::parse(&default().replace(line, with), "test").err().unwrap())
    }

    #[test]
    fn binned_terms_need_their_parameter_and_a_sane_inset() {
        let text = default().replace("binned = [", "binned = [\"lcjs\", ");
        let error = format!("{:#}", Config::parse(&text, "test").err().unwrap());
        assert!(error.contains("lcjs"), "{error}");
        let text = default().replace("binned = [", "binned = [\"vth0\", ");
        assert!(Config::parse(&text, "test").is_err());
        assert!(Config::parse(&default().replace("edge_inset = 0.05", "edge_inset = 0.5"), "test").is_err());
        assert!(Config::parse(&default().replace("edge_inset = 0.05", "edge_inset = 0"), "test").is_err());
    }

    #[test]
    fn the_fit_needs_two_evaluations_an_unknown() {
        let line = "evaluations_per_unknown = 25";
        assert!(default().contains(line));
        let error = format!("{:#}", Config::parse(&default().replace(line, "evaluations_per_unknown = 1"), "test").err().unwrap());
        assert!(error.contains("evaluations_per_unknown = 1 is below") && error.contains("cap of 19 evaluations"), "{error}");
        assert!(Config::parse(&default().replace(line, "evaluations_per_unknown = 2"), "test").is_ok());
        assert!(Config::parse(&default().replace(line, "evaluations_per_unknown = 0"), "test").is_err());
    }

    #[test]
    fn an_unknown_corner_lists_the_corners() {
        let config = Config::parse(&default(), "test").unwrap();
        let error = format!("{:#}", config.selected(&["tt_100C_1v80".to_string()]).err().unwrap());
        assert!(error.contains("tt_100C_1v80") && error.contains("tt_025C_1v80, tt_n40C_1v80, tt_125C_1v80"), "{error}");
    }

    #[test]
    fn an_output_folder_that_cannot_be_made_fails_and_names_it() {
        let folder = Path::new("ifcard.toml").join("cards");
        let error = format!("{:#}", check_writable(&folder).err().unwrap());
        assert!(error.contains("ifcard.toml/cards"), "{error}");
        let scratch = std::env::temp_dir().join(format!("ifcard-writable-{}", std::process::id()));
        check_writable(&scratch.join("cards")).unwrap();
        assert!(std::fs::read_dir(scratch.join("cards")).unwrap().next().is_none());
        std::fs::remove_dir_all(&scratch).unwrap();
    }
}
