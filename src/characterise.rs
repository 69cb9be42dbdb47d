use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc as Shared;
use std::time::Instant;

use crate::cell::{Arc, ArcKind, Cell, Edge};
use crate::corner;
use crate::deck::{CapacitanceRun, Deck, Driver, Nominal, PointPlan, Setting, Thresholds, WindowRule};
use crate::window::{EdgeResult, Windows};
use crate::error::{Error, Result};
use crate::kit::{section, Kit, Purpose};
use crate::liberty::read::{read_cell_tables, read_header, Table as ReferenceTable};
use crate::liberty::write::{self, CellModel, ConstraintGroup, ConstraintSigma, EdgeTables, LibraryHeader, SigmaGroup, Table, TimingGroup};
use crate::constraint::{self, Checker, Models, Point, StudyCost};
use crate::constraint_sigma;
use crate::search;
use crate::measure::{self, DelayTables};
use crate::montecarlo::{self, CheckSet, Family, SampleSet, SigmaTables, Statistics};
use crate::run::{Output, Pool, Runner, Spent};

pub struct Request {
    pub cell: PathBuf,
    pub corner: String,
    pub corners: PathBuf,
    pub reference: Option<PathBuf>,
    pub templates: PathBuf,
    pub build: PathBuf,
    pub out: PathBuf,
    pub command_line: String,
    /// local sigma, with these sample counts
    pub samples: Option<SampleSet>,
    /// setup, hold, recovery, removal and pulse-width searches of the
    /// library's arcs or of the slice's
    pub checks: Option<CheckSet>,
    /// their local sigma, with these sample counts
    pub check_samples: Option<SampleSet>,
    pub statistics: PathBuf,
}

/// The index grid of a delay arc, as the reference library has it.
pub fn arc_grid(tables: &[ReferenceTable], arc: &Arc) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut grid: Option<(Vec<f64>, Vec<f64>)> = None;
    for table in tables.iter().filter(|table| {
        table.pin == arc.pin && table.related_pin == arc.related_pin && table.timing_type == arc.timing_type
    }) {
        if !matches!(table.kind.as_str(), "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition") {
            continue;
        }
        let this = (table.index_1.clone(), table.index_2.clone());
        match &grid {
            None => grid = Some(this),
            Some(first) if !same_grid(first, &this) => {
                return Err(Error::Kit(format!("reference tables of {} use two grids", arc.label())));
            }
            _ => {}
        }
    }
    grid.ok_or_else(|| Error::Kit(format!("the reference library has no delay table for {}", arc.label())))
}

fn same_grid(a: &(Vec<f64>, Vec<f64>), b: &(Vec<f64>, Vec<f64>)) -> bool {
    let close = |x: &[f64], y: &[f64]| {
        x.len() == y.len() && x.iter().zip(y).all(|(p, q)| (p - q).abs() <= 1e-6 * p.abs().max(q.abs()))
    };
    close(&a.0, &b.0) && close(&a.1, &b.1)
}

fn edge_tables(
    tables: &measure::DelayTables,
    edge: Edge,
    transitions: &[f64],
    loads: &[f64],
    deck: &Path,
) -> Result<Option<EdgeTables>> {
    if !tables.points.keys().any(|(e, _, _)| *e == edge) {
        return Ok(None);
    }
    let mut delay = vec![vec![0.0; loads.len()]; transitions.len()];
    let mut transition = delay.clone();
    for i in 0..transitions.len() {
        for j in 0..loads.len() {
            let point = tables.points.get(&(edge, i, j)).ok_or_else(|| Error::Measure {
                deck: deck.to_path_buf(),
                message: format!("no {} result at point ({}, {})", edge.name(), i, j),
            })?;
            delay[i][j] = point.delay;
            transition[i][j] = point.transition;
        }
    }
    let table = |values| Table { index_1: transitions.to_vec(), index_2: loads.to_vec(), values };
    Ok(Some(EdgeTables { delay: table(delay), transition: table(transition) }))
}

/// Core time and transients of one kind of deck, for the run summary.
#[derive(Debug, Default)]
struct Cost {
    decks: usize,
    spent: Spent,
}

impl Cost {
    fn add(&mut self, output: &Output) {
        self.decks += 1;
        self.spent.add(&output.spent);
    }

    fn line(&self, kind: &str) -> String {
        format!("{} decks {}, {}", kind, self.decks, session_line(&self.spent))
    }
}

/// Sessions and their core time, with the model loads apart.
fn session_line(spent: &Spent) -> String {
    let each = match spent.transients {
        0 => String::new(),
        _ => format!(", {:.3} s a transient after loads", (spent.core_seconds - spent.load_seconds) / spent.transients as f64),
    };
    format!("sessions {}, transients {}, ngspice core {:.1} s of which model loads {:.1} s{}", spent.sessions, spent.transients, spent.core_seconds, spent.load_seconds, each)
}

/// How many times an arc's calibration windows are doubled, at most, when
/// an output edge does not settle in them.
pub const CALIBRATION_WIDENINGS: u32 = 2;

/// Measured output edges of a cell, one edge deck per delay arc. An arc
/// whose output does not settle within its calibration windows runs again
/// with them doubled, up to `CALIBRATION_WIDENINGS` times; a deck that
/// fails otherwise fails the cell.
pub fn measure_edges(setting: &Setting, runner: &Runner, arcs: &[&Arc], grids: &[(Vec<f64>, Vec<f64>)]) -> Result<(Windows, Vec<Deck>, Vec<Output>)> {
    let mut windows = Windows::default();
    let mut kept: Vec<Option<(Deck, Output)>> = vec![None; arcs.len()];
    let mut scale = 1.0;
    for widening in 0..=CALIBRATION_WIDENINGS {
        let waiting: Vec<usize> = (0..arcs.len()).filter(|&index| kept[index].is_none()).collect();
        if waiting.is_empty() {
            break;
        }
        let decks = waiting.iter().map(|&index| setting.edge_deck(arcs[index], &grids[index].0, &grids[index].1, scale)).collect::<Result<Vec<_>>>()?;
        let outputs = runner.run_all(&decks)?;
        for ((&index, deck), output) in waiting.iter().zip(decks).zip(outputs) {
            let lines = measure::parse(&output.deck_path, &output.stdout).and_then(|printed| measure::edge_lines(&output.deck_path, &deck, arcs[index], &printed, setting.corner.vdd));
            match lines {
                Ok(lines) => {
                    windows.lines.extend(lines);
                    kept[index] = Some((deck, output));
                }
                Err(error) if widening < CALIBRATION_WIDENINGS && measure::unsettled(&output.stdout) => {
                    eprintln!("ogsigma: {} did not settle in its calibration windows at {} times, so they are doubled: {}", deck.name, scale, error);
                }
                Err(error) => return Err(error),
            }
        }
        scale *= 2.0;
    }
    let (decks, outputs) = kept.into_iter().map(|pair| pair.expect("every arc's edge deck is kept or has failed")).unzip();
    Ok((windows, decks, outputs))
}

/// Runs delay decks, with other decks alongside on the same workers, and
/// measures each delay deck. The outputs hold the delay decks' first.
pub fn run_delay_decks(setting: &Setting, runner: &Runner, delay_decks: &[Deck], others: &[Deck]) -> Result<(Vec<Output>, Vec<DelayTables>)> {
    let all: Vec<Deck> = delay_decks.iter().chain(others).cloned().collect();
    let outputs = runner.run_all(&all)?;
    let mut tables = Vec::new();
    for (deck, output) in delay_decks.iter().zip(&outputs) {
        let printed = measure::parse(&output.deck_path, &output.stdout)?;
        tables.push(measure::delay_tables(&output.deck_path, deck, &printed, setting.corner.vdd, setting.thresholds.slew_derate)?);
    }
    Ok((outputs, tables))
}

pub fn setting<'a>(kit: &'a Kit, cell: &'a Cell, corner: &'a corner::Corner, header: &crate::liberty::read::Header, templates: &'a Path) -> Result<Setting<'a>> {
    Ok(Setting {
        kit,
        cell,
        corner,
        thresholds: Thresholds::from_header(header),
        driver: Driver::from_header(header)?,
        templates,
    })
}

/// Corners and their fragments from `--corner` words, each one corner or a
/// comma list, and an `--out` that holds `{corner}` unless one corner is given.
pub fn corner_outputs(words: &[String], out: &str) -> Result<Vec<(String, PathBuf)>> {
    let mut corners: Vec<String> = Vec::new();
    for name in words.iter().flat_map(|word| word.split(',')).map(str::trim) {
        if name.is_empty() {
            return Err(Error::Kit(format!("an empty corner name in {:?}", words)));
        }
        if corners.iter().any(|corner| corner == name) {
            return Err(Error::Kit(format!("corner {} is given twice", name)));
        }
        corners.push(name.to_string());
    }
    if corners.is_empty() {
        return Err(Error::Kit("no corner given".into()));
    }
    if corners.len() > 1 && !out.contains("{corner}") {
        return Err(Error::Kit(format!("--out {} must hold {{corner}} for the {} corners {}", out, corners.len(), corners.join(", "))));
    }
    Ok(corners
        .into_iter()
        .map(|corner| {
            let path = PathBuf::from(out.replace("{corner}", &corner));
            (corner, path)
        })
        .collect())
}

/// Characterises each request's fragment side by side, over one pool of
/// `jobs` workers.
pub fn characterise(requests: &[Request], jobs: Option<usize>) -> Result<()> {
    let started = Instant::now();
    let pool = Pool::new(jobs)?;
    let results: Vec<Result<()>> = std::thread::scope(|scope| {
        let threads: Vec<_> = requests
            .iter()
            .map(|request| {
                let pool = &pool;
                scope.spawn(move || {
                    let result = fragment(request, pool);
                    if result.is_err() {
                        pool.stop();
                    }
                    result
                })
            })
            .collect();
        threads.into_iter().map(|thread| thread.join().expect("a corner's thread panicked")).collect()
    });
    eprintln!(
        "ogsigma: {} over a pool of {} workers, at most {} sessions at once, wall {:.1} s",
        match requests.len() {
            1 => "1 fragment".to_string(),
            count => format!("{} fragments", count),
        },
        pool.size(),
        pool.most_running(),
        started.elapsed().as_secs_f64()
    );
    first_failure(results.into_iter().zip(requests).map(|(result, request)| result.map_err(|error| (request.corner.clone(), error))))
}

/// The first error that is not the pool's stop, which only follows one;
/// the other failures go to stderr.
fn first_failure(results: impl Iterator<Item = std::result::Result<(), (String, Error)>>) -> Result<()> {
    let mut failures: Vec<(String, Error)> = results.filter_map(std::result::Result::err).collect();
    if failures.is_empty() {
        return Ok(());
    }
    let first = failures.iter().position(|(_, error)| !matches!(error, Error::Stopped)).unwrap_or(0);
    let (_, error) = failures.remove(first);
    for (place, other) in failures.iter().filter(|(_, error)| !matches!(error, Error::Stopped)) {
        eprintln!("ogsigma: {}: {}", place, other);
    }
    Err(error)
}

fn fragment(request: &Request, pool: &Shared<Pool>) -> Result<()> {
    let started = Instant::now();
    let kit = Kit::from_env()?;
    let cell = Cell::load(&request.cell)?;
    let corners = corner::load(&request.corners)?;
    let corner = corner::find(&corners, &request.corner)?;
    let corner_index = corners.iter().position(|c| c.name == corner.name).unwrap();
    if (request.samples.is_some() || request.check_samples.is_some()) && corner.role != "nominal" {
        return Err(Error::Kit(format!("local sigma is characterised at the nominal corner, not at {}", corner.name)));
    }
    if request.check_samples.is_some() && request.checks.is_none() {
        return Err(Error::Kit("constraint sigma needs the constraint searches (--checks)".into()));
    }
    let reference = request.reference.clone().unwrap_or_else(|| kit.reference_liberty());
    let header = read_header(&reference)?;
    let reference_tables = read_cell_tables(&reference, &cell.name)?;
    let setting = setting(&kit, &cell, corner, &header, &request.templates)?;
    let runner = Runner::shared(&request.build, pool, kit.model_digest(&section(corner, Purpose::Nominal))?)?;

    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let grids = arcs.iter().map(|arc| arc_grid(&reference_tables, arc)).collect::<Result<Vec<_>>>()?;
    let (windows, edge_decks, edge_outputs) = measure_edges(&setting, &runner, &arcs, &grids)?;

    // the constraint searches need only the edge windows, so they run
    // beside the delay decks and their sigma
    let check_study = || -> Result<Option<Checks>> {
        match request.checks {
            Some(set) => characterise_checks(request, set, &setting, &windows, &runner, &kit, corner_index, &reference_tables).map(Some),
            None => Ok(None),
        }
    };
    let delay_study = || -> Result<Delays> {
        let mut decks: Vec<Deck> = Vec::new();
        for (arc, (transitions, loads)) in arcs.iter().zip(&grids) {
            decks.push(setting.delay_deck(arc, transitions, loads, &windows)?);
        }
        let (capacitance_deck, capacitance_runs) = setting.capacitance_deck()?;
        let (outputs, nominal_tables) = run_delay_decks(&setting, &runner, &decks, std::slice::from_ref(&capacitance_deck))?;
        decks.push(capacitance_deck);

        let mut timing = Vec::new();
        for ((arc, deck), ((output, tables), (transitions, loads))) in arcs.iter().zip(&decks).zip(outputs.iter().zip(&nominal_tables).zip(&grids)) {
            timing.push(TimingGroup {
                pin: arc.pin.clone(),
                related_pin: arc.related_pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: arc.timing_sense.clone(),
                when: arc.when.clone(),
                rise: edge_tables(tables, Edge::Rise, transitions, loads, &output.deck_path)?,
                fall: edge_tables(tables, Edge::Fall, transitions, loads, &output.deck_path)?,
                deck: deck.name.clone(),
                hash: output.hash.clone(),
                sigma: None,
            });
        }

        let sides = side_record(&cell, corner, &arcs, &grids, &nominal_tables, &decks)?;
        let Some(set) = request.samples else {
            return Ok((decks, outputs, capacitance_runs, timing, sides, None));
        };
        let statistics = Statistics::load(&request.statistics)?;
        let mismatch = Runner::shared(&request.build, pool, kit.model_digest(&section(corner, Purpose::Mismatch))?)?;
        let study = SigmaStudy { setting: &setting, cell: &cell, corner_index, statistics: &statistics, set, family: Family::Library };
        let (groups, record, sigma_outputs) = study.run(&mismatch, &arcs, &grids, &nominal_tables, &windows)?;
        let kept = groups
            .into_iter()
            .zip(&arcs)
            .map(|(sigma, arc)| statistics.left_out(&cell.name, &arc.label()).is_none().then_some(sigma))
            .collect();
        let mut cost = Cost::default();
        for output in &sigma_outputs {
            cost.add(output);
        }
        Ok((decks, outputs, capacitance_runs, timing, sides, Some((kept, record, cost))))
    };
    let (delays, checks) = std::thread::scope(|scope| {
        let checks = scope.spawn(|| {
            let result = check_study();
            if result.is_err() {
                pool.stop();
            }
            result
        });
        let delays = delay_study();
        if delays.is_err() {
            pool.stop();
        }
        (delays, checks.join().expect("the constraint study's thread panicked"))
    });
    let ((decks, outputs, capacitance_runs, mut timing, sides, sigma), checks) = match (delays, checks) {
        (Ok(delays), Ok(checks)) => (delays, checks),
        (delays, checks) => {
            let results = [delays.map(|_| ()).map_err(|error| ("delays".to_string(), error)), checks.map(|_| ()).map_err(|error| ("checks".to_string(), error))];
            return first_failure(results.into_iter());
        }
    };
    let vdd = corner.vdd;

    write_beside(&request.out, "sides.md", &sides)?;
    let mut sigma_cost = None;
    if let Some((groups, record, cost)) = sigma {
        for (group, sigma) in timing.iter_mut().zip(groups) {
            group.sigma = sigma;
        }
        sigma_cost = Some(cost);
        write_beside(&request.out, "sigma.md", &record)?;
    }
    let mut constraints = Vec::new();
    let mut check_costs = Vec::new();
    if let Some((groups, record, costs)) = checks {
        constraints = groups;
        check_costs = costs;
        write_beside(&request.out, "checks.md", &record)?;
    }
    let capacitance_output = outputs.last().unwrap();
    let printed = measure::parse(&capacitance_output.deck_path, &capacitance_output.stdout)?;
    let capacitance = measure::capacitances(&capacitance_output.deck_path, &capacitance_runs, &printed, vdd)?;

    let edges = edge_decks
        .iter()
        .zip(&edge_outputs)
        .map(|(deck, output)| (deck.name.clone(), output.hash.clone()))
        .collect();
    let model = CellModel {
        area: kit.area(&cell.name)?,
        capacitance,
        capacitance_deck: (decks.last().unwrap().name.clone(), capacitance_output.hash.clone()),
        timing,
        constraints,
        cell: cell.clone(),
        windows: windows.clone(),
        edge_decks: edges,
    };
    let library_header = LibraryHeader {
        corner,
        thresholds: setting.thresholds,
        driver: &setting.driver,
        command: request.command_line.clone(),
    };
    let text = write::library(&library_header, &[model])?;
    if let Some(parent) = request.out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(&request.out, text).map_err(|e| Error::io(&request.out, e))?;

    // run summary, written at once so that corners do not interleave
    let mut costs: [(&str, Cost); 3] = [("edge", Cost::default()), ("delay", Cost::default()), ("capacitance", Cost::default())];
    for output in &edge_outputs {
        costs[0].1.add(output);
    }
    for output in &outputs[..outputs.len() - 1] {
        costs[1].1.add(output);
    }
    costs[2].1.add(capacitance_output);
    let mut summary = format!("ogsigma: {} at {}: wall {:.1} s\n", cell.name, corner.name, started.elapsed().as_secs_f64());
    for (kind, cost) in &costs {
        summary.push_str(&format!("ogsigma:   {}\n", cost.line(kind)));
    }
    if let Some(cost) = &sigma_cost {
        summary.push_str(&format!("ogsigma:   {}\n", cost.line("sigma")));
    }
    for (kind, cost) in &check_costs {
        summary.push_str(&format!("ogsigma:   {}\n", check_cost_line(kind, cost)));
    }
    eprint!("{}", summary);
    Ok(())
}

fn write_beside(out: &Path, extension: &str, text: &str) -> Result<()> {
    let path = out.with_extension(extension);
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(&path, text).map_err(|e| Error::io(&path, e))
}

/// The nominal delay and capacitance decks with their outputs, the
/// capacitance runs, the timing groups, the side-state record, and the delay
/// sigma.
type Delays = (Vec<Deck>, Vec<Output>, Vec<CapacitanceRun>, Vec<TimingGroup>, String, Option<DelaySigma>);

/// The record of which side state gave each entry of every delay arc that
/// runs several: each state by its number, then for each edge a grid of the
/// states that gave the delay and the transition.
fn side_record(cell: &Cell, corner: &corner::Corner, arcs: &[&Arc], grids: &[(Vec<f64>, Vec<f64>)], tables: &[DelayTables], decks: &[Deck]) -> Result<String> {
    use std::fmt::Write as _;
    let mut record = String::new();
    writeln!(record, "# Side states of {} at {}", cell.name, corner.name).unwrap();
    writeln!(record).unwrap();
    writeln!(record, "Run record written by {}. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.", crate::deck::GENERATOR).unwrap();
    let mut any = false;
    for (((arc, (transitions, loads)), table), deck) in arcs.iter().zip(grids).zip(tables).zip(decks) {
        for stimulus in arc.stimuli.iter().filter(|stimulus| stimulus.side.len() > 1) {
            any = true;
            writeln!(record).unwrap();
            writeln!(record, "## {} {} edge, deck {}", arc.label(), stimulus.output.name(), deck.name).unwrap();
            writeln!(record).unwrap();
            for (number, side) in stimulus.side.iter().enumerate() {
                let state: Vec<String> = side.iter().map(|(pin, level)| format!("{}={}", pin, level)).collect();
                writeln!(record, "{}. {}", number + 1, state.join(" ")).unwrap();
            }
            writeln!(record).unwrap();
            writeln!(record, "| transition (ns) / load (pF) | {} |", loads.iter().map(|load| format!("{}", (load * 1e18).round() / 1e6)).collect::<Vec<_>>().join(" | ")).unwrap();
            writeln!(record, "|---|{}", "---|".repeat(loads.len())).unwrap();
            for (i, transition) in transitions.iter().enumerate() {
                let cells = (0..loads.len())
                    .map(|j| {
                        let (delay, slew) = table.sides.get(&(stimulus.output, i, j)).ok_or_else(|| Error::Measure { deck: PathBuf::from(&deck.name), message: format!("no side state for {} at ({}, {})", stimulus.output.name(), i, j) })?;
                        Ok(format!("{} / {}", delay + 1, slew + 1))
                    })
                    .collect::<Result<Vec<_>>>()?;
                writeln!(record, "| {} | {} |", nanoseconds(*transition), cells.join(" | ")).unwrap();
            }
        }
    }
    if !any {
        writeln!(record).unwrap();
        writeln!(record, "No delay arc of the cell runs more than one side state.").unwrap();
    }
    Ok(record)
}

/// Sigma groups of the delay arcs, none where left out, with the run record.
type DelaySigma = (Vec<Option<SigmaGroup>>, String, Cost);

/// Constraint groups, the run record, and the cost of each study.
type Checks = (Vec<ConstraintGroup>, String, Vec<(String, StudyCost)>);

/// Seconds in ns, rounded so that no binary tail shows.
fn nanoseconds(value: f64) -> f64 {
    (value * 1e15).round() / 1e6
}

fn check_cost_line(kind: &str, cost: &StudyCost) -> String {
    format!("{} rounds {}, decks {}, {}", kind, cost.rounds, cost.decks, session_line(&cost.spent))
}

/// Nominal constraint and pulse-width tables of a cell, and at the nominal
/// corner with a sample set their local sigma, with the run record.
#[allow(clippy::too_many_arguments)]
fn characterise_checks(
    request: &Request,
    set: CheckSet,
    setting: &Setting,
    windows: &Windows,
    runner: &Runner,
    kit: &Kit,
    corner_index: usize,
    reference_tables: &[ReferenceTable],
) -> Result<Checks> {
    use std::fmt::Write as _;
    let cell = setting.cell;
    let corner = setting.corner;
    let checker = Checker::new(setting, windows, constraint::storage(cell)?);
    let statistics = Statistics::load(&request.statistics)?;
    // a slice cell on the kit's own axes takes none of the added points
    let kit_axes = set == CheckSet::Slice && statistics.constraint.slice_cell(&cell.name).is_some_and(|entry| entry.kit_axes);
    let grid = if kit_axes { None } else { Some(&statistics.constraint) };
    let points: Vec<Point> = constraint::table_points(cell, reference_tables, grid)?
        .into_iter()
        .filter(|point| statistics.constraint.searches_arc(set, &cell.name, &cell.arcs[point.arc]))
        .collect();
    if points.is_empty() {
        return Err(Error::Kit(format!("{}: the {} set searches no constraint table of the cell", cell.name, if set == CheckSet::Slice { "slice" } else { "library" })));
    }
    let no_seeds = BTreeMap::new();
    let models = Models { purpose: Purpose::Nominal, seeds: &no_seeds };
    let name = format!("{}.{}.check", cell.name, corner.name);

    // sigma points, whose Monte Carlo searches run beside the second wave
    let sigma_plan = match request.check_samples {
        None => None,
        Some(sample_set) => {
            let grid = &statistics.constraint;
            let (picked, count) = match sample_set {
                SampleSet::Library => (constraint::sigma_points(&points, &cell.arcs, &grid.library)?, grid.library.samples),
                SampleSet::Slice => (constraint::sigma_points(&points, &cell.arcs, &grid.slice)?, grid.slice.samples),
                SampleSet::Check => return Err(Error::Kit("the check's samples belong to sigma-check".into())),
            };
            statistics.check_count(count).map_err(Error::Kit)?;
            let picked: Vec<usize> = picked
                .into_iter()
                .filter(|&index| {
                    let arc = &cell.arcs[points[index].arc];
                    statistics.constraint.writes(set, &cell.name, &arc.label(), &arc.timing_type)
                })
                .collect();
            let sigma_points: Vec<Point> = picked.iter().map(|&index| points[index].clone()).collect();
            let mut seeds = BTreeMap::new();
            for point in &sigma_points {
                seeds.insert(point.arc, statistics.seed(Family::Library, &cell.name, point.arc, corner_index, montecarlo::Purpose::Constraint)?);
            }
            Some((picked, sigma_points, count, seeds))
        }
    };
    let mismatch = Runner::shared(&request.build, runner.pool(), kit.model_digest(&section(corner, Purpose::Mismatch))?)?;
    let sigma_name = format!("{}.{}.check-sigma", cell.name, corner.name);
    type Settled = Result<(Vec<constraint::Task>, StudyCost)>;
    let (study, settled) = std::thread::scope(|scope| {
        // each sample's settled delays run beside the first wave, its
        // searches beside the second
        let settling = std::sync::Mutex::new(sigma_plan.as_ref().map(|(_, sigma_points, count, seeds)| {
            let (checker, mismatch, sigma_name) = (&checker, &mismatch, &sigma_name);
            scope.spawn(move || -> Settled {
                let models = Models { purpose: Purpose::Mismatch, seeds };
                let result = constraint::sampled_tasks(checker, sigma_points, *count).and_then(|mut tasks| {
                    let cost = constraint::settle(checker, mismatch, sigma_points, &mut tasks, &models, sigma_name)?;
                    Ok((tasks, cost))
                });
                if result.is_err() {
                    mismatch.pool().stop();
                }
                result
            })
        }));
        let sampled = |references: &[Option<constraint::Reference>]| -> Result<Option<(Vec<constraint::Task>, StudyCost)>> {
            let (Some((picked, sigma_points, _, seeds)), Some(settling)) = (&sigma_plan, settling.lock().unwrap().take()) else {
                return Ok(None);
            };
            let (mut tasks, mut cost) = settling.join().expect("the settled delays' thread panicked")?;
            let references = picked
                .iter()
                .map(|&index| references[index].clone().ok_or_else(|| Error::Search(format!("sigma point {} has no first-wave search", index))))
                .collect::<Result<Vec<_>>>()?;
            let models = Models { purpose: Purpose::Mismatch, seeds };
            cost.merge(constraint::sampled_search(&checker, &mismatch, sigma_points, &references, &mut tasks, &models, &sigma_name)?);
            Ok(Some((tasks, cost)))
        };
        let anchored: Vec<usize> = sigma_plan.as_ref().map(|(picked, ..)| picked.clone()).unwrap_or_default();
        let study = constraint::nominal_study_with(&checker, runner, &points, &anchored, &models, &name, sampled);
        // a first wave stopped by a failed settled delay reports that failure
        let settled = settling.lock().unwrap().take().map(|settling| settling.join().expect("the settled delays' thread panicked"));
        (study, settled)
    });
    let (tasks, cost, sampled) = match (study, settled) {
        (Err(Error::Stopped), Some(Err(error))) => return Err(error),
        (study, _) => study?,
    };
    let results: Vec<f64> = tasks.iter().map(|task| task.result.unwrap()).collect();

    let mut record = String::new();
    writeln!(record, "# Constraint searches of {} at {}", cell.name, corner.name).unwrap();
    writeln!(record).unwrap();
    let steps: Vec<f64> = tasks.iter().map(|task| task.transients()).collect();
    writeln!(record, "Run record written by {}. The first row and column of each table, its far corner, and both ends of a pulse width are halving searches between a failing and a passing arrival; every other point is searched around the value that they predict. Every search is closed to {} ps, with the output loaded by {} fF. Steps are transients: the search steps, and the settled transient shared by the points of a table row at one related transition and counted in each by its share. They come to {:.2} a search on average over {} searches.", crate::deck::GENERATOR, search::RESOLUTION * 1e12, constraint::CHECK_LOAD * 1e15, crate::stats::mean(&steps).map_err(Error::Search)?, steps.len()).unwrap();
    writeln!(record).unwrap();
    writeln!(record, "| arc | table | related (ns) | constrained (ns) | value (ps) | settled delay (ps) | steps |").unwrap();
    writeln!(record, "|---|---|---|---|---|---|---|").unwrap();
    for (point, task) in points.iter().zip(&tasks) {
        let (arc, check) = checker.arc(point)?;
        writeln!(record, "| {} | {}_constraint | {} | {} | {:.2} | {:.2} | {:.2} |", arc.label(), check.name(), nanoseconds(point.related), nanoseconds(point.constrained), task.result.unwrap() * 1e12, task.settled.unwrap() * 1e12, task.transients()).unwrap();
    }
    // the pairing that gave each entry of a table searched in several
    let deciding = constraint::deciding_checks(&points, &results, &cell.arcs)?;
    for (arc_index, arc) in cell.arcs.iter().enumerate() {
        for edge in [Edge::Rise, Edge::Fall] {
            let paired = arc.checks.iter().filter(|check| check.edge == edge).count() > 1;
            let mine: Vec<(&Point, usize)> = points.iter().zip(&deciding).filter(|(point, _)| point.arc == arc_index && arc.checks[point.check].edge == edge).map(|(point, check)| (point, *check)).collect();
            if !paired || mine.is_empty() {
                continue;
            }
            let axis = |pick: fn(&Point) -> f64| {
                let mut axis: Vec<f64> = mine.iter().map(|(point, _)| pick(point)).collect();
                axis.sort_by(f64::total_cmp);
                axis.dedup();
                axis
            };
            // a pulse width lies on its one axis, read as one row
            let pulse = arc.kind == ArcKind::Pulse;
            let (rows, columns) = if pulse { (vec![f64::NAN], axis(|point| point.related)) } else { (axis(|point| point.related), axis(|point| point.constrained)) };
            writeln!(record).unwrap();
            let layout = if pulse { "columns the pin's transitions in ns" } else { "rows related and columns constrained transitions in ns" };
            writeln!(record, "{} {}_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, {}:", arc.label(), edge.name(), layout).unwrap();
            writeln!(record).unwrap();
            writeln!(record, "| {} | {} |", if pulse { "transition" } else { "related / constrained" }, columns.iter().map(|value| nanoseconds(*value).to_string()).collect::<Vec<_>>().join(" | ")).unwrap();
            writeln!(record, "|---|{}", "---|".repeat(columns.len())).unwrap();
            for &related in &rows {
                let cells: Vec<String> = columns
                    .iter()
                    .map(|&constrained| {
                        mine.iter()
                            .find(|(point, _)| if pulse { point.related == constrained } else { point.related == related && point.constrained == constrained })
                            .and_then(|(_, check)| arc.checks[*check].pairing.clone())
                            .ok_or_else(|| Error::Search(format!("{} {}: no pairing at ({}, {})", arc.label(), edge.name(), related, constrained)))
                    })
                    .collect::<Result<_>>()?;
                let label = if pulse { "pulse".to_string() } else { nanoseconds(related).to_string() };
                writeln!(record, "| {} | {} |", label, cells.join(" | ")).unwrap();
            }
        }
    }
    writeln!(record).unwrap();
    writeln!(record, "{}. {}.", check_cost_line("Nominal searches:", &cost), cost.made_line()).unwrap();
    writeln!(record).unwrap();
    for (deck, hash) in &cost.hashes {
        writeln!(record, "- {} sha256 {}", deck, hash).unwrap();
    }
    let trace = vec![format!("searched by {} over {} round decks of {}.*; decks and their sha256 in the run record", crate::deck::GENERATOR, cost.decks, name)];
    let mut groups: Vec<ConstraintGroup> = constraint::groups(&checker, &points, &results, &trace)?
        .into_iter()
        .filter(|group| {
            let label = format!("{}-{}-{}", group.related_pin, group.pin, group.timing_type);
            statistics.constraint.writes(set, &cell.name, &label, &group.timing_type)
        })
        .collect();
    let mut costs = vec![("check".to_string(), cost)];
    for entry in &statistics.constraint.left_out {
        writeln!(record).unwrap();
        writeln!(record, "{} is searched above and left out of the library: {}.", entry.arc, entry.reason).unwrap();
    }

    // the nominal bracket middles, before the sampled tasks take the name
    let nominal_middles: Vec<f64> = match &sigma_plan {
        Some((picked, ..)) => picked.iter().map(|&index| constraint::bracket(&tasks[index]).map(|(fail, pass)| (fail + pass) / 2.0)).collect::<Result<_>>()?,
        None => Vec::new(),
    };
    if let (Some((picked, sigma_points, count, seeds)), Some((tasks, cost))) = (&sigma_plan, sampled) {
        let count = *count;
        let centres: Vec<f64> = picked.iter().map(|&index| results[index]).collect();
        let middles = &nominal_middles;
        let reduced = constraint::reduce_samples(sigma_points, &tasks, count)?;

        writeln!(record).unwrap();
        writeln!(record, "## Local sigma").unwrap();
        writeln!(record).unwrap();
        writeln!(record, "{} samples a point on the `{}` models. Each sample measures its own settled delay, once for the points of a row at one related transition, and its search is placed on the pushout curve of the point's nominal search. Mean shift is the mean of the samples' bracket middles less the nominal bracket's middle, because a sample's bracket closes to {} ps or {} ps a nanosecond of the point's slower ramp, whichever is more, and a passing end would read the shift high by up to half that; sigma is the sample standard deviation with n - 1; mean steps are transients a sample, the settled one by its share. Each sample's search waits for its row's quickest point, and the slowest point for every other, and starts from the nominal curve moved by the sample's own deviation there, or by the line through its deviations at the nearest two.", count, section(corner, Purpose::Mismatch), search::RESOLUTION * 1e12, constraint::SAMPLE_RESOLUTION_SHARE * 1e3).unwrap();
        writeln!(record).unwrap();
        writeln!(record, "| arc | table | related (ns) | constrained (ns) | nominal (ps) | mean shift (ps) | sigma (ps) | mean steps | most steps |").unwrap();
        writeln!(record, "|---|---|---|---|---|---|---|---|---|").unwrap();
        for (((point, moments), centre), middle) in sigma_points.iter().zip(&reduced).zip(&centres).zip(middles) {
            let (arc, check) = checker.arc(point)?;
            writeln!(record, "| {} | {}_constraint | {} | {} | {:.2} | {:+.3} | {:.3} | {:.2} | {:.2} |", arc.label(), check.name(), nanoseconds(point.related), nanoseconds(point.constrained), centre * 1e12, (moments.middle - middle) * 1e12, moments.sigma * 1e12, moments.steps, moments.most_steps).unwrap();
        }
        writeln!(record).unwrap();
        writeln!(record, "{}. {}.", check_cost_line("Monte Carlo searches:", &cost), cost.made_line()).unwrap();
        writeln!(record).unwrap();
        for (arc, seed) in seeds {
            writeln!(record, "- {}: seeds {} to {}", cell.arcs[*arc].label(), seed, seed + count as u64 - 1).unwrap();
        }
        for (deck, hash) in &cost.hashes {
            writeln!(record, "- {} sha256 {}", deck, hash).unwrap();
        }
        // constraint tables on their nominal axes from each sample's
        // interpolated constraint; pulse widths at their measured points
        // a pulse width searched in several pairings keeps the larger for
        // each sample at each of its points
        let sigmas = constraint::paired_sigmas(sigma_points, &tasks, count, &cell.arcs)?;
        let mut sigma_groups = constraint::groups(&checker, sigma_points, &sigmas, &[])?;
        let firsts = constraint::first_pairing(sigma_points, &cell.arcs)?;
        let paired_pulses: Vec<(&Point, f64)> = sigma_points
            .iter()
            .zip(&sigmas)
            .zip(&firsts)
            .filter(|((point, _), first)| **first && cell.arcs[point.arc].kind == ArcKind::Pulse && cell.arcs[point.arc].checks.iter().filter(|check| check.edge == cell.arcs[point.arc].checks[point.check].edge).count() > 1)
            .map(|((point, sigma), _)| (point, *sigma))
            .collect();
        if !paired_pulses.is_empty() {
            writeln!(record).unwrap();
            writeln!(record, "### Pulse widths of several pairings").unwrap();
            writeln!(record).unwrap();
            writeln!(record, "The written sigma of a pulse width searched in several pairings is the sample standard deviation, with n - 1, of each sample's larger pairing at the point.").unwrap();
            writeln!(record).unwrap();
            writeln!(record, "| arc | table | transition (ns) | written sigma (ps) |").unwrap();
            writeln!(record, "|---|---|---|---|").unwrap();
            for (point, sigma) in &paired_pulses {
                let arc = &cell.arcs[point.arc];
                writeln!(record, "| {} | {}_constraint | {} | {:.3} |", arc.label(), arc.checks[point.check].edge.name(), nanoseconds(point.related), sigma * 1e12).unwrap();
            }
        }
        let measured = constraint_sigma::measured_tables(&cell.arcs, sigma_points, &tasks, count, middles)?;
        let mut traces: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        // seven decimals of a ns, as the written axes carry them
        let list = |axis: &[f64]| axis.iter().map(|&value| ((value * 1e16).round() / 1e7).to_string()).collect::<Vec<_>>().join(", ");
        if !measured.is_empty() {
            writeln!(record).unwrap();
            writeln!(record, "### Written sigma").unwrap();
            writeln!(record).unwrap();
            writeln!(record, "Each constraint sigma table is written on its nominal axes within the span of its measured points. At every entry it holds the sample standard deviation, with n - 1, of each sample's constraint interpolated bilinearly from that sample's own measured neighbours, and the mean shift is the mean of each sample's bracket middle interpolated alike, less the nominal bracket middles interpolated alike. Rows are related transitions and columns constrained transitions, in ns; values in ps.").unwrap();
        }
        // a table searched in several pairings interpolates each pairing's
        // samples and keeps the larger for each sample (review Q2)
        let mut paired: BTreeMap<(usize, Edge), Vec<&constraint_sigma::Measured>> = BTreeMap::new();
        for table in &measured {
            paired.entry((table.arc, cell.arcs[table.arc].checks[table.check].edge)).or_default().push(table);
        }
        for ((arc_index, edge), tables) in &paired {
            let table = tables[0];
            let arc = &cell.arcs[*arc_index];
            let check = &arc.checks[table.check];
            let axis = |pick: fn(&Point) -> f64| {
                let mut axis: Vec<f64> = points.iter().filter(|point| point.arc == table.arc && point.check == table.check).map(pick).collect();
                axis.sort_by(f64::total_cmp);
                axis.dedup();
                axis
            };
            let pick = |part: fn(&constraint_sigma::Measured) -> &constraint_sigma::SampleGrid| tables.iter().map(|table| part(table).clone()).collect::<Vec<_>>();
            let written = constraint_sigma::written_sigma(&axis(|point| point.related), &axis(|point| point.constrained), &pick(|table| &table.results), &pick(|table| &table.middles), &pick(|table| &table.nominal))
                .map_err(|message| Error::Search(format!("{} {}_constraint sigma: {}", arc.label(), edge.name(), message)))?;
            let group = sigma_groups
                .iter_mut()
                .find(|group| group.pin == arc.pin && group.related_pin == arc.related_pin && group.timing_type == arc.timing_type)
                .ok_or_else(|| Error::Kit(format!("written sigma of {} has no sampled group", arc.label())))?;
            match check.edge {
                Edge::Rise => group.rise = Some(written.sigma.clone()),
                Edge::Fall => group.fall = Some(written.sigma.clone()),
            }
            let pairings = match tables.len() {
                1 => String::new(),
                count => format!(", each of its {} pairings on its own, the larger kept for each sample", count),
            };
            traces.entry(table.arc).or_default().push(format!(
                "{}_constraint sigma measured at related {} ns and constrained {} ns; every other entry from each sample's constraint interpolated bilinearly from its own measured neighbours{}",
                check.edge.name(),
                list(&table.results.index_1),
                list(&table.results.index_2),
                pairings
            ));
            for (title, grid) in [("sigma (ps)", &written.sigma), ("mean shift (ps)", &written.shift)] {
                writeln!(record).unwrap();
                writeln!(record, "{} {}_constraint, {}:", arc.label(), check.edge.name(), title).unwrap();
                writeln!(record).unwrap();
                writeln!(record, "| related / constrained | {} |", list(&grid.index_2).replace(", ", " | ")).unwrap();
                writeln!(record, "|---|{}", "---|".repeat(grid.index_2.len())).unwrap();
                for (related, row) in grid.index_1.iter().zip(&grid.values) {
                    let cells: Vec<String> = row.iter().map(|&value| if title.starts_with("sigma") { format!("{:.3}", value * 1e12) } else { format!("{:+.3}", value * 1e12) }).collect();
                    writeln!(record, "| {} | {} |", list(&[*related]), cells.join(" | ")).unwrap();
                }
            }
        }
        for sigma_group in sigma_groups {
            let (arc_index, arc) = cell
                .arcs
                .iter()
                .enumerate()
                .find(|(_, arc)| arc.pin == sigma_group.pin && arc.related_pin == sigma_group.related_pin && arc.timing_type == sigma_group.timing_type)
                .ok_or_else(|| Error::Kit(format!("sigma of {} {} has no arc", sigma_group.pin, sigma_group.timing_type)))?;
            let mut trace = vec![format!("local sigma from {} samples over {} round decks of {}.*; seeds and decks in the run record", count, cost.decks, sigma_name)];
            match traces.remove(&arc_index) {
                Some(lines) => trace.extend(lines),
                None if arc.kind == ArcKind::Pulse => {
                    let widths: Vec<f64> = sigma_points.iter().filter(|point| point.arc == arc_index && point.check == 0).map(|point| point.related).collect();
                    trace.push(format!("sigma measured at {} ns, never interpolated", list(&widths)));
                }
                None => return Err(Error::Kit(format!("sigma of {} has no written table", arc.label()))),
            }
            let group = groups
                .iter_mut()
                .find(|group| group.pin == sigma_group.pin && group.related_pin == sigma_group.related_pin && group.timing_type == sigma_group.timing_type)
                .ok_or_else(|| Error::Kit(format!("sigma of {} {} has no nominal group", sigma_group.pin, sigma_group.timing_type)))?;
            group.sigma = Some(ConstraintSigma { rise: sigma_group.rise, fall: sigma_group.fall, trace });
        }
        costs.push(("check sigma".to_string(), cost));
    }
    Ok((groups, record, costs))
}

/// The local sigma of a cell's delay arcs at one corner: one Monte Carlo
/// deck an arc over its sigma grid.
pub struct SigmaStudy<'a> {
    pub setting: &'a Setting<'a>,
    pub cell: &'a Cell,
    pub corner_index: usize,
    pub statistics: &'a Statistics,
    pub set: SampleSet,
    pub family: Family,
}

/// One Monte Carlo point: where it lies and the nominal result that sizes
/// its windows.
#[derive(Debug, Clone)]
pub struct SigmaPoint {
    pub index_1: usize,
    pub index_2: usize,
    pub transition: f64,
    pub load: f64,
    pub nominal: Nominal,
}

/// Points of an arc's sigma grid with their nominal results, which size the
/// windows. Every side state of the arc runs in each sample, so a point's
/// nominal result is the table's: the largest delay and the largest
/// transition over the side states.
pub fn sigma_points(transitions: &[f64], loads: &[f64], tables: &DelayTables, rows: &[usize], columns: &[usize], arc: &Arc) -> Result<Vec<SigmaPoint>> {
    let mut points = Vec::new();
    for &i in rows {
        for &j in columns {
            let mut nominal = Nominal::new();
            for stimulus in &arc.stimuli {
                let result: EdgeResult = *tables
                    .points
                    .get(&(stimulus.output, i, j))
                    .ok_or_else(|| Error::Kit(format!("arc {}: no nominal {} result at ({}, {})", arc.label(), stimulus.output.name(), i, j)))?;
                nominal.insert(stimulus.output, result);
            }
            let transition = *transitions.get(i).ok_or_else(|| Error::Kit(format!("no transition index {}", i)))?;
            let load = *loads.get(j).ok_or_else(|| Error::Kit(format!("no load index {}", j)))?;
            points.push(SigmaPoint { index_1: i, index_2: j, transition, load, nominal });
        }
    }
    Ok(points)
}

impl SigmaStudy<'_> {
    pub fn deck(&self, arc: &Arc, points: &[SigmaPoint], windows: &Windows, purpose: &str) -> Result<Deck> {
        let arc_index = self
            .cell
            .arcs
            .iter()
            .position(|other| std::ptr::eq(other, arc))
            .ok_or_else(|| Error::Kit(format!("arc {} is not one of {}", arc.label(), self.cell.name)))?;
        let seed = self.statistics.seed(self.family, &self.cell.name, arc_index, self.corner_index, montecarlo::Purpose::Delay)?;
        let count = self.statistics.count(self.set, &arc.related_pin)?;
        let plans: Vec<PointPlan> = points
            .iter()
            .map(|point| PointPlan {
                index_1: point.index_1,
                index_2: point.index_2,
                transition: point.transition,
                load: point.load,
                rule: WindowRule::Sampled(windows, &point.nominal),
            })
            .collect();
        self.setting.sigma_deck(arc, &plans, seed, count, purpose)
    }

    /// Reduces one finished deck.
    pub fn reduce(&self, deck: &Deck, output: &Output) -> Result<SigmaTables> {
        let seed = deck.seed().ok_or_else(|| Error::Deck(format!("{} is not a Monte Carlo deck", deck.name)))?;
        let samples = montecarlo::parse_samples(&output.deck_path, &output.stdout, seed, deck.units())?;
        montecarlo::reduce(&output.deck_path, deck, &samples, self.setting.corner.vdd, self.setting.thresholds.slew_derate)
    }

    /// Every delay arc's sigma tables, the run record, and the outputs.
    pub fn run(
        &self,
        runner: &Runner,
        arcs: &[&Arc],
        grids: &[(Vec<f64>, Vec<f64>)],
        nominal: &[DelayTables],
        windows: &Windows,
    ) -> Result<(Vec<SigmaGroup>, String, Vec<Output>)> {
        let mut all_points = Vec::new();
        let mut decks = Vec::new();
        for ((arc, (transitions, loads)), tables) in arcs.iter().zip(grids).zip(nominal) {
            let rows = self.statistics.set_sigma_indices(self.set, transitions.len())?;
            let columns = self.statistics.set_sigma_indices(self.set, loads.len())?;
            let points = sigma_points(transitions, loads, tables, &rows, &columns, arc)?;
            decks.push(self.deck(arc, &points, windows, "sigma")?);
            all_points.push(points);
        }
        let outputs = runner.run_all(&decks)?;
        let mut groups = Vec::new();
        let mut record = String::new();
        use std::fmt::Write as _;
        writeln!(record, "# Local sigma of {} at {}", self.cell.name, self.setting.corner.name).unwrap();
        writeln!(record).unwrap();
        writeln!(record, "Run record written by {} from mismatch Monte Carlo decks on the `{}` models. Mean shift is the sample mean less the nominal table value; sigma is the sample standard deviation with n - 1.", crate::deck::GENERATOR, section(self.setting.corner, Purpose::Mismatch)).unwrap();
        for (((arc, deck), output), points) in arcs.iter().zip(&decks).zip(&outputs).zip(&all_points) {
            let tables = self.reduce(deck, output)?;
            let seed = deck.seed().unwrap();
            writeln!(record).unwrap();
            writeln!(record, "## {} from {} ({})", arc.pin, arc.related_pin, arc.timing_type).unwrap();
            writeln!(record).unwrap();
            writeln!(record, "Deck {} (sha256 {}), {} samples, seeds {} to {}.", deck.name, output.hash, deck.units(), seed, seed + deck.units() as u64 - 1).unwrap();
            if let Some(left_out) = self.statistics.left_out(&self.cell.name, &arc.label()) {
                writeln!(record).unwrap();
                writeln!(record, "These sigma tables are left out of the library: {}.", left_out.reason).unwrap();
            }
            if arc.stimuli.iter().any(|stimulus| !stimulus.side.is_empty()) {
                writeln!(record).unwrap();
                writeln!(record, "Every side state runs in each sample, and each sample keeps its largest delay and its largest transition, each on its own.").unwrap();
            }
            writeln!(record).unwrap();
            writeln!(record, "| edge | i | j | transition (ns) | load (pF) | nominal delay (ps) | mean shift (ps) | sigma (ps) | nominal transition (ps) | mean shift (ps) | sigma (ps) |").unwrap();
            writeln!(record, "|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
            let mut edges: BTreeMap<Edge, (Vec<Vec<f64>>, Vec<Vec<f64>>)> = BTreeMap::new();
            let rows: Vec<usize> = points.iter().map(|p| p.index_1).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
            let columns: Vec<usize> = points.iter().map(|p| p.index_2).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
            for point in points {
                for (edge, nominal) in &point.nominal {
                    let result = tables.points.get(&(*edge, point.index_1, point.index_2)).ok_or_else(|| Error::Measure {
                        deck: output.deck_path.clone(),
                        message: format!("no {} sigma at ({}, {})", edge.name(), point.index_1, point.index_2),
                    })?;
                    writeln!(
                        record,
                        "| {} | {} | {} | {} | {} | {:.2} | {:+.3} | {:.3} | {:.2} | {:+.3} | {:.3} |",
                        edge.name(), point.index_1, point.index_2,
                        (point.transition * 1e9 * 1e9).round() / 1e9, (point.load * 1e12 * 1e9).round() / 1e9,
                        nominal.delay * 1e12, (result.delay.mean - nominal.delay) * 1e12, result.delay.sigma * 1e12,
                        nominal.transition * 1e12, (result.transition.mean - nominal.transition) * 1e12, result.transition.sigma * 1e12
                    )
                    .unwrap();
                    let slot = edges.entry(*edge).or_insert_with(|| (vec![vec![f64::NAN; columns.len()]; rows.len()], vec![vec![f64::NAN; columns.len()]; rows.len()]));
                    let r = rows.iter().position(|&i| i == point.index_1).unwrap();
                    let c = columns.iter().position(|&j| j == point.index_2).unwrap();
                    slot.0[r][c] = result.delay.sigma;
                    slot.1[r][c] = result.transition.sigma;
                }
            }
            let (transitions, loads) = (&grids[groups.len()].0, &grids[groups.len()].1);
            let index_1: Vec<f64> = rows.iter().map(|&i| transitions[i]).collect();
            let index_2: Vec<f64> = columns.iter().map(|&j| loads[j]).collect();
            let table = |values: &Vec<Vec<f64>>| Table { index_1: index_1.clone(), index_2: index_2.clone(), values: values.clone() };
            let tables_of = |edge: Edge| edges.get(&edge).map(|(delay, transition)| EdgeTables { delay: table(delay), transition: table(transition) });
            groups.push(SigmaGroup {
                rise: tables_of(Edge::Rise),
                fall: tables_of(Edge::Fall),
                deck: deck.name.clone(),
                hash: output.hash.clone(),
                samples: deck.units(),
                seed,
            });
        }
        Ok((groups, record, outputs))
    }
}

pub fn merge(fragments: &[PathBuf], out: &Path, command_line: &str) -> Result<()> {
    let mut parts = Vec::new();
    for path in fragments {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        parts.push((path.clone(), text));
    }
    let text = write::merge(&parts, command_line)?;
    if let Some(parent) = out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(out, text).map_err(|e| Error::io(out, e))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(list: &[&str]) -> Vec<String> {
        list.iter().map(|word| word.to_string()).collect()
    }

    #[test]
    fn corners_come_as_words_or_comma_lists() {
        let fragments = corner_outputs(&words(&["tt", "ff,ss"]), "build/fragments/{corner}/cell.lib").unwrap();
        let names: Vec<&str> = fragments.iter().map(|(corner, _)| corner.as_str()).collect();
        assert_eq!(names, ["tt", "ff", "ss"]);
        assert_eq!(fragments[1].1, PathBuf::from("build/fragments/ff/cell.lib"));
        // one corner keeps a plain path
        assert_eq!(corner_outputs(&words(&["tt"]), "a.lib").unwrap(), [("tt".to_string(), PathBuf::from("a.lib"))]);
        assert!(corner_outputs(&words(&["tt,tt"]), "{corner}.lib").is_err());
        assert!(corner_outputs(&words(&["tt,"]), "{corner}.lib").is_err());
    }

    #[test]
    fn several_corners_need_a_corner_in_the_out_path() {
        let error = corner_outputs(&words(&["tt", "ff"]), "build/cell.lib").unwrap_err().to_string();
        assert!(error.contains("{corner}") && error.contains("tt, ff"), "{}", error);
    }

    #[test]
    fn a_real_failure_outranks_the_pool_stop() {
        let results = vec![Err(("tt".to_string(), Error::Stopped)), Ok(()), Err(("ff".to_string(), Error::Search("no bracket".into())))];
        let error = first_failure(results.into_iter()).unwrap_err();
        assert!(matches!(error, Error::Search(_)), "{}", error);
        assert!(first_failure(vec![Ok(()), Ok(())].into_iter()).is_ok());
    }

    #[test]
    fn cost_lines_read_as_before() {
        let delay = Cost { decks: 2, spent: Spent { sessions: 2, transients: 98, core_seconds: 36.1, load_seconds: 10.0 } };
        assert_eq!(delay.line("delay"), "delay decks 2, sessions 2, transients 98, ngspice core 36.1 s of which model loads 10.0 s, 0.266 s a transient after loads");
        assert_eq!(Cost::default().line("edge"), "edge decks 0, sessions 0, transients 0, ngspice core 0.0 s of which model loads 0.0 s");

        let mut study = StudyCost { rounds: 3, decks: 3, spent: Spent { sessions: 4, transients: 30, core_seconds: 15.0, load_seconds: 6.0 }, ..StudyCost::default() };
        study.made = study.spent;
        let mut more = StudyCost { rounds: 0, decks: 1, spent: Spent { sessions: 1, transients: 10, core_seconds: 5.0, load_seconds: 2.0 }, unrecorded: 1, ..StudyCost::default() };
        more.made = Spent { sessions: 2, transients: 20, core_seconds: 10.0, load_seconds: 3.5 };
        study.merge(more);
        assert_eq!(check_cost_line("removal", &study), "removal rounds 3, decks 4, sessions 5, transients 40, ngspice core 20.0 s of which model loads 8.0 s, 0.300 s a transient after loads");
        assert_eq!(
            study.made_line(),
            "The runs that made these 4 decks spent 6 sessions and 50 transients, ngspice core 25.0 s of which model loads 9.5 s, not counting 1 decks whose cached output has no cost record; this run simulated 40 of those transients"
        );
    }

    fn merge_folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ogsigma-merge-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn line_of(text: &str, at: usize) -> usize {
        text[..at].matches('\n').count() + 1
    }

    #[test]
    fn a_cut_fragment_fails_at_its_file_line_and_column() {
        let folder = merge_folder("cut");
        let library = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/ogsigma_hd__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(&library).unwrap();
        let out = folder.join("out.lib");

        // the committed library is a whole fragment and merges back to itself
        merge(std::slice::from_ref(&library), &out, "test").unwrap();
        let merged = std::fs::read_to_string(&out).unwrap();
        assert_eq!(merged.split_once('\n').unwrap().1, text.split_once('\n').unwrap().1);

        // cut just after the first pin group opens, inside the cell group
        let cell = text.find("\n  cell (").unwrap() + 1;
        let pin = cell + text[cell..].find("pin (").unwrap();
        let cut_at = pin + text[pin..].find('\n').unwrap() + 1;
        let cut = folder.join("cut.lib");
        std::fs::write(&cut, &text[..cut_at]).unwrap();
        let error = merge(std::slice::from_ref(&cut), &out, "test").unwrap_err().to_string();
        let place = format!("merge: {}:{}:3: ", cut.display(), line_of(&text, cell));
        assert!(error.starts_with(&place) && error.contains("not closed"), "{}", error);

        // no closing brace of the library
        let open = folder.join("open.lib");
        std::fs::write(&open, text.trim_end().strip_suffix('}').unwrap()).unwrap();
        let error = merge(std::slice::from_ref(&open), &out, "test").unwrap_err().to_string();
        let place = format!("merge: {}:{}:1: ", open.display(), line_of(&text, text.find("library (").unwrap()));
        assert!(error.starts_with(&place) && error.contains("not closed"), "{}", error);
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_good_pair_of_fragments_merges() {
        let folder = merge_folder("pair");
        let fragment = |cell: &str| {
            let path = folder.join(format!("{}.lib", cell));
            let text = format!("/* generated */\nlibrary (\"l\") {{\n  time_unit : \"1ns\";\n  lu_table_template (\"t\") {{\n    variable_1 : input_net_transition;\n  }}\n  cell (\"{cell}\") {{\n    area : 1;\n    pin (\"Q\") {{\n      direction : output;\n    }}\n  }}\n}}\n");
            std::fs::write(&path, text).unwrap();
            path
        };
        let out = folder.join("out.lib");
        merge(&[fragment("a"), fragment("b")], &out, "test").unwrap();
        let merged = std::fs::read_to_string(&out).unwrap();
        assert_eq!(merged.matches("cell (").count(), 2);
        assert_eq!(merged.matches("lu_table_template").count(), 1);
        crate::liberty::read::check_syntax(&out, &merged).unwrap();
        let _ = std::fs::remove_dir_all(&folder);
    }
}
