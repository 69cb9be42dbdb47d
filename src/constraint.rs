use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use crate::cell::{parse_step, Arc, ArcKind, CheckStimulus, Edge};
use crate::deck::{farads, max_step, seconds, Check, Deck, Setting, Timeline, WindowRule, SWEEP_MARK};
use crate::error::{Error, Result};
use crate::kit::Purpose;
use crate::measure::{self, at_level};
use crate::run::{Output, Runner, Spent};
use crate::search::{self, Bisection, CheckKind, Curve, Judged, Next, Observed, Placed, Placing, Rule, Search, Secant, Storage, Verdict, DEGRADE};
use crate::liberty::read::Table as ReferenceTable;
use crate::montecarlo::{ConstraintSlice, ConstraintStatistics};
use crate::liberty::write::{ConstraintGroup, Table};
use crate::window::Windows;

/// Output load of every constraint and pulse-width step: the third load
/// index of the kit's delay grid (4.32 fF).
pub const CHECK_LOAD: f64 = 4.319059e-15;

/// A search step's window is this many settled delays after its last ramp.
pub const STEP_DELAYS: f64 = 1.5;

/// A Monte Carlo sample's settled-delay window is this much longer than the
/// nominal one, for samples slower than the nominal cell.
pub const SAMPLED_SETTLE: f64 = 1.5;

/// The quickest pulse the nominal search tries; it cannot reach the input
/// threshold for long enough to move any storage node.
pub const NARROWEST_PULSE: f64 = 1e-12;

/// Time step ceilings of search steps and settled-delay transients, as
/// chosen by the step survey (doc: Constraints and pulse widths, Step).
pub const STEP_CEILING: Ceiling = Ceiling::Fixed(5e-12);
pub const SETTLE_CEILING: Ceiling = Ceiling::Fixed(5e-12);

pub fn check_kind(arc: &Arc) -> Result<CheckKind> {
    let timing = arc.timing_type.as_str();
    Ok(match arc.kind {
        ArcKind::Pulse if timing == "min_pulse_width" => CheckKind::PulseWidth,
        ArcKind::Constraint if timing.starts_with("setup_") => CheckKind::Setup,
        ArcKind::Constraint if timing.starts_with("hold_") => CheckKind::Hold,
        ArcKind::Constraint if timing.starts_with("recovery_") => CheckKind::Recovery,
        ArcKind::Constraint if timing.starts_with("removal_") => CheckKind::Removal,
        _ => return Err(Error::Kit(format!("arc {}: no search for timing type {}", arc.label(), timing))),
    })
}

/// Edge of the related pin that a constraint is checked against.
fn related_edge(arc: &Arc) -> Result<Edge> {
    if arc.timing_type.ends_with("_rising") {
        Ok(Edge::Rise)
    } else if arc.timing_type.ends_with("_falling") {
        Ok(Edge::Fall)
    } else {
        Err(Error::Kit(format!("arc {}: timing type {} names no clock edge", arc.label(), arc.timing_type)))
    }
}

/// One table point of one check: the arc and check by their places in the
/// cell, the grid indices, and the two input transitions (equal for a pulse).
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub arc: usize,
    pub check: usize,
    pub index_1: usize,
    pub index_2: usize,
    pub related: f64,
    pub constrained: f64,
}

/// How long a step runs after its last ramp.
#[derive(Debug, Clone, Copy)]
pub enum Window {
    /// the settled-delay transient: the measured output window, stretched
    Settle(f64),
    /// a search step: this many seconds of settled delay
    Step(f64),
}

/// What a step's text measures, and where.
#[derive(Debug, Clone)]
pub struct StepPlan {
    pub x: f64,
    pub checks: Vec<Check>,
    pub end: f64,
    pub settle: bool,
    timeline: Timeline,
}

/// Largest time step of a transient: from the quicker output edge, as in
/// the delay decks, or a fixed one.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Ceiling {
    Edge,
    Fixed(f64),
}

impl Ceiling {
    pub fn parse(word: &str) -> Result<Ceiling> {
        if word == "edge" {
            return Ok(Ceiling::Edge);
        }
        match word.strip_suffix("ps").and_then(|number| number.parse::<f64>().ok()) {
            Some(ps) if ps.is_finite() && ps > 0.0 => Ok(Ceiling::Fixed(ps * 1e-12)),
            _ => Err(Error::Kit(format!("no time step ceiling {:?}: edge or a number of ps such as 5ps", word))),
        }
    }

    pub fn name(self) -> String {
        match self {
            Ceiling::Edge => "edge".into(),
            Ceiling::Fixed(seconds) => format!("{}ps", seconds * 1e12),
        }
    }
}

/// Everything a check's steps share.
pub struct Checker<'a> {
    pub setting: &'a Setting<'a>,
    pub windows: &'a Windows,
    pub storage: Storage,
    /// ceiling of search steps, and of the settled-delay transient
    pub step_ceiling: Ceiling,
    pub settle_ceiling: Ceiling,
}

/// The level an output keeps or reaches, and the pin it is measured from.
struct Levels<'a> {
    output: &'a str,
    new: u8,
    measure_pin: &'a str,
    measure_edge: Edge,
}

impl<'a> Checker<'a> {
    pub fn new(setting: &'a Setting<'a>, windows: &'a Windows, storage: Storage) -> Checker<'a> {
        Checker { setting, windows, storage, step_ceiling: STEP_CEILING, settle_ceiling: SETTLE_CEILING }
    }

    pub fn arc(&self, point: &Point) -> Result<(&'a Arc, &'a CheckStimulus)> {
        let arc = self.setting.cell.arcs.get(point.arc).ok_or_else(|| Error::Kit(format!("no arc {}", point.arc)))?;
        let check = arc.checks.get(point.check).ok_or_else(|| Error::Kit(format!("arc {} has no check {}", arc.label(), point.check)))?;
        Ok((arc, check))
    }

    pub fn rule(&self, point: &Point) -> Result<Rule> {
        let (arc, _) = self.arc(point)?;
        search::rule(self.storage, check_kind(arc)?)
    }

    fn levels(&self, point: &Point) -> Result<Levels<'a>> {
        let (arc, check) = self.arc(point)?;
        let (output, &old) = check.before.iter().next().ok_or_else(|| Error::Kit(format!("arc {}: no output level", arc.label())))?;
        let after = check.after[output];
        let rule = self.rule(point)?;
        let expected = match rule {
            Rule::Arrive => 1 - old,
            Rule::Keep => old,
        };
        if after != expected {
            return Err(Error::Kit(format!("arc {} {} check: {} ends at {}, which its rule does not allow", arc.label(), check.edge.name(), output, after)));
        }
        let (measure_pin, measure_edge) = match arc.kind {
            ArcKind::Pulse => (arc.pin.as_str(), check.measure.unwrap()),
            _ => (arc.related_pin.as_str(), related_edge(arc)?),
        };
        Ok(Levels { output, new: 1 - old, measure_pin, measure_edge })
    }

    /// Input threshold crossing of an edge, from its start.
    fn threshold_time(&self, edge: Edge, transition: f64) -> f64 {
        let share = match edge {
            Edge::Rise => self.setting.thresholds.input_rise,
            Edge::Fall => 1.0 - self.setting.thresholds.input_fall,
        };
        let driver = &self.setting.driver;
        let times = driver.edge_times(transition);
        let k = driver.voltages.iter().position(|&v| v >= share).unwrap_or(driver.voltages.len() - 1).max(1);
        let (v0, v1) = (driver.voltages[k - 1], driver.voltages[k]);
        times[k - 1] + (times[k] - times[k - 1]) * (share - v0) / (v1 - v0)
    }

    /// Whether a point's settled delay serves the other constrained
    /// transitions of its row: it must be timed from the related pin, as a
    /// flip-flop's clock to output is, and not follow a recovery check's
    /// asynchronous pin. On dfrtp_2 at tt a 1.5 ns RESET_B release far ahead
    /// of the clock still moved the settled delay by 0.36 ps against a 10 ps
    /// one, and recovery's limit at slow RESET_B ramps lies where Q's delay
    /// hardly moves with the arrival, so the shared delay moved the slice's
    /// recovery table by up to 4.5 ps; setup and hold of D moved by at most
    /// 0.47 ps, inside a search's resolution.
    pub fn shares_settled(&self, point: &Point) -> bool {
        match (self.arc(point), self.levels(point)) {
            (Ok((arc, _)), Ok(levels)) => levels.measure_pin == arc.related_pin && !matches!(check_kind(arc), Ok(CheckKind::Recovery)),
            _ => false,
        }
    }

    /// Window after the inputs' last ramp for the settled-delay transient.
    pub fn settle_window(&self, point: &Point) -> Result<f64> {
        let levels = self.levels(point)?;
        let edge = if levels.new == 1 { Edge::Rise } else { Edge::Fall };
        self.windows.measured(levels.measure_pin, levels.output, edge, CHECK_LOAD)
    }

    /// The arrival far from the constraint on each side: the inputs' ramps
    /// lie apart by the inner nodes' window. Returns (failing, passing).
    pub fn bracket(&self, point: &Point) -> Result<(f64, f64)> {
        let (arc, _) = self.arc(point)?;
        let driver = &self.setting.driver;
        let internal = self.windows.internal()?;
        if arc.kind == ArcKind::Pulse {
            let settle = self.settle_window(point)?;
            return Ok((NARROWEST_PULSE, driver.full_swing(point.related) + settle));
        }
        let far = driver.full_swing(point.related) + driver.full_swing(point.constrained) + internal;
        Ok((-far, far))
    }

    /// The arrival of the settled-delay transient: the new level is clocked
    /// in with every input settled long before the edge that moves it.
    pub fn settled_arrival(&self, point: &Point) -> Result<f64> {
        let (fail, pass) = self.bracket(point)?;
        Ok(match self.rule(point)? {
            Rule::Arrive => pass,
            Rule::Keep => fail,
        })
    }

    /// One step's inputs at arrival `x`.
    pub fn plan(&self, point: &Point, x: f64, window: Window) -> Result<StepPlan> {
        let (arc, check) = self.arc(point)?;
        let setting = self.setting;
        let driver = &setting.driver;
        let mut timeline = Timeline::new(setting.corner.vdd, &check.start);
        let mut checks = Vec::new();
        for text in &check.prepare {
            let step = parse_step(text).ok_or_else(|| Error::Deck(format!("bad step {:?}", text)))?;
            setting.prepare(&mut timeline, &step, CHECK_LOAD, WindowRule::Measured(self.windows), &mut checks)?;
        }
        let ready = timeline.now;
        let levels = self.levels(point)?;

        let (first_start, measure_start, last_end) = if arc.kind == ArcKind::Pulse {
            if x <= 0.0 {
                return Err(Error::Deck(format!("arc {}: a pulse of {} s", arc.label(), x)));
            }
            let first = check.edge;
            let second = if first == Edge::Rise { Edge::Fall } else { Edge::Rise };
            let back = ready + self.threshold_time(first, point.related) + x - self.threshold_time(second, point.related);
            if back <= ready {
                return Err(Error::Deck(format!("arc {}: a pulse of {} s turns back before it starts", arc.label(), x)));
            }
            timeline.pulse_at(driver, &arc.pin, first.final_level(), point.related, ready, Some(back - ready))?;
            let measure_start = if levels.measure_edge == first { ready } else { back };
            (ready, measure_start, back + driver.full_swing(point.related))
        } else {
            let clock_edge = related_edge(arc)?;
            let clock_cross = self.threshold_time(clock_edge, point.related);
            let data_cross = self.threshold_time(check.edge, point.constrained);

            // the constrained pin's crossing, from the clock's
            let offset = match check_kind(arc)? {
                CheckKind::Setup | CheckKind::Recovery => -x,
                _ => x,
            };
            let data_from_clock = clock_cross + offset - data_cross;
            let clock_start = ready - data_from_clock.min(0.0);
            let data_start = clock_start + data_from_clock;
            timeline.drive_at(driver, &arc.related_pin, clock_edge.final_level(), point.related, clock_start)?;
            timeline.drive_at(driver, &arc.pin, check.edge.final_level(), point.constrained, data_start)?;
            let last = (clock_start + driver.full_swing(point.related)).max(data_start + driver.full_swing(point.constrained));
            (clock_start.min(data_start), clock_start, last)
        };
        let end = last_end
            + match window {
                Window::Settle(length) => length,
                Window::Step(settled) => STEP_DELAYS * settled,
            };
        timeline.marks = (first_start, measure_start);
        let settle = matches!(window, Window::Settle(_));
        Ok(StepPlan { x, checks, end, settle, timeline })
    }

    /// The `alter`, `tran`, `meas` and `echo` lines of one step. Each value
    /// prints as `prefix NAME VALUE`, and a crossing that never happened as
    /// `prefix delay none`, so that a failing arrival is no ngspice error.
    pub fn step_text(&self, point: &Point, plan: &StepPlan, prefix: &str) -> Result<String> {
        let (arc, check) = self.arc(point)?;
        let levels = self.levels(point)?;
        let rule = self.rule(point)?;
        let vdd = self.setting.corner.vdd;
        let thresholds = &self.setting.thresholds;
        let output = levels.output.to_lowercase();
        let ceiling = if plan.settle { self.settle_ceiling } else { self.step_ceiling };
        let step = match ceiling {
            Ceiling::Edge => self.edge_ceiling(levels.measure_pin, levels.output)?,
            Ceiling::Fixed(step) => step,
        };
        let (first_start, measure_start) = plan.timeline_marks();

        let mut text = String::new();
        writeln!(text, "* {} {} check at {} and {}, arrival {}", arc.label(), check.edge.name(), seconds(point.related), seconds(point.constrained), seconds(plan.x)).unwrap();
        for input in self.setting.cell.inputs() {
            writeln!(text, "alter @v{}[pwl] = [ {} ]", input.name.to_lowercase(), plan.timeline.pwl(&input.name)).unwrap();
        }
        // the transient runs a little past the end, where `find` reads the output
        writeln!(text, "tran 1p {} 0 {}", seconds(plan.end + 2e-12), seconds(step)).unwrap();

        // arrive rules look from the measured edge, keep rules from the first edge
        let from = match rule {
            Rule::Arrive => measure_start,
            Rule::Keep => first_start,
        };
        let (input_level, input_word) = match levels.measure_edge {
            Edge::Rise => (thresholds.input_rise * vdd, "rise"),
            Edge::Fall => (thresholds.input_fall * vdd, "fall"),
        };
        let (output_level, output_word, extreme, compare) = match levels.new {
            1 => (thresholds.output_rise * vdd, "rise", "max", ">"),
            _ => (thresholds.output_fall * vdd, "fall", "min", "<"),
        };
        let measure_pin = levels.measure_pin.to_lowercase();
        writeln!(text, "meas tran before find v({output}) at={}", seconds(from)).unwrap();
        writeln!(text, "meas tran end find v({output}) at={}", seconds(plan.end)).unwrap();
        writeln!(text, "meas tran extreme {extreme} v({output}) from={} to={}", seconds(from), seconds(plan.end)).unwrap();
        writeln!(text, "echo \"{prefix} before $&before\"").unwrap();
        writeln!(text, "echo \"{prefix} end $&end\"").unwrap();
        writeln!(text, "echo \"{prefix} extreme $&extreme\"").unwrap();
        writeln!(text, "if extreme {compare} {output_level}").unwrap();
        writeln!(text, "meas tran delay trig v({measure_pin}) val={input_level} td={} {input_word}=1 targ v({output}) val={output_level} td={} {output_word}=1", seconds(measure_start), seconds(from)).unwrap();
        writeln!(text, "echo \"{prefix} delay $&delay\"").unwrap();
        writeln!(text, "else").unwrap();
        writeln!(text, "echo \"{prefix} delay none\"").unwrap();
        writeln!(text, "end").unwrap();
        for (j, check) in plan.checks.iter().enumerate() {
            let pin = check.output.to_lowercase();
            writeln!(text, "meas tran check{j} find v({pin}) at={}", seconds(check.time)).unwrap();
            writeln!(text, "echo \"{prefix} check{j} $&check{j}\"").unwrap();
            if check.level.is_none() {
                writeln!(text, "meas tran hold{j} find v({pin}) at={}", seconds(check.start)).unwrap();
                writeln!(text, "echo \"{prefix} hold{j} $&hold{j}\"").unwrap();
            }
        }
        writeln!(text, "destroy all").unwrap();
        Ok(text)
    }

    /// Largest time step: the quicker output edge from the measured pin at
    /// the step's load, split as a delay transient's is.
    fn edge_ceiling(&self, related: &str, output: &str) -> Result<f64> {
        let raw = self.windows.quickest_transition(related, output, CHECK_LOAD)?;
        let thresholds = &self.setting.thresholds;
        let swing = (thresholds.slew_upper_rise - thresholds.slew_lower_rise).min(thresholds.slew_upper_fall - thresholds.slew_lower_fall);
        Ok(max_step(raw / swing))
    }

    /// What one step measured, after its preparation checks.
    pub fn observe(&self, plan: &StepPlan, values: &BTreeMap<String, Option<f64>>) -> std::result::Result<Observed, String> {
        let vdd = self.setting.corner.vdd;
        let number = |name: &str| -> std::result::Result<f64, String> {
            match values.get(name) {
                Some(Some(value)) => Ok(*value),
                Some(None) => Err(format!("{} printed no value", name)),
                None => Err(format!("{} was never printed", name)),
            }
        };
        measure::check_preparation(&plan.checks, vdd, |j, name| number(&format!("{name}{j}")))?;
        let delay = match values.get("delay") {
            Some(value) => *value,
            None => return Err("delay was never printed".into()),
        };
        Ok(Observed { before: number("before")?, end: number("end")?, extreme: number("extreme")?, delay })
    }
}

impl StepPlan {
    fn timeline_marks(&self) -> (f64, f64) {
        self.timeline.marks
    }
}

/// Values printed by a round deck: by unit, then by step within the unit,
/// then by name. `none` is a crossing that never happened.
pub type RoundValues = BTreeMap<usize, BTreeMap<usize, BTreeMap<String, Option<f64>>>>;

/// Reads the `ogsigma UNIT STEP NAME VALUE` and `ogsigma UNIT seed ARC SEED`
/// lines of a round deck. Seeds come back by unit and arc.
pub fn parse_round(deck: &Path, stdout: &str) -> Result<(RoundValues, BTreeMap<(usize, usize), u64>)> {
    let fail = |message: String| Error::Measure { deck: deck.to_path_buf(), message };
    let mut values = RoundValues::new();
    let mut seeds = BTreeMap::new();
    for line in stdout.lines() {
        let Some(fields) = measure::result_words(line).map_err(fail)? else {
            continue;
        };
        let unit: usize = fields.first().and_then(|word| word.parse().ok()).ok_or_else(|| fail(format!("bad unit in {:?}", line)))?;
        if fields.get(1) == Some(&"seed") {
            let (Some(arc), Some(seed)) = (fields.get(2).and_then(|w| w.parse().ok()), fields.get(3).and_then(|w| w.parse().ok())) else {
                return Err(fail(format!("bad seed line {:?}", line)));
            };
            seeds.insert((unit, arc), seed);
            continue;
        }
        let [_, step, name, value] = fields.as_slice() else {
            return Err(fail(format!("result line {:?} is not UNIT STEP NAME VALUE", line)));
        };
        let step: usize = step.parse().map_err(|_| fail(format!("bad step number in {:?}", line)))?;
        let value = match *value {
            "none" if *name == "delay" => None,
            text => {
                let number: f64 = text.parse().map_err(|_| fail(format!("unparsed value in {:?}", line)))?;
                if !number.is_finite() {
                    return Err(fail(format!("{} is {}", name, number)));
                }
                Some(number)
            }
        };
        let slot = values.entry(unit).or_default().entry(step).or_default();
        if slot.insert(name.to_string(), value).is_some() {
            return Err(fail(format!("unit {} step {}: {} printed twice", unit, step, name)));
        }
    }
    Ok((values, seeds))
}

/// One search: a table point, and for Monte Carlo its sample.
pub struct Task {
    pub point: usize,
    pub sample: Option<usize>,
    pub rule: Rule,
    pub old: u8,
    pub settled: Option<f64>,
    pub search: Option<Box<dyn Search + Send>>,
    pub result: Option<f64>,
    /// search steps run, each one transient
    pub steps: usize,
    /// this task's share of the settled transient that its group ran
    pub settled_share: f64,
    pub tried: Vec<(f64, Judged)>,
}

impl Task {
    pub fn new(point: usize, sample: Option<usize>, rule: Rule, old: u8) -> Task {
        Task { point, sample, rule, old, settled: None, search: None, result: None, steps: 0, settled_share: 0.0, tried: Vec::new() }
    }

    /// Transients spent, the settled one by share.
    pub fn transients(&self) -> f64 {
        self.steps as f64 + self.settled_share
    }

    fn known(&self, x: f64) -> Option<Judged> {
        self.tried.iter().find(|(value, _)| *value == x).map(|(_, judged)| *judged)
    }

    /// A closed search, for placing others on its curve.
    pub fn reference(&self) -> Result<Reference> {
        match (self.result, self.settled) {
            (Some(result), Some(settled)) => Ok(Reference { rule: self.rule, result, settled, tried: self.tried.clone() }),
            _ => Err(Error::Search(format!("point {} has no closed search to place others on", self.point))),
        }
    }
}

/// A closed search whose steps place other searches.
#[derive(Debug, Clone)]
pub struct Reference {
    pub rule: Rule,
    pub result: f64,
    pub settled: f64,
    pub tried: Vec<(f64, Judged)>,
}

impl Reference {
    /// A search of `task` placed on this one's curve, moved by `shift`;
    /// without a curve to read, a secant from the moved result.
    pub fn place(&self, task: &Task, checker: &Checker, point: &Point, shift: f64) -> Result<Box<dyn Search + Send>> {
        let settled = task.settled.ok_or_else(|| Error::Search(format!("point {} is placed before its settled delay", task.point)))?;
        let resolution = sample_resolution(point);
        let Some(curve) = Curve::fit(self.rule, &self.tried, DEGRADE * self.settled, self.result - search::RESOLUTION / 2.0) else {
            return Ok(Box::new(Secant::with_limits(self.result + shift, search::SAMPLE_HALF_BRACKET, resolution, search::STEP_CAP)?));
        };
        let placing = Placing {
            curve,
            rule: self.rule,
            reference: self.result,
            reference_limit: DEGRADE * self.settled,
            shift,
            limit: DEGRADE * settled,
            assumed: checker.bracket(point)?,
            known: task.tried.clone(),
        };
        Ok(Box::new(Placed::with_limits(placing, resolution, search::STEP_CAP)?))
    }
}

/// How a study starts each search once the settled delays are known.
pub trait Start {
    fn start(&self, task: &Task, checker: &Checker, point: &Point) -> Result<Box<dyn Search + Send>>;

    /// The search of task `index`, or none while it waits on another task
    /// of its row (`row`, the tasks of `rows` that hold it).
    fn start_among(&self, index: usize, row: &[usize], tasks: &[Task], checker: &Checker, points: &[Point]) -> Result<Option<Box<dyn Search + Send>>> {
        let _ = row;
        let task = &tasks[index];
        self.start(task, checker, &points[task.point]).map(Some)
    }
}

/// Nominal searches halve a bracket checked at both ends.
pub struct Nominal;

impl Start for Nominal {
    fn start(&self, _task: &Task, checker: &Checker, point: &Point) -> Result<Box<dyn Search + Send>> {
        let (fail, pass) = checker.bracket(point)?;
        Ok(Box::new(Bisection::new(fail, pass)?))
    }
}

/// Monte Carlo searches are placed on the nominal curve of their point,
/// moved by what the same sample's closed searches of its row predict.
pub struct Sampled {
    pub references: Vec<Reference>,
    /// by check and related transition, the share of a sample's settled
    /// deviation that its constraint follows, once known
    shares: std::sync::Mutex<BTreeMap<(usize, usize, u64), f64>>,
}

/// Which way a constraint moves when the clock stage switches late: setup
/// and recovery lead the clock and need less, hold and removal follow it and
/// need more. A pulse width has no such reading.
pub fn clock_sign(kind: CheckKind) -> f64 {
    match kind {
        CheckKind::Setup | CheckKind::Recovery => -1.0,
        CheckKind::Hold | CheckKind::Removal => 1.0,
        CheckKind::PulseWidth => 0.0,
    }
}

/// The share of the settled delay's spread over samples at one related
/// transition that the related ramp adds to the spread at the quickest: the
/// clock stage's own part, which moves a constraint one for one, where the
/// rest of the settled delay moves it hardly at all.
pub fn clock_share(here: &[f64], quickest: &[f64]) -> Result<f64> {
    let variance = |values: &[f64]| crate::stats::sample_sigma(values).map(|sigma| sigma * sigma).map_err(Error::Search);
    let (here, quickest) = (variance(here)?, variance(quickest)?);
    if here <= 0.0 {
        return Ok(0.0);
    }
    Ok((1.0 - quickest / here).clamp(0.0, 1.0))
}

impl Sampled {
    pub fn new(references: Vec<Reference>) -> Sampled {
        Sampled { references, shares: Default::default() }
    }

    fn reference(&self, point: usize) -> Result<&Reference> {
        self.references.get(point).ok_or_else(|| Error::Search(format!("no nominal search for point {}", point)))
    }

    /// The sample's deviation from nominal at a point, drawn through its own
    /// results at the quicker constrained ramps of the row: one of them
    /// moves the curve, two extrapolate along the ramp, because a threshold
    /// mismatch shifts a ramp's crossing in proportion to its transition.
    /// The quickest point of a row is moved by `lead`, its settled reading.
    pub fn predicted_shift(&self, before: &[(f64, f64)], point: &Point, lead: f64) -> f64 {
        match before {
            [] => lead,
            [(_, deviation)] => *deviation,
            [.., (first, low), (second, high)] if second > first => high + (high - low) * (point.constrained - second) / (second - first),
            [.., (_, deviation)] => *deviation,
        }
    }

    /// The move of a row's quickest point: the sample's settled deviation
    /// times the clock's share of it, signed by the check. Over 50 samples
    /// of dfrtp_2 at tt at a 1.5 ns clock, setup and recovery moved by -0.99
    /// and -1.14 ps and hold and removal by 0.94 and 0.95 ps a ps of settled
    /// deviation (62 ps to 88 ps of sigma, 8 ps to 12.5 ps left after the
    /// move), and removal by 0.12 ps a ps at 0.01 ns, where the whole move
    /// left 11.7 ps against 6.7 ps without it.
    fn lead(&self, index: usize, tasks: &[Task], checker: &Checker, points: &[Point]) -> Result<f64> {
        let task = &tasks[index];
        let point = &points[task.point];
        let sign = clock_sign(check_kind(checker.arc(point)?.0)?);
        let Some(settled) = task.settled else {
            return Err(Error::Search(format!("point {} is placed before its settled delay", task.point)));
        };
        if sign == 0.0 || task.sample.is_none() {
            return Ok(0.0);
        }
        let key = (point.arc, point.check, point.related.to_bits());
        let known = self.shares.lock().unwrap().get(&key).copied();
        let share = match known {
            Some(share) => share,
            None => {
                let share = self.share(key, tasks, points)?;
                self.shares.lock().unwrap().insert(key, share);
                share
            }
        };
        Ok(sign * share * (settled - self.reference(task.point)?.settled))
    }

    /// The clock's share at one check and related transition, from every
    /// sample's settled deviation there and at the check's quickest related
    /// transition in the study; none where that is the quickest itself.
    fn share(&self, (arc, check, related): (usize, usize, u64), tasks: &[Task], points: &[Point]) -> Result<f64> {
        let mine = |task: &&Task| points[task.point].arc == arc && points[task.point].check == check && task.sample.is_some();
        let quickest = tasks.iter().filter(mine).map(|task| points[task.point].related).min_by(f64::total_cmp);
        let Some(quickest) = quickest.filter(|quickest| quickest.to_bits() != related) else {
            return Ok(0.0);
        };
        let deviations = |at: f64| -> Result<Vec<f64>> {
            let mut seen = BTreeSet::new();
            let mut values = Vec::new();
            for task in tasks.iter().filter(mine).filter(|task| points[task.point].related == at) {
                // a sample's settled delay is shared along its row, so each counts once
                if seen.insert(task.sample) {
                    let settled = task.settled.ok_or_else(|| Error::Search(format!("point {} sample {:?} has no settled delay", task.point, task.sample)))?;
                    values.push(settled - self.reference(task.point)?.settled);
                }
            }
            Ok(values)
        };
        clock_share(&deviations(f64::from_bits(related))?, &deviations(quickest)?)
    }
}

impl Start for Sampled {
    fn start(&self, task: &Task, checker: &Checker, point: &Point) -> Result<Box<dyn Search + Send>> {
        let _ = (task, checker, point);
        Err(Error::Search("a Monte Carlo search starts among the other tasks of its study".into()))
    }

    fn start_among(&self, index: usize, row: &[usize], tasks: &[Task], checker: &Checker, points: &[Point]) -> Result<Option<Box<dyn Search + Send>>> {
        let task = &tasks[index];
        let point = &points[task.point];
        let place = row.iter().position(|&other| other == index).ok_or_else(|| Error::Search(format!("task {} is not in its own row", index)))?;
        let mut before = Vec::new();
        for &other in &row[..waits_on(place, row.len())] {
            let Some(result) = tasks[other].result else {
                return Ok(None);
            };
            let at = &points[tasks[other].point];
            before.push((at.constrained, result - self.reference(tasks[other].point)?.result));
        }
        let lead = match before.is_empty() {
            true => self.lead(index, tasks, checker, points)?,
            false => 0.0,
        };
        let shift = self.predicted_shift(&before, point, lead);
        self.reference(task.point)?.place(task, checker, point, shift).map(Some)
    }
}

/// A Monte Carlo search closes its bracket to this share of the point's
/// slower ramp, and never finer than a nominal search. Constraint sigma grows
/// with the ramps, by at least 17 ps a nanosecond of the slower one over
/// dfrtp_2's 3 by 3 sigma tables at tt, so the coarser bracket adds at most
/// 0.03% to a sigma there. Twice this share moved removal's sigma at
/// (0.01 ns, 1.5 ns) by 1.03% against a 0.25 ps search of the same 50
/// samples, past the 1% that a coarser bracket may move it.
pub const SAMPLE_RESOLUTION_SHARE: f64 = 1e-3;

pub fn sample_resolution(point: &Point) -> f64 {
    (SAMPLE_RESOLUTION_SHARE * point.related.max(point.constrained)).max(search::RESOLUTION)
}

/// How many of the quicker points of its row a sample's search at `place`
/// waits for: none for the quickest, the quickest for the middle ones, and
/// all of them for the slowest, which is extrapolated from the nearest two.
/// A row so runs in three stages whatever its length, because each stage
/// costs its rounds' model loads.
pub fn waits_on(place: usize, length: usize) -> usize {
    match place {
        0 => 0,
        _ if place + 1 == length => place,
        _ => 1,
    }
}

/// The failing and passing ends of a closed search: its highest failing
/// arrival below its result, and its result.
pub fn bracket(task: &Task) -> Result<(f64, f64)> {
    let pass = task.result.ok_or_else(|| Error::Search(format!("point {} sample {:?} has an open search", task.point, task.sample)))?;
    let fail = task.tried.iter().filter(|(x, judged)| judged.verdict == Verdict::Fail && *x < pass).map(|(x, _)| *x).max_by(f64::total_cmp);
    fail.map(|fail| (fail, pass)).ok_or_else(|| Error::Search(format!("point {} sample {:?}: no failing arrival below {:.3} ps", task.point, task.sample, pass * 1e12)))
}

/// Table points searched around a value predicted from the first wave.
pub struct Predicted {
    /// by point, the neighbour and the shift from its result
    pub placements: BTreeMap<usize, (Reference, f64)>,
}

impl Start for Predicted {
    fn start(&self, task: &Task, _checker: &Checker, _point: &Point) -> Result<Box<dyn Search + Send>> {
        let (reference, shift) = self.placements.get(&task.point).ok_or_else(|| Error::Search(format!("no neighbour predicted point {}", task.point)))?;
        Ok(Box::new(Secant::with_limits(reference.result + shift, PREDICTED_HALF_BRACKET, search::RESOLUTION, search::STEP_CAP)?))
    }
}

/// Half width of a second-wave point's first bracket around its prediction.
/// The pushout curve of another table point is no guide to a point's own
/// (a slow RESET_B ramp adds to removal's pushout about one for one), so
/// these searches close by secant or halving.
pub const PREDICTED_HALF_BRACKET: f64 = 8e-12;

/// Where a round deck's models and seeds come from.
pub struct Models<'a> {
    pub purpose: Purpose,
    /// the seed of sample 0 of each arc, by its place in the cell
    pub seeds: &'a BTreeMap<usize, u64>,
}

/// Cost of a study, for the run record.
#[derive(Debug, Default, Clone)]
pub struct StudyCost {
    pub rounds: usize,
    pub decks: usize,
    /// what this run's sessions spent
    pub spent: Spent,
    pub hashes: Vec<(String, String)>,
    /// what the runs that made the decks' outputs spent, from the cache's
    /// records where they came from it
    pub made: Spent,
    /// decks whose cached output has no such record
    pub unrecorded: usize,
}

impl StudyCost {
    pub fn merge(&mut self, other: StudyCost) {
        self.rounds += other.rounds;
        self.decks += other.decks;
        self.spent.add(&other.spent);
        self.hashes.extend(other.hashes);
        self.made.add(&other.made);
        self.unrecorded += other.unrecorded;
    }

    fn add(&mut self, output: &Output, name: &str) {
        self.decks += 1;
        self.spent.add(&output.spent);
        self.hashes.push((name.to_string(), output.hash.clone()));
        match &output.made {
            Some(made) => self.made.add(made),
            None => self.unrecorded += 1,
        }
    }

    /// The cost of the runs that made the decks, for a run record that may
    /// be written from the cache.
    pub fn made_line(&self) -> String {
        let made = &self.made;
        let mut line = format!(
            "The runs that made these {} decks spent {} sessions and {} transients, ngspice core {:.1} s of which model loads {:.1} s",
            self.decks, made.sessions, made.transients, made.core_seconds, made.load_seconds
        );
        if self.unrecorded > 0 {
            line.push_str(&format!(", not counting {} decks whose cached output has no cost record", self.unrecorded));
        }
        line.push_str(&format!("; this run simulated {} of those transients", self.spent.transients));
        line
    }
}

/// Tasks that one settled transient serves: a sample's tasks of one check,
/// stored level and related transition, where `shared` says that no
/// constrained transition moves the settled delay; elsewhere (a latch's D
/// to Q, recovery) each point has its own.
/// Each group is led by the task whose point has the quickest constrained
/// transition, then the lowest point index; only that task runs the
/// transient.
pub fn settle_groups(points: &[Point], tasks: &[Task], shared: impl Fn(&Point) -> bool) -> Vec<Vec<usize>> {
    rows(points, tasks, |task| task.settled.is_none(), |point| !shared(point))
}

/// The tasks of each sample, check, stored level and related transition
/// that `keep` takes, and of each constrained transition too where `apart`
/// says so, each row in order of constrained transition, then point index.
pub fn rows(points: &[Point], tasks: &[Task], keep: impl Fn(&Task) -> bool, apart: impl Fn(&Point) -> bool) -> Vec<Vec<usize>> {
    type Key = (Option<usize>, usize, usize, u8, u64, u64);
    let mut groups: BTreeMap<Key, Vec<usize>> = BTreeMap::new();
    for (index, task) in tasks.iter().enumerate().filter(|(_, task)| keep(task)) {
        let point = &points[task.point];
        let constrained = if apart(point) { point.constrained.to_bits() } else { 0 };
        groups.entry((task.sample, point.arc, point.check, task.old, point.related.to_bits(), constrained)).or_default().push(index);
    }
    let mut groups: Vec<Vec<usize>> = groups.into_values().collect();
    for members in &mut groups {
        members.sort_by(|&a, &b| {
            let (first, second) = (&points[tasks[a].point], &points[tasks[b].point]);
            first.constrained.total_cmp(&second.constrained).then(tasks[a].point.cmp(&tasks[b].point)).then(a.cmp(&b))
        });
    }
    groups.sort_by_key(|members| members[0]);
    groups
}

/// The seed of a sampled task, for messages.
fn seed_words(task: &Task, point: &Point, models: &Models) -> String {
    match (task.sample, models.seeds.get(&point.arc)) {
        (Some(sample), Some(base)) => format!(" (seed {})", base + sample as u64),
        _ => String::new(),
    }
}

/// Hands one settled transient's result to every task of its group: the
/// leader keeps the step, the others take its settled delay. A failed
/// transient fails every point of the group.
pub fn share_settled(checker: &Checker, points: &[Point], tasks: &mut [Task], group: &[usize], x: f64, result: StepResult, models: &Models) -> Result<()> {
    let vdd = checker.setting.corner.vdd;
    let leader = group.first().copied().ok_or_else(|| Error::Search("an empty settled group".into()))?;
    let task = &tasks[leader];
    let point = &points[task.point];
    let mut where_ = format!("{}{}", task_label(checker, point, task)?, seed_words(task, point, models));
    if group.len() > 1 {
        let mut served: Vec<(usize, usize)> = group.iter().map(|&index| (points[tasks[index].point].index_1, points[tasks[index].point].index_2)).collect();
        served.sort();
        let served: Vec<String> = served.iter().map(|(index_1, index_2)| format!("({}, {})", index_1, index_2)).collect();
        where_.push_str(&format!(", serving points {}", served.join(" ")));
    }
    let observed = result.map_err(|message| Error::Search(format!("{}: settled transient: {}", where_, message)))?;
    let Some(delay) = observed.delay else {
        return Err(Error::Search(format!("{}: the settled transient never moved the output", where_)));
    };
    if !at_level(observed.end, 1 - task.old, vdd) {
        return Err(Error::Search(format!("{}: output {:.3} V has not settled by the end of the settled transient's window", where_, observed.end)));
    }
    let judged = search::judge(task.rule, task.old, vdd, Some(delay), &observed)?;
    for &index in group {
        tasks[index].settled = Some(delay);
        tasks[index].settled_share = 1.0 / group.len() as f64;
    }
    tasks[leader].tried.push((x, judged));
    Ok(())
}

/// Measures the settled delay of every task that has none, in one deck
/// named `{name}.settled`, one transient a group of `settle_groups`. A search
/// round needs it, but nothing else does, so the settled delays of later
/// studies can run beside earlier ones.
pub fn settle(checker: &Checker, runner: &Runner, points: &[Point], tasks: &mut [Task], models: &Models, name: &str) -> Result<StudyCost> {
    let mut cost = StudyCost::default();
    let groups = settle_groups(points, tasks, |point| checker.shares_settled(point));
    let mut settled_requests = Vec::new();
    for group in &groups {
        let index = group[0];
        let task = &tasks[index];
        let point = &points[task.point];
        let window = checker.settle_window(point)? * if task.sample.is_some() { SAMPLED_SETTLE } else { 1.0 };
        let x = checker.settled_arrival(point)?;
        settled_requests.push((index, x, checker.plan(point, x, Window::Settle(window))?));
    }
    if settled_requests.is_empty() {
        return Ok(cost);
    }
    let results = run_round(checker, runner, points, tasks, &settled_requests, models, &format!("{}.settled", name), &mut cost)?;
    for ((group, (_, x, _)), result) in groups.iter().zip(&settled_requests).zip(results) {
        share_settled(checker, points, tasks, group, *x, result, models)?;
    }
    Ok(cost)
}

/// Runs every task to its result: first each settled delay not yet known,
/// then rounds of search steps, one deck a round and template.
pub fn run_tasks(checker: &Checker, runner: &Runner, points: &[Point], tasks: &mut [Task], start: &dyn Start, models: &Models, name: &str) -> Result<StudyCost> {
    let mut cost = settle(checker, runner, points, tasks, models, name)?;
    let vdd = checker.setting.corner.vdd;
    let rows = rows(points, tasks, |_| true, |_| false);
    let mut row_of = vec![0; tasks.len()];
    for (number, members) in rows.iter().enumerate() {
        for &index in members {
            row_of[index] = number;
        }
    }

    // search rounds
    let mut round = 0;
    loop {
        // a task whose row has not yet given its placement waits
        for index in 0..tasks.len() {
            if tasks[index].search.is_none() && tasks[index].result.is_none() {
                let search = start.start_among(index, &rows[row_of[index]], tasks, checker, points)?;
                tasks[index].search = search;
            }
        }
        let waiting = tasks.iter().filter(|task| task.search.is_none() && task.result.is_none()).count();

        let mut closed = false;
        let mut requests = Vec::new();
        let mut known = Vec::new();
        for (index, task) in tasks.iter_mut().enumerate() {
            if task.result.is_some() {
                continue;
            }
            let Some(search) = task.search.as_mut() else {
                continue;
            };
            match search.next() {
                Next::Done(value) => {
                    task.result = Some(value);
                    closed = true;
                }
                Next::Try(values) => {
                    for x in values {
                        let point = &points[task.point];
                        if let Some(judged) = task.known(x) {
                            known.push((index, x, judged));
                        } else if checker.arc(point)?.0.kind == ArcKind::Pulse && x < checker.setting.driver.full_swing(point.related) {
                            // a pulse must reach the rail, as in the kit's tables
                            known.push((index, x, Judged { verdict: Verdict::Fail, margin: None, pushout: None }));
                        } else {
                            requests.push((index, x, checker.plan(point, x, Window::Step(task.settled.unwrap()))?));
                        }
                    }
                }
            }
        }
        // a search that closed just now may free the searches of its row
        if requests.is_empty() && known.is_empty() {
            match (waiting, closed) {
                (0, _) => break,
                (_, true) => continue,
                _ => return Err(Error::Search(format!("{}: {} searches wait on rows that never close", name, waiting))),
            }
        }
        let results = if requests.is_empty() {
            Vec::new()
        } else {
            round += 1;
            run_round(checker, runner, points, tasks, &requests, models, &format!("{}.round{}", name, round), &mut cost)?
        };

        let mut answers: BTreeMap<usize, Vec<(f64, Judged)>> = BTreeMap::new();
        for (index, x, judged) in known {
            answers.entry(index).or_default().push((x, judged));
        }
        for (index, _, _) in &requests {
            tasks[*index].steps += 1;
        }
        for ((index, x, _), result) in requests.iter().zip(results) {
            let task = &tasks[*index];
            let point = &points[task.point];
            let label = task_label(checker, point, task)?;
            let observed = result.map_err(|message| Error::Search(format!("{}: arrival {:.1} ps: {}", label, x * 1e12, message)))?;
            let judged = search::judge(task.rule, task.old, vdd, task.settled, &observed)?;
            answers.entry(*index).or_default().push((*x, judged));
        }
        for (index, results) in answers {
            let task = &mut tasks[index];
            let label = task_label(checker, &points[task.point], task)?;
            let new: Vec<(f64, Judged)> = results.iter().copied().filter(|(x, _)| task.known(*x).is_none()).collect();
            task.tried.extend(new);
            task.search.as_mut().unwrap().record(&results).map_err(|error| Error::Search(format!("{}.round{} decks, {}: {}", name, round, label, error)))?;
        }
    }
    cost.rounds = round;
    Ok(cost)
}

fn task_label(checker: &Checker, point: &Point, task: &Task) -> Result<String> {
    let (arc, check) = checker.arc(point)?;
    let sample = match task.sample {
        Some(sample) => format!(", sample {}", sample),
        None => String::new(),
    };
    Ok(format!("{} {} check at ({}, {}){}", arc.label(), check.edge.name(), point.index_1, point.index_2, sample))
}

type StepResult = std::result::Result<Observed, String>;

/// One round: a deck a template, with every requested step in it, and what
/// each step observed, in request order.
#[allow(clippy::too_many_arguments)]
fn run_round(
    checker: &Checker,
    runner: &Runner,
    points: &[Point],
    tasks: &[Task],
    requests: &[(usize, f64, StepPlan)],
    models: &Models,
    name: &str,
    cost: &mut StudyCost,
) -> Result<Vec<StepResult>> {
    let setting = checker.setting;
    let inputs: Vec<String> = setting.cell.inputs().map(|pin| pin.name.clone()).collect();
    let mut by_template: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (number, (index, _, _)) in requests.iter().enumerate() {
        let point = &points[tasks[*index].point];
        let template = match checker.arc(point)?.0.kind {
            ArcKind::Pulse => "pulse.sp",
            _ => "constraint.sp",
        };
        by_template.entry(template).or_default().push(number);
    }

    let mut decks = Vec::new();
    let mut layouts = Vec::new();
    for (template, numbers) in &by_template {

        // units: one step each, or one sample each with its own seeds
        let mut units: Vec<Vec<usize>> = Vec::new();
        let mut unit_samples: Vec<Option<usize>> = Vec::new();
        for &number in numbers {
            let sample = tasks[requests[number].0].sample;
            match sample {
                Some(_) => match unit_samples.iter().position(|other| *other == sample) {
                    Some(unit) => units[unit].push(number),
                    None => {
                        units.push(vec![number]);
                        unit_samples.push(sample);
                    }
                },
                None => {
                    units.push(vec![number]);
                    unit_samples.push(None);
                }
            }
        }
        let mut blocks = Vec::new();
        for (unit, members) in units.iter().enumerate() {
            let mut text = String::new();
            let mut members = members.clone();
            members.sort_by_key(|&number| points[tasks[requests[number].0].point].arc);
            let mut seeded = None;
            for (step, &number) in members.iter().enumerate() {
                let (index, _, plan) = &requests[number];
                let task = &tasks[*index];
                let point = &points[task.point];
                if let Some(sample) = task.sample {
                    if seeded != Some(point.arc) {
                        let base = models.seeds.get(&point.arc).ok_or_else(|| Error::Kit(format!("no seed for arc {}", point.arc)))?;
                        let seed = base + sample as u64;
                        writeln!(text, "setseed {}", seed).unwrap();
                        writeln!(text, "reset").unwrap();
                        writeln!(text, "echo \"ogsigma {} seed {} {}\"", unit, point.arc, seed).unwrap();
                        seeded = Some(point.arc);
                    }
                }
                text.push_str(&checker.step_text(point, plan, &format!("ogsigma {} {}", unit, step))?);
            }
            if text.is_empty() {
                return Err(Error::Deck(format!("{}: an empty unit", name)));
            }
            blocks.push(text);
        }

        let first = &requests[numbers[0]].2;
        let sources = inputs
            .iter()
            .map(|input| format!("v{} {} 0 pwl({})", input.to_lowercase(), input.to_lowercase(), first.timeline.pwl(input)))
            .collect::<Vec<_>>()
            .join("\n");
        let output = setting.cell.outputs().next().ok_or_else(|| Error::Kit("the cell has no output".into()))?.name.to_lowercase();
        let saves = inputs.iter().map(|input| format!("v({})", input.to_lowercase())).chain([format!("v({})", output)]).collect::<Vec<_>>().join(" ");
        let deck_name = format!("{}.{}", name, template.trim_end_matches(".sp"));
        let title = format!("{} {} steps at {}", setting.cell.name, template.trim_end_matches(".sp"), setting.corner.name);
        let filled = setting.fill(
            template,
            &deck_name,
            &title,
            models.purpose,
            &[("sources", sources), ("output", output), ("load", farads(CHECK_LOAD)), ("saves", saves), ("sweep", SWEEP_MARK.to_string())],
        )?;
        let sampled = unit_samples.iter().any(Option::is_some);
        decks.push(Deck::blocks(deck_name, &filled, blocks, numbers.len(), sampled)?);
        layouts.push(units);
    }

    let outputs = runner.run_all(&decks)?;
    let mut results: Vec<Option<StepResult>> = vec![None; requests.len()];
    for ((deck, output), units) in decks.iter().zip(&outputs).zip(&layouts) {
        cost.add(output, &deck.name);
        let (values, seeds) = parse_round(&output.deck_path, &output.stdout)?;
        for (unit, members) in units.iter().enumerate() {
            let mut members = members.clone();
            members.sort_by_key(|&number| points[tasks[requests[number].0].point].arc);
            for (step, &number) in members.iter().enumerate() {
                let (index, _, plan) = &requests[number];
                let task = &tasks[*index];
                let point = &points[task.point];
                if let Some(sample) = task.sample {
                    let expected = models.seeds[&point.arc] + sample as u64;
                    if seeds.get(&(unit, point.arc)) != Some(&expected) {
                        return Err(Error::Measure { deck: output.deck_path.clone(), message: format!("unit {} did not run seed {}", unit, expected) });
                    }
                }
                let printed = values.get(&unit).and_then(|steps| steps.get(&step)).ok_or_else(|| Error::Measure {
                    deck: output.deck_path.clone(),
                    message: format!("unit {} step {} printed nothing", unit, step),
                })?;
                results[number] = Some(checker.observe(plan, printed).map_err(|message| format!("{} ({})", message, deck.name)));
            }
        }
    }
    Ok(results.into_iter().map(|result| result.expect("every request belongs to one unit")).collect())
}

/// Every table point of the cell's check arcs, related pin transition first
/// and constrained pin transition second: on the kit's axes with the grid's
/// added points where a grid is given, and on the kit's alone otherwise. The
/// reference table must exist either way, with the template variables that
/// are read.
pub fn table_points(cell: &crate::cell::Cell, tables: &[ReferenceTable], grid: Option<&ConstraintStatistics>) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for (arc_index, arc) in cell.arcs.iter().enumerate() {
        if arc.kind == ArcKind::Delay {
            continue;
        }
        for (check_index, check) in arc.checks.iter().enumerate() {
            let kind = format!("{}_constraint", check.edge.name());
            let table = tables
                .iter()
                .find(|table| table.pin == arc.pin && table.related_pin == arc.related_pin && table.timing_type == arc.timing_type && table.kind == kind)
                .ok_or_else(|| Error::Kit(format!("the reference library has no {} table for {}", kind, arc.label())))?;
            let (related, constrained) = match (constraint_axes(table, arc)?, grid) {
                ((related, constrained), Some(grid)) => {
                    let constrained = match constrained {
                        Some(axis) => Some(grid.axis(&arc.timing_type, &axis)?),
                        None => None,
                    };
                    (grid.axis(&arc.timing_type, &related)?, constrained)
                }
                (shipped, None) => shipped,
            };
            for (index_1, &related_transition) in related.iter().enumerate() {
                match &constrained {
                    Some(constrained) => {
                        for (index_2, &constrained_transition) in constrained.iter().enumerate() {
                            points.push(Point { arc: arc_index, check: check_index, index_1, index_2, related: related_transition, constrained: constrained_transition });
                        }
                    }
                    None => points.push(Point { arc: arc_index, check: check_index, index_1, index_2: 0, related: related_transition, constrained: related_transition }),
                }
            }
        }
    }
    Ok(points)
}

/// The related and constrained transition axes of a reference table, by its
/// template's variables.
fn constraint_axes(table: &ReferenceTable, arc: &Arc) -> Result<(Vec<f64>, Option<Vec<f64>>)> {
    let names: Vec<&str> = table.variables.iter().map(String::as_str).collect();
    match (arc.kind, names.as_slice()) {
        (ArcKind::Pulse, ["related_pin_transition"]) => Ok((table.index_1.clone(), None)),
        (ArcKind::Constraint, ["related_pin_transition", "constrained_pin_transition"]) => Ok((table.index_1.clone(), Some(table.index_2.clone()))),
        (ArcKind::Constraint, ["constrained_pin_transition", "related_pin_transition"]) => Ok((table.index_2.clone(), Some(table.index_1.clone()))),
        _ => Err(Error::Kit(format!("{} {} of {}: template variables {:?} are not read", table.template, table.kind, arc.label(), names))),
    }
}

/// Nominal constraint of every point, in two waves. The first row and
/// column of each table, and both ends of a pulse width's axis, are halving
/// searches. Every other point starts from the first point in its row moved
/// by the offset that the first row gives its column, or for a pulse width
/// from the value drawn between its ends.
pub fn nominal_study(checker: &Checker, runner: &Runner, points: &[Point], models: &Models, name: &str) -> Result<(Vec<Task>, StudyCost)> {
    let (tasks, cost, ()) = nominal_study_with(checker, runner, points, &[], models, name, |_| Ok(()))?;
    Ok((tasks, cost))
}

/// As `nominal_study`, and runs `beside` once the first wave is closed,
/// side by side with the second: it gets each first-wave point's search to
/// place others on, none for a second-wave point. The points of `anchored`,
/// such as the sigma points, are searched in the first wave whatever their
/// place in the table, so that each has a halving search's curve to place
/// its samples on.
#[allow(clippy::too_many_arguments)]
pub fn nominal_study_with<T: Send>(
    checker: &Checker,
    runner: &Runner,
    points: &[Point],
    anchored: &[usize],
    models: &Models,
    name: &str,
    beside: impl FnOnce(&[Option<Reference>]) -> Result<T> + Send,
) -> Result<(Vec<Task>, StudyCost, T)> {
    let mut tasks = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let old = *checker.arc(point)?.1.before.values().next().unwrap();
        tasks.push(Task::new(index, None, checker.rule(point)?, old));
    }
    let neighbours = second_wave(points, &checker.setting.cell.arcs, anchored)?;

    // every settled delay at once, so that the second wave opens on a round
    let mut cost = settle(checker, runner, points, &mut tasks, models, name)?;

    // first wave
    let first: Vec<usize> = (0..points.len()).filter(|index| !neighbours.contains_key(index)).collect();
    let mut wave: Vec<Task> = first.iter().map(|&index| std::mem::replace(&mut tasks[index], Task::new(index, None, Rule::Arrive, 0))).collect();
    cost.merge(run_tasks(checker, runner, points, &mut wave, &Nominal, models, name)?);
    for task in wave {
        let index = task.point;
        tasks[index] = task;
    }
    let references: Vec<Option<Reference>> = tasks.iter().map(|task| task.reference().ok()).collect();
    if neighbours.is_empty() {
        let beside = beside(&references)?;
        return Ok((tasks, cost, beside));
    }

    // second wave
    let mut placements = BTreeMap::new();
    for (&index, prediction) in &neighbours {
        let result = |at: usize| tasks[at].result.ok_or_else(|| Error::Search(format!("point {} has no first-wave result", at)));
        let (reference, shift) = match *prediction {
            Prediction::Row { row, column, corner } => (row, result(column)? - result(corner)?),
            Prediction::Between { near, low, high, share } => {
                let value = result(low)? + share * (result(high)? - result(low)?);
                (near, value - result(near)?)
            }
        };
        placements.insert(index, (tasks[reference].reference()?, shift));
    }
    let second: Vec<usize> = neighbours.keys().copied().collect();
    let mut wave: Vec<Task> = second.iter().map(|&index| std::mem::replace(&mut tasks[index], Task::new(index, None, Rule::Arrive, 0))).collect();
    let placed_name = format!("{}.placed", name);
    let (placed, beside) = std::thread::scope(|scope| {
        // a failure on either side stops the pool, so the other ends soon
        let beside = scope.spawn(|| {
            let result = beside(&references);
            if result.is_err() {
                runner.pool().stop();
            }
            result
        });
        let placed = run_tasks(checker, runner, points, &mut wave, &Predicted { placements }, models, &placed_name);
        if placed.is_err() {
            runner.pool().stop();
        }
        (placed, beside.join().expect("the study beside the second wave panicked"))
    });
    let (placed, beside) = match (placed, beside) {
        (Ok(placed), Ok(beside)) => (placed, beside),
        (Err(error), Err(Error::Stopped)) | (Err(Error::Stopped), Err(error)) | (Err(error), Ok(_)) | (Ok(_), Err(error)) => return Err(error),
        (Err(error), Err(_)) => return Err(error),
    };
    for task in wave {
        let index = task.point;
        tasks[index] = task;
    }
    cost.merge(placed);
    Ok((tasks, cost, beside))
}

/// The second-wave points of `predictions`, less the anchored ones. A
/// second-wave point's predictors are all first-wave points, so taking a
/// point out of the second wave leaves every other prediction whole.
pub fn second_wave(points: &[Point], arcs: &[Arc], anchored: &[usize]) -> Result<BTreeMap<usize, Prediction>> {
    let mut neighbours = predictions(points, arcs)?;
    for index in anchored {
        if *index >= points.len() {
            return Err(Error::Search(format!("anchored point {} of {} points", index, points.len())));
        }
        neighbours.remove(index);
    }
    Ok(neighbours)
}

/// How a second-wave point is predicted from first-wave ones.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Prediction {
    /// on the curve of `row`, the first point of its row, moved by the
    /// offset of `column` from `corner` along the first row
    Row { row: usize, column: usize, corner: usize },
    /// a pulse width between its ends, on the curve of the nearer
    Between { near: usize, low: usize, high: usize, share: f64 },
}

/// The second-wave points of a set and how each is predicted; a point
/// whose neighbours are not all in the set is in the first wave. So is the
/// far corner of every table, because a Monte Carlo search is placed on the
/// curve of its point's nominal search, and a second-wave search's steps
/// cluster too near its limit to draw one.
pub fn predictions(points: &[Point], arcs: &[Arc]) -> Result<BTreeMap<usize, Prediction>> {
    let mut at: BTreeMap<(usize, usize, usize, usize), usize> = BTreeMap::new();
    let mut last: BTreeMap<(usize, usize), (usize, usize)> = BTreeMap::new();
    for (index, point) in points.iter().enumerate() {
        at.insert((point.arc, point.check, point.index_1, point.index_2), index);
        let entry = last.entry((point.arc, point.check)).or_default();
        *entry = (entry.0.max(point.index_1), entry.1.max(point.index_2));
    }
    let mut predicted = BTreeMap::new();
    for (index, point) in points.iter().enumerate() {
        let key = |index_1: usize, index_2: usize| at.get(&(point.arc, point.check, index_1, index_2)).copied();
        let arc = arcs.get(point.arc).ok_or_else(|| Error::Kit(format!("no arc {} for a table point", point.arc)))?;
        match arc.kind {
            ArcKind::Pulse => {
                let last = points.iter().filter(|other| other.arc == point.arc && other.check == point.check).map(|other| other.index_1).max().unwrap_or(0);
                if point.index_1 == 0 || point.index_1 == last {
                    continue;
                }
                if let (Some(low), Some(high)) = (key(0, 0), key(last, 0)) {
                    let span = points[high].related - points[low].related;
                    let share = (point.related - points[low].related) / span;
                    let near = if share <= 0.5 { low } else { high };
                    predicted.insert(index, Prediction::Between { near, low, high, share });
                }
            }
            _ => {
                let (last_1, last_2) = last[&(point.arc, point.check)];
                if point.index_1 == 0 || point.index_2 == 0 || (point.index_1 == last_1 && point.index_2 == last_2) {
                    continue;
                }
                if let (Some(row), Some(column), Some(corner)) = (key(point.index_1, 0), key(0, point.index_2), key(0, 0)) {
                    predicted.insert(index, Prediction::Row { row, column, corner });
                }
            }
        }
    }
    Ok(predicted)
}

/// Every sample's constraint at every point, each placed on the nominal
/// curve of its point.
pub fn sampled_study(
    checker: &Checker,
    runner: &Runner,
    points: &[Point],
    references: &[Reference],
    samples: usize,
    models: &Models,
    name: &str,
) -> Result<(Vec<Task>, StudyCost)> {
    let mut tasks = sampled_tasks(checker, points, samples)?;
    let cost = sampled_search(checker, runner, points, references, &mut tasks, models, name)?;
    Ok((tasks, cost))
}

/// The tasks of a Monte Carlo study, sample by sample, whose settled delays
/// `settle` may measure before the nominal searches close.
pub fn sampled_tasks(checker: &Checker, points: &[Point], samples: usize) -> Result<Vec<Task>> {
    let mut tasks = Vec::new();
    for sample in 0..samples {
        for (index, point) in points.iter().enumerate() {
            let old = *checker.arc(point)?.1.before.values().next().unwrap();
            tasks.push(Task::new(index, Some(sample), checker.rule(point)?, old));
        }
    }
    Ok(tasks)
}

/// Runs the tasks of `sampled_tasks` to their results, each search placed
/// on the curve of its point's nominal search.
pub fn sampled_search(checker: &Checker, runner: &Runner, points: &[Point], references: &[Reference], tasks: &mut [Task], models: &Models, name: &str) -> Result<StudyCost> {
    if references.len() != points.len() {
        return Err(Error::Search(format!("{} nominal searches for {} points", references.len(), points.len())));
    }
    let start = Sampled::new(references.to_vec());
    run_tasks(checker, runner, points, tasks, &start, models, name)
}

/// The storage kind whose pass rules a cell's searches use.
pub fn storage(cell: &crate::cell::Cell) -> Result<Storage> {
    match &cell.ff {
        Some(_) => Ok(Storage::FlipFlop),
        None => Err(Error::Kit(format!("{}: no search rules for a cell without an ff group yet", cell.name))),
    }
}

/// Sigma points of the check tables, as indices into `points`.
pub fn sigma_points(points: &[Point], arcs: &[Arc], slice: &ConstraintSlice) -> Result<Vec<usize>> {
    let transitions = |point: &Point| -> Result<Option<(&[f64], &[f64], bool)>> {
        let arc = arcs.get(point.arc).ok_or_else(|| Error::Kit(format!("no arc {} for a sigma point", point.arc)))?;
        let check = arc.checks.get(point.check).ok_or_else(|| Error::Kit(format!("no check {} of {}", point.check, arc.label())))?;
        let pulse = arc.kind == ArcKind::Pulse;
        Ok(slice.transitions(&arc.timing_type, check.edge.name(), pulse).map(|(related, constrained)| (related, constrained, pulse)))
    };
    let mut picked = Vec::new();
    for (index, point) in points.iter().enumerate() {
        if let Some((related, constrained, pulse)) = transitions(point)? {
            if ConstraintStatistics::listed(related, point.related) && (pulse || ConstraintStatistics::listed(constrained, point.constrained)) {
                picked.push(index);
            }
        }
    }

    // every slice transition must be a point of each table it names
    let mut tables: BTreeMap<(usize, usize), &Point> = BTreeMap::new();
    for point in points {
        tables.entry((point.arc, point.check)).or_insert(point);
    }
    for ((arc_index, check), first) in tables {
        let Some((related, constrained, pulse)) = transitions(first)? else {
            continue;
        };
        let arc = &arcs[arc_index];
        let mine: Vec<&Point> = points.iter().filter(|point| point.arc == arc_index && point.check == check).collect();
        for &value in related {
            if !mine.iter().any(|point| ConstraintStatistics::listed(&[value], point.related)) {
                return Err(Error::Kit(format!("slice sigma at {} ns is not a point of the related axis of {}", value, arc.label())));
            }
        }
        for &value in constrained.iter().filter(|_| !pulse) {
            if !mine.iter().any(|point| ConstraintStatistics::listed(&[value], point.constrained)) {
                return Err(Error::Kit(format!("slice sigma at {} ns is not a point of the constrained axis of {}", value, arc.label())));
            }
        }
    }
    Ok(picked)
}

/// A point's table laid out on its kept indices, from one value a point.
fn grid_table(points: &[&Point], values: &[f64]) -> Result<Table> {
    let mut rows: Vec<(usize, f64)> = points.iter().map(|point| (point.index_1, point.related)).collect();
    rows.sort_by_key(|row| row.0);
    rows.dedup_by_key(|row| row.0);
    let pulse = points.iter().all(|point| point.index_2 == 0 && point.related == point.constrained);
    let mut columns: Vec<(usize, f64)> = points.iter().map(|point| (point.index_2, point.constrained)).collect();
    columns.sort_by_key(|column| column.0);
    columns.dedup_by_key(|column| column.0);
    let (width, index_2) = if pulse && columns.len() == 1 { (rows.len(), Vec::new()) } else { (columns.len(), columns.iter().map(|c| c.1).collect()) };
    let mut cells = vec![vec![f64::NAN; if index_2.is_empty() { rows.len() } else { width }]; if index_2.is_empty() { 1 } else { rows.len() }];
    for (point, value) in points.iter().zip(values) {
        let r = rows.iter().position(|row| row.0 == point.index_1).unwrap();
        if index_2.is_empty() {
            cells[0][r] = *value;
        } else {
            let c = columns.iter().position(|column| column.0 == point.index_2).unwrap();
            cells[r][c] = *value;
        }
    }
    if cells.iter().flatten().any(|value| value.is_nan()) {
        return Err(Error::Search("a constraint table has a point with no result".into()));
    }
    Ok(Table { index_1: rows.iter().map(|row| row.1).collect(), index_2, values: cells })
}

/// The larger of two pairings' tables at each entry; both lie on one grid.
pub fn larger_table(a: Table, b: Table) -> std::result::Result<Table, String> {
    if a.index_1 != b.index_1 || a.index_2 != b.index_2 || a.values.len() != b.values.len() || a.values.iter().zip(&b.values).any(|(x, y)| x.len() != y.len()) {
        return Err("the pairings' tables lie on different grids".into());
    }
    let values = a.values.iter().zip(&b.values).map(|(x, y)| x.iter().zip(y).map(|(p, q)| p.max(*q)).collect()).collect();
    Ok(Table { index_1: a.index_1, index_2: a.index_2, values })
}

/// The pairing that gives each point's table value: for every point, the
/// check of its table whose result is largest there, or its own check where
/// the table is searched once.
pub fn deciding_checks(points: &[Point], results: &[f64], arcs: &[Arc]) -> Result<Vec<usize>> {
    let mut largest: BTreeMap<(usize, Edge, usize, usize), (usize, f64)> = BTreeMap::new();
    for (point, &value) in points.iter().zip(results) {
        let arc = arcs.get(point.arc).ok_or_else(|| Error::Kit(format!("no arc {} for a table point", point.arc)))?;
        let check = arc.checks.get(point.check).ok_or_else(|| Error::Kit(format!("no check {} of {}", point.check, arc.label())))?;
        let entry = largest.entry((point.arc, check.edge, point.index_1, point.index_2)).or_insert((point.check, value));
        if value > entry.1 {
            *entry = (point.check, value);
        }
    }
    points.iter().map(|point| Ok(largest[&(point.arc, arcs[point.arc].checks[point.check].edge, point.index_1, point.index_2)].0)).collect()
}

/// One timing group a check arc, from a result for each of its points; a
/// table searched in several pairings keeps the larger at each point.
pub fn groups(checker: &Checker, points: &[Point], results: &[f64], trace: &[String]) -> Result<Vec<ConstraintGroup>> {
    arc_groups(&checker.setting.cell.arcs, points, results, trace)
}

/// As `groups`, from the cell's arcs.
pub fn arc_groups(arcs: &[Arc], points: &[Point], results: &[f64], trace: &[String]) -> Result<Vec<ConstraintGroup>> {
    let mut groups: Vec<ConstraintGroup> = Vec::new();
    for (arc_index, arc) in arcs.iter().enumerate() {
        let mut group = ConstraintGroup {
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            when: arc.when.clone(),
            rise: None,
            fall: None,
            trace: trace.to_vec(),
            sigma: None,
        };
        for edge in [Edge::Rise, Edge::Fall] {
            let checks: Vec<usize> = arc.checks.iter().enumerate().filter(|(_, check)| check.edge == edge).map(|(index, _)| index).collect();
            let mut table: Option<Table> = None;
            for check_index in checks {
                let members: Vec<(&Point, f64)> = points.iter().zip(results).filter(|(point, _)| point.arc == arc_index && point.check == check_index).map(|(point, value)| (point, *value)).collect();
                if members.is_empty() {
                    continue;
                }
                let (picked, values): (Vec<&Point>, Vec<f64>) = members.into_iter().unzip();
                let this = grid_table(&picked, &values)?;
                table = Some(match table {
                    None => this,
                    Some(kept) => larger_table(kept, this).map_err(|message| Error::Search(format!("{} {} tables: {}", arc.label(), edge.name(), message)))?,
                });
            }
            match edge {
                Edge::Rise => group.rise = table,
                Edge::Fall => group.fall = table,
            }
        }
        if group.rise.is_some() || group.fall.is_some() {
            groups.push(group);
        }
    }
    Ok(groups)
}

/// Whether each point is the first of its table's pairings at its place;
/// the others are read into the first's sigma.
pub fn first_pairing(points: &[Point], arcs: &[Arc]) -> Result<Vec<bool>> {
    let mut seen = std::collections::BTreeSet::new();
    points
        .iter()
        .map(|point| {
            let check = arcs.get(point.arc).and_then(|arc| arc.checks.get(point.check)).ok_or_else(|| Error::Kit(format!("no check {} of arc {}", point.check, point.arc)))?;
            Ok(seen.insert((point.arc, check.edge, point.index_1, point.related.to_bits(), point.constrained.to_bits())))
        })
        .collect()
}

/// The sample standard deviation at each point, with n - 1, of each
/// sample's constraint; where a table is searched in several pairings, of
/// each sample's larger pairing at that place, given to every pairing's
/// point.
pub fn paired_sigmas(points: &[Point], tasks: &[Task], samples: usize, arcs: &[Arc]) -> Result<Vec<f64>> {
    let mut values: Vec<Vec<Option<f64>>> = vec![vec![None; samples]; points.len()];
    for task in tasks {
        let sample = task.sample.ok_or_else(|| Error::Search(format!("point {} has a nominal task among the samples", task.point)))?;
        let slot = values.get_mut(task.point).and_then(|row| row.get_mut(sample)).ok_or_else(|| Error::Search(format!("sample {} of point {} lies past {} samples of {} points", sample, task.point, samples, points.len())))?;
        let result = task.result.ok_or_else(|| Error::Search(format!("point {} sample {} has no result", task.point, sample)))?;
        if slot.replace(result).is_some() {
            return Err(Error::Search(format!("point {} has sample {} twice", task.point, sample)));
        }
    }
    let mut places: BTreeMap<(usize, Edge, usize, u64, u64), Vec<usize>> = BTreeMap::new();
    for (index, point) in points.iter().enumerate() {
        let check = arcs.get(point.arc).and_then(|arc| arc.checks.get(point.check)).ok_or_else(|| Error::Kit(format!("no check {} of arc {}", point.check, point.arc)))?;
        places.entry((point.arc, check.edge, point.index_1, point.related.to_bits(), point.constrained.to_bits())).or_default().push(index);
    }
    let mut sigmas = vec![f64::NAN; points.len()];
    for members in places.values() {
        let larger: Vec<f64> = (0..samples)
            .map(|sample| {
                members.iter().map(|&index| values[index][sample].ok_or_else(|| Error::Search(format!("point {} lacks sample {}", index, sample)))).try_fold(f64::NEG_INFINITY, |kept, value| value.map(|value| kept.max(value)))
            })
            .collect::<Result<_>>()?;
        let sigma = crate::stats::sample_sigma(&larger).map_err(Error::Search)?;
        for &index in members {
            sigmas[index] = sigma;
        }
    }
    Ok(sigmas)
}

/// Mean and sigma of one point's constraint over the samples.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PointMoments {
    pub mean: f64,
    /// mean of the samples' bracket middles
    pub middle: f64,
    pub sigma: f64,
    pub steps: f64,
    pub most_steps: f64,
}

pub fn reduce_samples(points: &[Point], tasks: &[Task], samples: usize) -> Result<Vec<PointMoments>> {
    let mut moments = Vec::new();
    for index in 0..points.len() {
        let mine: Vec<&Task> = tasks.iter().filter(|task| task.point == index).collect();
        if mine.len() != samples {
            return Err(Error::Search(format!("point {}: {} samples, not {}", index, mine.len(), samples)));
        }
        let values: Vec<f64> = mine.iter().map(|task| task.result.ok_or_else(|| Error::Search(format!("point {}: a sample has no result", index)))).collect::<Result<_>>()?;
        let steps = mine.iter().map(|task| task.transients()).sum::<f64>() / samples as f64;
        let most_steps = mine.iter().map(|task| task.transients()).max_by(f64::total_cmp).ok_or_else(|| Error::Search(format!("point {} has no sample", index)))?;
        let middles: Vec<f64> = mine.iter().map(|task| bracket(task).map(|(fail, pass)| (fail + pass) / 2.0)).collect::<Result<_>>()?;
        moments.push(PointMoments { mean: crate::stats::mean(&values).map_err(Error::Search)?, middle: crate::stats::mean(&middles).map_err(Error::Search)?, sigma: crate::stats::sample_sigma(&values).map_err(Error::Search)?, steps, most_steps });
    }
    Ok(moments)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::Driver;

    fn ramp() -> Driver {
        Driver { transitions: vec![10e-12, 100e-12], voltages: vec![0.0, 0.5, 1.0], times: vec![vec![0.0, 8e-12, 16e-12], vec![0.0, 80e-12, 160e-12]] }
    }

    #[test]
    fn round_output_parses_and_garbled_lines_fail() {
        let path = Path::new("round.sp");
        let good = "ogsigma 0 seed 2 100000000\nogsigma 0 0 before 0.001\nogsigma 0 0 end 1.79\nogsigma 0 0 delay 2.1E-10\nogsigma 1 0 delay none\n";
        let (values, seeds) = parse_round(path, good).unwrap();
        assert_eq!(seeds[&(0, 2)], 100000000);
        assert_eq!(values[&0][&0]["delay"], Some(2.1e-10));
        assert_eq!(values[&1][&0]["delay"], None);
        for bad in [
            "ogsigma 0 0 before\n",
            "ogsigma 0 0 before abc\n",
            "ogsigma x 0 before 1\n",
            "ogsigma 0 0 end none\n",
            "ogsigma 0 0 end nan\n",
            "ogsigma 0 0 end 1\nogsigma 0 0 end 1\n",
            "ogsigma 0 seed 2\n",
            "Error: measure delay failed!\n",
        ] {
            assert!(parse_round(path, bad).is_err(), "{:?} was read", bad);
        }
    }

    #[test]
    fn pulses_narrower_than_their_ramp_turn_back_early() {
        let start = BTreeMap::from([("CLK".to_string(), 0u8)]);

        // a 20 ps wide high pulse of 16 ps ramps reaches the rail and returns
        let mut wide = Timeline::new(1.8, &start);
        wide.pulse_at(&ramp(), "CLK", 1, 10e-12, 1e-9, Some(20e-12)).unwrap();
        let peak = wide.points["CLK"].iter().map(|point| point.1).fold(0.0, f64::max);
        assert_eq!(peak, 1.8);

        // 8 ps: the ramps meet at 1 ns + 12 ps, where each is 0.75 of the way, by hand
        let mut narrow = Timeline::new(1.8, &start);
        narrow.pulse_at(&ramp(), "CLK", 1, 10e-12, 1e-9, Some(8e-12)).unwrap();
        let points = &narrow.points["CLK"];
        let top = points.iter().copied().fold((0.0, 0.0), |best, point| if point.1 > best.1 { point } else { best });
        assert!((top.0 - 1.012e-9).abs() < 1e-16, "{:?}", points);
        assert!((top.1 - 0.75 * 1.8).abs() < 1e-12, "{:?}", points);
        assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0));
        assert_eq!(points.last().unwrap().1, 0.0);
        assert_eq!(narrow.levels["CLK"], 0);

        // no width, or an edge before the input's last point, is refused
        let mut bad = Timeline::new(1.8, &start);
        assert!(bad.pulse_at(&ramp(), "CLK", 1, 10e-12, 1e-9, Some(0.0)).is_err());
        assert!(bad.drive_at(&ramp(), "CLK", 1, 10e-12, 0.0).is_err());
        assert!(bad.drive_at(&ramp(), "CLK", 0, 10e-12, 1e-9).is_err());
    }

    fn point(arc: usize, check: usize, index_1: usize, index_2: usize, related: f64, constrained: f64) -> Point {
        Point { arc, check, index_1, index_2, related, constrained }
    }

    #[test]
    fn nominal_rounds_split_by_their_own_minimum() {
        let blocks = vec!["ogsigma 0 0 end 1\n".to_string(); 100];
        let nominal = Deck::blocks("round".into(), SWEEP_MARK, blocks.clone(), 100, false).unwrap();
        let sampled = Deck::blocks("round".into(), SWEEP_MARK, blocks.clone(), 100, true).unwrap();
        assert_eq!(nominal.min_range(25), crate::deck::MIN_STEP_RANGE);
        assert_eq!(nominal.min_range(2), 2);
        assert_eq!(sampled.min_range(25), 25);
        // 100 steps over 8 workers: two ranges of 50; 30 steps stay whole
        let pieces = crate::run::plan(std::slice::from_ref(&nominal), 8, 25);
        assert_eq!(pieces.iter().map(|piece| piece.range.len()).collect::<Vec<_>>(), vec![50, 50]);
        let short = Deck::blocks("round".into(), SWEEP_MARK, blocks[..30].to_vec(), 30, false).unwrap();
        assert_eq!(crate::run::plan(&[short], 8, 25).len(), 1);
        assert!(Deck::blocks("empty".into(), SWEEP_MARK, Vec::new(), 0, false).is_err());
    }

    #[test]
    fn grid_tables_lay_points_out_by_their_indices() {
        // four corners of a 3 by 3 grid, given out of order; every value differs
        let points = [point(0, 0, 2, 0, 1.5e-9, 0.01e-9), point(0, 0, 0, 2, 0.01e-9, 1.5e-9), point(0, 0, 0, 0, 0.01e-9, 0.01e-9), point(0, 0, 2, 2, 1.5e-9, 1.5e-9)];
        let refs: Vec<&Point> = points.iter().collect();
        let table = grid_table(&refs, &[3.0, 2.0, 1.0, 4.0]).unwrap();
        assert_eq!(table.index_1, vec![0.01e-9, 1.5e-9]);
        assert_eq!(table.index_2, vec![0.01e-9, 1.5e-9]);
        assert_eq!(table.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);

        // a pulse width keeps one row
        let pulses = [point(1, 0, 2, 0, 1.5e-9, 1.5e-9), point(1, 0, 0, 0, 0.01e-9, 0.01e-9)];
        let refs: Vec<&Point> = pulses.iter().collect();
        let table = grid_table(&refs, &[7.0, 5.0]).unwrap();
        assert!(table.index_2.is_empty());
        assert_eq!(table.values, vec![vec![5.0, 7.0]]);

        // a point short fails
        let refs: Vec<&Point> = points[..3].iter().collect();
        assert!(grid_table(&refs, &[3.0, 2.0, 1.0]).is_err());
    }

    #[test]
    fn a_select_pin_table_keeps_the_larger_pairing_at_each_point_in_either_order() {
        let cell = crate::cell::Cell::load(Path::new("cells/sky130_fd_sc_hd__sdfxtp_1.toml")).unwrap();
        let arc = cell.arcs.iter().position(|arc| arc.pin == "SCE" && arc.timing_type == "setup_rising").unwrap();
        // checks 0 and 1 are the two pairings of the rise table, 2 the first of the fall table
        assert_eq!(cell.arcs[arc].checks[1].name(), "rise (stores 0)");
        let axis = [0.01e-9, 1.5e-9];
        let mut points = Vec::new();
        for check in [0, 1, 2] {
            for (i, &related) in axis.iter().enumerate() {
                for (j, &constrained) in axis.iter().enumerate() {
                    points.push(point(arc, check, i, j, related, constrained));
                }
            }
        }
        // the pairings cross: each is larger at two corners; the fall table has one pairing here
        let first = [5.0, 2.0, 8.0, 1.0];
        let second = [3.0, 4.0, 6.0, 7.0];
        let fall = [9.0, 10.0, 11.0, 12.0];
        for (a, b, expected) in [(first, second, 0), (second, first, 1)] {
            let results: Vec<f64> = a.iter().chain(&b).chain(&fall).copied().collect();
            let groups = arc_groups(&cell.arcs, &points, &results, &[]).unwrap();
            assert_eq!(groups.len(), 1);
            assert_eq!(groups[0].rise.as_ref().unwrap().values, vec![vec![5.0, 4.0], vec![8.0, 7.0]]);
            assert_eq!(groups[0].fall.as_ref().unwrap().values, vec![vec![9.0, 10.0], vec![11.0, 12.0]]);
            // the record names the pairing that gave each entry
            let deciding = deciding_checks(&points, &results, &cell.arcs).unwrap();
            let other = 1 - expected;
            assert_eq!(deciding[..4], [expected, other, expected, other]);
            assert_eq!(deciding[8..], [2, 2, 2, 2]);
        }
        // pairings on different grids fail
        let short = arc_groups(&cell.arcs, &points[..7], &[1.0; 7], &[]);
        assert!(short.is_err());
    }

    fn dfrtp_2() -> crate::cell::Cell {
        crate::cell::Cell::load(Path::new("cells/sky130_fd_sc_hd__dfrtp_2.toml")).unwrap()
    }

    // a 3 by 3 setup table and a 4-point pulse width, both with unequal transitions
    fn setup_and_pulse(cell: &crate::cell::Cell) -> Vec<Point> {
        let setup = cell.arcs.iter().position(|arc| arc.timing_type == "setup_rising").unwrap();
        let pulse = cell.arcs.iter().position(|arc| arc.kind == ArcKind::Pulse).unwrap();
        let axis = [0.01e-9, 0.5e-9, 1.5e-9];
        let mut points = Vec::new();
        for (i, &related) in axis.iter().enumerate() {
            for (j, &constrained) in axis.iter().enumerate() {
                points.push(point(setup, 0, i, j, related, constrained));
            }
        }
        for (i, &related) in [0.01e-9, 0.1e-9, 1.0e-9, 1.5e-9].iter().enumerate() {
            points.push(point(pulse, 0, i, 0, related, related));
        }
        points
    }

    #[test]
    fn a_sample_closes_to_its_slower_ramp_share_and_no_finer_than_a_nominal_search() {
        // 1 ps a nanosecond takes over from 0.5 ps at 0.5 ns
        assert_eq!(sample_resolution(&point(0, 0, 0, 0, 10e-12, 10e-12)), 0.5e-12);
        assert!((sample_resolution(&point(0, 0, 0, 0, 0.5e-9, 10e-12)) - 0.5e-12).abs() < 1e-24);
        assert!(sample_resolution(&point(0, 0, 0, 0, 0.5001e-9, 10e-12)) > 0.5e-12);
        // the slower ramp counts, on either pin
        assert!((sample_resolution(&point(0, 0, 0, 0, 1.5e-9, 0.5e-9)) - 1.5e-12).abs() < 1e-18);
        assert!((sample_resolution(&point(0, 0, 0, 0, 0.5e-9, 1.5e-9)) - 1.5e-12).abs() < 1e-18);
    }

    #[test]
    fn a_sample_is_placed_by_its_own_row() {
        let reference = |result: f64| Reference { rule: Rule::Arrive, result, settled: 200e-12, tried: Vec::new() };
        let sampled = Sampled::new(vec![reference(40e-12), reference(120e-12), reference(140e-12)]);
        let at = |constrained: f64| point(0, 0, 0, 0, 10e-12, constrained);

        // alone, the settled reading; one closed neighbour moves it by its
        // own deviation; two extrapolate along the ramp, by hand:
        // 13 + (13 - 3) * (1.5 - 0.5) / (0.5 - 0.01) = 33.408 ps
        assert_eq!(sampled.predicted_shift(&[], &at(1.5e-9), 2e-12), 2e-12);
        assert_eq!(sampled.predicted_shift(&[(0.01e-9, 3e-12)], &at(1.5e-9), 2e-12), 3e-12);
        let two = sampled.predicted_shift(&[(0.01e-9, 3e-12), (0.5e-9, 13e-12)], &at(1.5e-9), 0.0);
        assert!((two - 33.408163e-12).abs() < 1e-17, "{}", two);
        // the nearest two count, and equal ramps fall back to the nearer one
        let three = sampled.predicted_shift(&[(0.005e-9, -50e-12), (0.01e-9, 3e-12), (0.5e-9, 13e-12)], &at(1.5e-9), 0.0);
        assert_eq!(three, two);
        assert_eq!(sampled.predicted_shift(&[(0.5e-9, 3e-12), (0.5e-9, 13e-12)], &at(1.5e-9), 0.0), 13e-12);
    }

    #[test]
    fn the_clock_s_share_of_the_settled_spread_moves_the_quickest_point() {
        // a check that leads the clock needs less when the clock stage is late
        assert_eq!(clock_sign(CheckKind::Setup), -1.0);
        assert_eq!(clock_sign(CheckKind::Recovery), -1.0);
        assert_eq!(clock_sign(CheckKind::Hold), 1.0);
        assert_eq!(clock_sign(CheckKind::Removal), 1.0);
        assert_eq!(clock_sign(CheckKind::PulseWidth), 0.0);

        // spreads of 3 and 5 (variances 9 and 25), by hand 1 - 9 / 25 = 0.64
        let quick = [-3.0, 3.0, 0.0, 0.0];
        let slow = [-5.0, 5.0, 0.0, 0.0];
        let scale = |values: &[f64], by: f64| values.iter().map(|value| value * by).collect::<Vec<_>>();
        let (quick, slow) = (scale(&quick, (2.0f64 / 3.0).sqrt()), scale(&slow, (2.0f64 / 3.0).sqrt()));
        assert!((clock_share(&slow, &quick).unwrap() - 0.64).abs() < 1e-12);
        // a spread no larger than the quickest's, in either order, gives none
        assert_eq!(clock_share(&quick, &slow).unwrap(), 0.0);
        assert_eq!(clock_share(&quick, &quick).unwrap(), 0.0);
        // a quickest with no spread gives all of it
        assert_eq!(clock_share(&slow, &[1.0, 1.0]).unwrap(), 1.0);
        // fewer than two samples, or a garbled one, fail
        assert!(clock_share(&[1.0], &quick).is_err());
        assert!(clock_share(&slow, &[f64::NAN, 1.0]).is_err());
    }

    #[test]
    fn a_row_waits_on_its_quicker_ramps_in_either_order() {
        // the same row given in both orders: the waiting task is the one at 1.5 ns
        for transitions in [[0.01e-9, 0.5e-9, 1.5e-9], [1.5e-9, 0.5e-9, 0.01e-9]] {
            let points: Vec<Point> = transitions.iter().enumerate().map(|(index, &constrained)| point(0, 0, 0, index, 10e-12, constrained)).collect();
            let mut tasks: Vec<Task> = (0..3).map(|index| Task::new(index, Some(0), Rule::Arrive, 0)).collect();
            let rows = rows(&points, &tasks, |_| true, |_| false);
            assert_eq!(rows.len(), 1);
            let order: Vec<f64> = rows[0].iter().map(|&index| points[tasks[index].point].constrained).collect();
            assert_eq!(order, [0.01e-9, 0.5e-9, 1.5e-9]);
            // every task of a row but the first needs the results before it
            let slowest = rows[0][2];
            let before = |tasks: &[Task]| rows[0][..2].iter().all(|&index| tasks[index].result.is_some());
            assert!(!before(&tasks));
            tasks[rows[0][0]].result = Some(40e-12);
            assert!(!before(&tasks));
            tasks[rows[0][1]].result = Some(120e-12);
            assert!(before(&tasks));
            assert!(tasks[slowest].result.is_none());
        }
        // samples, checks and related ramps split rows
        let points = vec![point(0, 0, 0, 0, 10e-12, 10e-12), point(0, 1, 0, 0, 10e-12, 10e-12), point(0, 0, 1, 0, 0.5e-9, 10e-12)];
        let tasks: Vec<Task> = (0..2).flat_map(|sample| (0..3).map(move |index| Task::new(index, Some(sample), Rule::Arrive, 0))).collect();
        assert_eq!(rows(&points, &tasks, |_| true, |_| false).len(), 6);

        // so do the two stored levels of one check, and a constrained ramp
        // where the delay is timed from the constrained pin
        let points = vec![point(0, 0, 0, 0, 10e-12, 10e-12), point(0, 0, 0, 1, 10e-12, 0.5e-9)];
        let mut tasks: Vec<Task> = (0..2).map(|index| Task::new(index, Some(0), Rule::Arrive, 0)).collect();
        tasks.extend((0..2).map(|index| Task::new(index, Some(0), Rule::Arrive, 1)));
        assert_eq!(rows(&points, &tasks, |_| true, |_| false), vec![vec![0, 1], vec![2, 3]]);
        assert_eq!(settle_groups(&points, &tasks, |_| true), vec![vec![0, 1], vec![2, 3]]);
        assert_eq!(settle_groups(&points, &tasks, |_| false).len(), 4);

        // a row runs in three stages: the quickest, the middle ones after it,
        // the slowest after every other
        let five: Vec<usize> = (0..5).map(|place| waits_on(place, 5)).collect();
        assert_eq!(five, [0, 1, 1, 1, 4]);
        assert_eq!((0..3).map(|place| waits_on(place, 3)).collect::<Vec<_>>(), [0, 1, 2]);
        assert_eq!((0..2).map(|place| waits_on(place, 2)).collect::<Vec<_>>(), [0, 1]);
        assert_eq!(waits_on(0, 1), 0);
    }

    #[test]
    fn the_first_row_and_column_place_the_rest_of_a_table() {
        let cell = dfrtp_2();
        let points = setup_and_pulse(&cell);
        let predicted = predictions(&points, &cell.arcs).unwrap();
        // the 2 by 2 inner block of the table less its far corner, and the 2 inner pulse widths
        assert_eq!(predicted.keys().copied().collect::<Vec<_>>(), [4, 5, 7, 10, 11]);
        assert_eq!(predicted[&5], Prediction::Row { row: 3, column: 2, corner: 0 });
        assert_eq!(predicted[&7], Prediction::Row { row: 6, column: 1, corner: 0 });
        match predicted[&10] {
            Prediction::Between { near, low, high, share } => {
                assert_eq!((near, low, high), (9, 9, 12));
                assert!((share - 0.09 / 1.49).abs() < 1e-12);
            }
            other => panic!("{:?}", other),
        }
        match predicted[&11] {
            Prediction::Between { near, .. } => assert_eq!(near, 12),
            other => panic!("{:?}", other),
        }
        // a point whose row start is missing stays in the first wave
        let partial: Vec<Point> = points.iter().filter(|point| !(point.index_1 == 1 && point.index_2 == 0 && point.arc != points[9].arc)).cloned().collect();
        let predicted = predictions(&partial, &cell.arcs).unwrap();
        assert!(!predicted.values().any(|prediction| matches!(prediction, Prediction::Row { row, .. } if partial[*row].index_1 == 1)));
        assert_eq!(predicted.len(), 3);
        let mut stray = points.clone();
        stray[0].arc = 99;
        assert!(predictions(&stray, &cell.arcs).is_err());
    }

    #[test]
    fn anchored_points_leave_the_second_wave_and_the_rest_stay_predicted() {
        let cell = dfrtp_2();
        let points = setup_and_pulse(&cell);
        let all = second_wave(&points, &cell.arcs, &[]).unwrap();
        assert_eq!(all.keys().copied().collect::<Vec<_>>(), [4, 5, 7, 10, 11]);
        // an inner table point and an inner pulse width, in either order
        for anchored in [[4, 11], [11, 4]] {
            let rest = second_wave(&points, &cell.arcs, &anchored).unwrap();
            assert_eq!(rest.keys().copied().collect::<Vec<_>>(), [5, 7, 10]);
            assert_eq!(rest[&5], all[&5]);
            assert_eq!(rest[&10], all[&10]);
        }
        // a first-wave point anchored changes nothing; one past the points fails
        assert_eq!(second_wave(&points, &cell.arcs, &[0]).unwrap().len(), 5);
        assert!(second_wave(&points, &cell.arcs, &[points.len()]).is_err());
    }

    #[test]
    fn constraint_sigma_lies_on_the_slice_transitions_of_each_table() {
        let cell = dfrtp_2();
        let points = setup_and_pulse(&cell);
        // the end transitions of both axes give the corners of each table and the ends of the pulse width's
        let ends = ConstraintSlice { samples: 50, timing_types: vec!["setup_rising".into(), "min_pulse_width".into()], related_ns: vec![0.01, 1.5], constrained_ns: vec![0.01, 1.5], searched: Vec::new(), pulse_ns: None, block: Vec::new(), cell: Vec::new() };
        assert_eq!(sigma_points(&points, &cell.arcs, &ends).unwrap(), [0, 2, 6, 8, 9, 12]);
        let slice = ConstraintSlice { samples: 50, timing_types: vec!["setup_rising".into()], related_ns: vec![1.5, 0.01], constrained_ns: vec![0.01], searched: Vec::new(), pulse_ns: None, block: Vec::new(), cell: Vec::new() };
        assert_eq!(sigma_points(&points, &cell.arcs, &slice).unwrap(), [0, 6]);
        // a slice transition that is not on the table's axis
        let off = ConstraintSlice { related_ns: vec![0.01, 1.0], ..slice.clone() };
        let error = sigma_points(&points, &cell.arcs, &off).unwrap_err();
        assert!(error.to_string().contains("1 ns is not a point of the related axis"), "{}", error);
        let off = ConstraintSlice { constrained_ns: vec![0.25], ..slice.clone() };
        assert!(sigma_points(&points, &cell.arcs, &off).is_err());
    }

    #[test]
    fn a_block_takes_the_sigma_of_its_own_edge_at_its_own_transitions() {
        use crate::montecarlo::SigmaBlock;
        let cell = dfrtp_2();
        let mut points = setup_and_pulse(&cell);
        // the fall table at the same points, from index 13
        let fall: Vec<Point> = points[..9].iter().map(|point| Point { check: 1, ..point.clone() }).collect();
        points.extend(fall);
        let block = |edge: &str, related: Vec<f64>, constrained: Vec<f64>| SigmaBlock { timing_type: "setup_rising".into(), edge: edge.into(), related_ns: related, constrained_ns: constrained };
        let slice = ConstraintSlice { samples: 50, timing_types: Vec::new(), related_ns: Vec::new(), constrained_ns: Vec::new(), searched: Vec::new(), pulse_ns: None, block: vec![block("rise", vec![0.5, 1.5], vec![0.5, 1.5])], cell: Vec::new() };
        assert_eq!(sigma_points(&points, &cell.arcs, &slice).unwrap(), [4, 5, 7, 8]);
        let fall = ConstraintSlice { block: vec![block("fall", vec![0.01], vec![1.5, 0.01])], ..slice.clone() };
        assert_eq!(sigma_points(&points, &cell.arcs, &fall).unwrap(), [13, 15]);
        // beside the timing type's own transitions, the block takes its edge and the other edge keeps the type's
        let both = ConstraintSlice { timing_types: vec!["setup_rising".into()], related_ns: vec![0.01], constrained_ns: vec![0.01], ..slice.clone() };
        assert_eq!(sigma_points(&points, &cell.arcs, &both).unwrap(), [4, 5, 7, 8, 13]);
        // a block transition off the table's axis fails
        let off = ConstraintSlice { block: vec![block("rise", vec![0.25, 1.5], vec![0.5])], ..slice };
        let error = sigma_points(&points, &cell.arcs, &off).unwrap_err();
        assert!(error.to_string().contains("0.25 ns is not a point of the related axis"), "{}", error);
    }

    #[test]
    fn pulse_width_sigma_lies_on_its_own_transitions() {
        let cell = dfrtp_2();
        let points = setup_and_pulse(&cell);
        let both = vec!["setup_rising".to_string(), "min_pulse_width".to_string()];
        // without pulse_ns a pulse width takes the related transitions
        let slice = ConstraintSlice { samples: 50, timing_types: both, related_ns: vec![0.01, 1.5], constrained_ns: vec![0.01], searched: Vec::new(), pulse_ns: None, block: Vec::new(), cell: Vec::new() };
        assert_eq!(sigma_points(&points, &cell.arcs, &slice).unwrap(), [0, 6, 9, 12]);
        // with them, the pulse width's own, and setup keeps the related ones
        let own = ConstraintSlice { pulse_ns: Some(vec![0.1, 0.01, 1.0]), ..slice.clone() };
        assert_eq!(sigma_points(&points, &cell.arcs, &own).unwrap(), [0, 6, 9, 10, 11]);
        // a pulse transition that is not on the pulse width's axis
        let off = ConstraintSlice { pulse_ns: Some(vec![0.01, 0.5]), ..slice.clone() };
        let error = sigma_points(&points, &cell.arcs, &off).unwrap_err();
        assert!(error.to_string().contains("0.5 ns is not a point of the related axis"), "{}", error);
        // an empty list takes no pulse point; the related axis is not used
        let none = ConstraintSlice { pulse_ns: Some(Vec::new()), ..slice };
        assert_eq!(sigma_points(&points, &cell.arcs, &none).unwrap(), [0, 6]);
    }
}
