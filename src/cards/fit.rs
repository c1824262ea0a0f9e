use std::cell::{Cell, RefCell};
use std::collections::HashMap;

use anyhow::{Context, Result, bail};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{DMatrix, DVector, Dyn, Owned};
use serde::{Deserialize, Serialize};

use crate::bsim4::{NSD_CEILING, PB_FLOOR, is_positive};
use crate::cards::metric;
use crate::cards::plan::{Reported, Span};
use crate::cards::sweep::{self, Curve, Data, Instance, Role};
use crate::spice::ngspice::Session;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FitJob {
    pub flavour: String,
    pub bin: String,
    pub device: String,
    pub card: String,
    pub tnom: f64,
    pub dc: Vec<Param>,
    pub junction: Vec<Param>,
    pub evaluations_per_unknown: usize,
    pub floor_amps: f64,
    pub fixed: Vec<String>,
    pub sweep: crate::config::Sweep,
    pub sizes: Vec<[f64; 2]>,
    pub span: Span,
    pub corners: Vec<[f64; 3]>,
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
    pub dc_cap: usize,
    pub cv_start_pct: f64,
    pub cv_rrms_pct: f64,
    pub cv_evaluations: usize,
    pub cv_cap: usize,
    pub capped: bool,
    pub stop: String,
    pub fixed: Vec<String>,
}

/// The evaluation cap of a fit of `unknowns` parameters: a finite-difference Jacobian costs one
/// evaluation an unknown, so the cap grows with them.
pub fn cap(per_unknown: usize, unknowns: usize) -> usize {
    per_unknown * (unknowns + 1)
}

/// One fitted parameter of a bin. A positive one is fitted as a single factor on the value and
/// those of its L, W and P terms that are not fitted on their own, which keeps it positive over the
/// whole bin; BSIM4 stops ngspice for good when a trial makes U0 or VSAT negative at some size, so a
/// bound on the value alone is not enough. A binning term fitted on its own moves by steps of a
/// scale that shifts the parameter by one step of its own scale at the middle of the bin.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Param {
    pub name: String,
    pub terms: Vec<(String, f64)>,
    pub x0: f64,
    pub factor: bool,
    pub step: f64,
}

/// Drawn range of a bin and its length and width offsets, all in m, for the binning formula.
#[derive(Clone, Copy, Debug, Serialize, Deserialize)]
pub struct Geometry {
    pub w: [f64; 2],
    pub l: [f64; 2],
    pub lint: f64,
    pub wint: f64,
    pub unit: f64,
}

impl Geometry {
    pub fn of(model: &crate::cards::kit::Model, span: &crate::cards::plan::Span) -> Result<Geometry> {
        let number = |name: &str| model.get(name).map_or(Ok(0.0), |_| model.number(name));
        // binunit = 1 takes sizes in um, any other value in m
        let unit = if number("binunit")? == 1.0 { 1e6 } else { 1.0 };
        Ok(Geometry { w: [span.w[0] * 1e-6, span.w[1] * 1e-6], l: [span.l[0] * 1e-6, span.l[1] * 1e-6], lint: number("lint")?, wint: number("wint")?, unit })
    }

    /// 1/Leff, 1/Weff and their product at a drawn size, in the bin's units.
    pub fn inverse(&self, w: f64, l: f64) -> [f64; 3] {
        let leff = (l - 2.0 * self.lint) * self.unit;
        let weff = (w - 2.0 * self.wint) * self.unit;
        [1.0 / leff, 1.0 / weff, 1.0 / (leff * weff)]
    }

    pub fn middle(&self) -> [f64; 3] {
        self.inverse(0.5 * (self.w[0] + self.w[1]), 0.5 * (self.l[0] + self.l[1]))
    }

    pub fn corners(&self) -> Vec<[f64; 3]> {
        let mut out = Vec::new();
        for w in self.w {
            for l in self.l {
                out.push(self.inverse(w, l));
            }
        }
        out
    }
}

/// The value of a binned parameter where the binning factors are `inverse`.
pub fn binned_value(values: &dyn Fn(&str) -> f64, name: &str, inverse: [f64; 3]) -> f64 {
    values(name) + values(&format!("l{name}")) * inverse[0] + values(&format!("w{name}")) * inverse[1] + values(&format!("p{name}")) * inverse[2]
}

impl Param {
    /// `alone` lists the binning terms that are fitted as parameters of their own.
    pub fn from_model(model: &crate::cards::kit::Model, name: &str, alone: &[String], geometry: &Geometry) -> Result<Param> {
        let number = |term: &str| -> Result<f64> {
            match model.get(term) {
                Some(_) => model.number(term),
                // BSIM4's default for a binning term
                None if binned_term(term).is_some() => Ok(0.0),
                None => bail!("model {} has no {term}", model.name),
            }
        };
        if let Some(base) = binned_term(name) {
            let values = |term: &str| number(term).unwrap_or(0.0);
            let middle = geometry.middle();
            let at_middle = binned_value(&values, base, middle);
            let base_step = if is_positive(base) { at_middle.abs().max(floor(base)) } else { scale(base, at_middle) };
            let factor = match name.as_bytes()[0] {
                b'l' => middle[0],
                b'w' => middle[1],
                _ => middle[2],
            };
            if !(base_step > 0.0) {
                bail!("{name} has no fitting scale");
            }
            return Ok(Param { name: name.to_string(), terms: vec![(name.to_string(), number(name)?)], x0: 0.0, factor: false, step: base_step / factor });
        }
        let value = number(name)?;
        let mut terms = vec![(name.to_string(), value)];
        if is_positive(name) {
            for prefix in ["l", "w", "p"] {
                let binned = format!("{prefix}{name}");
                if model.get(&binned).is_some() && !alone.contains(&binned) {
                    terms.push((binned.clone(), model.number(&binned)?));
                }
            }
        }
        let factor = is_positive(name);
        let step = if factor { 0.0 } else { scale(name, value) };
        if !factor && !(step > 0.0) {
            bail!("{name} has no fitting scale");
        }
        Ok(Param { name: name.to_string(), terms, x0: 0.0, factor, step })
    }

    pub fn is_factor(&self) -> bool {
        self.factor
    }

    /// The altermod lines from x to `to`. ngspice checks the model after each line, so the terms
    /// go in the order that keeps every intermediate value between the old and the new one:
    /// positive terms first when the factor grows, negative ones first when it shrinks.
    pub fn steps(&self, from: f64, to: f64) -> Vec<(String, f64)> {
        let mut out = self.at(to);
        if self.is_factor() {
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
        !self.is_factor() || self.terms.iter().any(|(_, v)| *v != 0.0)
    }

    pub fn at(&self, x: f64) -> Vec<(String, f64)> {
        let start = self.terms[0].1;
        if self.is_factor() {
            self.terms.iter().map(|(n, v)| (n.clone(), v * x.exp())).collect()
        } else {
            vec![(self.name.clone(), start + x * self.step)]
        }
    }
}

/// The parameter whose L, W or P term `name` is, where that parameter is one the fit can move;
/// PBS is a parameter of its own, not the P term of BS.
pub fn binned_term(name: &str) -> Option<&str> {
    crate::bsim4::binned_base(name).filter(|base| floor(base) > 0.0)
}

/// Every binning term of `fit.binned` must belong to a parameter that the fit can move. The
/// configuration holds each one to a parameter of `fit.dc`; which parameters can move is the fit's.
pub fn check_binned(fit: &crate::config::Fit) -> Result<()> {
    for name in &fit.binned {
        if binned_term(name).is_none() {
            bail!("fit.binned: {name} is not an L, W or P term of a parameter that the fit moves");
        }
    }
    Ok(())
}

fn floor(name: &str) -> f64 {
    match name {
        "vth0" | "voff" | "k2" | "phin" => 0.1,
        "nfactor" => 0.5,
        "u0" => 0.005,
        "ua" => 1e-10,
        "ub" => 1e-19,
        "uc" => 1e-11,
        "vsat" => 1e4,
        "eta0" => 0.01,
        "rdsw" => 10.0,
        "nsd" => 1e18,
        "cjs" => 1e-4,
        "cjsws" | "cjswgs" => 1e-11,
        "pbs" | "pbsws" | "pbswgs" => 0.1,
        _ => 0.0,
    }
}

/// The step of one unit of x for a parameter that moves additively.
pub fn scale(name: &str, start: f64) -> f64 {
    if matches!(name, "vth0" | "voff" | "k2" | "phin") { floor(name) } else { start.abs().max(floor(name)) }
}

struct Problem<'a> {
    session: &'a Session,
    models: Vec<String>,
    params: Vec<Param>,
    x: DVector<f64>,
    applied: RefCell<DVector<f64>>,
    evaluate: &'a dyn Fn(&Session) -> Result<Vec<f64>>,
    guard: &'a Guard<'a>,
    held: Vec<(String, f64)>,
    budget: usize,
    used: Cell<usize>,
    capped: Cell<bool>,
    best: RefCell<Option<(f64, DVector<f64>)>>,
    last: RefCell<Option<(DVector<f64>, DVector<f64>)>>,
    seed: RefCell<Option<(DVector<f64>, DMatrix<f64>)>>,
    failure: RefCell<Option<String>>,
}

impl Problem<'_> {
    fn run(&self, x: &DVector<f64>) -> Option<DVector<f64>> {
        // a step this far out is refused without a simulation, so that the trust region shrinks
        let lines = if x.iter().any(|v| v.abs() > REACH) { None } else { self.allowed(x) };
        let Some(lines) = lines else {
            let size = self.last.borrow().as_ref().map_or(1, |(_, r)| r.len());
            return Some(DVector::from_element(size, 1e3));
        };
        if self.used.get() >= self.budget {
            self.capped.set(true);
            return None;
        }
        self.used.set(self.used.get() + 1);
        match self.evaluate_at(x, &lines) {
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

    fn values_at(&self, x: &DVector<f64>) -> HashMap<String, f64> {
        let mut values: HashMap<String, f64> = self.held.iter().cloned().collect();
        for (param, value) in self.params.iter().zip(x.iter()) {
            values.extend(param.at(*value));
        }
        values
    }

    /// The altermod lines to x, or none where the guard refuses x itself or every order to it.
    fn allowed(&self, x: &DVector<f64>) -> Option<Vec<(String, f64)>> {
        if !(self.guard)(&self.values_at(x)) {
            return None;
        }
        self.order(x)
    }

    /// The altermod lines from the applied point to x, in an order whose every intermediate
    /// state the guard accepts, because ngspice checks the model after each line and stops for
    /// good on a negative U0 or VSAT. Each parameter proposes its own order first.
    fn order(&self, x: &DVector<f64>) -> Option<Vec<(String, f64)>> {
        let from = self.applied.borrow().clone();
        let mut current = self.values_at(&from);
        let mut pending = Vec::new();
        for (i, param) in self.params.iter().enumerate() {
            if from[i] != x[i] {
                pending.extend(param.steps(from[i], x[i]));
            }
        }
        let mut out = Vec::new();
        while !pending.is_empty() {
            let pick = pending.iter().position(|(name, value)| {
                let mut trial = current.clone();
                trial.insert(name.clone(), *value);
                (self.guard)(&trial)
            })?;
            let (name, value) = pending.remove(pick);
            current.insert(name.clone(), value);
            out.push((name, value));
        }
        Some(out)
    }

    fn evaluate_at(&self, x: &DVector<f64>, lines: &[(String, f64)]) -> Result<Vec<f64>> {
        self.apply(x, lines)?;
        (self.evaluate)(self.session)
    }

    fn apply(&self, x: &DVector<f64>, lines: &[(String, f64)]) -> Result<()> {
        set(self.session, &self.models, lines)?;
        *self.applied.borrow_mut() = x.clone();
        Ok(())
    }

    /// Why a run or a Jacobian gave nothing: the trial's own failure, or the cap.
    fn cause(&self, unknowns: usize) -> String {
        if let Some(failure) = self.failure.borrow().as_ref() {
            return failure.clone();
        }
        if self.capped.get() {
            return format!("its cap of {} evaluations does not cover the start point and one Jacobian ({} evaluations)", self.budget, unknowns + 1);
        }
        "no trial failed and the cap was not reached".to_string()
    }

    fn move_to(&self, x: &DVector<f64>) -> Result<()> {
        let lines = self.order(x).ok_or_else(|| anyhow::anyhow!("no order of altermod lines keeps U0 and VSAT positive"))?;
        self.apply(x, &lines)
    }
}

pub fn set(session: &Session, models: &[String], values: &[(String, f64)]) -> Result<()> {
    for model in models {
        for (name, value) in values {
            session.command(&format!("altermod {model} {name}={}", crate::cards::expr::number(*value)))?;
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
            self.capped.set(true);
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
            self.capped.set(true);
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

/// Whether a trial's parameter values may be simulated at all.
pub type Guard<'a> = dyn Fn(&HashMap<String, f64>) -> bool + 'a;

pub struct Outcome {
    pub start_rrms: f64,
    pub rrms: f64,
    pub evaluations: usize,
    pub capped: bool,
    pub stop: String,
    pub dropped: Vec<String>,
    pub xs: Vec<(String, f64)>,
    pub sensitivity: Vec<(String, f64)>,
}

/// Levenberg-Marquardt from `start`, where the session must already stand, limited to `budget` model
/// evaluations; returns the best point seen.
pub fn minimise(
    session: &Session,
    models: &[String],
    start: &[Param],
    budget: usize,
    evaluate: &dyn Fn(&Session) -> Result<Vec<f64>>,
    guard: &Guard<'_>,
) -> Result<Outcome> {
    for param in start {
        if !param.is_factor() && !(param.step > 0.0) {
            bail!("{} has no fitting scale", param.name);
        }
    }
    let build = |params: Vec<Param>, held: Vec<(String, f64)>, used: usize| Problem {
        session,
        models: models.to_vec(),
        x: DVector::from_iterator(params.len(), params.iter().map(|p| p.x0)),
        applied: RefCell::new(DVector::zeros(params.len())),
        params,
        evaluate,
        guard,
        held,
        budget,
        used: Cell::new(used),
        capped: Cell::new(false),
        best: RefCell::new(None),
        last: RefCell::new(None),
        seed: RefCell::new(None),
        failure: RefCell::new(None),
    };
    // the session already stands at the start values
    let problem = build(start.to_vec(), Vec::new(), 0);
    let x0 = problem.x.clone();
    *problem.applied.borrow_mut() = x0.clone();
    let Some(first) = problem.run(&x0) else {
        bail!("the fit's start point failed: {}", problem.cause(start.len()));
    };
    let count = first.len() as f64;
    let start_rrms = first.norm() / count.sqrt();

    // SCREENING
    // A parameter with next to no effect on these curves leaves a near-zero Jacobian column, which
    // sends the Gauss-Newton step far out; it stays where it starts.
    *problem.last.borrow_mut() = Some((x0.clone(), first.clone()));
    let Some(jacobian) = problem.jacobian() else {
        bail!("the fit's first Jacobian failed: {}", problem.cause(start.len()));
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
    let held_values: Vec<(String, f64)> = held.iter().flat_map(|p| p.at(p.x0)).collect();
    let problem = build(kept, held_values, used);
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
    let capped = problem.capped.get();
    if capped {
        stop.push_str(&format!("; stopped by its cap of {budget} evaluations"));
    }
    Ok(Outcome { start_rrms, rrms: best_norm / count.sqrt(), evaluations: problem.used.get(), capped, stop, dropped, xs, sensitivity })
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

/// Refuses a trial that puts a junction potential under ngspice's floor, or that makes U0 or VSAT
/// zero or negative at a corner of the bin where the kit's value is positive. BSIM4's binning is
/// bilinear in 1/Leff and 1/Weff, so a value positive at the four corners is positive inside.
pub fn guard(params: &[Param], corners: &[[f64; 3]]) -> impl Fn(&HashMap<String, f64>) -> bool + use<> {
    let starts: HashMap<String, f64> = params.iter().flat_map(|p| p.terms.clone()).collect();
    let lookup_start = |term: &str| starts.get(term).copied().unwrap_or(0.0);
    let mut checked: Vec<(String, Vec<[f64; 3]>)> = Vec::new();
    for name in ["u0", "vsat"] {
        let family = params.iter().any(|p| p.name == name || binned_term(&p.name) == Some(name));
        if family {
            let positive: Vec<[f64; 3]> = corners.iter().filter(|c| binned_value(&lookup_start, name, **c) > 0.0).copied().collect();
            checked.push((name.to_string(), positive));
        }
    }
    move |values: &HashMap<String, f64>| {
        for name in ["pbs", "pbsws", "pbswgs"] {
            if let (Some(value), Some(start)) = (values.get(name), starts.get(name)) {
                if *value < PB_FLOOR && value < start {
                    return false;
                }
            }
        }
        if values.get("nsd").is_some_and(|v| *v > NSD_CEILING) {
            return false;
        }
        let lookup = |term: &str| values.get(term).or_else(|| starts.get(term)).copied().unwrap_or(0.0);
        checked.iter().all(|(name, corners)| corners.iter().all(|inverse| binned_value(&lookup, name, *inverse) > 0.0))
    }
}

/// The bin of every DC instance, as ngspice reports it.
pub fn bins_in_session(session: &Session, instances: &[Instance]) -> Result<Vec<Option<Reported>>> {
    let mut out = Vec::new();
    for (index, instance) in instances.iter().enumerate() {
        if instance.junction.is_some() {
            out.push(None);
            continue;
        }
        let (name, range) = session.model_of(&format!("m.x{}.msky130_fd_pr__{}", index + 1, instance.flavour))?;
        out.push(Some(Reported::from_range(name, range)));
    }
    Ok(out)
}

/// One bin: DC subset on the DC fit curves of one deck, then the junction subset on the C-V curves of another.
pub fn fit_bin(session: &Session, job: &FitJob, folder: &std::path::Path) -> Result<FitResult> {
    if job.targets.iter().any(|t| t.role != Role::Fit) {
        bail!("bin {}: a held-out curve reached the fit", job.bin);
    }
    let card_path = folder.join(format!("{}.spice", job.flavour));
    std::fs::write(&card_path, &job.card)?;
    let include = format!(".include {}", card_path.display());
    let dc_instances: Vec<Instance> =
        job.sizes.iter().map(|s| Instance { flavour: job.flavour.clone(), w: s[0], l: s[1], junction: None }).collect();
    let mut cv_instances = Vec::new();
    for size in &job.sizes {
        for junction in sweep::junctions() {
            cv_instances.push(Instance { flavour: job.flavour.clone(), w: size[0], l: size[1], junction: Some(junction) });
        }
    }
    let models = |count: usize| -> Vec<String> { (1..=count).map(|k| format!("m.x{k}.{}", job.device)).collect() };

    // DC FIT
    let deck = sweep::render(&format!("fit {} {}", job.flavour, job.bin), &include, job.tnom, &dc_instances, &job.sweep);
    session.load(&deck)?;
    let dc_models = models(dc_instances.len());
    let dc_eval = |s: &Session| dc_residuals(s, &dc_instances, &job.targets, &job.sweep, job.floor_amps);
    let dc_guard = guard(&job.dc, &job.corners);
    let dc_cap = cap(job.evaluations_per_unknown, job.dc.len());

    // Threshold and mobility alone first: from a start tens of percent off, the full subset creeps,
    // because its first trust regions are small against such errors. From a restated card, which
    // starts within 1 %, this stage ends after a few evaluations.
    let coarse: Vec<Param> = job.dc.iter().filter(|p| COARSE.contains(&p.name.as_str())).cloned().collect();
    let first = minimise(session, &dc_models, &coarse, COARSE_BUDGET.min(dc_cap / 2), &dc_eval, &dc_guard)?;
    let mut full = job.dc.clone();
    for param in &mut full {
        if let Some((_, x)) = first.xs.iter().find(|(n, _)| *n == param.name) {
            param.x0 = *x;
        }
    }
    let mut dc = minimise(session, &dc_models, &full, dc_cap - first.evaluations, &dc_eval, &dc_guard)?;
    dc.evaluations += first.evaluations;
    let bins = bins_in_session(session, &dc_instances)?;
    for (instance, bin) in dc_instances.iter().zip(&bins) {
        if !bin.as_ref().is_some_and(|b| b.is(&job.bin, &job.span)) {
            bail!("{} {}/{} um runs in card bin {bin:?}, not in {} ({})", job.flavour, instance.w, instance.l, job.bin, job.span);
        }
    }

    // JUNCTION FIT
    let deck = sweep::render(&format!("junction fit {} {}", job.flavour, job.bin), &include, job.tnom, &cv_instances, &job.sweep);
    session.load(&deck)?;
    let cv_models = models(cv_instances.len());
    let cv_guard = guard(&job.junction, &job.corners);
    let cv_cap = cap(job.evaluations_per_unknown, job.junction.len());
    let cv = minimise(session, &cv_models, &job.junction, cv_cap, &|s: &Session| cv_residuals(s, &cv_instances, &job.targets, &job.sweep), &cv_guard)?;

    let mut fitted = dc.xs.clone();
    fitted.extend(cv.xs.clone());
    Ok(FitResult {
        flavour: job.flavour.clone(),
        bin: job.bin.clone(),
        fitted,
        sensitivity: dc.sensitivity.clone(),
        dc_start_pct: 100.0 * first.start_rrms,
        dc_rrms_pct: 100.0 * dc.rrms,
        dc_evaluations: dc.evaluations,
        dc_cap,
        cv_start_pct: 100.0 * cv.start_rrms,
        cv_rrms_pct: 100.0 * cv.rrms,
        cv_evaluations: cv.evaluations,
        cv_cap,
        capped: dc.capped || cv.capped,
        stop: format!("dc {}; junction {}", dc.stop, cv.stop),
        fixed: job.fixed.iter().chain(&dc.dropped).chain(&cv.dropped).cloned().collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vsat() -> Param {
        Param {
            name: "vsat".into(),
            terms: vec![("vsat".into(), -1.2e6), ("lvsat".into(), 0.25), ("wvsat".into(), -0.6)],
            x0: 0.0,
            factor: true,
            step: 0.0,
        }
    }

    fn shift(name: &str, start: f64, step: f64) -> Param {
        Param { name: name.into(), terms: vec![(name.into(), start)], x0: 0.0, factor: false, step }
    }

    #[test]
    fn a_factor_moves_every_term_and_keeps_the_sign() {
        let moved = vsat().at(0.5f64.ln());
        assert_eq!(moved, vec![("vsat".into(), -0.6e6), ("lvsat".into(), 0.125), ("wvsat".into(), -0.3)]);
        assert_eq!(shift("vth0", 0.5, 0.1).at(2.0), vec![("vth0".to_string(), 0.5 + 2.0 * 0.1)]);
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
        let zero = Param { name: "eta0".into(), terms: vec![("eta0".into(), 0.0)], x0: 0.0, factor: true, step: 0.0 };
        assert!(!zero.is_movable());
        assert!(shift("vth0", 0.0, 0.1).is_movable());
    }

    #[test]
    fn the_cap_grows_with_the_unknowns() {
        assert_eq!(cap(25, 10), 275);
        assert_eq!(cap(25, 19), 500);
        assert_eq!(cap(25, 0), 25);
    }

    fn geometry() -> Geometry {
        Geometry { w: [0.55e-6, 1.0e-6], l: [0.15e-6, 0.18e-6], lint: 1.2e-8, wint: 2.2e-8, unit: 1.0 }
    }

    #[test]
    fn a_binned_term_moves_its_parameter_by_one_scale_step_at_the_middle_of_the_bin() {
        let mut model = crate::cards::kit::Model { name: "bin".into(), kind: "nmos".into(), params: Vec::new() };
        model.set("vth0", crate::cards::expr::Expr::Number(0.56));
        model.set("lvth0", crate::cards::expr::Expr::Number(-6.8e-9));
        let geometry = geometry();
        let term = Param::from_model(&model, "lvth0", &[], &geometry).unwrap();
        assert!(!term.is_factor());
        let moved = term.at(1.0)[0].1 - term.at(0.0)[0].1;
        assert!((moved * geometry.middle()[0] - 0.1).abs() < 1e-12, "{moved}");
        // a term the kit leaves out starts at BSIM4's default of zero
        let absent = Param::from_model(&model, "pvth0", &[], &geometry).unwrap();
        assert_eq!(absent.terms[0].1, 0.0);
        assert!(Param::from_model(&model, "lfoo", &[], &geometry).is_err());
    }

    #[test]
    fn junction_potentials_are_factors_and_not_binning_terms() {
        let mut model = crate::cards::kit::Model { name: "bin".into(), kind: "nmos".into(), params: Vec::new() };
        model.set("pbs", crate::cards::expr::Expr::Number(0.729));
        model.set("pbswgs", crate::cards::expr::Expr::Number(0.956));
        for name in ["pbs", "pbswgs"] {
            let param = Param::from_model(&model, name, &[], &geometry()).unwrap();
            assert!(param.is_factor(), "{name}");
        }
        assert_eq!(binned_term("pbs"), None);
        // a binning term of a parameter that the fit cannot move is refused, one it moves is not
        let mut fit = crate::config::Config::default_run().unwrap().fit;
        check_binned(&fit).unwrap();
        fit.dc.push("ute".into());
        fit.binned.push("lute".into());
        assert!(format!("{:#}", check_binned(&fit).unwrap_err()).contains("lute"));
        assert_eq!(binned_term("pvth0"), Some("vth0"));
        assert_eq!(binned_term("lu0"), Some("u0"));
    }

    #[test]
    fn a_factor_leaves_out_the_terms_fitted_alone() {
        let mut model = crate::cards::kit::Model { name: "bin".into(), kind: "nmos".into(), params: Vec::new() };
        for (name, value) in [("vsat", 1.65e5), ("lvsat", 1.5e-3), ("wvsat", 1.0e-3)] {
            model.set(name, crate::cards::expr::Expr::Number(value));
        }
        let whole = Param::from_model(&model, "vsat", &[], &geometry()).unwrap();
        assert_eq!(whole.terms.len(), 3);
        let split = Param::from_model(&model, "vsat", &["lvsat".to_string()], &geometry()).unwrap();
        let names: Vec<&str> = split.terms.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["vsat", "wvsat"]);
    }

    #[test]
    fn the_guard_keeps_junction_potentials_at_the_floor_and_split_parameters_positive() {
        let pbsws = Param { name: "pbsws".into(), terms: vec![("pbsws".into(), 0.2)], x0: 0.0, factor: true, step: 0.0 };
        let check = guard(std::slice::from_ref(&pbsws), &[]);
        let at = |x: f64| pbsws.at(x).into_iter().collect::<HashMap<_, _>>();
        assert!(check(&at((0.1001f64 / 0.2).ln())));
        assert!(!check(&at((0.0999f64 / 0.2).ln())));
        // a kit value already on the floor may rise but not fall
        let floor = Param { name: "pbsws".into(), terms: vec![("pbsws".into(), 0.1)], x0: 0.0, factor: true, step: 0.0 };
        let check = guard(std::slice::from_ref(&floor), &[]);
        assert!(check(&floor.at(0.0).into_iter().collect()));
        assert!(check(&floor.at(0.01).into_iter().collect()));
        assert!(!check(&floor.at(-0.01).into_iter().collect()));

        // vsat = 1e5 + lvsat / Leff, at 1/Leff of 5e6 and 8e6 per m
        let vsat = Param { name: "vsat".into(), terms: vec![("vsat".into(), 1e5)], x0: 0.0, factor: true, step: 0.0 };
        let lvsat = shift("lvsat", 0.0, 1e-3);
        let corners = [[5e6, 0.0, 0.0], [8e6, 0.0, 0.0]];
        let check = guard(&[vsat.clone(), lvsat.clone()], &corners);
        let values = |l: f64| -> HashMap<String, f64> { vsat.at(0.0).into_iter().chain([("lvsat".to_string(), l)]).collect() };
        assert!(check(&values(-0.0124)));
        assert!(!check(&values(-0.0126)));
        // NSD stays where ngspice reads it in cm^-3
        let nsd = Param { name: "nsd".into(), terms: vec![("nsd".into(), 1e21)], x0: 0.0, factor: true, step: 0.0 };
        let check_nsd = guard(std::slice::from_ref(&nsd), &[]);
        assert!(check_nsd(&nsd.at((0.99e23f64 / 1e21).ln()).into_iter().collect()));
        assert!(!check_nsd(&nsd.at((1.01e23f64 / 1e21).ln()).into_iter().collect()));
        // either corner may be the one that fails
        let check = guard(&[vsat.clone(), lvsat], &[[8e6, 0.0, 0.0], [5e6, 0.0, 0.0]]);
        assert!(!check(&values(-0.0126)));
        assert!(check(&values(0.1)));
        // a corner where the kit's own value is not positive is not held to it
        let negative = Param { name: "vsat".into(), terms: vec![("vsat".into(), -1e5)], x0: 0.0, factor: true, step: 0.0 };
        let check = guard(std::slice::from_ref(&negative), &corners);
        assert!(check(&negative.at(0.5).into_iter().collect()));
    }
}
