use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::constraint::{self, Checker, Models, Point, Start, Task};
use crate::error::{Error, Result};
use crate::kit::{section, Purpose};
use crate::montecarlo::{self, Family};
use crate::run::{Pool, Runner};
use crate::search::{Bisection, Judged, Next, Search, Verdict, RESOLUTION, STEP_CAP};
use crate::judge::nominal::{Nominal, Place};
use crate::stats;

/// The product may spend at most this many times the floor's transients.
pub const FLOOR_FACTOR: f64 = 2.0;

pub struct Request {
    pub place: Place,
    /// timing type and (related, constrained) transitions in ns
    pub checks: Vec<(String, f64, f64)>,
    pub samples: usize,
    pub out: Option<PathBuf>,
    pub steps: Option<PathBuf>,
}

/// The least a search can run: the two ends of a closed bracket, known
/// beforehand from another run. The reference's own last bracket is taken,
/// because near a slow ramp's edge the solver's time steps can pass an
/// arrival a few tenths of a picosecond below one that fails.
struct Floor {
    /// by task, the failing and the passing end
    answers: Vec<(f64, f64)>,
}



struct Ends {
    ends: (f64, f64),
    asked: bool,
}

impl Search for Ends {
    fn next(&self) -> Next {
        match self.asked {
            false => Next::Try(vec![self.ends.0, self.ends.1]),
            true => Next::Done(self.ends.1),
        }
    }

    fn record(&mut self, results: &[(f64, Judged)]) -> Result<()> {
        let verdict = |x: f64| results.iter().find(|(at, _)| *at == x).map(|(_, judged)| judged.verdict);
        if self.asked || verdict(self.ends.0) != Some(Verdict::Fail) || verdict(self.ends.1) != Some(Verdict::Pass) {
            return Err(Error::Search(format!("the floor's bracket {:.3} ps to {:.3} ps does not hold", self.ends.0 * 1e12, self.ends.1 * 1e12)));
        }
        self.asked = true;
        Ok(())
    }

    fn steps(&self) -> usize {
        if self.asked { 2 } else { 0 }
    }
}

/// A Floor's tasks come in the sampled study's order, sample by sample.
struct FloorStart<'a> {
    floor: &'a Floor,
    points: usize,
}

impl Start for FloorStart<'_> {
    fn start(&self, task: &Task, _checker: &Checker, _point: &Point) -> Result<Box<dyn Search + Send>> {
        let sample = task.sample.ok_or_else(|| Error::Search("the floor runs Monte Carlo samples".into()))?;
        let ends = *self.floor.answers.get(sample * self.points + task.point).ok_or_else(|| Error::Search(format!("no reference answer for sample {}", sample)))?;
        Ok(Box::new(Ends { ends, asked: false }))
    }
}

/// One way's cost over every sample of one point, the settled transient by share.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WayCost {
    pub transients: f64,
    pub most: f64,
    pub moments: Moments,
}

fn way(tasks: &[Task], point: usize, samples: usize) -> Result<WayCost> {
    let mine: Vec<&Task> = tasks.iter().filter(|task| task.point == point).collect();
    if mine.len() != samples {
        return Err(Error::Search(format!("point {}: {} samples, not {}", point, mine.len(), samples)));
    }
    let values: Vec<f64> = mine.iter().map(|task| task.result.ok_or_else(|| Error::Search(format!("point {} has an open search", point)))).collect::<Result<_>>()?;
    let most = mine.iter().map(|task| task.transients()).max_by(f64::total_cmp).ok_or_else(|| Error::Search(format!("point {} has no sample", point)))?;
    let moments = Moments { mean: stats::mean(&values).map_err(Error::Search)?, sigma: stats::sample_sigma(&values).map_err(Error::Search)? };
    Ok(WayCost { transients: mine.iter().map(|task| task.transients()).sum(), most, moments })
}

/// Whether the product stays within FLOOR_FACTOR of the floor.
pub fn within_floor(product: f64, floor: f64) -> Result<bool> {
    if !(floor > 0.0) || !product.is_finite() {
        return Err(Error::Search(format!("{} transients against a floor of {}", product, floor)));
    }
    Ok(product <= FLOOR_FACTOR * floor)
}

/// Parses `TIMING_TYPE:R,C` with transitions in ns.
pub fn parse_check(word: &str) -> Result<(String, f64, f64)> {
    let bad = || Error::Kit(format!("check {:?} is not TIMING_TYPE:R,C in ns", word));
    let (kind, point) = word.split_once(':').ok_or_else(bad)?;
    let (related, constrained) = point.split_once(',').ok_or_else(bad)?;
    let number = |text: &str| text.trim().parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0).ok_or_else(bad);
    if kind.is_empty() {
        return Err(bad());
    }
    Ok((kind.to_string(), number(related)?, number(constrained)?))
}

/// Arrivals of the reference search: halving closed this finely, against
/// which the product's sigma and mean are judged.
pub const REFERENCE_RESOLUTION: f64 = 0.25e-12;

/// The product's sigma may differ from the reference's by less than this share.
pub const SIGMA_AGREEMENT: f64 = 0.01;

/// Halving alone over the nominal bracket, closed to REFERENCE_RESOLUTION.
struct Reference;

impl Start for Reference {
    fn start(&self, _task: &Task, checker: &Checker, point: &Point) -> Result<Box<dyn Search + Send>> {
        let (fail, pass) = checker.bracket(point)?;
        Ok(Box::new(Bisection::with_limits(fail, pass, REFERENCE_RESOLUTION, STEP_CAP)?))
    }
}

/// Whether the product's sigma and mean agree with the reference run on the
/// same samples: sigma within SIGMA_AGREEMENT, and the mean no further than
/// the two searches' resolutions allow, since each reports the passing end
/// of its closed bracket.
pub fn agrees(product: Moments, reference: Moments, resolution: f64) -> Result<bool> {
    let finite = [product.mean, product.sigma, reference.mean, reference.sigma, resolution].iter().all(|value| value.is_finite());
    if !finite || reference.sigma <= 0.0 || product.sigma < 0.0 || resolution <= 0.0 {
        return Err(Error::Search(format!("sigma {} s against a reference of {} s", product.sigma, reference.sigma)));
    }
    let sigma = (product.sigma - reference.sigma).abs() < SIGMA_AGREEMENT * reference.sigma;
    let shift = product.mean - reference.mean;
    let mean = shift <= resolution && shift >= -REFERENCE_RESOLUTION;
    Ok(sigma && mean)
}

/// Mean and sample sigma of one way at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Moments {
    pub mean: f64,
    pub sigma: f64,
}

/// Where one way's transients went at one point, a sample on average.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Spread {
    pub settled: f64,
    pub placed: f64,
    pub wrong_first: f64,
    pub widening: f64,
    pub halving: f64,
}

fn spread(tasks: &[Task], point: usize, samples: usize) -> Result<Spread> {
    let mut spread = Spread::default();
    let mine: Vec<&Task> = tasks.iter().filter(|task| task.point == point).collect();
    if mine.len() != samples {
        return Err(Error::Search(format!("point {}: {} samples, not {}", point, mine.len(), samples)));
    }
    for task in mine {
        let search = task.search.as_ref().ok_or_else(|| Error::Search(format!("point {} sample {:?} never started its search", point, task.sample)))?;
        let effort = search.effort();
        spread.settled += task.settled_share;
        spread.placed += effort.secant as f64;
        spread.wrong_first += effort.wrong_first as f64;
        spread.widening += effort.widening as f64;
        spread.halving += effort.halving as f64;
    }
    let count = samples as f64;
    Ok(Spread { settled: spread.settled / count, placed: spread.placed / count, wrong_first: spread.wrong_first / count, widening: spread.widening / count, halving: spread.halving / count })
}

/// Each check point's Monte Carlo samples searched three ways with the same
/// seeds: the product's placed search, halving to REFERENCE_RESOLUTION, and
/// the floor. Points of one timing type at one related transition share
/// their settled transients in every way, as a table row does.
pub fn bench(request: &Request) -> Result<()> {
    let nominal = Nominal::run(&request.place)?;
    let (kit, cell, corner, statistics) = (&nominal.kit, &nominal.cell, &nominal.corner, &nominal.statistics);
    statistics.check_count(request.samples).map_err(Error::Kit)?;
    let setting = nominal.setting()?;
    let checker = Checker::new(&setting, &nominal.windows, constraint::storage(cell)?);
    let mut points = Vec::new();
    for (kind, related, constrained) in &request.checks {
        let arc = cell.arcs.iter().position(|arc| arc.timing_type == *kind).ok_or_else(|| Error::Kit(format!("{} has no {} arc", cell.name, kind)))?;
        points.push(Point { arc, check: 0, index_1: 0, index_2: 0, related: related * 1e-9, constrained: constrained * 1e-9 });
    }
    let corner_index = nominal.corners.iter().position(|c| c.name == corner.name).unwrap();
    let mut seeds = BTreeMap::new();
    for point in &points {
        seeds.insert(point.arc, statistics.seed(Family::Library, &cell.name, point.arc, corner_index, montecarlo::Purpose::Constraint)?);
    }
    let pool = Pool::new(request.place.jobs)?;
    let runner = Runner::shared(&request.place.build, &pool, kit.model_digest(&section(corner, Purpose::Nominal))?)?;
    let mismatch = Runner::shared(&request.place.build, &pool, kit.model_digest(&section(corner, Purpose::Mismatch))?)?;
    let no_seeds = BTreeMap::new();
    let name = format!("{}.{}.search-bench", cell.name, corner.name);

    // each point alone, so that every nominal search is a halving one, all
    // side by side over the pool
    let references: Vec<constraint::Reference> = std::thread::scope(|scope| {
        let handles: Vec<_> = points
            .iter()
            .enumerate()
            .map(|(number, point)| {
                let (checker, runner, no_seeds, name) = (&checker, &runner, &no_seeds, &name);
                scope.spawn(move || -> Result<constraint::Reference> {
                    let models = Models { purpose: Purpose::Nominal, seeds: no_seeds };
                    let (tasks, _) = constraint::nominal_study(checker, runner, std::slice::from_ref(point), &models, &format!("{}-{}", name, number))?;
                    tasks[0].reference()
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("a nominal search panicked")).collect::<Result<Vec<_>>>()
    })?;
    let models = Models { purpose: Purpose::Mismatch, seeds: &seeds };
    let (product, product_cost) = constraint::sampled_study(&checker, &mismatch, &points, &references, request.samples, &models, &format!("{}-product", name))?;
    let (halving, halving_cost) = sampled_with(&checker, &mismatch, &points, &Reference, request.samples, &models, &format!("{}-reference", name))?;
    let floor = Floor { answers: halving.iter().map(constraint::bracket).collect::<Result<_>>()? };
    let (floored, floor_cost) = sampled_with(&checker, &mismatch, &points, &FloorStart { floor: &floor, points: points.len() }, request.samples, &models, &format!("{}-floor", name))?;

    if let Some(path) = &request.steps {
        write_steps(path, &request.checks, &references, &product)?;
    }

    let mut text = String::new();
    writeln!(text, "# Constraint search cost of {} at {}", cell.name, corner.name).unwrap();
    writeln!(text).unwrap();
    writeln!(
        text,
        "Written by {} (`{}`). {} Monte Carlo samples a point with the library's seeds, searched three ways: the product's search placed on the nominal curve and closed to {} ps or {} ps a nanosecond of the point's slower ramp, whichever is more, halving alone over the nominal bracket closed to {} ps as the reference, and the floor of the settled transient and the two ends of the reference's last bracket. The points of one timing type at one related transition share each sample's settled transient in all three ways, as a table row does, and each point counts its share of it. Core time is ngspice's over each way's round decks, with the model loads also shown apart, as spent by the runs that made them (from the cache's records where the decks came from it).",
        crate::deck::GENERATOR,
        std::env::args().collect::<Vec<_>>().join(" "),
        request.samples,
        RESOLUTION * 1e12,
        constraint::SAMPLE_RESOLUTION_SHARE * 1e3,
        REFERENCE_RESOLUTION * 1e12
    )
    .unwrap();
    writeln!(text).unwrap();
    writeln!(text, "| check | related (ns) | constrained (ns) | nominal (ps) | resolution (ps) | product transients a sample | most in one sample | reference | floor | product sigma (ps) | reference sigma (ps) | sigma change | mean shift (ps) |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    let mut sums = (0.0, 0.0, 0.0);
    let mut misses = Vec::new();
    for (index, (reference, (kind, related, constrained))) in references.iter().zip(&request.checks).enumerate() {
        let ways = [way(&product, index, request.samples)?, way(&halving, index, request.samples)?, way(&floored, index, request.samples)?];
        sums = (sums.0 + ways[0].transients, sums.1 + ways[1].transients, sums.2 + ways[2].transients);
        let each = |cost: &WayCost| cost.transients / request.samples as f64;
        let (mine, theirs) = (ways[0].moments, ways[1].moments);
        if !agrees(mine, theirs, constraint::sample_resolution(&points[index]))? {
            misses.push(format!("{} at ({}, {}) ns", kind, related, constrained));
        }
        writeln!(
            text,
            "| {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.3} | {:.3} | {:+.2}% | {:+.3} |",
            kind,
            related,
            constrained,
            reference.result * 1e12,
            constraint::sample_resolution(&points[index]) * 1e12,
            each(&ways[0]),
            ways[0].most,
            each(&ways[1]),
            each(&ways[2]),
            mine.sigma * 1e12,
            theirs.sigma * 1e12,
            100.0 * (mine.sigma / theirs.sigma - 1.0),
            (mine.mean - theirs.mean) * 1e12
        )
        .unwrap();
    }
    writeln!(text).unwrap();
    writeln!(text, "Where the product's transients went, a sample on average: its share of the settled transient, placed steps (the first step and each closing estimate), first steps that landed on the side other than the one aimed at, widening steps that read nothing, and halving where the estimates ran out.").unwrap();
    writeln!(text).unwrap();
    writeln!(text, "| check | related (ns) | constrained (ns) | settled | placed | first on the other side | widening | halving |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|---|").unwrap();
    for (index, (kind, related, constrained)) in request.checks.iter().enumerate() {
        let spent = spread(&product, index, request.samples)?;
        writeln!(text, "| {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |", kind, related, constrained, spent.settled, spent.placed, spent.wrong_first, spent.widening, spent.halving).unwrap();
    }
    let searches = (request.samples * points.len()) as f64;
    writeln!(text).unwrap();
    writeln!(text, "| way | transients | a search | ngspice core (s) | of which model loads (s) | sessions |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|").unwrap();
    for (label, transients, cost) in [("product", sums.0, &product_cost), ("reference", sums.1, &halving_cost), ("floor", sums.2, &floor_cost)] {
        writeln!(text, "| {} | {:.0} | {:.2} | {:.1} | {:.1} | {} |", label, transients, transients / searches, cost.made.core_seconds, cost.made.load_seconds, cost.made.sessions).unwrap();
    }
    for (label, cost) in [("product", &product_cost), ("reference", &halving_cost), ("floor", &floor_cost)] {
        if cost.unrecorded > 0 {
            writeln!(text).unwrap();
            writeln!(text, "The {} way's core time leaves out {} decks whose cached output has no cost record.", label, cost.unrecorded).unwrap();
        }
    }
    let passed = within_floor(sums.0, sums.2)?;
    writeln!(text).unwrap();
    writeln!(text, "The product ran {:.2} times the floor's transients, against a limit of {}. {}", sums.0 / sums.2, FLOOR_FACTOR, match misses.is_empty() {
        true => format!("Its sigma lies within {}% of the reference's at every point, and its mean within the two resolutions.", SIGMA_AGREEMENT * 100.0),
        false => format!("Its sigma or mean misses the reference at {}.", misses.join(", ")),
    })
    .unwrap();
    if let Some(out) = &request.out {
        if let Some(parent) = out.parent() {
            std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
        }
        std::fs::write(out, &text).map_err(|e| Error::io(out, e))?;
    }
    print!("{}", text);
    if !passed {
        return Err(Error::Search(format!("the product ran {:.0} transients against a floor of {:.0}", sums.0, sums.2)));
    }
    if !misses.is_empty() {
        return Err(Error::Search(format!("the product's sigma or mean misses the reference at {}", misses.join(", "))));
    }
    Ok(())
}

/// Each nominal and product search's result and steps, as `CHECK SAMPLE
/// RESULT SETTLED ARRIVAL:VERDICT:PUSHOUT ...` in ps, with `nominal` for the
/// sample.
fn write_steps(path: &std::path::Path, checks: &[(String, f64, f64)], references: &[constraint::Reference], tasks: &[Task]) -> Result<()> {
    let words = |tried: &[(f64, Judged)]| -> String {
        tried
            .iter()
            .map(|(x, judged)| format!("{:.3}:{}:{}", x * 1e12, if judged.verdict == Verdict::Pass { "P" } else { "F" }, judged.pushout.map_or("-".to_string(), |pushout| format!("{:.2}", pushout * 1e12))))
            .collect::<Vec<_>>()
            .join(" ")
    };
    let mut text = String::new();
    for ((kind, related, constrained), reference) in checks.iter().zip(references) {
        writeln!(text, "{}:{},{} nominal {:.3} {:.3} {}", kind, related, constrained, reference.result * 1e12, reference.settled * 1e12, words(&reference.tried)).unwrap();
    }
    for task in tasks {
        let (kind, related, constrained) = &checks[task.point];
        let (Some(sample), Some(result), Some(settled)) = (task.sample, task.result, task.settled) else {
            return Err(Error::Search(format!("point {} sample {:?}: a search without its sample, result or settled delay", task.point, task.sample)));
        };
        writeln!(text, "{}:{},{} {} {:.3} {:.3} {}", kind, related, constrained, sample, result * 1e12, settled * 1e12, words(&task.tried)).unwrap();
    }
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(path, text).map_err(|e| Error::io(path, e))
}

fn sampled_with(checker: &Checker, runner: &Runner, points: &[Point], start: &dyn Start, samples: usize, models: &Models, name: &str) -> Result<(Vec<Task>, constraint::StudyCost)> {
    let mut tasks = Vec::new();
    for sample in 0..samples {
        for (index, point) in points.iter().enumerate() {
            let old = *checker.arc(point)?.1.before.values().next().unwrap();
            tasks.push(Task::new(index, Some(sample), checker.rule(point)?, old));
        }
    }
    let cost = constraint::run_tasks(checker, runner, points, &mut tasks, start, models, name)?;
    Ok((tasks, cost))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_product_may_spend_twice_the_floor_and_no_more() {
        assert!(within_floor(300.0, 150.0).unwrap());
        assert!(!within_floor(300.01, 150.0).unwrap());
        assert!(within_floor(150.0, 300.0).unwrap());
        assert!(within_floor(1.0, 0.0).is_err());
        assert!(within_floor(f64::NAN, 150.0).is_err());
    }

    #[test]
    fn the_product_agrees_with_the_reference_within_a_sigma_share_and_the_resolutions() {
        let reference = Moments { mean: 100e-12, sigma: 10e-12 };
        let at = |mean: f64, sigma: f64| agrees(Moments { mean, sigma }, reference, 0.5e-12).unwrap();
        // sigma just inside and just past 1% either way
        assert!(at(100e-12, 10.099e-12));
        assert!(!at(100e-12, 10.101e-12));
        assert!(at(100e-12, 9.901e-12));
        assert!(!at(100e-12, 9.899e-12));
        // the mean: up to the product's resolution above, the reference's below
        assert!(at(100.5e-12, 10e-12));
        assert!(!at(100.501e-12, 10e-12));
        assert!(at(99.75e-12, 10e-12));
        assert!(!at(99.749e-12, 10e-12));
        // garbled figures fail
        // a coarser resolution allows the mean that much higher
        assert!(agrees(Moments { mean: 102.9e-12, sigma: 10e-12 }, reference, 3e-12).unwrap());
        assert!(!agrees(Moments { mean: 103.1e-12, sigma: 10e-12 }, reference, 3e-12).unwrap());
        assert!(agrees(Moments { mean: f64::NAN, sigma: 10e-12 }, reference, 0.5e-12).is_err());
        assert!(agrees(Moments { mean: 100e-12, sigma: 10e-12 }, Moments { mean: 100e-12, sigma: 0.0 }, 0.5e-12).is_err());
        assert!(agrees(reference, reference, 0.0).is_err());
    }

    #[test]
    fn checks_parse_as_a_timing_type_and_two_transitions() {
        assert_eq!(parse_check("setup_rising:0.01,1.5").unwrap(), ("setup_rising".to_string(), 0.01, 1.5));
        for bad in ["setup_rising", "setup_rising:0.01", ":0.01,0.01", "setup_rising:0.01,x", "setup_rising:-1,0.5", "setup_rising:nan,0.5"] {
            assert!(parse_check(bad).is_err(), "{} was taken", bad);
        }
    }

    #[test]
    fn a_closed_search_s_bracket_is_its_highest_fail_below_its_result() {
        let judged = |verdict| Judged { verdict, margin: None, pushout: None };
        let mut task = Task::new(0, Some(4), crate::search::Rule::Arrive, 0);
        task.result = Some(10e-12);
        // the failing end is the highest fail below the result, in either order
        task.tried = vec![(1e-9, judged(Verdict::Pass)), (9.75e-12, judged(Verdict::Fail)), (9e-12, judged(Verdict::Fail)), (10e-12, judged(Verdict::Pass))];
        assert_eq!(constraint::bracket(&task).unwrap(), (9.75e-12, 10e-12));
        task.tried.swap(1, 2);
        assert_eq!(constraint::bracket(&task).unwrap(), (9.75e-12, 10e-12));
        // no failing step, or no result, fails
        task.tried.retain(|(_, one)| one.verdict == Verdict::Pass);
        assert!(constraint::bracket(&task).is_err());
        task.result = None;
        assert!(constraint::bracket(&task).is_err());
    }

    #[test]
    fn a_search_never_started_or_left_without_a_result_fails_the_reports() {
        let rule = crate::search::Rule::Arrive;
        let mut tasks: Vec<Task> = (0..2).map(|sample| Task::new(0, Some(sample), rule, 0)).collect();
        for task in &mut tasks {
            task.search = Some(Box::new(Bisection::new(-1e-9, 1e-9).unwrap()));
            task.settled_share = 0.5;
        }
        assert_eq!(spread(&tasks, 0, 2).unwrap().settled, 0.5);
        // a sample short, or one with no search, fails
        assert!(spread(&tasks, 0, 3).is_err());
        tasks[1].search = None;
        assert!(spread(&tasks, 0, 2).is_err());

        // the steps file needs every sample's result and settled delay
        let path = std::env::temp_dir().join(format!("ogsigma-steps-{}.txt", std::process::id()));
        let checks = vec![("setup_rising".to_string(), 0.01, 0.01)];
        for task in &mut tasks {
            task.result = Some(40e-12);
            task.settled = Some(207e-12);
        }
        assert!(write_steps(&path, &checks, &[], &tasks).is_ok());
        tasks[0].result = None;
        assert!(write_steps(&path, &checks, &[], &tasks).is_err());
        tasks[0].result = Some(40e-12);
        tasks[1].settled = None;
        assert!(write_steps(&path, &checks, &[], &tasks).is_err());
        let _ = std::fs::remove_file(&path);
    }

    #[test]
    fn the_floor_refuses_a_bracket_that_does_not_hold() {
        let pass = Judged { verdict: Verdict::Pass, margin: None, pushout: None };
        let fail = Judged { verdict: Verdict::Fail, margin: None, pushout: None };
        let mut ends = Ends { ends: (1e-12, 1.5e-12), asked: false };
        assert!(ends.record(&[(1e-12, fail), (1.5e-12, pass)]).is_ok());
        assert_eq!(ends.next(), Next::Done(1.5e-12));
        let mut ends = Ends { ends: (1e-12, 1.5e-12), asked: false };
        assert!(ends.record(&[(1e-12, pass), (1.5e-12, pass)]).is_err());
        let mut ends = Ends { ends: (1e-12, 1.5e-12), asked: false };
        assert!(ends.record(&[(1.5e-12, pass)]).is_err());
    }
}
