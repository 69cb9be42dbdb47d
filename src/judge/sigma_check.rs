use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::{Arc, Edge};
use crate::deck::Deck;
use crate::error::{Error, Result};
use crate::kit::{hex, Purpose};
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
    let bytes = std::fs::read(&request.library).map_err(|e| Error::io(&request.library, e))?;
    let digest = hex(&Sha256::digest(&bytes));
    let nominal = Nominal::run(&request.place)?;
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
                });
            }
        }
    }
    comparisons.extend(constraint_comparisons(&nominal, &request.library, &library_tables)?);
    let text = sigma_report::write_report(&request.library, &digest, "check", &comparisons, &request.command_line);
    if let Some(parent) = request.out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(&request.out, &text).map_err(|e| Error::io(&request.out, e))?;
    for comparison in &comparisons {
        // a constraint point's second index is the constrained pin's transition
        let second = if comparison.constraint { format!("{} ns", comparison.load * 1e9) } else { format!("{} pF", comparison.load * 1e12) };
        println!(
            "sigma-check: {} from {} {} at {} ns, {}: library {:.3} ps, check {:.3} ps, {}",
            comparison.pin,
            comparison.related_pin,
            comparison.kind,
            comparison.transition * 1e9,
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
        if !statistics.constraint.library.timing_types.contains(&arc.timing_type) {
            continue;
        }
        for (check_index, check) in arc.checks.iter().enumerate() {
            let kind = format!("ocv_sigma_{}_constraint", check.edge.name());
            let mut seen: Vec<(f64, f64)> = Vec::new();
            for (number, [related_ns, constrained_ns]) in statistics.constraint.check_points.iter().enumerate() {
                let related = related_ns * 1e-9;
                let constrained = if arc.kind == ArcKind::Pulse { related } else { constrained_ns * 1e-9 };
                if seen.contains(&(related, constrained)) {
                    continue;
                }
                seen.push((related, constrained));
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
    let moments = constraint::reduce_samples(&points, &tasks, count)?;

    let mut comparisons = Vec::new();
    for ((point, moment), (arc, kind)) in points.iter().zip(&moments).zip(&tables) {
        let table = library_tables
            .iter()
            .find(|t| t.pin == arc.pin && t.related_pin == arc.related_pin && t.timing_type == arc.timing_type && t.kind == *kind)
            .ok_or_else(|| Error::Description { path: library.to_path_buf(), message: format!("no {} of {}", kind, arc.label()) })?;
        let on_grid = |axis: &[f64], value: f64| axis.iter().any(|entry| (entry - value).abs() <= 1e-6 * value.abs());
        if on_grid(&table.index_1, point.related) || on_grid(&table.index_1, point.constrained) || on_grid(&table.index_2, point.related) || on_grid(&table.index_2, point.constrained) {
            return Err(Error::Description { path: nominal.place.statistics.clone(), message: format!("constraint check point ({} s, {} s) lies on the sigma grid of {}", point.related, point.constrained, arc.label()) });
        }
        let value = crate::judge::off_grid::interpolate(table, arc, point.related, point.constrained).map_err(|message| Error::Description { path: library.to_path_buf(), message })?;
        comparisons.push(Comparison {
            cell: cell.name.clone(),
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            kind: kind.clone(),
            transition: point.related,
            load: point.constrained,
            library: value,
            check: moment.sigma,
            samples: count,
            constraint: true,
        });
    }
    Ok(comparisons)
}

