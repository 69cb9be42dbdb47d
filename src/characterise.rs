use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::cell::{Arc, Cell, Edge};
use crate::corner;
use crate::deck::{Deck, Driver, Setting, Thresholds};
use crate::window::Windows;
use crate::error::{Error, Result};
use crate::kit::{section, Kit, Purpose};
use crate::liberty::read::{read_cell_tables, read_header, Table as ReferenceTable};
use crate::liberty::write::{self, CellModel, EdgeTables, LibraryHeader, Table, TimingGroup};
use crate::measure;
use crate::run::{Output, Runner};

pub struct Request {
    pub cell: PathBuf,
    pub corner: String,
    pub corners: PathBuf,
    pub reference: Option<PathBuf>,
    pub templates: PathBuf,
    pub build: PathBuf,
    pub out: PathBuf,
    pub jobs: Option<usize>,
    pub command_line: String,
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
    sessions: usize,
    transients: usize,
    core_seconds: f64,
}

impl Cost {
    fn add(&mut self, output: &Output) {
        self.decks += 1;
        self.sessions += output.sessions;
        self.transients += output.transients;
        self.core_seconds += output.core_seconds;
    }

    fn line(&self, kind: &str) -> String {
        let each = if self.transients > 0 { format!(", {:.3} s a transient", self.core_seconds / self.transients as f64) } else { String::new() };
        format!(
            "{} decks {}, sessions {}, transients {}, ngspice core {:.1} s{}",
            kind, self.decks, self.sessions, self.transients, self.core_seconds, each
        )
    }
}

/// Measured output edges of a cell, one edge deck per delay arc.
pub fn measure_edges(setting: &Setting, runner: &Runner, arcs: &[&Arc], grids: &[(Vec<f64>, Vec<f64>)]) -> Result<(Windows, Vec<Deck>, Vec<Output>)> {
    let mut decks = Vec::new();
    for (arc, (transitions, loads)) in arcs.iter().zip(grids) {
        decks.push(setting.edge_deck(arc, transitions, loads)?);
    }
    let outputs = runner.run_all(&decks)?;
    let mut windows = Windows::default();
    for ((arc, deck), output) in arcs.iter().zip(&decks).zip(&outputs) {
        let printed = measure::parse(&output.deck_path, &output.stdout)?;
        windows.lines.extend(measure::edge_lines(&output.deck_path, deck, arc, &printed, setting.corner.vdd)?);
    }
    Ok((windows, decks, outputs))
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

pub fn characterise(request: &Request) -> Result<()> {
    let started = Instant::now();
    let kit = Kit::from_env()?;
    let cell = Cell::load(&request.cell)?;
    let corners = corner::load(&request.corners)?;
    let corner = corner::find(&corners, &request.corner)?;
    let reference = request.reference.clone().unwrap_or_else(|| kit.reference_liberty());
    let header = read_header(&reference)?;
    let reference_tables = read_cell_tables(&reference, &cell.name)?;
    let setting = setting(&kit, &cell, corner, &header, &request.templates)?;
    let runner = Runner::new(&request.build, request.jobs, kit.model_digest(&section(corner, Purpose::Nominal))?)?;

    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let grids = arcs.iter().map(|arc| arc_grid(&reference_tables, arc)).collect::<Result<Vec<_>>>()?;
    let (windows, edge_decks, edge_outputs) = measure_edges(&setting, &runner, &arcs, &grids)?;

    let mut decks: Vec<Deck> = Vec::new();
    for (arc, (transitions, loads)) in arcs.iter().zip(&grids) {
        decks.push(setting.delay_deck(arc, transitions, loads, &windows)?);
    }
    let (capacitance_deck, capacitance_runs) = setting.capacitance_deck()?;
    decks.push(capacitance_deck);
    let outputs = runner.run_all(&decks)?;

    let vdd = corner.vdd;
    let mut timing = Vec::new();
    for ((arc, deck), (output, (transitions, loads))) in arcs.iter().zip(&decks).zip(outputs.iter().zip(&grids)) {
        let printed = measure::parse(&output.deck_path, &output.stdout)?;
        let tables = measure::delay_tables(&output.deck_path, deck, &printed, vdd, setting.thresholds.slew_derate)?;
        timing.push(TimingGroup {
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: arc.timing_sense.clone(),
            when: arc.when.clone(),
            rise: edge_tables(&tables, Edge::Rise, transitions, loads, &output.deck_path)?,
            fall: edge_tables(&tables, Edge::Fall, transitions, loads, &output.deck_path)?,
            deck: deck.name.clone(),
            hash: output.hash.clone(),
        });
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

    let mut costs: [(&str, Cost); 3] = [("edge", Cost::default()), ("delay", Cost::default()), ("capacitance", Cost::default())];
    for output in &edge_outputs {
        costs[0].1.add(output);
    }
    for output in &outputs[..outputs.len() - 1] {
        costs[1].1.add(output);
    }
    costs[2].1.add(capacitance_output);
    eprintln!("ogsigma: {} at {}: wall {:.1} s, {} workers", cell.name, corner.name, started.elapsed().as_secs_f64(), runner.jobs);
    for (kind, cost) in &costs {
        eprintln!("ogsigma:   {}", cost.line(kind));
    }
    Ok(())
}

pub fn merge(fragments: &[PathBuf], out: &Path, command_line: &str) -> Result<()> {
    let mut parts = Vec::new();
    for path in fragments {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        parts.push((path.display().to_string(), text));
    }
    let text = write::merge(&parts, command_line)?;
    if let Some(parent) = out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    std::fs::write(out, text).map_err(|e| Error::io(out, e))
}
