use std::collections::HashMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::cards::expr::{self, Expr};

/// One `.model` card of a binned family, parameters in the kit's order.
#[derive(Clone, Debug)]
pub struct Model {
    pub name: String,
    pub kind: String,
    pub params: Vec<(String, Expr)>,
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub header: String,
    pub params: Vec<(String, Expr)>,
    pub device: Vec<String>,
    pub device_params: Vec<(String, Expr)>,
    pub models: Vec<Model>,
}

/// A subcircuit as read, parsed only when a card asks for it, so that the kit's other devices
/// need not be readable by our expression parser.
#[derive(Clone, Debug)]
struct RawSubckt {
    name: String,
    header: String,
    place: String,
    params: Vec<(String, String)>,
    device: Vec<String>,
    device_params: Vec<(String, String)>,
    models: Vec<(String, String, Vec<(String, String)>)>,
}

pub struct Kit {
    pub name: String,
    pub lib: PathBuf,
    pub stamp: Option<String>,
    pub process: String,
    pub params: HashMap<String, f64>,
    subckts: HashMap<String, RawSubckt>,
}

// READING

/// The kit's version stamp from open_pdks' `.config/nodeinfo.json`, where the kit has one.
pub fn stamp(pdk_root: &Path, kit: &str) -> Result<Option<String>> {
    let path = pdk_root.join(kit).join(".config/nodeinfo.json");
    if !path.exists() {
        return Ok(None);
    }
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read the kit's version stamp {}", path.display()))?;
    stamp_of(&text).with_context(|| format!("the kit's version stamp {}", path.display())).map(Some)
}

pub fn stamp_of(text: &str) -> Result<String> {
    let info: serde_json::Value = serde_json::from_str(text).context("is not JSON")?;
    let field = |group: &str, key: &str| -> Result<String> {
        info.get(group)
            .and_then(|g| g.get(key))
            .and_then(|v| v.as_str())
            .map(str::to_string)
            .ok_or_else(|| anyhow!("has no {group}.{key}"))
    };
    let short = |hash: String| hash.chars().take(7).collect::<String>();
    Ok(format!(
        "open_pdks {} ({}), sky130_fd_pr {}, sky130_fd_sc_hd {}",
        field("build", "open_pdks")?,
        short(field("commit", "open_pdks")?),
        short(field("primitive", "sky130_fd_pr")?),
        short(field("stdcells", "sky130_fd_sc_hd")?)
    ))
}

/// The line that every run prints first: where the kit lies and what its stamp says.
pub fn describe(pdk_root: &Path, kit: &str) -> Result<String> {
    lib_path(pdk_root, kit)?;
    let folder = std::path::absolute(pdk_root.join(kit))?;
    Ok(match stamp(pdk_root, kit)? {
        Some(stamp) => format!("kit {kit} at {}, {stamp}", folder.display()),
        None => format!("kit {kit} at {}, which carries no version stamp", folder.display()),
    })
}

pub fn lib_path(pdk_root: &Path, kit: &str) -> Result<PathBuf> {
    let root = pdk_root.join(kit);
    if !root.is_dir() {
        bail!("kit {kit} not found: {} is not a folder", root.display());
    }
    let lib = root.join("libs.tech/combined/sky130.lib.spice");
    if !lib.is_file() {
        bail!("kit {kit} has no combined model library at {}", lib.display());
    }
    Ok(lib)
}

/// Joins continuation lines and drops comments, keeping the line number of each statement.
pub fn statements(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let mut line = raw.trim_end().to_string();
        if let Some(cut) = line.find(';') {
            line.truncate(cut);
        }
        if let Some(cut) = line.find(" $ ") {
            line.truncate(cut);
        }
        let trimmed = line.trim_start();
        if trimmed.starts_with('*') || trimmed.is_empty() {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest);
                continue;
            }
        }
        out.push((index + 1, trimmed.to_string()));
    }
    out
}

/// Splits `a = 1 b = {x + y} c = 2` into pairs, and returns the words ahead of the first pair.
pub fn assignments(text: &str) -> Result<(Vec<String>, Vec<(String, String)>)> {
    let bytes = text.as_bytes();
    let mut depth = 0i32;
    let mut starts = Vec::new();
    let mut index = 0;
    while index < bytes.len() {
        match bytes[index] {
            b'(' | b'{' => depth += 1,
            b')' | b'}' => depth -= 1,
            c if depth == 0 && (c.is_ascii_alphabetic() || c == b'_') && (index == 0 || !is_word(bytes[index - 1])) => {
                let start = index;
                let mut end = index;
                while end < bytes.len() && is_word(bytes[end]) {
                    end += 1;
                }
                let mut look = end;
                while look < bytes.len() && bytes[look] == b' ' {
                    look += 1;
                }
                if look < bytes.len() && bytes[look] == b'=' && bytes.get(look + 1) != Some(&b'=') {
                    starts.push((start, end, look + 1));
                }
                index = end;
                continue;
            }
            _ => {}
        }
        index += 1;
    }
    if depth != 0 {
        bail!("unbalanced braces in '{}'", text);
    }
    let head_end = starts.first().map_or(text.len(), |s| s.0);
    let head = text[..head_end].split_whitespace().map(str::to_string).collect();
    let mut pairs = Vec::new();
    for (n, &(start, end, value_start)) in starts.iter().enumerate() {
        let value_end = starts.get(n + 1).map_or(text.len(), |next| next.0);
        let value = text[value_start..value_end].trim();
        if value.is_empty() {
            bail!("{} has no value in '{}'", &text[start..end], text);
        }
        pairs.push((text[start..end].to_ascii_lowercase(), value.to_string()));
    }
    Ok((head, pairs))
}

fn is_word(c: u8) -> bool {
    c.is_ascii_alphanumeric() || c == b'_' || c == b'.'
}

fn parse_pairs(pairs: Vec<(String, String)>, place: &str) -> Result<Vec<(String, Expr)>> {
    pairs
        .into_iter()
        .map(|(name, value)| {
            let parsed = expr::parse(&value).with_context(|| format!("{place}: parameter {name}"))?;
            Ok((name, parsed))
        })
        .collect()
}

impl Kit {
    pub fn open(pdk_root: &Path, kit: &str, process: &str) -> Result<Kit> {
        let lib = lib_path(pdk_root, kit)?;
        let mut opened = Kit::from_lib(kit, &lib, process)?;
        opened.stamp = stamp(pdk_root, kit)?;
        Ok(opened)
    }

    pub fn from_lib(name: &str, lib: &Path, process: &str) -> Result<Kit> {
        let mut kit = Kit {
            name: name.to_string(),
            lib: lib.to_path_buf(),
            stamp: None,
            process: process.to_string(),
            params: HashMap::new(),
            subckts: HashMap::new(),
        };
        let mut pending = Vec::new();
        kit.read_section(lib, process, &mut pending, 0)?;
        if kit.subckts.is_empty() {
            bail!("section {process} of {} defines no subcircuit", lib.display());
        }
        Ok(kit)
    }

    fn read_section(&mut self, file: &Path, section: &str, pending: &mut Vec<(String, Expr)>, depth: usize) -> Result<()> {
        if depth > 16 {
            bail!("includes nest too deep at {}", file.display());
        }
        let text = std::fs::read_to_string(file).with_context(|| format!("cannot read model file {}", file.display()))?;
        let lines = statements(&text);
        let mut inside = false;
        let mut found = false;
        for (number, line) in &lines {
            let lower = line.to_ascii_lowercase();
            let words: Vec<&str> = lower.split_whitespace().collect();
            match words.first().copied() {
                Some(".lib") if words.len() == 2 => {
                    inside = words[1] == section;
                    found |= inside;
                }
                Some(".endl") => inside = false,
                _ if inside => {
                    if words[0] == ".lib" && words.len() == 3 {
                        let target = resolve(file, &line.split_whitespace().nth(1).unwrap().replace('"', ""));
                        self.read_section(&target, words[2], pending, depth + 1)?;
                    } else {
                        self.statement(file, *number, line, pending, depth)?;
                    }
                }
                _ => {}
            }
        }
        if !found {
            bail!("{} has no section {section}", file.display());
        }
        Ok(())
    }

    fn read_file(&mut self, file: &Path, pending: &mut Vec<(String, Expr)>, depth: usize) -> Result<()> {
        if depth > 16 {
            bail!("includes nest too deep at {}", file.display());
        }
        let text = std::fs::read_to_string(file).with_context(|| format!("cannot read model file {}", file.display()))?;
        let lines = statements(&text);
        let mut open: Option<RawSubckt> = None;
        for (number, line) in &lines {
            let lower = line.to_ascii_lowercase();
            let first = lower.split_whitespace().next().unwrap_or("");
            let place = format!("{}:{number}", file.display());
            match first {
                ".subckt" => {
                    let (head, _) = assignments(line).with_context(|| place.clone())?;
                    if head.len() < 2 {
                        bail!("{place}: .subckt without a name");
                    }
                    open = Some(RawSubckt {
                        name: head[1].to_ascii_lowercase(),
                        header: line.clone(),
                        place: place.clone(),
                        params: Vec::new(),
                        device: Vec::new(),
                        device_params: Vec::new(),
                        models: Vec::new(),
                    });
                }
                ".ends" => {
                    if let Some(done) = open.take() {
                        self.subckts.insert(done.name.clone(), done);
                    }
                }
                ".param" => {
                    let (_, pairs) = assignments(&line[6..]).with_context(|| place.clone())?;
                    match open.as_mut() {
                        Some(subckt) => subckt.params.extend(pairs),
                        None => self.define_all(pairs, pending),
                    }
                }
                ".model" => {
                    let (head, pairs) = assignments(line).with_context(|| place.clone())?;
                    if head.len() < 3 {
                        bail!("{place}: .model needs a name and a type");
                    }
                    if let Some(subckt) = open.as_mut() {
                        subckt.models.push((head[1].to_ascii_lowercase(), head[2].to_ascii_lowercase(), pairs));
                    }
                }
                ".include" | ".inc" => {
                    let target = line.split_whitespace().nth(1).ok_or_else(|| anyhow!("{place}: empty .include"))?;
                    self.read_file(&resolve(file, &target.replace('"', "")), pending, depth + 1)?;
                }
                ".lib" => {
                    let words: Vec<&str> = line.split_whitespace().collect();
                    if words.len() == 3 {
                        self.read_section(&resolve(file, &words[1].replace('"', "")), &words[2].to_ascii_lowercase(), pending, depth + 1)?;
                    }
                }
                _ if first.starts_with('m') => {
                    if let Some(subckt) = open.as_mut() {
                        let (head, pairs) = assignments(line).with_context(|| place.clone())?;
                        subckt.device = head;
                        subckt.device_params = pairs;
                    }
                }
                _ => {}
            }
        }
        Ok(())
    }

    fn statement(&mut self, file: &Path, number: usize, line: &str, pending: &mut Vec<(String, Expr)>, depth: usize) -> Result<()> {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".param") {
            let place = format!("{}:{number}", file.display());
            let (_, pairs) = assignments(&line[6..]).with_context(|| place.clone())?;
            self.define_all(pairs, pending);
        } else if lower.starts_with(".include") || lower.starts_with(".inc ") {
            let target = line.split_whitespace().nth(1).ok_or_else(|| anyhow!("{}:{number}: empty .include", file.display()))?;
            self.read_file(&resolve(file, &target.replace('"', "")), pending, depth + 1)?;
        }
        Ok(())
    }

    /// A global parameter that our parser cannot read stays undefined; a card that needs it fails
    /// later, naming it.
    fn define_all(&mut self, pairs: Vec<(String, String)>, pending: &mut Vec<(String, Expr)>) {
        for (name, value) in pairs {
            if let Ok(parsed) = expr::parse(&value) {
                self.define(name, parsed, pending);
            }
        }
    }

    /// Global parameters are evaluated as they come; one that names a later one waits for it.
    fn define(&mut self, name: String, value: Expr, pending: &mut Vec<(String, Expr)>) {
        match value.value(&self.params) {
            Ok(number) => {
                self.params.insert(name, number);
                let mut progress = true;
                while progress {
                    progress = false;
                    let waiting = std::mem::take(pending);
                    for (other, expression) in waiting {
                        match expression.value(&self.params) {
                            Ok(v) => {
                                self.params.insert(other, v);
                                progress = true;
                            }
                            Err(_) => pending.push((other, expression)),
                        }
                    }
                }
            }
            Err(_) => pending.push((name, value)),
        }
    }

    /// The flavours of the kit's 1.8 V FET subcircuits, less the RF and ESD ones, sorted.
    pub fn fet_flavours(&self) -> Vec<String> {
        let mut out: Vec<String> = self
            .subckts
            .keys()
            .filter_map(|name| name.strip_prefix("sky130_fd_pr__"))
            .filter(|flavour| flavour.contains("fet_01v8") && !flavour.starts_with("rf_") && !flavour.starts_with("esd_") && !flavour.ends_with("_esd"))
            .map(str::to_string)
            .collect();
        out.sort();
        out
    }

    pub fn subckt(&self, flavour: &str) -> Result<Subckt> {
        let name = format!("sky130_fd_pr__{flavour}");
        let raw = self
            .subckts
            .get(&name)
            .ok_or_else(|| anyhow!("kit {} at process {} has no device {name}, so {flavour} is no flavour of it; its 1.8 V FET flavours are {}", self.name, self.process, self.fet_flavours().join(", ")))?;
        let place = &raw.place;
        if raw.device.is_empty() || raw.models.is_empty() {
            bail!("{place}: {name} has no device line or no model");
        }
        Ok(Subckt {
            name: raw.name.clone(),
            header: raw.header.clone(),
            params: parse_pairs(raw.params.clone(), place)?,
            device: raw.device.clone(),
            device_params: parse_pairs(raw.device_params.clone(), place)?,
            models: raw
                .models
                .iter()
                .map(|(model, kind, pairs)| {
                    Ok(Model { name: model.clone(), kind: kind.clone(), params: parse_pairs(pairs.clone(), &format!("{place} {model}"))? })
                })
                .collect::<Result<_>>()?,
        })
    }
}

fn resolve(from: &Path, target: &str) -> PathBuf {
    let path = Path::new(target);
    if path.is_absolute() { path.to_path_buf() } else { from.parent().unwrap_or(Path::new(".")).join(path) }
}

// BINS

/// Without `ngbehavior` hs or hsa, ngspice 45 accepts a size up to 1 nm outside a bin's edges
/// (w = 0.421 um selects a bin whose wmax is 0.42 um, 0.4211 um does not), and searches the bins
/// from the last one defined. Under hs or hsa it accepts no size past an edge.
pub const BIN_TOLERANCE_M: f64 = 1e-9;

impl Model {
    pub fn get(&self, name: &str) -> Option<&Expr> {
        self.params.iter().find(|(n, _)| n == name).map(|(_, v)| v)
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let value = self.get(name).ok_or_else(|| anyhow!("model {} has no {name}", self.name))?;
        value.value(&HashMap::new()).with_context(|| format!("model {} parameter {name}", self.name))
    }

    pub fn set(&mut self, name: &str, value: Expr) {
        match self.params.iter_mut().find(|(n, _)| n == name) {
            Some(slot) => slot.1 = value,
            None => self.params.push((name.to_string(), value)),
        }
    }

    pub fn covers(&self, w_um: f64, l_um: f64) -> Result<bool> {
        let (w, l) = (w_um * 1e-6, l_um * 1e-6);
        let inside = |v: f64, min: f64, max: f64| v >= min - BIN_TOLERANCE_M && v <= max + BIN_TOLERANCE_M;
        Ok(inside(l, self.number("lmin")?, self.number("lmax")?) && inside(w, self.number("wmin")?, self.number("wmax")?))
    }
}

impl Subckt {
    /// The bin that ngspice selects for a size: the last one defined that covers it.
    pub fn bin_for(&self, w_um: f64, l_um: f64) -> Result<usize> {
        for index in (0..self.models.len()).rev() {
            if self.models[index].covers(w_um, l_um)? {
                return Ok(index);
            }
        }
        bail!("no bin of {} covers W/L = {w_um}/{l_um} um", self.name)
    }

    /// Folds the corner's global parameters into every expression of the wrapper and its bins.
    pub fn at_corner(&self, globals: &HashMap<String, f64>) -> Result<Subckt> {
        let fold = |list: &Vec<(String, Expr)>| -> Result<Vec<(String, Expr)>> {
            list.iter().map(|(n, e)| Ok((n.clone(), e.fold(globals)?))).collect()
        };
        Ok(Subckt {
            name: self.name.clone(),
            header: self.header.clone(),
            params: fold(&self.params)?,
            device: self.device.clone(),
            device_params: fold(&self.device_params)?,
            models: self
                .models
                .iter()
                .map(|m| Ok(Model { name: m.name.clone(), kind: m.kind.clone(), params: fold(&m.params)? }))
                .collect::<Result<_>>()?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn small() -> Kit {
        Kit::from_lib("small", &cases("kit/sky130.lib.spice"), "tt").unwrap()
    }

    #[test]
    fn the_version_stamp_reads_and_a_garbled_one_fails() {
        let text = r#"{"build": {"open_pdks": "1.0.493"}, "commit": {"open_pdks": "3e0e31dcce85"},
            "primitive": {"sky130_fd_pr": "afc63d29f811"}, "stdcells": {"sky130_fd_sc_hd": "2a8fc2996"}}"#;
        assert_eq!(stamp_of(text).unwrap(), "open_pdks 1.0.493 (3e0e31d), sky130_fd_pr afc63d2, sky130_fd_sc_hd 2a8fc29");
        let error = format!("{:#}", stamp_of(&text.replace("\"primitive\"", "\"primitives\"")).err().unwrap());
        assert!(error.contains("primitive.sky130_fd_pr"), "{error}");
        assert!(stamp_of(&text[..40]).is_err());
        assert!(stamp(&cases("kit"), "no_such_kit").unwrap().is_none());
    }

    #[test]
    fn a_flavour_that_the_kit_lacks_lists_those_it_has() {
        let kit = small();
        let error = format!("{:#}", kit.subckt("nfet_01v8_hvt").err().unwrap());
        assert!(error.contains("sky130_fd_pr__nfet_01v8_hvt") && error.contains("its 1.8 V FET flavours are nfet_01v8"), "{error}");
    }

    #[test]
    fn corner_parameters_fold_into_the_wrapper() {
        let kit = small();
        assert_eq!(kit.params["sw_nsd_pw_cj"], 0.00135);
        let subckt = kit.subckt("nfet_01v8").unwrap().at_corner(&kit.params).unwrap();
        let swx = subckt.params.iter().find(|(n, _)| n == "swx_vth").unwrap();
        assert_eq!(swx.1, Expr::Number(0.01));
        let rsh = subckt.models[0].get("rsh").unwrap().to_string();
        assert_eq!(rsh, "swx_nrds");
        assert_eq!(subckt.models[0].number("cjs").unwrap(), 0.00135);
    }

    #[test]
    fn bins_just_inside_and_just_past_each_edge() {
        let subckt = small().subckt("nfet_01v8").unwrap();
        let bin = |w: f64, l: f64| subckt.bin_for(w, l).map(|i| subckt.models[i].name.clone());
        // W edges of nshort_model.3 (0.42 to 0.55 um) and the shared edge at 0.55 um
        assert_eq!(bin(0.4195, 0.15).unwrap(), "nshort_model.3");
        assert!(bin(0.418, 0.15).is_err());
        assert_eq!(bin(0.55, 0.15).unwrap(), "nshort_model.3");
        assert_eq!(bin(0.552, 0.15).unwrap(), "nshort_model.2");
        // top W edge of nshort_model.1 (3 um)
        assert_eq!(bin(3.0005, 0.15).unwrap(), "nshort_model.1");
        assert!(bin(3.002, 0.15).is_err());
        // L edges: 0.15 to 0.18 um, and nshort_model.4 above it only at narrow widths
        assert_eq!(bin(0.65, 0.1495).unwrap(), "nshort_model.2");
        assert!(bin(0.65, 0.148).is_err());
        assert_eq!(bin(0.45, 0.182).unwrap(), "nshort_model.4");
        assert!(bin(0.65, 0.182).is_err());
    }

    #[test]
    fn wrong_kit_missing_file_and_garbled_file_fail_clearly() {
        let error = Kit::open(&cases("."), "nokit", "tt").err().unwrap().to_string();
        assert!(error.contains("kit nokit not found"), "{error}");
        let error = format!("{:#}", Kit::from_lib("small", &cases("kit/sky130.lib.spice"), "ff").err().unwrap());
        assert!(error.contains("missing_corner_file.spice"), "{error}");
        let error = format!("{:#}", Kit::from_lib("small", &cases("kit/sky130.lib.spice"), "ss").err().unwrap());
        assert!(error.contains("no section ss"), "{error}");
        let error = format!("{:#}", Kit::from_lib("garbled", &cases("garbled/sky130.lib.spice"), "tt").err().unwrap());
        assert!(error.contains("unbalanced"), "{error}");
        assert!(small().subckt("nfet_01v8_hvt_nokit").is_err());
    }
}
