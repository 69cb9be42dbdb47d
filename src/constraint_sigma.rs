use std::collections::BTreeMap;

use crate::cell::{Arc, ArcKind};
use crate::constraint::{bracket, Point, Task};
use crate::error::{Error, Result};
use crate::liberty::write::Table;
use crate::stats;

/// Each sample's constraint at the measured points of one table, for one
/// pairing of the pins that the check leaves free: `values[sample][i][j]` at
/// (`index_1[i]`, `index_2[j]`). An axis of one point is read at that point
/// alone.
#[derive(Debug, Clone, PartialEq)]
pub struct SampleGrid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<Vec<f64>>>,
}

impl SampleGrid {
    fn check(&self) -> std::result::Result<(), String> {
        for (name, axis) in [("index_1", &self.index_1), ("index_2", &self.index_2)] {
            if axis.is_empty() || axis.iter().any(|value| !value.is_finite()) || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(format!("measured {} {:?} does not rise strictly", name, axis));
            }
        }
        if self.values.is_empty() {
            return Err("no samples".into());
        }
        for (sample, grid) in self.values.iter().enumerate() {
            if grid.len() != self.index_1.len() || grid.iter().any(|row| row.len() != self.index_2.len()) {
                return Err(format!("sample {} does not form a {} by {} grid", sample, self.index_1.len(), self.index_2.len()));
            }
            if let Some(value) = grid.iter().flatten().find(|value| !value.is_finite()) {
                return Err(format!("sample {} holds {}", sample, value));
            }
        }
        Ok(())
    }

    /// Every sample's value at one entry, each interpolated bilinearly from
    /// that sample's own measured neighbours.
    pub fn at(&self, related: f64, constrained: f64) -> std::result::Result<Vec<f64>, String> {
        self.check()?;
        let rows = stats::weights(&self.index_1, related)?;
        let columns = stats::weights(&self.index_2, constrained)?;
        Ok(self
            .values
            .iter()
            .map(|grid| rows.iter().flat_map(|&(i, a)| columns.iter().map(move |&(j, b)| a * b * grid[i][j])).sum())
            .collect())
    }

    /// Whether a transition lies within the measured span of an axis.
    fn spans(axis: &[f64], value: f64) -> bool {
        let slack = 1e-6 * value.abs();
        axis.first().is_some_and(|&first| value >= first - slack) && axis.last().is_some_and(|&last| value <= last + slack)
    }
}

/// Every sample's constraint at one entry: each pairing interpolated on its
/// own, then the larger kept for each sample, because the larger pairing
/// can change between measured points.
pub fn entry_samples(pairings: &[SampleGrid], related: f64, constrained: f64) -> std::result::Result<Vec<f64>, String> {
    let mut larger: Option<Vec<f64>> = None;
    for pairing in pairings {
        let values = pairing.at(related, constrained)?;
        larger = Some(match larger {
            None => values,
            Some(kept) if kept.len() == values.len() => kept.iter().zip(&values).map(|(a, b)| a.max(*b)).collect(),
            Some(kept) => return Err(format!("pairings of {} and {} samples", kept.len(), values.len())),
        });
    }
    larger.ok_or_else(|| "no pairing".into())
}

/// One constraint sigma table and its mean shifts, on the written axes.
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenSigma {
    pub sigma: Table,
    pub shift: Table,
}

/// Writes a table's sigma on the nominal axes, at every entry within the
/// span of the measured points: the sample standard deviation of each
/// sample's interpolated constraint. The mean shift is the mean of each
/// sample's interpolated bracket middle less the nominal middles
/// interpolated alike, so that the nominal curve's own interpolation error
/// is not read as a shift.
pub fn written_sigma(index_1: &[f64], index_2: &[f64], results: &[SampleGrid], middles: &[SampleGrid], nominal: &[SampleGrid]) -> std::result::Result<WrittenSigma, String> {
    let first = results.first().ok_or("no pairing")?;
    let rows: Vec<f64> = index_1.iter().copied().filter(|&value| SampleGrid::spans(&first.index_1, value)).collect();
    let columns: Vec<f64> = index_2.iter().copied().filter(|&value| SampleGrid::spans(&first.index_2, value)).collect();
    for (name, measured, written) in [("index_1", &first.index_1, &rows), ("index_2", &first.index_2, &columns)] {
        if let Some(lost) = measured.iter().find(|&&value| !written.iter().any(|&entry| (entry - value).abs() <= 1e-6 * value.abs())) {
            return Err(format!("measured {} {} is not an entry of the nominal axis", name, lost));
        }
    }
    let mut sigma = vec![vec![0.0; columns.len()]; rows.len()];
    let mut shift = vec![vec![0.0; columns.len()]; rows.len()];
    for (i, &related) in rows.iter().enumerate() {
        for (j, &constrained) in columns.iter().enumerate() {
            sigma[i][j] = stats::sample_sigma(&entry_samples(results, related, constrained)?)?;
            let centre = entry_samples(nominal, related, constrained)?;
            let [centre] = centre[..] else {
                return Err(format!("{} nominal values at one entry", centre.len()));
            };
            shift[i][j] = stats::mean(&entry_samples(middles, related, constrained)?)? - centre;
        }
    }
    Ok(WrittenSigma { sigma: Table { index_1: rows.clone(), index_2: columns.clone(), values: sigma }, shift: Table { index_1: rows, index_2: columns, values: shift } })
}

/// One table's sampled constraint at its measured points: the samples'
/// results and bracket middles, and the nominal middles.
#[derive(Debug)]
pub struct Measured {
    pub arc: usize,
    pub check: usize,
    pub results: SampleGrid,
    pub middles: SampleGrid,
    pub nominal: SampleGrid,
}

/// Lays out each table's samples on its measured points, from the tasks of
/// a Monte Carlo study over `points` and the nominal bracket middle of each
/// point. A pulse width is left out, because it keeps its measured points.
pub fn measured_tables(arcs: &[Arc], points: &[Point], tasks: &[Task], samples: usize, nominal_middles: &[f64]) -> Result<Vec<Measured>> {
    if nominal_middles.len() != points.len() {
        return Err(Error::Search(format!("{} nominal middles for {} points", nominal_middles.len(), points.len())));
    }
    let mut values: BTreeMap<usize, Vec<Option<(f64, f64)>>> = BTreeMap::new();
    for task in tasks {
        let sample = task.sample.ok_or_else(|| Error::Search(format!("point {} has a nominal task among the samples", task.point)))?;
        if sample >= samples || task.point >= points.len() {
            return Err(Error::Search(format!("sample {} of point {} lies past {} samples of {} points", sample, task.point, samples, points.len())));
        }
        let result = task.result.ok_or_else(|| Error::Search(format!("point {} sample {} has no result", task.point, sample)))?;
        let (fail, pass) = bracket(task)?;
        let slot = &mut values.entry(task.point).or_insert_with(|| vec![None; samples])[sample];
        if slot.replace((result, (fail + pass) / 2.0)).is_some() {
            return Err(Error::Search(format!("point {} has sample {} twice", task.point, sample)));
        }
    }

    let mut tables: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
    for (index, point) in points.iter().enumerate() {
        let arc = arcs.get(point.arc).ok_or_else(|| Error::Kit(format!("no arc {} for a sigma point", point.arc)))?;
        if arc.kind != ArcKind::Pulse {
            tables.entry((point.arc, point.check)).or_default().push(index);
        }
    }
    let mut measured = Vec::new();
    for ((arc, check), members) in tables {
        let axis = |pick: fn(&Point) -> f64| {
            let mut axis: Vec<f64> = members.iter().map(|&index| pick(&points[index])).collect();
            axis.sort_by(f64::total_cmp);
            axis.dedup();
            axis
        };
        let (index_1, index_2) = (axis(|point| point.related), axis(|point| point.constrained));
        let label = arcs[arc].label();
        if index_1.len() * index_2.len() != members.len() {
            return Err(Error::Search(format!("{}: {} sigma points do not fill a {} by {} grid", label, members.len(), index_1.len(), index_2.len())));
        }
        let mut results = vec![vec![vec![f64::NAN; index_2.len()]; index_1.len()]; samples];
        let mut middles = results.clone();
        let mut nominal = vec![vec![vec![f64::NAN; index_2.len()]; index_1.len()]];
        for &index in &members {
            let point = &points[index];
            let i = index_1.iter().position(|&value| value == point.related).unwrap();
            let j = index_2.iter().position(|&value| value == point.constrained).unwrap();
            let mine = values.get(&index).ok_or_else(|| Error::Search(format!("{}: point {} has no samples", label, index)))?;
            for (sample, value) in mine.iter().enumerate() {
                let (result, middle) = value.ok_or_else(|| Error::Search(format!("{}: point {} lacks sample {}", label, index, sample)))?;
                results[sample][i][j] = result;
                middles[sample][i][j] = middle;
            }
            nominal[0][i][j] = nominal_middles[index];
        }
        let grid = |values| SampleGrid { index_1: index_1.clone(), index_2: index_2.clone(), values };
        measured.push(Measured { arc, check, results: grid(results), middles: grid(middles), nominal: grid(nominal) });
    }
    Ok(measured)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(found: f64, expected: f64) -> bool {
        (found - expected).abs() <= 1e-12 * expected.abs().max(1.0)
    }

    // three samples on a 2 by 3 grid whose corners all differ
    fn grid(values: Vec<Vec<Vec<f64>>>) -> SampleGrid {
        SampleGrid { index_1: vec![1.0, 3.0], index_2: vec![10.0, 20.0, 40.0], values }
    }

    fn sample(offset: f64) -> Vec<Vec<f64>> {
        vec![vec![1.0 + offset, 2.0 + 2.0 * offset, 4.0 - offset], vec![3.0 + 3.0 * offset, 7.0, 11.0 + offset]]
    }

    #[test]
    fn each_sample_is_interpolated_from_its_own_neighbours() {
        let samples = grid(vec![sample(0.0), sample(1.0), sample(-2.0)]);

        // first interval of index_2 at dx 0.25, dy 0.75:
        // sample 0: 1 + 0.25 (3 - 1) = 1.5, 2 + 0.25 (7 - 2) = 3.25, 1.5 + 0.75 (3.25 - 1.5) = 2.8125
        // sample 1: 2 + 0.25 (6 - 2) = 3, 4 + 0.25 (7 - 4) = 4.75, 3 + 0.75 (4.75 - 3) = 4.3125
        let values = samples.at(1.5, 17.5).unwrap();
        assert!(close(values[0], 2.8125) && close(values[1], 4.3125), "{:?}", values);

        // last interval of index_2, dx 0.75, dy 0.5:
        // sample 2: 2 - 4 = -2 and 7 give 4.75; 4 + 2 = 6 and 11 - 2 = 9 give 8.25; 6.5
        let values = samples.at(2.5, 30.0).unwrap();
        assert!(close(values[2], 6.5), "{:?}", values);

        // measured points read back exactly, the far corner too
        assert_eq!(samples.at(3.0, 40.0).unwrap(), [11.0, 12.0, 9.0]);
        assert_eq!(samples.at(1.0, 20.0).unwrap(), [2.0, 4.0, -2.0]);
    }

    #[test]
    fn correlated_samples_give_the_linear_sigma_and_opposed_ones_none() {
        // sigma 2 ps at one end and 6 ps at the other, each sample moving
        // the same way at both: the spread is the straight line between
        let ends = |low: f64, high: f64| vec![vec![low], vec![high]];
        let correlated = SampleGrid { index_1: vec![1.0, 3.0], index_2: vec![5.0], values: vec![ends(10.0 + 2.0, 30.0 + 6.0), ends(10.0 - 2.0, 30.0 - 6.0)] };
        let sigma = stats::sample_sigma(&correlated.at(2.0, 5.0).unwrap()).unwrap();
        let ends_sigma = stats::sample_sigma(&[2.0, -2.0]).unwrap();
        assert!(close(sigma, 2.0 * ends_sigma), "{}", sigma);

        // equal and opposite at the two ends: every sample meets the nominal
        // line at the middle, where interpolated sigmas would read 4
        let opposed = SampleGrid { index_1: vec![1.0, 3.0], index_2: vec![5.0], values: vec![ends(10.0 + 4.0, 30.0 - 4.0), ends(10.0 - 4.0, 30.0 + 4.0)] };
        let sigma = stats::sample_sigma(&opposed.at(2.0, 5.0).unwrap()).unwrap();
        assert!(sigma.abs() < 1e-12, "{}", sigma);
    }

    #[test]
    fn the_larger_pairing_is_taken_sample_by_sample_after_interpolation() {
        // stored 0 falls from 60 to 40 and stored 1 rises from 40 to 60,
        // each sample carrying its own offset on both
        let pairing = |low: f64, high: f64, offsets: &[f64]| SampleGrid {
            index_1: vec![1.0, 3.0],
            index_2: vec![5.0],
            values: offsets.iter().map(|offset| vec![vec![low + offset], vec![high + offset]]).collect(),
        };
        let stored_0 = pairing(60.0, 40.0, &[8.0, -8.0, 0.0]);
        let stored_1 = pairing(40.0, 60.0, &[-8.0, 8.0, 0.0]);
        for pairings in [[stored_0.clone(), stored_1.clone()], [stored_1.clone(), stored_0.clone()]] {
            // at the crossing both read 50 plus or minus 8, so each sample
            // takes 58, 58 and 50
            assert_eq!(entry_samples(&pairings, 2.0, 5.0).unwrap(), [58.0, 58.0, 50.0]);
            // at the ends each sample takes its own larger
            assert_eq!(entry_samples(&pairings, 1.0, 5.0).unwrap(), [68.0, 52.0, 60.0]);
            assert_eq!(entry_samples(&pairings, 3.0, 5.0).unwrap(), [52.0, 68.0, 60.0]);
        }
        let short = pairing(40.0, 60.0, &[0.0]);
        assert!(entry_samples(&[stored_0, short], 2.0, 5.0).is_err());
        assert!(entry_samples(&[], 2.0, 5.0).is_err());
    }

    #[test]
    fn the_written_table_lies_on_the_nominal_axes_within_the_measured_span() {
        let results = grid(vec![sample(0.0), sample(1.0), sample(-2.0)]);
        let middles = grid(vec![sample(0.5), sample(1.5), sample(-1.5)]);
        let nominal = grid(vec![sample(0.0)]);
        let written = written_sigma(&[0.5, 1.0, 2.0, 3.0, 4.0], &[10.0, 15.0, 20.0, 40.0], &[results.clone()], &[middles.clone()], &[nominal.clone()]).unwrap();
        assert_eq!(written.sigma.index_1, [1.0, 2.0, 3.0]);
        assert_eq!(written.sigma.index_2, [10.0, 15.0, 20.0, 40.0]);

        // a measured point holds its measured sigma
        let at = |related: f64, constrained: f64| stats::sample_sigma(&results.at(related, constrained).unwrap()).unwrap();
        assert_eq!(written.sigma.values[2][3], at(3.0, 40.0));

        // at (2, 15) every sample is the mean of its four corners,
        // (1 + o + 2 + 2o + 3 + 3o + 7) / 4 = (13 + 6o) / 4: offsets 0, 1 and -2
        // give 3.25, 4.75 and 0.25, mean 2.75, squared deviations 0.25, 4 and
        // 6.25, so sigma is the root of 10.5 / 2
        assert!(close(written.sigma.values[1][1], (10.5f64 / 2.0).sqrt()), "{}", written.sigma.values[1][1]);
        // the middles' offsets 0.5, 1.5 and -1.5 average 1/6, so they read
        // (13 + 1) / 4 = 3.5 against the nominal 13 / 4: a shift of 0.25
        assert!(close(written.shift.values[1][1], 0.25), "{}", written.shift.values[1][1]);

        // a measured point that is not on the nominal axis fails
        assert!(written_sigma(&[1.0, 2.5, 4.0], &[10.0, 20.0, 40.0], &[results.clone()], &[middles.clone()], &[nominal.clone()]).is_err());
    }

    // a closed sample: its result, and a failing arrival 0.5 ps below it
    fn closed(point: usize, sample: usize, result: f64) -> Task {
        use crate::search::{Judged, Rule, Verdict};
        let mut task = Task::new(point, Some(sample), Rule::Arrive, 0);
        task.result = Some(result);
        task.tried = vec![(result - 0.5e-12, Judged { verdict: Verdict::Fail, margin: None, pushout: None }), (result, Judged { verdict: Verdict::Pass, margin: None, pushout: None })];
        task
    }

    #[test]
    fn samples_are_laid_out_on_their_own_tables_and_a_pulse_width_is_left_out() {
        let cell = crate::cell::Cell::load(std::path::Path::new("cells/sky130_fd_sc_hd__dfrtp_2.toml")).unwrap();
        let setup = cell.arcs.iter().position(|arc| arc.timing_type == "setup_rising").unwrap();
        let pulse = cell.arcs.iter().position(|arc| arc.kind == ArcKind::Pulse).unwrap();
        let point = |arc: usize, related: f64, constrained: f64| Point { arc, check: 0, index_1: 0, index_2: 0, related, constrained };
        // a 2 by 2 block listed out of order, and one pulse point
        let points = vec![point(setup, 0.5e-9, 0.01e-9), point(setup, 0.01e-9, 0.01e-9), point(setup, 0.5e-9, 1.5e-9), point(setup, 0.01e-9, 1.5e-9), point(pulse, 0.1e-9, 0.1e-9)];
        let value = |index: usize, sample: usize| (10 * index + sample) as f64 * 1e-12;
        let mut tasks: Vec<Task> = (0..2).flat_map(|sample| (0..5).map(move |index| (index, sample))).map(|(index, sample)| closed(index, sample, value(index, sample))).collect();
        let middles = [1e-12, 2e-12, 3e-12, 4e-12, 5e-12];
        let tables = measured_tables(&cell.arcs, &points, &tasks, 2, &middles).unwrap();
        assert_eq!(tables.len(), 1);
        let table = &tables[0];
        assert_eq!((table.arc, table.check), (setup, 0));
        assert_eq!(table.results.index_1, [0.01e-9, 0.5e-9]);
        assert_eq!(table.results.index_2, [0.01e-9, 1.5e-9]);
        // sample 1 at (0.5 ns, 1.5 ns) is point 2's; its middle lies 0.25 ps below
        assert_eq!(table.results.values[1][1][1], value(2, 1));
        assert!((table.middles.values[1][1][1] - (value(2, 1) - 0.25e-12)).abs() < 1e-24);
        assert_eq!(table.nominal.values, [vec![vec![2e-12, 4e-12], vec![1e-12, 3e-12]]]);

        // a missing sample, a sample twice, an open search, a sample past the count
        let short: Vec<Task> = (0..2).flat_map(|sample| (0..5).map(move |index| (index, sample))).filter(|&pair| pair != (0, 1)).map(|(index, sample)| closed(index, sample, 1e-12)).collect();
        assert!(measured_tables(&cell.arcs, &points, &short, 2, &middles).unwrap_err().to_string().contains("lacks sample 1"));
        let mut twice: Vec<Task> = (0..2).flat_map(|sample| (0..5).map(move |index| closed(index, sample, 1e-12))).collect();
        twice.push(closed(0, 1, 1e-12));
        assert!(measured_tables(&cell.arcs, &points, &twice, 2, &middles).is_err());
        assert!(measured_tables(&cell.arcs, &points, &tasks, 1, &middles).is_err());
        tasks[3].result = None;
        assert!(measured_tables(&cell.arcs, &points, &tasks, 2, &middles).is_err());
        // points that do not fill a grid, and middles that do not match the points
        let mut ragged = points.clone();
        ragged[0].constrained = 0.5e-9;
        let tasks: Vec<Task> = (0..2).flat_map(|sample| (0..5).map(move |index| closed(index, sample, 1e-12))).collect();
        assert!(measured_tables(&cell.arcs, &ragged, &tasks, 2, &middles).is_err());
        assert!(measured_tables(&cell.arcs, &points, &tasks, 2, &middles[..4]).is_err());
    }

    #[test]
    fn a_garbled_grid_fails() {
        let mut ragged = grid(vec![sample(0.0), sample(1.0)]);
        ragged.values[1][0].pop();
        assert!(ragged.at(2.0, 15.0).is_err());
        let mut unfinished = grid(vec![sample(0.0), sample(1.0)]);
        unfinished.values[0][1][2] = f64::NAN;
        assert!(unfinished.at(2.0, 15.0).is_err());
        let empty = grid(Vec::new());
        assert!(empty.at(2.0, 15.0).is_err());
        let falling = SampleGrid { index_1: vec![3.0, 1.0], ..grid(vec![sample(0.0)]) };
        assert!(falling.at(2.0, 15.0).is_err());
        // past either end of either axis
        let fine = grid(vec![sample(0.0), sample(1.0)]);
        for (related, constrained) in [(0.9, 15.0), (3.1, 15.0), (2.0, 9.0), (2.0, 41.0), (f64::NAN, 15.0)] {
            assert!(fine.at(related, constrained).is_err(), "({}, {}) was taken", related, constrained);
        }
        // one sample has no sigma
        let one = grid(vec![sample(0.0)]);
        assert!(written_sigma(&[1.0, 3.0], &[10.0, 20.0, 40.0], &[one.clone()], &[one.clone()], &[one]).is_err());
    }
}
