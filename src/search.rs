use crate::error::{Error, Result};
use crate::measure::within;
use crate::window::RAIL_MARGIN;

/// A search ends once its bracket is no wider than this.
pub const RESOLUTION: f64 = 0.5e-12;

/// Transients one search may run.
pub const STEP_CAP: usize = 24;

/// Half width of a Monte Carlo sample's first bracket, around the nominal value.
pub const SAMPLE_HALF_BRACKET: f64 = 25e-12;

/// How far above its settled value a delay may rise and still pass.
pub const DEGRADE: f64 = 0.10;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Storage {
    FlipFlop,
    Latch,
    ClockGate,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CheckKind {
    Setup,
    Hold,
    Recovery,
    Removal,
    PulseWidth,
}

/// `Arrive`: the output reaches its new level no more than DEGRADE later
/// than its settled delay. `Keep`: the output holds its old level.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Rule {
    Arrive,
    Keep,
}

impl Storage {
    fn name(self) -> &'static str {
        match self {
            Storage::FlipFlop => "flip-flop",
            Storage::Latch => "latch",
            Storage::ClockGate => "clock gate",
        }
    }
}

impl CheckKind {
    fn name(self) -> &'static str {
        match self {
            CheckKind::Setup => "setup",
            CheckKind::Hold => "hold",
            CheckKind::Recovery => "recovery",
            CheckKind::Removal => "removal",
            CheckKind::PulseWidth => "pulse width",
        }
    }
}

pub fn rule(storage: Storage, check: CheckKind) -> Result<Rule> {
    match storage {
        Storage::FlipFlop => Ok(flip_flop_rule(check)),
        Storage::Latch | Storage::ClockGate => {
            Err(Error::Search(format!("the {} rule for {} checks is not built", storage.name(), check.name())))
        }
    }
}

/// Hold is judged on the capture of the old data, from Q at the other level,
/// because a late data edge can disturb a capture while a Q that already
/// holds the old value shows nothing; removal keeps Q in reset.
fn flip_flop_rule(check: CheckKind) -> Rule {
    match check {
        CheckKind::Setup | CheckKind::Hold | CheckKind::Recovery | CheckKind::PulseWidth => Rule::Arrive,
        CheckKind::Removal => Rule::Keep,
    }
}

/// One step's output: volts at the start of its first edge, at the end of
/// its window, and at its extreme toward the new level over the window, and
/// the delay from the measuring edge to the output's crossing toward its new
/// level, if it crossed.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Observed {
    pub before: f64,
    pub end: f64,
    pub extreme: f64,
    pub delay: Option<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Pass,
    Fail,
}

/// A verdict and, for an arrival that settled, how far its delay lies above
/// the limit (positive fails, zero or below passes) and above the settled
/// delay. A keep rule has no limit on the delay, so no margin, but a step
/// whose output moved and settled at the new level still has its pushout.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    pub verdict: Verdict,
    pub margin: Option<f64>,
    pub pushout: Option<f64>,
}

pub fn judge(rule: Rule, old: u8, vdd: f64, settled: Option<f64>, observed: &Observed) -> Result<Judged> {
    let refuse = |message: String| Err(Error::Search(message));
    let Observed { before, end, extreme, delay } = *observed;

    // garbled input
    if !vdd.is_finite() || vdd <= 0.0 {
        return refuse(format!("supply {} V is not positive", vdd));
    }
    if old > 1 {
        return refuse(format!("output level {} is neither 0 nor 1", old));
    }
    if !before.is_finite() || !end.is_finite() || !extreme.is_finite() {
        return refuse(format!("output {} V before the step, {} V at its end and {} V at its extreme", before, end, extreme));
    }
    if delay.is_some_and(|delay| !delay.is_finite()) || settled.is_some_and(|settled| !settled.is_finite()) {
        return refuse(format!("delay {:?} s against a settled {:?} s", delay, settled));
    }

    if !within(before, old, vdd, RAIL_MARGIN) {
        return refuse(format!("output at {:.3} V before the step is off its {} rail; the preparation failed", before, old));
    }

    let new = 1 - old;
    let pushout = match (delay, settled) {
        (Some(delay), Some(settled)) if within(end, new, vdd, RAIL_MARGIN) => Some(delay - settled),
        _ => None,
    };
    let judged = match rule {
        Rule::Arrive => {
            let settled = match settled {
                Some(settled) if settled > 0.0 => settled,
                _ => return refuse(format!("an arrival needs a positive settled delay, not {:?} s", settled)),
            };
            let limit = (1.0 + DEGRADE) * settled;
            match delay {
                Some(delay) if within(end, new, vdd, RAIL_MARGIN) => Judged {
                    verdict: if delay <= limit { Verdict::Pass } else { Verdict::Fail },
                    margin: Some(delay - limit),
                    pushout,
                },
                // near the metastable point Q captures but resolves after its
                // window; that is a late arrival and fails, not a broken step
                _ => Judged { verdict: Verdict::Fail, margin: None, pushout: None },
            }
        }
        Rule::Keep => {
            // a master near its metastable point can lift Q well off its rail
            // and let it fall back, so the whole window is judged
            let held = delay.is_none() && within(extreme, old, vdd, RAIL_MARGIN) && within(end, old, vdd, RAIL_MARGIN);
            Judged { verdict: if held { Verdict::Pass } else { Verdict::Fail }, margin: None, pushout }
        }
    };
    Ok(judged)
}

#[derive(Debug, Clone, PartialEq)]
pub enum Next {
    Try(Vec<f64>),
    Done(f64),
}

/// Larger arrivals pass, smaller ones fail. Each round runs every arrival
/// of `next` and hands all of them back to `record`; the result is the
/// passing end of the closed bracket. `record` refuses the round after
/// which the search would need more steps than its cap.
pub trait Search {
    fn next(&self) -> Next;
    fn record(&mut self, results: &[(f64, Judged)]) -> Result<()>;
    fn steps(&self) -> usize;

    fn effort(&self) -> Effort {
        Effort { steps: self.steps(), ..Effort::default() }
    }
}

/// How a search spent its steps. `steps` counts the two first ends too.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Effort {
    pub steps: usize,
    pub widening: usize,
    pub secant: usize,
    pub halving: usize,
    /// a placed first step that landed on the side other than the one aimed at
    pub wrong_first: usize,
}

fn ps(seconds: f64) -> String {
    format!("{:.3} ps", seconds * 1e12)
}

fn check_limits(resolution: f64, cap: usize) -> Result<()> {
    if !resolution.is_finite() || resolution <= 0.0 {
        return Err(Error::Search(format!("resolution {} s is not positive", resolution)));
    }
    if cap < 2 {
        return Err(Error::Search(format!("a cap of {} steps cannot hold the first two ends", cap)));
    }
    Ok(())
}

/// The results of exactly the arrivals asked for, in the order asked.
fn answers(asked: &[f64], results: &[(f64, Judged)]) -> Result<Vec<Judged>> {
    let mut found: Vec<Option<Judged>> = vec![None; asked.len()];
    for (at, judged) in results {
        let slot = (0..asked.len()).find(|&i| asked[i] == *at && found[i].is_none());
        match slot {
            Some(i) => found[i] = Some(*judged),
            None => return Err(Error::Search(format!("{} was not asked for, or came twice", ps(*at)))),
        }
    }
    found
        .iter()
        .zip(asked)
        .map(|(judged, at)| judged.ok_or_else(|| Error::Search(format!("no result for {}", ps(*at)))))
        .collect()
}

fn not_asked(results: &[(f64, Judged)], result: f64) -> Error {
    let values: Vec<String> = results.iter().map(|(at, _)| ps(*at)).collect();
    Error::Search(format!("results for {} after the search ended at {}", values.join(", "), ps(result)))
}

fn past_cap(steps: usize, wanted: usize, cap: usize, lo: f64, hi: f64) -> Result<()> {
    if steps + wanted > cap {
        return Err(Error::Search(format!(
            "bracket {} to {} still open after {} steps; step {} is past the cap of {}",
            ps(lo),
            ps(hi),
            steps,
            steps + 1,
            cap
        )));
    }
    Ok(())
}

/// Nominal search: both ends first, then halving.
#[derive(Debug, Clone)]
pub struct Bisection {
    lo: f64,
    hi: f64,
    resolution: f64,
    cap: usize,
    started: bool,
    effort: Effort,
}

impl Bisection {
    pub fn new(fail_end: f64, pass_end: f64) -> Result<Bisection> {
        Bisection::with_limits(fail_end, pass_end, RESOLUTION, STEP_CAP)
    }

    pub fn with_limits(fail_end: f64, pass_end: f64, resolution: f64, cap: usize) -> Result<Bisection> {
        check_limits(resolution, cap)?;
        if !fail_end.is_finite() || !pass_end.is_finite() || fail_end >= pass_end {
            return Err(Error::Search(format!("failing end {} is not below passing end {}", ps(fail_end), ps(pass_end))));
        }
        Ok(Bisection { lo: fail_end, hi: pass_end, resolution, cap, started: false, effort: Effort::default() })
    }

    fn closed(&self) -> bool {
        self.started && self.hi - self.lo <= self.resolution
    }

    fn midpoint(&self) -> f64 {
        self.lo + (self.hi - self.lo) / 2.0
    }
}

impl Search for Bisection {
    fn next(&self) -> Next {
        if !self.started {
            Next::Try(vec![self.lo, self.hi])
        } else if self.closed() {
            Next::Done(self.hi)
        } else {
            Next::Try(vec![self.midpoint()])
        }
    }

    fn record(&mut self, results: &[(f64, Judged)]) -> Result<()> {
        let asked = match self.next() {
            Next::Try(asked) => asked,
            Next::Done(result) => return Err(not_asked(results, result)),
        };
        let judged = answers(&asked, results)?;
        past_cap(self.effort.steps, asked.len(), self.cap, self.lo, self.hi)?;
        self.effort.steps += asked.len();

        if self.started {
            match judged[0].verdict {
                Verdict::Pass => self.hi = asked[0],
                Verdict::Fail => self.lo = asked[0],
            }
            self.effort.halving += 1;
        } else {
            let (lo, hi) = (ps(self.lo), ps(self.hi));
            match (judged[0].verdict, judged[1].verdict) {
                (Verdict::Fail, Verdict::Pass) => {}
                (Verdict::Pass, Verdict::Pass) => return Err(Error::Search(format!("bracket passes at both ends, {} and {}", lo, hi))),
                (Verdict::Fail, Verdict::Fail) => return Err(Error::Search(format!("bracket fails at both ends, {} and {}", lo, hi))),
                (Verdict::Pass, Verdict::Fail) => return Err(Error::Search(format!("passes at {} but fails at {} above it", lo, hi))),
            }
            self.started = true;
        }

        if !self.closed() {
            past_cap(self.effort.steps, 1, self.cap, self.lo, self.hi)?;
        }
        Ok(())
    }

    fn steps(&self) -> usize {
        self.effort.steps
    }

    fn effort(&self) -> Effort {
        self.effort
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct End {
    at: f64,
    margin: Option<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Probe {
    Widening,
    Secant,
    Halving,
    Placed,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Failing,
    Passing,
}

/// Monte Carlo search: a bracket around the nominal value, widened until it
/// holds, then closed by regula falsi on the delay margins, or by halving
/// where a margin is missing or the secant point leaves the bracket. A step
/// that leaves the bracket more than half as wide does not force a halving:
/// the secant lands just on the passing side of a pushout curve, and halving
/// after it cost more steps than it saved (design review C2).
#[derive(Debug, Clone)]
pub struct Secant {
    center: f64,
    half: f64,
    resolution: f64,
    cap: usize,
    failing: Option<End>,
    passing: Option<End>,
    pending: Vec<(f64, Probe)>,
    kept: Option<Side>,
    effort: Effort,
}

impl Secant {
    pub fn new(center: f64) -> Result<Secant> {
        Secant::with_limits(center, SAMPLE_HALF_BRACKET, RESOLUTION, STEP_CAP)
    }

    pub fn with_limits(center: f64, half: f64, resolution: f64, cap: usize) -> Result<Secant> {
        check_limits(resolution, cap)?;
        if !center.is_finite() || !half.is_finite() || half <= 0.0 {
            return Err(Error::Search(format!("bracket {} either side of {}", ps(half), ps(center))));
        }
        Ok(Secant {
            center,
            half,
            resolution,
            cap,
            failing: None,
            passing: None,
            pending: vec![(center - half, Probe::Widening), (center + half, Probe::Widening)],
            kept: None,
            effort: Effort::default(),
        })
    }

    fn span(&self) -> (f64, f64) {
        let lo = self.failing.map_or(self.center - self.half, |end| end.at);
        let hi = self.passing.map_or(self.center + self.half, |end| end.at);
        (lo, hi)
    }

    fn bracket(&self) -> Option<(End, End)> {
        self.failing.zip(self.passing)
    }

    fn result(&self) -> Option<f64> {
        match self.bracket() {
            Some((lo, hi)) if self.pending.is_empty() && hi.at - lo.at <= self.resolution => Some(hi.at),
            _ => None,
        }
    }

    fn plan(&self) -> Vec<(f64, Probe)> {
        let (lo, hi) = match self.bracket() {
            Some(bracket) => bracket,
            None if self.passing.is_some() => return vec![(self.center - self.half, Probe::Widening)],
            None => return vec![(self.center + self.half, Probe::Widening)],
        };
        if hi.at - lo.at <= self.resolution {
            return Vec::new();
        }
        let midpoint = (lo.at + (hi.at - lo.at) / 2.0, Probe::Halving);
        match (lo.margin, hi.margin) {
            (Some(f_lo), Some(f_hi)) if f_lo > 0.0 && f_hi <= 0.0 => {
                let x = lo.at + f_lo * (hi.at - lo.at) / (f_lo - f_hi);
                if x > lo.at && x < hi.at {
                    // stay clear of both ends so every step shrinks the bracket
                    let guard = self.resolution / 2.0;
                    vec![(x.clamp(lo.at + guard, hi.at - guard), Probe::Secant)]
                } else {
                    vec![midpoint]
                }
            }
            _ => vec![midpoint],
        }
    }

    fn widen(&mut self, at: f64, judged: Judged) {
        let end = End { at, margin: judged.margin };
        match judged.verdict {
            Verdict::Pass if self.passing.is_none_or(|passing| at < passing.at) => self.passing = Some(end),
            Verdict::Fail if self.failing.is_none_or(|failing| at > failing.at) => self.failing = Some(end),
            _ => {}
        }
    }

    fn close(&mut self, at: f64, probe: Probe, judged: Judged) {
        let end = End { at, margin: judged.margin };
        let kept = match judged.verdict {
            Verdict::Pass => {
                self.passing = Some(end);
                Side::Failing
            }
            Verdict::Fail => {
                self.failing = Some(end);
                Side::Passing
            }
        };

        if probe == Probe::Halving {
            self.effort.halving += 1;
            self.kept = None;
            return;
        }
        self.effort.secant += 1;

        // illinois: an end kept twice running weighs half as much
        if self.kept == Some(kept) {
            let stored = match kept {
                Side::Failing => self.failing.as_mut(),
                Side::Passing => self.passing.as_mut(),
            };
            if let Some(End { margin: Some(margin), .. }) = stored {
                *margin /= 2.0;
            }
        }
        self.kept = Some(kept);
    }
}

impl Search for Secant {
    fn next(&self) -> Next {
        match self.result() {
            Some(result) => Next::Done(result),
            None => Next::Try(self.pending.iter().map(|(at, _)| *at).collect()),
        }
    }

    fn record(&mut self, results: &[(f64, Judged)]) -> Result<()> {
        if let Some(result) = self.result() {
            return Err(not_asked(results, result));
        }
        let asked: Vec<f64> = self.pending.iter().map(|(at, _)| *at).collect();
        let judged = answers(&asked, results)?;
        let (lo, hi) = self.span();
        past_cap(self.effort.steps, asked.len(), self.cap, lo, hi)?;
        self.effort.steps += asked.len();

        let before = self.clone();
        let pending = std::mem::take(&mut self.pending);
        let closing = self.bracket().is_some();
        for (&(at, probe), judged) in pending.iter().zip(judged) {
            if closing {
                self.close(at, probe, judged);
            } else {
                self.widen(at, judged);
            }
        }
        if !closing && self.effort.steps > 2 {
            self.effort.widening += pending.len();
        }

        if let Some((lo, hi)) = self.bracket()
            && lo.at >= hi.at
        {
            *self = before;
            return Err(Error::Search(format!("passes at {} but fails at {} above it", ps(hi.at), ps(lo.at))));
        }
        if self.bracket().is_none() {
            self.half *= 2.0;
        }

        self.pending = self.plan();
        if !self.pending.is_empty() {
            let (lo, hi) = self.span();
            past_cap(self.effort.steps, self.pending.len(), self.cap, lo, hi)?;
        }
        Ok(())
    }

    fn steps(&self) -> usize {
        self.effort.steps
    }

    fn effort(&self) -> Effort {
        self.effort
    }
}

/// Steps of another search read as a pushout curve: the arrival at which
/// the output pushes out by a given amount. An arrive rule pushes out as the
/// arrival falls toward its limit, and its curve is fitted as
/// tau ln(1 + k / (x - m)) of the arrival x, the form a latch's regeneration
/// gives near its metastable point m, or read piecewise linear in the log of
/// the pushout where that form does not fit. A keep rule's failing captures
/// push out as the arrival rises toward the point where Q stops capturing,
/// where the log of the distance to it falls linearly with the pushout, and
/// its curve is read piecewise in those terms.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    rule: Rule,
    /// arrive: (ln pushout, arrival); keep: (pushout, ln(edge - arrival));
    /// pushout rising
    points: Vec<(f64, f64)>,
    /// m, k and tau
    fitted: Option<(f64, f64, f64)>,
    floor: f64,
    edge: f64,
}

/// Pushouts below this share of the limit are left out of a curve: they
/// lie on its flat tail, where a step's timing noise swamps them.
pub const CURVE_FLOOR: f64 = 0.05;

/// How far below its least pushout a curve is read, as a factor, and for
/// a piecewise arrival curve how far above its largest, where it nears its
/// metastable point and the arrival hardly moves.
const CURVE_REACH: f64 = 1.5;
const CURVE_REACH_UP: f64 = 4.0;

impl Curve {
    /// `edge` is where a keep rule's output stops capturing, the other
    /// search's result less half its resolution.
    pub fn fit(rule: Rule, tried: &[(f64, Judged)], limit: f64, edge: f64) -> Option<Curve> {
        let mut steps: Vec<(f64, f64)> = tried
            .iter()
            .filter_map(|(x, judged)| judged.pushout.map(|pushout| (*x, pushout)))
            .filter(|(x, pushout)| x.is_finite() && pushout.is_finite() && *pushout >= CURVE_FLOOR * limit)
            .filter(|(x, _)| rule == Rule::Arrive || *x < edge)
            .collect();
        // walk away from the limit and keep the steps that stay monotone
        match rule {
            Rule::Arrive => steps.sort_by(|a, b| a.0.total_cmp(&b.0)),
            Rule::Keep => steps.sort_by(|a, b| b.0.total_cmp(&a.0)),
        }
        let mut kept: Vec<(f64, f64)> = Vec::new();
        for (x, pushout) in steps {
            if kept.last().is_none_or(|(_, last)| pushout < *last) {
                kept.push((x, pushout));
            }
        }
        kept.reverse();
        if kept.len() < 2 {
            return None;
        }
        let (points, fitted): (Vec<(f64, f64)>, _) = match rule {
            Rule::Arrive => {
                let points: Vec<(f64, f64)> = kept.iter().map(|&(x, pushout)| (pushout.ln(), x)).collect();
                let fitted = fit_regeneration(&points, limit);
                (points, fitted)
            }
            Rule::Keep => (kept.iter().map(|&(x, pushout)| (pushout, (edge - x).ln())).collect(), None),
        };
        Some(Curve { rule, points, fitted, floor: CURVE_FLOOR * limit, edge })
    }

    /// The arrival of a pushout, or none past the curve's reach.
    pub fn arrival(&self, pushout: f64) -> Option<f64> {
        if !pushout.is_finite() || pushout <= 0.0 {
            return None;
        }
        // a fitted curve holds from the floor of its tail up to its metastable point
        if let Some((m, k, tau)) = self.fitted {
            return (pushout >= self.floor).then(|| m + k / (pushout / tau).exp_m1());
        }
        let (least, largest) = match self.rule {
            Rule::Arrive => (self.points[0].0.exp(), self.points[self.points.len() - 1].0.exp()),
            Rule::Keep => (self.points[0].0, f64::INFINITY),
        };
        if pushout < least / CURVE_REACH || pushout > largest * CURVE_REACH_UP {
            return None;
        }
        let at = match self.rule {
            Rule::Arrive => pushout.ln(),
            Rule::Keep => pushout,
        };
        let segment = self.points.windows(2).position(|pair| at <= pair[1].0).unwrap_or(self.points.len() - 2);
        let ((a0, b0), (a1, b1)) = (self.points[segment], self.points[segment + 1]);
        let value = b0 + (at - a0) * (b1 - b0) / (a1 - a0);
        Some(match self.rule {
            Rule::Arrive => value,
            Rule::Keep => self.edge - value.exp(),
        })
    }
}

/// For a given tau the arrival is linear in 1 / (exp(p / tau) - 1), so m
/// and k come from a weighted line fit and tau from a scan of the residual.
/// Steps near the 10% limit weigh most, because the placed steps land
/// there. A tau at either end of the scan means the steps do not pin the
/// form down, and the curve is read piecewise instead.
fn fit_regeneration(points: &[(f64, f64)], limit: f64) -> Option<(f64, f64, f64)> {
    if points.len() < 4 {
        return None;
    }
    let weigh = |pushout: f64| (pushout / limit).min(limit / pushout);
    let line = |tau: f64| -> Option<(f64, f64, f64)> {
        let (mut sw, mut sz, mut sx, mut szz, mut szx) = (0.0, 0.0, 0.0, 0.0, 0.0);
        for &(u, x) in points {
            let pushout = u.exp();
            let weight = weigh(pushout);
            let z = 1.0 / (pushout / tau).exp_m1();
            sw += weight;
            sz += weight * z;
            sx += weight * x;
            szz += weight * z * z;
            szx += weight * z * x;
        }
        let determinant = sw * szz - sz * sz;
        if !determinant.is_finite() || determinant.abs() < 1e-30 * sw * szz {
            return None;
        }
        let k = (sw * szx - sz * sx) / determinant;
        let m = (sx - k * sz) / sw;
        let residual: f64 = points
            .iter()
            .map(|&(u, x)| {
                let pushout = u.exp();
                weigh(pushout) * (x - m - k / (pushout / tau).exp_m1()).powi(2)
            })
            .sum();
        (k > 0.0 && residual.is_finite()).then_some((m, k, residual))
    };

    // log-spaced scan of tau, then golden-section refinement
    let (low, high, count) = (0.1 * limit, 20.0 * limit, 80);
    let taus: Vec<f64> = (0..count).map(|i| low * (high / low).powf(i as f64 / (count - 1) as f64)).collect();
    let best = taus.iter().enumerate().filter_map(|(i, &tau)| line(tau).map(|fit| (i, fit.2))).min_by(|a, b| a.1.total_cmp(&b.1))?.0;
    if best == 0 || best == count - 1 {
        return None;
    }
    let (mut a, mut b) = (taus[best - 1].ln(), taus[best + 1].ln());
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let cost = |log_tau: f64| line(log_tau.exp()).map_or(f64::INFINITY, |fit| fit.2);
    for _ in 0..40 {
        let c = b - ratio * (b - a);
        let d = a + ratio * (b - a);
        if cost(c) < cost(d) {
            b = d;
        } else {
            a = c;
        }
    }
    let tau = ((a + b) / 2.0).exp();
    let (m, k, _) = line(tau)?;
    Some((m, k, tau))
}

/// The first step of a placed arrival search lies where the other curve
/// pushes out by this share of the limit, on the passing side.
pub const FIRST_PUSHOUT: f64 = 0.8;

/// The first step of a placed keep search lies this far before the other
/// search's edge, where Q still captures for a sample near it and its
/// pushout there reads the sample's edge to a fraction of a picosecond.
pub const KEEP_LEAD: f64 = 3e-12;

/// Two readings this far apart on the other curve stretch it as well as
/// move it.
pub const STRETCH_APART: f64 = 3e-12;

/// How much each widening step of a placed search grows, so that a sample
/// several hundred picoseconds out is reached, estimated and halved within
/// the cap (25 ps, 100 ps, 400 ps).
pub const WIDENING: f64 = 4.0;

/// The first widening step of a placed keep search that passed where it
/// aimed to fail. A kept Q reads nothing, and on dfrtp_2's removal at tt such
/// a first step lay 3 ps to 10 ps past the sample's edge on average and 20 ps
/// at most (50 samples at each of six points), where a 25 ps step read Q too
/// far down its curve to place the edge.
pub const KEEP_WIDENING: f64 = 10e-12;

/// Closing estimates a placed search makes before it falls back to halving.
pub const PLACED_ESTIMATES: usize = 6;

/// A search placed on another search's pushout curve, moved by a shift: a
/// Monte Carlo sample on its point's nominal curve, or a table point on a
/// neighbour's. Each step whose output arrived reads how far this search's
/// curve lies from the other's, which places the next steps on the sample's
/// limit, a pair a resolution apart or one step against a near end. Where
/// no step reads the curve it widens from the end it has, and once its
/// estimates are spent, or the first step would land outside the assumed
/// bracket, it halves.
#[derive(Debug, Clone)]
pub struct Placed {
    curve: Curve,
    rule: Rule,
    limit: f64,
    target: f64,
    first: f64,
    assumed: (f64, f64),
    resolution: f64,
    cap: usize,
    failing: Option<f64>,
    passing: Option<f64>,
    readings: Vec<(f64, f64)>,
    pending: Vec<f64>,
    kind: Probe,
    estimates: usize,
    read: usize,
    last_failed: bool,
    against: Option<Verdict>,
    creep: i32,
    /// placed keep steps that failed one after another
    failing_run: i32,
    width: f64,
    halving: bool,
    effort: Effort,
}

/// What a placed search starts from: the curve and the closed result of
/// the other search with its own limit, the shift of this one from it, this
/// one's limit, the bracket that a halving fallback assumes, and the steps
/// this one already knows (its settled transient).
#[derive(Debug, Clone)]
pub struct Placing {
    pub curve: Curve,
    pub rule: Rule,
    pub reference: f64,
    pub reference_limit: f64,
    pub shift: f64,
    pub limit: f64,
    pub assumed: (f64, f64),
    pub known: Vec<(f64, Judged)>,
}

impl Placed {
    pub fn new(placing: Placing) -> Result<Placed> {
        Placed::with_limits(placing, RESOLUTION, STEP_CAP)
    }

    pub fn with_limits(placing: Placing, resolution: f64, cap: usize) -> Result<Placed> {
        check_limits(resolution, cap)?;
        let Placing { curve, rule, reference, reference_limit, shift, limit, assumed, known } = placing;
        let finite = [reference, reference_limit, shift, limit, assumed.0, assumed.1].iter().all(|value| value.is_finite());
        if !finite || limit <= 0.0 || reference_limit <= 0.0 || assumed.0 >= assumed.1 {
            return Err(Error::Search(format!(
                "placing at {} with limit {} from {} with limit {}, bracket {} to {}",
                ps(shift),
                ps(limit),
                ps(reference),
                ps(reference_limit),
                ps(assumed.0),
                ps(assumed.1)
            )));
        }
        // the other search's limit lies in its last bracket, closed as a
        // nominal search closes; the curve places it closer where it reads
        // inside that bracket
        let middle = reference - RESOLUTION / 2.0;
        let target = match rule {
            Rule::Arrive => match (curve.arrival(limit), curve.arrival(reference_limit)) {
                (Some(own), Some(other)) if other > reference - RESOLUTION && other <= reference => own,
                (Some(own), Some(other)) => middle + own - other,
                _ => middle,
            },
            Rule::Keep => middle,
        };
        // a kept output shows no pushout where it passes, so a keep search
        // starts just on the failing side, where Q still captures
        let start = match rule {
            Rule::Arrive => curve.arrival(FIRST_PUSHOUT * limit),
            Rule::Keep => Some(target - KEEP_LEAD),
        };
        let mut search = Placed {
            curve,
            rule,
            limit,
            target,
            first: start.map_or(f64::NAN, |x| x + shift),
            assumed,
            resolution,
            cap,
            failing: None,
            passing: None,
            readings: Vec::new(),
            pending: Vec::new(),
            kind: Probe::Placed,
            estimates: 0,
            read: 0,
            last_failed: false,
            against: None,
            creep: 0,
            failing_run: 0,
            width: match rule {
                Rule::Arrive => SAMPLE_HALF_BRACKET,
                Rule::Keep => KEEP_WIDENING,
            },
            halving: false,
            effort: Effort::default(),
        };
        for (x, judged) in known {
            search.learn(x, judged)?;
        }
        if !(search.first > assumed.0 && search.first < assumed.1) {
            search.halving = true;
        }
        (search.pending, search.kind) = search.plan();
        Ok(search)
    }

    fn learn(&mut self, x: f64, judged: Judged) -> Result<()> {
        match judged.verdict {
            Verdict::Pass => self.passing = Some(self.passing.map_or(x, |at| at.min(x))),
            Verdict::Fail => self.failing = Some(self.failing.map_or(x, |at| at.max(x))),
        }
        if let (Some(lo), Some(hi)) = (self.failing, self.passing)
            && lo >= hi
        {
            return Err(Error::Search(format!("passes at {} but fails at {} above it", ps(hi), ps(lo))));
        }
        if let Some(pushout) = judged.pushout {
            self.readings.push((x, pushout));
        }
        Ok(())
    }

    fn closed(&self) -> bool {
        matches!((self.failing, self.passing), (Some(lo), Some(hi)) if hi - lo <= self.resolution)
    }

    /// Where the limit lies. This search's curve is taken as the other's,
    /// moved by the reading nearest the limit, and also stretched by a
    /// second reading on the other side of an arrival's limit, or any other
    /// reading that lies well apart on the other curve.
    fn estimate(&self) -> Option<f64> {
        let distance = |pushout: f64| match self.rule {
            Rule::Arrive => (pushout / self.limit).ln().abs(),
            Rule::Keep => -pushout,
        };
        let mut read: Vec<(f64, f64, f64)> = self.readings.iter().filter_map(|&(x, pushout)| self.curve.arrival(pushout).map(|on_curve| (x, pushout, on_curve))).collect();
        read.sort_by(|a, b| distance(a.1).total_cmp(&distance(b.1)));
        let &(x, pushout, on_curve) = read.first()?;
        let mut stretch = 1.0;
        let straddling = read[1..].iter().find(|second| self.rule == Rule::Arrive && (second.1 > self.limit) != (pushout > self.limit));
        let other = straddling.or_else(|| read[1..].iter().find(|second| (on_curve - second.2).abs() > STRETCH_APART));
        if let Some(&(x2, _, on_curve2)) = other
            && (on_curve - on_curve2).abs() > self.resolution
        {
            let fitted = (x - x2) / (on_curve - on_curve2);
            if (0.2..=5.0).contains(&fitted) {
                stretch = fitted;
            }
        }
        Some(x + stretch * (self.target - on_curve))
    }

    /// Which end the planned closing step was placed against.
    fn pending_against(&self) -> Option<Verdict> {
        if self.kind != Probe::Placed || self.pending.len() != 1 {
            return None;
        }
        let limit = self.estimate()?;
        self.closing(limit).filter(|(step, _)| *step == self.pending[0]).and_then(|(_, side)| side)
    }

    /// An estimate inside the bracket, or just past an end that one step
    /// against that end closes.
    fn reachable(&self, limit: f64) -> bool {
        let span = 0.98 * self.resolution;
        limit > self.failing.map_or(self.assumed.0, |lo| lo - span) && limit < self.passing.map_or(self.assumed.1, |hi| hi + span)
    }

    fn inside(&self, x: f64) -> bool {
        x > self.failing.unwrap_or(self.assumed.0) && x < self.passing.unwrap_or(self.assumed.1)
    }

    fn plan(&self) -> (Vec<f64>, Probe) {
        if self.closed() {
            return (Vec::new(), Probe::Halving);
        }
        if !self.halving {
            if self.effort.steps == 0 && self.inside(self.first) {
                return (vec![self.first], Probe::Placed);
            }
            if self.estimates < PLACED_ESTIMATES {
                // a kept output that neither held nor captured was left near
                // its edge, so the last estimate still stands
                let fresh = self.readings.len() > self.read || (self.rule == Rule::Keep && self.last_failed && self.effort.steps > 0);
                if fresh
                    && let Some(limit) = self.estimate()
                    && self.reachable(limit)
                    && let Some((step, _)) = self.closing(limit)
                {
                    return (vec![step], Probe::Placed);
                }
            }
            // no reading to go by, or no estimate left: step out from the
            // one end found, rather than halve toward the far end of the
            // assumed bracket
            match (self.failing, self.passing) {
                (None, Some(hi)) => return (vec![(hi - self.width).max(self.assumed.0)], Probe::Widening),
                (Some(lo), None) => return (vec![(lo + self.width).min(self.assumed.1)], Probe::Widening),
                _ => {}
            }
            if self.estimates < PLACED_ESTIMATES {
                match (self.failing, self.passing) {
                    (Some(lo), Some(hi)) if hi - lo > 4.0 * self.width => {
                        let step = match self.last_failed {
                            true => lo + self.width,
                            false => hi - self.width,
                        };
                        return (vec![step], Probe::Widening);
                    }
                    _ => {}
                }
            }
        }
        let steps = match (self.failing, self.passing) {
            (Some(lo), Some(hi)) => vec![lo + (hi - lo) / 2.0],
            (None, _) => vec![self.assumed.0],
            (_, None) => vec![self.assumed.1],
        };
        (steps, Probe::Halving)
    }

    /// The step that closes the bracket at an estimated limit: against an
    /// end that lies within a resolution of it, on the estimate's other
    /// side, or else half a resolution to the side that reads, so that a
    /// good estimate needs one step more. A kept output reads only where it
    /// fails, an arrival on both sides, and an arrival starts on the passing
    /// side. None where the step would not narrow the bracket.
    fn closing(&self, limit: f64) -> Option<(f64, Option<Verdict>)> {
        let span = 0.98 * self.resolution;
        // a step against an end that kept landing on its side creeps; it
        // doubles its reach instead
        let reach = span * 2f64.powi(self.creep);
        let lead = match self.rule {
            Rule::Keep if self.failing_run >= 3 => span * 2f64.powi(self.failing_run - 2),
            _ => 0.0,
        };
        let (lo, hi) = (self.failing.unwrap_or(self.assumed.0), self.passing.unwrap_or(self.assumed.1));
        let middle = lo + (hi - lo) / 2.0;
        let against_pass = self.passing.filter(|hi| hi - limit <= span).map(|hi| ((hi - reach).max(middle), Verdict::Pass));
        let against_fail = self.failing.filter(|lo| limit - lo <= span).map(|lo| ((lo + reach.max(lead)).min(middle), Verdict::Fail));
        // a keep estimate that keeps landing short of the edge creeps up by
        // half a resolution a step; from the third such closing step on the
        // step doubles its lead over the failing end
        let aside = match (self.rule, self.failing) {
            (Rule::Arrive, _) => (limit + span / 2.0, None),
            (Rule::Keep, Some(lo)) => ((limit - span / 2.0).max((lo + lead).min(middle)), None),
            (Rule::Keep, _) => (limit - span / 2.0, None),
        };
        let (step, against) = match self.rule {
            Rule::Arrive => against_pass.or(against_fail),
            Rule::Keep => against_fail.or(against_pass),
        }
        .map_or(aside, |(step, side)| (step, Some(side)));
        self.inside(step).then_some((step, against))
    }
}

impl Search for Placed {
    fn next(&self) -> Next {
        match self.closed() {
            true => Next::Done(self.passing.unwrap()),
            false => Next::Try(self.pending.clone()),
        }
    }

    fn record(&mut self, results: &[(f64, Judged)]) -> Result<()> {
        if self.closed() {
            return Err(not_asked(results, self.passing.unwrap()));
        }
        let asked = self.pending.clone();
        let judged = answers(&asked, results)?;
        let (lo, hi) = (self.failing.unwrap_or(self.assumed.0), self.passing.unwrap_or(self.assumed.1));
        past_cap(self.effort.steps, asked.len(), self.cap, lo, hi)?;

        let before = self.clone();
        for (&x, judged) in asked.iter().zip(judged) {
            if let Err(error) = self.learn(x, judged) {
                *self = before;
                return Err(error);
            }
        }
        self.effort.steps += asked.len();
        self.last_failed = results.iter().all(|(_, judged)| judged.verdict == Verdict::Fail);
        let landed = results.iter().map(|(_, judged)| judged.verdict).next();
        self.creep = match (self.kind, self.against) {
            (Probe::Placed, Some(side)) if landed == Some(side) => self.creep + 1,
            _ => 0,
        };
        let aimed = match self.rule {
            Rule::Arrive => Verdict::Pass,
            Rule::Keep => Verdict::Fail,
        };
        if before.effort.steps == 0 && self.kind == Probe::Placed && landed != Some(aimed) {
            self.effort.wrong_first += 1;
        }
        match self.kind {
            Probe::Placed => {
                self.estimates += 1;
                self.read = before.readings.len();
                self.effort.secant += asked.len();
            }
            Probe::Widening => {
                self.effort.widening += asked.len();
                self.width *= WIDENING;
            }
            Probe::Secant | Probe::Halving => self.effort.halving += asked.len(),
        }

        self.failing_run = match (self.rule, self.kind, landed) {
            (Rule::Keep, Probe::Placed, Some(Verdict::Fail)) if before.effort.steps > 0 => self.failing_run + 1,
            _ => 0,
        };
        (self.pending, self.kind) = self.plan();
        self.against = self.pending_against();
        if !self.pending.is_empty() {
            let (lo, hi) = (self.failing.unwrap_or(self.assumed.0), self.passing.unwrap_or(self.assumed.1));
            past_cap(self.effort.steps, self.pending.len(), self.cap, lo, hi)?;
        }
        Ok(())
    }

    fn steps(&self) -> usize {
        self.effort.steps
    }

    fn effort(&self) -> Effort {
        self.effort
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;
    const SETTLED: f64 = 200e-12;
    const TAU: f64 = 44e-12;
    const EDGE: f64 = 123.4567e-12;

    // Q pushes out as tau ln(1 + scale / (x - capture)) above `capture`, below
    // which it never moves; the 10% limit falls exactly at `edge`
    struct Pushout {
        edge: f64,
        capture: f64,
        scale: f64,
    }

    impl Pushout {
        fn new(edge: f64, scale: f64) -> Pushout {
            let reach = scale / ((DEGRADE * SETTLED / TAU).exp() - 1.0);
            Pushout { edge, capture: edge - reach, scale }
        }

        fn observe(&self, x: f64) -> Observed {
            if x <= self.capture {
                return Observed { before: 0.0, end: 0.0, extreme: 0.0, delay: None };
            }
            let delay = SETTLED + TAU * (1.0 + self.scale / (x - self.capture)).ln();
            Observed { before: 0.0, end: VDD, extreme: VDD, delay: Some(delay) }
        }

        fn judge(&self, x: f64) -> Judged {
            judge(Rule::Arrive, 0, VDD, Some(SETTLED), &self.observe(x)).unwrap()
        }
    }

    fn pass() -> Judged {
        Judged { verdict: Verdict::Pass, margin: None, pushout: None }
    }

    fn fail() -> Judged {
        Judged { verdict: Verdict::Fail, margin: None, pushout: None }
    }

    fn margin(verdict: Verdict, margin: f64) -> Judged {
        Judged { verdict, margin: Some(margin), pushout: Some(margin + DEGRADE * SETTLED) }
    }

    // hands each round back in reverse, since any order must do
    fn run(search: &mut impl Search, mut judged: impl FnMut(f64) -> Judged) -> Result<f64> {
        loop {
            match search.next() {
                Next::Done(result) => return Ok(result),
                Next::Try(arrivals) => {
                    let results: Vec<(f64, Judged)> = arrivals.iter().rev().map(|&x| (x, judged(x))).collect();
                    search.record(&results)?;
                }
            }
        }
    }

    fn tried_steps(search: &impl Search) -> Vec<f64> {
        tried(search)
    }

    fn tried(search: &impl Search) -> Vec<f64> {
        match search.next() {
            Next::Try(arrivals) => arrivals,
            Next::Done(result) => panic!("search ended at {} ps", result * 1e12),
        }
    }

    fn assert_on_edge(pushout: &Pushout, result: f64) {
        assert!(result >= pushout.edge, "{} ps is below the edge", result * 1e12);
        assert!(result - pushout.edge <= RESOLUTION, "{} ps is too far above the edge", result * 1e12);
        assert_eq!(pushout.judge(result).verdict, Verdict::Pass);
    }

    #[test]
    fn bisection_finds_the_edge_in_14_steps_from_2_ns() {
        let pushout = Pushout::new(EDGE, 1e-12);
        let mut search = Bisection::new(-1000e-12, 1000e-12).unwrap();
        let result = run(&mut search, |x| pushout.judge(x)).unwrap();
        assert_on_edge(&pushout, result);
        assert_eq!(search.steps(), 14);
        assert_eq!(search.effort().halving, 12);
    }

    #[test]
    fn secant_finds_the_edge_inside_and_outside_its_first_bracket() {
        for scale in [1e-12, 10e-12, 30e-12] {
            for (center, widening) in [(EDGE + 7e-12, 0), (EDGE + 60e-12, 2), (EDGE - 60e-12, 2)] {
                let pushout = Pushout::new(EDGE, scale);
                let mut search = Secant::new(center).unwrap();
                let result = run(&mut search, |x| pushout.judge(x)).unwrap();
                assert_on_edge(&pushout, result);
                let effort = search.effort();
                assert_eq!(effort.widening, widening, "center {} ps", center * 1e12);
                assert_eq!(effort.steps, 2 + effort.widening + effort.secant + effort.halving);
            }
        }
    }

    // On a steep pushout the regula falsi creeps in from the passing side,
    // each step too short to halve the bracket, and the two searches come out
    // about even; the gain is on gentle ones like this.
    #[test]
    fn secant_beats_halving_on_a_gentle_pushout() {
        let pushout = Pushout::new(EDGE, 30e-12);
        let (mut secant_steps, mut halving_steps) = (0, 0);
        for i in 0..41 {
            let center = EDGE + (i as f64 - 20.0) * 1e-12;

            let mut secant = Secant::new(center).unwrap();
            run(&mut secant, |x| pushout.judge(x)).unwrap();
            let mut halving = Bisection::new(center - SAMPLE_HALF_BRACKET, center + SAMPLE_HALF_BRACKET).unwrap();
            run(&mut halving, |x| pushout.judge(x)).unwrap();

            let effort = secant.effort();
            assert!(
                secant.steps() <= halving.steps(),
                "center {} ps: secant {} steps ({} secant, {} halving), bisection {}",
                center * 1e12,
                secant.steps(),
                effort.secant,
                effort.halving,
                halving.steps()
            );
            secant_steps += secant.steps();
            halving_steps += halving.steps();
        }
        assert!(secant_steps < halving_steps, "41 samples: secant {} steps, bisection {}", secant_steps, halving_steps);
    }

    #[test]
    fn keep_searches_only_halve() {
        let edge = 40e-12;
        let hold = |x: f64| {
            let observed = match x >= edge {
                true => Observed { before: VDD, end: VDD, extreme: VDD, delay: None },
                false => Observed { before: VDD, end: 0.0, extreme: 0.0, delay: Some(150e-12) },
            };
            judge(Rule::Keep, 1, VDD, None, &observed).unwrap()
        };
        let mut search = Secant::new(30e-12).unwrap();
        let result = run(&mut search, hold).unwrap();
        assert!(result >= edge && result - edge <= RESOLUTION);
        assert_eq!(search.effort().secant, 0);
        assert_eq!(search.effort().halving, 7);
    }

    #[test]
    fn bisection_refuses_a_bracket_that_does_not_hold() {
        let mut search = Bisection::new(0.0, 100e-12).unwrap();
        let error = search.record(&[(0.0, pass()), (100e-12, pass())]).unwrap_err();
        assert!(error.to_string().contains("passes at both ends, 0.000 ps and 100.000 ps"), "{}", error);

        let mut search = Bisection::new(0.0, 100e-12).unwrap();
        let error = search.record(&[(0.0, fail()), (100e-12, fail())]).unwrap_err();
        assert!(error.to_string().contains("fails at both ends"), "{}", error);

        assert!(Bisection::new(100e-12, 0.0).is_err());
        assert!(Bisection::new(0.0, 0.0).is_err());
    }

    #[test]
    fn a_pass_below_a_fail_is_an_error() {
        let mut search = Secant::new(0.0).unwrap();
        let error = search.record(&[(-25e-12, pass()), (25e-12, fail())]).unwrap_err();
        assert!(error.to_string().contains("passes at -25.000 ps but fails at 25.000 ps"), "{}", error);
        assert_eq!(search.next(), Next::Try(vec![-25e-12, 25e-12]));

        let mut search = Bisection::new(0.0, 100e-12).unwrap();
        assert!(search.record(&[(0.0, pass()), (100e-12, fail())]).is_err());
    }

    #[test]
    fn record_reports_a_step_past_the_cap() {
        let pushout = Pushout::new(EDGE, 1e-12);
        let mut search = Bisection::with_limits(-1000e-12, 1000e-12, RESOLUTION, 14).unwrap();
        assert!(run(&mut search, |x| pushout.judge(x)).is_ok());
        assert_eq!(search.steps(), 14);

        let mut search = Bisection::with_limits(-1000e-12, 1000e-12, RESOLUTION, 13).unwrap();
        let error = run(&mut search, |x| pushout.judge(x)).unwrap_err();
        assert!(error.to_string().contains("step 14 is past the cap of 13"), "{}", error);
        assert_eq!(search.steps(), 13);

        // a bracket that never holds widens into the cap
        let mut search = Secant::with_limits(0.0, SAMPLE_HALF_BRACKET, RESOLUTION, 6).unwrap();
        let error = run(&mut search, |_| pass()).unwrap_err();
        assert!(error.to_string().contains("past the cap of 6"), "{}", error);
        assert_eq!(search.steps(), 6);
    }

    #[test]
    fn setup_passes_within_ten_percent() {
        let arrive = |delay: f64| {
            let observed = Observed { before: 0.0, end: VDD, extreme: VDD, delay: Some(delay) };
            judge(Rule::Arrive, 0, VDD, Some(200e-12), &observed).unwrap()
        };
        let inside = arrive(219.9e-12);
        assert_eq!(inside.verdict, Verdict::Pass);
        assert!((inside.margin.unwrap() + 0.1e-12).abs() < 1e-18);
        let outside = arrive(220.1e-12);
        assert_eq!(outside.verdict, Verdict::Fail);
        assert!((outside.margin.unwrap() - 0.1e-12).abs() < 1e-18);

        let never = Observed { before: 0.0, end: 0.0, extreme: 0.0, delay: None };
        assert_eq!(judge(Rule::Arrive, 0, VDD, Some(200e-12), &never).unwrap(), fail());
        assert!(judge(Rule::Arrive, 0, VDD, None, &never).is_err());
        assert!(judge(Rule::Arrive, 0, VDD, Some(0.0), &never).is_err());
    }

    #[test]
    fn hold_captures_within_ten_percent() {
        // a hold step judges the capture of the old D, from Q at 1, by the same rule as setup
        let rule = rule(Storage::FlipFlop, CheckKind::Hold).unwrap();
        let capture = |delay: f64| judge(rule, 1, VDD, Some(240e-12), &Observed { before: VDD, end: 0.0, extreme: 0.0, delay: Some(delay) }).unwrap().verdict;
        assert_eq!(capture(263.9e-12), Verdict::Pass);
        assert_eq!(capture(264.1e-12), Verdict::Fail);
        let stayed = Observed { before: VDD, end: VDD, extreme: VDD, delay: None };
        assert_eq!(judge(rule, 1, VDD, Some(240e-12), &stayed).unwrap().verdict, Verdict::Fail);
    }

    #[test]
    fn removal_passes_only_when_the_output_stays() {
        let keep = |end: f64, delay: Option<f64>| {
            judge(Rule::Keep, 0, VDD, None, &Observed { before: 0.0, end, extreme: end, delay }).unwrap().verdict
        };
        assert_eq!(keep(0.0, None), Verdict::Pass);
        assert_eq!(keep(VDD, Some(180e-12)), Verdict::Fail);
        assert_eq!(keep(0.0, Some(180e-12)), Verdict::Fail);
        assert_eq!(keep(0.11 * VDD, None), Verdict::Fail);
        assert_eq!(keep(0.09 * VDD, None), Verdict::Pass);

        let held = judge(Rule::Keep, 1, VDD, Some(200e-12), &Observed { before: VDD, end: VDD, extreme: VDD, delay: None }).unwrap();
        assert_eq!(held, pass());
    }

    #[test]
    fn a_kept_output_must_stay_near_its_rail_for_the_whole_window() {
        // Q lifted by a metastable master and let fall back; the band is 0.18 V
        let lifted = |extreme: f64| judge(Rule::Keep, 0, VDD, Some(200e-12), &Observed { before: 0.0, end: 0.0, extreme, delay: None }).unwrap().verdict;
        assert_eq!(lifted(0.19), Verdict::Fail);
        assert_eq!(lifted(0.17), Verdict::Pass);
        assert_eq!(lifted(0.6), Verdict::Fail);

        // the same from Q at 1, pulled down
        let pulled = |extreme: f64| judge(Rule::Keep, 1, VDD, Some(200e-12), &Observed { before: VDD, end: VDD, extreme, delay: None }).unwrap().verdict;
        assert_eq!(pulled(VDD - 0.19), Verdict::Fail);
        assert_eq!(pulled(VDD - 0.17), Verdict::Pass);

        // a keep step whose output moved and settled still reports its pushout
        let moved = judge(Rule::Keep, 0, VDD, Some(200e-12), &Observed { before: 0.0, end: VDD, extreme: VDD, delay: Some(230e-12) }).unwrap();
        assert_eq!(moved.verdict, Verdict::Fail);
        assert!((moved.pushout.unwrap() - 30e-12).abs() < 1e-18);
        assert_eq!(moved.margin, None);
    }

    #[test]
    fn each_sample_is_judged_against_its_own_settled_delay() {
        let observed = Observed { before: 0.0, end: VDD, extreme: VDD, delay: Some(225e-12) };
        let verdict = |settled: f64| judge(Rule::Arrive, 0, VDD, Some(settled), &observed).unwrap().verdict;

        let forward = [verdict(200e-12), verdict(240e-12)];
        let backward = [verdict(240e-12), verdict(200e-12)];
        assert_eq!(forward, [Verdict::Fail, Verdict::Pass]);
        assert_eq!(backward, [Verdict::Pass, Verdict::Fail]);
    }

    #[test]
    fn a_late_capture_fails_rather_than_errs() {
        // 0.1 ps above the metastable point: Q crossed at 381 ps, still short of 1.62 V at the window's end
        let observed = Observed { before: 0.0, end: 1.1, extreme: 1.1, delay: Some(381e-12) };
        assert_eq!(judge(Rule::Arrive, 0, 1.8, Some(207e-12), &observed).unwrap(), fail());
    }

    #[test]
    fn an_output_off_its_rail_before_the_step_is_an_error() {
        let observed = Observed { before: 0.3, end: VDD, extreme: VDD, delay: Some(205e-12) };
        assert!(judge(Rule::Arrive, 0, VDD, Some(200e-12), &observed).is_err());
        assert!(judge(Rule::Keep, 0, VDD, None, &observed).is_err());
        let high = Observed { before: 1.5, end: VDD, extreme: VDD, delay: None };
        assert!(judge(Rule::Keep, 1, VDD, None, &high).is_err());
    }

    #[test]
    fn a_secant_that_keeps_an_end_twice_halves_its_margin() {
        let mut search = Secant::with_limits(0.0, 25e-12, RESOLUTION, STEP_CAP).unwrap();
        search.record(&[(-25e-12, margin(Verdict::Fail, 10e-12)), (25e-12, margin(Verdict::Pass, -1e-12))]).unwrap();

        // -25 + 10 * 50 / 11 ps
        let x = -25e-12 + 10e-12 * (25e-12 - -25e-12) / (10e-12 - -1e-12);
        assert_eq!(tried(&search), vec![x]);

        // passing there leaves 45.5 of 50 ps, and the next step is a secant again
        search.record(&[(x, margin(Verdict::Pass, -0.5e-12))]).unwrap();
        let y = -25e-12 + 10e-12 * (x + 25e-12) / (10e-12 - -0.5e-12);
        assert_eq!(tried(&search), vec![y]);

        // passing once more keeps the failing end a second time, so its margin counts half
        search.record(&[(y, margin(Verdict::Pass, -0.25e-12))]).unwrap();
        let z = -25e-12 + 5e-12 * (y + 25e-12) / (5e-12 - -0.25e-12);
        assert_eq!(tried(&search), vec![z]);
        assert_eq!(search.effort().secant, 2);
        assert_eq!(search.effort().halving, 0);
    }

    #[test]
    fn a_secant_point_on_an_end_or_a_missing_margin_gives_way_to_halving() {
        // a passing margin of zero puts the secant point on the passing end; the
        // half width, about 14.6 ps, is a power of two so that it lands there exactly
        let half = 2f64.powi(-36);
        let mut search = Secant::with_limits(0.0, half, RESOLUTION, STEP_CAP).unwrap();
        search.record(&[(-half, margin(Verdict::Fail, half)), (half, margin(Verdict::Pass, 0.0))]).unwrap();
        assert_eq!(tried(&search), vec![0.0]);

        // margins of one sign put it outside the bracket
        let mut search = Secant::with_limits(0.0, 25e-12, RESOLUTION, STEP_CAP).unwrap();
        search.record(&[(-25e-12, margin(Verdict::Fail, -2e-12)), (25e-12, margin(Verdict::Pass, -1e-12))]).unwrap();
        assert_eq!(tried(&search), vec![0.0]);

        let mut search = Secant::with_limits(0.0, 25e-12, RESOLUTION, STEP_CAP).unwrap();
        search.record(&[(-25e-12, fail()), (25e-12, margin(Verdict::Pass, -3e-12))]).unwrap();
        assert_eq!(tried(&search), vec![0.0]);
    }

    #[test]
    fn garbled_input_is_refused() {
        let at_rail = Observed { before: 0.0, end: VDD, extreme: VDD, delay: Some(205e-12) };
        let nan_delay = Observed { delay: Some(f64::NAN), ..at_rail };
        let nan_before = Observed { before: f64::NAN, ..at_rail };
        let infinite_end = Observed { end: f64::INFINITY, ..at_rail };
        let nan_extreme = Observed { extreme: f64::NAN, ..at_rail };
        assert!(judge(Rule::Keep, 0, VDD, None, &nan_extreme).is_err());
        assert!(judge(Rule::Arrive, 0, VDD, Some(200e-12), &nan_delay).is_err());
        assert!(judge(Rule::Arrive, 0, VDD, Some(200e-12), &nan_before).is_err());
        assert!(judge(Rule::Keep, 0, VDD, None, &infinite_end).is_err());
        assert!(judge(Rule::Arrive, 2, VDD, Some(200e-12), &at_rail).is_err());
        assert!(judge(Rule::Arrive, 0, 0.0, Some(200e-12), &at_rail).is_err());
        assert!(judge(Rule::Arrive, 0, VDD, Some(f64::NAN), &at_rail).is_err());

        // a value never asked for, a missing one, one twice
        let mut search = Bisection::new(0.0, 100e-12).unwrap();
        assert!(search.record(&[(0.0, fail()), (50e-12, pass())]).is_err());
        assert!(search.record(&[(0.0, fail())]).is_err());
        assert!(search.record(&[(0.0, fail()), (0.0, fail()), (100e-12, pass())]).is_err());
        assert_eq!(search.steps(), 0);

        // anything after the end
        let mut search = Bisection::with_limits(0.0, 0.4e-12, RESOLUTION, STEP_CAP).unwrap();
        search.record(&[(0.4e-12, pass()), (0.0, fail())]).unwrap();
        assert_eq!(search.next(), Next::Done(0.4e-12));
        assert!(search.record(&[(0.2e-12, pass())]).is_err());

        let mut search = Secant::with_limits(0.0, 0.2e-12, RESOLUTION, STEP_CAP).unwrap();
        search.record(&[(-0.2e-12, fail()), (0.2e-12, pass())]).unwrap();
        assert_eq!(search.next(), Next::Done(0.2e-12));
        assert!(search.record(&[(0.0, pass())]).is_err());
    }

    #[test]
    fn flip_flop_rules_and_the_kinds_not_built() {
        assert_eq!(rule(Storage::FlipFlop, CheckKind::Setup).unwrap(), Rule::Arrive);
        assert_eq!(rule(Storage::FlipFlop, CheckKind::Recovery).unwrap(), Rule::Arrive);
        assert_eq!(rule(Storage::FlipFlop, CheckKind::PulseWidth).unwrap(), Rule::Arrive);
        assert_eq!(rule(Storage::FlipFlop, CheckKind::Hold).unwrap(), Rule::Arrive);
        assert_eq!(rule(Storage::FlipFlop, CheckKind::Removal).unwrap(), Rule::Keep);
        assert!(rule(Storage::Latch, CheckKind::Setup).is_err());
        assert!(rule(Storage::ClockGate, CheckKind::Hold).is_err());
    }

    // a nominal search's steps, as the study keeps them
    // Q captures below the edge, later as the release nears it, and stays above
    fn removal(edge: f64) -> impl Fn(f64) -> Judged {
        move |x: f64| {
            let observed = match x >= edge {
                true => Observed { before: 0.0, end: 0.0, extreme: 0.0, delay: None },
                false => Observed { before: 0.0, end: VDD, extreme: VDD, delay: Some(SETTLED + TAU * (1.0 + 5e-12 / (edge - x)).ln()) },
            };
            judge(Rule::Keep, 0, VDD, Some(SETTLED), &observed).unwrap()
        }
    }

    fn nominal_steps(judged: impl Fn(f64) -> Judged) -> (f64, Vec<(f64, Judged)>) {
        let mut search = Bisection::new(-1000e-12, 1000e-12).unwrap();
        let mut tried = Vec::new();
        let result = run(&mut search, |x| {
            let one = judged(x);
            tried.push((x, one));
            one
        });
        (result.unwrap(), tried)
    }

    fn placing(rule: Rule, reference: f64, tried: &[(f64, Judged)], shift: f64, known: Vec<(f64, Judged)>) -> Placing {
        Placing {
            curve: Curve::fit(rule, tried, DEGRADE * SETTLED, reference - RESOLUTION / 2.0).unwrap(),
            rule,
            reference,
            reference_limit: DEGRADE * SETTLED,
            shift,
            limit: DEGRADE * SETTLED,
            assumed: (-1000e-12, 1000e-12),
            known,
        }
    }

    #[test]
    fn curves_keep_monotone_steps_and_read_in_the_log_of_the_pushout() {
        let step = |x: f64, pushout: f64| (x * 1e-12, Judged { verdict: Verdict::Pass, margin: None, pushout: Some(pushout * 1e-12) });
        // the step at 30 ps breaks the fall and the one at 40 ps lies under the floor
        let tried = [step(10.0, 40.0), step(30.0, 12.0), step(25.0, 5.0), step(40.0, 0.5), (50e-12, pass())];
        let curve = Curve::fit(Rule::Arrive, &tried, 20e-12, 0.0).unwrap();
        assert_eq!(curve.points.len(), 2);
        assert_eq!(curve.fitted, None);
        assert!((curve.arrival(40e-12).unwrap() - 10e-12).abs() < 1e-18);
        assert!((curve.arrival((40e-12_f64 * 5e-12).sqrt()).unwrap() - 17.5e-12).abs() < 1e-18);
        // past the largest pushout by its reach, below the least by its own, and no further
        assert!(curve.arrival(159e-12).is_some());
        assert!(curve.arrival(161e-12).is_none());
        assert!(curve.arrival(3.4e-12).is_some());
        assert!(curve.arrival(3.3e-12).is_none());
        assert!(curve.arrival(0.0).is_none());
        assert!(curve.arrival(f64::NAN).is_none());
        assert!(Curve::fit(Rule::Arrive, &tried[..1], 20e-12, 0.0).is_none());

        // a keep rule's captures push out as the arrival rises toward its edge
        let keep = [step(-10.0, 2.0), step(-2.0, 30.0), step(1.0, 50.0)];
        let curve = Curve::fit(Rule::Keep, &keep, 20e-12, 0.0).unwrap();
        assert_eq!(curve.points.len(), 2, "the step past the edge is left out");
        assert!((curve.arrival(30e-12).unwrap() + 2e-12).abs() < 1e-18);
        assert!((curve.arrival(16e-12).unwrap() + 20f64.sqrt() * 1e-12).abs() < 1e-18);
        // toward the edge without end, down the tail only by the reach
        assert!(curve.arrival(300e-12).unwrap() < 0.0);
        assert!(curve.arrival(1.2e-12).is_none());
        assert!(Curve::fit(Rule::Arrive, &keep[..2], 20e-12, 0.0).is_none());
    }

    #[test]
    fn a_regeneration_curve_is_fitted_from_four_steps_or_more() {
        // tau 43 ps, k 5.4 ps, m 100 ps, steps on both sides of a 20 ps limit
        let (tau, k, m) = (43e-12, 5.4e-12, 100e-12);
        let at = |x: f64| (x, Judged { verdict: Verdict::Pass, margin: None, pushout: Some(tau * (1.0 + k / (x - m)).ln()) });
        let tried: Vec<(f64, Judged)> = [101.0, 104.0, 108.0, 116.0, 140.0].iter().map(|x| at(x * 1e-12)).collect();
        let curve = Curve::fit(Rule::Arrive, &tried, 20e-12, 0.0).unwrap();
        let (fitted_m, fitted_k, fitted_tau) = curve.fitted.unwrap();
        assert!((fitted_m - m).abs() < 0.01e-12 && (fitted_k - k).abs() < 0.01e-12 && (fitted_tau - tau).abs() < 0.05e-12, "{:?}", curve.fitted);
        let limit = m + k / (20e-12 / tau).exp_m1();
        assert!((curve.arrival(20e-12).unwrap() - limit).abs() < 0.01e-12);
        // down the tail to the floor, and not below it
        assert!(curve.arrival(1.2e-12).is_some());
        assert!(curve.arrival(0.9e-12).is_none());
        // three steps do not pin the form down
        assert_eq!(Curve::fit(Rule::Arrive, &tried[..3], 20e-12, 0.0).unwrap().fitted, None);

        // a keep rule's curve near its edge: the log of the distance falls linearly with the pushout
        let edge = 171.16e-12;
        let keep = |x: f64| (x, Judged { verdict: Verdict::Fail, margin: None, pushout: Some(tau * (65e-12 / (edge - x)).ln()) });
        let tried: Vec<(f64, Judged)> = [142.24, 160.02, 168.91].iter().map(|x| keep(x * 1e-12)).collect();
        let curve = Curve::fit(Rule::Keep, &tried, 20e-12, edge).unwrap();
        for x in [150.0e-12, 170.48e-12, 171.0e-12] {
            let pushout = tau * (65e-12 / (edge - x)).ln();
            assert!((curve.arrival(pushout).unwrap() - x).abs() < 1e-16, "{} ps", x * 1e12);
        }
    }

    #[test]
    fn placed_samples_close_within_six_transients() {
        let nominal = Pushout::new(EDGE, 5.4e-12);
        let (result, tried) = nominal_steps(|x| nominal.judge(x));
        assert_on_edge(&nominal, result);

        let mut transients = 0;
        let mut count = 0;
        for i in 0..41 {
            for scale in [4e-12, 5.4e-12, 7e-12] {
                let sample = Pushout::new(EDGE + (i as f64 - 20.0) * 1e-12, scale);
                let settled = vec![(1000e-12, sample.judge(1000e-12))];
                let mut search = Placed::new(placing(Rule::Arrive, result, &tried, 0.0, settled)).unwrap();
                let found = run(&mut search, |x| sample.judge(x)).unwrap();
                assert_on_edge(&sample, found);
                transients += 1 + search.steps();
                count += 1;
            }
        }
        let mean = transients as f64 / count as f64;
        assert!(mean <= 6.0, "{:.2} transients a sample", mean);
    }

    #[test]
    fn a_sample_60_ps_from_nominal_still_closes() {
        let nominal = Pushout::new(EDGE, 5.4e-12);
        let (result, tried) = nominal_steps(|x| nominal.judge(x));
        for offset in [-60e-12, 60e-12] {
            let sample = Pushout::new(EDGE + offset, 5.4e-12);
            let settled = vec![(1000e-12, sample.judge(1000e-12))];
            let mut search = Placed::new(placing(Rule::Arrive, result, &tried, 0.0, settled)).unwrap();
            let found = run(&mut search, |x| sample.judge(x)).unwrap();
            assert_on_edge(&sample, found);
            assert!(search.steps() <= 10, "{} ps off: {} steps", offset * 1e12, search.steps());
        }
    }

    #[test]
    fn samples_hundreds_of_picoseconds_out_close_within_the_cap() {
        let nominal = Pushout::new(EDGE, 5.4e-12);
        let (result, tried) = nominal_steps(|x| nominal.judge(x));
        for offset in [-400e-12, -250e-12, 250e-12, 400e-12] {
            let sample = Pushout::new(EDGE + offset, 5.4e-12);
            let settled = vec![(1000e-12, sample.judge(1000e-12))];
            let mut search = Placed::new(placing(Rule::Arrive, result, &tried, 0.0, settled)).unwrap();
            let found = run(&mut search, |x| sample.judge(x)).unwrap();
            assert_on_edge(&sample, found);
            assert!(search.steps() < STEP_CAP - 4, "{} ps off: {} steps", offset * 1e12, search.steps());
        }
    }

    #[test]
    fn a_first_step_outside_the_bracket_falls_back_to_halving() {
        let nominal = Pushout::new(EDGE, 5.4e-12);
        let (result, tried) = nominal_steps(|x| nominal.judge(x));
        let settled = vec![(1000e-12, nominal.judge(1000e-12))];
        let mut search = Placed::new(placing(Rule::Arrive, result, &tried, -1500e-12, settled)).unwrap();
        // the failing end of the assumed bracket first, as a bisection does
        assert_eq!(tried_steps(&search), vec![-1000e-12]);
        let found = run(&mut search, |x| nominal.judge(x)).unwrap();
        assert_on_edge(&nominal, found);
        assert_eq!(search.effort().secant, 0);
        assert_eq!(search.steps(), search.effort().halving);
    }

    #[test]
    fn placed_removal_samples_close_from_the_failing_side() {
        let (result, tried) = nominal_steps(removal(EDGE));
        assert!(result >= EDGE && result - EDGE <= RESOLUTION);
        let mut transients = 0;
        for i in 0..21 {
            let edge = EDGE + (i as f64 - 10.0) * 2e-12;
            let settled = vec![(-1000e-12, removal(edge)(-1000e-12))];
            let mut search = Placed::new(placing(Rule::Keep, result, &tried, 0.0, settled)).unwrap();
            // the first step lies where Q still captures
            assert!(tried_steps(&search)[0] < result);
            let found = run(&mut search, removal(edge)).unwrap();
            assert!(found >= edge && found - edge <= RESOLUTION, "{} ps against {} ps", found * 1e12, edge * 1e12);
            transients += 1 + search.steps();
        }
        assert!(transients as f64 / 21.0 <= 6.0, "{} transients over 21 samples", transients);
    }

    #[test]
    fn a_placement_whose_first_step_lands_on_the_failing_side_still_closes() {
        let nominal = Pushout::new(EDGE, 5.4e-12);
        let (result, tried) = nominal_steps(|x| nominal.judge(x));
        for offset in [3e-12, 8e-12, 30e-12] {
            // a later sample, and one placed without its settled step
            let sample = Pushout::new(EDGE + offset, 5.4e-12);
            for known in [vec![(1000e-12, sample.judge(1000e-12))], Vec::new()] {
                let mut search = Placed::new(placing(Rule::Arrive, result, &tried, 0.0, known)).unwrap();
                let first = tried_steps(&search)[0];
                assert_eq!(sample.judge(first).verdict, Verdict::Fail, "{} ps off", offset * 1e12);
                let found = run(&mut search, |x| sample.judge(x)).unwrap();
                assert_on_edge(&sample, found);
                assert_eq!(search.effort().wrong_first, 1);
                assert!(search.steps() <= 8, "{} ps off: {} steps", offset * 1e12, search.steps());
            }
        }
        // a first step on its aimed side is not counted
        let mut search = Placed::new(placing(Rule::Arrive, result, &tried, 0.0, Vec::new())).unwrap();
        run(&mut search, |x| nominal.judge(x)).unwrap();
        assert_eq!(search.effort().wrong_first, 0);
    }

    #[test]
    fn a_keep_search_that_creeps_doubles_its_lead() {
        // the sample's captures push out far less near its edge than the
        // nominal's do, so each reading places the edge just past the step
        let capture = |edge: f64, scale: f64| {
            move |x: f64| {
                let observed = match x >= edge {
                    true => Observed { before: 0.0, end: 0.0, extreme: 0.0, delay: None },
                    false => Observed { before: 0.0, end: VDD, extreme: VDD, delay: Some(SETTLED + scale * (1.0 + 5e-12 / (edge - x)).ln()) },
                };
                judge(Rule::Keep, 0, VDD, Some(SETTLED), &observed).unwrap()
            }
        };
        let (result, tried) = nominal_steps(capture(EDGE, TAU));
        let edge = EDGE + 12e-12;
        let sample = capture(edge, 4.0 * TAU);
        let mut search = Placed::new(placing(Rule::Keep, result, &tried, 0.0, Vec::new())).unwrap();
        let mut steps = Vec::new();
        let found = run(&mut search, |x| {
            steps.push(x);
            sample(x)
        })
        .unwrap();
        assert!(found >= edge && found - edge <= RESOLUTION, "{} ps against {} ps", found * 1e12, edge * 1e12);
        // once the first step and three closing steps have failed, each lead
        // over the last failing end is at least 2, 4, 8 ... half resolutions
        let failing: Vec<f64> = steps.iter().copied().take_while(|&x| x < edge).collect();
        assert!(failing.len() >= 5, "{:?}", steps);
        for (run, pair) in failing.windows(2).enumerate().skip(3) {
            let lead = 0.98 * RESOLUTION * 2f64.powi(run as i32 - 2);
            assert!(pair[1] - pair[0] >= lead - 1e-18, "step {} leads by {} ps: {:?}", run + 1, (pair[1] - pair[0]) * 1e12, steps);
        }
        assert!(search.steps() <= 12, "{} steps: {:?}", search.steps(), steps);
    }

    #[test]
    fn keep_samples_hundreds_of_picoseconds_out_close_within_the_cap() {
        let (result, tried) = nominal_steps(removal(EDGE));
        for offset in [-400e-12, -250e-12, 250e-12, 400e-12] {
            let edge = EDGE + offset;
            let mut search = Placed::new(placing(Rule::Keep, result, &tried, 0.0, Vec::new())).unwrap();
            let found = run(&mut search, removal(edge)).unwrap();
            assert!(found >= edge && found - edge <= RESOLUTION, "{} ps against {} ps", found * 1e12, edge * 1e12);
            assert!(search.steps() < STEP_CAP - 4, "{} ps off: {} steps", offset * 1e12, search.steps());
        }
    }

    #[test]
    fn a_placed_search_refuses_a_pass_below_a_fail() {
        let nominal = Pushout::new(EDGE, 5.4e-12);
        let (result, tried) = nominal_steps(|x| nominal.judge(x));
        let settled = vec![(1000e-12, nominal.judge(1000e-12))];
        let mut search = Placed::new(placing(Rule::Arrive, result, &tried, 0.0, settled.clone())).unwrap();
        let first = tried_steps(&search)[0];
        let error = search.record(&[(first, fail())]).map(|_| ()).and_then(|_| {
            let next = tried_steps(&search);
            search.record(&next.iter().map(|&x| (x, pass())).collect::<Vec<_>>())
        });
        assert!(error.is_ok(), "{:?}", error);
        assert!(search.record(&[(0.0, pass())]).is_err());
        assert!(Placed::new(Placing { limit: 0.0, ..placing(Rule::Arrive, result, &tried, 0.0, settled) }).is_err());
    }
}
