use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::cell::{Arc, Cell};
use crate::characterise::{arc_grid, measure_edges, run_delay_decks, setting, sigma_points, SigmaStudy};
use crate::constraint::{self, Checker, Models, Point, Reference};
use crate::corner::{self, Corner};
use crate::deck::{Deck, Setting};
use crate::error::{Error, Result};
use crate::kit::{section, Kit, Purpose};
use crate::liberty::read::{read_cell_tables, read_header};
use crate::measure::DelayTables;
use crate::montecarlo::{Family, SampleSet, Statistics};
use crate::run::{self, Runner};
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

/// What a Monte Carlo constraint study needs before its samples: the
/// checker, the nominal searches that place the sampled ones, and the first
/// seed of each arc.
pub struct ConstraintStudy<'a> {
    pub checker: Checker<'a>,
    pub references: Vec<Reference>,
    pub seeds: BTreeMap<usize, u64>,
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

    /// Searches `points` nominally, in decks named after the cell, the
    /// corner and `label`, and looks up each arc's constraint seed in `family`.
    pub fn constraint_study<'a>(&'a self, setting: &'a Setting<'a>, points: &[Point], family: Family, label: &str) -> Result<ConstraintStudy<'a>> {
        let cell = &self.cell;
        let checker = Checker::new(setting, &self.windows, constraint::storage(cell)?);
        let runner = Runner::new(&self.place.build, self.place.jobs, self.kit.model_digest(&section(&self.corner, Purpose::Nominal))?)?;
        let no_seeds = BTreeMap::new();
        let name = format!("{}.{}.{}", cell.name, self.corner.name, label);
        let (tasks, _) = constraint::nominal_study(&checker, &runner, points, &Models { purpose: Purpose::Nominal, seeds: &no_seeds }, &name)?;
        let references = tasks.iter().map(|task| task.reference()).collect::<Result<Vec<_>>>()?;

        let corner = self.corners.iter().position(|c| c.name == self.corner.name).unwrap();
        let mut seeds = BTreeMap::new();
        for point in points {
            seeds.insert(point.arc, self.statistics.seed(family, &cell.name, point.arc, corner, crate::montecarlo::Purpose::Constraint)?);
        }
        Ok(ConstraintStudy { checker, references, seeds })
    }

    pub fn mismatch_runner(&self) -> Result<Runner> {
        Runner::new(&self.place.build, self.place.jobs, self.kit.model_digest(&section(&self.corner, Purpose::Mismatch))?)
    }
}

