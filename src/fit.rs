use std::cell::{Cell, RefCell};

use anyhow::{Context, Result, bail};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{DMatrix, DVector, Dyn, Owned};
use serde::{Deserialize, Serialize};

use crate::metric;
use crate::ngspice::Session;
use crate::sweep::{self, Curve, Data, Instance, Role};

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FitJob {
    pub flavour: String,
    pub bin: String,
    pub device: String,
    pub card: String,
    pub tnom: f64,
    pub dc: Vec<Param>,
    pub junction: Vec<Param>,
    pub max_evaluations: usize,
    pub floor_amps: f64,
    pub fixed: Vec<String>,
    pub sweep: crate::config::Sweep,
    pub targets: Vec<Data>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FitResult {
    pub flavour: String,
    pub bin: String,
    pub fitted: Vec<(String, f64)>,
    pub sensitivity: Vec<(String, f64)>,
    pub dc_start_pct: f64,
    pub dc_rrms_pct: f64,
    pub dc_evaluations: usize,
    pub cv_start_pct: f64,
    pub cv_rrms_pct: f64,
    pub cv_evaluations: usize,
    pub stop: String,
    pub fixed: Vec<String>,
}

/// Parameters that BSIM4 needs positive move as start * exp(x); the others as start + x * scale.
pub fn is_positive(name: &str) -> bool {
    matches!(name, "u0" | "vsat" | "nfactor" | "rdsw" | "eta0" | "cjs" | "cjsws" | "cjswgs" | "pbs" | "pbsws" | "pbswgs")
}

/// One fitted parameter of a bin. A positive one is fitted as a single factor on the value and
/// its L, W and P terms, which keeps it positive over the whole bin; BSIM4 stops ngspice for good
/// when a trial makes U0 or VSAT negative at some size, so a bound on the value alone is not enough.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Param {
    pub name: String,
    pub terms: Vec<(String, f64)>,
    pub x0: f64,
}

impl Param {
    pub fn from_model(model: &crate::kit::Model, name: &str) -> Result<Param> {
        let value = match (name, model.get(name)) {
            // BSIM4's default for a binning term
            ("wvth0", None) => 0.0,
            _ => model.number(name)?,
        };
        let mut terms = vec![(name.to_string(), value)];
        if is_positive(name) {
            for prefix in ["l", "w", "p"] {
                let binned = format!("{prefix}{name}");
                if model.get(&binned).is_some() {
                    terms.push((binned.clone(), model.number(&binned)?));
                }
            }
        }
        Ok(Param { name: name.to_string(), terms, x0: 0.0 })
    }

    /// The altermod lines from x to `to`. ngspice checks the model after each line, so the terms
    /// go in the order that keeps every intermediate value between the old and the new one:
    /// positive terms first when the factor grows, negative ones first when it shrinks.
    pub fn steps(&self, from: f64, to: f64) -> Vec<(String, f64)> {
        let mut out = self.at(to);
        if is_positive(&self.name) {
            let grows = to > from;
            out.sort_by_key(|(name, _)| {
                let start = self.terms.iter().find(|(n, _)| n == name).map_or(0.0, |t| t.1);
                (start > 0.0) != grows
            });
        }
        out
    }

    /// A factor cannot move a parameter whose value and binning terms are all zero.
    pub fn is_movable(&self) -> bool {
        !is_positive(&self.name) || self.terms.iter().any(|(_, v)| *v != 0.0)
    }

    pub fn at(&self, x: f64) -> Vec<(String, f64)> {
        let start = self.terms[0].1;
        if is_positive(&self.name) {
            self.terms.iter().map(|(n, v)| (n.clone(), v * x.exp())).collect()
        } else {
            vec![(self.name.clone(), start + x * scale(&self.name, start))]
        }
    }
}

/// The step of one unit of x for a parameter that moves additively.
pub fn scale(name: &str, start: f64) -> f64 {
    let floor = match name {
        "vth0" | "voff" | "k2" => 0.1,
        "wvth0" => 5e-8,
        "nfactor" => 0.5,
        "u0" => 0.005,
        "ua" => 1e-10,
        "ub" => 1e-19,
        "uc" => 1e-11,
        "vsat" => 1e4,
        "eta0" => 0.01,
        "rdsw" => 10.0,
        "cjs" => 1e-4,
        "cjsws" | "cjswgs" => 1e-11,
        "pbs" | "pbsws" | "pbswgs" => 0.1,
        _ => 0.0,
    };
    if matches!(name, "vth0" | "voff" | "k2" | "wvth0") { floor } else { start.abs().max(floor) }
}

struct Problem<'a> {
    session: &'a Session,
    models: Vec<String>,
    params: Vec<Param>,
    x: DVector<f64>,
    applied: RefCell<DVector<f64>>,
    evaluate: &'a dyn Fn(&Session) -> Result<Vec<f64>>,
    budget: usize,
    used: Cell<usize>,
    best: RefCell<Option<(f64, DVector<f64>)>>,
    last: RefCell<Option<(DVector<f64>, DVector<f64>)>>,
    seed: RefCell<Option<(DVector<f64>, DMatrix<f64>)>>,
    failure: RefCell<Option<String>>,
}

impl Problem<'_> {
    fn run(&self, x: &DVector<f64>) -> Option<DVector<f64>> {
        // a step this far out is refused without a simulation, so that the trust region shrinks
        if x.iter().any(|v| v.abs() > REACH) {
            let size = self.last.borrow().as_ref().map_or(1, |(_, r)| r.len());
            return Some(DVector::from_element(size, 1e3));
        }
        if self.used.get() >= self.budget {
            return None;
        }
        self.used.set(self.used.get() + 1);
        match self.evaluate_at(x) {
            Ok(e) => {
                let r = DVector::from_vec(e);
                let norm = r.norm();
                let mut best = self.best.borrow_mut();
                if best.as_ref().is_none_or(|(b, _)| norm < *b) {
                    *best = Some((norm, x.clone()));
                }
                Some(r)
            }
            Err(error) => {
                *self.failure.borrow_mut() = Some(format!("{error:#}"));
                None
            }
        }
    }

    fn evaluate_at(&self, x: &DVector<f64>) -> Result<Vec<f64>> {
        self.move_to(x)?;
        (self.evaluate)(self.session)
    }

    fn move_to(&self, x: &DVector<f64>) -> Result<()> {
        let from = self.applied.borrow().clone();
        for (i, param) in self.params.iter().enumerate() {
            if from[i] != x[i] {
                set(self.session, &self.models, &param.steps(from[i], x[i]))?;
            }
        }
        *self.applied.borrow_mut() = x.clone();
        Ok(())
    }
}

pub fn set(session: &Session, models: &[String], values: &[(String, f64)]) -> Result<()> {
    for model in models {
        for (name, value) in values {
            session.command(&format!("altermod {model} {name}={}", crate::expr::number(*value)))?;
        }
    }
    Ok(())
}

impl LeastSquaresProblem<f64, Dyn, Dyn> for Problem<'_> {
    type ResidualStorage = Owned<f64, Dyn>;
    type JacobianStorage = Owned<f64, Dyn, Dyn>;
    type ParameterStorage = Owned<f64, Dyn>;

    fn set_params(&mut self, x: &DVector<f64>) {
        self.x.copy_from(x);
    }

    fn params(&self) -> DVector<f64> {
        self.x.clone()
    }

    fn residuals(&self) -> Option<DVector<f64>> {
        let r = self.run(&self.x)?;
        *self.last.borrow_mut() = Some((self.x.clone(), r.clone()));
        Some(r)
    }

    fn jacobian(&self) -> Option<DMatrix<f64>> {
        let n = self.x.len();
        if let Some((x, jacobian)) = self.seed.borrow_mut().take() {
            if x == self.x {
                return Some(jacobian);
            }
        }
        if self.used.get() + n > self.budget {
            return None;
        }
        let cached = match self.last.borrow().as_ref() {
            Some((x, r)) if *x == self.x => Some(r.clone()),
            _ => None,
        };
        let base = match cached {
            Some(r) => r,
            None => {
                let r = self.run(&self.x)?;
                *self.last.borrow_mut() = Some((self.x.clone(), r.clone()));
                r
            }
        };
        if self.used.get() + n > self.budget {
            return None;
        }
        let step = 1e-3;
        let mut jacobian = DMatrix::zeros(base.len(), n);
        for column in 0..n {
            let mut moved = self.x.clone();
            moved[column] += step;
            let r = self.run(&moved)?;
            jacobian.set_column(column, &((r - &base) / step));
        }
        Some(jacobian)
    }
}

pub const COARSE: [&str; 2] = ["vth0", "u0"];
pub const COARSE_BUDGET: usize = 40;

/// Jacobian column norm, relative to the largest, below which a parameter is not fitted.
pub const SCREEN: f64 = 1e-3;

/// Farthest a fitted parameter may move, in units of x: a factor of e^4 or four scale steps.
pub const REACH: f64 = 4.0;

pub struct Outcome {
    pub start_rrms: f64,
    pub rrms: f64,
    pub evaluations: usize,
    pub stop: String,
    pub dropped: Vec<String>,
    pub xs: Vec<(String, f64)>,
    pub sensitivity: Vec<(String, f64)>,
}

/// Levenberg-Marquardt from `start`, limited to `budget` model evaluations; returns the best point seen.
pub fn minimise(
    session: &Session,
    models: &[String],
    start: &[Param],
    budget: usize,
    evaluate: &dyn Fn(&Session) -> Result<Vec<f64>>,
) -> Result<Outcome> {
    for param in start {
        if !is_positive(&param.name) && scale(&param.name, param.terms[0].1) <= 0.0 {
            bail!("{} has no fitting scale", param.name);
        }
    }
    let build = |params: Vec<Param>, used: usize| Problem {
        session,
        models: models.to_vec(),
        x: DVector::from_iterator(params.len(), params.iter().map(|p| p.x0)),
        applied: RefCell::new(DVector::zeros(params.len())),
        params,
        evaluate,
        budget,
        used: Cell::new(used),
        best: RefCell::new(None),
        last: RefCell::new(None),
        seed: RefCell::new(None),
        failure: RefCell::new(None),
    };
    let problem = build(start.to_vec(), 0);
    let Some(kit_point) = problem.run(&DVector::zeros(start.len())) else {
        bail!("the fit's kit point failed: {}", problem.failure.borrow().clone().unwrap_or_default());
    };
    let count = kit_point.len() as f64;
    let start_rrms = kit_point.norm() / count.sqrt();
    let x0 = problem.x.clone();
    let first = if x0.iter().all(|v| *v == 0.0) {
        kit_point
    } else {
        match problem.run(&x0) {
            Some(r) => r,
            None => bail!("the fit's start point failed: {}", problem.failure.borrow().clone().unwrap_or_default()),
        }
    };

    // SCREENING
    // A parameter with next to no effect on these curves leaves a near-zero Jacobian column, which
    // sends the Gauss-Newton step far out; it stays where it starts.
    *problem.last.borrow_mut() = Some((x0.clone(), first.clone()));
    let Some(jacobian) = problem.jacobian() else {
        bail!("the fit's first Jacobian failed: {}", problem.failure.borrow().clone().unwrap_or_default());
    };
    let norms: Vec<f64> = jacobian.column_iter().map(|c| c.norm()).collect();
    let sensitivity: Vec<(String, f64)> = start.iter().zip(&norms).map(|(p, n)| (p.name.clone(), n / count.sqrt())).collect();
    let largest = norms.iter().cloned().fold(0.0, f64::max);
    let keep: Vec<bool> = norms.iter().map(|n| *n >= SCREEN * largest).collect();
    let mut kept = Vec::new();
    let mut held = Vec::new();
    for (param, &k) in start.iter().zip(&keep) {
        if k { kept.push(param.clone()) } else { held.push(param.clone()) }
    }
    let columns: Vec<usize> = (0..keep.len()).filter(|i| keep[*i]).collect();
    let seed = jacobian.select_columns(columns.iter());
    let used = problem.used.get();
    let applied = problem.applied.borrow().clone();
    let dropped: Vec<String> = held.iter().map(|p| p.name.clone()).collect();
    let problem = build(kept, used);
    let mut moved = DVector::zeros(problem.params.len());
    {
        let mut j = 0;
        for (i, &k) in keep.iter().enumerate() {
            if k {
                moved[j] = applied[i];
                j += 1;
            }
        }
    }
    *problem.applied.borrow_mut() = moved;
    for (i, param) in start.iter().enumerate() {
        if !keep[i] {
            set(session, models, &param.steps(applied[i], param.x0))?;
        }
    }
    *problem.best.borrow_mut() = Some((first.norm(), problem.x.clone()));
    *problem.last.borrow_mut() = Some((problem.x.clone(), first.clone()));
    *problem.seed.borrow_mut() = Some((problem.x.clone(), seed));
    problem.move_to(&problem.x.clone())?;

    let (problem, report) = LevenbergMarquardt::new().with_ftol(1e-6).with_xtol(1e-6).with_patience(1000).minimize(problem);
    let (best_norm, best_x) = problem.best.borrow().clone().unwrap();
    problem.move_to(&best_x)?;
    let mut stop = format!("{:?}", report.termination);
    if let Some(failure) = problem.failure.borrow().as_ref() {
        stop.push_str(&format!("; a trial failed: {failure}"));
    }
    if !dropped.is_empty() {
        stop.push_str(&format!("; no effect, left at the kit's value: {}", dropped.join(" ")));
    }
    // a parameter left out keeps its start value, which the card must carry too
    let mut xs: Vec<(String, f64)> = problem.params.iter().zip(best_x.iter()).map(|(p, x)| (p.name.clone(), *x)).collect();
    xs.extend(held.iter().map(|p| (p.name.clone(), p.x0)));
    Ok(Outcome { start_rrms, rrms: best_norm / count.sqrt(), evaluations: problem.used.get(), stop, dropped, xs, sensitivity })
}

/// Residuals of the DC fit curves against their targets.
pub fn dc_residuals(session: &Session, instances: &[Instance], targets: &[Data], sweep: &crate::config::Sweep, floor_amps: f64) -> Result<Vec<f64>> {
    let mut curves: Vec<Curve> = Vec::new();
    for target in targets.iter().filter(|t| t.curve.is_dc()) {
        if !curves.contains(&target.curve) {
            curves.push(target.curve);
        }
    }
    let swept = sweep::run(session, instances, sweep, &curves, false)?;
    let mut out = Vec::new();
    for target in targets.iter().filter(|t| t.curve.is_dc()) {
        let (_, _, _, y) = swept
            .iter()
            .find(|(id, c, _, _)| *c == target.curve && instances[*id].w == target.w && instances[*id].l == target.l)
            .with_context(|| format!("no simulated curve for {}", target.label()))?;
        out.extend(metric::errors(y, &target.y, metric::floor(floor_amps, target.w, target.l))?);
    }
    Ok(out)
}

pub fn cv_residuals(session: &Session, instances: &[Instance], targets: &[Data], sweep: &crate::config::Sweep) -> Result<Vec<f64>> {
    let swept = sweep::run(session, instances, sweep, &[], true)?;
    let mut out = Vec::new();
    for target in targets.iter().filter(|t| !t.curve.is_dc()) {
        let (_, _, _, y) = swept
            .iter()
            .find(|(id, c, _, _)| *c == target.curve && instances[*id].w == target.w && instances[*id].l == target.l)
            .with_context(|| format!("no simulated curve for {}", target.label()))?;
        let smallest = target.y.iter().cloned().fold(f64::INFINITY, f64::min);
        out.extend(metric::errors(y, &target.y, smallest.max(1e-21))?);
    }
    Ok(out)
}

/// One bin: DC subset on the DC fit curves, then the junction subset on the C-V curves.
pub fn fit_bin(session: &Session, job: &FitJob, folder: &std::path::Path) -> Result<FitResult> {
    if job.targets.iter().any(|t| t.role != Role::Fit) {
        bail!("bin {}: a held-out curve reached the fit", job.bin);
    }
    let mut sizes: Vec<[f64; 2]> = Vec::new();
    for target in &job.targets {
        if !sizes.contains(&[target.w, target.l]) {
            sizes.push([target.w, target.l]);
        }
    }
    let mut instances = Vec::new();
    for size in &sizes {
        instances.push(Instance { flavour: job.flavour.clone(), w: size[0], l: size[1], junction: None });
        for junction in sweep::junctions() {
            instances.push(Instance { flavour: job.flavour.clone(), w: size[0], l: size[1], junction: Some(junction) });
        }
    }
    let card_path = folder.join(format!("{}.spice", job.flavour));
    std::fs::write(&card_path, &job.card)?;
    let deck = sweep::render(
        &format!("fit {} {}", job.flavour, job.bin),
        &format!(".include {}", card_path.display()),
        job.tnom,
        &instances,
        &job.sweep,
    );
    session.load(&deck)?;
    let models: Vec<String> = (1..=instances.len()).map(|k| format!("m.x{k}.{}", job.device)).collect();
    let dc_eval = |s: &Session| dc_residuals(s, &instances, &job.targets, &job.sweep, job.floor_amps);

    // COARSE STAGE
    // Threshold and mobility alone first: from the kit's values the full subset creeps, because the
    // first trust regions are small against errors of 30 to 60 %.
    let coarse: Vec<Param> = job.dc.iter().filter(|p| COARSE.contains(&p.name.as_str())).cloned().collect();
    let first = minimise(session, &models, &coarse, COARSE_BUDGET.min(job.max_evaluations / 2), &dc_eval)?;
    for param in &coarse {
        let x = first.xs.iter().find(|(n, _)| *n == param.name).map_or(0.0, |v| v.1);
        set(session, &models, &param.steps(x, 0.0))?;
    }
    let mut full = job.dc.clone();
    for param in &mut full {
        if let Some((_, x)) = first.xs.iter().find(|(n, _)| *n == param.name) {
            param.x0 = *x;
        }
    }
    let mut dc = minimise(session, &models, &full, job.max_evaluations - first.evaluations, &dc_eval)?;
    dc.evaluations += first.evaluations;
    dc.start_rrms = first.start_rrms;
    let cv = minimise(session, &models, &job.junction, job.max_evaluations, &|s: &Session| {
        cv_residuals(s, &instances, &job.targets, &job.sweep)
    })?;
    let mut fitted = dc.xs.clone();
    fitted.extend(cv.xs.clone());
    Ok(FitResult {
        flavour: job.flavour.clone(),
        bin: job.bin.clone(),
        fitted,
        sensitivity: dc.sensitivity.clone(),
        dc_start_pct: 100.0 * dc.start_rrms,
        dc_rrms_pct: 100.0 * dc.rrms,
        dc_evaluations: dc.evaluations,
        cv_start_pct: 100.0 * cv.start_rrms,
        cv_rrms_pct: 100.0 * cv.rrms,
        cv_evaluations: cv.evaluations,
        stop: format!("dc {}; junction {}", dc.stop, cv.stop),
        fixed: job.fixed.iter().chain(&dc.dropped).chain(&cv.dropped).cloned().collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vsat() -> Param {
        Param { name: "vsat".into(), terms: vec![("vsat".into(), -1.2e6), ("lvsat".into(), 0.25), ("wvsat".into(), -0.6)], x0: 0.0 }
    }

    #[test]
    fn a_factor_moves_every_term_and_keeps_the_sign() {
        let moved = vsat().at(0.5f64.ln());
        assert_eq!(moved, vec![("vsat".into(), -0.6e6), ("lvsat".into(), 0.125), ("wvsat".into(), -0.3)]);
        let shift = Param { name: "vth0".into(), terms: vec![("vth0".into(), 0.5)], x0: 0.0 };
        assert_eq!(shift.at(2.0), vec![("vth0".to_string(), 0.5 + 2.0 * 0.1)]);
    }

    #[test]
    fn steps_keep_every_intermediate_value_between_old_and_new() {
        // growing: positive terms first; shrinking: negative terms first
        let grow: Vec<String> = vsat().steps(0.0, 1.0).into_iter().map(|(n, _)| n).collect();
        assert_eq!(grow, ["lvsat", "vsat", "wvsat"]);
        let shrink: Vec<String> = vsat().steps(1.0, 0.0).into_iter().map(|(n, _)| n).collect();
        assert_eq!(shrink, ["vsat", "wvsat", "lvsat"]);
    }

    #[test]
    fn a_zero_factor_parameter_cannot_move() {
        let zero = Param { name: "eta0".into(), terms: vec![("eta0".into(), 0.0)], x0: 0.0 };
        assert!(!zero.is_movable());
        let additive = Param { name: "vth0".into(), terms: vec![("vth0".into(), 0.0)], x0: 0.0 };
        assert!(additive.is_movable());
    }
}
