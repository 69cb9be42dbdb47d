use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{Error, Result};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    #[serde(rename = "pin")]
    pub pins: Vec<Pin>,
    #[serde(rename = "pg_pin")]
    pub pg_pins: Vec<PgPin>,
    pub ff: Option<FlipFlop>,
    #[serde(rename = "arc")]
    pub arcs: Vec<Arc>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    #[serde(default)]
    pub clock: bool,
    pub function: Option<String>,
    /// Liberty's role of an input in the `ff` group's next state: data,
    /// scan_in, scan_enable
    pub nextstate_type: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlipFlop {
    pub state: [String; 2],
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ArcKind {
    Delay,
    Constraint,
    Pulse,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn final_level(self) -> u8 {
        match self {
            Edge::Rise => 1,
            Edge::Fall => 0,
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Arc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub kind: ArcKind,
    pub when: Option<String>,
    #[serde(default, rename = "edge")]
    pub stimuli: Vec<Stimulus>,
    #[serde(default, rename = "check")]
    pub checks: Vec<CheckStimulus>,
}

/// One output edge of a delay arc and the input sequence that reaches it.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stimulus {
    pub output: Edge,
    pub input: Edge,
    pub start: BTreeMap<String, u8>,
    #[serde(default)]
    pub prepare: Vec<String>,
    #[serde(default)]
    pub side: Vec<BTreeMap<String, u8>>,
    pub before: BTreeMap<String, u8>,
}

/// One table of a constraint or pulse-width arc and the input sequence that
/// reaches its test. `edge` is the constrained pin's edge, or the first edge
/// of the pulse.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckStimulus {
    pub edge: Edge,
    pub start: BTreeMap<String, u8>,
    #[serde(default)]
    pub prepare: Vec<String>,
    pub before: BTreeMap<String, u8>,
    pub after: BTreeMap<String, u8>,
    pub measure: Option<Edge>,
    /// One of several searches of the same table, for a select pin that must
    /// hold storing either level; the table keeps the larger constraint.
    pub pairing: Option<String>,
}

impl CheckStimulus {
    /// The table's edge, and the pairing where the table has several.
    pub fn name(&self) -> String {
        match &self.pairing {
            Some(pairing) => format!("{} ({})", self.edge.name(), pairing),
            None => self.edge.name().to_string(),
        }
    }
}

impl Arc {
    /// Short stable name used for decks and run records.
    pub fn label(&self) -> String {
        format!("{}-{}-{}", self.related_pin, self.pin, self.timing_type)
    }
}

impl Cell {
    pub fn load(path: &Path) -> Result<Cell> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        let cell: Cell = toml::from_str(&text).map_err(|e| Error::Description {
            path: path.to_path_buf(),
            message: e.to_string(),
        })?;
        cell.check(path)?;
        Ok(cell)
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Input)
    }

    pub fn delay_arcs(&self) -> impl Iterator<Item = &Arc> {
        self.arcs.iter().filter(|arc| arc.kind == ArcKind::Delay)
    }

    pub fn check_arcs(&self) -> impl Iterator<Item = &Arc> {
        self.arcs.iter().filter(|arc| arc.kind != ArcKind::Delay)
    }

    pub fn outputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Output)
    }

    fn check(&self, path: &Path) -> Result<()> {
        let fail = |message: String| Error::Description {
            path: path.to_path_buf(),
            message,
        };
        let known = |name: &str| self.pin(name).is_some();

        // every name in the storage group and the pin functions is a pin or a state
        if let Some(ff) = &self.ff {
            let states: Vec<&str> = ff.state.iter().map(String::as_str).collect();
            let mut expressions = vec![("clocked_on", &ff.clocked_on), ("next_state", &ff.next_state)];
            expressions.extend(ff.clear.iter().map(|text| ("clear", text)));
            expressions.extend(ff.preset.iter().map(|text| ("preset", text)));
            for (attribute, text) in expressions {
                let names = expression_names(text).ok_or_else(|| fail(format!("ff {} {:?} does not parse", attribute, text)))?;
                for name in names {
                    let input = self.pin(&name).map(|pin| pin.direction) == Some(Direction::Input);
                    let state = attribute == "next_state" && states.contains(&name.as_str());
                    if !input && !state {
                        return Err(fail(format!("ff {} {:?} names {}, which is no input of the cell", attribute, text, name)));
                    }
                }
            }
        }
        for pin in &self.pins {
            if let Some(function) = &pin.function {
                let names = expression_names(function).ok_or_else(|| fail(format!("pin {} function {:?} does not parse", pin.name, function)))?;
                let states: Vec<&String> = self.ff.iter().flat_map(|ff| ff.state.iter()).collect();
                if let Some(name) = names.iter().find(|name| self.pin(name).is_none() && !states.contains(name)) {
                    return Err(fail(format!("pin {} function {:?} names {}, which is no pin or state", pin.name, function, name)));
                }
            }
            if let Some(role) = &pin.nextstate_type {
                if pin.direction != Direction::Input || !["data", "preset", "clear", "load", "scan_in", "scan_enable"].contains(&role.as_str()) {
                    return Err(fail(format!("pin {}: nextstate_type {:?} is not Liberty's for an input", pin.name, role)));
                }
            }
        }

        for arc in &self.arcs {
            for name in [&arc.pin, &arc.related_pin] {
                if !known(name) {
                    return Err(fail(format!("arc {} names unknown pin {}", arc.label(), name)));
                }
            }
            if arc.kind == ArcKind::Delay && arc.stimuli.is_empty() {
                return Err(fail(format!("delay arc {} has no edge", arc.label())));
            }
            if arc.kind == ArcKind::Delay && !arc.checks.is_empty() {
                return Err(fail(format!("delay arc {} has a check", arc.label())));
            }
            if arc.kind != ArcKind::Delay && (arc.checks.is_empty() || !arc.stimuli.is_empty()) {
                return Err(fail(format!("arc {} needs checks and no delay edge", arc.label())));
            }
            let mut tables: BTreeMap<Edge, Vec<Option<&str>>> = BTreeMap::new();
            for check in &arc.checks {
                let label = format!("arc {} {} check", arc.label(), check.name());
                let pairings = tables.entry(check.edge).or_default();
                if pairings.contains(&check.pairing.as_deref()) {
                    return Err(fail(format!("{} is described twice", label)));
                }
                pairings.push(check.pairing.as_deref());
                if (arc.kind == ArcKind::Pulse) != check.measure.is_some() {
                    return Err(fail(format!("{}: a pulse width, and only a pulse width, names its measured edge", label)));
                }
                for input in self.inputs() {
                    if !check.start.contains_key(&input.name) {
                        return Err(fail(format!("{}: start state lacks input {}", label, input.name)));
                    }
                }
                for (name, level) in &check.start {
                    if self.pin(name).map(|pin| pin.direction) != Some(Direction::Input) || *level > 1 {
                        return Err(fail(format!("{}: bad start state {}={}", label, name, level)));
                    }
                }
                for levels in [&check.before, &check.after] {
                    if levels.len() != 1 {
                        return Err(fail(format!("{}: before and after name exactly one output", label)));
                    }
                    for (name, level) in levels {
                        if self.pin(name).map(|pin| pin.direction) != Some(Direction::Output) || *level > 1 {
                            return Err(fail(format!("{}: bad output level {}={}", label, name, level)));
                        }
                    }
                }
                if check.before.keys().ne(check.after.keys()) {
                    return Err(fail(format!("{}: before and after name different outputs", label)));
                }
                for text in &check.prepare {
                    parse_step(text).ok_or_else(|| fail(format!("{}: bad prepare step {:?}", label, text)))?;
                }
            }
            // a table searched more than once names every search's pairing
            for (edge, pairings) in &tables {
                if pairings.len() > 1 && pairings.iter().any(Option::is_none) {
                    return Err(fail(format!("arc {} {} check: a table searched {} times names a pairing for each", arc.label(), edge.name(), pairings.len())));
                }
            }
            for stimulus in &arc.stimuli {
                let inputs: Vec<&str> = self.inputs().map(|pin| pin.name.as_str()).collect();
                for input in &inputs {
                    if !stimulus.start.contains_key(*input) {
                        return Err(fail(format!(
                            "arc {} {} edge: start state lacks input {}",
                            arc.label(),
                            stimulus.output.name(),
                            input
                        )));
                    }
                }
                for (name, level) in stimulus
                    .start
                    .iter()
                    .chain(stimulus.before.iter())
                    .chain(stimulus.side.iter().flatten())
                {
                    if !known(name) || *level > 1 {
                        return Err(fail(format!("arc {}: bad state {}={}", arc.label(), name, level)));
                    }
                }
                for text in &stimulus.prepare {
                    let step = parse_step(text)
                        .ok_or_else(|| fail(format!("arc {}: bad prepare step {:?}", arc.label(), text)))?;
                    for (name, _) in &step.drives {
                        if self.pin(name).map(|pin| pin.direction) != Some(Direction::Input) {
                            return Err(fail(format!("arc {}: step {:?} drives {}, which is no input", arc.label(), text, name)));
                        }
                    }
                    for (name, _) in &step.expects {
                        if self.pin(name).map(|pin| pin.direction) != Some(Direction::Output) {
                            return Err(fail(format!("arc {}: step {:?} expects {}, which is no output", arc.label(), text, name)));
                        }
                    }
                }
            }
        }
        Ok(())
    }
}

/// The names in a Liberty boolean expression of names, `!`, `&`, `|`, `^`,
/// `'` and parentheses, in order of first use; none where it does not parse.
pub fn expression_names(text: &str) -> Option<Vec<String>> {
    let mut names: Vec<String> = Vec::new();
    let mut depth = 0i32;
    // whether an operand is expected next
    let mut operand = true;
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            ' ' | '\t' => {}
            '!' if operand => {}
            '(' if operand => depth += 1,
            ')' if !operand => {
                depth -= 1;
                if depth < 0 {
                    return None;
                }
            }
            '\'' if !operand => {}
            '&' | '|' | '^' | '*' | '+' if !operand => operand = true,
            c if operand && (c.is_ascii_alphabetic() || c == '_') => {
                let mut name = c.to_string();
                while let Some(&next) = chars.peek() {
                    if next.is_ascii_alphanumeric() || next == '_' {
                        name.push(next);
                        chars.next();
                    } else {
                        break;
                    }
                }
                if !names.contains(&name) {
                    names.push(name);
                }
                operand = false;
            }
            _ => return None,
        }
    }
    (depth == 0 && !operand).then_some(names)
}

/// One preparation step: inputs driven one after another, each ramp starting
/// where the previous one ended, and the output levels the step must leave.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Step {
    pub drives: Vec<(String, u8)>,
    pub expects: Vec<(String, u8)>,
    /// least time in seconds after the ramp before the next step
    pub hold: Option<f64>,
}

impl Step {
    /// Drives every pin of a state, in name order.
    pub fn state(levels: &BTreeMap<String, u8>) -> Step {
        Step { drives: levels.iter().map(|(pin, level)| (pin.clone(), *level)).collect(), expects: Vec::new(), hold: None }
    }
}

/// Reads a step such as "CLK=0 D=1" or "CLK=1 > Q=0": the pins before `>`
/// are driven, the ones after it name the levels the outputs must reach, and
/// a trailing "for 1ns" holds the step at least that long after its ramp.
pub fn parse_step(text: &str) -> Option<Step> {
    let (text, hold) = match text.split_once(" for ") {
        Some((step, length)) => (step, Some(parse_hold(length)?)),
        None => (text, None),
    };
    let (drives, expects) = match text.split_once('>') {
        Some((drives, expects)) => (drives, Some(expects)),
        None => (text, None),
    };
    let levels = |part: &str| -> Option<Vec<(String, u8)>> {
        part.split_whitespace()
            .map(|word| {
                let (name, level) = word.split_once('=')?;
                let level = match level {
                    "0" => 0,
                    "1" => 1,
                    _ => return None,
                };
                (!name.is_empty()).then(|| (name.to_string(), level))
            })
            .collect()
    };
    let step = Step {
        drives: levels(drives)?,
        expects: match expects {
            Some(part) => {
                let expects = levels(part)?;
                if expects.is_empty() {
                    return None;
                }
                expects
            }
            None => Vec::new(),
        },
        hold,
    };
    (!step.drives.is_empty()).then_some(step)
}

/// A step's hold such as "1ns" or "500ps", in seconds.
fn parse_hold(text: &str) -> Option<f64> {
    let text = text.trim();
    let (number, scale) = if let Some(number) = text.strip_suffix("ns") {
        (number, 1e-9)
    } else {
        (text.strip_suffix("ps")?, 1e-12)
    };
    let value: f64 = number.parse().ok()?;
    (value.is_finite() && value > 0.0).then_some(value * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn dfrtp_2_description_loads() {
        let cell = Cell::load(Path::new("cells/sky130_fd_sc_hd__dfrtp_2.toml")).unwrap();
        assert_eq!(cell.delay_arcs().count(), 2);
        assert_eq!(cell.arcs.len(), 8);
        assert_eq!(cell.check_arcs().map(|arc| arc.checks.len()).sum::<usize>(), 11);
        let clear = cell.arcs.iter().find(|arc| arc.timing_type == "clear").unwrap();
        assert_eq!(clear.stimuli[0].side.len(), 4);
        assert_eq!(clear.stimuli[0].before["Q"], 1);
        // recovery and removal from both clock histories in reset, the first
        // with no clock edge since reset
        for timing_type in ["recovery_rising", "removal_rising"] {
            let arc = cell.arcs.iter().find(|arc| arc.timing_type == timing_type).unwrap();
            let pairings: Vec<Option<&str>> = arc.checks.iter().map(|check| check.pairing.as_deref()).collect();
            assert_eq!(pairings, [Some("no clock in reset"), Some("clock pulse in reset")]);
            assert!(arc.checks[0].prepare.is_empty());
            let pulse: Vec<Step> = arc.checks[1].prepare.iter().map(|text| parse_step(text).unwrap()).collect();
            assert_eq!(pulse.iter().map(|step| (step.drives.clone(), step.hold)).collect::<Vec<_>>(), [(vec![("CLK".to_string(), 1)], Some(1e-9)), (vec![("CLK".to_string(), 0)], None)]);
        }
    }

    #[test]
    fn sdfxtp_1_description_loads() {
        let cell = Cell::load(Path::new("cells/sky130_fd_sc_hd__sdfxtp_1.toml")).unwrap();
        assert_eq!(cell.delay_arcs().count(), 1);
        let clock = cell.delay_arcs().next().unwrap();
        assert_eq!(clock.stimuli.iter().map(|stimulus| stimulus.side.len()).collect::<Vec<_>>(), [4, 4]);
        // SCE's two tables of each type are searched in two pairings
        let select: Vec<&Arc> = cell.arcs.iter().filter(|arc| arc.pin == "SCE").collect();
        assert_eq!(select.len(), 2);
        for arc in select {
            assert_eq!(arc.checks.len(), 4);
            assert!(arc.checks.iter().all(|check| check.pairing.is_some()));
        }
        assert_eq!(cell.pin("SCE").unwrap().nextstate_type.as_deref(), Some("scan_enable"));
    }

    /// Every check whose preparation moves a data pin holds that step at
    /// least 1 ns, so that the master settles at its level before the edges
    /// under test (Constraints and pulse widths, Step).
    #[test]
    fn a_data_pin_moved_in_a_checks_preparation_is_held_1_ns() {
        for (file, data_pins, moved) in [("cells/sky130_fd_sc_hd__dfrtp_2.toml", &["D"][..], 2), ("cells/sky130_fd_sc_hd__sdfxtp_1.toml", &["D", "SCD"][..], 14)] {
            let cell = Cell::load(Path::new(file)).unwrap();
            let mut count = 0;
            for arc in cell.check_arcs() {
                for check in &arc.checks {
                    for text in &check.prepare {
                        let step = parse_step(text).unwrap();
                        if step.drives.iter().any(|(pin, _)| data_pins.contains(&pin.as_str())) {
                            count += 1;
                            assert!(step.hold.is_some_and(|hold| hold >= 1e-9), "{}: {} {}: {:?} is not held 1 ns", file, arc.label(), check.name(), text);
                        }
                    }
                }
            }
            assert_eq!(count, moved, "{}: preparation steps that move a data pin", file);
        }
    }

    #[test]
    fn a_cell_with_no_scan_pins_reads_as_before() {
        let cell = Cell::load(Path::new("cells/sky130_fd_sc_hd__dfrtp_2.toml")).unwrap();
        assert!(cell.pins.iter().all(|pin| pin.nextstate_type.is_none()));
        // only the reset pin's tables are searched in pairings
        assert!(cell.check_arcs().filter(|arc| arc.pin != "RESET_B").flat_map(|arc| &arc.checks).all(|check| check.pairing.is_none()));
        assert_eq!(cell.check_arcs().flat_map(|arc| &arc.checks).map(|check| check.name()).filter(|name| name == "rise").count(), 3);
    }

    /// The sdfxtp_1 description with one text replaced, loaded from a copy.
    fn edited(from: &str, to: &str) -> Result<Cell> {
        let text = std::fs::read_to_string("cells/sky130_fd_sc_hd__sdfxtp_1.toml").unwrap();
        assert!(text.contains(from), "{:?} is not in the description", from);
        let folder = std::env::temp_dir().join(format!("ogsigma-cell-{}-{}", std::process::id(), from.len() + to.len()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("edited-{}.toml", from.bytes().map(u32::from).sum::<u32>()));
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let cell = Cell::load(&path);
        let _ = std::fs::remove_dir_all(&folder);
        cell
    }

    /// Each edit of the sdfxtp_1 description must fail with its message.
    fn each_fails(cases: &[(&str, &str, &str)]) {
        for (from, to, says) in cases {
            let error = edited(from, to).unwrap_err().to_string();
            assert!(error.contains(says), "{:?} to {:?}: {}", from, to, error);
        }
    }

    #[test]
    fn a_next_state_naming_a_missing_pin_is_an_error() {
        let next_state = "next_state = \"(D&!SCE) | (SCD&SCE)\"";
        each_fails(&[
            (next_state, "next_state = \"(D&!SE) | (SCD&SE)\"", "names SE, which is no input"),
            (next_state, "next_state = \"(D&!SCE) | (SCD&\"", "does not parse"),
            ("function = \"IQ\"", "function = \"IQX\"", "names IQX"),
        ]);
    }

    #[test]
    fn pairings_are_named_and_distinct() {
        each_fails(&[
            // a second search of one table without a pairing
            ("pairing = \"stores 0\"\n", "", "names a pairing for each"),
            // the same pairing twice
            ("pairing = \"stores 0\"", "pairing = \"stores 1\"", "described twice"),
            // a pulse width's pairing named twice
            ("pairing = \"SCD stores 0\"", "pairing = \"D stores 0\"", "described twice"),
        ]);
    }

    #[test]
    fn expression_names_read_or_fail() {
        assert_eq!(expression_names("(D&!SCE) | (SCD&SCE)").unwrap(), ["D", "SCE", "SCD"]);
        assert_eq!(expression_names("!RESET_B").unwrap(), ["RESET_B"]);
        assert_eq!(expression_names("IQ'").unwrap(), ["IQ"]);
        for bad in ["", "D&", "(D", "D)", "D SCE", "&D", "D&&SCE", "1"] {
            assert_eq!(expression_names(bad), None, "{:?}", bad);
        }
    }

    #[test]
    fn steps_parse_or_fail() {
        let pair = |name: &str, level: u8| (name.to_string(), level);
        assert_eq!(parse_step("CLK=1").unwrap().drives, [pair("CLK", 1)]);
        let step = parse_step("CLK=0 D=1").unwrap();
        assert_eq!(step.drives, [pair("CLK", 0), pair("D", 1)]);
        assert!(step.expects.is_empty());
        let step = parse_step("CLK=1 > Q=0").unwrap();
        assert_eq!(step.drives, [pair("CLK", 1)]);
        assert_eq!(step.expects, [pair("Q", 0)]);
        let step = parse_step("CLK=1 for 1ns").unwrap();
        assert_eq!(step.drives, [pair("CLK", 1)]);
        assert_eq!(step.hold, Some(1e-9));
        assert_eq!(parse_step("CLK=1 > Q=0 for 250ps").unwrap().hold, Some(250e-12));
        assert_eq!(parse_step("CLK=1").unwrap().hold, None);
        for bad in ["CLK=2", "CLK", "=1", "", "CLK=1 >", "> Q=0", "CLK=1 > Q", "CLK=1 for", "CLK=1 for 1", "CLK=1 for 0ns", "CLK=1 for -1ns", "CLK=1 for xns", "for 1ns"] {
            assert_eq!(parse_step(bad), None, "{:?}", bad);
        }
    }
}
