use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::cell::{parse_step, Arc, Cell, Edge, Step, Stimulus};
use crate::corner::Corner;
use crate::error::{Error, Result};
use crate::kit::{Kit, Purpose};
use crate::liberty::read::Header;
use crate::window::{self, EdgeResult, Windows, RAIL_MARGIN, SETTLED_MARGIN};

pub const GENERATOR: &str = concat!("ogsigma ", env!("CARGO_PKG_VERSION"));

/// Input transition of the edges that prepare a state, not the measured one.
pub const PREPARE_TRANSITION: f64 = 50e-12;

/// Input transition of the capacitance deck's ramps.
pub const CAPACITANCE_TRANSITION: f64 = 50e-12;

/// The transient starts from its operating point, so the first edge needs
/// only to keep off t = 0.
const LEAD_TIME: f64 = 0.1e-9;

/// Output edge of a cell at no load, for the calibration run's time step and
/// the capacitance deck; about 20 ps for the hd flip-flops at tt.
const UNLOADED_EDGE: f64 = 20e-12;

/// Time points across the expected output edge.
const POINTS_PER_EDGE: f64 = 20.0;

/// Marks where the sweep goes while a deck is split into its points.
pub(crate) const SWEEP_MARK: &str = "*<ogsigma sweep>";

/// Largest time step of a transient whose quickest measured output edge
/// lasts `edge` from rail to rail: the edge is split into POINTS_PER_EDGE
/// steps, between 1 ps and 10 ps. `meas` interpolates crossings linearly
/// between time points, so a coarser step widens a fast transition: on
/// dfrtp_2 at 1.47 fF, a 10 ps ceiling read the rise transition 3.8% wide and
/// 3 ps read it 0.6% wide (the step survey of the measurement notes, section
/// Time step).
pub fn max_step(edge: f64) -> f64 {
    (edge / POINTS_PER_EDGE).clamp(1e-12, 10e-12)
}

/// How the window after each step is sized.
#[derive(Debug, Clone, Copy)]
pub enum WindowRule<'a> {
    /// Before the cell's edges are known: one long window for every step,
    /// the calibration window times this scale, 1 unless an edge did not
    /// settle in it.
    Calibration(f64),
    /// From the cell's own measured edges.
    Measured(&'a Windows),
    /// Monte Carlo: after a measured edge, from the nominal result of the
    /// same point, and never shorter than the measured window.
    Sampled(&'a Windows, &'a Nominal),
}

/// Nominal delay and transition of each output edge at one point, in the
/// side state that a Monte Carlo deck measures there.
pub type Nominal = BTreeMap<Edge, EdgeResult>;

/// A Monte Carlo window after a measured edge is this many nominal delays
/// and transitions long, counted from the end of the input ramp.
pub const SAMPLED_DELAYS: f64 = 1.5;
pub const SAMPLED_TRANSITIONS: f64 = 2.0;

fn nominal_edge(nominal: &Nominal, edge: Edge) -> Result<&EdgeResult> {
    nominal.get(&edge).ok_or_else(|| Error::Deck(format!("no nominal {} result for a Monte Carlo window", edge.name())))
}

/// Every sample's windows, from the nominal result of its point.
pub fn sampled_window(nominal: &EdgeResult) -> f64 {
    SAMPLED_DELAYS * nominal.delay + SAMPLED_TRANSITIONS * nominal.transition
}

/// Fewest points, or Monte Carlo samples, in one range of a split deck.
/// Every session loads the models once, about 3.7 s of core time at tt,
/// against 0.2 s to 0.5 s a delay transient of dfrtp_2, so a range of 25
/// points spends at most about 40% of its simulation time again on loading.
pub const MIN_RANGE: usize = 25;

/// Fewest samples in one range of a Monte Carlo delay deck. A sample of
/// dfrtp_2 runs 25 points at 0.27 s to 0.45 s each, so ten samples load the
/// models once for about a minute of transients, and shorter ranges let the
/// bulk of a build end together on every worker.
pub const MIN_SAMPLE_RANGE: usize = 10;

/// Fewest steps in one range of a nominal search round. A session loads the
/// models once, about 3.6 s of core time, against 0.07 s to 0.08 s a search
/// step at the 5 ps ceiling, so a range shorter than this spends more on its
/// load than on its steps, and a round's steps are better run in one session.
pub const MIN_STEP_RANGE: usize = 48;

/// The line that every deck prints first in its control block, once
/// ngspice has read the models.
pub const LOADED_MARK: &str = "ogsigma-loaded";

/// Fractions of the supply at which crossings are measured.
#[derive(Debug, Clone, Copy)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &Header) -> Thresholds {
        Thresholds {
            input_rise: header.input_threshold_pct_rise / 100.0,
            input_fall: header.input_threshold_pct_fall / 100.0,
            output_rise: header.output_threshold_pct_rise / 100.0,
            output_fall: header.output_threshold_pct_fall / 100.0,
            slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
            slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
            slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
            slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
            slew_derate: header.slew_derate_from_library,
        }
    }

    fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }
}

/// The input driver: normalized voltage against time for each transition.
#[derive(Debug, Clone)]
pub struct Driver {
    pub transitions: Vec<f64>,
    pub voltages: Vec<f64>,
    pub times: Vec<Vec<f64>>,
}

impl Driver {
    pub fn from_header(header: &Header) -> Result<Driver> {
        let waveform = header
            .driver_waveform
            .as_ref()
            .ok_or_else(|| Error::Deck("the reference header has no normalized_driver_waveform".into()))?;
        let driver = Driver {
            transitions: waveform.transitions.clone(),
            voltages: waveform.voltages.clone(),
            times: waveform.times.clone(),
        };
        driver.check()?;
        Ok(driver)
    }

    fn check(&self) -> Result<()> {
        let increasing = |values: &[f64]| values.windows(2).all(|pair| pair[1] > pair[0]);
        if self.transitions.len() < 2 || !increasing(&self.transitions) {
            return Err(Error::Deck("driver waveform transitions must rise".into()));
        }
        if self.voltages.first() != Some(&0.0) || self.voltages.last() != Some(&1.0) || !increasing(&self.voltages) {
            return Err(Error::Deck("driver waveform voltages must run from 0 to 1".into()));
        }
        if self.times.len() != self.transitions.len()
            || self.times.iter().any(|row| row.len() != self.voltages.len() || !increasing(row))
        {
            return Err(Error::Deck("driver waveform times are not one rising row per transition".into()));
        }
        Ok(())
    }

    /// Times at which the edge reaches each normalized voltage, from its start.
    /// Between listed transitions the times are interpolated; outside they are
    /// extrapolated linearly from the nearest two rows.
    pub fn edge_times(&self, transition: f64) -> Vec<f64> {
        let last = self.transitions.len() - 1;
        let position = self.transitions.iter().position(|&t| t >= transition);
        let (low, high) = match position {
            Some(0) => (0, 1),
            Some(index) => (index - 1, index),
            None => (last - 1, last),
        };
        let (t0, t1) = (self.transitions[low], self.transitions[high]);
        let weight = (transition - t0) / (t1 - t0);
        self.voltages
            .iter()
            .enumerate()
            .map(|(column, _)| {
                let a = self.times[low][column];
                let b = self.times[high][column];
                a + weight * (b - a)
            })
            .collect()
    }

    pub fn full_swing(&self, transition: f64) -> f64 {
        *self.edge_times(transition).last().unwrap()
    }
}

/// Piecewise-linear levels of every input of one transient.
#[derive(Debug, Clone)]
pub(crate) struct Timeline {
    vdd: f64,
    pub(crate) levels: BTreeMap<String, u8>,
    pub(crate) points: BTreeMap<String, Vec<(f64, f64)>>,
    pub(crate) now: f64,
    /// start of the first edge under test and of the edge measured from
    pub(crate) marks: (f64, f64),
}

impl Timeline {
    pub(crate) fn new(vdd: f64, start: &BTreeMap<String, u8>) -> Timeline {
        let points = start
            .iter()
            .map(|(pin, level)| (pin.clone(), vec![(0.0, *level as f64 * vdd)]))
            .collect();
        Timeline { vdd, levels: start.clone(), points, now: LEAD_TIME, marks: (0.0, 0.0) }
    }

    /// Moves one input to a level with an edge that starts now, and moves now
    /// to the end of its ramp. Returns false when the input already sits there.
    fn drive(&mut self, driver: &Driver, pin: &str, level: u8, transition: f64) -> Result<bool> {
        let current = *self
            .levels
            .get(pin)
            .ok_or_else(|| Error::Deck(format!("input {} has no start level", pin)))?;
        if current == level {
            return Ok(false);
        }
        let points = self.points.get_mut(pin).unwrap();
        for (time, fraction) in driver.edge_times(transition).iter().zip(&driver.voltages) {
            let share = if level == 1 { *fraction } else { 1.0 - fraction };
            points.push((self.now + time, share * self.vdd));
        }
        self.now += driver.full_swing(transition);
        self.levels.insert(pin.to_string(), level);
        Ok(true)
    }

    /// An edge that starts at `start`, after every point the input has, and
    /// leaves now where it was.
    pub(crate) fn drive_at(&mut self, driver: &Driver, pin: &str, level: u8, transition: f64, start: f64) -> Result<()> {
        self.pulse_at(driver, pin, level, transition, start, None)
    }

    /// An edge from `start`, and with a width the edge back, started `width`
    /// later so that the 50% crossings lie `width` apart. A pulse narrower
    /// than its ramp is the lower (or, for a low pulse, the higher) of the
    /// two ramps, so it turns back before it reaches the rail.
    pub(crate) fn pulse_at(&mut self, driver: &Driver, pin: &str, level: u8, transition: f64, start: f64, width: Option<f64>) -> Result<()> {
        let current = *self.levels.get(pin).ok_or_else(|| Error::Deck(format!("input {} has no start level", pin)))?;
        if current == level {
            return Err(Error::Deck(format!("input {} already sits at {}", pin, level)));
        }
        let last = self.points[pin].last().map_or(0.0, |point| point.0);
        if start <= last {
            return Err(Error::Deck(format!("an edge of {} at {} s starts before its last point at {} s", pin, start, last)));
        }
        let times = driver.edge_times(transition);
        let ramp = |t: f64, from: f64| -> f64 {
            let local = t - from;
            if local <= 0.0 {
                return 0.0;
            }
            match times.iter().position(|&time| time >= local) {
                None => 1.0,
                Some(0) => driver.voltages[0],
                Some(k) => {
                    let share = (local - times[k - 1]) / (times[k] - times[k - 1]);
                    driver.voltages[k - 1] + share * (driver.voltages[k] - driver.voltages[k - 1])
                }
            }
        };
        // share of the way from the old level toward the new one
        let (shape, mut instants): (Box<dyn Fn(f64) -> f64>, Vec<f64>) = match width {
            None => (Box::new(|t| ramp(t, start)), times.iter().map(|time| start + time).collect()),
            Some(width) if width > 0.0 => {
                let back = start + width;
                let mut instants: Vec<f64> = times.iter().flat_map(|time| [start + time, back + time]).collect();
                instants.sort_by(f64::total_cmp);
                instants.dedup();
                let mut crossings = Vec::new();
                let gap = |t: f64| ramp(t, start) - (1.0 - ramp(t, back));
                for pair in instants.windows(2) {
                    let (a, b) = (gap(pair[0]), gap(pair[1]));
                    if a * b < 0.0 {
                        crossings.push(pair[0] + (pair[1] - pair[0]) * a / (a - b));
                    }
                }
                instants.extend(crossings);
                instants.sort_by(f64::total_cmp);
                (Box::new(move |t| ramp(t, start).min(1.0 - ramp(t, back))), instants)
            }
            Some(width) => return Err(Error::Deck(format!("a pulse on {} of width {} s", pin, width))),
        };
        instants.dedup_by(|a, b| (*a - *b).abs() < 1e-18);
        let vdd = self.vdd;
        let points = self.points.get_mut(pin).unwrap();
        for t in instants {
            // rounding in the instants leaves femtovolts off a rail
            let share = match shape(t) {
                share if share < 1e-9 => 0.0,
                share if share > 1.0 - 1e-9 => 1.0,
                share => share,
            };
            let volts = if level == 1 { share } else { 1.0 - share } * vdd;
            points.push((t, volts));
        }
        if width.is_none() {
            self.levels.insert(pin.to_string(), level);
        }
        Ok(())
    }


    pub(crate) fn pwl(&self, pin: &str) -> String {
        self.points[pin]
            .iter()
            .map(|(time, volts)| format!("{} {}", seconds(*time), volts))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// One measured output edge inside a transient.
#[derive(Debug, Clone)]
pub struct Probe {
    pub side: usize,
    pub output: Edge,
    pub input: Edge,
    pub edge_time: f64,
    pub ramp_end: f64,
    pub end_time: f64,
    pub before: u8,
}

/// An output that a preparation step must leave at a level by the end of its
/// window, or, where the step names none, must hold from its start.
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub output: String,
    pub level: Option<u8>,
    pub start: f64,
    pub time: f64,
}

/// One transient: a grid point of an arc, holding every edge and side state.
#[derive(Debug, Clone)]
pub struct Run {
    pub index_1: usize,
    pub index_2: usize,
    pub transition: f64,
    pub load: f64,
    pub probes: Vec<Probe>,
    pub checks: Vec<Check>,
}

/// One point of a deck to be written: where it lies on the grid and how its
/// windows are sized.
#[derive(Debug, Clone, Copy)]
pub struct PointPlan<'a> {
    pub index_1: usize,
    pub index_2: usize,
    pub transition: f64,
    pub load: f64,
    pub rule: WindowRule<'a>,
}

/// A deck as text around its points, so that any range of points can run
/// as an ngspice session of its own with the same text for each point.
#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub runs: Vec<Run>,
    text: String,
    head: String,
    sweep: Sweep,
    tail: String,
    weight: f64,
}

/// What a deck's sessions split: its points, or its Monte Carlo samples.
#[derive(Debug, Clone)]
enum Sweep {
    Points(Vec<String>),
    Samples { body: String, seed: u64, count: usize },
    /// Texts that each print their own unit number: search steps, or a
    /// Monte Carlo sample's steps after its own `setseed` and `reset`.
    Blocks { blocks: Vec<String>, transients: usize, sampled: bool },
}

impl Deck {
    fn new(name: String, filled: &str, points: Vec<String>, runs: Vec<Run>) -> Result<Deck> {
        if points.len() != runs.len() {
            return Err(Error::Deck(format!("{}: {} points for {} runs", name, points.len(), runs.len())));
        }
        Deck::build(name, filled, Sweep::Points(points), runs)
    }

    fn sampled_deck(name: String, filled: &str, body: String, runs: Vec<Run>, seed: u64, count: usize) -> Result<Deck> {
        Deck::build(name, filled, Sweep::Samples { body, seed, count }, runs)
    }

    pub(crate) fn blocks(name: String, filled: &str, blocks: Vec<String>, transients: usize, sampled: bool) -> Result<Deck> {
        if blocks.is_empty() {
            return Err(Error::Deck(format!("{}: no block to run", name)));
        }
        Deck::build(name, filled, Sweep::Blocks { blocks, transients, sampled }, Vec::new())
    }

    fn build(name: String, filled: &str, sweep: Sweep, runs: Vec<Run>) -> Result<Deck> {
        // every point's text ends in its own newline, so the template's goes
        let (head, tail) = filled
            .split_once(SWEEP_MARK)
            .ok_or_else(|| Error::Deck(format!("{}: the template has no {{sweep}}", name)))?;
        let tail = tail.strip_prefix('\n').unwrap_or(tail);
        let mut deck = Deck { name, text: String::new(), runs, head: head.to_string(), sweep, tail: tail.to_string(), weight: 0.0 };
        deck.text = deck.range_text(0..deck.units())?;
        deck.weight = deck.measure_weight()?;
        Ok(deck)
    }

    #[cfg(test)]
    pub(crate) fn from_points(name: &str, head: &str, points: Vec<String>, tail: &str, runs: Vec<Run>) -> Deck {
        Deck::new(name.to_string(), &format!("{}{}{}", head, SWEEP_MARK, tail), points, runs).unwrap()
    }

    #[cfg(test)]
    pub(crate) fn bare(name: &str, runs: Vec<Run>) -> Deck {
        let points = vec![String::new(); runs.len()];
        Deck::new(name.to_string(), SWEEP_MARK, points, runs).unwrap()
    }

    #[cfg(test)]
    pub(crate) fn bare_sampled(name: &str, runs: Vec<Run>, seed: u64, count: usize) -> Deck {
        Deck::sampled_deck(name.to_string(), SWEEP_MARK, String::new(), runs, seed, count).unwrap()
    }

    #[cfg(test)]
    pub(crate) fn sampled_body(name: &str, body: &str, runs: Vec<Run>, count: usize) -> Result<Deck> {
        Deck::sampled_deck(name.to_string(), SWEEP_MARK, body.to_string(), runs, 1, count)
    }

    pub fn text(&self) -> &str {
        &self.text
    }

    /// What the runner splits: points, or samples of a Monte Carlo deck.
    pub fn units(&self) -> usize {
        match &self.sweep {
            Sweep::Points(points) => points.len(),
            Sweep::Samples { count, .. } => *count,
            Sweep::Blocks { blocks, .. } => blocks.len(),
        }
    }

    /// Transients that one unit runs.
    pub fn transients_per_unit(&self) -> usize {
        match &self.sweep {
            Sweep::Points(_) => 1,
            Sweep::Samples { .. } => self.runs.len(),
            Sweep::Blocks { blocks, transients, .. } => transients.div_ceil(blocks.len()).max(1),
        }
    }

    /// What one unit costs on average, for splitting decks over workers:
    /// the time steps that its transients take at least, each stop time
    /// over its step ceiling, or its transient count where its text holds
    /// no `tran` line. A reset transient of dfrtp_2 runs 4.96 ns at a
    /// 2.17 ps ceiling against 1.45 ns at 1.71 ps for a clock one, and
    /// costs about 2.8 times as much, which a count of transients misses.
    pub fn unit_weight(&self) -> f64 {
        self.weight
    }

    fn measure_weight(&self) -> Result<f64> {
        let units: Vec<&str> = match &self.sweep {
            Sweep::Points(points) => points.iter().map(String::as_str).collect(),
            Sweep::Blocks { blocks, .. } => blocks.iter().map(String::as_str).collect(),
            Sweep::Samples { body, .. } => vec![body.as_str()],
        };
        let mut steps = 0.0;
        let mut found = false;
        for text in &units {
            for line in text.lines() {
                if let Some(rest) = line.trim().strip_prefix("tran ") {
                    steps += tran_steps(rest).map_err(|message| Error::Deck(format!("{}: {:?}: {}", self.name, line, message)))?;
                    found = true;
                }
            }
        }
        Ok(match found {
            true => steps / units.len() as f64,
            false => self.transients_per_unit() as f64,
        })
    }

    /// A Monte Carlo delay deck, whose sessions run for minutes.
    pub fn bulk(&self) -> bool {
        matches!(self.sweep, Sweep::Samples { .. })
    }

    /// The seed of sample 0 of a Monte Carlo deck.
    pub fn seed(&self) -> Option<u64> {
        match &self.sweep {
            Sweep::Points(_) | Sweep::Blocks { .. } => None,
            Sweep::Samples { seed, .. } => Some(*seed),
        }
    }

    /// Fewest units in one range: the steps of a nominal search round and the
    /// samples of a Monte Carlo delay deck take their own minimum, unless the
    /// runner asks for less than its default.
    pub fn min_range(&self, runner: usize) -> usize {
        match &self.sweep {
            Sweep::Blocks { sampled: false, .. } if runner >= MIN_RANGE => MIN_STEP_RANGE,
            Sweep::Samples { .. } if runner >= MIN_RANGE => MIN_SAMPLE_RANGE,
            _ => runner,
        }
    }

    /// Monte Carlo decks spread over every worker.
    pub fn sampled(&self) -> bool {
        match &self.sweep {
            Sweep::Points(_) => false,
            Sweep::Samples { .. } => true,
            Sweep::Blocks { sampled, .. } => *sampled,
        }
    }

    /// Replaces text ahead of the points, where the netlist and sources are.
    pub fn edit_head(&mut self, from: &str, to: &str) {
        self.head = self.head.replace(from, to);
        self.text = self.range_text(0..self.units()).expect("the whole deck is a range");
    }

    /// The deck cut to a range of its points or samples, which keep their
    /// numbers and seeds.
    pub fn range_text(&self, range: std::ops::Range<usize>) -> Result<String> {
        if range.start >= range.end || range.end > self.units() {
            return Err(Error::Deck(format!("{}: no units {:?} in {}", self.name, range, self.units())));
        }
        let middle = match &self.sweep {
            Sweep::Points(points) => points[range].concat(),
            Sweep::Blocks { blocks, .. } => blocks[range].concat(),
            Sweep::Samples { body, seed, .. } => {
                // seeds go in as words, because ngspice prints a vector to six digits
                let seeds: Vec<String> = range.clone().map(|sample| (seed + sample as u64).to_string()).collect();
                let mut text = String::new();
                writeln!(text, "let sample = {}", range.start).unwrap();
                writeln!(text, "foreach seed {}", seeds.join(" ")).unwrap();
                writeln!(text, "setseed $seed").unwrap();
                writeln!(text, "reset").unwrap();
                writeln!(text, "echo \"ogsigma $&sample seed $seed\"").unwrap();
                text.push_str(body);
                writeln!(text, "let sample = sample + 1").unwrap();
                writeln!(text, "end").unwrap();
                text
            }
        };
        Ok(format!("{}{}{}", self.head, middle, self.tail))
    }
}

/// What every deck of one cell at one corner shares.
pub struct Setting<'a> {
    pub kit: &'a Kit,
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub thresholds: Thresholds,
    pub driver: Driver,
    pub templates: &'a Path,
}

impl Setting<'_> {
    fn ports(&self, subckt: &str) -> Result<Vec<String>> {
        let header = subckt.lines().next().unwrap_or("");
        let words: Vec<&str> = header.split_whitespace().collect();
        if words.len() < 3 {
            return Err(Error::Deck(format!("no port list in {:?}", header)));
        }
        Ok(words[2..].iter().map(|port| port.to_string()).collect())
    }

    pub(crate) fn fill(&self, template: &str, name: &str, title: &str, purpose: Purpose, fields: &[(&str, String)]) -> Result<String> {
        let path = self.templates.join(template);
        let mut text = std::fs::read_to_string(&path).map_err(|e| Error::io(&path, e))?;
        let subckt = self.kit.subckt(&self.cell.name)?;
        let ports = self.ports(&subckt)?;
        let common = [
            ("title", title.to_string()),
            ("deck", name.to_string()),
            ("generator", GENERATOR.to_string()),
            ("lib_line", self.kit.lib_line(self.corner, purpose)),
            ("temperature", format!("{}", self.corner.temperature)),
            ("vdd", format!("{}", self.corner.vdd)),
            ("netlist", subckt.trim_end().to_string()),
            ("ports", ports.iter().map(|p| p.to_lowercase()).collect::<Vec<_>>().join(" ")),
            ("cell", self.cell.name.clone()),
        ];
        for (key, value) in common.iter().chain(fields.iter()) {
            text = text.replace(&format!("{{{}}}", key), value);
        }

        // loaded mark
        if !text.contains("\n.control\n") {
            return Err(Error::Deck(format!("{}: no .control line for the loaded mark", template)));
        }
        text = text.replacen("\n.control\n", &format!("\n.control\necho \"{}\"\n", LOADED_MARK), 1);
        if let Some(start) = text.find('{') {
            let rest = &text[start..];
            let end = rest.find('}').map(|e| e + 1).unwrap_or(rest.len());
            if rest[..end].chars().skip(1).take_while(|c| *c != '}').all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(Error::Deck(format!("{}: placeholder {} left unfilled", template, &rest[..end])));
            }
        }
        Ok(text)
    }

    /// The delay deck of one arc: every grid point is one transient, swept by `alter`.
    pub fn delay_deck(&self, arc: &Arc, transitions: &[f64], loads: &[f64], windows: &Windows) -> Result<Deck> {
        let mut points = Vec::new();
        for (index_1, &transition) in transitions.iter().enumerate() {
            for (index_2, &load) in loads.iter().enumerate() {
                points.push((index_1, index_2, transition, load));
            }
        }
        self.arc_deck(arc, &points, WindowRule::Measured(windows), "delay")
    }

    /// The edge deck of one arc: its transients at the quickest input and at
    /// the lightest, middle and heaviest grid loads, with calibration windows,
    /// reading how long each output edge takes to settle.
    /// The calibration deck of an arc, its windows `scale` times the
    /// calibration window.
    pub fn edge_deck(&self, arc: &Arc, transitions: &[f64], loads: &[f64], scale: f64) -> Result<Deck> {
        let Some(&quickest) = transitions.first() else {
            return Err(Error::Deck(format!("arc {} has no transition index", arc.label())));
        };
        if loads.len() < 2 {
            return Err(Error::Deck(format!("arc {} needs two loads or more for its edge deck", arc.label())));
        }
        let mut picked = vec![0, loads.len() / 2, loads.len() - 1];
        picked.dedup();
        let points: Vec<_> = picked.iter().map(|&index| (0, index, quickest, loads[index])).collect();
        self.arc_deck(arc, &points, WindowRule::Calibration(scale), "edge")
    }

    /// Largest time step of an arc's transient at a load: the quickest
    /// measured output edge, rail to rail, in POINTS_PER_EDGE steps.
    pub fn largest_step(&self, arc: &Arc, load: f64, rule: WindowRule) -> Result<f64> {
        Ok(match rule {
            WindowRule::Calibration(_) => max_step(UNLOADED_EDGE + window::CALIBRATION_OHMS * load),
            WindowRule::Measured(windows) | WindowRule::Sampled(windows, _) => {
                let raw = windows.quickest_transition(&arc.related_pin, &arc.pin, load)?;
                let swing = (self.thresholds.slew_upper_rise - self.thresholds.slew_lower_rise)
                    .min(self.thresholds.slew_upper_fall - self.thresholds.slew_lower_fall);
                max_step(raw / swing)
            }
        })
    }

    fn arc_deck(&self, arc: &Arc, points: &[(usize, usize, f64, f64)], rule: WindowRule, purpose: &str) -> Result<Deck> {
        let name = format!("{}.{}.{}.{}", self.cell.name, self.corner.name, arc.label(), purpose);
        let plans: Vec<PointPlan> = points
            .iter()
            .map(|&(index_1, index_2, transition, load)| PointPlan { index_1, index_2, transition, load, rule })
            .collect();
        let (runs, timelines) = self.point_runs(arc, &plans)?;
        let mut sweep = Vec::new();
        for (number, ((run, timeline), plan)) in runs.iter().zip(&timelines).zip(&plans).enumerate() {
            sweep.push(self.point_text(arc, run, timeline, plan.rule, &format!("ogsigma {}", number))?);
        }
        let filled = self.delay_template(arc, &name, purpose, Purpose::Nominal, &runs, &timelines)?;
        Deck::new(name, &filled, sweep, runs)
    }

    /// The mismatch Monte Carlo deck of one arc at the given points. Sample
    /// `i` runs `setseed` with `seed + i` and `reset`, then every point with
    /// `alter`, so all points of a sample share its devices.
    pub fn sigma_deck(&self, arc: &Arc, plans: &[PointPlan], seed: u64, samples: usize, purpose: &str) -> Result<Deck> {
        let name = format!("{}.{}.{}.{}", self.cell.name, self.corner.name, arc.label(), purpose);
        if samples < 2 {
            return Err(Error::Deck(format!("{}: {} samples give no standard deviation", name, samples)));
        }
        if plans.iter().any(|plan| !matches!(plan.rule, WindowRule::Sampled(..))) {
            return Err(Error::Deck(format!("{}: a Monte Carlo point needs windows from its nominal result", name)));
        }
        let (runs, timelines) = self.point_runs(arc, plans)?;
        let mut body = String::new();
        for (number, ((run, timeline), plan)) in runs.iter().zip(&timelines).zip(plans).enumerate() {
            body.push_str(&self.point_text(arc, run, timeline, plan.rule, &format!("ogsigma $&sample {}", number))?);
        }
        let filled = self.delay_template(arc, &name, purpose, Purpose::Mismatch, &runs, &timelines)?;
        Deck::sampled_deck(name, &filled, body, runs, seed, samples)
    }

    fn point_runs(&self, arc: &Arc, plans: &[PointPlan]) -> Result<(Vec<Run>, Vec<Timeline>)> {
        let mut runs = Vec::new();
        let mut timelines = Vec::new();
        for plan in plans {
            let (timeline, probes, checks) = self.delay_timeline(arc, plan.transition, plan.load, plan.rule)?;
            runs.push(Run { index_1: plan.index_1, index_2: plan.index_2, transition: plan.transition, load: plan.load, probes, checks });
            timelines.push(timeline);
        }
        if runs.is_empty() {
            return Err(Error::Deck(format!("arc {} has no point to run", arc.label())));
        }
        Ok((runs, timelines))
    }

    /// One transient's `alter`, `tran` and `meas` lines; every printed line
    /// starts with `prefix`.
    fn point_text(&self, arc: &Arc, run: &Run, timeline: &Timeline, rule: WindowRule, prefix: &str) -> Result<String> {
        let output = arc.pin.to_lowercase();
        let related = arc.related_pin.to_lowercase();
        let inputs: Vec<String> = self.cell.inputs().map(|pin| pin.name.clone()).collect();
        let vdd = self.corner.vdd;
        let mut text = String::new();
        let stop = run.probes.last().unwrap().end_time;
        let step = self.largest_step(arc, run.load, rule)?;
        writeln!(text, "* point {} {}: transition {} load {}", run.index_1, run.index_2, seconds(run.transition), farads(run.load)).unwrap();
        writeln!(text, "alter cload {}", farads(run.load)).unwrap();
        for input in &inputs {
            writeln!(text, "alter @v{}[pwl] = [ {} ]", input.to_lowercase(), timeline.pwl(input)).unwrap();
        }
        writeln!(text, "tran 1p {} 0 {}", seconds(stop), seconds(step)).unwrap();
        for (k, probe) in run.probes.iter().enumerate() {
            let from = seconds(probe.edge_time);
            let input_level = self.thresholds.input(probe.input) * vdd;
            let output_level = self.thresholds.output(probe.output) * vdd;
            let (lower, upper) = match probe.output {
                Edge::Rise => (self.thresholds.slew_lower_rise, self.thresholds.slew_upper_rise),
                Edge::Fall => (self.thresholds.slew_lower_fall, self.thresholds.slew_upper_fall),
            };
            let (first, second) = match probe.output {
                Edge::Rise => (lower * vdd, upper * vdd),
                Edge::Fall => (upper * vdd, lower * vdd),
            };
            let out_edge = probe.output.name();
            let in_edge = probe.input.name();
            let mut quantities = vec!["delay", "slew", "before", "end"];
            writeln!(text, "meas tran delay{k} trig v({related}) val={input_level} td={from} {in_edge}=1 targ v({output}) val={output_level} td={from} {out_edge}=1").unwrap();
            writeln!(text, "meas tran slew{k} trig v({output}) val={first} td={from} {out_edge}=1 targ v({output}) val={second} td={from} {out_edge}=1").unwrap();
            writeln!(text, "meas tran before{k} find v({output}) at={from}").unwrap();
            writeln!(text, "meas tran end{k} find v({output}) at={}", seconds(probe.end_time)).unwrap();
            if let WindowRule::Calibration(_) = rule {
                // the last crossing, because an output can enter a band and leave it again
                let (ramp_end, window_end) = (seconds(probe.ramp_end), seconds(probe.end_time));
                for (quantity, margin) in [("settle", SETTLED_MARGIN), ("finish", RAIL_MARGIN)] {
                    let band = match probe.output {
                        Edge::Rise => (1.0 - margin) * vdd,
                        Edge::Fall => margin * vdd,
                    };
                    writeln!(text, "meas tran {quantity}{k} when v({output})={band} cross=last from={ramp_end} to={window_end}").unwrap();
                    quantities.push(quantity);
                }
            }
            for quantity in quantities {
                writeln!(text, "echo \"{prefix} {k} {quantity} $&{quantity}{k}\"").unwrap();
            }
        }
        for (j, check) in run.checks.iter().enumerate() {
            let output = check.output.to_lowercase();
            writeln!(text, "meas tran check{j} find v({output}) at={}", seconds(check.time)).unwrap();
            writeln!(text, "echo \"{prefix} {j} check $&check{j}\"").unwrap();
            if check.level.is_none() {
                writeln!(text, "meas tran hold{j} find v({output}) at={}", seconds(check.start)).unwrap();
                writeln!(text, "echo \"{prefix} {j} hold $&hold{j}\"").unwrap();
            }
        }
        writeln!(text, "destroy all").unwrap();
        Ok(text)
    }

    fn delay_template(&self, arc: &Arc, name: &str, purpose: &str, models: Purpose, runs: &[Run], timelines: &[Timeline]) -> Result<String> {
        let output = arc.pin.to_lowercase();
        let related = arc.related_pin.to_lowercase();
        let inputs: Vec<String> = self.cell.inputs().map(|pin| pin.name.clone()).collect();
        let first = &timelines[0];
        let sources = inputs
            .iter()
            .map(|input| format!("v{} {} 0 pwl({})", input.to_lowercase(), input.to_lowercase(), first.pwl(input)))
            .collect::<Vec<_>>()
            .join("\n");
        let title = format!("{} {} {} {} at {}", self.cell.name, arc.related_pin, arc.pin, purpose, self.corner.name);
        self.fill(
            "delay.sp",
            name,
            &title,
            models,
            &[
                ("sources", sources),
                ("output", output.clone()),
                ("load", farads(runs[0].load)),
                ("saves", format!("v({}) v({})", related, output)),
                ("sweep", SWEEP_MARK.to_string()),
            ],
        )
    }

    /// Chains every edge and side state of an arc into one transient. Each
    /// step's window counts from the end of its last ramp, and the next edge
    /// starts when the window closes.
    fn delay_timeline(&self, arc: &Arc, transition: f64, load: f64, rule: WindowRule) -> Result<(Timeline, Vec<Probe>, Vec<Check>)> {
        let first = &arc.stimuli[0];
        let mut timeline = Timeline::new(self.corner.vdd, &first.start);
        let mut probes = Vec::new();
        let mut checks = Vec::new();

        for stimulus in &arc.stimuli {
            let sides: Vec<BTreeMap<String, u8>> =
                if stimulus.side.is_empty() { vec![BTreeMap::new()] } else { stimulus.side.clone() };
            for (side_index, side) in sides.iter().enumerate() {
                let mut steps = vec![Step::state(&stimulus.start)];
                for text in &stimulus.prepare {
                    steps.push(parse_step(text).ok_or_else(|| Error::Deck(format!("bad step {:?}", text)))?);
                }
                steps.push(Step::state(side));
                for step in &steps {
                    self.prepare(&mut timeline, step, load, rule, &mut checks)?;
                }
                probes.push(self.measured_edge(&mut timeline, arc, stimulus, side_index, transition, load, rule)?);
            }
        }

        if probes.is_empty() {
            return Err(Error::Deck(format!("arc {} measures no edge", arc.label())));
        }

        // only the end-of-window check follows the last edge
        if let Some(last) = probes.last_mut() {
            let window = match rule {
                WindowRule::Calibration(_) => None,
                WindowRule::Measured(windows) => Some(windows.last(&arc.related_pin, &arc.pin, last.output, load)?),
                WindowRule::Sampled(windows, nominal) => {
                    let measured = windows.last(&arc.related_pin, &arc.pin, last.output, load)?;
                    Some(measured.max(sampled_window(nominal_edge(nominal, last.output)?)))
                }
            };
            if let Some(window) = window {
                last.end_time = last.ramp_end + window;
            }
        }
        Ok((timeline, probes, checks))
    }

    pub(crate) fn prepare(&self, timeline: &mut Timeline, step: &Step, load: f64, rule: WindowRule, checks: &mut Vec<Check>) -> Result<()> {
        let start = timeline.now;
        let mut last = None;
        for (pin, level) in &step.drives {
            if timeline.drive(&self.driver, pin, *level, PREPARE_TRANSITION)? {
                last = Some(pin);
            }
        }
        let Some(driven) = last else {
            return Ok(());
        };
        let window = match rule {
            WindowRule::Calibration(scale) => window::calibration(load) * scale,
            WindowRule::Measured(windows) | WindowRule::Sampled(windows, _) if step.expects.is_empty() => windows.internal()?,
            WindowRule::Measured(windows) | WindowRule::Sampled(windows, _) => {
                let mut longest = 0.0f64;
                for (output, level) in &step.expects {
                    let edge = if *level == 1 { Edge::Rise } else { Edge::Fall };
                    longest = longest.max(windows.moving(driven, output, edge, load)?);
                }
                longest
            }
        };
        timeline.now += window.max(step.hold.unwrap_or(0.0));
        if step.expects.is_empty() {
            for output in self.cell.pins.iter().filter(|pin| pin.direction == crate::cell::Direction::Output) {
                checks.push(Check { output: output.name.clone(), level: None, start, time: timeline.now });
            }
        }
        for (output, level) in &step.expects {
            checks.push(Check { output: output.clone(), level: Some(*level), start, time: timeline.now });
        }
        Ok(())
    }

    #[allow(clippy::too_many_arguments)]
    fn measured_edge(
        &self,
        timeline: &mut Timeline,
        arc: &Arc,
        stimulus: &Stimulus,
        side: usize,
        transition: f64,
        load: f64,
        rule: WindowRule,
    ) -> Result<Probe> {
        let edge_time = timeline.now;
        let level = stimulus.input.final_level();
        if !timeline.drive(&self.driver, &arc.related_pin, level, transition)? {
            return Err(Error::Deck(format!(
                "arc {}: {} is already at {} before its {} edge",
                arc.label(),
                arc.related_pin,
                level,
                stimulus.input.name()
            )));
        }
        let ramp_end = timeline.now;
        let window = match rule {
            WindowRule::Calibration(scale) => window::calibration(load) * scale,
            WindowRule::Measured(windows) => windows.measured(&arc.related_pin, &arc.pin, stimulus.output, load)?,
            WindowRule::Sampled(windows, nominal) => {
                let measured = windows.measured(&arc.related_pin, &arc.pin, stimulus.output, load)?;
                measured.max(sampled_window(nominal_edge(nominal, stimulus.output)?))
            }
        };
        timeline.now += window;
        let before = *stimulus
            .before
            .get(&arc.pin)
            .ok_or_else(|| Error::Deck(format!("arc {}: no stored state named for {}", arc.label(), arc.pin)))?;
        Ok(Probe { side, output: stimulus.output, input: stimulus.input, edge_time, ramp_end, end_time: timeline.now, before })
    }

    /// Charge over swing on every input, from each state of the other inputs.
    pub fn capacitance_deck(&self) -> Result<(Deck, Vec<CapacitanceRun>)> {
        let name = format!("{}.{}.capacitance", self.cell.name, self.corner.name);
        let inputs: Vec<String> = self.cell.inputs().map(|pin| pin.name.clone()).collect();
        let swing = self.driver.full_swing(CAPACITANCE_TRANSITION);
        let mut runs = Vec::new();
        let mut sweep = Vec::new();
        let mut first_timeline = None;

        for pin in &inputs {
            let others: Vec<&String> = inputs.iter().filter(|other| *other != pin).collect();
            for state in 0..(1usize << others.len()) {
                let mut start: BTreeMap<String, u8> = others
                    .iter()
                    .enumerate()
                    .map(|(bit, other)| ((*other).clone(), ((state >> bit) & 1) as u8))
                    .collect();
                start.insert(pin.clone(), 0);
                let mut timeline = Timeline::new(self.corner.vdd, &start);
                timeline.now = 1e-9;
                let rise = timeline.now;
                timeline.drive(&self.driver, pin, 1, CAPACITANCE_TRANSITION)?;
                timeline.now = rise + 2e-9;
                let fall = timeline.now;
                timeline.drive(&self.driver, pin, 0, CAPACITANCE_TRANSITION)?;
                let stop = fall + 2e-9;
                let number = runs.len();
                let window = swing + 1e-9;
                let source = format!("v{}", pin.to_lowercase());
                let mut text = String::new();

                writeln!(text, "* {} from {:?}", pin, start).unwrap();
                for input in &inputs {
                    writeln!(text, "alter @v{}[pwl] = [ {} ]", input.to_lowercase(), timeline.pwl(input)).unwrap();
                }
                writeln!(text, "tran 1p {} 0 {}", seconds(stop), seconds(max_step(UNLOADED_EDGE))).unwrap();
                writeln!(text, "meas tran rise integ i({source}) from={} to={}", seconds(rise - 10e-12), seconds(rise + window)).unwrap();
                writeln!(text, "meas tran fall integ i({source}) from={} to={}", seconds(fall - 10e-12), seconds(fall + window)).unwrap();
                for quantity in ["rise", "fall"] {
                    writeln!(text, "echo \"ogsigma {number} 0 {quantity} $&{quantity}\"").unwrap();
                }
                writeln!(text, "destroy all").unwrap();
                sweep.push(text);
                runs.push(CapacitanceRun { pin: pin.clone(), state: start });
                first_timeline.get_or_insert(timeline);
            }
        }

        let first = first_timeline.ok_or_else(|| Error::Deck("cell has no input".into()))?;
        let sources = inputs
            .iter()
            .map(|input| format!("v{} {} 0 pwl({})", input.to_lowercase(), input.to_lowercase(), first.pwl(input)))
            .collect::<Vec<_>>()
            .join("\n");
        let saves = inputs.iter().map(|input| format!("i(v{})", input.to_lowercase())).collect::<Vec<_>>().join(" ");
        let title = format!("{} pin capacitance at {}", self.cell.name, self.corner.name);
        let filled = self.fill(
            "capacitance.sp",
            &name,
            &title,
            Purpose::Nominal,
            &[("sources", sources), ("saves", saves), ("sweep", SWEEP_MARK.to_string())],
        )?;
        let deck_runs = runs
            .iter()
            .map(|_| Run {
                index_1: 0,
                index_2: 0,
                transition: CAPACITANCE_TRANSITION,
                load: 0.0,
                probes: Vec::new(),
                checks: Vec::new(),
            })
            .collect();
        Ok((Deck::new(name, &filled, sweep, deck_runs)?, runs))
    }
}

#[derive(Debug, Clone)]
pub struct CapacitanceRun {
    pub pin: String,
    pub state: BTreeMap<String, u8>,
}

/// Time steps that a `tran` line's arguments take at least: its stop time
/// over its step ceiling, or over its print step where it gives no ceiling.
fn tran_steps(arguments: &str) -> std::result::Result<f64, String> {
    let words: Vec<&str> = arguments.split_whitespace().collect();
    let (stop, ceiling) = match words[..] {
        [step, stop] | [step, stop, _] => (stop, step),
        [_, stop, _, ceiling] => (stop, ceiling),
        _ => return Err("a tran line takes a step, a stop, and at most a start and a ceiling".into()),
    };
    let (stop, ceiling) = (parse_seconds(stop)?, parse_seconds(ceiling)?);
    if !(stop > 0.0 && ceiling > 0.0) {
        return Err("stop and ceiling must be positive".into());
    }
    Ok(stop / ceiling)
}

/// A time as `seconds` writes it, in ps, or plain seconds.
fn parse_seconds(word: &str) -> std::result::Result<f64, String> {
    let (number, scale) = match word.strip_suffix('p') {
        Some(number) => (number, 1e-12),
        None => match word.strip_suffix('n') {
            Some(number) => (number, 1e-9),
            None => (word, 1.0),
        },
    };
    number.parse::<f64>().map(|value| value * scale).map_err(|_| format!("{:?} is not a time", word))
}

pub fn seconds(value: f64) -> String {
    format!("{:.6}p", value * 1e12)
}

pub fn farads(value: f64) -> String {
    format!("{:.6}f", value * 1e15)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn one_run() -> Vec<Run> {
        vec![Run { index_1: 0, index_2: 0, transition: 1e-11, load: 1e-15, probes: Vec::new(), checks: Vec::new() }]
    }

    #[test]
    fn a_unit_weighs_its_time_steps() {
        let points = vec!["tran 1p 1000p 0 2p\n".to_string(), "tran 1p 3000p 0 2p\n".to_string()];
        let deck = Deck::from_points("w", "", points, "", [one_run(), one_run()].concat());
        assert!((deck.unit_weight() - 1000.0).abs() < 1e-9, "{}", deck.unit_weight());
        // a sample weighs every transient of its body; a ceiling left out is the step
        let body = "tran 1p 4960p 0 2p\nreset\ntran 1p 1.5n\n";
        let sampled = Deck::sampled_body("w", body, one_run(), 4).unwrap();
        assert!((sampled.unit_weight() - (2480.0 + 1500.0)).abs() < 1e-6, "{}", sampled.unit_weight());
        // no tran line: its transient count
        assert_eq!(Deck::bare("w", one_run()).unit_weight(), 1.0);
    }

    #[test]
    fn a_garbled_or_empty_tran_line_fails_its_deck() {
        for line in ["tran 1p 2x 0 2p", "tran 1p", "tran 1p 1000p 0 0p", "tran 1p -5n", "tran 1p 1n 0 1p 7"] {
            assert!(Deck::sampled_body("w", &format!("{}\n", line), one_run(), 1).is_err(), "{}", line);
        }
    }

    fn ramp() -> Driver {
        Driver {
            transitions: vec![10e-12, 100e-12],
            voltages: vec![0.0, 0.5, 1.0],
            times: vec![vec![0.0, 8.333e-12, 16.667e-12], vec![0.0, 83.33e-12, 166.67e-12]],
        }
    }

    #[test]
    fn time_step_follows_the_expected_edge() {
        // a 43.7 ps edge (26.2 ps from 20% to 80%, over 0.6) in 20 steps is 2.183 ps, by hand
        assert!((max_step(26.2e-12 / 0.6) - 2.18333e-12).abs() < 1e-16);
        // 20 ps gives the 1 ps floor, 200 ps the 10 ps ceiling; just inside and past each
        assert!((max_step(20e-12) - 1e-12).abs() < 1e-18);
        assert_eq!(max_step(19e-12), 1e-12);
        assert!(max_step(21e-12) > 1e-12);
        assert!((max_step(200e-12) - 10e-12).abs() < 1e-18);
        assert_eq!(max_step(210e-12), 10e-12);
        assert!(max_step(190e-12) < 10e-12);
    }

    #[test]
    fn driver_interpolates_between_and_scales_outside() {
        let driver = ramp();
        assert!((driver.full_swing(10e-12) - 16.667e-12).abs() < 1e-18);
        assert!((driver.full_swing(55e-12) - 91.6685e-12).abs() < 1e-15);
        // 16.667 + (190 / 90) * (166.67 - 16.667) ps, by hand
        assert!((driver.full_swing(200e-12) - 333.34e-12).abs() < 1e-14);
    }

    #[test]
    fn timeline_refuses_an_input_with_no_start_level() {
        let mut timeline = Timeline::new(1.8, &BTreeMap::from([("CLK".to_string(), 0u8)]));
        assert!(timeline.drive(&ramp(), "D", 1, 10e-12).is_err());
        assert!(timeline.drive(&ramp(), "CLK", 1, 10e-12).unwrap());
        assert_eq!(timeline.now, LEAD_TIME + 16.667e-12);
        assert!(!timeline.drive(&ramp(), "CLK", 1, 10e-12).unwrap());
        assert_eq!(timeline.now, LEAD_TIME + 16.667e-12);
        assert_eq!(timeline.points["CLK"].len(), 4);
        assert_eq!(timeline.points["CLK"][3], (LEAD_TIME + 16.667e-12, 1.8));
    }

    #[test]
    fn garbled_driver_waveform_fails() {
        let mut driver = ramp();
        driver.voltages = vec![0.0, 0.7, 0.5];
        assert!(driver.check().is_err());
        let mut driver = ramp();
        driver.times[1].pop();
        assert!(driver.check().is_err());
    }
}
