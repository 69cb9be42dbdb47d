use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::{Arc, Edge};
use crate::deck::Deck;
use crate::error::{Error, Result};
use crate::kit::Purpose;
use crate::liberty::read::read_cell_tables;
use crate::montecarlo::{Family, SampleSet};
use crate::judge::sigma_report::{self, Comparison};
use crate::stats;
use crate::judge::nominal::{Nominal, Place};

pub struct SigmaCheck {
    pub place: Place,
    pub library: PathBuf,
    pub out: PathBuf,
    pub command_line: String,
}

/// The independent check: every delay arc at each configured point off the
/// sigma grid, with the check's seed family, against the library's
/// interpolated sigma.
pub fn sigma_check(request: &SigmaCheck) -> Result<()> {
    let library_text = std::fs::read_to_string(&request.library).map_err(|e| Error::io(&request.library, e))?;
    let nominal = Nominal::run(&request.place)?;
    let digest = sigma_report::cell_digest(&library_text, &nominal.cell.name).map_err(|message| Error::Description { path: request.library.clone(), message })?;
    let statistics = &nominal.statistics;
    let library_tables = read_cell_tables(&request.library, &nominal.cell.name)?;
    let points: Vec<(f64, f64)> = statistics.check_point.iter().map(|point| (point.transition_ns * 1e-9, point.load_pf * 1e-12)).collect();
    if points.is_empty() {
        return Err(Error::Description { path: request.place.statistics.clone(), message: "no check_point is given".into() });
    }
    for (index, (transitions, loads)) in nominal.grids.iter().enumerate() {
        let rows = statistics.sigma_indices(transitions.len())?;
        let columns = statistics.sigma_indices(loads.len())?;
        for &(transition, load) in &points {
            let on = |axis: &[f64], picks: &[usize], value: f64| picks.iter().any(|&k| (axis[k] - value).abs() <= 1e-9 * value.abs());
            if on(transitions, &rows, transition) || on(loads, &columns, load) {
                return Err(Error::Description {
                    path: request.place.statistics.clone(),
                    message: format!("check point ({} s, {} F) lies on the sigma grid of delay arc {}", transition, load, index),
                });
            }
        }
    }
    let decks = nominal.point_decks(&points, SampleSet::Check, Family::Check)?;
    let runner = nominal.mismatch_runner()?;
    let just_decks: Vec<Deck> = decks.iter().map(|(_, deck)| deck.clone()).collect();
    let outputs = runner.run_all(&just_decks)?;

    // an arc left out of the library is held to the sigma grid that its library deck gives
    type Grid = (Vec<f64>, Vec<f64>, Vec<Vec<f64>>);
    let mut left_out: BTreeMap<String, BTreeMap<(Edge, bool), Grid>> = BTreeMap::new();
    for (index, arc) in nominal.cell.delay_arcs().enumerate() {
        if statistics.left_out(&nominal.cell.name, &arc.label()).is_none() {
            continue;
        }
        let (transitions, loads) = &nominal.grids[index];
        let rows = statistics.sigma_indices(transitions.len())?;
        let columns = statistics.sigma_indices(loads.len())?;
        let deck = nominal.deck(&arc.related_pin, (&rows, &columns), SampleSet::Library, Family::Library, "sigma")?;
        let output = runner.run_all(std::slice::from_ref(&deck))?.remove(0);
        let tables = nominal.reduce(&deck, &output)?;
        let index_1: Vec<f64> = rows.iter().map(|&i| transitions[i]).collect();
        let index_2: Vec<f64> = columns.iter().map(|&j| loads[j]).collect();
        let mut grids = BTreeMap::new();
        for edge in [Edge::Rise, Edge::Fall] {
            for transition in [false, true] {
                let values: Vec<Vec<f64>> = rows
                    .iter()
                    .map(|&i| {
                        columns
                            .iter()
                            .map(|&j| tables.points.get(&(edge, i, j)).map_or(f64::NAN, |point| if transition { point.transition.sigma } else { point.delay.sigma }))
                            .collect()
                    })
                    .collect();
                grids.insert((edge, transition), (index_1.clone(), index_2.clone(), values));
            }
        }
        left_out.insert(arc.label(), grids);
    }

    let arcs: Vec<&Arc> = nominal.cell.delay_arcs().collect();
    let mut comparisons = Vec::new();
    for ((index, deck), output) in decks.iter().zip(&outputs) {
        let arc = arcs[*index];
        let tables = nominal.reduce(deck, output)?;
        let run = &deck.runs[0];
        for ((edge, _, _), point) in &tables.points {
            for (kind, value, transition) in [
                (format!("ocv_sigma_cell_{}", edge.name()), point.delay.sigma, false),
                (format!("ocv_sigma_{}_transition", edge.name()), point.transition.sigma, true),
            ] {
                let written = library_tables
                    .iter()
                    .find(|t| t.pin == arc.pin && t.related_pin == arc.related_pin && t.timing_type == arc.timing_type && t.kind == kind);
                let (index_1, index_2, values) = match (written, left_out.get(&arc.label())) {
                    (Some(table), None) => (table.index_1.clone(), table.index_2.clone(), table.values.clone()),
                    (None, Some(grids)) => grids[&(*edge, transition)].clone(),
                    (Some(_), Some(_)) => {
                        return Err(Error::Description { path: request.library.clone(), message: format!("{} of {} from {} is written, though the arc is left out", kind, arc.pin, arc.related_pin) })
                    }
                    (None, None) => {
                        return Err(Error::Description { path: request.library.clone(), message: format!("no {} of {} from {}", kind, arc.pin, arc.related_pin) })
                    }
                };
                let library = stats::bilinear(&index_1, &index_2, &values, run.transition, run.load)
                    .map_err(|message| Error::Description { path: request.library.clone(), message: format!("{}: {}", kind, message) })?;
                let (transitions, loads) = &nominal.grids[*index];
                let rows = statistics.sigma_indices(transitions.len())?;
                let columns = statistics.sigma_indices(loads.len())?;
                let measured_transitions: Vec<f64> = rows.iter().map(|&i| transitions[i]).collect();
                let measured_loads: Vec<f64> = columns.iter().map(|&j| loads[j]).collect();
                comparisons.push(Comparison {
                    cell: nominal.cell.name.clone(),
                    pin: arc.pin.clone(),
                    related_pin: arc.related_pin.clone(),
                    timing_type: arc.timing_type.clone(),
                    kind,
                    transition: run.transition,
                    load: run.load,
                    library,
                    check: value,
                    samples: deck.units(),
                    constraint: false,
                    distance: (nearest(&measured_transitions, run.transition)?, Some(nearest(&measured_loads, run.load)?)),
                });
            }
        }
    }
    comparisons.extend(constraint_comparisons(&nominal, &request.library, &library_tables)?);
    let record = sigma_report::write_record(&request.library, &nominal.cell.name, &digest, "check", &comparisons, &request.command_line);
    if let Some(parent) = request.out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    let existing = crate::judge::records::read_existing(&request.out)?;
    let text = sigma_report::put_record(existing.as_deref(), &nominal.cell.name, &record).map_err(|message| Error::Description { path: request.out.clone(), message })?;
    std::fs::write(&request.out, &text).map_err(|e| Error::io(&request.out, e))?;
    for comparison in &comparisons {
        // a constraint point's second index is the constrained pin's transition
        let round = |value: f64| (value * 1e9).round() / 1e9;
        let second = if comparison.constraint { format!("{} ns", round(comparison.load * 1e9)) } else { format!("{} pF", round(comparison.load * 1e12)) };
        println!(
            "sigma-check: {} from {} {} at {} ns, {}: library {:.3} ps, check {:.3} ps, {}",
            comparison.pin,
            comparison.related_pin,
            comparison.kind,
            round(comparison.transition * 1e9),
            second,
            comparison.library * 1e12,
            comparison.check * 1e12,
            if comparison.passes() { "pass" } else { "MISS" }
        );
    }
    Ok(())
}

/// Every constraint sigma table of the library at each constraint check
/// point: a nominal search there for the centre, then the check's seeds and
/// samples.
fn constraint_comparisons(nominal: &Nominal, library: &Path, library_tables: &[crate::liberty::read::Table]) -> Result<Vec<Comparison>> {
    use crate::cell::ArcKind;
    use crate::constraint::{self, Models, Point};
    let cell = &nominal.cell;
    let statistics = &nominal.statistics;
    let setting = nominal.setting()?;
    let mut points = Vec::new();
    let mut tables = Vec::new();
    // every arc whose sigma the library takes, whether or not its sigma
    // tables are written yet, so that the Monte Carlo runs can go ahead of
    // the library
    for (arc_index, arc) in cell.arcs.iter().enumerate() {
        if !statistics.constraint.writes(crate::montecarlo::CheckSet::Library, &cell.name, &arc.label(), &arc.timing_type) {
            continue;
        }
        if !statistics.constraint.library.takes(&arc.timing_type) {
            continue;
        }
        // one pin a timing type: the one whose rule is newest (review S3)
        if arc.kind != ArcKind::Pulse && !statistics.constraint.checks_pin(cell, arc)? {
            continue;
        }
        for (check_index, check) in arc.checks.iter().enumerate() {
            let kind = format!("ocv_sigma_{}_constraint", check.edge.name());
            let at: Vec<(f64, f64)> = if arc.kind == ArcKind::Pulse {
                let width = statistics.constraint.pulse_check_ns(&cell.name, &arc.label(), check.edge.name())? * 1e-9;
                vec![(width, width)]
            } else {
                statistics.constraint.check_points.iter().map(|[related, constrained]| (related * 1e-9, constrained * 1e-9)).collect()
            };
            for (number, (related, constrained)) in at.into_iter().enumerate() {
                points.push(Point { arc: arc_index, check: check_index, index_1: number, index_2: 0, related, constrained });
                tables.push((arc, kind.clone()));
            }
        }
    }
    // the library's constraint sigma is not characterised yet
    if points.is_empty() || !library_tables.iter().any(|t| t.kind.starts_with("ocv_sigma_") && t.kind.ends_with("_constraint")) {
        return Ok(Vec::new());
    }

    let study = nominal.constraint_study(&setting, &points, Family::Check, "check-point-constraint")?;
    let count = statistics.count(SampleSet::Check, "")?;
    let mismatch = nominal.mismatch_runner()?;
    let name = format!("{}.{}.sigma-check-constraint", cell.name, nominal.corner.name);
    let (tasks, _) = constraint::sampled_study(&study.checker, &mismatch, &points, &study.references, count, &Models { purpose: Purpose::Mismatch, seeds: &study.seeds }, &name)?;
    // a table searched in several pairings keeps the larger for each sample
    let sigmas = constraint::paired_sigmas(&points, &tasks, count, &cell.arcs)?;

    let mut comparisons = Vec::new();
    for (((point, sigma), (arc, kind)), first) in points.iter().zip(&sigmas).zip(&tables).zip(constraint::first_pairing(&points, &cell.arcs)?) {
        if !first {
            continue;
        }
        let table = library_tables
            .iter()
            .find(|t| t.pin == arc.pin && t.related_pin == arc.related_pin && t.timing_type == arc.timing_type && t.kind == *kind)
            .ok_or_else(|| Error::Description { path: library.to_path_buf(), message: format!("no {} of {}", kind, arc.label()) })?;
        let on_grid = |axis: &[f64], value: f64| axis.iter().any(|entry| (entry - value).abs() <= 1e-6 * value.abs());
        if on_grid(&table.index_1, point.related) || on_grid(&table.index_1, point.constrained) || on_grid(&table.index_2, point.related) || on_grid(&table.index_2, point.constrained) {
            return Err(Error::Description { path: nominal.place.statistics.clone(), message: format!("constraint check point ({} s, {} s) lies on the sigma grid of {}", point.related, point.constrained, arc.label()) });
        }
        let value = crate::judge::off_grid::interpolate(table, arc, point.related, point.constrained).map_err(|message| Error::Description { path: library.to_path_buf(), message })?;
        let check = &arc.checks[point.check];
        let pulse = arc.kind == ArcKind::Pulse;
        let (related_ns, constrained_ns) = statistics
            .constraint
            .library
            .transitions(&arc.timing_type, check.edge.name(), pulse)
            .ok_or_else(|| Error::Kit(format!("the library takes no sigma of {} {}", arc.label(), check.edge.name())))?;
        let seconds = |list: &[f64]| list.iter().map(|value| value * 1e-9).collect::<Vec<f64>>();
        let distance = if pulse { (nearest(&seconds(related_ns), point.related)?, None) } else { (nearest(&seconds(related_ns), point.related)?, Some(nearest(&seconds(constrained_ns), point.constrained)?)) };
        comparisons.push(Comparison {
            cell: cell.name.clone(),
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            kind: kind.clone(),
            transition: point.related,
            load: point.constrained,
            library: value,
            check: *sigma,
            samples: count,
            constraint: true,
            distance,
        });
    }
    Ok(comparisons)
}

/// Distance from a value to the nearest of a list.
fn nearest(list: &[f64], value: f64) -> Result<f64> {
    list.iter().map(|entry| (entry - value).abs()).min_by(f64::total_cmp).ok_or_else(|| Error::Kit(format!("no measured point to measure {} from", value)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::constraint::{Point, Task};
    use crate::search::Rule;

    fn sdfxtp_1() -> crate::cell::Cell {
        crate::cell::Cell::load(Path::new("cells/sky130_fd_sc_hd__sdfxtp_1.toml")).unwrap()
    }

    fn task(point: usize, sample: usize, result: f64) -> Task {
        let mut task = Task::new(point, Some(sample), Rule::Arrive, 0);
        task.result = Some(result);
        task
    }

    #[test]
    fn the_check_takes_each_sample_s_larger_pairing_in_either_order() {
        let cell = sdfxtp_1();
        let arc = cell.arcs.iter().position(|arc| arc.pin == "SCE" && arc.timing_type == "setup_rising").unwrap();
        // the two pairings of the rise table at one place, and the fall table's first pairing
        let points = [
            Point { arc, check: 0, index_1: 0, index_2: 0, related: 0.03e-9, constrained: 0.03e-9 },
            Point { arc, check: 1, index_1: 0, index_2: 0, related: 0.03e-9, constrained: 0.03e-9 },
            Point { arc, check: 2, index_1: 0, index_2: 0, related: 0.03e-9, constrained: 0.03e-9 },
        ];
        // the pairings cross from sample to sample: the larger are 5, 6 and 9,
        // whose sigma is sqrt(((5 - 20/3)^2 + (6 - 20/3)^2 + (9 - 20/3)^2) / 2) = sqrt(13/3)
        let a = [5.0, 1.0, 9.0];
        let b = [2.0, 6.0, 3.0];
        let fall = [1.0, 2.0, 3.0];
        for (first, second) in [(a, b), (b, a)] {
            let mut tasks = Vec::new();
            for (point, values) in [first, second, fall].iter().enumerate() {
                for (sample, value) in values.iter().enumerate() {
                    tasks.push(task(point, sample, *value));
                }
            }
            let sigmas = crate::constraint::paired_sigmas(&points, &tasks, 3, &cell.arcs).unwrap();
            assert!((sigmas[0] - (13.0f64 / 3.0).sqrt()).abs() < 1e-12, "{:?}", sigmas);
            assert_eq!(sigmas[0], sigmas[1]);
            assert!((sigmas[2] - 1.0).abs() < 1e-12);
            assert_eq!(crate::constraint::first_pairing(&points, &cell.arcs).unwrap(), [true, false, true]);
            // a sample missing from one pairing fails
            tasks.remove(4);
            assert!(crate::constraint::paired_sigmas(&points, &tasks, 3, &cell.arcs).is_err());
        }
    }

    #[test]
    fn a_type_on_several_pins_needs_its_checked_pin() {
        let cell = sdfxtp_1();
        let text = std::fs::read_to_string("statistics.toml").unwrap();
        let load = |text: &str| -> crate::montecarlo::Statistics { toml::from_str(text).unwrap() };
        let statistics = load(&text);
        let setup = |pin: &str| cell.arcs.iter().find(|arc| arc.pin == pin && arc.timing_type == "setup_rising").unwrap();
        // the committed file names SCE for setup
        assert!(statistics.constraint.checks_pin(&cell, setup("SCE")).unwrap());
        assert!(!statistics.constraint.checks_pin(&cell, setup("D")).unwrap());
        // no entry, an entry naming a pin without the type, and two entries fail
        let mut bare = statistics.constraint.clone();
        bare.check_pin.clear();
        assert!(bare.checks_pin(&cell, setup("SCE")).unwrap_err().to_string().contains("no check_pin"));
        let mut wrong = statistics.constraint.clone();
        wrong.check_pin.iter_mut().for_each(|entry| entry.pin = "CLK".into());
        assert!(wrong.checks_pin(&cell, setup("SCE")).unwrap_err().to_string().contains("has no such arc"));
        let mut twice = statistics.constraint.clone();
        twice.check_pin.extend(statistics.constraint.check_pin.clone());
        assert!(twice.checks_pin(&cell, setup("SCE")).unwrap_err().to_string().contains("more than one"));
        // a type on one pin needs no entry
        let dfrtp_2 = crate::cell::Cell::load(Path::new("cells/sky130_fd_sc_hd__dfrtp_2.toml")).unwrap();
        let recovery = dfrtp_2.arcs.iter().find(|arc| arc.timing_type == "recovery_rising").unwrap();
        assert!(bare.checks_pin(&dfrtp_2, recovery).unwrap());
    }
}
