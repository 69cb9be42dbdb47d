use std::collections::BTreeMap;

use crate::cell::Edge;
use crate::error::{Error, Result};

/// Windows are this much longer than the measured settle time. The line
/// through three grid loads under-reads dfrtp_2's CLK to Q edges at tt by up to 3%
/// between them, and the rest keeps the output well inside the settled band
/// before the next measured edge.
pub const WINDOW_MARGIN: f64 = 1.2;

/// How close to its rail an output must sit before a measured edge. An edge
/// that starts from an output still 0.7% off its rail read dfrtp_2 CLK to Q
/// fall 0.74% short at 0.322 pF, so the 10% end-of-window band is too loose here.
pub const SETTLED_MARGIN: f64 = 0.005;

/// How far from a rail a node may sit and still count as settled there.
pub const RAIL_MARGIN: f64 = 0.10;

/// The delay and transition of one output edge at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeResult {
    pub delay: f64,
    pub transition: f64,
}

/// Calibration windows, before anything is known of the cell: 1 ns plus
/// 25 kOhm times the load, which settled every dfrtp_2 edge at tt.
pub const CALIBRATION_BASE: f64 = 1e-9;
pub const CALIBRATION_OHMS: f64 = 25e3;

/// One output edge at the loads of the edge deck: the times from the end of
/// the input ramp until the output enters the settled band for the last time
/// and the 10% end-of-window band for the last time, and the raw 20% to 80%
/// time. Between the loads each is linear, and beyond them it runs on along
/// the nearest segment.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeLine {
    pub loads: Vec<f64>,
    pub settle: Vec<f64>,
    pub finish: Vec<f64>,
    pub transition: Vec<f64>,
}

impl EdgeLine {
    pub fn new(loads: Vec<f64>, settle: Vec<f64>, finish: Vec<f64>, transition: Vec<f64>) -> std::result::Result<EdgeLine, String> {
        let count = loads.len();
        if count < 2 || [&settle, &finish, &transition].iter().any(|values| values.len() != count) {
            return Err(format!("an edge needs two loads or more and one figure at each, not {:?}", loads));
        }
        if loads[0] < 0.0 || loads.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!("edge loads {:?} F do not rise", loads));
        }
        for (name, values) in [("settle time", &settle), ("end time", &finish), ("transition", &transition)] {
            if values.iter().any(|value| !value.is_finite() || *value <= 0.0) {
                return Err(format!("{} {:?} s is not positive", name, values));
            }
            if values.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(format!("{} {:?} s is not above its value at a lighter load", name, values));
            }
        }
        if finish.iter().zip(&settle).any(|(finish, settle)| finish > settle) {
            return Err(format!("the output reaches the settled band at {:?} s, before the end band", settle));
        }
        Ok(EdgeLine { loads, settle, finish, transition })
    }

    fn along(&self, values: &[f64], load: f64) -> f64 {
        let segment = self.loads[1..self.loads.len() - 1].iter().take_while(|&&corner| corner <= load).count();
        let (c0, c1) = (self.loads[segment], self.loads[segment + 1]);
        values[segment] + (values[segment + 1] - values[segment]) * (load - c0) / (c1 - c0)
    }

    pub fn settle(&self, load: f64) -> f64 {
        self.along(&self.settle, load)
    }

    pub fn finish(&self, load: f64) -> f64 {
        self.along(&self.finish, load)
    }

    pub fn transition(&self, load: f64) -> f64 {
        self.along(&self.transition, load)
    }
}

/// Measured output edges of one cell at one corner, keyed by related pin,
/// output pin and output edge.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Windows {
    pub lines: BTreeMap<(String, String, Edge), EdgeLine>,
}

impl Windows {
    fn line(&self, related: &str, output: &str, edge: Edge) -> Result<&EdgeLine> {
        self.lines
            .get(&(related.to_string(), output.to_string(), edge))
            .ok_or_else(|| Error::Deck(format!("no measured {} edge of {} from {}", edge.name(), output, related)))
    }

    /// Window after a measured edge.
    pub fn measured(&self, related: &str, output: &str, edge: Edge, load: f64) -> Result<f64> {
        Ok(WINDOW_MARGIN * self.line(related, output, edge)?.settle(load))
    }

    /// Window after the last measured edge of a transient, which only the
    /// end-of-window check follows.
    pub fn last(&self, related: &str, output: &str, edge: Edge, load: f64) -> Result<f64> {
        Ok(WINDOW_MARGIN * self.line(related, output, edge)?.finish(load))
    }

    /// Window after a preparation step that moves an output: the line of the
    /// arc from the pin it drives, or the slowest line to that output edge
    /// where no measured arc starts at that pin.
    pub fn moving(&self, driven: &str, output: &str, edge: Edge, load: f64) -> Result<f64> {
        if let Ok(line) = self.line(driven, output, edge) {
            return Ok(WINDOW_MARGIN * line.settle(load));
        }
        self.lines
            .iter()
            .filter(|((_, pin, this), _)| pin == output && *this == edge)
            .map(|(_, line)| WINDOW_MARGIN * line.settle(load))
            .reduce(f64::max)
            .ok_or_else(|| Error::Deck(format!("no measured {} edge of {}", edge.name(), output)))
    }

    /// Window after a step that moves no output, for the cell's inner nodes:
    /// the quickest settle at the lightest load.
    pub fn internal(&self) -> Result<f64> {
        self.lines
            .values()
            .map(|line| WINDOW_MARGIN * line.settle[0])
            .reduce(f64::min)
            .ok_or_else(|| Error::Deck("no measured edge".into()))
    }

    /// Raw 20% to 80% time of the quicker measured edge of an arc.
    pub fn quickest_transition(&self, related: &str, output: &str, load: f64) -> Result<f64> {
        [Edge::Rise, Edge::Fall]
            .iter()
            .filter_map(|edge| self.line(related, output, *edge).ok())
            .map(|line| line.transition(load))
            .reduce(f64::min)
            .ok_or_else(|| Error::Deck(format!("no measured edge of {} from {}", output, related)))
    }
}

/// Calibration window at a load.
pub fn calibration(load: f64) -> f64 {
    CALIBRATION_BASE + CALIBRATION_OHMS * load
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(settle: [f64; 2]) -> EdgeLine {
        EdgeLine::new(vec![1e-15, 101e-15], settle.to_vec(), vec![settle[0] / 2.0, settle[1] / 2.0], vec![20e-12, 500e-12]).unwrap()
    }

    fn windows() -> Windows {
        let mut windows = Windows::default();
        windows.lines.insert(("CLK".into(), "Q".into(), Edge::Rise), line([200e-12, 1200e-12]));
        windows.lines.insert(("CLK".into(), "Q".into(), Edge::Fall), line([220e-12, 620e-12]));
        windows.lines.insert(("RESET_B".into(), "Q".into(), Edge::Fall), line([400e-12, 700e-12]));
        windows
    }

    #[test]
    fn line_runs_through_both_loads_and_beyond() {
        let line = line([200e-12, 1200e-12]);
        assert!((line.settle(1e-15) - 200e-12).abs() < 1e-18);
        assert!((line.settle(51e-15) - 700e-12).abs() < 1e-18);
        assert!((line.settle(201e-15) - 2200e-12).abs() < 1e-18);
        assert!((line.transition(101e-15) - 500e-12).abs() < 1e-18);
        assert!((line.finish(51e-15) - 350e-12).abs() < 1e-18);
    }

    #[test]
    fn three_loads_make_two_segments() {
        let line = EdgeLine::new(
            vec![1e-15, 11e-15, 111e-15],
            vec![200e-12, 300e-12, 800e-12],
            vec![100e-12, 150e-12, 400e-12],
            vec![20e-12, 40e-12, 240e-12],
        )
        .unwrap();
        // below the first load, on the first segment: 10 ps a fF
        assert!((line.settle(0.0) - 190e-12).abs() < 1e-18);
        assert!((line.settle(6e-15) - 250e-12).abs() < 1e-18);
        assert!((line.settle(11e-15) - 300e-12).abs() < 1e-18);
        // last interval and beyond: 5 ps a fF
        assert!((line.settle(61e-15) - 550e-12).abs() < 1e-18);
        assert!((line.settle(211e-15) - 1300e-12).abs() < 1e-18);
        assert!((line.finish(61e-15) - 275e-12).abs() < 1e-18);
        assert!((line.transition(6e-15) - 30e-12).abs() < 1e-18);
    }

    #[test]
    fn missing_or_non_positive_edges_fail() {
        let loads = vec![1e-15, 100e-15];
        let good = (vec![1e-10, 1e-9], vec![5e-11, 5e-10], vec![1e-11, 1e-10]);
        assert!(EdgeLine::new(loads.clone(), good.0.clone(), good.1.clone(), good.2.clone()).is_ok());
        for (settle, finish, transition) in [
            (vec![0.0, 1e-9], good.1.clone(), good.2.clone()),
            (vec![-1e-10, 1e-9], good.1.clone(), good.2.clone()),
            (vec![1e-10, f64::NAN], good.1.clone(), good.2.clone()),
            (good.0.clone(), vec![0.0, 5e-10], good.2.clone()),
            (good.0.clone(), good.1.clone(), vec![0.0, 1e-10]),
            (vec![1e-9, 1e-10], vec![5e-11, 5e-11], good.2.clone()),
            (good.0.clone(), vec![5e-11, 4e-11], good.2.clone()),
            (good.0.clone(), vec![2e-10, 5e-10], good.2.clone()),
            (good.0.clone(), good.1.clone(), vec![1e-11]),
        ] {
            assert!(EdgeLine::new(loads.clone(), settle.clone(), finish.clone(), transition.clone()).is_err(), "{:?} {:?} {:?}", settle, finish, transition);
        }
        assert!(EdgeLine::new(vec![1e-15, 1e-15], good.0.clone(), good.1.clone(), good.2.clone()).is_err());
        assert!(EdgeLine::new(vec![1e-15], vec![1e-10], vec![5e-11], vec![1e-11]).is_err());
        assert!(Windows::default().internal().is_err());
        assert!(windows().measured("D", "Q", Edge::Rise, 1e-15).is_err());
        assert!(windows().moving("CLK", "QN", Edge::Rise, 1e-15).is_err());
    }

    #[test]
    fn preparation_takes_its_own_pin_or_the_slowest() {
        let windows = windows();
        let load = 51e-15;
        // CLK to Q fall at 51 fF: 420 ps, times 1.2
        assert!((windows.moving("CLK", "Q", Edge::Fall, load).unwrap() - 504e-12).abs() < 1e-18);
        // D has no arc of its own, so the slower fall line serves: 550 ps, times 1.2
        assert!((windows.moving("D", "Q", Edge::Fall, load).unwrap() - 660e-12).abs() < 1e-18);
        assert!((windows.measured("RESET_B", "Q", Edge::Fall, load).unwrap() - 660e-12).abs() < 1e-18);
        // the quickest light-load settle, 200 ps, times 1.2
        assert!((windows.internal().unwrap() - 240e-12).abs() < 1e-18);
    }

    #[test]
    fn slowest_and_quickest_lines_in_either_order() {
        for (first, second) in [([220e-12, 620e-12], [400e-12, 700e-12]), ([400e-12, 700e-12], [220e-12, 620e-12])] {
            let mut windows = Windows::default();
            windows.lines.insert(("CLK".into(), "Q".into(), Edge::Fall), line(first));
            windows.lines.insert(("RESET_B".into(), "Q".into(), Edge::Fall), line(second));
            // D drives no arc: the slower fall line at 51 fF, 550 ps, times 1.2
            assert!((windows.moving("D", "Q", Edge::Fall, 51e-15).unwrap() - 660e-12).abs() < 1e-18);
            // the quicker light-load settle, 220 ps, times 1.2
            assert!((windows.internal().unwrap() - 264e-12).abs() < 1e-18);
        }
    }

    #[test]
    fn quickest_transition_in_either_order() {
        let mut windows = Windows::default();
        let fast = EdgeLine::new(vec![1e-15, 101e-15], vec![1e-10, 2e-10], vec![5e-11, 1e-10], vec![10e-12, 110e-12]).unwrap();
        let slow = EdgeLine::new(vec![1e-15, 101e-15], vec![1e-10, 2e-10], vec![5e-11, 1e-10], vec![30e-12, 130e-12]).unwrap();
        for (rise, fall) in [(fast.clone(), slow.clone()), (slow, fast)] {
            windows.lines.insert(("CLK".into(), "Q".into(), Edge::Rise), rise);
            windows.lines.insert(("CLK".into(), "Q".into(), Edge::Fall), fall);
            assert!((windows.quickest_transition("CLK", "Q", 51e-15).unwrap() - 60e-12).abs() < 1e-18);
        }
    }
}
