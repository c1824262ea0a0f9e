use anyhow::{Result, bail};

/// e = (I_card - I_kit) / max(|I_kit|, floor), point by point.
pub fn errors(card: &[f64], kit: &[f64], floor: f64) -> Result<Vec<f64>> {
    if card.is_empty() || kit.is_empty() {
        bail!("an empty curve has no error");
    }
    if card.len() != kit.len() {
        bail!("curves of {} and {} points cannot be compared", card.len(), kit.len());
    }
    if !(floor > 0.0) || !floor.is_finite() {
        bail!("current floor {floor} must be positive");
    }
    card.iter()
        .zip(kit)
        .map(|(c, k)| {
            if !c.is_finite() || !k.is_finite() {
                bail!("a curve holds a value that is not a number");
            }
            Ok((c - k) / k.abs().max(floor))
        })
        .collect()
}

pub fn rrms(errors: &[f64]) -> Result<f64> {
    if errors.is_empty() {
        bail!("no points for a relative RMS error");
    }
    Ok((errors.iter().map(|e| e * e).sum::<f64>() / errors.len() as f64).sqrt())
}

/// Least-squares slope of e against x.
pub fn slope(x: &[f64], e: &[f64]) -> Result<f64> {
    if x.len() != e.len() || x.len() < 2 {
        bail!("a slope needs two or more points of equal count, got {} and {}", x.len(), e.len());
    }
    let n = x.len() as f64;
    let mean_x = x.iter().sum::<f64>() / n;
    let mean_e = e.iter().sum::<f64>() / n;
    let sxx: f64 = x.iter().map(|v| (v - mean_x).powi(2)).sum();
    if sxx == 0.0 {
        bail!("a slope needs two distinct abscissae");
    }
    let sxe: f64 = x.iter().zip(e).map(|(a, b)| (a - mean_x) * (b - mean_e)).sum();
    Ok(sxe / sxx)
}

/// The item with the largest value; ties keep the first.
pub fn worst<'a, T>(items: &'a [(T, f64)]) -> Result<&'a (T, f64)> {
    let mut best: Option<&(T, f64)> = None;
    for item in items {
        if !item.1.is_finite() {
            bail!("a figure that is not a number cannot be ranked");
        }
        if best.is_none_or(|b| item.1 > b.1) {
            best = Some(item);
        }
    }
    match best {
        Some(item) => Ok(item),
        None => bail!("nothing to rank"),
    }
}

pub fn floor(floor_amps: f64, w: f64, l: f64) -> f64 {
    floor_amps * w / l
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_and_rrms_by_hand() {
        // W/L = 2, so the floor is 2 nA; the last point sits below it and is divided by the floor
        let kit = [1e-6, -2e-6, 4e-6, 1e-9];
        let card = [1.1e-6, -1.9e-6, 4e-6, 2e-9];
        let e = errors(&card, &kit, floor(1e-9, 0.3, 0.15)).unwrap();
        let hand = [0.1, 0.05, 0.0, 0.5];
        for (a, b) in e.iter().zip(hand) {
            assert!((a - b).abs() < 1e-12, "{a} against {b}");
        }
        let by_hand = ((0.01 + 0.0025 + 0.0 + 0.25) / 4.0f64).sqrt();
        assert!((rrms(&e).unwrap() - by_hand).abs() < 1e-12);
    }

    #[test]
    fn floor_edges() {
        let floor = 2e-9;
        // just above the floor the kit current divides
        let e = errors(&[2.02e-9 * 1.1], &[2.02e-9], floor).unwrap();
        assert!((e[0] - 0.1).abs() < 1e-9);
        // just below it the floor divides
        let e = errors(&[1.98e-9 + 0.2e-9], &[1.98e-9], floor).unwrap();
        assert!((e[0] - 0.1).abs() < 1e-9);
    }

    #[test]
    fn slope_by_hand() {
        // e = 0.01 + 0.02 x gives 2 %/V once scaled
        let x = [0.0, 0.5, 1.0, 1.8];
        let e: Vec<f64> = x.iter().map(|v| 0.01 + 0.02 * v).collect();
        assert!((slope(&x, &e).unwrap() - 0.02).abs() < 1e-12);
        let e = [0.0, 0.01, -0.01, 0.03];
        let hand = {
            let mx = 3.3 / 4.0;
            let me = 0.03 / 4.0;
            let sxx: f64 = x.iter().map(|v| (v - mx) * (v - mx)).sum();
            let sxe: f64 = x.iter().zip(e).map(|(a, b)| (a - mx) * (b - me)).sum();
            sxe / sxx
        };
        assert!((slope(&x, &e).unwrap() - hand).abs() < 1e-12);
    }

    #[test]
    fn garbled_or_empty_fails() {
        assert!(errors(&[], &[], 1e-9).is_err());
        assert!(errors(&[1.0, 2.0], &[1.0], 1e-9).is_err());
        assert!(errors(&[f64::NAN], &[1.0], 1e-9).is_err());
        assert!(errors(&[1.0], &[1.0], 0.0).is_err());
        assert!(rrms(&[]).is_err());
        assert!(slope(&[1.0], &[0.1]).is_err());
        assert!(slope(&[1.0, 1.0], &[0.1, 0.2]).is_err());
        assert!(worst::<&str>(&[]).is_err());
        assert!(worst(&[("a", f64::NAN)]).is_err());
    }

    #[test]
    fn worst_in_both_orders() {
        let up = [("a", 0.01), ("b", 0.04)];
        let down = [("b", 0.04), ("a", 0.01)];
        assert_eq!(worst(&up).unwrap().0, "b");
        assert_eq!(worst(&down).unwrap().0, "b");
    }
}
