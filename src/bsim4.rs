use anyhow::{Result, bail};

// THE MODEL'S OWN FACTS

/// The parameter that an L, W or P binning term belongs to (`lvth0` gives `vth0`).
pub fn binned_base(name: &str) -> Option<&str> {
    let base = name.strip_prefix(['l', 'w', 'p'])?;
    if base.is_empty() { None } else { Some(base) }
}

/// Temperature coefficients that a card always states as zero, each with its L, W and P terms.
pub const TEMPERATURE_COEFFICIENTS: [&str; 17] = [
    "kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1", "at", "prt", "tvoff", "xtis", "tpb", "tpbsw", "tpbswg", "tcj", "tcjsw",
    "tcjswg",
];

/// Every model parameter of ngspice's BSIM4v5 that acts only through the temperature equations
/// (its parameter table, b4v5.c, and b4v5temp.c). A card zeroes each one that the kit's bin sets.
pub const BSIM4_TEMPERATURE: [&str; 30] = [
    "at", "kt1", "kt1l", "kt2", "ua1", "ub1", "uc1", "ud1", "ute", "prt", "xtis", "xtid", "tpb", "tcj", "tpbsw", "tcjsw", "tpbswg",
    "tcjswg", "tvfbsdoff", "tvoff", "xtss", "xtsd", "xtssws", "xtsswd", "xtsswgs", "xtsswgd", "tnjts", "tnjtssw", "tnjtsswg", "tku0",
];

/// ngspice raises a junction built-in potential given below this to it.
pub const PB_FLOOR: f64 = 0.1;

/// ngspice reads an NSD above this as m^-3 and divides it by 1e6.
pub const NSD_CEILING: f64 = 1e23;

/// Parameters that BSIM4 needs positive move as start * exp(x); the others as start + x * scale.
pub fn is_positive(name: &str) -> bool {
    matches!(name, "u0" | "vsat" | "nfactor" | "rdsw" | "eta0" | "nsd" | "cjs" | "cjsws" | "cjswgs" | "pbs" | "pbsws" | "pbswgs")
}

// CONSTANTS OF NGSPICE'S BSIM4V5 TEMPERATURE ROUTINE
const BOLTZMANN_OVER_Q: f64 = 8.617087e-5;
const KELVIN: f64 = 273.15;
const NDEP: f64 = 1.7e17; // defaults, cm^-3
const NSD: f64 = 1e20;

/// Thermal voltage and intrinsic carrier density (cm^-3) at a temperature in C, as BSIM4v5
/// computes them at TNOM.
pub fn intrinsic(celsius: f64) -> (f64, f64) {
    let t = celsius + KELVIN;
    let vtm = BOLTZMANN_OVER_Q * t;
    let gap = 1.16 - 7.02e-4 * t * t / (t + 1108.0);
    let ni = 1.45e10 * (t / 300.15) * (t / 300.15).sqrt() * (21.5565981 - gap / (2.0 * vtm)).exp();
    (vtm, ni)
}

/// Doping in cm^-3. BSIM4 reads larger values as m^-3, which no kit bin uses, so they are refused.
fn doping(name: &str, value: f64, largest: f64) -> Result<f64> {
    if !(value > 0.0 && value <= largest) {
        bail!("{name} = {value} is outside 0 to {largest:e} cm^-3, where BSIM4 reads it as given");
    }
    Ok(value)
}

/// PHI = Vtm0 ln(NDEP / ni) + PHIN + 0.4, with Vtm0 and ni at TNOM.
pub fn phi(ndep: f64, phin: f64, tnom: f64) -> Result<f64> {
    let (vtm, ni) = intrinsic(tnom);
    Ok(vtm * (doping("ndep", ndep, 1e20)? / ni).ln() + phin + 0.4)
}

/// VBI = Vtm0 ln(NSD NDEP / ni^2), with Vtm0 and ni at TNOM.
pub fn vbi(nsd: f64, ndep: f64, tnom: f64) -> Result<f64> {
    let (vtm, ni) = intrinsic(tnom);
    Ok(vtm * (doping("nsd", nsd, 1e23)? * doping("ndep", ndep, 1e20)? / (ni * ni)).ln())
}

/// The PHIN that gives a bin restated at `tnom` the PHI that it had at `kit_tnom`.
pub fn restored_phin(ndep: f64, phin: f64, kit_tnom: f64, tnom: f64) -> Result<f64> {
    Ok(phin + phi(ndep, phin, kit_tnom)? - phi(ndep, phin, tnom)?)
}

/// The NSD that gives a bin restated at `tnom` the VBI that it had at `kit_tnom`.
pub fn restored_nsd(nsd: f64, ndep: f64, kit_tnom: f64, tnom: f64) -> Result<f64> {
    let target = vbi(nsd, ndep, kit_tnom)?;
    let (vtm, ni) = intrinsic(tnom);
    let restored = (target / vtm - ndep.ln() + 2.0 * ni.ln()).exp();
    doping("restored nsd", restored, 1e23)
}

/// T over TNOM in kelvin, as the temperature routine takes it.
pub fn ratio(kit_tnom: f64, tnom: f64) -> f64 {
    (tnom + KELVIN) / (kit_tnom + KELVIN)
}

/// How a temperature coefficient that the restatement zeroes moves a parameter at T in BSIM4v5
/// with tempMod = 0.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Law {
    /// P(T) = P + gain C, term by term of the binning
    Shift { coefficient: &'static str, gain: f64 },
    /// P(T) = P ratio^E, with E binned on its own
    Power { exponent: &'static str },
}

/// The law of a parameter, for a bin whose TNOM moves by `ratio`. The threshold terms enter Vth
/// with the device type, and KT2 acts as -K2 on Vbseff (TOXE equals TOXM in every kit bin).
pub fn law(name: &str, pmos: bool, ratio: f64) -> Option<Law> {
    let moved = ratio - 1.0;
    let sign = if pmos { -1.0 } else { 1.0 };
    let shift = |coefficient, gain| Some(Law::Shift { coefficient, gain });
    match name {
        "vth0" => shift("kt1", sign * moved),
        "k2" => shift("kt2", -moved),
        "ua" => shift("ua1", moved),
        "ub" => shift("ub1", moved),
        "uc" => shift("uc1", moved),
        "ud" => shift("ud1", moved),
        "vsat" => shift("at", -moved),
        "rdsw" => shift("prt", moved),
        "u0" => Some(Law::Power { exponent: "ute" }),
        _ => None,
    }
}

/// Every value that a bin restated at `tnom` must take to behave at `tnom` as the kit's bin does
/// there with its own TNOM: PHIN for PHI, NSD for VBI, each family that a temperature coefficient
/// moves, term by term of the binning, and the junction saturation currents. `value` reads the
/// kit's bin (zero for a parameter that it does not set), `given` says whether it sets one, and
/// `corners` holds 1/Leff, 1/Weff and their product at the four corners of the bin.
pub fn restated_terms(value: &dyn Fn(&str) -> Result<f64>, given: &dyn Fn(&str) -> bool, corners: &[[f64; 3]; 4], pmos: bool, kit_tnom: f64, tnom: f64) -> Result<Vec<(String, f64)>> {
    let mut out = Vec::new();
    let ratio = ratio(kit_tnom, tnom);
    let binned = |base: &str| ["", "l", "w", "p"].map(|prefix| format!("{prefix}{base}"));

    // WHAT TNOM MOVES
    let or_default = |name: &str, default: f64| -> Result<f64> { if given(name) { value(name) } else { Ok(default) } };
    let (ndep, nsd) = (or_default("ndep", NDEP)?, or_default("nsd", NSD)?);
    out.push(("phin".to_string(), restored_phin(ndep, value("phin")?, kit_tnom, tnom)?));
    out.push(("nsd".to_string(), restored_nsd(nsd, ndep, kit_tnom, tnom)?));

    // COEFFICIENT FAMILIES
    for base in ["vth0", "k2", "ua", "ub", "uc", "ud", "vsat", "rdsw", "u0"] {
        match law(base, pmos, ratio).unwrap() {
            Law::Shift { coefficient, gain } => {
                for (term, coefficient_term) in binned(base).iter().zip(binned(coefficient)) {
                    let mut moved = gain * value(&coefficient_term)?;
                    if term == "lvth0" {
                        moved += gain * value("kt1l")?;
                    }
                    if moved != 0.0 {
                        out.push((term.clone(), value(term)? + moved));
                    }
                }
            }
            Law::Power { exponent } => {
                // not bilinear where the exponent is binned, so the family is matched at the corners
                let at = |name: &str, inverse: &[f64; 3]| -> Result<f64> {
                    let terms = binned(name);
                    Ok(value(&terms[0])? + value(&terms[1])? * inverse[0] + value(&terms[2])? * inverse[1] + value(&terms[3])? * inverse[2])
                };
                let mut target = nalgebra::Vector4::zeros();
                for (k, inverse) in corners.iter().enumerate() {
                    target[k] = at(base, inverse)? * ratio.powf(at(exponent, inverse)?);
                }
                let matrix = nalgebra::Matrix4::from_fn(|row, column| if column == 0 { 1.0 } else { corners[row][column - 1] });
                let Some(terms) = matrix.lu().solve(&target) else { bail!("the corners of the bin do not fix a bilinear {base}") };
                for (term, new) in binned(base).iter().zip(terms.iter()) {
                    if given(term) || *new != 0.0 {
                        out.push((term.clone(), *new));
                    }
                }
            }
        }
    }
    if value("prt")? != 0.0 && given("rdswmin") {
        out.push(("rdswmin".to_string(), value("rdswmin")? + (ratio - 1.0) * value("prt")?));
    }
    for coefficient in ["lprt", "wprt", "pprt"] {
        if value(coefficient)? != 0.0 && value("rdswmin")? != 0.0 {
            bail!("{coefficient} is binned while RDSWMIN is not, so RDSWMIN has no closed form");
        }
    }
    for (parameter, coefficient) in [("voff", "tvoff"), ("vfbsdoff", "tvfbsdoff")] {
        if binned(coefficient)[1..].iter().any(|term| value(term).is_ok_and(|v| v != 0.0)) {
            bail!("{coefficient} is binned, so {parameter} has no closed form");
        }
        if value(coefficient)? != 0.0 {
            out.push((parameter.to_string(), value(parameter)? * (1.0 + value(coefficient)? * (tnom - kit_tnom))));
        }
    }

    // JUNCTION SATURATION CURRENTS
    let (vtm_kit, _) = intrinsic(kit_tnom);
    let (vtm, _) = intrinsic(tnom);
    let gap = |celsius: f64| {
        let t = celsius + KELVIN;
        1.16 - 7.02e-4 * t * t / (t + 1108.0)
    };
    let log_ratio = ratio.ln();
    let emission = if given("njs") { value("njs")? } else { 1.0 };
    let exponent = if given("xtis") { value("xtis")? } else { 3.0 };
    let source = ((gap(kit_tnom) / vtm_kit - gap(tnom) / vtm + exponent * log_ratio) / emission).exp();
    let drain_emission = if given("njd") { value("njd")? } else { emission };
    let drain_exponent = if given("xtid") { value("xtid")? } else { exponent };
    let drain = ((gap(kit_tnom) / vtm_kit - gap(tnom) / vtm + drain_exponent * log_ratio) / drain_emission).exp();
    for (names, factor) in [(["jss", "jsws", "jswgs"], source), (["jsd", "jswd", "jswgd"], drain)] {
        for name in names {
            if given(name) {
                out.push((name.to_string(), value(name)? * factor));
            }
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn moving_tnom_moves_phi_and_vbi_by_the_amounts_of_the_temperature_routine() {
        // NDEP 1.7e17 and NSD 1e20 cm^-3, the kit's, from 30 C
        let (ndep, nsd) = (1.7e17, 1e20);
        let shift = |t: f64| phi(ndep, 0.0, t).unwrap() - phi(ndep, 0.0, 30.0).unwrap();
        assert!((shift(125.0) + 0.07145).abs() < 1e-4, "{}", shift(125.0));
        assert!((shift(-40.0) - 0.04848).abs() < 1e-4, "{}", shift(-40.0));
        let moved = vbi(nsd, ndep, 125.0).unwrap() - vbi(nsd, ndep, 30.0).unwrap();
        assert!((moved + 0.09070).abs() < 1e-4, "{moved}");
    }

    #[test]
    fn the_restored_values_give_back_the_kits_phi_and_vbi() {
        let (ndep, nsd) = (1.7e17, 1e20);
        for t in [-40.0, 25.0, 125.0] {
            let phin = restored_phin(ndep, 0.0186, 30.0, t).unwrap();
            assert!((phi(ndep, phin, t).unwrap() - phi(ndep, 0.0186, 30.0).unwrap()).abs() < 1e-12);
            let restored = restored_nsd(nsd, ndep, 30.0, t).unwrap();
            assert!((vbi(restored, ndep, t).unwrap() - vbi(nsd, ndep, 30.0).unwrap()).abs() < 1e-12);
        }
        // about 14 times the kit's NSD at 125 C and a nineteenth at -40 C
        assert!((restored_nsd(nsd, ndep, 30.0, 125.0).unwrap() / 1.4066e21 - 1.0).abs() < 1e-3);
        assert!((restored_nsd(nsd, ndep, 30.0, -40.0).unwrap() / 5.440e18 - 1.0).abs() < 1e-3);
        assert_eq!(restored_phin(ndep, 0.0, 30.0, 30.0).unwrap(), 0.0);
    }

    #[test]
    fn doping_given_per_cubic_metre_or_not_positive_is_refused() {
        assert!(phi(1.7e23, 0.0, 30.0).is_err());
        assert!(vbi(1e26, 1.7e17, 30.0).is_err());
        assert!(vbi(0.0, 1.7e17, 30.0).is_err());
        assert!(restored_nsd(f64::NAN, 1.7e17, 30.0, 125.0).is_err());
    }
}
