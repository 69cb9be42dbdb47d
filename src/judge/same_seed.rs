use std::path::{Path, PathBuf};

use crate::cell::Edge;
use crate::error::{Error, Result};
use crate::montecarlo::{Family, SampleSet};
use crate::run;
use crate::judge::nominal::{Nominal, Place};

/// What a same-seed deck typed out by hand printed about itself.
#[derive(Debug, Clone, PartialEq)]
pub struct HandResult {
    pub first_seed: u64,
    pub samples: usize,
    pub mean: f64,
    pub sigma: f64,
    /// each sample's delay, in sample order
    pub values: Vec<f64>,
}

pub fn parse_hand(deck: &Path, stdout: &str) -> Result<HandResult> {
    let fail = |message: String| Error::Measure { deck: deck.to_path_buf(), message };
    let field = |name: &str| -> Result<String> {
        let found: Vec<&str> = stdout.lines().filter(|line| line.split_whitespace().nth(1) == Some(name) && line.starts_with("hand ")).collect();
        match found.as_slice() {
            [line] => line.split_whitespace().nth(2).map(str::to_string).ok_or_else(|| fail(format!("no value in {:?}", line))),
            [] => Err(fail(format!("the deck printed no {}", name))),
            _ => Err(fail(format!("the deck printed {} {} times", name, found.len()))),
        }
    };
    let number = |name: &str| -> Result<f64> {
        let text = field(name)?;
        let value: f64 = text.parse().map_err(|_| fail(format!("{} {:?} is not a number", name, text)))?;
        if !value.is_finite() {
            return Err(fail(format!("{} is {}", name, value)));
        }
        Ok(value)
    };
    let whole = |name: &str| -> Result<u64> {
        let value = number(name)?;
        if value < 0.0 || value.fract() != 0.0 {
            return Err(fail(format!("{} {} is not a count", name, value)));
        }
        Ok(value as u64)
    };
    let mut values = Vec::new();
    for line in stdout.lines().filter(|line| line.starts_with("hand sample ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let (index, value) = match words.as_slice() {
            [_, _, index, value] => (index.parse::<usize>().ok(), value.parse::<f64>().ok()),
            _ => (None, None),
        };
        match (index, value) {
            (Some(index), Some(value)) if index == values.len() && value.is_finite() => values.push(value),
            _ => return Err(fail(format!("sample line {:?} is garbled or out of order", line))),
        }
    }
    let samples = whole("samples")? as usize;
    if values.len() != samples {
        return Err(fail(format!("the deck printed {} sample values for {} samples", values.len(), samples)));
    }
    Ok(HandResult { first_seed: whole("first_seed")?, samples, mean: number("mean")?, sigma: number("sigma")?, values })
}

/// The product's sigma must lie within this share of the hand deck's.
pub const SAME_SEED_TOLERANCE: f64 = 0.01;

/// Each sample's delay must lie this close to the hand deck's. The two decks
/// differ in stimulus and time step, which moved every sample of dfrtp_2's
/// CLK to Q rise at 10 ps and 0.5 fF by at most 0.047 ps.
pub const SAME_SEED_SAMPLE: f64 = 0.1e-12;

/// The sample whose product and hand values differ most, and by how much.
pub fn widest_sample(product: &[f64], hand: &[f64]) -> std::result::Result<(usize, f64), String> {
    if product.len() != hand.len() || product.is_empty() {
        return Err(format!("{} product samples against {} hand samples", product.len(), hand.len()));
    }
    let mut widest = (0, 0.0f64);
    for (index, (p, h)) in product.iter().zip(hand).enumerate() {
        if (p - h).abs() > widest.1.abs() {
            widest = (index, p - h);
        }
    }
    Ok(widest)
}

/// The samples whose product value less the hand deck's is least and
/// greatest, each with that difference.
pub fn difference_range(product: &[f64], hand: &[f64]) -> std::result::Result<((usize, f64), (usize, f64)), String> {
    if product.len() != hand.len() || product.is_empty() {
        return Err(format!("{} product samples against {} hand samples", product.len(), hand.len()));
    }
    let mut least = (0, f64::INFINITY);
    let mut greatest = (0, f64::NEG_INFINITY);
    for (index, (p, h)) in product.iter().zip(hand).enumerate() {
        if p - h < least.1 {
            least = (index, p - h);
        }
        if p - h > greatest.1 {
            greatest = (index, p - h);
        }
    }
    Ok((least, greatest))
}

pub fn same_seed_agrees(product: f64, hand: f64) -> bool {
    hand > 0.0 && (product - hand).abs() <= SAME_SEED_TOLERANCE * hand
}

pub struct SameSeed {
    pub place: Place,
    pub hand: PathBuf,
    pub related_pin: String,
    pub edge: Edge,
    pub point: (usize, usize),
    pub set: SampleSet,
    /// the constraint deck typed out by hand, and its timing type and
    /// related and constrained transitions in ns
    pub constraint_hand: PathBuf,
    pub constraint: (String, f64, f64),
    /// an interpolated entry of the slice's constraint sigma, its timing
    /// type, edge and transitions in ns, and the slice library that holds it
    pub entry: (String, Edge, f64, f64),
    pub slice_library: PathBuf,
}

/// The slice's sigma at an interpolated entry must lie within this share of
/// a direct search there over the same seeds. Interpolating the sigmas of
/// the four measured points instead read dfrtp_2's setup rise at
/// (0.2823108 ns, 0.2823108 ns) 8.0% high in the plan's runs.
pub const ENTRY_TOLERANCE: f64 = 0.05;

pub fn entry_agrees(written: f64, direct: f64) -> bool {
    direct > 0.0 && (written - direct).abs() <= ENTRY_TOLERANCE * direct
}

/// The constraint hand deck halves its 100 ps bracket eleven times.
pub const HAND_BRACKET: f64 = 100e-12 / 2048.0;

/// Room for the solver's time steps, which move a constraint near its
/// metastable point when the steps about its ramps change. No room is taken,
/// because none was measured between the two decks as they are. In the run of
/// 2026-12-24 (`make same-seed JOBS=2`) every removal sample lay within the
/// two brackets alone (product less hand from -0.0085 ps to +0.4811 ps), and
/// a second run that printed the 340 releases the product's searches judged
/// found none on the wrong side of the hand deck's closed bracket. The one
/// movement measured, 0.3 ps at seed 102010026 in a scan of 0.1 ps steps,
/// came from a midpoint breakpoint that the hand deck lacked then and both
/// decks carry now.
pub const SOLVER_SHARE: f64 = 0.0;

/// Bounds of a constraint sample's product value less the hand deck's. Both
/// decks report the passing end of a bracket about the same edge, so the
/// product's lies at most its search resolution at that point above the hand
/// deck's and at most the hand deck's bracket below it.
pub const CONSTRAINT_LOWER: f64 = -(HAND_BRACKET + SOLVER_SHARE);

pub fn constraint_upper(resolution: f64) -> f64 {
    resolution + SOLVER_SHARE
}

/// The hand deck's text with the kit's paths in place, written into `folder`.
fn place_hand(nominal: &Nominal, hand: &Path, folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
    let text = std::fs::read_to_string(hand).map_err(|e| Error::io(hand, e))?;
    let text = text
        .replace("{models}", &nominal.kit.model_library().display().to_string())
        .replace("{netlist}", &nominal.kit.cell_netlist().display().to_string());
    std::fs::write(folder.join("deck.sp"), text).map_err(|e| Error::io(folder, e))
}

/// Runs the product's Monte Carlo deck at one point and the deck typed out
/// by hand with the same seeds, and compares their delay sigmas.
pub fn same_seed(request: &SameSeed) -> Result<()> {
    let nominal = Nominal::run(&request.place)?;
    let (i, j) = request.point;
    let deck = nominal.deck(&request.related_pin, (&[i], &[j]), request.set, Family::Library, "same-seed")?;
    let runner = nominal.mismatch_runner()?;

    let folder = request.place.build.join("same-seed");
    place_hand(&nominal, &request.hand, &folder)?;

    let (product, hand) = std::thread::scope(|scope| {
        // the hand deck takes a slot too, so that the pool bounds every session
        let hand = scope.spawn(|| {
            let _slot = runner.pool().take().map_err(|error| error.to_string())?;
            run::session(&folder, |_| {})
        });
        let product = runner.run_all(std::slice::from_ref(&deck));
        (product, hand.join())
    });
    let output = product?.remove(0);
    let printed = hand
        .map_err(|_| Error::Run { deck: request.hand.clone(), message: "the hand deck's thread stopped".into() })?
        .map_err(|message| Error::Run { deck: request.hand.clone(), message })?;
    let hand = parse_hand(&request.hand, &printed.stdout)?;

    let tables = nominal.reduce(&deck, &output)?;
    let probe = deck.runs[0]
        .probes
        .iter()
        .position(|probe| probe.output == request.edge)
        .ok_or_else(|| Error::Deck(format!("{} measures no {} edge", deck.name, request.edge.name())))?;
    let samples = crate::montecarlo::parse_samples(&output.deck_path, &output.stdout, deck.seed().unwrap(), deck.units())?;
    let product_values = samples
        .iter()
        .map(|printed| crate::measure::value(&output.deck_path, printed, 0, probe, "delay"))
        .collect::<Result<Vec<f64>>>()?;
    let point = tables
        .points
        .get(&(request.edge, i, j))
        .ok_or_else(|| Error::Measure { deck: output.deck_path.clone(), message: format!("no {} sigma at ({}, {})", request.edge.name(), i, j) })?;
    let seed = deck.seed().unwrap();
    if hand.first_seed != seed || hand.samples != deck.units() {
        return Err(Error::Measure {
            deck: request.hand.clone(),
            message: format!("the hand deck runs {} samples from seed {}, the product {} from seed {}", hand.samples, hand.first_seed, deck.units(), seed),
        });
    }
    let (widest, difference) = widest_sample(&product_values, &hand.values).map_err(|message| Error::Measure { deck: request.hand.clone(), message })?;
    println!(
        "same-seed: widest sample difference {:+.4} ps at sample {} (seed {}), bound {} ps",
        difference * 1e12,
        widest,
        seed + widest as u64,
        SAME_SEED_SAMPLE * 1e12
    );
    let error = (point.delay.sigma - hand.sigma) / hand.sigma;
    println!(
        "same-seed: {} {} delay at ({}, {}), {} samples from seed {}: product sigma {:.4} ps, mean {:.3} ps; hand deck sigma {:.4} ps, mean {:.3} ps; difference {:+.3}% (bound {}%)",
        request.related_pin,
        request.edge.name(),
        i,
        j,
        hand.samples,
        seed,
        point.delay.sigma * 1e12,
        point.delay.mean * 1e12,
        hand.sigma * 1e12,
        hand.mean * 1e12,
        error * 100.0,
        SAME_SEED_TOLERANCE * 100.0
    );
    if difference.abs() > SAME_SEED_SAMPLE {
        return Err(Error::Measure {
            deck: output.deck_path.clone(),
            message: format!("sample {} (seed {}) is {:+.4} ps off the hand deck's", widest, seed + widest as u64, difference * 1e12),
        });
    }
    if !same_seed_agrees(point.delay.sigma, hand.sigma) {
        return Err(Error::Measure {
            deck: output.deck_path.clone(),
            message: format!("product sigma {:.4} ps is {:+.3}% off the hand deck's {:.4} ps", point.delay.sigma * 1e12, error * 100.0, hand.sigma * 1e12),
        });
    }
    constraint_same_seed(&nominal, request)?;
    entry_same_seed(&nominal, request)
}

/// Searches one interpolated entry of the slice's constraint sigma
/// directly, over the slice's own seeds and sample count, and compares the
/// sigma that the slice library writes there.
fn entry_same_seed(nominal: &Nominal, request: &SameSeed) -> Result<()> {
    use crate::constraint::{self, Models, Point};
    use crate::kit::Purpose;
    use crate::liberty::read::read_cell_tables;
    let (timing_type, edge, related_ns, constrained_ns) = &request.entry;
    let cell = &nominal.cell;
    let (arc_index, arc) = cell
        .arcs
        .iter()
        .enumerate()
        .find(|(_, arc)| arc.timing_type == *timing_type)
        .ok_or_else(|| Error::Kit(format!("{} has no {} arc", cell.name, timing_type)))?;
    let check = arc.checks.iter().position(|check| check.edge == *edge).ok_or_else(|| Error::Kit(format!("{} has no {} check", arc.label(), edge.name())))?;
    let (related, constrained) = (related_ns * 1e-9, constrained_ns * 1e-9);

    // the written entry, which must be one of the table's own
    let kind = format!("ocv_sigma_{}_constraint", edge.name());
    let fail = |message: String| Error::Description { path: request.slice_library.clone(), message };
    let tables = read_cell_tables(&request.slice_library, &cell.name)?;
    let table = tables
        .iter()
        .find(|table| table.pin == arc.pin && table.related_pin == arc.related_pin && table.timing_type == arc.timing_type && table.kind == kind)
        .ok_or_else(|| fail(format!("no {} of {}", kind, arc.label())))?;
    let on = |axis: &[f64], value: f64| axis.iter().position(|entry| (entry - value).abs() <= 1e-6 * value);
    let (Some(i), Some(j)) = (on(&table.index_1, related), on(&table.index_2, constrained)) else {
        return Err(fail(format!("({} ns, {} ns) is not an entry of {} of {}", related_ns, constrained_ns, kind, arc.label())));
    };
    let written = table.values[i][j];
    let (last_1, last_2) = (table.index_1.len() - 1, table.index_2.len() - 1);
    if i == 0 || j == 0 || i == last_1 || j == last_2 {
        return Err(fail(format!("({} ns, {} ns) lies on the edge of {} of {}, where no entry is interpolated", related_ns, constrained_ns, kind, arc.label())));
    }
    let corners = crate::stats::bilinear(&[table.index_1[0], table.index_1[last_1]], &[table.index_2[0], table.index_2[last_2]], &[vec![table.values[0][0], table.values[0][last_2]], vec![table.values[last_1][0], table.values[last_1][last_2]]], related, constrained)
        .map_err(fail)?;

    // the direct search over the same seeds
    let points = [Point { arc: arc_index, check, index_1: 0, index_2: 0, related, constrained }];
    let setting = nominal.setting()?;
    let study = nominal.constraint_study(&setting, &points, Family::Library, "same-seed-entry")?;
    let seed = study.seeds[&arc_index];
    let count = nominal.statistics.constraint.slice.samples;
    let mismatch = nominal.mismatch_runner()?;
    let name = format!("{}.{}.same-seed-entry-sigma", cell.name, nominal.corner.name);
    let (tasks, _) = constraint::sampled_study(&study.checker, &mismatch, &points, &study.references, count, &Models { purpose: Purpose::Mismatch, seeds: &study.seeds }, &name)?;
    let direct = constraint::reduce_samples(&points, &tasks, count)?[0].sigma;
    let error = (written - direct) / direct;
    println!(
        "same-seed: {} {}_constraint at ({} ns, {} ns), {} samples from seed {}: slice sigma {:.4} ps, direct search {:.4} ps, difference {:+.2}% (bound {}%); the corners' sigmas interpolated would give {:.4} ps ({:+.2}%)",
        timing_type,
        edge.name(),
        related_ns,
        constrained_ns,
        count,
        seed,
        written * 1e12,
        direct * 1e12,
        error * 100.0,
        ENTRY_TOLERANCE * 100.0,
        corners * 1e12,
        (corners - direct) / direct * 100.0
    );
    if !entry_agrees(written, direct) {
        return Err(fail(format!("{} sigma {:.4} ps at ({} ns, {} ns) is {:+.2}% off the direct search's {:.4} ps", kind, written * 1e12, related_ns, constrained_ns, error * 100.0, direct * 1e12)));
    }
    Ok(())
}

/// Runs the product's Monte Carlo search at one constraint point, with the
/// library's seeds and the slice's sample count, beside the deck typed out by
/// hand with the same seeds, and compares them sample by sample.
fn constraint_same_seed(nominal: &Nominal, request: &SameSeed) -> Result<()> {
    use crate::constraint::{self, Models, Point};
    use crate::kit::Purpose;
    let (timing_type, related_ns, constrained_ns) = &request.constraint;
    let cell = &nominal.cell;
    let arc = cell
        .arcs
        .iter()
        .position(|arc| arc.timing_type == *timing_type)
        .ok_or_else(|| Error::Kit(format!("{} has no {} arc", cell.name, timing_type)))?;
    let points = [Point { arc, check: 0, index_1: 0, index_2: 0, related: related_ns * 1e-9, constrained: constrained_ns * 1e-9 }];
    let setting = nominal.setting()?;
    let study = nominal.constraint_study(&setting, &points, Family::Library, "same-seed-constraint")?;
    let seed = study.seeds[&arc];
    let name = format!("{}.{}.same-seed-constraint", cell.name, nominal.corner.name);
    let count = nominal.statistics.constraint.slice.samples;

    let folder = nominal.place.build.join("same-seed-constraint");
    place_hand(nominal, &request.constraint_hand, &folder)?;
    let mismatch = nominal.mismatch_runner()?;
    let (product, hand) = std::thread::scope(|scope| {
        let hand = scope.spawn(|| {
            let _slot = mismatch.pool().take().map_err(|error| error.to_string())?;
            run::session(&folder, |_| {})
        });
        let product = constraint::sampled_study(&study.checker, &mismatch, &points, &study.references, count, &Models { purpose: Purpose::Mismatch, seeds: &study.seeds }, &format!("{}-sigma", name));
        (product, hand.join())
    });
    let (tasks, _) = product?;
    let printed = hand
        .map_err(|_| Error::Run { deck: request.constraint_hand.clone(), message: "the hand deck's thread stopped".into() })?
        .map_err(|message| Error::Run { deck: request.constraint_hand.clone(), message })?;
    let hand = parse_hand(&request.constraint_hand, &printed.stdout)?;
    let broken = printed.stdout.lines().filter(|line| line.starts_with("hand error")).collect::<Vec<_>>();
    if !broken.is_empty() {
        return Err(Error::Measure { deck: request.constraint_hand.clone(), message: broken.join("; ") });
    }
    if hand.first_seed != seed || hand.samples != count {
        return Err(Error::Measure {
            deck: request.constraint_hand.clone(),
            message: format!("the hand deck runs {} samples from seed {}, the product {} from seed {}", hand.samples, hand.first_seed, count, seed),
        });
    }
    let mut product_values = vec![None; count];
    for task in &tasks {
        let sample = task.sample.ok_or_else(|| Error::Search(format!("{}: a task without a sample", name)))?;
        product_values[sample] = task.result;
    }
    let product_values = product_values.into_iter().enumerate().map(|(sample, value)| value.ok_or_else(|| Error::Search(format!("{}: sample {} has no result", name, sample)))).collect::<Result<Vec<f64>>>()?;
    let moments = constraint::reduce_samples(&points, &tasks, count)?;
    let (widest, difference) = widest_sample(&product_values, &hand.values).map_err(|message| Error::Measure { deck: request.constraint_hand.clone(), message })?;
    let resolution = constraint::sample_resolution(&points[0]);
    let (least, greatest) = difference_range(&product_values, &hand.values).map_err(|message| Error::Measure { deck: request.constraint_hand.clone(), message })?;
    println!(
        "same-seed: {} at ({} ns, {} ns), {} samples from seed {}: product sigma {:.4} ps, mean {:.3} ps; hand deck sigma {:.4} ps, mean {:.3} ps; widest sample difference {:+.4} ps at sample {} (seed {})",
        timing_type,
        related_ns,
        constrained_ns,
        count,
        seed,
        moments[0].sigma * 1e12,
        moments[0].mean * 1e12,
        hand.sigma * 1e12,
        hand.mean * 1e12,
        difference * 1e12,
        widest,
        seed + widest as u64,
    );
    println!(
        "same-seed: {} product less hand deck from {:+.4} ps at sample {} to {:+.4} ps at sample {}, bounds {:+.4} ps and {:+.4} ps",
        timing_type,
        least.1 * 1e12,
        least.0,
        greatest.1 * 1e12,
        greatest.0,
        CONSTRAINT_LOWER * 1e12,
        constraint_upper(resolution) * 1e12
    );
    for (sample, difference) in [least, greatest] {
        if !constraint_sample_agrees(difference, resolution) {
            return Err(Error::Measure {
                deck: request.constraint_hand.clone(),
                message: format!("sample {} (seed {}) is {:+.4} ps off the hand deck's", sample, seed + sample as u64, difference * 1e12),
            });
        }
    }
    Ok(())
}

pub fn constraint_sample_agrees(difference: f64, resolution: f64) -> bool {
    (CONSTRAINT_LOWER..=constraint_upper(resolution)).contains(&difference)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn hand_deck_output_reads_back() {
        let text = "hand sample 0 1.8e-10\nhand sample 1 1.9e-10\nhand first_seed 100000000\nhand samples 2\nhand mean 1.85E-10\nhand sigma 7.07107E-12\n";
        let hand = parse_hand(Path::new("h"), text).unwrap();
        assert_eq!(hand, HandResult { first_seed: 100000000, samples: 2, mean: 1.85e-10, sigma: 7.07107e-12, values: vec![1.8e-10, 1.9e-10] });
        assert!(parse_hand(Path::new("h"), &text.replace("hand sample 1 1.9e-10\n", "")).is_err());
        assert!(parse_hand(Path::new("h"), &text.replace("sample 1 1.9e-10", "sample 2 1.9e-10")).is_err());
        assert!(parse_hand(Path::new("h"), &text.replace("sample 1 1.9e-10", "sample 1 x")).is_err());
        assert!(parse_hand(Path::new("h"), &text.replace("hand sigma 7.07107E-12\n", "")).is_err());
        assert!(parse_hand(Path::new("h"), &text.replace("7.07107E-12", "nan")).is_err());
        assert!(parse_hand(Path::new("h"), &text.replace("7.07107E-12", "x")).is_err());
        assert!(parse_hand(Path::new("h"), &text.replace("samples 2", "samples 1.5")).is_err());
        assert!(parse_hand(Path::new("h"), &format!("{}hand sigma 1e-12\n", text)).is_err());
    }

    #[test]
    fn widest_sample_in_both_orders() {
        let hand = [1.0e-10, 2.0e-10, 3.0e-10];
        assert_eq!(widest_sample(&[1.0e-10, 2.0003e-10, 2.9998e-10], &hand).unwrap().0, 1);
        assert_eq!(widest_sample(&[1.0e-10, 2.0002e-10, 2.9997e-10], &hand).unwrap().0, 2);
        let (_, difference) = widest_sample(&[1.0e-10, 2.0e-10, 2.9997e-10], &hand).unwrap();
        assert!((difference + 0.03e-12).abs() < 1e-18);
        assert!(widest_sample(&[1.0e-10], &hand).is_err());
        assert!(widest_sample(&[], &[]).is_err());
    }

    #[test]
    fn difference_range_keeps_the_sign() {
        let hand = [1.0e-10, 2.0e-10, 3.0e-10];
        let (least, greatest) = difference_range(&[1.0e-10, 2.0003e-10, 2.9998e-10], &hand).unwrap();
        assert_eq!((least.0, greatest.0), (2, 1));
        assert!((least.1 + 0.02e-12).abs() < 1e-18);
        assert!((greatest.1 - 0.03e-12).abs() < 1e-18);
        assert!(difference_range(&[1.0e-10], &hand).is_err());
        assert!(difference_range(&[], &[]).is_err());
    }

    #[test]
    fn a_constraint_sample_may_lie_a_resolution_above_and_the_hand_bracket_below() {
        let step = 0.001e-12;
        let resolution = crate::search::RESOLUTION;
        let upper = constraint_upper(resolution);
        assert!(constraint_sample_agrees(upper - step, resolution));
        assert!(!constraint_sample_agrees(upper + step, resolution));
        assert!(constraint_sample_agrees(CONSTRAINT_LOWER + step, resolution));
        assert!(!constraint_sample_agrees(CONSTRAINT_LOWER - step, resolution));
        assert!(!constraint_sample_agrees(f64::NAN, resolution));
        // one-sided: the upper bound does not hold below
        assert!(!constraint_sample_agrees(-upper + step, resolution));
        assert!((upper - crate::search::RESOLUTION - SOLVER_SHARE).abs() < 1e-18);
        // a coarser search allows its own resolution above
        assert!(constraint_sample_agrees(2.9e-12, 3e-12) && !constraint_sample_agrees(3.001e-12 + SOLVER_SHARE, 3e-12));
        assert!((CONSTRAINT_LOWER + 0.0488e-12 + SOLVER_SHARE).abs() < 0.0001e-12);
    }

    #[test]
    fn an_interpolated_entry_may_lie_five_percent_either_way() {
        assert!(entry_agrees(10.49e-12, 10.0e-12) && !entry_agrees(10.51e-12, 10.0e-12));
        assert!(entry_agrees(9.51e-12, 10.0e-12) && !entry_agrees(9.49e-12, 10.0e-12));
        assert!(!entry_agrees(1e-12, 0.0) && !entry_agrees(f64::NAN, 10.0e-12));
    }

    #[test]
    fn same_seed_bound_is_one_percent_either_way() {
        assert!(same_seed_agrees(6.05e-12, 6.0e-12));
        assert!(!same_seed_agrees(6.07e-12, 6.0e-12));
        assert!(same_seed_agrees(5.95e-12, 6.0e-12));
        assert!(!same_seed_agrees(5.93e-12, 6.0e-12));
        assert!(!same_seed_agrees(1e-12, 0.0));
    }
}
