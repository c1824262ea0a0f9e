use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

use ifcard::bsim4::{self, BSIM4_TEMPERATURE, PB_FLOOR, binned_base, is_positive};
use ifcard::cards::expr::{self, Expr};
use ifcard::cards::fit::Geometry;
use ifcard::cards::kit::{self, Kit};
use ifcard::config::{Config, is_pmos, pdk_root};

type Bins = BTreeMap<String, BTreeMap<String, f64>>;

struct Card {
    label: String,
    flavour: String,
    temp: f64,
    bins: Bins,
    kit: Bins,
}

// READERS

// An expression such as rsh = {swx_nrds} is read at the wrapper's default instance parameters,
// on both sides, so that it can be compared as a number.
fn wrapper_values(header: &str, params: &[(String, Expr)]) -> HashMap<String, f64> {
    let mut known = HashMap::new();
    let (_, pairs) = kit::assignments(header).unwrap();
    for (name, text) in pairs {
        known.insert(name, expr::parse(&text).unwrap().value(&HashMap::new()).unwrap());
    }
    for (name, value) in params {
        let number = value.value(&known).unwrap_or_else(|error| panic!("wrapper parameter {name}: {error:#}"));
        known.insert(name.clone(), number);
    }
    known
}

fn read_bins(path: &Path) -> Bins {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read card {}: {error}", path.display()));
    let mut header = String::new();
    let mut params = Vec::new();
    let mut models = Vec::new();
    for (number, line) in kit::statements(&text) {
        let lower = line.to_ascii_lowercase();
        let (head, pairs) = kit::assignments(&line).unwrap_or_else(|error| panic!("{}:{number}: {error:#}", path.display()));
        if lower.starts_with(".subckt") {
            header = line.clone();
        } else if lower.starts_with(".param") {
            params.extend(pairs.into_iter().map(|(name, value)| (name, expr::parse(&value).unwrap())));
        } else if lower.starts_with(".model") {
            assert!(head.len() >= 3, "{}:{number}: .model needs a name and a type", path.display());
            models.push((head[1].to_ascii_lowercase(), pairs));
        }
    }

    let known = wrapper_values(&header, &params);
    let mut bins = Bins::new();
    for (name, pairs) in models {
        let values = pairs
            .into_iter()
            .map(|(parameter, text)| {
                let value = expr::parse(&text).and_then(|e| e.value(&known));
                (parameter.clone(), value.unwrap_or_else(|error| panic!("{} {name} {parameter}: {error:#}", path.display())))
            })
            .collect();
        bins.insert(name, values);
    }
    assert!(!bins.is_empty(), "card {} has no .model", path.display());
    bins
}

fn kit_bins(kit: &Kit, flavour: &str) -> Bins {
    let subckt = kit.subckt(flavour).unwrap().at_corner(&kit.params).unwrap();
    let known = wrapper_values(&subckt.header, &subckt.params);
    subckt
        .models
        .iter()
        .map(|model| {
            let values = model.params.iter().map(|(name, value)| (name.clone(), value.value(&known).unwrap())).collect();
            (model.name.clone(), values)
        })
        .collect()
}

// Every committed card with the kit's bins of its flavour. A missing card or kit panics here.
fn cards() -> Vec<Card> {
    let config = Config::default_run().unwrap();
    let kit = Kit::open(&pdk_root().unwrap(), &config.kit, "tt").unwrap_or_else(|error| panic!("{error:#}"));
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(&config.cards);
    let mut out = Vec::new();
    for device in &config.devices {
        let kit = kit_bins(&kit, &device.flavour);
        for corner in &config.corners {
            assert_eq!(corner.process, "tt", "corner {} is not at the tt process", corner.name);
            let path = folder.join(&corner.name).join(format!("{}.spice", device.flavour));
            let label = format!("{}/{}", corner.name, device.flavour);
            out.push(Card { label, flavour: device.flavour.clone(), temp: corner.temp, bins: read_bins(&path), kit: kit.clone() });
        }
    }
    out
}

fn is_temperature(name: &str) -> bool {
    BSIM4_TEMPERATURE.contains(&name) || binned_base(name).is_some_and(|base| BSIM4_TEMPERATURE.contains(&base))
}

fn fitted_names() -> BTreeSet<String> {
    let fit = Config::default_run().unwrap().fit;
    let mut names: BTreeSet<String> = fit.dc.iter().chain(&fit.binned).chain(&fit.junction).cloned().collect();
    for name in names.clone().iter().filter(|n| is_positive(n)) {
        names.extend(["l", "w", "p"].map(|prefix| format!("{prefix}{name}")));
    }
    names.extend(["tnom", "lmin", "lmax", "wmin", "wmax"].map(String::from));
    names
}

fn kit_bin<'a>(card: &'a Card, bin: &str) -> &'a BTreeMap<String, f64> {
    card.kit.get(bin).unwrap_or_else(|| panic!("{}: bin {bin} is not a bin of the kit", card.label))
}

// TESTS

#[test]
fn every_temperature_coefficient_is_stated_as_zero() {
    let mut failures = Vec::new();
    for card in cards() {
        for (bin, values) in &card.bins {
            assert_eq!(values.get("tnom"), Some(&card.temp), "{} {bin}: TNOM is not the corner temperature", card.label);
            for (name, value) in values.iter().filter(|(n, _)| is_temperature(n)) {
                if *value != 0.0 {
                    failures.push(format!("{} {bin}: {name} = {value}", card.label));
                }
            }
            for name in kit_bin(&card, bin).keys().filter(|n| is_temperature(n)) {
                if !values.contains_key(name) {
                    failures.push(format!("{} {bin}: {name} is left to the kit's value", card.label));
                }
            }
        }
    }
    assert!(failures.is_empty(), "temperature coefficients:\n{}", failures.join("\n"));
}

/// The values that the restatement gives a kit bin at the card's temperature.
fn restated(card: &Card, kit: &BTreeMap<String, f64>, flavour: &str) -> BTreeMap<String, f64> {
    let number = |name: &str| kit.get(name).copied().unwrap_or(0.0);
    let unit = if number("binunit") == 1.0 { 1e6 } else { 1.0 };
    let geometry = Geometry { w: [number("wmin"), number("wmax")], l: [number("lmin"), number("lmax")], lint: number("lint"), wint: number("wint"), unit };
    let corners: [[f64; 3]; 4] = geometry.corners().try_into().unwrap();
    let value = |name: &str| -> anyhow::Result<f64> { Ok(number(name)) };
    let given = |name: &str| kit.contains_key(name);
    bsim4::restated_terms(&value, &given, &corners, is_pmos(flavour), number("tnom"), card.temp).unwrap().into_iter().collect()
}

#[test]
fn parameters_outside_the_fit_keep_the_kit_values_or_their_restated_ones() {
    let fitted = fitted_names();
    let mut compared = 0;
    let mut moved = 0;
    let mut failures = Vec::new();
    for card in cards() {
        for (bin, values) in &card.bins {
            let kit = kit_bin(&card, bin);
            let restated = restated(&card, kit, &card.flavour);
            let names: BTreeSet<&String> = values.keys().chain(kit.keys()).chain(restated.keys()).collect();
            for name in names.into_iter().filter(|n| !fitted.contains(*n) && !is_temperature(n)) {
                let expected = restated.get(name).or(kit.get(name));
                match (values.get(name), expected) {
                    (Some(ours), Some(theirs)) if (ours - theirs).abs() <= 1e-15 * theirs.abs() => compared += 1,
                    (ours, theirs) => failures.push(format!("{} {bin}: {name} is {ours:?} in the card, {theirs:?} from the kit", card.label)),
                }
                if restated.contains_key(name) && card.temp != kit["tnom"] {
                    moved += 1;
                }
            }
        }
    }
    println!("{compared} parameters compared with the kit, {moved} of them restated");
    assert!(failures.is_empty(), "changed parameters:\n{}", failures.join("\n"));
    assert!(compared > 0 && moved > 0);
}

/// BSIM4 takes PHI and VBI at TNOM only, so PHIN and NSD restore them in closed form, and the
/// cards carry those values. The formulas here are checked against the shifts of ngspice's own
/// temperature routine in `bsim4`.
#[test]
fn phin_and_nsd_take_their_closed_forms() {
    let mut lines = Vec::new();
    let mut failures = Vec::new();
    for card in cards() {
        for (bin, values) in &card.bins {
            let kit = kit_bin(&card, bin);
            let (ndep, nsd, phin, tnom) = (kit["ndep"], kit["nsd"], kit["phin"], kit["tnom"]);
            let closed_phin = bsim4::restored_phin(ndep, phin, tnom, card.temp).unwrap();
            let closed_nsd = bsim4::restored_nsd(nsd, ndep, tnom, card.temp).unwrap();
            let (ours_phin, ours_nsd) = (values["phin"], values["nsd"]);
            let line = format!("{} {bin}: PHIN {ours_phin:.6} V against {closed_phin:.6} V, NSD {ours_nsd:.5e} against {closed_nsd:.5e} cm^-3", card.label);
            if (ours_phin - closed_phin).abs() > 1e-12 || (ours_nsd / closed_nsd - 1.0).abs() > 1e-12 {
                failures.push(line.clone());
            }
            lines.push(line);
        }
    }
    println!("{}", lines.join("\n"));
    assert!(failures.is_empty(), "PHIN or NSD off their closed forms:\n{}", failures.join("\n"));
    assert!(!lines.is_empty());
}

// Closed forms of tempmod 0 with the kit's coefficients, each a parameter, its coefficient and
// whether the term scales (capacitance) or shifts (built-in potential).
const JUNCTION: [(&str, &str, bool); 6] = [
    ("cjs", "tcj", true),
    ("cjsws", "tcjsw", true),
    ("cjswgs", "tcjswg", true),
    ("pbs", "tpb", false),
    ("pbsws", "tpbsw", false),
    ("pbswgs", "tpbswg", false),
];

#[test]
fn junction_terms_follow_the_kit_to_the_new_tnom() {
    let fitted = Config::default_run().unwrap().fit.junction;
    let mut failures = Vec::new();
    for card in cards() {
        for (bin, values) in &card.bins {
            let kit = kit_bin(&card, bin);
            let delta = card.temp - kit.get("tnom").unwrap_or_else(|| panic!("{} {bin}: the kit states no TNOM", card.label));
            for (name, coefficient, scales) in JUNCTION.iter().filter(|j| fitted.iter().any(|f| f == j.0)) {
                let (Some(&given), Some(&ours)) = (kit.get(*name), values.get(*name)) else {
                    failures.push(format!("{} {bin}: {name} is missing from the card or the kit", card.label));
                    continue;
                };
                let slope = kit.get(*coefficient).copied().unwrap_or(0.0);
                let expected = if *scales { given * (1.0 + slope * delta) } else { given - slope * delta };

                // ngspice raises a given PB below 0.1 V to 0.1 V, so the card cannot go lower
                let holds = if !scales && expected < PB_FLOOR {
                    ours >= PB_FLOOR
                } else {
                    (ours - expected).abs() <= 0.01 * expected.abs()
                };
                if !holds {
                    let off = 100.0 * (ours - expected) / expected;
                    failures.push(format!("{} {bin}: {name} = {ours:e}, closed form {expected:e} ({off:+.2} %)", card.label));
                }
            }
        }
    }
    assert!(failures.is_empty(), "junction terms:\n{}", failures.join("\n"));
}

// A narrowed bin is listed until it holds its whole range, and a listed bin is a narrowed one.
#[test]
fn every_narrowed_bin_stands_on_the_pending_list() {
    let pending = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).expect("cannot read signoff/pending");
    let listed: BTreeSet<String> = pending
        .lines()
        .filter(|line| !line.trim_start().starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with("ifcard:bin:"))
        .map(String::from)
        .collect();
    let mut narrowed = BTreeSet::new();
    for card in cards() {
        for (bin, values) in &card.bins {
            let kit = kit_bin(&card, bin);
            let range = |set: &BTreeMap<String, f64>| ["lmin", "lmax", "wmin", "wmax"].map(|k| set.get(k).copied());
            if range(values) != range(kit) {
                narrowed.insert(format!("ifcard:bin:{}/{bin}", card.label));
            }
        }
    }
    let unlisted: Vec<&String> = narrowed.difference(&listed).collect();
    let stale: Vec<&String> = listed.difference(&narrowed).collect();
    assert!(unlisted.is_empty(), "narrowed bins missing from signoff/pending: {unlisted:?}");
    assert!(stale.is_empty(), "signoff/pending lists bins that are not narrowed: {stale:?}");
}
