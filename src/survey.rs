use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::cell::ArcKind;
use crate::constraint::{self, Ceiling, Checker, Models, Point, Start, Task};
use crate::error::{Error, Result};
use crate::kit::{section, Purpose};
use crate::montecarlo::{self, Family};
use crate::run::Runner;
use crate::search::{Bisection, Search, Secant, SAMPLE_HALF_BRACKET};
use crate::judge::nominal::{Nominal, Place};
use crate::stats;

/// Bracket width of the survey's searches, well below the product's, so
/// that a shift of a tenth of the product's resolution shows.
pub const RESOLUTION: f64 = 0.02e-12;
pub const STEP_CAP: usize = 40;

/// How far a coarser ceiling may move a nominal constraint, and a sigma.
pub const NOMINAL_SHIFT: f64 = 0.25e-12;
pub const SIGMA_SHIFT: f64 = 0.01;

pub struct Request {
    pub place: Place,
    pub ceilings: Vec<Ceiling>,
    /// (related, constrained) transitions of the surveyed point
    pub point: (f64, f64),
    pub samples: usize,
    pub out: PathBuf,
}

struct FineBisection;

impl Start for FineBisection {
    fn start(&self, _task: &Task, checker: &Checker, point: &Point) -> Result<Box<dyn Search + Send>> {
        let (fail, pass) = checker.bracket(point)?;
        Ok(Box::new(Bisection::with_limits(fail, pass, RESOLUTION, STEP_CAP)?))
    }
}

struct FineSecant {
    centres: Vec<f64>,
}

impl Start for FineSecant {
    fn start(&self, task: &Task, _checker: &Checker, _point: &Point) -> Result<Box<dyn Search + Send>> {
        Ok(Box::new(Secant::with_limits(self.centres[task.point], SAMPLE_HALF_BRACKET, RESOLUTION, STEP_CAP)?))
    }
}

/// One ceiling's results at every surveyed check.
struct Survey {
    nominal: Vec<f64>,
    settled: Vec<f64>,
    sigma: Vec<f64>,
    transients: usize,
    core_seconds: f64,
}

/// The first table of each constraint type of the cell, at one point.
fn survey_points(nominal: &Nominal, at: (f64, f64)) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    let mut seen = Vec::new();
    for (arc_index, arc) in nominal.cell.arcs.iter().enumerate() {
        if arc.kind == ArcKind::Delay || seen.contains(&arc.timing_type) {
            continue;
        }
        seen.push(arc.timing_type.clone());
        let constrained = if arc.kind == ArcKind::Pulse { at.0 } else { at.1 };
        points.push(Point { arc: arc_index, check: 0, index_1: 0, index_2: 0, related: at.0, constrained });
    }
    if points.is_empty() {
        return Err(Error::Kit(format!("{} has no constraint arc to survey", nominal.cell.name)));
    }
    Ok(points)
}

/// The coarsest ceiling whose every nominal constraint lies within
/// NOMINAL_SHIFT and every sigma within SIGMA_SHIFT of the first ceiling's.
pub fn coarsest(coarseness: &[f64], nominal: &[Vec<f64>], sigma: &[Vec<f64>]) -> Result<usize> {
    if nominal.is_empty() || nominal.len() != sigma.len() || nominal.len() != coarseness.len() {
        return Err(Error::Search("a survey needs a result for every ceiling".into()));
    }
    let mut chosen = 0;
    for index in 1..nominal.len() {
        if nominal[index].len() != nominal[0].len() || sigma[index].len() != sigma[0].len() {
            return Err(Error::Search(format!("ceiling {} has results for other checks", index)));
        }
        let near = nominal[index].iter().zip(&nominal[0]).all(|(a, b)| (a - b).abs() <= NOMINAL_SHIFT)
            && sigma[index].iter().zip(&sigma[0]).all(|(a, b)| (a - b).abs() <= SIGMA_SHIFT * b.abs());
        if near && coarseness[index] > coarseness[chosen] {
            chosen = index;
        }
    }
    Ok(chosen)
}

pub fn survey(request: &Request) -> Result<()> {
    if request.ceilings.len() < 2 {
        return Err(Error::Kit("a survey needs the reference ceiling and at least one other".into()));
    }
    let nominal = Nominal::run(&request.place)?;
    let (kit, cell, corner, statistics) = (&nominal.kit, &nominal.cell, &nominal.corner, &nominal.statistics);
    let setting = nominal.setting()?;
    let points = survey_points(&nominal, (request.point.0 * 1e-9, request.point.1 * 1e-9))?;
    statistics.check_count(request.samples).map_err(Error::Kit)?;
    let corner_index = nominal.corners.iter().position(|c| c.name == corner.name).unwrap();
    let mut seeds = BTreeMap::new();
    for point in &points {
        seeds.insert(point.arc, statistics.seed(Family::Library, &cell.name, point.arc, corner_index, montecarlo::Purpose::Constraint)?);
    }
    let runner = Runner::new(&request.place.build, request.place.jobs, kit.model_digest(&section(corner, Purpose::Nominal))?)?;
    let mismatch = Runner::shared(&request.place.build, runner.pool(), kit.model_digest(&section(corner, Purpose::Mismatch))?)?;
    let no_seeds = BTreeMap::new();

    let mut surveys = Vec::new();
    for ceiling in &request.ceilings {
        let mut checker = Checker::new(&setting, &nominal.windows, constraint::storage(cell)?);
        checker.step_ceiling = *ceiling;
        checker.settle_ceiling = *ceiling;
        let name = format!("{}.{}.survey-{}", cell.name, corner.name, ceiling.name());

        let mut tasks = Vec::new();
        for (index, point) in points.iter().enumerate() {
            let old = *checker.arc(point)?.1.before.values().next().unwrap();
            tasks.push(Task::new(index, None, checker.rule(point)?, old));
        }
        let models = Models { purpose: Purpose::Nominal, seeds: &no_seeds };
        let cost = constraint::run_tasks(&checker, &runner, &points, &mut tasks, &FineBisection, &models, &name)?;
        let centres: Vec<f64> = tasks.iter().map(|task| task.result.unwrap()).collect();
        let settled: Vec<f64> = tasks.iter().map(|task| task.settled.unwrap()).collect();

        let mut sampled = Vec::new();
        for sample in 0..request.samples {
            for (index, point) in points.iter().enumerate() {
                let old = *checker.arc(point)?.1.before.values().next().unwrap();
                sampled.push(Task::new(index, Some(sample), checker.rule(point)?, old));
            }
        }
        let models = Models { purpose: Purpose::Mismatch, seeds: &seeds };
        let start = FineSecant { centres: centres.clone() };
        let sampled_cost = constraint::run_tasks(&checker, &mismatch, &points, &mut sampled, &start, &models, &format!("{}-sigma", name))?;
        let moments = constraint::reduce_samples(&points, &sampled, request.samples)?;
        surveys.push(Survey {
            nominal: centres,
            settled,
            sigma: moments.iter().map(|m| m.sigma).collect(),
            transients: cost.spent.transients + sampled_cost.spent.transients,
            core_seconds: cost.spent.core_seconds + sampled_cost.spent.core_seconds,
        });
        eprintln!("ogsigma: survey at a {} ceiling: {} transients, ngspice core {:.1} s", ceiling.name(), cost.spent.transients + sampled_cost.spent.transients, cost.spent.core_seconds + sampled_cost.spent.core_seconds);
    }

    let order: Vec<f64> = request.ceilings.iter().map(|ceiling| match ceiling {
        Ceiling::Edge => 0.0,
        Ceiling::Fixed(step) => *step,
    }).collect();
    let nominals: Vec<Vec<f64>> = surveys.iter().map(|s| s.nominal.clone()).collect();
    let sigmas: Vec<Vec<f64>> = surveys.iter().map(|s| s.sigma.clone()).collect();
    let chosen = coarsest(&order, &nominals, &sigmas)?;

    let mut text = String::new();
    writeln!(text, "# Time step survey of {} at {}", cell.name, corner.name).unwrap();
    writeln!(text).unwrap();
    writeln!(text, "Written by {} (`{}`). One table of each constraint type at ({} ns, {} ns), a pulse width at {} ns; the nominal search and {} Monte Carlo samples with the library's seeds at each ceiling, every search closed to {} ps. A ceiling passes when no nominal constraint moves by more than {} ps and no sigma by more than {}% from the first ceiling's, which is the delay decks' rule (the quicker output edge over 20).", crate::deck::GENERATOR, std::env::args().collect::<Vec<_>>().join(" "), request.point.0, request.point.1, request.point.0, request.samples, RESOLUTION * 1e12, NOMINAL_SHIFT * 1e12, SIGMA_SHIFT * 100.0).unwrap();
    writeln!(text).unwrap();
    writeln!(text, "| check | ceiling | nominal (ps) | shift (ps) | settled delay (ps) | shift (ps) | sigma (ps) | change |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|---|").unwrap();
    for (index, point) in points.iter().enumerate() {
        let (arc, check) = setting.cell.arcs.get(point.arc).map(|arc| (arc, &arc.checks[point.check])).unwrap();
        for (survey, ceiling) in surveys.iter().zip(&request.ceilings) {
            writeln!(
                text,
                "| {} {} | {} | {:.3} | {:+.3} | {:.3} | {:+.3} | {:.3} | {:+.2}% |",
                arc.label(),
                check.edge.name(),
                ceiling.name(),
                survey.nominal[index] * 1e12,
                (survey.nominal[index] - surveys[0].nominal[index]) * 1e12,
                survey.settled[index] * 1e12,
                (survey.settled[index] - surveys[0].settled[index]) * 1e12,
                survey.sigma[index] * 1e12,
                100.0 * (survey.sigma[index] / surveys[0].sigma[index] - 1.0)
            )
            .unwrap();
        }
    }
    writeln!(text).unwrap();
    writeln!(text, "| ceiling | transients | ngspice core (s) | a transient (s) |").unwrap();
    writeln!(text, "|---|---|---|---|").unwrap();
    for (survey, ceiling) in surveys.iter().zip(&request.ceilings) {
        writeln!(text, "| {} | {} | {:.1} | {:.3} |", ceiling.name(), survey.transients, survey.core_seconds, survey.core_seconds / survey.transients.max(1) as f64).unwrap();
    }
    writeln!(text).unwrap();
    writeln!(text, "The coarsest ceiling that passes is {}.", request.ceilings[chosen].name()).unwrap();
    let mean_sigma = stats::mean(&surveys[0].sigma).map_err(Error::Search)?;
    writeln!(text, "The mean sigma at the first ceiling is {:.3} ps.", mean_sigma * 1e12).unwrap();
    if let Some(parent) = request.out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(&request.out, &text).map_err(|e| Error::io(&request.out, e))?;
    print!("{}", text);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_coarsest_passing_ceiling_is_chosen() {
        let shifts = [0.0, 5e-12, 10e-12];
        let nominal = vec![vec![100e-12, 50e-12], vec![100.24e-12, 50e-12], vec![100e-12, 50.26e-12]];
        let sigma = vec![vec![5e-12, 2e-12]; 3];
        assert_eq!(coarsest(&shifts, &nominal, &sigma).unwrap(), 1);

        // just past the sigma limit, in either direction
        let nominal = vec![vec![100e-12]; 3];
        let sigma = vec![vec![5e-12], vec![5.049e-12], vec![4.949e-12]];
        assert_eq!(coarsest(&shifts, &nominal, &sigma).unwrap(), 1);
        let sigma = vec![vec![5e-12], vec![4.951e-12], vec![5.051e-12]];
        assert_eq!(coarsest(&shifts, &nominal, &sigma).unwrap(), 1);

        // every ceiling fails: the first stays
        let nominal = vec![vec![100e-12], vec![100.3e-12], vec![99.7e-12]];
        let sigma = vec![vec![5e-12]; 3];
        assert_eq!(coarsest(&shifts, &nominal, &sigma).unwrap(), 0);

        // the coarser of two passing ones wins, whichever order they come in
        let shifts_back = [0.0, 10e-12, 5e-12];
        let nominal = vec![vec![100e-12]; 3];
        assert_eq!(coarsest(&shifts, &nominal, &sigma).unwrap(), 2);
        assert_eq!(coarsest(&shifts_back, &nominal, &sigma).unwrap(), 1);

        // results missing or for other checks
        assert!(coarsest(&shifts, &[], &[]).is_err());
        assert!(coarsest(&shifts, &nominal, &sigma[..2]).is_err());
        assert!(coarsest(&shifts, &[vec![1.0], vec![1.0, 2.0], vec![1.0]], &sigma).is_err());
    }
}
