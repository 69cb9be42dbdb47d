use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

use crate::cell::Edge;
use crate::deck::Deck;
use crate::error::{Error, Result};
use crate::measure::{self, Printed};
use crate::stats;

/// Seed slots: a deck's index is ((cell * ARCS + arc) * CORNERS + corner) * PURPOSES + purpose.
pub const ARC_SLOTS: u64 = 20;
pub const CORNER_SLOTS: u64 = 10;
pub const PURPOSE_SLOTS: u64 = 4;

/// What a Monte Carlo deck measures, as its seed slot.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Purpose {
    Delay = 0,
    Constraint = 1,
}

/// The library's seeds, or the independent check's.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Family {
    Library,
    Check,
}

/// Which sample counts a build uses.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SampleSet {
    Library,
    Slice,
    Check,
}

impl SampleSet {
    pub fn parse(word: &str) -> Result<SampleSet> {
        match word {
            "library" => Ok(SampleSet::Library),
            "slice" => Ok(SampleSet::Slice),
            "check" => Ok(SampleSet::Check),
            other => Err(Error::Kit(format!("no sample set {:?}: library, slice or check", other))),
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Samples {
    pub library: usize,
    pub check: usize,
    /// by related pin
    pub slice: BTreeMap<String, usize>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Statistics {
    pub library_seed: u64,
    pub check_seed: u64,
    pub seed_stride: u64,
    pub max_samples: usize,
    /// every cell of the library in a fixed order, for its seed slot
    pub cells: Vec<String>,
    pub samples: Samples,
    /// indices of a 7-entry nominal axis that the sigma grid keeps
    pub sigma_grid: Vec<usize>,
    /// the CI slice's own sigma grid, where it keeps fewer
    #[serde(default)]
    pub slice_sigma_grid: Option<Vec<usize>>,
    /// points of the independent check, off the sigma grid in both axes
    pub check_point: Vec<CheckPoint>,
    /// delay arcs, as CELL/RELATED-PIN-TIMING_TYPE, whose sigma tables stay
    /// out of the library because the sigma check missed them
    #[serde(default)]
    pub left_out: Vec<LeftOut>,
    pub constraint: ConstraintStatistics,
}

/// Grids, sample counts and check points of constraint and pulse-width
/// tables. Points are (related, constrained) transitions in ns; a pulse
/// width reads the first of each. A table's axes are the kit's own, read
/// from its reference table, with the added points merged in, and its sigma
/// lies on the table's corners.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintStatistics {
    /// transitions in ns added to both axes of every constraint table, and
    /// to the one axis of a pulse width
    pub added_ns: Vec<f64>,
    /// further points of some tables, by timing type
    #[serde(default)]
    pub table: Vec<TablePoints>,
    pub slice: ConstraintSlice,
    /// where the library takes constraint sigma
    pub library: ConstraintSlice,
    /// the independent sigma check of every constraint type, off the
    /// measured points and the nominal axes in both axes
    pub check_points: Vec<[f64; 2]>,
    /// the independent sigma check of each pulse-width table, inside its bend
    #[serde(default)]
    pub pulse_check: Vec<PulseCheck>,
    /// the pin the sigma check holds where a cell has a timing type on
    /// several pins
    #[serde(default)]
    pub check_pin: Vec<CheckPin>,
    /// the nominal accuracy check, off the nominal grid in both axes
    pub off_grid: Vec<[f64; 2]>,
    /// check arcs, as CELL/RELATED-PIN-TIMING_TYPE, left out of the library
    /// because their tables missed the off-grid check
    #[serde(default)]
    pub left_out: Vec<LeftOut>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TablePoints {
    pub timing_type: String,
    pub added_ns: Vec<f64>,
    pub reason: String,
}

/// Two transitions closer than this share of the larger are one point.
const SAME_POINT: f64 = 1e-6;

fn same_point(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME_POINT * a.abs().max(b.abs())
}

/// The written axis must hold every point of the kit's, because the tables
/// are compared with the kit's at the kit's own points.
pub fn holds_kit_points(written: &[f64], kit: &[f64]) -> Result<()> {
    for (index, &point) in kit.iter().enumerate() {
        if !written.iter().any(|&value| same_point(value, point)) {
            return Err(Error::Kit(format!("the written axis {:?} ns lacks the kit's index {} at {} ns", ns(written), index, point * 1e9)));
        }
    }
    Ok(())
}

fn ns(axis: &[f64]) -> Vec<f64> {
    axis.iter().map(|t| (t * 1e15).round() / 1e6).collect()
}

/// Which constraint arcs a build searches.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CheckSet {
    Library,
    Slice,
}

impl CheckSet {
    pub fn parse(word: &str) -> Result<CheckSet> {
        match word {
            "library" => Ok(CheckSet::Library),
            "slice" => Ok(CheckSet::Slice),
            other => Err(Error::Kit(format!("no check set {:?}: library or slice", other))),
        }
    }
}

impl ConstraintStatistics {
    /// An axis of a table of this timing type: the kit's points and the
    /// added ones, rising, in seconds. Every added point must be positive
    /// and finite, and the kit's axis must rise strictly.
    pub fn axis(&self, timing_type: &str, kit: &[f64]) -> Result<Vec<f64>> {
        let rising = |axis: &[f64]| axis.len() >= 2 && axis.iter().all(|t| t.is_finite() && *t > 0.0) && axis.windows(2).all(|pair| pair[1] > pair[0]);
        if !rising(kit) {
            return Err(Error::Kit(format!("the kit's constraint axis {:?} ns does not rise strictly", ns(kit))));
        }
        let own = self.table.iter().filter(|table| table.timing_type == timing_type).flat_map(|table| table.added_ns.iter());
        let mut axis = kit.to_vec();
        for &point in self.added_ns.iter().chain(own) {
            if !point.is_finite() || point <= 0.0 {
                return Err(Error::Kit(format!("added constraint point {} ns is not a positive transition", point)));
            }
            let point = point * 1e-9;
            if !axis.iter().any(|&value| same_point(value, point)) {
                axis.push(point);
            }
        }
        axis.sort_by(f64::total_cmp);
        holds_kit_points(&axis, kit)?;
        Ok(axis)
    }

    /// Whether a transition in seconds is one of the listed ones in ns.
    pub fn listed(list: &[f64], transition: f64) -> bool {
        list.iter().any(|&value| same_point(value * 1e-9, transition))
    }

    /// Whether a build of this set searches an arc. A left-out arc is
    /// searched all the same, so that the run record keeps its tables.
    pub fn searches(&self, set: CheckSet, timing_type: &str) -> bool {
        set == CheckSet::Library || self.slice.searched.iter().any(|name| name == timing_type) || self.slice.takes(timing_type)
    }

    /// Whether a build of this set searches an arc of a cell: as `searches`,
    /// and in the slice only on the pins that its entry for the cell names.
    pub fn searches_arc(&self, set: CheckSet, cell: &str, arc: &crate::cell::Arc) -> bool {
        self.searches(set, &arc.timing_type) && (set == CheckSet::Library || self.slice_cell(cell).is_none_or(|entry| entry.pins.contains(&arc.pin)))
    }

    /// The slice's entry for a cell, where it narrows the cell's searches.
    pub fn slice_cell(&self, cell: &str) -> Option<&SliceCell> {
        self.slice.cell.iter().find(|entry| entry.cell == cell)
    }

    /// Whether a build of this set writes an arc.
    pub fn writes(&self, set: CheckSet, cell: &str, label: &str, timing_type: &str) -> bool {
        self.left_out(cell, label).is_none() && self.searches(set, timing_type)
    }

    pub fn left_out(&self, cell: &str, label: &str) -> Option<&LeftOut> {
        self.left_out.iter().find(|entry| entry.arc == format!("{}/{}", cell, label))
    }
}

/// Where a build takes constraint sigma, and with how many samples: these
/// timing types at these transitions in ns, each a point of the table's
/// axis, and a pulse width at those of `pulse_ns`, or of `related_ns` where
/// that is absent. The CI slice searches the timing types of `searched`,
/// which hold its sigma's; the library searches every one.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintSlice {
    pub samples: usize,
    pub timing_types: Vec<String>,
    pub related_ns: Vec<f64>,
    pub constrained_ns: Vec<f64>,
    #[serde(default)]
    pub searched: Vec<String>,
    #[serde(default)]
    pub pulse_ns: Option<Vec<f64>>,
    /// tables whose sigma lies at transitions of their own
    #[serde(default)]
    pub block: Vec<SigmaBlock>,
    /// cells whose searches the slice narrows to some pins
    #[serde(default)]
    pub cell: Vec<SliceCell>,
}

/// A cell of the CI slice whose constraint searches hold only the arcs of
/// these constrained pins, on the kit's own axes where `kit_axes` is set.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SliceCell {
    pub cell: String,
    pub pins: Vec<String>,
    #[serde(default)]
    pub kit_axes: bool,
    pub reason: String,
}

/// The sigma of one table of one timing type at these transitions in ns.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SigmaBlock {
    pub timing_type: String,
    pub edge: String,
    pub related_ns: Vec<f64>,
    pub constrained_ns: Vec<f64>,
}

impl ConstraintSlice {
    /// The transitions in ns of a pulse width's sigma.
    pub fn pulse_axis(&self) -> &[f64] {
        self.pulse_ns.as_deref().unwrap_or(&self.related_ns)
    }

    /// Whether any table of this timing type takes sigma.
    pub fn takes(&self, timing_type: &str) -> bool {
        self.timing_types.iter().chain(self.block.iter().map(|block| &block.timing_type)).any(|name| name == timing_type)
    }

    /// The related and constrained transitions in ns of one table's sigma,
    /// none where the table takes none; a pulse width's lie on its one axis.
    pub fn transitions(&self, timing_type: &str, edge: &str, pulse: bool) -> Option<(&[f64], &[f64])> {
        if let Some(block) = self.block.iter().find(|block| block.timing_type == timing_type && block.edge == edge) {
            return Some((&block.related_ns, &block.constrained_ns));
        }
        if !self.timing_types.iter().any(|name| name == timing_type) {
            return None;
        }
        if pulse {
            Some((self.pulse_axis(), &[]))
        } else {
            Some((&self.related_ns, &self.constrained_ns))
        }
    }
}

/// A pulse-width table's check point, its arc as CELL/RELATED-PIN-TIMING_TYPE.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PulseCheck {
    pub arc: String,
    pub edge: String,
    pub at_ns: f64,
}

/// The one pin of a cell whose tables of a timing type the sigma check
/// holds, where the type lies on several pins.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckPin {
    pub cell: String,
    pub timing_type: String,
    pub pin: String,
    pub reason: String,
}

impl ConstraintStatistics {
    /// Whether the sigma check holds a constraint arc: the only pin of its
    /// timing type in the cell, or the one that `check_pin` names. A type on
    /// several pins with no entry, or with an entry that names none of them,
    /// is an error, never a skipped check.
    pub fn checks_pin(&self, cell: &crate::cell::Cell, arc: &crate::cell::Arc) -> Result<bool> {
        let pins: Vec<&str> = cell.arcs.iter().filter(|other| other.timing_type == arc.timing_type).map(|other| other.pin.as_str()).collect();
        let entries: Vec<&CheckPin> = self.check_pin.iter().filter(|entry| entry.cell == cell.name && entry.timing_type == arc.timing_type).collect();
        match entries.as_slice() {
            [] if pins.len() == 1 => Ok(true),
            [] => Err(Error::Kit(format!("{} has {} on pins {}, and no check_pin names the one its sigma check holds", cell.name, arc.timing_type, pins.join(", ")))),
            [entry] if pins.contains(&entry.pin.as_str()) => Ok(entry.pin == arc.pin),
            [entry] => Err(Error::Kit(format!("check_pin of {} {} names {}, which has no such arc", cell.name, arc.timing_type, entry.pin))),
            _ => Err(Error::Kit(format!("{} {} has more than one check_pin", cell.name, arc.timing_type))),
        }
    }

    /// The check point in ns of one pulse-width table; a table with sigma
    /// and no point of its own is an error, never a skipped check.
    pub fn pulse_check_ns(&self, cell: &str, label: &str, edge: &str) -> Result<f64> {
        let arc = format!("{}/{}", cell, label);
        let mut found = self.pulse_check.iter().filter(|entry| entry.arc == arc && entry.edge == edge);
        match (found.next(), found.next()) {
            (Some(entry), None) if entry.at_ns.is_finite() && entry.at_ns > 0.0 => Ok(entry.at_ns),
            (Some(entry), None) => Err(Error::Kit(format!("pulse check of {} {} at {} ns is not a positive transition", arc, edge, entry.at_ns))),
            (Some(_), Some(_)) => Err(Error::Kit(format!("{} {} has more than one pulse check point", arc, edge))),
            (None, _) => Err(Error::Kit(format!("{} {} has no pulse check point", arc, edge))),
        }
    }
}

#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckPoint {
    pub transition_ns: f64,
    pub load_pf: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub arc: String,
    pub reason: String,
}

impl Statistics {
    /// Indices of the sigma grid within a nominal axis of `length` entries.
    pub fn sigma_indices(&self, length: usize) -> Result<Vec<usize>> {
        self.grid_indices(&self.sigma_grid, length)
    }

    /// Indices of a sample set's sigma grid: the slice's own where one is
    /// given, the library's otherwise.
    pub fn set_sigma_indices(&self, set: SampleSet, length: usize) -> Result<Vec<usize>> {
        match (set, &self.slice_sigma_grid) {
            (SampleSet::Slice, Some(grid)) => self.grid_indices(grid, length),
            _ => self.sigma_indices(length),
        }
    }

    fn grid_indices(&self, grid: &[usize], length: usize) -> Result<Vec<usize>> {
        let fine = length == 7
            && grid.first() == Some(&0)
            && grid.last() == Some(&(length - 1))
            && grid.windows(2).all(|pair| pair[1] > pair[0]);
        if !fine {
            return Err(Error::Kit(format!("sigma grid {:?} does not span a nominal axis of {} entries", grid, length)));
        }
        Ok(grid.to_vec())
    }

    pub fn left_out(&self, cell: &str, label: &str) -> Option<&LeftOut> {
        self.left_out.iter().find(|entry| entry.arc == format!("{}/{}", cell, label))
    }
}

impl Statistics {
    pub fn load(path: &Path) -> Result<Statistics> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        let statistics: Statistics = toml::from_str(&text).map_err(|e| Error::Description { path: path.to_path_buf(), message: e.to_string() })?;
        statistics.check().map_err(|message| Error::Description { path: path.to_path_buf(), message })?;
        Ok(statistics)
    }

    fn span(&self) -> u64 {
        self.cells.len() as u64 * ARC_SLOTS * CORNER_SLOTS * PURPOSE_SLOTS * self.seed_stride
    }

    pub fn check(&self) -> std::result::Result<(), String> {
        if self.seed_stride < self.max_samples as u64 {
            return Err(format!("seed stride {} is below the {} samples a deck may hold", self.seed_stride, self.max_samples));
        }
        let (low, high) = (self.library_seed.min(self.check_seed), self.library_seed.max(self.check_seed));
        if high - low < self.span() {
            return Err(format!("the seed families at {} and {} overlap over a span of {}", self.library_seed, self.check_seed, self.span()));
        }
        if high + self.span() > i32::MAX as u64 {
            return Err(format!("seeds up to {} do not fit ngspice's setseed", high + self.span()));
        }
        let mut counts = vec![("library", self.samples.library), ("check", self.samples.check), ("constraint slice", self.constraint.slice.samples), ("constraint library", self.constraint.library.samples)];
        counts.extend(self.samples.slice.iter().map(|(pin, count)| (pin.as_str(), *count)));
        for (name, count) in counts {
            self.check_count(count).map_err(|message| format!("samples {}: {}", name, message))?;
        }
        Ok(())
    }

    /// A deck holds at least 2 samples and at most the configured maximum.
    pub fn check_count(&self, count: usize) -> std::result::Result<(), String> {
        if count < 2 {
            return Err(format!("{} samples give no standard deviation", count));
        }
        if count > self.max_samples {
            return Err(format!("{} samples is past the maximum of {}", count, self.max_samples));
        }
        Ok(())
    }

    /// The seed of sample 0 of a deck; sample i runs seed + i.
    pub fn seed(&self, family: Family, cell: &str, arc: usize, corner: usize, purpose: Purpose) -> Result<u64> {
        let cell_index = self
            .cells
            .iter()
            .position(|name| name == cell)
            .ok_or_else(|| Error::Kit(format!("{} has no seed slot in the statistics", cell)))? as u64;
        if arc as u64 >= ARC_SLOTS || corner as u64 >= CORNER_SLOTS {
            return Err(Error::Kit(format!("{}: arc {} or corner {} is past its seed slots", cell, arc, corner)));
        }
        let index = ((cell_index * ARC_SLOTS + arc as u64) * CORNER_SLOTS + corner as u64) * PURPOSE_SLOTS + purpose as u64;
        let base = match family {
            Family::Library => self.library_seed,
            Family::Check => self.check_seed,
        };
        Ok(base + index * self.seed_stride)
    }

    pub fn count(&self, set: SampleSet, related_pin: &str) -> Result<usize> {
        let count = match set {
            SampleSet::Library => self.samples.library,
            SampleSet::Check => self.samples.check,
            SampleSet::Slice => *self
                .samples
                .slice
                .get(related_pin)
                .ok_or_else(|| Error::Kit(format!("the slice names no sample count for arcs from {}", related_pin)))?,
        };
        self.check_count(count).map_err(Error::Kit)?;
        Ok(count)
    }
}

/// Splits a Monte Carlo deck's output by sample: every sample from 0 to
/// `count` must print its seed, and every value its sample, point and probe.
pub fn parse_samples(deck_path: &Path, stdout: &str, seed: u64, count: usize) -> Result<Vec<Printed>> {
    let fail = |message: String| Error::Measure { deck: deck_path.to_path_buf(), message };
    let mut samples: Vec<Printed> = vec![Printed::new(); count];
    let mut seeds: Vec<Option<u64>> = vec![None; count];
    for line in stdout.lines() {
        let Some(fields) = measure::result_words(line).map_err(fail)? else {
            continue;
        };
        let sample: usize = fields
            .first()
            .and_then(|word| word.parse().ok())
            .ok_or_else(|| fail(format!("bad sample number in {:?}", line)))?;
        if sample >= count {
            return Err(fail(format!("sample {} printed, past the {} of the deck", sample, count)));
        }
        if fields.get(1) == Some(&"seed") {
            let printed: u64 = fields.get(2).and_then(|word| word.parse().ok()).ok_or_else(|| fail(format!("bad seed in {:?}", line)))?;
            if printed != seed + sample as u64 {
                return Err(fail(format!("sample {} ran seed {}, not {}", sample, printed, seed + sample as u64)));
            }
            seeds[sample] = Some(printed);
            continue;
        }
        let (point, probe, name) = match fields.as_slice() {
            [_, point, probe, name, ..] => (point, probe, name),
            _ => return Err(fail(format!("short result line {:?}", line))),
        };
        let point: usize = point.parse().map_err(|_| fail(format!("bad point number in {:?}", line)))?;
        let probe: usize = probe.parse().map_err(|_| fail(format!("bad probe number in {:?}", line)))?;
        let value = match fields.get(4) {
            Some(text) => text.parse::<f64>().map_err(|_| fail(format!("unparsed value in {:?}", line)))?,
            None => return Err(fail(format!("sample {} point {} probe {}: {} found no crossing", sample, point, probe, name))),
        };
        if !value.is_finite() {
            return Err(fail(format!("sample {} point {} probe {}: {} is {}", sample, point, probe, name, value)));
        }
        samples[sample].insert((point, probe, name.to_string()), value);
    }
    if let Some(missing) = seeds.iter().position(Option::is_none) {
        return Err(fail(format!("sample {} (seed {}) printed nothing", missing, seed + missing as u64)));
    }
    Ok(samples)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Moments {
    pub mean: f64,
    pub sigma: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SigmaPoint {
    pub samples: usize,
    pub delay: Moments,
    pub transition: Moments,
}

/// Sigma and mean of each output edge at each point of a Monte Carlo deck.
#[derive(Debug, Clone, Default)]
pub struct SigmaTables {
    pub points: BTreeMap<(Edge, usize, usize), SigmaPoint>,
}

/// Checks every point of every sample as a nominal point is checked, and
/// reduces each edge to the sample mean and the sample standard deviation.
/// A sample that fails a check fails the deck, with its number and seed.
pub fn reduce(deck_path: &Path, deck: &Deck, samples: &[Printed], vdd: f64, derate: f64) -> Result<SigmaTables> {
    let seed = deck.seed().ok_or_else(|| Error::Deck(format!("{} is not a Monte Carlo deck", deck.name)))?;
    let mut values: BTreeMap<(Edge, usize, usize), (Vec<f64>, Vec<f64>)> = BTreeMap::new();
    for (sample, printed) in samples.iter().enumerate() {
        let located = |error: Error| match error {
            Error::Measure { deck, message } => {
                Error::Measure { deck, message: format!("sample {} (seed {}): {}", sample, seed + sample as u64, message) }
            }
            other => other,
        };
        for (number, run) in deck.runs.iter().enumerate() {
            // every side state of an edge runs, and the sample keeps the largest of each figure
            let edges = measure::checked_edges(deck_path, deck, printed, vdd, number).map_err(located)?;
            let mut largest: BTreeMap<Edge, (f64, f64)> = BTreeMap::new();
            for (k, probe) in edges {
                let delay = measure::value(deck_path, printed, number, k, "delay").map_err(located)?;
                let transition = measure::value(deck_path, printed, number, k, "slew").map_err(located)? / derate;
                let slot = largest.entry(probe.output).or_insert((f64::NEG_INFINITY, f64::NEG_INFINITY));
                slot.0 = slot.0.max(delay);
                slot.1 = slot.1.max(transition);
            }
            for (edge, (delay, transition)) in largest {
                let slot = values.entry((edge, run.index_1, run.index_2)).or_default();
                slot.0.push(delay);
                slot.1.push(transition);
            }
        }
    }
    let mut tables = SigmaTables::default();
    for (key, (delays, transitions)) in values {
        let moments = |series: &[f64]| -> Result<Moments> {
            let fail = |message: String| Error::Measure { deck: deck_path.to_path_buf(), message: format!("{} at ({}, {}): {}", key.0.name(), key.1, key.2, message) };
            Ok(Moments { mean: stats::mean(series).map_err(fail)?, sigma: stats::sample_sigma(series).map_err(fail)? })
        };
        tables.points.insert(key, SigmaPoint { samples: delays.len(), delay: moments(&delays)?, transition: moments(&transitions)? });
    }
    Ok(tables)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn statistics() -> Statistics {
        Statistics {
            library_seed: 100_000_000,
            check_seed: 200_000_000,
            seed_stride: 10_000,
            max_samples: 1600,
            cells: vec!["a".into(), "b".into()],
            samples: Samples { library: 400, check: 1600, slice: BTreeMap::from([("CLK".to_string(), 100)]) },
            sigma_grid: vec![0, 2, 4, 5, 6],
            slice_sigma_grid: None,
            check_point: vec![CheckPoint { transition_ns: 0.122474, load_pf: 0.012694 }],
            left_out: vec![LeftOut { arc: "a/CLK-Q-rising_edge".into(), reason: "r".into() }],
            constraint: ConstraintStatistics {
                added_ns: vec![0.1, 1.0],
                table: vec![TablePoints { timing_type: "recovery_rising".into(), added_ns: vec![0.75, 0.5], reason: "r".into() }],
                slice: ConstraintSlice { samples: 50, timing_types: vec!["setup_rising".into()], related_ns: vec![0.01, 1.5], constrained_ns: vec![0.01], searched: Vec::new(), pulse_ns: None, block: Vec::new(), cell: Vec::new() },
                library: ConstraintSlice { samples: 400, timing_types: vec!["setup_rising".into()], related_ns: vec![0.01, 1.5], constrained_ns: vec![0.01], searched: Vec::new(), pulse_ns: None, block: Vec::new(), cell: Vec::new() },
                check_points: vec![[0.25, 1.0]],
                pulse_check: Vec::new(),
                check_pin: Vec::new(),
                off_grid: vec![[0.25, 0.25]],
                left_out: Vec::new(),
            },
        }
    }

    #[test]
    fn constraint_seeds_grid_and_sets() {
        let mut s = statistics();
        // purpose 1 is the next stride of the same slot
        assert_eq!(s.seed(Family::Library, "b", 1, 2, Purpose::Constraint).unwrap(), 100_000_000 + 849 * 10_000);
        let kit = [0.01e-9, 0.5e-9, 1.5e-9];
        let close = |found: &[f64], expected: &[f64]| found.len() == expected.len() && found.iter().zip(expected).all(|(a, b)| (a - b * 1e-9).abs() < 1e-21);
        assert!(close(&s.constraint.axis("setup_rising", &kit).unwrap(), &[0.01, 0.1, 0.5, 1.0, 1.5]));
        // a table's own points, one of them the kit's already
        assert!(close(&s.constraint.axis("recovery_rising", &kit).unwrap(), &[0.01, 0.1, 0.5, 0.75, 1.0, 1.5]));
        assert!(s.constraint.writes(CheckSet::Slice, "a", "CLK-D-setup_rising", "setup_rising"));
        assert!(!s.constraint.searches(CheckSet::Slice, "hold_rising"));
        // a type the slice searches without its sigma
        s.constraint.slice.searched.push("hold_rising".into());
        assert!(s.constraint.searches(CheckSet::Slice, "hold_rising") && !s.constraint.searches(CheckSet::Slice, "removal_rising"));
        s.constraint.slice.searched.clear();
        assert!(s.constraint.writes(CheckSet::Library, "a", "CLK-D-hold_rising", "hold_rising"));
        s.constraint.left_out.push(LeftOut { arc: "a/CLK-D-hold_rising".into(), reason: "r".into() });
        assert!(!s.constraint.writes(CheckSet::Library, "a", "CLK-D-hold_rising", "hold_rising"));
        assert!(s.constraint.searches(CheckSet::Library, "hold_rising"));
        for kit in [vec![0.01e-9, 0.01e-9, 1.5e-9], vec![0.5e-9, 0.01e-9], vec![0.01e-9], vec![-0.01e-9, 1.5e-9], vec![0.01e-9, f64::NAN]] {
            assert!(s.constraint.axis("setup_rising", &kit).is_err(), "{:?} was taken", kit);
        }
        for added in [-0.2, 0.0, f64::INFINITY] {
            let mut bad = statistics();
            bad.constraint.added_ns.push(added);
            assert!(bad.constraint.axis("setup_rising", &kit).is_err(), "{} ns was added", added);
        }
        assert!(CheckSet::parse("nokit").is_err());
    }

    #[test]
    fn a_pulse_table_with_sigma_has_one_check_point_of_its_own() {
        let mut s = statistics();
        let entry = |edge: &str, at_ns: f64| PulseCheck { arc: "a/CLK-CLK-min_pulse_width".into(), edge: edge.into(), at_ns };
        s.constraint.pulse_check = vec![entry("rise", 0.057), entry("fall", 0.085)];
        assert_eq!(s.constraint.pulse_check_ns("a", "CLK-CLK-min_pulse_width", "rise").unwrap(), 0.057);
        assert_eq!(s.constraint.pulse_check_ns("a", "CLK-CLK-min_pulse_width", "fall").unwrap(), 0.085);
        // another cell's table, or one with no point, fails
        assert!(s.constraint.pulse_check_ns("b", "CLK-CLK-min_pulse_width", "rise").is_err());
        assert!(s.constraint.pulse_check_ns("a", "RESET_B-RESET_B-min_pulse_width", "fall").is_err());
        // two points for one table, or one that is no transition
        s.constraint.pulse_check.push(entry("rise", 0.06));
        assert!(s.constraint.pulse_check_ns("a", "CLK-CLK-min_pulse_width", "rise").is_err());
        s.constraint.pulse_check = vec![entry("rise", -0.057)];
        assert!(s.constraint.pulse_check_ns("a", "CLK-CLK-min_pulse_width", "rise").is_err());
    }

    #[test]
    fn a_written_axis_holds_every_kit_index() {
        let kit = [0.01e-9, 0.5e-9, 1.5e-9];
        assert!(holds_kit_points(&[0.01e-9, 0.0230506e-9, 0.5e-9, 1.0e-9, 1.5e-9], &kit).is_ok());
        assert!(holds_kit_points(&[0.01e-9, 0.5000001e-9, 1.5e-9], &kit).is_ok());
        // the 8-point axis that dropped 0.5 ns
        let error = holds_kit_points(&[0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.1224745e-9, 0.2823108e-9, 0.6507428e-9, 1.0e-9, 1.5e-9], &kit).unwrap_err();
        assert!(error.to_string().contains("kit's index 1 at 0.5 ns"), "{}", error);
        assert!(holds_kit_points(&[0.5e-9, 1.5e-9], &kit).unwrap_err().to_string().contains("index 0"));
        assert!(holds_kit_points(&[0.01e-9, 0.5e-9], &kit).unwrap_err().to_string().contains("index 2"));
        assert!(ConstraintStatistics::listed(&[0.01, 1.5], 1.5e-9));
        assert!(!ConstraintStatistics::listed(&[0.01, 1.5], 1.0e-9));
    }

    #[test]
    fn seeds_are_stable_and_disjoint() {
        let s = statistics();
        assert_eq!(s.seed(Family::Library, "a", 0, 0, Purpose::Delay).unwrap(), 100_000_000);
        // cell b, arc 1, corner 2: ((1 * 20 + 1) * 10 + 2) * 4 = 848 strides
        assert_eq!(s.seed(Family::Library, "b", 1, 2, Purpose::Delay).unwrap(), 100_000_000 + 848 * 10_000);
        assert_eq!(s.seed(Family::Check, "b", 1, 2, Purpose::Delay).unwrap(), 200_000_000 + 848 * 10_000);
        assert!(s.seed(Family::Library, "nokit_cell", 0, 0, Purpose::Delay).is_err());
        assert!(s.seed(Family::Library, "a", 20, 0, Purpose::Delay).is_err());
        assert!(s.seed(Family::Library, "a", 0, 10, Purpose::Delay).is_err());
        assert!(s.check().is_ok());
        let mut close = statistics();
        close.check_seed = close.library_seed + close.span() - 1;
        assert!(close.check().is_err());
        let mut narrow = statistics();
        narrow.seed_stride = 1599;
        assert!(narrow.check().is_err());
    }

    #[test]
    fn the_slice_keeps_its_own_sigma_grid_and_narrows_its_cells() {
        let mut s = statistics();
        assert_eq!(s.set_sigma_indices(SampleSet::Slice, 7).unwrap(), [0, 2, 4, 5, 6]);
        s.slice_sigma_grid = Some(vec![0, 6]);
        assert_eq!(s.set_sigma_indices(SampleSet::Slice, 7).unwrap(), [0, 6]);
        assert_eq!(s.set_sigma_indices(SampleSet::Library, 7).unwrap(), [0, 2, 4, 5, 6]);
        assert_eq!(s.set_sigma_indices(SampleSet::Check, 7).unwrap(), [0, 2, 4, 5, 6]);
        // a slice grid that does not span the axis fails
        s.slice_sigma_grid = Some(vec![0, 5]);
        assert!(s.set_sigma_indices(SampleSet::Slice, 7).is_err());
        s.slice_sigma_grid = Some(vec![6, 0]);
        assert!(s.set_sigma_indices(SampleSet::Slice, 7).is_err());

        // a slice entry narrows its cell to its pins, in the slice alone
        let cell = crate::cell::Cell::load(Path::new("cells/sky130_fd_sc_hd__sdfxtp_1.toml")).unwrap();
        let setup = |pin: &str| cell.arcs.iter().find(|arc| arc.pin == pin && arc.timing_type == "setup_rising").unwrap();
        let mut c = s.constraint.clone();
        c.slice.timing_types = vec!["setup_rising".into()];
        assert!(c.searches_arc(CheckSet::Slice, &cell.name, setup("D")));
        c.slice.cell.push(SliceCell { cell: cell.name.clone(), pins: vec!["SCE".into()], kit_axes: true, reason: "r".into() });
        assert!(c.searches_arc(CheckSet::Slice, &cell.name, setup("SCE")));
        assert!(!c.searches_arc(CheckSet::Slice, &cell.name, setup("D")));
        assert!(c.searches_arc(CheckSet::Library, &cell.name, setup("D")));
        assert!(c.searches_arc(CheckSet::Slice, "another", setup("D")));
        // the pin list never widens the slice's timing types
        let hold = cell.arcs.iter().find(|arc| arc.pin == "SCE" && arc.timing_type == "hold_rising").unwrap();
        assert!(!c.searches_arc(CheckSet::Slice, &cell.name, hold));
    }

    #[test]
    fn sample_counts_are_bounded() {
        let s = statistics();
        assert!(s.check_count(0).is_err());
        assert!(s.check_count(1).is_err());
        assert!(s.check_count(2).is_ok());
        assert!(s.check_count(1600).is_ok());
        assert!(s.check_count(1601).is_err());
        assert_eq!(s.count(SampleSet::Slice, "CLK").unwrap(), 100);
        assert!(s.count(SampleSet::Slice, "RESET_B").is_err());
        let mut big = statistics();
        big.samples.library = 1601;
        assert!(big.check().is_err());
        assert!(SampleSet::parse("nokit").is_err());
        assert!(s.left_out("a", "CLK-Q-rising_edge").is_some());
        assert!(s.left_out("b", "CLK-Q-rising_edge").is_none());
        assert!(s.left_out("a", "RESET_B-Q-clear").is_none());
    }

    #[test]
    fn sigma_grid_spans_the_axis_in_order() {
        let mut s = statistics();
        assert_eq!(s.sigma_indices(7).unwrap(), [0, 2, 4, 5, 6]);
        assert!(s.sigma_indices(6).is_err());
        assert!(s.sigma_indices(8).is_err());
        s.sigma_grid = vec![0, 2, 4, 5];
        assert!(s.sigma_indices(7).is_err());
        s.sigma_grid = vec![1, 2, 6];
        assert!(s.sigma_indices(7).is_err());
        s.sigma_grid = vec![0, 4, 2, 6];
        assert!(s.sigma_indices(7).is_err());
    }

    fn one_edge_deck() -> Deck {
        let probe = crate::deck::Probe { side: 0, output: Edge::Rise, input: Edge::Rise, edge_time: 1e-10, ramp_end: 1.1e-10, end_time: 1e-9, before: 0 };
        let run = crate::deck::Run { index_1: 2, index_2: 4, transition: 1e-11, load: 1e-15, probes: vec![probe], checks: Vec::new() };
        Deck::bare_sampled("mc", vec![run], 500, 3)
    }

    fn printed(delay: f64, slew: f64, end: f64) -> Printed {
        Printed::from([
            ((0, 0, "delay".to_string()), delay),
            ((0, 0, "slew".to_string()), slew),
            ((0, 0, "before".to_string()), 0.0),
            ((0, 0, "end".to_string()), end),
        ])
    }

    #[test]
    fn reduction_is_the_sample_standard_deviation() {
        let deck = one_edge_deck();
        let samples = [printed(1.0e-10, 2e-11, 1.8), printed(1.2e-10, 2.2e-11, 1.8), printed(1.1e-10, 2.4e-11, 1.8)];
        let tables = reduce(Path::new("mc.sp"), &deck, &samples, 1.8, 1.0).unwrap();
        let point = tables.points[&(Edge::Rise, 2, 4)];
        assert_eq!(point.samples, 3);
        // mean 110 ps; deviations -10, 10, 0 ps, so sqrt(200 / 2) = 10 ps, by hand
        assert!((point.delay.mean - 1.1e-10).abs() < 1e-22);
        assert!((point.delay.sigma - 1e-11).abs() < 1e-22);
        // transitions 20, 22, 24 ps: mean 22, sigma sqrt(8 / 2) = 2 ps
        assert!((point.transition.sigma - 2e-12).abs() < 1e-22);
    }

    #[test]
    fn each_sample_keeps_its_largest_side_state() {
        // two side states of one falling edge; which is slower changes from sample to sample
        let probe = |side| crate::deck::Probe { side, output: Edge::Fall, input: Edge::Rise, edge_time: 1e-10, ramp_end: 1.1e-10, end_time: 1e-9, before: 1 };
        let run = crate::deck::Run { index_1: 0, index_2: 0, transition: 1e-11, load: 1e-15, probes: vec![probe(0), probe(1)], checks: Vec::new() };
        let deck = Deck::bare_sampled("mc", vec![run], 500, 2);
        let sample = |first: (f64, f64), second: (f64, f64)| {
            let mut printed = Printed::new();
            for (k, (delay, slew)) in [first, second].into_iter().enumerate() {
                printed.insert((0, k, "delay".to_string()), delay);
                printed.insert((0, k, "slew".to_string()), slew);
                printed.insert((0, k, "before".to_string()), 1.8);
                printed.insert((0, k, "end".to_string()), 0.0);
            }
            printed
        };
        // side 0 is slower in delay in the first sample, side 1 in the second; the transitions go the other way
        let samples = [sample((1.2e-10, 2e-11), (1.0e-10, 3e-11)), sample((1.1e-10, 4e-11), (1.5e-10, 2e-11))];
        let point = reduce(Path::new("mc.sp"), &deck, &samples, 1.8, 1.0).unwrap().points[&(Edge::Fall, 0, 0)];
        // delays 120 and 150 ps, transitions 30 and 40 ps: means 135 and 35, sigmas 15 sqrt(2) and 5 sqrt(2)
        assert!((point.delay.mean - 1.35e-10).abs() < 1e-22);
        assert!((point.delay.sigma - 1.5e-11 * 2f64.sqrt()).abs() < 1e-22);
        assert!((point.transition.mean - 3.5e-11).abs() < 1e-22);
        assert!((point.transition.sigma - 5e-12 * 2f64.sqrt()).abs() < 1e-22);
    }

    #[test]
    fn a_failed_sample_fails_its_point() {
        let deck = one_edge_deck();
        // the second sample's Q has not settled by the end of its window
        let samples = [printed(1.0e-10, 2e-11, 1.8), printed(1.2e-10, 2.2e-11, 0.9), printed(1.1e-10, 2.4e-11, 1.8)];
        let error = reduce(Path::new("mc.sp"), &deck, &samples, 1.8, 1.0).unwrap_err().to_string();
        assert!(error.contains("mc.sp") && error.contains("sample 1 (seed 501)"), "{}", error);
        let mut short = samples.clone();
        short[2].remove(&(0, 0, "slew".to_string()));
        short[1] = printed(1.2e-10, 2.2e-11, 1.8);
        assert!(reduce(Path::new("mc.sp"), &deck, &short, 1.8, 1.0).unwrap_err().to_string().contains("sample 2 (seed 502)"));
    }

    #[test]
    fn samples_parse_with_their_seeds() {
        let text = "ogsigma 0 seed 500\nogsigma 0 0 0 delay 1e-10\nogsigma 1 seed 501\nogsigma 1 0 0 delay 2e-10\n";
        let samples = parse_samples(Path::new("d"), text, 500, 2).unwrap();
        assert_eq!(samples[1][&(0, 0, "delay".to_string())], 2e-10);
        // a wrong seed, a sample that printed nothing, a failed measure, garbage
        assert!(parse_samples(Path::new("d"), &text.replace("seed 501", "seed 502"), 500, 2).is_err());
        assert!(parse_samples(Path::new("d"), "ogsigma 0 seed 500\n", 500, 2).is_err());
        assert!(parse_samples(Path::new("d"), &text.replace("delay 2e-10", "delay"), 500, 2).is_err());
        assert!(parse_samples(Path::new("d"), &text.replace("delay 2e-10", "delay x"), 500, 2).is_err());
        assert!(parse_samples(Path::new("d"), &format!("{}ogsigma 2 seed 502\n", text), 500, 2).is_err());
        assert!(parse_samples(Path::new("d"), &format!("{}Error: no such vector\n", text), 500, 2).is_err());
    }
}
