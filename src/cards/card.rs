use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

use crate::bsim4::{self, BSIM4_TEMPERATURE, TEMPERATURE_COEFFICIENTS};
use crate::cards::expr::{Expr, number};
use crate::cards::kit::{self, Kit, Model, Subckt};
use crate::cards::plan::Span;

#[derive(Clone, Debug)]
pub struct Narrowed {
    pub bin: String,
    pub declared: Span,
    pub span: Span,
    pub full_range_pct: f64,
}

#[derive(Clone, Debug)]
pub struct Card {
    pub flavour: String,
    pub corner: String,
    pub process: String,
    pub kit: String,
    pub stamp: Option<String>,
    pub tnom: f64,
    pub subckt: Subckt,
    pub narrowed: Vec<Narrowed>,
}

pub fn restate(model: &mut Model, temp: f64) {
    model.set("tnom", Expr::Number(temp));
    for coefficient in BSIM4_TEMPERATURE {
        if TEMPERATURE_COEFFICIENTS.contains(&coefficient) || model.get(coefficient).is_some() {
            model.set(coefficient, Expr::Number(0.0));
        }
        for prefix in ["l", "w", "p"] {
            let binned = format!("{prefix}{coefficient}");
            if model.get(&binned).is_some() {
                model.set(&binned, Expr::Number(0.0));
            }
        }
    }
}

impl Card {
    /// The kit's bins that cover `sizes`, restated at `temp`, with the corner folded in.
    pub fn restated(kit: &Kit, flavour: &str, corner: &str, temp: f64, sizes: &[[f64; 2]]) -> Result<Card> {
        let subckt = kit.subckt(flavour)?;
        let mut chosen = BTreeSet::new();
        for size in sizes {
            chosen.insert(subckt.bin_for(size[0], size[1])?);
        }
        let mut folded = subckt.at_corner(&kit.params)?;
        check_names(&folded)?;
        folded.models = chosen.into_iter().map(|index| folded.models[index].clone()).collect();
        for model in &mut folded.models {
            let tnom = model.number("tnom").with_context(|| format!("{flavour} bin {}", model.name))?;
            let kit = model.clone();
            let span = Span::of(&kit)?;
            let corners: [[f64; 3]; 4] = crate::cards::fit::Geometry::of(&kit, &span)?.corners().try_into().map_err(|_| anyhow!("a bin has four corners"))?;
            let value = |name: &str| -> Result<f64> { if kit.get(name).is_some() { kit.number(name) } else { Ok(0.0) } };
            let given = |name: &str| kit.get(name).is_some();
            let terms = bsim4::restated_terms(&value, &given, &corners, crate::config::is_pmos(flavour), tnom, temp).with_context(|| format!("{flavour} bin {}", kit.name))?;
            restate(model, temp);
            for (name, value) in terms {
                model.set(&name, Expr::Number(value));
            }
        }
        Ok(Card {
            flavour: flavour.to_string(),
            corner: corner.to_string(),
            process: kit.process.clone(),
            kit: kit.name.clone(),
            stamp: kit.stamp.clone(),
            tnom: temp,
            subckt: folded,
            narrowed: Vec::new(),
        })
    }

    /// Writes a narrower range into a bin, so that ngspice refuses a size outside it.
    pub fn narrow(&mut self, bin: &str, span: Span, full_range_pct: f64) -> Result<()> {
        let flavour = self.flavour.clone();
        let model = self.subckt.models.iter_mut().find(|m| m.name == bin).ok_or_else(|| anyhow!("card {flavour} has no bin {bin}"))?;
        let declared = Span::of(model)?;
        if !declared.contains_span(&span) {
            bail!("card {flavour} bin {bin}: {span} reaches past the declared {declared}");
        }
        for (name, value) in [("wmin", span.w[0]), ("wmax", span.w[1]), ("lmin", span.l[0]), ("lmax", span.l[1])] {
            model.set(name, Expr::Number(value * 1e-6));
        }
        self.narrowed.retain(|n| n.bin != bin);
        self.narrowed.push(Narrowed { bin: bin.to_string(), declared, span, full_range_pct });
        Ok(())
    }

    pub fn bin(&self, name: &str) -> Result<&Model> {
        self.subckt.models.iter().find(|m| m.name == name).ok_or_else(|| anyhow!("card {} has no bin {name}", self.flavour))
    }

    pub fn bin_for(&self, w: f64, l: f64) -> Result<String> {
        Ok(self.subckt.models[self.subckt.bin_for(w, l)?].name.clone())
    }

    pub fn apply(&mut self, bin: &str, values: &[(String, f64)]) -> Result<()> {
        let flavour = self.flavour.clone();
        let model = self
            .subckt
            .models
            .iter_mut()
            .find(|m| m.name == bin)
            .ok_or_else(|| anyhow!("card {flavour} has no bin {bin}"))?;
        for (name, value) in values {
            if !value.is_finite() {
                bail!("card {flavour} bin {bin}: {name} is not a number");
            }
            model.set(name, Expr::Number(*value));
        }
        Ok(())
    }

    /// U0 and VSAT must stay positive over every written bin, because ngspice stops for good on an
    /// instance where either is not. BSIM4's binning is bilinear in 1/Leff and 1/Weff, so the four
    /// corners of the range decide it.
    pub fn check_positive(&self) -> Result<()> {
        for model in &self.subckt.models {
            let span = Span::of(model)?;
            let geometry = crate::cards::fit::Geometry::of(model, &span)?;
            for name in ["u0", "vsat"] {
                let mut terms = std::collections::HashMap::new();
                for term in [name.to_string(), format!("l{name}"), format!("w{name}"), format!("p{name}")] {
                    if model.get(&term).is_some() {
                        terms.insert(term.clone(), model.number(&term).with_context(|| format!("card {} bin {}", self.flavour, model.name))?);
                    }
                }
                let values = |term: &str| terms.get(term).copied().unwrap_or(0.0);
                for w in span.w {
                    for l in span.l {
                        let value = crate::cards::fit::binned_value(&values, name, geometry.inverse(w * 1e-6, l * 1e-6));
                        if !(value > 0.0) {
                            let upper = name.to_ascii_uppercase();
                            bail!(
                                "card {} bin {}: {upper} is {} at W/L = {w}/{l} um, and ngspice stops on an instance with a {upper} that is not positive",
                                self.flavour,
                                model.name,
                                number(value)
                            );
                        }
                    }
                }
            }
        }
        Ok(())
    }

    pub fn device_name(&self) -> String {
        self.subckt.device.first().cloned().unwrap_or_default().to_ascii_lowercase()
    }

    pub fn render(&self, generator: &str) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "* Generated by `{generator}`; do not edit");
        let _ = writeln!(
            out,
            "* {} isothermal card at {} C (TNOM), corner {}, from kit {} process {}",
            self.subckt.name,
            number(self.tnom),
            self.corner,
            self.kit,
            self.process
        );
        let stamp = match &self.stamp {
            Some(stamp) => format!("{KIT_LINE}{}, {stamp}", self.kit),
            None => format!("{KIT_LINE}{}, {NO_STAMP}", self.kit),
        };
        let _ = writeln!(out, "{stamp}");
        let _ = writeln!(
            out,
            "* Valid at {} C only. BSIM4 still applies kT/q, the band gap and n_i at .temp while this card has no temperature coefficients, so 20 C away it is 7 to 21 % off (doc/cards.md)",
            number(self.tnom)
        );
        for narrowed in &self.narrowed {
            let _ = writeln!(
                out,
                "* Bin {} narrowed from {} to {}; worst error {:.2} % over the declared range",
                narrowed.bin, narrowed.declared, narrowed.span, narrowed.full_range_pct
            );
        }
        let _ = writeln!(out, ".option scale=1.0u");
        let _ = writeln!(out, ".options parser scale=1.0u\n");
        let _ = writeln!(out, "{}", self.subckt.header.split_whitespace().collect::<Vec<_>>().join(" "));
        if !self.subckt.params.is_empty() {
            let _ = writeln!(out, ".param");
            for (name, value) in &self.subckt.params {
                let _ = writeln!(out, "+ {name} = {}", braced(value));
            }
        }
        let mut device = self.subckt.device.join(" ");
        for (name, value) in &self.subckt.device_params {
            let _ = write!(device, " {name} = {}", braced(value));
        }
        let _ = writeln!(out, "{device}\n");
        for model in &self.subckt.models {
            let _ = writeln!(out, ".model {} {}", model.name, model.kind);
            for chunk in model.params.chunks(3) {
                let line: Vec<String> = chunk.iter().map(|(n, v)| format!("{n} = {}", braced(v))).collect();
                let _ = writeln!(out, "+ {}", line.join(" "));
            }
            out.push('\n');
        }
        let _ = writeln!(out, ".ends {}", self.subckt.name);
        out
    }

    pub fn file_name(&self) -> String {
        format!("{}.spice", self.flavour)
    }
}

/// After folding, an expression may name only the wrapper's own parameters.
fn check_names(subckt: &Subckt) -> Result<()> {
    let mut own: Vec<String> = subckt.params.iter().map(|(n, _)| n.clone()).collect();
    if let Ok((_, pairs)) = kit::assignments(&subckt.header) {
        own.extend(pairs.into_iter().map(|(n, _)| n));
    }
    let check = |what: &str, value: &Expr| -> Result<()> {
        let mut names = Vec::new();
        value.names(&mut names);
        for name in names {
            if !own.contains(&name) {
                bail!("{}: {what} names {name}, which the kit does not define at this corner", subckt.name);
            }
        }
        Ok(())
    };
    for (name, value) in &subckt.params {
        check(name, value)?;
    }
    for (name, value) in &subckt.device_params {
        check(name, value)?;
    }
    for model in &subckt.models {
        for (name, value) in &model.params {
            check(&format!("{} {name}", model.name), value)?;
        }
    }
    Ok(())
}

fn braced(value: &Expr) -> String {
    match value {
        Expr::Number(v) => number(*v),
        other => format!("{{{other}}}"),
    }
}

/// What a bench needs to know of a written card before it uses it.
#[derive(Debug)]
pub struct CardFile {
    pub subckt: String,
    pub tnom: f64,
    pub bins: Vec<(String, Span)>,
}

pub fn read_card(path: &Path) -> Result<CardFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read card {}", path.display()))?;
    read_card_text(&text).with_context(|| format!("card {}", path.display()))
}

pub fn read_card_text(text: &str) -> Result<CardFile> {
    let mut subckt = None;
    let mut tnom: Option<f64> = None;
    let mut bins = Vec::new();
    for (number, line) in kit::statements(text) {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            subckt = lower.split_whitespace().nth(1).map(str::to_string);
        } else if lower.starts_with(".model") {
            let (head, pairs) = kit::assignments(&line)?;
            let name = head.get(1).cloned().ok_or_else(|| anyhow!("line {number}: .model without a name"))?;
            let value = pairs
                .iter()
                .find(|(n, _)| n == "tnom")
                .ok_or_else(|| anyhow!("bin {name} states no TNOM"))?
                .1
                .parse::<f64>()
                .map_err(|_| anyhow!("bin {name}: TNOM is not a number"))?;
            if let Some(previous) = tnom {
                if previous != value {
                    bail!("bins state TNOM {previous} and {value}");
                }
            }
            tnom = Some(value);
            let mut model = Model { name: name.to_ascii_lowercase(), kind: String::new(), params: Vec::new() };
            for key in ["lmin", "lmax", "wmin", "wmax"] {
                let (_, text) = pairs.iter().find(|(n, _)| n == key).ok_or_else(|| anyhow!("bin {name} states no {key}"))?;
                model.set(key, crate::cards::expr::parse(text).with_context(|| format!("bin {name} {key}"))?);
            }
            let span = Span::of(&model)?;
            bins.push((model.name, span));
        }
    }
    Ok(CardFile {
        subckt: subckt.ok_or_else(|| anyhow!("no .subckt"))?,
        tnom: tnom.ok_or_else(|| anyhow!("no .model"))?,
        bins,
    })
}

/// A deck that runs on cards must sit at their TNOM, because a card has no temperature equations.
// the card's line that names its kit, as the writer puts it and the stamp check reads it
const KIT_LINE: &str = "* Kit $PDK_ROOT/";
const NO_STAMP: &str = "which carries no version stamp";

/// The kit and its version stamp that a card states it was fitted on, from its `* Kit` line;
/// the stamp is None where the card says that the kit carried none.
pub fn stamp_of(text: &str) -> Result<(String, Option<String>)> {
    let line = text.lines().find_map(|l| l.strip_prefix(KIT_LINE)).ok_or_else(|| anyhow!("no '{KIT_LINE}' line states the kit that the card was fitted on"))?;
    let (kit, stamp) = line.split_once(", ").ok_or_else(|| anyhow!("the kit line '{KIT_LINE}{line}' states no stamp"))?;
    let stamp = stamp.trim();
    if stamp.is_empty() {
        bail!("the kit line '{KIT_LINE}{line}' states no stamp");
    }
    Ok((kit.to_string(), (stamp != NO_STAMP).then(|| stamp.to_string())))
}

/// Refuses a card fitted on another kit, or on another version of it, than the one under PDK_ROOT.
pub fn check_stamp(path: &Path, text: &str, kit: &str, kit_stamp: &Option<String>) -> Result<()> {
    let (card_kit, card_stamp) = stamp_of(text).with_context(|| format!("card {}", path.display()))?;
    let say = |stamp: &Option<String>| stamp.clone().unwrap_or_else(|| "no version stamp".into());
    if card_kit != kit || card_stamp != *kit_stamp {
        bail!(
            "card {} was fitted on {card_kit} with {}, but the kit {kit} under PDK_ROOT states {}: make the cards again on this kit (make cards)",
            path.display(),
            say(&card_stamp),
            say(kit_stamp)
        );
    }
    Ok(())
}

/// Every card of a corner's folder against the version stamp of the kit under PDK_ROOT.
pub fn check_stamps(cards: &Path, config: &crate::config::Config) -> Result<()> {
    let kit_stamp = kit::stamp(&crate::config::pdk_root()?, &config.kit)?;
    for device in &config.devices {
        let path = cards.join(format!("{}.spice", device.flavour));
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read card {}", path.display()))?;
        check_stamp(&path, &text, &config.kit, &kit_stamp)?;
    }
    Ok(())
}

pub fn check_temperature(cards: &[CardFile], temp: f64) -> Result<()> {
    for card in cards {
        if (card.tnom - temp).abs() > 1e-9 {
            bail!(
                "a bench at {} C cannot use the card of {} stated at {} C: cards carry no temperature equations",
                number(temp),
                card.subckt,
                number(card.tnom)
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit() -> Kit {
        let lib = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/sky130.lib.spice");
        Kit::from_lib("small", &lib, "tt").unwrap()
    }

    #[test]
    fn a_card_of_another_kit_version_is_refused_with_both_stamps() {
        let stamp = Some("open_pdks 1.0.512 (0fe599b), sky130_fd_pr afc63d2, sky130_fd_sc_hd 2a8fc29".to_string());
        let text = "* Generated by `ifcard run`; do not edit\n* card\n* Kit $PDK_ROOT/sky130A, open_pdks 1.0.512 (0fe599b), sky130_fd_pr afc63d2, sky130_fd_sc_hd 2a8fc29\n";
        let path = Path::new("cards/nfet.spice");
        assert!(check_stamp(path, text, "sky130A", &stamp).is_ok());
        let older = text.replace("1.0.512", "1.0.493");
        let error = check_stamp(path, &older, "sky130A", &stamp).unwrap_err().to_string();
        assert!(error.contains("with open_pdks 1.0.493 (0fe599b)") && error.contains("states open_pdks 1.0.512 (0fe599b)") && error.ends_with("(make cards)"), "{error}");
        assert!(check_stamp(path, text, "nokit", &stamp).is_err());
        assert!(check_stamp(path, text, "sky130A", &None).unwrap_err().to_string().contains("states no version stamp"));

        // a kit without a stamp takes the cards that say so, and nothing else
        let bare = "* Kit $PDK_ROOT/sky130A, which carries no version stamp\n";
        assert!(check_stamp(path, bare, "sky130A", &None).is_ok());
        assert!(check_stamp(path, bare, "sky130A", &stamp).is_err());

        // a card without its kit line, or with an empty one, cannot be checked
        assert!(check_stamp(path, "* Generated by `ifcard run`\n", "sky130A", &stamp).unwrap_err().to_string().contains("cards/nfet.spice"));
        assert!(check_stamp(path, "* Kit $PDK_ROOT/sky130A, \n", "sky130A", &stamp).is_err());
        assert!(check_stamp(path, "* Kit $PDK_ROOT/sky130A\n", "sky130A", &stamp).is_err());
    }

    #[test]
    fn restated_card_states_tnom_and_zeroes_every_coefficient() {
        let card = Card::restated(&kit(), "nfet_01v8", "tt_125C_1v80", 125.0, &[[0.65, 0.15], [1.5, 0.15]]).unwrap();
        let text = card.render("test");
        let written = read_card_text(&text).unwrap();
        assert_eq!(written.tnom, 125.0);
        for model in &card.subckt.models {
            assert_eq!(model.number("tnom").unwrap(), 125.0);
            for coefficient in TEMPERATURE_COEFFICIENTS {
                assert_eq!(model.number(coefficient).unwrap(), 0.0, "{coefficient} in {}", model.name);
            }
        }
        let first = card.bin("nshort_model.1").unwrap();
        for binned in ["lkt1", "wkt1", "pkt1"] {
            assert_eq!(first.number(binned).unwrap(), 0.0);
        }
        // the zeroed terms move their parameters: at 125 C from 30 C, TRatio - 1 is 95 / 303.15
        let moved = 95.0 / 303.15;
        let close = |name: &str, expected: f64| {
            let value = first.number(name).unwrap();
            assert!((value - expected).abs() <= 1e-12 * expected.abs(), "{name} = {value}, expected {expected}");
        };
        close("vth0", 0.5 - 0.3 * moved);
        close("lvth0", 1e-9 + 1e-9 * moved);
        close("pvth0", 1e-16 * moved);
        close("k2", -0.03 + 0.04 * moved);
        close("vsat", 8e4 - 1.4e5 * moved);
        close("u0", 0.03 * (1.0 + moved).powf(-1.8));
        // and parameters outside every family stay as the kit has them
        assert_eq!(first.number("version").unwrap(), 4.5);
        assert!(text.contains("rsh = {swx_nrds}"));
        assert!(text.contains(".subckt sky130_fd_pr__nfet_01v8"));
    }

    #[test]
    fn every_bin_of_the_fitted_sizes_and_no_other() {
        let sizes = [[0.42, 0.15], [0.65, 0.15], [1.0, 0.15], [2.0, 0.15]];
        let card = Card::restated(&kit(), "nfet_01v8", "c", 25.0, &sizes).unwrap();
        let names: Vec<&str> = card.subckt.models.iter().map(|m| m.name.as_str()).collect();
        assert_eq!(names, ["nshort_model.1", "nshort_model.2", "nshort_model.3"]);
        let written = read_card_text(&card.render("test")).unwrap();
        let bins: Vec<&str> = written.bins.iter().map(|b| b.0.as_str()).collect();
        assert_eq!(bins, ["nshort_model.1", "nshort_model.2", "nshort_model.3"]);
        assert!(Card::restated(&kit(), "nfet_01v8", "c", 25.0, &[[5.0, 0.15]]).is_err());
    }

    #[test]
    fn fitted_values_replace_the_kit_values() {
        let mut card = Card::restated(&kit(), "nfet_01v8", "c", -40.0, &[[0.65, 0.15]]).unwrap();
        card.apply("nshort_model.2", &[("vth0".into(), 0.61), ("k2".into(), -0.05)]).unwrap();
        let bin = card.bin("nshort_model.2").unwrap();
        assert_eq!(bin.number("vth0").unwrap(), 0.61);
        assert_eq!(bin.number("k2").unwrap(), -0.05);
        assert!(card.apply("nshort_model.2", &[("vth0".into(), f64::NAN)]).is_err());
        assert!(card.apply("nshort_model.9", &[("vth0".into(), 0.6)]).is_err());
    }

    #[test]
    fn a_bench_at_another_temperature_is_refused() {
        let card = Card::restated(&kit(), "nfet_01v8", "c", 125.0, &[[0.65, 0.15]]).unwrap();
        let written = read_card_text(&card.render("test")).unwrap();
        assert!(check_temperature(std::slice::from_ref(&written), 125.0).is_ok());
        let error = check_temperature(std::slice::from_ref(&written), 25.0).err().unwrap().to_string();
        assert!(error.contains("no temperature equations"), "{error}");
        assert!(check_temperature(&[written], 125.1).is_err());
    }

    #[test]
    fn a_card_whose_vsat_turns_negative_at_a_corner_is_refused() {
        let card = Card::restated(&kit(), "nfet_01v8", "c", 25.0, &[[0.65, 0.15]]).unwrap();
        assert!(card.check_positive().is_ok());
        // nshort_model.2 spans W 0.55 to 1 um and L 0.15 to 0.18 um with lint = wint = 0, so an
        // LVSAT of -v x 0.15e-6 puts VSAT at zero at the shortest length and nowhere else
        let vsat = card.bin("nshort_model.2").unwrap().number("vsat").unwrap();
        let at = |share: f64| {
            let mut moved = card.clone();
            moved.apply("nshort_model.2", &[("lvsat".into(), -vsat * 0.15e-6 * share)]).unwrap();
            moved.check_positive()
        };
        assert!(at(0.999).is_ok());
        let error = at(1.001).err().unwrap().to_string();
        assert!(error.contains("bin nshort_model.2: VSAT") && error.contains("/0.15 um"), "{error}");
        // a garbled term fails instead of counting as zero
        let mut garbled = card.clone();
        garbled.subckt.models[0].set("wvsat", Expr::Name("nowhere".into()));
        assert!(garbled.check_positive().is_err());
    }

    #[test]
    fn a_card_without_tnom_or_model_is_refused() {
        assert!(read_card_text(".subckt x d g s b\n.ends\n").is_err());
        assert!(read_card_text(".subckt x d g s b\n.model m.1 nmos level = 54\n.ends\n").is_err());
        let range = "lmin = 1.5e-7 lmax = 1.8e-7 wmin = 5.5e-7 wmax = 1e-6";
        let text = format!(".subckt x d g s b\n.model m.1 nmos tnom = 25 {range}\n.model m.2 nmos tnom = 26 {range}\n.ends\n");
        assert!(read_card_text(&text).is_err());
        assert!(read_card_text(".subckt x d g s b\n.model m.1 nmos tnom = 25 lmin = 1.5e-7\n.ends\n").is_err());
        let text = format!(".subckt x d g s b\n.model m.1 nmos tnom = 25 {range}\n.ends\n");
        assert_eq!(read_card_text(&text).unwrap().bins[0].1, Span { w: [0.55, 1.0], l: [0.15, 0.18] });
    }
}
