use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use liberty_db::{DefaultCtx, Library};
use serde::{Deserialize, Serialize};

// UNITS

/// A unit as the library writes it, with its size in SI units.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Unit {
    pub text: String,
    pub scale: f64,
}

/// Reads `1ns`, `100ps`, `1kohm` or `1mA` against the base unit that it must end in.
pub fn unit(text: &str, base: &str) -> Result<Unit> {
    let lower = text.trim().to_ascii_lowercase();
    let stem = lower.strip_suffix(&base.to_ascii_lowercase()).ok_or_else(|| anyhow!("unit '{text}' is not in {base}"))?;
    let split = stem.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(stem.len());
    let (number, prefix) = stem.split_at(split);
    let number: f64 = number.parse().map_err(|_| anyhow!("unit '{text}' has no number"))?;
    let prefix = match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => bail!("unit '{text}' has an unknown prefix '{prefix}'"),
    };
    Ok(Unit { text: text.trim().to_string(), scale: number * prefix })
}

// HEADER

/// Rise and fall values of one threshold, in percent of the swing.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Pair {
    pub rise: f64,
    pub fall: f64,
}

/// The library's normalized driver waveform: times (library unit) at which an input edge of a
/// given transition reaches each share of the swing.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Waveform {
    pub template: String,
    pub variables: [String; 2],
    pub name: String,
    pub table: Table2,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub source: PathBuf,
    pub time: Unit,
    pub capacitance: Unit,
    pub capacitance_text: (f64, String),
    pub voltage: Unit,
    pub current: Unit,
    pub leakage_power: Unit,
    pub resistance: Unit,
    pub input_threshold: Pair,
    pub output_threshold: Pair,
    pub slew_lower: Pair,
    pub slew_upper: Pair,
    pub slew_derate: f64,
    pub waveform: Waveform,
    pub process: f64,
    pub tree_type: String,
    /// `default_max_transition`, in the time unit
    pub max_transition: f64,
}

/// Attributes that the library group itself states, with the text of each simple one, so that a
/// value the parser fills in by default is never taken for one that the file gives.
pub fn library_names(text: &str) -> Result<BTreeMap<String, String>> {
    let bytes = text.as_bytes();
    let mut names = BTreeMap::new();
    let mut depth = 0i32;
    let mut word = String::new();
    let mut last_word = String::new();
    let mut simple: Option<(String, String)> = None;
    let mut index = 0;
    while index < bytes.len() {
        let c = bytes[index] as char;
        if c == '/' && bytes.get(index + 1) == Some(&b'*') {
            let end = text[index + 2..].find("*/").ok_or_else(|| anyhow!("a comment is not closed"))?;
            index += end + 4;
            continue;
        }
        if let Some((_, value)) = simple.as_mut() {
            if c == ';' || c == '\n' {
                let (name, value) = simple.take().unwrap();
                names.insert(name, value.trim().trim_matches('"').to_string());
            } else {
                value.push(c);
            }
            index += 1;
            continue;
        }
        if c == '"' {
            let end = text[index + 1..].find('"').ok_or_else(|| anyhow!("a string is not closed"))?;
            index += end + 2;
            continue;
        }
        if c.is_ascii_alphanumeric() || c == '_' {
            word.push(c);
        } else {
            if !word.is_empty() {
                last_word = std::mem::take(&mut word);
            }
            match c {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth < 0 {
                        bail!("a group closes that never opened");
                    }
                }
                ':' if depth == 1 && !last_word.is_empty() => simple = Some((std::mem::take(&mut last_word), String::new())),
                '(' if depth == 1 && !last_word.is_empty() => {
                    names.insert(std::mem::take(&mut last_word), String::new());
                }
                ';' | '\n' => last_word.clear(),
                _ => {}
            }
        }
        index += 1;
    }
    if depth != 0 {
        bail!("the library group is not closed");
    }
    Ok(names)
}

const HEADER_NAMES: [&str; 17] = [
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "normalized_driver_waveform",
    "default_max_transition",
];

pub struct Shipped {
    pub path: PathBuf,
    pub library: Library<DefaultCtx>,
    pub names: BTreeMap<String, String>,
}

impl Shipped {
    pub fn open(path: &Path) -> Result<Shipped> {
        let bytes = std::fs::read(path).with_context(|| format!("cannot read the shipped library {}", path.display()))?;
        let text = String::from_utf8_lossy(&bytes).into_owned();
        Shipped::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Shipped> {
        let library = Library::<DefaultCtx>::parse_lib(text, Some(path)).map_err(|e| anyhow!("{} is not a Liberty library: {e}", path.display()))?;
        let names = library_names(text).with_context(|| format!("{} is garbled", path.display()))?;
        Ok(Shipped { path: path.to_path_buf(), library, names })
    }

    pub fn header(&self) -> Result<Header> {
        let missing: Vec<&str> = HEADER_NAMES.iter().copied().filter(|n| !self.names.contains_key(*n)).collect();
        if !missing.is_empty() {
            bail!("{} states no {} in its library group", self.path.display(), missing.join(", "));
        }
        let lib = &self.library;
        let need = |value: Option<String>, name: &str| value.ok_or_else(|| anyhow!("{} gives no value for {name}", self.path.display()));
        let (cap_value, cap_unit) = match lib.capacitive_load_unit.as_ref() {
            Some(liberty_db::units::CapacitiveLoadUnit::PF(v)) => (*v, "pf"),
            Some(liberty_db::units::CapacitiveLoadUnit::FF(v)) => (*v, "ff"),
            None => bail!("{} gives no capacitive_load_unit", self.path.display()),
        };
        let mut capacitance = unit(&format!("1{cap_unit}"), "f")?;
        capacitance.scale *= cap_value;
        capacitance.text = format!("{cap_value}{cap_unit}");
        // the parser takes a value that it cannot read for its default, so each one must agree
        // with the file's own text
        let number = |name: &str, parsed: f64| -> Result<f64> {
            let text = &self.names[name];
            let own: f64 = text.parse().map_err(|_| anyhow!("{}: {name} is '{text}', not a number", self.path.display()))?;
            if parsed != own {
                bail!("{}: {name} reads {parsed} in the parser and '{text}' in the file", self.path.display());
            }
            Ok(own)
        };
        let percent = |name: &str, parsed: f64| -> Result<f64> {
            let value = number(name, parsed)?;
            if !(value > 0.0 && value < 100.0) {
                bail!("{}: {name} is {value}, not a share of the swing in percent", self.path.display());
            }
            Ok(value)
        };
        let pair = |name: &str, rise: f64, fall: f64| -> Result<Pair> {
            Ok(Pair { rise: percent(&format!("{name}_rise"), rise)?, fall: percent(&format!("{name}_fall"), fall)? })
        };
        let waveforms: Vec<_> = lib.normalized_driver_waveform.iter().collect();
        let [shape] = waveforms.as_slice() else {
            bail!("{} has {} normalized_driver_waveform groups, where one is read", self.path.display(), waveforms.len())
        };
        let columns = shape.index_2.len();
        let rows: Vec<Vec<f64>> = shape.values.inner.chunks(columns.max(1)).map(|c| c.to_vec()).collect();
        let table = Table2::new(shape.index_1.clone(), shape.index_2.clone(), rows).context("normalized_driver_waveform")?;
        let conditions: Vec<_> = lib.operating_conditions.iter().collect();
        let Some(conditions) = conditions.first() else { bail!("{} has no operating_conditions group", self.path.display()) };
        let raw_unit = |name: &str, parsed: String, base: &str| -> Result<Unit> {
            let text = &self.names[name];
            let own = unit(text, base).with_context(|| format!("{}: {name}", self.path.display()))?;
            if unit(&parsed, base)?.scale != own.scale {
                bail!("{}: {name} reads {parsed} in the parser and '{text}' in the file", self.path.display());
            }
            Ok(own)
        };
        let header = Header {
            source: self.path.clone(),
            time: raw_unit("time_unit", lib.time_unit.to_string(), "s")?,
            capacitance,
            capacitance_text: (cap_value, cap_unit.to_string()),
            voltage: raw_unit("voltage_unit", lib.voltage_unit.to_string(), "v")?,
            current: raw_unit("current_unit", need(lib.current_unit.map(|u| u.to_string()), "current_unit")?, "a")?,
            leakage_power: raw_unit("leakage_power_unit", need(lib.leakage_power_unit.map(|u| u.to_string()), "leakage_power_unit")?, "w")?,
            resistance: raw_unit("pulling_resistance_unit", need(lib.pulling_resistance_unit.map(|u| u.to_string()), "pulling_resistance_unit")?, "ohm")?,
            input_threshold: pair("input_threshold_pct", lib.input_threshold_pct_rise, lib.input_threshold_pct_fall)?,
            output_threshold: pair("output_threshold_pct", lib.output_threshold_pct_rise, lib.output_threshold_pct_fall)?,
            slew_lower: pair("slew_lower_threshold_pct", lib.slew_lower_threshold_pct_rise, lib.slew_lower_threshold_pct_fall)?,
            slew_upper: pair("slew_upper_threshold_pct", lib.slew_upper_threshold_pct_rise, lib.slew_upper_threshold_pct_fall)?,
            slew_derate: number("slew_derate_from_library", lib.slew_derate_from_library)?,
            waveform: Waveform {
                template: shape.name.clone(),
                variables: self.variables_of(&shape.name)?,
                name: need(shape.driver_waveform_name.clone(), "driver_waveform_name")?,
                table,
            },
            process: conditions.process,
            tree_type: conditions.tree_type.map(|t| t.to_string()).unwrap_or_default(),
            max_transition: number("default_max_transition", lib.default_max_transition.ok_or_else(|| anyhow!("{} gives no value for default_max_transition", self.path.display()))?)?,
        };
        if header.slew_lower.rise >= header.slew_upper.rise || header.slew_lower.fall >= header.slew_upper.fall {
            bail!("{}: a lower slew threshold is not below its upper one", self.path.display());
        }
        if !(header.slew_derate > 0.0 && header.slew_derate <= 1.0) {
            bail!("{}: slew_derate_from_library is {}, not in (0, 1]", self.path.display(), header.slew_derate);
        }
        if !(header.max_transition > 0.0) {
            bail!("{}: default_max_transition is {}, not a positive time", self.path.display(), header.max_transition);
        }
        if header.waveform.table.y.first() != Some(&0.0) || header.waveform.table.y.last() != Some(&1.0) {
            bail!("{}: the driver waveform does not run from 0 to 1 of the swing", self.path.display());
        }
        Ok(header)
    }

    /// The logical view of one cell: pins, power pins, the flop and the grid of its output tables.
    pub fn cell(&self, name: &str) -> Result<CellView> {
        let cell = self
            .library
            .cell
            .iter()
            .find(|c| c.name.as_str() == name)
            .ok_or_else(|| anyhow!("{} has no cell {name}", self.path.display()))?;
        let mut pins = Vec::new();
        let mut slews: Option<Vec<f64>> = None;
        let mut loads: Vec<(String, Vec<f64>)> = Vec::new();
        let mut degrade: Vec<f64> = Vec::new();
        let mut constraints = Vec::new();
        for pin in cell.pin.iter() {
            let direction = pin.direction.map(|d| d.to_string()).ok_or_else(|| anyhow!("{name}: pin {} has no direction", pin.name))?;
            for timing in pin.timing.iter() {
                let kind = timing.timing_type.map(|t| t.to_string()).unwrap_or_default();
                if CONSTRAINTS.contains(&kind.as_str()) {
                    constraints.push(self.constraint_of(name, &pin.name.to_string(), &kind, timing)?);
                }
                if let Some(value) = timing.attributes.get("violation_delay_degrade_pct") {
                    degrade.push(degrade_pct(value).with_context(|| format!("{name}: violation_delay_degrade_pct of pin {}", pin.name))?);
                }
                let kind = timing.timing_type.map(|t| t.to_string()).unwrap_or_default();
                if kind == "rising_edge" {
                    let table = timing.cell_rise.as_ref().or(timing.cell_fall.as_ref()).ok_or_else(|| anyhow!("{name}: the rising_edge arc of {} has no table", pin.name))?;
                    if slews.as_ref().is_some_and(|s| *s != table.index_1) {
                        bail!("{name}: the outputs' delay tables have different transition indices");
                    }
                    slews = Some(table.index_1.clone());
                    // each output keeps its own load index (dfrbp_2's Q_N reaches further than its Q)
                    if loads.iter().any(|(p, _)| *p == pin.name.to_string()) {
                        bail!("{name}: pin {} has two rising_edge arcs", pin.name);
                    }
                    loads.push((pin.name.to_string(), table.index_2.clone()));
                }
            }
            pins.push(PinView {
                name: pin.name.to_string(),
                direction,
                clock: pin.clock == Some(true),
                function: pin.function.as_ref().map(|f| f.to_string()),
                related_power: pin.related_power_pin.clone(),
                related_ground: pin.related_ground_pin.clone(),
            });
        }
        let slews = slews.ok_or_else(|| anyhow!("{name}: no rising_edge delay table gives the grid"))?;
        if slews.len() < 2 || loads.iter().any(|(_, l)| l.len() < 2) {
            bail!("{name}: the delay grid needs two points in each axis");
        }
        // the benches load every output at the same position of its own index
        if loads.iter().any(|(_, l)| l.len() != loads[0].1.len()) {
            bail!("{name}: the outputs' load indices have different lengths");
        }
        let flops: Vec<_> = cell.ff.iter().collect();
        let [ff] = flops.as_slice() else { bail!("{name} has {} ff groups, where one is read", flops.len()) };
        let text = |e: &Option<liberty_db::expression::LogicBooleanExpression>| e.as_ref().map(|x| x.to_string());
        let flop = FlopView {
            state: ff.variable1.clone(),
            state_inverted: ff.variable2.clone(),
            clocked_on: text(&ff.clocked_on).ok_or_else(|| anyhow!("{name}: the ff group has no clocked_on"))?,
            next_state: text(&ff.next_state).ok_or_else(|| anyhow!("{name}: the ff group has no next_state"))?,
            clear: text(&ff.clear),
            preset: text(&ff.preset),
        };
        let pg_pins = cell
            .pg_pin
            .iter()
            .map(|p| {
                let kind = p.pg_type.to_string();
                Ok(PgPinView { name: p.name.clone(), pg_type: kind, voltage_name: p.voltage_name.clone() })
            })
            .collect::<Result<Vec<_>>>()?;
        if degrade.is_empty() {
            bail!("{name}: no timing group of the shipped cell states violation_delay_degrade_pct");
        }
        if degrade.iter().any(|d| (d - degrade[0]).abs() > 1e-9) {
            bail!("{name}: the shipped cell states violation_delay_degrade_pct {degrade:?}, where one value is read");
        }
        Ok(CellView {
            name: name.to_string(),
            pins,
            pg_pins,
            flop,
            slews,
            loads,
            degrade_pct: degrade[0],
            driver_waveform: [cell.driver_waveform_rise.clone(), cell.driver_waveform_fall.clone()],
            constraints,
        })
    }

    /// The index of one constraint group. Its template must put the related pin's transition
    /// first and the constrained pin's second, as the benches read them.
    fn constraint_of(&self, cell: &str, pin: &str, kind: &str, timing: &liberty_db::timing::Timing<DefaultCtx>) -> Result<ConstraintView> {
        let what = format!("{cell}: {kind} of pin {pin}");
        let related = timing.related_pin.to_string();
        if related.split_whitespace().count() != 1 {
            bail!("{what} is related to '{related}', not to one pin");
        }
        let (rise, fall) = (timing.rise_constraint.as_ref(), timing.fall_constraint.as_ref());
        let table = rise.or(fall).ok_or_else(|| anyhow!("{what} has no constraint table"))?;
        if let (Some(a), Some(b)) = (rise, fall)
            && (a.index_1 != b.index_1 || a.index_2 != b.index_2)
        {
            bail!("{what}: the rise and fall tables have different indices");
        }
        let variables = self.template_variables_of(&table.name).with_context(|| what.clone())?;
        let expected: &[&str] = if table.index_2.is_empty() { &["related_pin_transition"] } else { &["related_pin_transition", "constrained_pin_transition"] };
        if variables != expected {
            bail!("{what}: template {} has variables {variables:?}, where {expected:?} is read", table.name);
        }
        if table.index_1.is_empty() {
            bail!("{what}: the table has no index_1");
        }
        Ok(ConstraintView {
            pin: pin.to_string(),
            related: related.trim().to_string(),
            kind: kind.to_string(),
            related_output: timing.related_output_pin.clone(),
            rise: rise.is_some(),
            fall: fall.is_some(),
            related_slews: table.index_1.clone(),
            constrained_slews: table.index_2.clone(),
        })
    }

    fn template_variables_of(&self, template: &str) -> Result<Vec<String>> {
        let found = self
            .library
            .lu_table_template
            .iter()
            .find(|t| t.name == template)
            .ok_or_else(|| anyhow!("{}: table template {template} is not defined", self.path.display()))?;
        Ok([&found.variable_1, &found.variable_2, &found.variable_3].into_iter().flatten().map(|v| v.to_string()).collect())
    }

    fn variables_of(&self, template: &str) -> Result<[String; 2]> {
        match self.template_variables_of(template)?.as_slice() {
            [first, second] => Ok([first.clone(), second.clone()]),
            other => bail!("template {template} has the variables {other:?}, where two are read"),
        }
    }

    /// The variables of the template that the cell's delay tables use.
    pub fn template_variables(&self, cell: &str) -> Result<[String; 2]> {
        let found = self.library.cell.iter().find(|c| c.name.as_str() == cell).ok_or_else(|| anyhow!("no cell {cell}"))?;
        for pin in found.pin.iter() {
            for timing in pin.timing.iter() {
                if let Some(table) = timing.cell_rise.as_ref().or(timing.cell_fall.as_ref()) {
                    return self.variables_of(&table.name);
                }
            }
        }
        bail!("{cell} has no delay table")
    }
}

/// `violation_delay_degrade_pct` is a user attribute, so the parser keeps it as the text or
/// number that the file gives.
fn degrade_pct(value: &liberty_db::ast::AttriValues) -> Result<f64> {
    use liberty_db::ast::{AttriValues, SimpleDefined};
    let number = match value {
        AttriValues::Simple(SimpleDefined::String(texts)) if texts.len() == 1 => texts[0].trim().parse::<f64>().ok(),
        AttriValues::Simple(SimpleDefined::Float(values)) if values.len() == 1 => values[0].as_ref().ok().copied(),
        AttriValues::Simple(SimpleDefined::Integer(values)) if values.len() == 1 => values[0].as_ref().ok().map(|v| *v as f64),
        _ => None,
    };
    match number {
        Some(pct) if pct > 0.0 && pct < 100.0 => Ok(pct),
        _ => bail!("'{value:?}' is not one percentage"),
    }
}

// CELL VIEW

/// Timing types of the constraint groups that the cell view reads.
pub const CONSTRAINTS: [&str; 5] = ["recovery_rising", "removal_rising", "min_pulse_width", "setup_rising", "hold_rising"];

/// One constraint group of the shipped cell: which pins, which tables, and its index.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ConstraintView {
    pub pin: String,
    pub related: String,
    pub kind: String,
    pub related_output: Option<String>,
    pub rise: bool,
    pub fall: bool,
    pub related_slews: Vec<f64>,
    /// empty for a table over the related transition only
    pub constrained_slews: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinView {
    pub name: String,
    pub direction: String,
    pub clock: bool,
    pub function: Option<String>,
    pub related_power: String,
    pub related_ground: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PgPinView {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct FlopView {
    pub state: String,
    pub state_inverted: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellView {
    pub name: String,
    pub pins: Vec<PinView>,
    pub pg_pins: Vec<PgPinView>,
    pub flop: FlopView,
    pub slews: Vec<f64>,
    /// the load index of each output, in pin order
    pub loads: Vec<(String, Vec<f64>)>,
    pub degrade_pct: f64,
    pub driver_waveform: [Option<String>; 2],
    pub constraints: Vec<ConstraintView>,
}

impl CellView {
    pub fn pin(&self, name: &str) -> Result<&PinView> {
        self.pins.iter().find(|p| p.name == name).ok_or_else(|| anyhow!("{} has no pin {name}", self.name))
    }

    /// The shipped constraint group of a pin, by timing type and related pin.
    pub fn constraint(&self, pin: &str, kind: &str, related: &str) -> Result<&ConstraintView> {
        self.constraints
            .iter()
            .find(|c| c.pin == pin && c.kind == kind && c.related == related)
            .ok_or_else(|| anyhow!("{}: the shipped cell has no {kind} of pin {pin} related to {related}", self.name))
    }

    pub fn loads_of(&self, output: &str) -> Result<&[f64]> {
        self.loads.iter().find(|(p, _)| p == output).map(|(_, l)| l.as_slice()).ok_or_else(|| anyhow!("{}: output {output} has no delay table", self.name))
    }

    pub fn is_power(&self, pg_pin: &str) -> Result<bool> {
        let pin = self.pg_pins.iter().find(|p| p.name == pg_pin).ok_or_else(|| anyhow!("{} has no pg_pin {pg_pin}", self.name))?;
        match pin.pg_type.as_str() {
            "primary_power" | "nwell" => Ok(true),
            "primary_ground" | "pwell" => Ok(false),
            other => bail!("{}: pg_pin {pg_pin} is {other}, which the benches do not drive", self.name),
        }
    }
}

/// An index with points added, sorted. An added point must lie strictly inside the base index and
/// off it.
pub fn merge_index(base: &[f64], extra: &[f64], what: &str) -> Result<Vec<f64>> {
    let (Some(&first), Some(&last)) = (base.first(), base.last()) else { bail!("the {what} index is empty") };
    let mut out = base.to_vec();
    for &value in extra {
        if !(value > first && value < last) {
            bail!("an added {what} point {value} lies outside the shipped index {first} to {last}");
        }
        if out.iter().any(|v| (v - value).abs() <= 1e-9 * value.abs()) {
            bail!("the added {what} point {value} is on the index already");
        }
        out.push(value);
    }
    out.sort_by(|a, b| a.total_cmp(b));
    Ok(out)
}

// TABLES

/// A table over two sorted axes, read by bilinear interpolation inside its range and refused
/// outside it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table2 {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn interval(axis: &[f64], at: f64, name: &str) -> Result<(usize, f64)> {
    let first = axis[0];
    let last = axis[axis.len() - 1];
    let tolerance = 1e-9 * (last - first).abs().max(1e-30);
    if !(at >= first - tolerance && at <= last + tolerance) {
        bail!("{name} = {at} lies outside the table's {first} to {last}");
    }
    let mut index = 0;
    while index + 2 < axis.len() && at > axis[index + 1] {
        index += 1;
    }
    let share = ((at - axis[index]) / (axis[index + 1] - axis[index])).clamp(0.0, 1.0);
    Ok((index, share))
}

impl Table2 {
    pub fn new(x: Vec<f64>, y: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table2> {
        if x.len() < 2 || y.len() < 2 {
            bail!("a table needs two points in each axis");
        }
        for axis in [&x, &y] {
            if axis.windows(2).any(|w| !(w[1] > w[0])) {
                bail!("a table axis is not rising: {axis:?}");
            }
        }
        if values.len() != x.len() || values.iter().any(|row| row.len() != y.len()) {
            bail!("a table of {} by {} points holds {} rows", x.len(), y.len(), values.len());
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            bail!("a table holds a value that is not a number");
        }
        Ok(Table2 { x, y, values })
    }

    pub fn at(&self, x: f64, y: f64) -> Result<f64> {
        let (i, a) = interval(&self.x, x, "x")?;
        let (j, b) = interval(&self.y, y, "y")?;
        let v = &self.values;
        let low = v[i][j] + b * (v[i][j + 1] - v[i][j]);
        let high = v[i + 1][j] + b * (v[i + 1][j + 1] - v[i + 1][j]);
        Ok(low + a * (high - low))
    }
}

// WRITING

/// Values written in the library's units, enough digits for 0.1 fs and 0.01 aF.
pub fn value(number: f64) -> String {
    let text = format!("{number:.10}");
    let trimmed = text.trim_end_matches('0');
    let trimmed = trimmed.strip_suffix('.').unwrap_or(trimmed);
    if trimmed == "-0" { "0".into() } else { trimmed.to_string() }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| value(*v)).collect::<Vec<_>>().join(", ")
}

#[derive(Clone)]
pub struct Arc2 {
    pub name: &'static str,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub tables: Vec<Arc2>,
}

/// An output pin, with its limits in the library's units.
#[derive(Clone)]
pub struct OutputPin {
    pub name: String,
    pub max_transition: f64,
    pub max_capacitance: f64,
    pub timings: Vec<Timing>,
}

#[derive(Clone)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

/// A constraint group of an input pin, with its tables in the library's time unit.
#[derive(Clone, Debug)]
pub struct ConstraintOut {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub related_output: Option<String>,
    pub related_slews: Vec<f64>,
    /// empty for a table over the related transition only
    pub constrained_slews: Vec<f64>,
    /// (rise_constraint or fall_constraint, values [related][constrained])
    pub tables: Vec<(&'static str, Vec<Vec<f64>>)>,
}

impl ConstraintOut {
    /// The template's name in the kit's scheme: `vio_3_3_1` for the shipped 3 by 3 index of
    /// recovery, removal, setup and hold, `constraint_3_0_1` for a pulse width's 3 points, with
    /// the counts of the written index.
    pub fn template(&self) -> String {
        if self.constrained_slews.is_empty() { format!("constraint_{}_0_1", self.related_slews.len()) } else { format!("vio_{}_{}_1", self.related_slews.len(), self.constrained_slews.len()) }
    }
}

#[derive(Clone)]
pub struct Corner<'a> {
    pub name: &'a str,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone)]
pub struct Written<'a> {
    pub generator: &'a str,
    /// further lines of the opening comment: what made the fragment, or what a view holds
    pub notes: Vec<String>,
    pub header: &'a Header,
    pub corner: Corner<'a>,
    pub view: &'a CellView,
    pub variables: &'a [String; 2],
    pub area: f64,
    pub slews: &'a [f64],
    /// each output's load index
    pub loads: &'a [(String, Vec<f64>)],
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub constraints: Vec<ConstraintOut>,
}

fn table(out: &mut String, name: &str, template: &str, slews: &[f64], loads: &[f64], values: &[Vec<f64>]) {
    let _ = writeln!(out, "                {name} (\"{template}\") {{");
    let _ = writeln!(out, "                    index_1 (\"{}\");", list(slews));
    let _ = writeln!(out, "                    index_2 (\"{}\");", list(loads));
    let rows: Vec<String> = values.iter().map(|row| format!("\"{}\"", list(row))).collect();
    let _ = writeln!(out, "                    values ({});", rows.join(", \\\n                        "));
    let _ = writeln!(out, "                }}");
}

fn constraint_group(out: &mut String, constraint: &ConstraintOut) -> Result<()> {
    let template = constraint.template();
    let _ = writeln!(out, "            timing () {{");
    let _ = writeln!(out, "                related_pin : \"{}\";", constraint.related);
    if let Some(output) = &constraint.related_output {
        let _ = writeln!(out, "                related_output_pin : \"{output}\";");
    }
    let _ = writeln!(out, "                timing_type : \"{}\";", constraint.timing_type);
    for (name, values) in &constraint.tables {
        let columns = constraint.constrained_slews.len().max(1);
        if values.len() != constraint.related_slews.len() || values.iter().any(|row| row.len() != columns || row.iter().any(|v| !v.is_finite())) {
            bail!("the {name} table of {} {} is not {} by {columns} numbers", constraint.pin, constraint.timing_type, constraint.related_slews.len());
        }
        let _ = writeln!(out, "                {name} (\"{template}\") {{");
        let _ = writeln!(out, "                    index_1 (\"{}\");", list(&constraint.related_slews));
        if constraint.constrained_slews.is_empty() {
            let flat: Vec<f64> = values.iter().map(|row| row[0]).collect();
            let _ = writeln!(out, "                    values (\"{}\");", list(&flat));
        } else {
            let _ = writeln!(out, "                    index_2 (\"{}\");", list(&constraint.constrained_slews));
            let rows: Vec<String> = values.iter().map(|row| format!("\"{}\"", list(row))).collect();
            let _ = writeln!(out, "                    values ({});", rows.join(", \\\n                        "));
        }
        let _ = writeln!(out, "                }}");
    }
    let _ = writeln!(out, "            }}");
    Ok(())
}

impl Written<'_> {
    pub fn library_name(&self) -> String {
        format!("{}__{}", self.view.name, self.corner.name)
    }

    pub fn render(&self) -> Result<String> {
        let h = self.header;
        let mut out = String::new();
        let _ = write!(out, "/* Generated by `{}`; do not edit. Cell {} at {} from the fitted cards of that corner, header from {}", self.generator, self.view.name, self.corner.name, h.source.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default());
        for note in &self.notes {
            let _ = write!(out, "\n   {note}");
        }
        let _ = writeln!(out, " */");
        let _ = writeln!(out, "library (\"{}\") {{", self.library_name());
        let _ = writeln!(out, "    technology (\"cmos\");");
        let _ = writeln!(out, "    delay_model : \"table_lookup\";");
        let _ = writeln!(out, "    time_unit : \"{}\";", h.time.text);
        let _ = writeln!(out, "    voltage_unit : \"{}\";", h.voltage.text);
        let _ = writeln!(out, "    current_unit : \"{}\";", h.current.text);
        let _ = writeln!(out, "    leakage_power_unit : \"{}\";", h.leakage_power.text);
        let _ = writeln!(out, "    pulling_resistance_unit : \"{}\";", h.resistance.text);
        let _ = writeln!(out, "    capacitive_load_unit ({}, \"{}\");", value(h.capacitance_text.0), h.capacitance_text.1);
        for (name, pair) in [("input_threshold_pct", h.input_threshold), ("output_threshold_pct", h.output_threshold), ("slew_lower_threshold_pct", h.slew_lower), ("slew_upper_threshold_pct", h.slew_upper)] {
            let _ = writeln!(out, "    {name}_rise : {};", value(pair.rise));
            let _ = writeln!(out, "    {name}_fall : {};", value(pair.fall));
        }
        let _ = writeln!(out, "    slew_derate_from_library : {};", value(h.slew_derate));
        let _ = writeln!(out, "    nom_process : {};", value(h.process));
        let _ = writeln!(out, "    nom_voltage : {};", value(self.corner.vdd));
        let _ = writeln!(out, "    nom_temperature : {};", value(self.corner.temp));
        let _ = writeln!(out, "    default_operating_conditions : \"{}\";", self.corner.name);
        let _ = writeln!(out, "    operating_conditions (\"{}\") {{", self.corner.name);
        let _ = writeln!(out, "        process : {};", value(h.process));
        let _ = writeln!(out, "        voltage : {};", value(self.corner.vdd));
        let _ = writeln!(out, "        temperature : {};", value(self.corner.temp));
        if !h.tree_type.is_empty() {
            let _ = writeln!(out, "        tree_type : \"{}\";", h.tree_type);
        }
        let _ = writeln!(out, "    }}");
        for pg in &self.view.pg_pins {
            let level = if self.view.is_power(&pg.name)? { self.corner.vdd } else { 0.0 };
            let _ = writeln!(out, "    voltage_map (\"{}\", {});", pg.voltage_name, value(level));
        }
        let columns = self.loads.first().map(|(_, l)| l.len()).ok_or_else(|| anyhow!("no output has a load index"))?;
        let template = format!("delay_{}x{columns}", self.slews.len());
        let _ = writeln!(out, "    lu_table_template (\"{template}\") {{");
        let _ = writeln!(out, "        variable_1 : \"{}\";", self.variables[0]);
        let _ = writeln!(out, "        variable_2 : \"{}\";", self.variables[1]);
        let _ = writeln!(out, "        index_1 (\"{}\");", (1..=self.slews.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
        let _ = writeln!(out, "        index_2 (\"{}\");", (1..=columns).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
        let _ = writeln!(out, "    }}");
        let mut shapes: Vec<&ConstraintOut> = Vec::new();
        for constraint in &self.constraints {
            if !shapes.iter().any(|c| c.template() == constraint.template()) {
                shapes.push(constraint);
            }
        }
        for constraint in shapes {
            let count = |n: usize| (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
            let _ = writeln!(out, "    lu_table_template (\"{}\") {{", constraint.template());
            let _ = writeln!(out, "        variable_1 : \"related_pin_transition\";");
            if !constraint.constrained_slews.is_empty() {
                let _ = writeln!(out, "        variable_2 : \"constrained_pin_transition\";");
            }
            let _ = writeln!(out, "        index_1 (\"{}\");", count(constraint.related_slews.len()));
            if !constraint.constrained_slews.is_empty() {
                let _ = writeln!(out, "        index_2 (\"{}\");", count(constraint.constrained_slews.len()));
            }
            let _ = writeln!(out, "    }}");
        }
        let shape = &h.waveform;
        let _ = writeln!(out, "    lu_table_template (\"{}\") {{", shape.template);
        let _ = writeln!(out, "        variable_1 : \"{}\";", shape.variables[0]);
        let _ = writeln!(out, "        variable_2 : \"{}\";", shape.variables[1]);
        let _ = writeln!(out, "        index_1 (\"{}\");", (1..=shape.table.x.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
        let _ = writeln!(out, "        index_2 (\"{}\");", (1..=shape.table.y.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
        let _ = writeln!(out, "    }}");
        let _ = writeln!(out, "    normalized_driver_waveform (\"{}\") {{", shape.template);
        let _ = writeln!(out, "        driver_waveform_name : \"{}\";", shape.name);
        let _ = writeln!(out, "        index_1 (\"{}\");", list(&shape.table.x));
        let _ = writeln!(out, "        index_2 (\"{}\");", list(&shape.table.y));
        let rows: Vec<String> = shape.table.values.iter().map(|row| format!("\"{}\"", list(row))).collect();
        let _ = writeln!(out, "        values ({});", rows.join(", \\\n            "));
        let _ = writeln!(out, "    }}");

        // CELL
        let view = self.view;
        let _ = writeln!(out, "    cell (\"{}\") {{", view.name);
        let _ = writeln!(out, "        area : {};", value(self.area));
        if let Some(rise) = &view.driver_waveform[0] {
            let _ = writeln!(out, "        driver_waveform_rise : \"{rise}\";");
        }
        if let Some(fall) = &view.driver_waveform[1] {
            let _ = writeln!(out, "        driver_waveform_fall : \"{fall}\";");
        }
        let flop = &view.flop;
        let _ = writeln!(out, "        ff (\"{}\", \"{}\") {{", flop.state, flop.state_inverted);
        if let Some(clear) = &flop.clear {
            let _ = writeln!(out, "            clear : \"{clear}\";");
        }
        if let Some(preset) = &flop.preset {
            let _ = writeln!(out, "            preset : \"{preset}\";");
        }
        let _ = writeln!(out, "            clocked_on : \"{}\";", flop.clocked_on);
        let _ = writeln!(out, "            next_state : \"{}\";", flop.next_state);
        let _ = writeln!(out, "        }}");
        for pg in &view.pg_pins {
            let _ = writeln!(out, "        pg_pin (\"{}\") {{", pg.name);
            let _ = writeln!(out, "            pg_type : \"{}\";", pg.pg_type);
            let _ = writeln!(out, "            voltage_name : \"{}\";", pg.voltage_name);
            let _ = writeln!(out, "        }}");
        }
        let max_slew = self.slews[self.slews.len() - 1];
        for pin in &view.pins {
            let _ = writeln!(out, "        pin (\"{}\") {{", pin.name);
            let _ = writeln!(out, "            direction : \"{}\";", pin.direction);
            if pin.clock {
                let _ = writeln!(out, "            clock : \"true\";");
            }
            let _ = writeln!(out, "            related_power_pin : \"{}\";", pin.related_power);
            let _ = writeln!(out, "            related_ground_pin : \"{}\";", pin.related_ground);
            if let Some(input) = self.inputs.iter().find(|i| i.name == pin.name) {
                let mean = 0.5 * (input.rise_capacitance + input.fall_capacitance);
                let _ = writeln!(out, "            capacitance : {};", value(mean));
                let _ = writeln!(out, "            rise_capacitance : {};", value(input.rise_capacitance));
                let _ = writeln!(out, "            fall_capacitance : {};", value(input.fall_capacitance));
                let _ = writeln!(out, "            max_transition : {};", value(max_slew));
            }
            for constraint in self.constraints.iter().filter(|c| c.pin == pin.name) {
                constraint_group(&mut out, constraint)?;
            }
            if let Some(output) = self.outputs.iter().find(|o| o.name == pin.name) {
                if let Some(function) = &pin.function {
                    let _ = writeln!(out, "            function : \"{function}\";");
                }
                if !(output.max_transition > 0.0 && output.max_capacitance > 0.0) {
                    bail!("output {} has max_transition {} and max_capacitance {}, where both must be positive", output.name, output.max_transition, output.max_capacitance);
                }
                let _ = writeln!(out, "            max_transition : {};", value(output.max_transition));
                let _ = writeln!(out, "            max_capacitance : {};", value(output.max_capacitance));
                let loads = self.loads.iter().find(|(p, _)| *p == output.name).map(|(_, l)| l.as_slice()).ok_or_else(|| anyhow!("output {} has no load index", output.name))?;
                if loads.len() != columns {
                    bail!("output {} has {} loads where the template has {columns}", output.name, loads.len());
                }
                for timing in &output.timings {
                    let _ = writeln!(out, "            timing () {{");
                    let _ = writeln!(out, "                related_pin : \"{}\";", timing.related_pin);
                    let _ = writeln!(out, "                timing_type : \"{}\";", timing.timing_type);
                    let _ = writeln!(out, "                timing_sense : \"{}\";", timing.timing_sense);
                    for arc in &timing.tables {
                        table(&mut out, arc.name, &template, self.slews, loads, &arc.values);
                    }
                    let _ = writeln!(out, "            }}");
                }
            }
            let _ = writeln!(out, "        }}");
        }
        let _ = writeln!(out, "    }}");
        let _ = writeln!(out, "}}");
        Ok(out)
    }
}

/// The cell's area from the kit's LEF, width times height of its SIZE statement.
pub fn lef_area(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", w, "BY", h, ..] if inside => {
                let w: f64 = w.parse().map_err(|_| anyhow!("{cell}: garbled SIZE line '{}'", line.trim()))?;
                let h: f64 = h.parse().map_err(|_| anyhow!("{cell}: garbled SIZE line '{}'", line.trim()))?;
                return Ok(w * h);
            }
            _ => {}
        }
    }
    bail!("the LEF has no SIZE for macro {cell}")
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = include_str!("../../tests/cases/liberty/header.lib");

    fn shipped(text: &str) -> Result<Shipped> {
        Shipped::parse(text, Path::new("tests/cases/liberty/header.lib"))
    }

    #[test]
    fn units_and_thresholds_are_read_from_the_header() {
        let header = shipped(CASE).unwrap().header().unwrap();
        assert_eq!(header.time, Unit { text: "1ns".into(), scale: 1e-9 });
        assert!((header.capacitance.scale - 1e-12).abs() < 1e-27);
        assert_eq!(header.voltage.scale, 1.0);
        assert!((header.current.scale - 1e-3).abs() < 1e-18);
        assert!((header.leakage_power.scale - 1e-9).abs() < 1e-24);
        assert!((header.resistance.scale - 1e3).abs() < 1e-9);
        assert_eq!(header.input_threshold, Pair { rise: 50.0, fall: 50.0 });
        assert_eq!(header.slew_lower, Pair { rise: 20.0, fall: 20.0 });
        assert_eq!(header.slew_upper, Pair { rise: 80.0, fall: 80.0 });
        assert_eq!(header.slew_derate, 1.0);
        assert_eq!(header.waveform.name, "ramp");
        assert_eq!(header.waveform.table.x, vec![0.02, 1.2]);
        assert_eq!(header.waveform.variables, ["input_net_transition".to_string(), "normalized_voltage".to_string()]);
        assert_eq!(header.process, 1.0);
        assert_eq!(header.max_transition, 1.5);
    }

    #[test]
    fn a_changed_unit_or_threshold_is_read_back() {
        let text = CASE.replace("time_unit : \"1ns\"", "time_unit : \"1ps\"");
        assert!((shipped(&text).unwrap().header().unwrap().time.scale - 1e-12).abs() < 1e-27);
        let text = CASE.replace("capacitive_load_unit (1.0, \"pf\")", "capacitive_load_unit (1.0, \"ff\")");
        assert!((shipped(&text).unwrap().header().unwrap().capacitance.scale - 1e-15).abs() < 1e-30);
        let text = CASE.replace("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 40.0");
        assert_eq!(shipped(&text).unwrap().header().unwrap().input_threshold, Pair { rise: 40.0, fall: 50.0 });
        let text = CASE.replace("slew_upper_threshold_pct_fall : 80.0", "slew_upper_threshold_pct_fall : 70.0");
        assert_eq!(shipped(&text).unwrap().header().unwrap().slew_upper, Pair { rise: 80.0, fall: 70.0 });
        let text = CASE.replace("default_max_transition : 1.5", "default_max_transition : 0.75");
        assert_eq!(shipped(&text).unwrap().header().unwrap().max_transition, 0.75);
    }

    #[test]
    fn a_missing_or_garbled_max_transition_fails() {
        let without = CASE.replace("    default_max_transition : 1.5;\n", "");
        assert_ne!(without, CASE);
        let error = format!("{:#}", shipped(&without).unwrap().header().err().unwrap());
        assert!(error.contains("default_max_transition"), "{error}");
        for garbled in ["1.5x", "\"l.5\"", "0.0", "-1.5"] {
            let text = CASE.replace("default_max_transition : 1.5", &format!("default_max_transition : {garbled}"));
            assert!(shipped(&text).and_then(|s| s.header()).is_err(), "{garbled}");
        }
        // a value inside a cell does not stand for the library's
        let moved = without.replace("        area : 12.5;", "        area : 12.5;\n        default_max_transition : 1.5;");
        assert!(shipped(&moved).and_then(|s| s.header()).is_err());
    }

    #[test]
    fn a_missing_or_garbled_header_fails() {
        let start = CASE.find("    normalized_driver_waveform").unwrap();
        let end = start + CASE[start..].find("    }\n").unwrap() + 6;
        let without_waveform = format!("{}{}", &CASE[..start], &CASE[end..]);
        let error = format!("{:#}", shipped(&without_waveform).unwrap().header().err().unwrap());
        assert!(error.contains("normalized_driver_waveform"), "{error}");
        let without_current = CASE.replace("    current_unit : \"1mA\";\n", "");
        let error = format!("{:#}", shipped(&without_current).unwrap().header().err().unwrap());
        assert!(error.contains("current_unit"), "{error}");
        // a value inside a cell does not stand for the library's
        let moved = CASE.replace("    slew_derate_from_library : 1.0;\n", "").replace("        area : 12.5;", "        area : 12.5;\n        slew_derate_from_library : 1.0;");
        assert!(shipped(&moved).and_then(|s| s.header()).is_err());
        assert!(shipped(&CASE.replace("output_threshold_pct_fall : 50.0", "output_threshold_pct_fall : 5O.0")).and_then(|s| s.header()).is_err());
        assert!(shipped(&CASE.replace("capacitive_load_unit (1.0, \"pf\")", "capacitive_load_unit (1.0, \"pq\")")).and_then(|s| s.header()).is_err());
        assert!(shipped(&CASE.replace("slew_derate_from_library : 1.0", "slew_derate_from_library : 1.5")).and_then(|s| s.header()).is_err());
        assert!(shipped(&CASE.replace("time_unit : \"1ns\"", "time_unit : \"1fortnight\"")).and_then(|s| s.header()).is_err());
        assert!(shipped(&CASE[..CASE.len() - 3]).and_then(|s| s.header()).is_err());
        assert!(shipped("cell (x) { }").is_err());
        assert!(shipped(&CASE.replace("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 85.0")).unwrap().header().is_err());
    }

    #[test]
    fn the_cell_view_gives_pins_flop_and_grid() {
        let lib = shipped(CASE).unwrap();
        let view = lib.cell("case_dff").unwrap();
        assert_eq!(view.flop.clocked_on, "CK");
        assert_eq!(view.flop.next_state, "DIN");
        assert_eq!(view.flop.clear.as_deref(), Some("!RB"));
        assert_eq!(view.slews, vec![0.02, 1.2]);
        assert_eq!(view.loads, vec![("QO".to_string(), vec![0.001, 0.01, 0.1])]);
        assert_eq!(view.degrade_pct, 10.0);
        assert!(view.pin("CK").unwrap().clock);
        assert_eq!(view.pin("QO").unwrap().function.as_deref(), Some("IQ"));
        assert!(view.is_power("VPWR").unwrap() && !view.is_power("VGND").unwrap());
        assert_eq!(lib.template_variables("case_dff").unwrap()[1], "total_output_net_capacitance");
        assert!(lib.cell("nokit_dff").is_err());
        let without_degrade = CASE.replace("                violation_delay_degrade_pct : 10.0;\n", "");
        assert!(shipped(&without_degrade).unwrap().cell("case_dff").is_err());
        let garbled = CASE.replace("violation_delay_degrade_pct : 10.0;", "violation_delay_degrade_pct : \"1O.0\";");
        assert!(shipped(&garbled).unwrap().cell("case_dff").is_err());
        let exponent = CASE.replace("violation_delay_degrade_pct : 10.0;", "violation_delay_degrade_pct : \"1e1\";");
        assert_eq!(shipped(&exponent).unwrap().cell("case_dff").unwrap().degrade_pct, 10.0);
    }

    /// The case cell with a second, inverted output whose load index differs from the first's.
    fn two_outputs(loads: &str) -> String {
        let second = format!(
            "        pin (\"QN\") {{\n            direction : \"output\";\n            function : \"IQN\";\n            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n            timing () {{\n                related_pin : \"CK\";\n                timing_type : \"rising_edge\";\n                timing_sense : \"non_unate\";\n                cell_rise (\"grid_2x3\") {{\n                    index_1 (\"0.02, 1.2\");\n                    index_2 (\"{loads}\");\n                    values (\"0.2, 0.3, 0.9\", \"0.4, 0.5, 1.1\");\n                }}\n            }}\n        }}\n"
        );
        let end = CASE.rfind("    }\n}").unwrap();
        format!("{}{second}{}", &CASE[..end], &CASE[end..])
    }

    #[test]
    fn each_output_keeps_its_own_load_index() {
        let view = shipped(&two_outputs("0.001, 0.02, 0.2")).unwrap().cell("case_dff").unwrap();
        assert_eq!(view.loads.len(), 2);
        assert_eq!(view.loads_of("QO").unwrap(), &[0.001, 0.01, 0.1]);
        assert_eq!(view.loads_of("QN").unwrap(), &[0.001, 0.02, 0.2]);
        assert!(view.loads_of("CK").is_err());
        // the benches pair the indices point by point, so their lengths must agree
        assert!(shipped(&two_outputs("0.001, 0.2")).unwrap().cell("case_dff").is_err());
        // the transition index is shared
        let other = two_outputs("0.001, 0.02, 0.2").replacen("index_1 (\"0.02, 1.2\");\n                    index_2 (\"0.001, 0.02, 0.2\")", "index_1 (\"0.02, 1.3\");\n                    index_2 (\"0.001, 0.02, 0.2\")", 1);
        assert!(shipped(&other).unwrap().cell("case_dff").is_err());
    }

    #[test]
    fn added_index_points_are_merged_in_order() {
        assert_eq!(merge_index(&[0.01, 0.5, 1.5], &[0.1, 0.03], "x").unwrap(), vec![0.01, 0.03, 0.1, 0.5, 1.5]);
        assert!(merge_index(&[0.01, 0.5, 1.5], &[1.5], "x").is_err());
        assert!(merge_index(&[0.01, 0.5, 1.5], &[0.5], "x").is_err());
        assert!(merge_index(&[0.01, 0.5, 1.5], &[0.005], "x").is_err());
        assert!(merge_index(&[], &[0.1], "x").is_err());
    }

    #[test]
    fn constraint_groups_give_their_pins_and_indices() {
        let view = shipped(CASE).unwrap().cell("case_dff").unwrap();
        assert_eq!(view.constraints.len(), 6);
        let setup = view.constraint("DIN", "setup_rising", "CK").unwrap();
        assert_eq!((setup.related_slews.clone(), setup.constrained_slews.clone()), (vec![0.02, 1.2], vec![0.05, 1.3]));
        assert!(setup.rise && setup.fall);
        assert!(view.constraint("DIN", "hold_rising", "CK").unwrap().fall);
        let recovery = view.constraint("RB", "recovery_rising", "CK").unwrap();
        assert_eq!((recovery.related_slews.clone(), recovery.constrained_slews.clone()), (vec![0.02, 1.2], vec![0.03, 1.1]));
        assert!(recovery.rise && !recovery.fall);
        let pulse = view.constraint("RB", "min_pulse_width", "RB").unwrap();
        assert_eq!(pulse.related_output.as_deref(), Some("QO"));
        assert!(pulse.constrained_slews.is_empty() && pulse.fall && !pulse.rise);
        let clock = view.constraint("CK", "min_pulse_width", "CK").unwrap();
        assert!(clock.rise && clock.fall);
        assert!(view.constraint("RB", "removal_rising", "RB").is_err());
        // a template with the transitions the other way round is refused
        let swapped = CASE.replacen("variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";", "variable_1 : \"constrained_pin_transition\";\n        variable_2 : \"related_pin_transition\";", 1);
        assert_ne!(swapped, CASE);
        let error = format!("{:#}", shipped(&swapped).unwrap().cell("case_dff").unwrap_err());
        // a group of D is the first read on the template
        assert!(error.contains("of pin DIN") && error.contains("variables"), "{error}");
        // rise and fall tables on different indices are refused
        let uneven = CASE.replacen("index_1 (\"0.02, 1.2\");\n                    values (\"0.35, 2.0\");", "index_1 (\"0.02, 1.1\");\n                    values (\"0.35, 2.0\");", 1);
        assert_ne!(uneven, CASE);
        assert!(shipped(&uneven).unwrap().cell("case_dff").is_err());
    }

    #[test]
    fn units_need_a_number_a_known_prefix_and_their_base() {
        assert!((unit("100ps", "s").unwrap().scale - 1e-10).abs() < 1e-25);
        assert!((unit("1kohm", "ohm").unwrap().scale - 1e3).abs() < 1e-9);
        assert!(unit("1xs", "s").is_err());
        assert!(unit("ns", "s").is_err());
        assert!(unit("1ns", "ohm").is_err());
    }

    #[test]
    fn interpolation_off_the_grid_in_both_axes_and_in_the_last_interval() {
        // every corner differs, and the value is not linear across intervals
        let table = Table2::new(vec![1.0, 2.0, 4.0], vec![10.0, 20.0, 40.0], vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![13.0, 17.0, 29.0]]).unwrap();
        assert_eq!(table.at(2.0, 20.0).unwrap(), 7.0);
        // off the grid in both axes, first intervals: x = 1.5, y = 15
        let expected = 0.25 * (1.0 + 2.0 + 3.0 + 7.0);
        assert!((table.at(1.5, 15.0).unwrap() - expected).abs() < 1e-12);
        // last interval in both axes: x = 3 (half of 2..4), y = 25 (a quarter of 20..40)
        let low = 7.0 + 0.25 * (11.0 - 7.0);
        let high = 17.0 + 0.25 * (29.0 - 17.0);
        assert!((table.at(3.0, 25.0).unwrap() - (low + 0.5 * (high - low))).abs() < 1e-12);
        // the last corner exactly, and nothing outside
        assert_eq!(table.at(4.0, 40.0).unwrap(), 29.0);
        assert!(table.at(4.1, 20.0).is_err());
        assert!(table.at(2.0, 9.0).is_err());
        assert!(Table2::new(vec![1.0, 1.0], vec![1.0, 2.0], vec![vec![0.0; 2]; 2]).is_err());
        assert!(Table2::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![0.0; 2]]).is_err());
    }

    #[test]
    fn the_area_is_read_from_the_lef() {
        let lef = "MACRO other_cell\n  SIZE 1.0 BY 2.72 ;\nEND other_cell\nMACRO case_dff\n  CLASS CORE ;\n  SIZE 9.200 BY 2.720 ;\nEND case_dff\n";
        assert!((lef_area(lef, "case_dff").unwrap() - 25.024).abs() < 1e-12);
        assert!(lef_area(lef, "nokit_dff").is_err());
        assert!(lef_area(&lef.replace("9.200", "9.2x0"), "case_dff").is_err());
    }

    #[test]
    fn a_written_library_reads_back() {
        let lib = shipped(CASE).unwrap();
        let header = lib.header().unwrap();
        let view = lib.cell("case_dff").unwrap();
        let variables = lib.template_variables("case_dff").unwrap();
        let written = Written {
            generator: "test",
            notes: Vec::new(),
            header: &header,
            corner: Corner { name: "tt_n40C_1v80", vdd: 1.8, temp: -40.0 },
            view: &view,
            variables: &variables,
            area: 25.024,
            slews: &[0.02, 1.2],
            loads: &[("QO".to_string(), vec![0.001, 0.01, 0.1])],
            inputs: vec![InputPin { name: "CK".into(), rise_capacitance: 0.0019, fall_capacitance: 0.0017 }],
            outputs: vec![OutputPin {
                name: "QO".into(),
                max_transition: 1.5,
                max_capacitance: 0.0712345678,
                timings: vec![Timing {
                    related_pin: "CK".into(),
                    timing_type: "rising_edge".into(),
                    timing_sense: "non_unate".into(),
                    tables: vec![Arc2 { name: "cell_rise", values: vec![vec![0.21, 0.31, 0.91], vec![0.41, 0.51, 1.11]] }],
                }],
            }],
            constraints: vec![
                ConstraintOut {
                    pin: "RB".into(),
                    related: "CK".into(),
                    timing_type: "recovery_rising".into(),
                    related_output: None,
                    related_slews: vec![0.02, 1.2],
                    constrained_slews: vec![0.03, 1.1],
                    tables: vec![("rise_constraint", vec![vec![-0.21, 0.11], vec![-0.41, -0.12]])],
                },
                ConstraintOut {
                    pin: "RB".into(),
                    related: "RB".into(),
                    timing_type: "min_pulse_width".into(),
                    related_output: Some("QO".into()),
                    related_slews: vec![0.04, 1.2],
                    constrained_slews: Vec::new(),
                    tables: vec![("fall_constraint", vec![vec![0.25], vec![2.0]])],
                },
            ],
        };
        let text = written.render().unwrap();
        assert!(text.starts_with("/* Generated by `test`"));
        let back = Library::<DefaultCtx>::parse_lib(&text, None).unwrap();
        assert_eq!(back.time_unit.to_string(), "1ns");
        let conditions: Vec<_> = back.operating_conditions.iter().collect();
        assert_eq!(conditions[0].temperature, -40.0);
        let cell = back.cell.iter().next().unwrap();
        assert_eq!(cell.area, Some(25.024));
        let pin = cell.pin.iter().find(|p| p.name.to_string() == "QO").unwrap();
        let timing = pin.timing.iter().next().unwrap();
        assert_eq!(timing.cell_rise.as_ref().unwrap().values, vec![0.21, 0.31, 0.91, 0.41, 0.51, 1.11]);
        assert_eq!((pin.max_transition, pin.max_capacitance), (Some(1.5), Some(0.0712345678)));
        let ck = cell.pin.iter().find(|p| p.name.to_string() == "CK").unwrap();
        let rb = cell.pin.iter().find(|p| p.name.to_string() == "RB").unwrap();
        let recovery = rb.timing.iter().find(|t| t.timing_type.map(|k| k.to_string()).as_deref() == Some("recovery_rising")).unwrap();
        assert_eq!(recovery.related_pin.to_string(), "CK");
        let table = recovery.rise_constraint.as_ref().unwrap();
        assert_eq!((table.index_1.clone(), table.index_2.clone(), table.values.clone()), (vec![0.02, 1.2], vec![0.03, 1.1], vec![-0.21, 0.11, -0.41, -0.12]));
        let pulse = rb.timing.iter().find(|t| t.timing_type.map(|k| k.to_string()).as_deref() == Some("min_pulse_width")).unwrap();
        assert_eq!(pulse.related_output_pin.as_deref(), Some("QO"));
        assert_eq!(pulse.fall_constraint.as_ref().unwrap().values, vec![0.25, 2.0]);
        assert!(pulse.rise_constraint.is_none());
        // a constraint table of the wrong size fails
        let mut short = written.constraints.clone();
        short[0].tables[0].1.pop();
        assert!(Written { constraints: short, inputs: Vec::new(), outputs: Vec::new(), ..written.clone() }.render().is_err());
        // an output without a positive limit fails
        for (transition, capacitance) in [(1.5, 0.0), (0.0, 0.07), (1.5, f64::NAN)] {
            let mut outputs = written.outputs.clone();
            outputs[0].max_transition = transition;
            outputs[0].max_capacitance = capacitance;
            assert!(Written { outputs, ..written.clone() }.render().is_err(), "{transition} {capacitance}");
        }
        // a power pin of a kind that the writer cannot give a voltage fails
        let mut odd = view.clone();
        odd.pg_pins[0].pg_type = "internal_ground".into();
        assert!(Written { view: &odd, inputs: Vec::new(), outputs: Vec::new(), constraints: Vec::new(), ..written }.render().is_err());
        assert_eq!(ck.capacitance, Some(0.0018));
        assert_eq!(value(0.0018000000001), "0.0018");
        assert_eq!(value(-0.0), "0");
    }
}
