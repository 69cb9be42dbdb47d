use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::{Arc, Edge};
use crate::deck::{CapacitanceRun, Deck};
use crate::error::{Error, Result};
use crate::window::{EdgeLine, EdgeResult, RAIL_MARGIN, SETTLED_MARGIN};


/// Values printed by the deck, keyed by run, probe and quantity.
pub type Printed = BTreeMap<(usize, usize, String), f64>;

/// The words after `ogsigma` on a result line, and none on any other line.
/// A line where ngspice reports an error is an error.
pub(crate) fn result_words(line: &str) -> std::result::Result<Option<Vec<&str>>, String> {
    let lower = line.to_ascii_lowercase();
    if lower.contains("error") || lower.contains("failed!") || lower.contains("could not find") {
        return Err(format!("ngspice: {}", line.trim()));
    }
    let mut words = line.split_whitespace();
    if words.next() != Some("ogsigma") {
        return Ok(None);
    }
    Ok(Some(words.collect()))
}

/// Whether a calibration deck's output shows an output that did not settle:
/// a failed `settle` or `finish` measurement, which finds no last crossing
/// into the band before the window ends. Any other failure is no reason to
/// widen.
pub fn unsettled(output: &str) -> bool {
    output.lines().any(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("failed!") && (lower.contains("meas tran settle") || lower.contains("meas tran finish"))
    })
}

/// Reads the `ogsigma RUN PROBE NAME VALUE` lines. Any ngspice error, an
/// unparsed value or a measurement with no value fails the whole deck.
pub fn parse(deck: &Path, output: &str) -> Result<Printed> {
    let fail = |message: String| Error::Measure { deck: deck.to_path_buf(), message };
    let mut printed = Printed::new();
    for line in output.lines() {
        let Some(fields) = result_words(line).map_err(fail)? else {
            continue;
        };
        let (run, probe, name) = match fields.as_slice() {
            [run, probe, name, ..] => (run, probe, name),
            _ => return Err(fail(format!("short result line {:?}", line))),
        };
        let run: usize = run.parse().map_err(|_| fail(format!("bad run number in {:?}", line)))?;
        let probe: usize = probe.parse().map_err(|_| fail(format!("bad probe number in {:?}", line)))?;
        let value = match fields.get(3) {
            Some(text) => text.parse::<f64>().map_err(|_| fail(format!("unparsed value in {:?}", line)))?,
            None => return Err(fail(format!("run {} probe {}: {} found no crossing", run, probe, name))),
        };
        if !value.is_finite() {
            return Err(fail(format!("run {} probe {}: {} is {}", run, probe, name, value)));
        }
        printed.insert((run, probe, name.to_string()), value);
    }
    Ok(printed)
}

pub(crate) fn value(deck: &Path, printed: &Printed, run: usize, probe: usize, name: &str) -> Result<f64> {
    printed.get(&(run, probe, name.to_string())).copied().ok_or_else(|| Error::Measure {
        deck: deck.to_path_buf(),
        message: format!("run {} probe {}: {} was never printed", run, probe, name),
    })
}

/// A node is at a logic level when it lies within `margin` of that rail.
pub fn within(volts: f64, level: u8, vdd: f64, margin: f64) -> bool {
    match level {
        0 => volts <= margin * vdd,
        _ => volts >= (1.0 - margin) * vdd,
    }
}

pub fn at_level(volts: f64, level: u8, vdd: f64) -> bool {
    within(volts, level, vdd, RAIL_MARGIN)
}

/// Delay and transition of every table point. Where several side states
/// share a point, the largest delay and the largest transition are kept,
/// each on its own.
#[derive(Debug, Clone, Default)]
pub struct DelayTables {
    pub points: BTreeMap<(Edge, usize, usize), EdgeResult>,
    /// the side states that gave each point's delay and its transition, by
    /// their places in the edge's list; the first where two are equal
    pub sides: BTreeMap<(Edge, usize, usize), (usize, usize)>,
}

/// The outputs that preparation steps leave, each read as `check` (and
/// `hold` at the step's start) by its place in `checks`.
pub(crate) fn check_preparation(checks: &[crate::deck::Check], vdd: f64, read: impl Fn(usize, &str) -> std::result::Result<f64, String>) -> std::result::Result<(), String> {
    for (j, check) in checks.iter().enumerate() {
        let volts = read(j, "check")?;
        match check.level {
            Some(level) if !at_level(volts, level, vdd) => {
                return Err(format!("{} at {:.3} V has not reached {} by the end of its preparation window", check.output, volts, level));
            }
            Some(_) => {}
            // a step that names no output level must leave every output where it was
            None => {
                let held = read(j, "hold")?;
                if !(0..2).any(|level| at_level(held, level, vdd) && at_level(volts, level, vdd)) {
                    return Err(format!("{} went from {:.3} V to {:.3} V over a preparation step that names no output level", check.output, held, volts));
                }
            }
        }
    }
    Ok(())
}

/// Every check of one transient: the outputs that its preparation steps
/// must leave, the settled state before each measured edge and the output at
/// the end of each window.
pub(crate) fn checked_edges<'a>(
    deck_path: &'a Path,
    deck: &'a Deck,
    printed: &'a Printed,
    vdd: f64,
    number: usize,
) -> Result<Vec<(usize, &'a crate::deck::Probe)>> {
    let run = &deck.runs[number];
    let fail = |message: String| Error::Measure {
        deck: deck_path.to_path_buf(),
        message: format!("point ({}, {}): {}", run.index_1, run.index_2, message),
    };
    let read = |j: usize, name: &str| printed.get(&(number, j, name.to_string())).copied().ok_or_else(|| format!("run {} probe {}: {} was never printed", number, j, name));
    check_preparation(&run.checks, vdd, read).map_err(fail)?;
    let mut edges = Vec::new();
    for (k, probe) in run.probes.iter().enumerate() {
        let where_ = format!("{} edge, side state {}", probe.output.name(), probe.side);
        let before = value(deck_path, printed, number, k, "before")?;
        if !within(before, probe.before, vdd, SETTLED_MARGIN) {
            return Err(fail(format!("{}: output was {:.4} V before the edge, not settled at {}", where_, before, probe.before)));
        }
        let end = value(deck_path, printed, number, k, "end")?;
        if !at_level(end, probe.output.final_level(), vdd) {
            return Err(fail(format!(
                "{}: output {:.3} V has not settled at {} by the end of its window",
                where_,
                end,
                probe.output.final_level()
            )));
        }
        edges.push((k, probe));
    }
    Ok(edges)
}

pub fn delay_tables(deck_path: &Path, deck: &Deck, printed: &Printed, vdd: f64, derate: f64) -> Result<DelayTables> {
    let mut tables = DelayTables::default();
    for (number, run) in deck.runs.iter().enumerate() {
        for (k, probe) in checked_edges(deck_path, deck, printed, vdd, number)? {
            let delay = value(deck_path, printed, number, k, "delay")?;
            let transition = value(deck_path, printed, number, k, "slew")? / derate;
            if transition <= 0.0 {
                return Err(Error::Measure {
                    deck: deck_path.to_path_buf(),
                    message: format!("point ({}, {}): transition {} is not positive", run.index_1, run.index_2, transition),
                });
            }
            let result = EdgeResult { delay, transition };
            let key = (probe.output, run.index_1, run.index_2);
            let side = tables.sides.entry(key).or_insert((probe.side, probe.side));
            let slot = tables.points.entry(key).or_insert(result);
            if delay > slot.delay {
                slot.delay = delay;
                side.0 = probe.side;
            }
            if transition > slot.transition {
                slot.transition = transition;
                side.1 = probe.side;
            }
        }
    }
    Ok(tables)
}

/// The output edges of an arc from its edge deck: the last entry into the
/// settled and end bands, counted from the end of the input ramp, and the raw
/// transition at each of the deck's loads, the largest over side states.
pub fn edge_lines(deck_path: &Path, deck: &Deck, arc: &Arc, printed: &Printed, vdd: f64) -> Result<BTreeMap<(String, String, Edge), EdgeLine>> {
    let loads: Vec<f64> = deck.runs.iter().map(|run| run.load).collect();
    if loads.len() < 2 {
        return Err(Error::Measure { deck: deck_path.to_path_buf(), message: "an edge deck needs two loads or more".into() });
    }
    let mut found: BTreeMap<Edge, [Vec<f64>; 3]> = BTreeMap::new();
    for number in 0..loads.len() {
        for (k, probe) in checked_edges(deck_path, deck, printed, vdd, number)? {
            let slot = found.entry(probe.output).or_insert_with(|| std::array::from_fn(|_| vec![f64::NEG_INFINITY; loads.len()]));
            let figures = [
                value(deck_path, printed, number, k, "settle")? - probe.ramp_end,
                value(deck_path, printed, number, k, "finish")? - probe.ramp_end,
                value(deck_path, printed, number, k, "slew")?,
            ];
            for (series, figure) in slot.iter_mut().zip(figures) {
                series[number] = series[number].max(figure);
            }
        }
    }
    found
        .into_iter()
        .map(|(edge, [settle, finish, transition])| {
            let line = EdgeLine::new(loads.clone(), settle, finish, transition).map_err(|message| Error::Measure {
                deck: deck_path.to_path_buf(),
                message: format!("{} edge of {} from {}: {}", edge.name(), arc.pin, arc.related_pin, message),
            })?;
            Ok(((arc.related_pin.clone(), arc.pin.clone(), edge), line))
        })
        .collect()
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

/// Charge over swing, the largest over the states of the other inputs.
pub fn capacitances(
    deck_path: &PathBuf,
    runs: &[CapacitanceRun],
    printed: &Printed,
    vdd: f64,
) -> Result<BTreeMap<String, PinCapacitance>> {
    let mut out: BTreeMap<String, PinCapacitance> = BTreeMap::new();
    for (number, run) in runs.iter().enumerate() {
        let rise = -value(deck_path, printed, number, 0, "rise")? / vdd;
        let fall = value(deck_path, printed, number, 0, "fall")? / vdd;
        if rise <= 0.0 || fall <= 0.0 {
            return Err(Error::Measure {
                deck: deck_path.clone(),
                message: format!("{} from {:?}: charge over swing {} and {} F is not positive", run.pin, run.state, rise, fall),
            });
        }
        let slot = out.entry(run.pin.clone()).or_insert(PinCapacitance { rise, fall });
        slot.rise = slot.rise.max(rise);
        slot.fall = slot.fall.max(fall);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::{Check, Probe, Run};

    fn probe(side: usize, output: Edge, before: u8) -> Probe {
        Probe { side, output, input: Edge::Fall, edge_time: 1e-9, ramp_end: 1.01e-9, end_time: 2e-9, before }
    }

    fn run(load: f64, probes: Vec<Probe>, checks: Vec<Check>) -> Run {
        Run { index_1: 0, index_2: 0, transition: 1e-11, load, probes, checks }
    }

    fn deck(sides: usize) -> Deck {
        let probes = (0..sides).map(|side| probe(side, Edge::Fall, 1)).collect();
        Deck::bare("test", vec![run(1e-15, probes, Vec::new())])
    }

    fn output(lines: &[(usize, &str, &str)]) -> String {
        lines.iter().map(|(probe, name, value)| format!("ogsigma 0 {} {} {}\n", probe, name, value)).collect()
    }

    fn measure(text: &str, sides: usize) -> Result<DelayTables> {
        let path = Path::new("test.sp");
        let printed = parse(path, text)?;
        delay_tables(path, &deck(sides), &printed, 1.8, 1.0)
    }

    #[test]
    fn settling_just_inside_and_just_past_the_margin() {
        // 9% of the rail passes, 11% fails
        let good = output(&[(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.8"), (0, "end", "0.162")]);
        assert!(measure(&good, 1).is_ok());
        let late = output(&[(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.8"), (0, "end", "0.198")]);
        let error = measure(&late, 1).unwrap_err().to_string();
        assert!(error.contains("has not settled"), "{}", error);
    }

    #[test]
    fn state_before_the_edge_is_checked() {
        // settled means within 0.5% of the rail: 0.45% passes, 0.55% fails
        let good = output(&[(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.7919"), (0, "end", "0")]);
        assert!(measure(&good, 1).is_ok());
        let wrong = output(&[(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.7901"), (0, "end", "0")]);
        assert!(measure(&wrong, 1).unwrap_err().to_string().contains("before the edge"));
    }

    #[test]
    fn preparation_windows_are_checked() {
        let checks = vec![Check { output: "Q".into(), level: Some(1), start: 3e-10, time: 5e-10 }];
        let deck = Deck::bare("test", vec![run(1e-15, vec![probe(0, Edge::Fall, 1)], checks)]);
        let path = Path::new("test.sp");
        let edge = [(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.8"), (0, "end", "0")];
        // 9% of the rail passes the end-of-window band, 11% fails, and a missing check fails
        for (volts, passes) in [("1.638", true), ("1.602", false)] {
            let mut lines = edge.to_vec();
            lines.push((0, "check", volts));
            let printed = parse(path, &output(&lines)).unwrap();
            assert_eq!(delay_tables(path, &deck, &printed, 1.8, 1.0).is_ok(), passes, "{}", volts);
        }
        let printed = parse(path, &output(&edge)).unwrap();
        assert!(delay_tables(path, &deck, &printed, 1.8, 1.0).unwrap_err().to_string().contains("check was never printed"));
    }

    #[test]
    fn a_step_that_names_no_level_must_hold_the_output() {
        let checks = vec![Check { output: "Q".into(), level: None, start: 3e-10, time: 5e-10 }];
        let deck = Deck::bare("test", vec![run(1e-15, vec![probe(0, Edge::Fall, 1)], checks)]);
        let path = Path::new("test.sp");
        let edge = [(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.8"), (0, "end", "0")];
        for (held, volts, passes) in [
            ("1.8", "1.638", true),
            ("0", "0.162", true),
            ("0", "1.8", false),
            ("1.8", "0", false),
            ("1.8", "1.602", false),
            ("0.9", "0.9", false),
        ] {
            let mut lines = edge.to_vec();
            lines.push((0, "hold", held));
            lines.push((0, "check", volts));
            let printed = parse(path, &output(&lines)).unwrap();
            assert_eq!(delay_tables(path, &deck, &printed, 1.8, 1.0).is_ok(), passes, "{} {}", held, volts);
        }
        let mut lines = edge.to_vec();
        lines.push((0, "check", "1.8"));
        let printed = parse(path, &output(&lines)).unwrap();
        assert!(delay_tables(path, &deck, &printed, 1.8, 1.0).unwrap_err().to_string().contains("hold was never printed"));
    }

    fn edge_deck() -> (Deck, Arc) {
        let probes = || vec![probe(0, Edge::Fall, 1), probe(1, Edge::Fall, 1)];
        let deck = Deck::bare("edge", vec![run(1e-15, probes(), Vec::new()), run(100e-15, probes(), Vec::new())]);
        let arc: Arc = toml::from_str(
            "pin = \"Q\"\nrelated_pin = \"RESET_B\"\ntiming_type = \"clear\"\nkind = \"delay\"",
        )
        .unwrap();
        (deck, arc)
    }

    // settle and end-band times after the ramp's end, printed as the absolute times ngspice gives
    fn edge_output(settle: [[f64; 2]; 2], slew: [[f64; 2]; 2]) -> String {
        let ramp_end = probe(0, Edge::Fall, 1).ramp_end;
        let mut text = String::new();
        for number in 0..2 {
            for side in 0..2 {
                for (name, value) in [
                    ("delay", 3e-10),
                    ("slew", slew[number][side]),
                    ("before", 1.8),
                    ("end", 0.0),
                    ("settle", ramp_end + settle[number][side]),
                    ("finish", ramp_end + [1e-10, 2e-10][number]),
                ] {
                    text.push_str(&format!("ogsigma {} {} {} {:e}\n", number, side, name, value));
                }
            }
        }
        text
    }

    #[test]
    fn edge_line_takes_the_slowest_side_state_in_either_order() {
        let (deck, arc) = edge_deck();
        let path = Path::new("edge.sp");
        for (settle, slew) in [
            ([[2e-10, 3e-10], [9e-10, 8e-10]], [[2e-11, 1e-11], [4e-10, 5e-10]]),
            ([[3e-10, 2e-10], [8e-10, 9e-10]], [[1e-11, 2e-11], [5e-10, 4e-10]]),
        ] {
            let printed = parse(path, &edge_output(settle, slew)).unwrap();
            let lines = edge_lines(path, &deck, &arc, &printed, 1.8).unwrap();
            let line = &lines[&("RESET_B".to_string(), "Q".to_string(), Edge::Fall)];
            for (found, expected) in line.settle.iter().zip([3e-10, 9e-10]) {
                assert!((found - expected).abs() < 1e-18, "{:?}", line.settle);
            }
            assert!((line.finish[1] - 2e-10).abs() < 1e-18);
            assert_eq!(line.transition, [2e-11, 5e-10]);
        }
    }

    #[test]
    fn edge_line_fails_on_a_missing_shrinking_or_early_settle() {
        let (deck, arc) = edge_deck();
        let path = Path::new("edge.sp");
        let good = ([[2e-10, 3e-10], [9e-10, 8e-10]], [[2e-11, 1e-11], [4e-10, 5e-10]]);
        let text = edge_output(good.0, good.1);
        let short: String = text.lines().filter(|line| !line.starts_with("ogsigma 1 1 settle")).map(|line| format!("{}\n", line)).collect();
        let printed = parse(path, &short).unwrap();
        assert!(edge_lines(path, &deck, &arc, &printed, 1.8).unwrap_err().to_string().contains("settle was never printed"));
        let printed = parse(path, &edge_output([[2e-10, 9e-10], [3e-10, 3e-10]], good.1)).unwrap();
        assert!(edge_lines(path, &deck, &arc, &printed, 1.8).unwrap_err().to_string().contains("not above"));
        // settled before the ramp ended
        let printed = parse(path, &edge_output([[-2e-10, -3e-10], [9e-10, 8e-10]], good.1)).unwrap();
        assert!(edge_lines(path, &deck, &arc, &printed, 1.8).unwrap_err().to_string().contains("not positive"));
    }

    #[test]
    fn failed_meas_is_an_error_not_a_zero() {
        let text = "ogsigma 0 0 delay \n";
        assert!(parse(Path::new("x.sp"), text).unwrap_err().to_string().contains("found no crossing"));
        let text = "Error: measure  delay0  trig(TRIG) : out of interval\nogsigma 0 0 delay 0\n";
        assert!(parse(Path::new("x.sp"), text).is_err());
        assert!(parse(Path::new("x.sp"), "ogsigma 0 0 delay 1.2.3\n").is_err());
        assert!(parse(Path::new("x.sp"), "ogsigma 0 0\n").is_err());
    }

    #[test]
    fn only_a_failed_settling_measurement_is_unsettled() {
        assert!(unsettled("x\nmeas tran settle0 when v(q)=1.791 cross=last from=1p to=2p failed!\n"));
        assert!(unsettled("meas tran finish3 when v(q)=1.62 cross=last from=1p to=2p failed!"));
        assert!(!unsettled("meas tran delay0 trig v(clk) val=0.9 td=1p rise=1 targ v(q) val=0.9 td=1p rise=1 failed!"));
        assert!(!unsettled("meas tran settle0 when v(q)=1.791 cross=last from=1p to=2p\nogsigma 0 0 settle 1e-9\n"));
        assert!(!unsettled(""));
    }

    #[test]
    fn missing_quantity_fails() {
        let text = output(&[(0, "delay", "2e-10"), (0, "before", "1.8"), (0, "end", "0")]);
        assert!(measure(&text, 1).unwrap_err().to_string().contains("slew was never printed"));
    }

    #[test]
    fn largest_delay_and_transition_over_side_states_in_either_order() {
        let lines = |first: &str, second: &str| {
            output(&[
                (0, "delay", first), (0, "slew", second), (0, "before", "1.8"), (0, "end", "0"),
                (1, "delay", second), (1, "slew", first), (1, "before", "1.8"), (1, "end", "0"),
            ])
        };
        // the record names the side state that gave each figure
        for (text, sides) in [(lines("2e-10", "3e-10"), (1, 0)), (lines("3e-10", "2e-10"), (0, 1))] {
            let tables = measure(&text, 2).unwrap();
            let point = tables.points[&(Edge::Fall, 0, 0)];
            assert_eq!(point, EdgeResult { delay: 3e-10, transition: 3e-10 });
            assert_eq!(tables.sides[&(Edge::Fall, 0, 0)], sides);
        }
    }

    #[test]
    fn capacitance_keeps_the_largest_state_in_either_order() {
        let runs = vec![
            CapacitanceRun { pin: "D".into(), state: BTreeMap::new() },
            CapacitanceRun { pin: "D".into(), state: BTreeMap::new() },
        ];
        let path = PathBuf::from("c.sp");
        for (a, b) in [("-1.8e-15", "-3.6e-15"), ("-3.6e-15", "-1.8e-15")] {
            let text = format!(
                "ogsigma 0 0 rise {a}\nogsigma 0 0 fall 1.8e-15\nogsigma 1 0 rise {b}\nogsigma 1 0 fall 1.8e-15\n"
            );
            let printed = parse(&path, &text).unwrap();
            let caps = capacitances(&path, &runs, &printed, 1.8).unwrap();
            assert!((caps["D"].rise - 2e-15).abs() < 1e-24);
            assert!((caps["D"].fall - 1e-15).abs() < 1e-24);
        }
        let printed = parse(&path, "ogsigma 0 0 rise 1e-15\nogsigma 0 0 fall 1e-15\n").unwrap();
        assert!(capacitances(&path, &runs[..1], &printed, 1.8).is_err());
    }
}
