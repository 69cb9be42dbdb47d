use crate::error::{Error, Result};
use crate::measure::{RAIL_MARGIN, within};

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
}

/// How a search spent its steps. `steps` counts the two first ends too.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Effort {
    pub steps: usize,
    pub widening: usize,
    pub secant: usize,
    pub halving: usize,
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

    pub fn effort(&self) -> Effort {
        self.effort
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

    pub fn effort(&self) -> Effort {
        self.effort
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
    fn run(search: &mut impl Search, judged: impl Fn(f64) -> Judged) -> Result<f64> {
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
}
