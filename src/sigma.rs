use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::{Arc, Cell, Edge};
use crate::characterise::{arc_grid, measure_edges, run_delay_decks, setting, sigma_points, SigmaStudy};
use crate::deck::Setting;
use crate::corner::{self, Corner};
use crate::deck::Deck;
use crate::error::{Error, Result};
use crate::kit::{hex, section, Kit, Purpose};
use crate::liberty::read::{read_cell_tables, read_header};
use crate::measure::DelayTables;
use crate::montecarlo::{Family, SampleSet, Statistics};
use crate::run::{self, Runner};
use crate::sigma_check::{self, Comparison};
use crate::stats;
use crate::window::Windows;

/// A cell at a corner with what the nominal run gives: the measured edges
/// and every delay arc's tables.
pub struct Nominal {
    pub place: Place,
    pub statistics: Statistics,
    pub kit: Kit,
    pub cell: Cell,
    pub corners: Vec<Corner>,
    pub corner: Corner,
    pub header: crate::liberty::read::Header,
    pub grids: Vec<(Vec<f64>, Vec<f64>)>,
    pub windows: Windows,
    pub tables: Vec<DelayTables>,
}

#[derive(Debug, Clone)]
pub struct Place {
    pub cell: PathBuf,
    pub corner: String,
    pub corners: PathBuf,
    pub templates: PathBuf,
    pub build: PathBuf,
    pub jobs: Option<usize>,
    pub statistics: PathBuf,
}

impl Nominal {
    /// Runs, or reads from the cache, the edge and delay decks of every
    /// delay arc, as the build does.
    pub fn run(place: &Place) -> Result<Nominal> {
        let statistics = Statistics::load(&place.statistics)?;
        let kit = Kit::from_env()?;
        let cell = Cell::load(&place.cell)?;
        let corners = corner::load(&place.corners)?;
        let corner = corner::find(&corners, &place.corner)?.clone();
        let reference = kit.reference_liberty();
        let header = read_header(&reference)?;
        let reference_tables = read_cell_tables(&reference, &cell.name)?;
        let setting = setting(&kit, &cell, &corner, &header, &place.templates)?;
        let runner = Runner::new(&place.build, place.jobs, kit.model_digest(&section(&corner, Purpose::Nominal))?)?;
        let arcs: Vec<&Arc> = cell.delay_arcs().collect();
        let grids = arcs.iter().map(|arc| arc_grid(&reference_tables, arc)).collect::<Result<Vec<_>>>()?;
        let (windows, _, _) = measure_edges(&setting, &runner, &arcs, &grids)?;
        let mut decks = Vec::new();
        for (arc, (transitions, loads)) in arcs.iter().zip(&grids) {
            decks.push(setting.delay_deck(arc, transitions, loads, &windows)?);
        }
        let (_, tables) = run_delay_decks(&setting, &runner, &decks, &[])?;
        Ok(Nominal { place: place.clone(), statistics, kit, cell, corners, corner, header, grids, windows, tables })
    }

    pub fn setting(&self) -> Result<Setting<'_>> {
        setting(&self.kit, &self.cell, &self.corner, &self.header, &self.place.templates)
    }

    fn study<'a>(&'a self, setting: &'a Setting<'a>, set: SampleSet, family: Family) -> SigmaStudy<'a> {
        let corner_index = self.corners.iter().position(|c| c.name == self.corner.name).unwrap();
        SigmaStudy { setting, cell: &self.cell, corner_index, statistics: &self.statistics, set, family }
    }

    fn arc_index(&self, related_pin: &str) -> Result<usize> {
        self.cell
            .delay_arcs()
            .position(|arc| arc.related_pin == related_pin)
            .ok_or_else(|| Error::Kit(format!("{} has no delay arc from {}", self.cell.name, related_pin)))
    }

    /// The Monte Carlo deck of one delay arc at the given grid points.
    pub fn deck(&self, related_pin: &str, picks: (&[usize], &[usize]), set: SampleSet, family: Family, purpose: &str) -> Result<Deck> {
        let setting = self.setting()?;
        let index = self.arc_index(related_pin)?;
        let arc = self.cell.delay_arcs().nth(index).unwrap();
        let (transitions, loads) = &self.grids[index];
        let points = sigma_points(transitions, loads, &self.tables[index], picks.0, picks.1, arc)?;
        self.study(&setting, set, family).deck(arc, &points, &self.windows, purpose)
    }

    /// Monte Carlo decks of every delay arc at points anywhere in the grid's
    /// range. Each point first runs a nominal transient of its own, whose
    /// result sizes the windows. The decks come point by point, each
    /// point's arcs in the cell's order.
    pub fn point_decks(&self, points: &[(f64, f64)], set: SampleSet, family: Family) -> Result<Vec<(usize, Deck)>> {
        let setting = self.setting()?;
        let runner = Runner::new(&self.place.build, self.place.jobs, self.kit.model_digest(&section(&self.corner, Purpose::Nominal))?)?;
        let arcs: Vec<&Arc> = self.cell.delay_arcs().collect();
        let mut nominal_decks = Vec::new();
        for (number, &(transition, load)) in points.iter().enumerate() {
            for arc in &arcs {
                let mut deck = setting.delay_deck(arc, &[transition], &[load], &self.windows)?;
                deck.name = format!("{}.{}.{}.check-point-{}", self.cell.name, self.corner.name, arc.label(), number + 1);
                nominal_decks.push(deck);
            }
        }
        let (_, tables) = run_delay_decks(&setting, &runner, &nominal_decks, &[])?;
        let study = self.study(&setting, set, family);
        let mut decks = Vec::new();
        for (k, tables) in tables.iter().enumerate() {
            let (number, index) = (k / arcs.len(), k % arcs.len());
            let (transition, load) = points[number];
            let sigma_points = sigma_points(&[transition], &[load], tables, &[0], &[0], arcs[index])?;
            decks.push((index, study.deck(arcs[index], &sigma_points, &self.windows, &format!("sigma-check-{}", number + 1))?));
        }
        Ok(decks)
    }

    pub fn reduce(&self, deck: &Deck, output: &run::Output) -> Result<crate::montecarlo::SigmaTables> {
        let setting = self.setting()?;
        self.study(&setting, SampleSet::Library, Family::Library).reduce(deck, output)
    }

    pub fn mismatch_runner(&self) -> Result<Runner> {
        Runner::new(&self.place.build, self.place.jobs, self.kit.model_digest(&section(&self.corner, Purpose::Mismatch))?)
    }
}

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
}

/// Runs the product's Monte Carlo deck at one point and the deck typed out
/// by hand with the same seeds, and compares their delay sigmas.
pub fn same_seed(request: &SameSeed) -> Result<()> {
    let nominal = Nominal::run(&request.place)?;
    let (i, j) = request.point;
    let deck = nominal.deck(&request.related_pin, (&[i], &[j]), request.set, Family::Library, "same-seed")?;
    let runner = nominal.mismatch_runner()?;

    let folder = request.place.build.join("same-seed");
    std::fs::create_dir_all(&folder).map_err(|e| Error::io(&folder, e))?;
    let text = std::fs::read_to_string(&request.hand).map_err(|e| Error::io(&request.hand, e))?;
    let text = text
        .replace("{models}", &nominal.kit.model_library().display().to_string())
        .replace("{netlist}", &nominal.kit.cell_netlist().display().to_string());
    std::fs::write(folder.join("deck.sp"), text).map_err(|e| Error::io(&folder, e))?;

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
    Ok(())
}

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
    let text = sigma_check::write_report(&request.library, &digest, "check", &comparisons, &request.command_line);
    if let Some(parent) = request.out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(&request.out, &text).map_err(|e| Error::io(&request.out, e))?;
    for comparison in &comparisons {
        println!(
            "sigma-check: {} from {} {} at {} ns, {} pF: library {:.3} ps, check {:.3} ps, {}",
            comparison.pin,
            comparison.related_pin,
            comparison.kind,
            comparison.transition * 1e9,
            comparison.load * 1e12,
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
    use crate::constraint::{self, Checker, Models, Point};
    let cell = &nominal.cell;
    let statistics = &nominal.statistics;
    let setting = nominal.setting()?;
    let checker = Checker::new(&setting, &nominal.windows, constraint::storage(cell)?);
    let mut points = Vec::new();
    let mut tables = Vec::new();
    // every arc the library searches, whether or not its sigma tables are
    // written yet, so that the Monte Carlo runs can go ahead of the library
    for (arc_index, arc) in cell.arcs.iter().enumerate() {
        if !statistics.constraint.writes(crate::montecarlo::CheckSet::Library, &cell.name, &arc.label(), &arc.timing_type) {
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

    let runner = Runner::new(&nominal.place.build, nominal.place.jobs, nominal.kit.model_digest(&section(&nominal.corner, Purpose::Nominal))?)?;
    let no_seeds = BTreeMap::new();
    let name = format!("{}.{}.check-point-constraint", cell.name, nominal.corner.name);
    let (tasks, _) = constraint::nominal_study(&checker, &runner, &points, &Models { purpose: Purpose::Nominal, seeds: &no_seeds }, &name)?;
    let references = tasks.iter().map(|task| task.reference()).collect::<Result<Vec<_>>>()?;
    let corner_index = nominal.corners.iter().position(|c| c.name == nominal.corner.name).unwrap();
    let mut seeds = BTreeMap::new();
    for point in &points {
        seeds.insert(point.arc, statistics.seed(Family::Check, &cell.name, point.arc, corner_index, crate::montecarlo::Purpose::Constraint)?);
    }
    let count = statistics.count(SampleSet::Check, "")?;
    let mismatch = nominal.mismatch_runner()?;
    let name = format!("{}.{}.sigma-check-constraint", cell.name, nominal.corner.name);
    let (tasks, _) = constraint::sampled_study(&checker, &mismatch, &points, &references, count, &Models { purpose: Purpose::Mismatch, seeds: &seeds }, &name)?;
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
        let value = crate::off_grid::interpolate(table, arc, point.related, point.constrained).map_err(|message| Error::Description { path: library.to_path_buf(), message })?;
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
    fn same_seed_bound_is_one_percent_either_way() {
        assert!(same_seed_agrees(6.05e-12, 6.0e-12));
        assert!(!same_seed_agrees(6.07e-12, 6.0e-12));
        assert!(same_seed_agrees(5.95e-12, 6.0e-12));
        assert!(!same_seed_agrees(5.93e-12, 6.0e-12));
        assert!(!same_seed_agrees(1e-12, 0.0));
    }
}
