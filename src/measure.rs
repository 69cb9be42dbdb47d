use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::Edge;
use crate::deck::{CapacitanceRun, Deck};
use crate::error::{Error, Result};

/// How far from a rail a node may sit and still count as settled there.
pub const RAIL_MARGIN: f64 = 0.10;

/// Values printed by the deck, keyed by run, probe and quantity.
pub type Printed = BTreeMap<(usize, usize, String), f64>;

/// Reads the `ogsigma RUN PROBE NAME VALUE` lines. Any ngspice error, an
/// unparsed value or a measurement with no value fails the whole deck.
pub fn parse(deck: &Path, output: &str) -> Result<Printed> {
    let fail = |message: String| Error::Measure { deck: deck.to_path_buf(), message };
    let mut printed = Printed::new();
    for line in output.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") || lower.contains("failed!") || lower.contains("could not find") {
            return Err(fail(format!("ngspice: {}", line.trim())));
        }
        let mut words = line.split_whitespace();
        if words.next() != Some("ogsigma") {
            continue;
        }
        let fields: Vec<&str> = words.collect();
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

fn value(deck: &Path, printed: &Printed, run: usize, probe: usize, name: &str) -> Result<f64> {
    printed.get(&(run, probe, name.to_string())).copied().ok_or_else(|| Error::Measure {
        deck: deck.to_path_buf(),
        message: format!("run {} probe {}: {} was never printed", run, probe, name),
    })
}

/// A node is at a logic level when it lies within the margin of that rail.
pub fn at_level(volts: f64, level: u8, vdd: f64) -> bool {
    match level {
        0 => volts <= RAIL_MARGIN * vdd,
        _ => volts >= (1.0 - RAIL_MARGIN) * vdd,
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeResult {
    pub delay: f64,
    pub transition: f64,
}

/// Delay and transition of every table point, the slowest side state kept.
#[derive(Debug, Clone, Default)]
pub struct DelayTables {
    pub points: BTreeMap<(Edge, usize, usize), EdgeResult>,
}

pub fn delay_tables(deck_path: &Path, deck: &Deck, printed: &Printed, vdd: f64, derate: f64) -> Result<DelayTables> {
    let mut tables = DelayTables::default();
    for (number, run) in deck.runs.iter().enumerate() {
        for (k, probe) in run.probes.iter().enumerate() {
            let get = |name: &str| value(deck_path, printed, number, k, name);
            let where_ = format!(
                "point ({}, {}) {} edge, side state {}",
                run.index_1,
                run.index_2,
                probe.output.name(),
                probe.side
            );
            let fail = |message: String| Error::Measure { deck: deck_path.to_path_buf(), message: format!("{}: {}", where_, message) };

            let before = get("before")?;
            if !at_level(before, probe.before, vdd) {
                return Err(fail(format!("output was {:.3} V before the edge, not at {}", before, probe.before)));
            }
            let end = get("end")?;
            if !at_level(end, probe.output.final_level(), vdd) {
                return Err(fail(format!("output {:.3} V has not settled at {} by the end of its window", end, probe.output.final_level())));
            }
            let delay = get("delay")?;
            let transition = get("slew")? / derate;
            if transition <= 0.0 {
                return Err(fail(format!("transition {} is not positive", transition)));
            }
            let result = EdgeResult { delay, transition };
            let key = (probe.output, run.index_1, run.index_2);
            let slot = tables.points.entry(key).or_insert(result);
            slot.delay = slot.delay.max(delay);
            slot.transition = slot.transition.max(transition);
        }
    }
    Ok(tables)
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
    use crate::deck::{Probe, Run};

    fn deck(sides: usize) -> Deck {
        let probes = (0..sides)
            .map(|side| Probe { side, output: Edge::Fall, input: Edge::Fall, edge_time: 1e-9, end_time: 2e-9, before: 1 })
            .collect();
        Deck {
            name: "test".into(),
            text: String::new(),
            runs: vec![Run { index_1: 0, index_2: 0, transition: 1e-11, load: 1e-15, probes }],
        }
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
        let good = output(&[(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.638"), (0, "end", "0")]);
        assert!(measure(&good, 1).is_ok());
        let wrong = output(&[(0, "delay", "2e-10"), (0, "slew", "3e-11"), (0, "before", "1.602"), (0, "end", "0")]);
        assert!(measure(&wrong, 1).unwrap_err().to_string().contains("before the edge"));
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
    fn missing_quantity_fails() {
        let text = output(&[(0, "delay", "2e-10"), (0, "before", "1.8"), (0, "end", "0")]);
        assert!(measure(&text, 1).unwrap_err().to_string().contains("slew was never printed"));
    }

    #[test]
    fn slowest_side_state_wins_in_either_order() {
        let lines = |first: &str, second: &str| {
            output(&[
                (0, "delay", first), (0, "slew", second), (0, "before", "1.8"), (0, "end", "0"),
                (1, "delay", second), (1, "slew", first), (1, "before", "1.8"), (1, "end", "0"),
            ])
        };
        for text in [lines("2e-10", "3e-10"), lines("3e-10", "2e-10")] {
            let tables = measure(&text, 2).unwrap();
            let point = tables.points[&(Edge::Fall, 0, 0)];
            assert_eq!(point, EdgeResult { delay: 3e-10, transition: 3e-10 });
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
