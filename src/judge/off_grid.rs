use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::cell::{Arc, ArcKind};
use crate::constraint::{self, Checker, Models, Point};
use crate::error::{Error, Result};
use crate::kit::{section, Purpose};
use crate::liberty::read::{read_cell_tables, Table as ReferenceTable};
use crate::montecarlo::CheckSet;
use crate::judge::nominal::{Nominal, Place};
use crate::run::Runner;
use crate::stats;

/// The specification's bound at points the fit never saw: 5% or 2 ps,
/// whichever is larger.
pub const RELATIVE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;

/// One written table against a direct search at one off-grid point.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub arc: String,
    pub kind: String,
    pub related: f64,
    pub constrained: f64,
    pub direct: f64,
    pub table: f64,
    /// the arc's tables are kept out of the library; a pass here means it
    /// should come back
    pub left_out: bool,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        self.table - self.direct
    }

    pub fn bound(&self) -> f64 {
        (RELATIVE * self.direct.abs()).max(FLOOR)
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= self.bound()
    }
}

/// The comparison furthest past its bound, as a share of the bound; the
/// first of equal ones.
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    let share = |c: &Comparison| c.error().abs() / c.bound();
    comparisons.iter().fold(None, |most: Option<&Comparison>, c| match most {
        Some(m) if share(m) >= share(c) => Some(m),
        _ => Some(c),
    })
}

/// Adds a comparison, or where another pairing of the same table already
/// stands at the point, keeps the larger direct search of the two: a select
/// pin must hold storing either level.
pub fn keep_larger_pairing(comparisons: &mut Vec<Comparison>, comparison: Comparison) {
    let same = |c: &&mut Comparison| c.arc == comparison.arc && c.kind == comparison.kind && c.related == comparison.related && c.constrained == comparison.constrained;
    match comparisons.iter_mut().find(same) {
        Some(kept) => kept.direct = kept.direct.max(comparison.direct),
        None => comparisons.push(comparison),
    }
}

/// The related and, but for a pulse width, the constrained axis of a table.
fn axes<'t>(table: &'t ReferenceTable, arc: &Arc) -> std::result::Result<(&'t [f64], Option<&'t [f64]>), String> {
    let names: Vec<&str> = table.variables.iter().map(String::as_str).collect();
    match (arc.kind, names.as_slice()) {
        (ArcKind::Pulse, ["related_pin_transition"]) => Ok((&table.index_1, None)),
        (ArcKind::Constraint, ["related_pin_transition", "constrained_pin_transition"]) => Ok((&table.index_1, Some(&table.index_2))),
        (ArcKind::Constraint, ["constrained_pin_transition", "related_pin_transition"]) => Ok((&table.index_2, Some(&table.index_1))),
        _ => Err(format!("{} of {}: template variables {:?} are not read", table.kind, arc.label(), names)),
    }
}

/// A written table at a point, bilinear on (related, constrained) or linear
/// for a pulse width.
pub fn interpolate(table: &ReferenceTable, arc: &Arc, related: f64, constrained: f64) -> std::result::Result<f64, String> {
    axes(table, arc)?;
    let names: Vec<&str> = table.variables.iter().map(String::as_str).collect();
    match (arc.kind, names.as_slice()) {
        (ArcKind::Pulse, ["related_pin_transition"]) => {
            // the reader keeps a one-dimensional table as a column
            if table.values.iter().any(|row| row.len() != 1) {
                return Err(format!("{} is not one value an index entry", table.kind));
            }
            let column: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
            stats::linear(&table.index_1, &column, related)
        }
        (ArcKind::Constraint, ["related_pin_transition", "constrained_pin_transition"]) => stats::bilinear(&table.index_1, &table.index_2, &table.values, related, constrained),
        (ArcKind::Constraint, ["constrained_pin_transition", "related_pin_transition"]) => stats::bilinear(&table.index_1, &table.index_2, &table.values, constrained, related),
        _ => Err(format!("{} of {}: template variables {:?} are not read", table.kind, arc.label(), names)),
    }
}

/// Seconds in ns, rounded so that no binary tail shows.
fn nanoseconds(value: f64) -> f64 {
    (value * 1e15).round() / 1e6
}

/// A point must lie strictly between two entries of an axis.
fn off_axis(axis: &[f64], value: f64) -> bool {
    axis.first().is_some_and(|first| value > *first) && axis.last().is_some_and(|last| value < *last) && axis.iter().all(|entry| (entry - value).abs() > 1e-6 * value.abs())
}

pub struct Request {
    pub place: Place,
    pub library: PathBuf,
    pub out: PathBuf,
    pub set: CheckSet,
}

/// Searches every constraint and pulse-width table of a cell directly at the
/// statistics file's off-grid points, compares each with the written table,
/// writes the report, and fails when any comparison misses.
pub fn off_grid(request: &Request) -> Result<()> {
    let library_text = std::fs::read_to_string(&request.library).map_err(|e| Error::io(&request.library, e))?;
    let nominal = Nominal::run(&request.place)?;
    let digest = cell_digest(&library_text, &nominal.cell.name).map_err(|message| Error::Description { path: request.library.clone(), message })?;
    let (kit, cell, corner, statistics) = (&nominal.kit, &nominal.cell, &nominal.corner, &nominal.statistics);
    let reference_tables = read_cell_tables(&kit.reference_liberty(), &cell.name)?;
    let written = read_cell_tables(&request.library, &cell.name)?;
    if statistics.constraint.off_grid.is_empty() {
        return Err(Error::Description { path: request.place.statistics.clone(), message: "no off-grid constraint point is given".into() });
    }
    let setting = nominal.setting()?;
    let runner = Runner::new(&request.place.build, request.place.jobs, kit.model_digest(&section(corner, Purpose::Nominal))?)?;
    let checker = Checker::new(&setting, &nominal.windows, constraint::storage(cell)?);

    // a left-out arc's tables come from searches on the constraint grid
    let is_left_out = |arc: &Arc| statistics.constraint.left_out(&cell.name, &arc.label()).is_some();
    let in_set = |arc: &Arc| statistics.constraint.searches(request.set, &arc.timing_type);
    let grid_points: Vec<Point> = constraint::table_points(cell, &reference_tables, Some(&statistics.constraint))?
        .into_iter()
        .filter(|point| is_left_out(&cell.arcs[point.arc]) && in_set(&cell.arcs[point.arc]))
        .collect();
    let no_seeds = BTreeMap::new();
    let models = Models { purpose: Purpose::Nominal, seeds: &no_seeds };
    let (grid_tasks, grid_cost) = constraint::nominal_study(&checker, &runner, &grid_points, &models, &format!("{}.{}.left-out", cell.name, corner.name))?;
    let grid_results: Vec<f64> = grid_tasks.iter().map(|task| task.result.unwrap()).collect();
    let mut searched = Vec::new();
    for group in constraint::groups(&checker, &grid_points, &grid_results, &[])? {
        for (edge, table) in [("rise", group.rise), ("fall", group.fall)] {
            let Some(table) = table else { continue };
            let mut variables = vec!["related_pin_transition".to_string()];
            let values = if table.index_2.is_empty() {
                table.values[0].iter().map(|value| vec![*value]).collect()
            } else {
                variables.push("constrained_pin_transition".to_string());
                table.values.clone()
            };
            searched.push(ReferenceTable {
                pin: group.pin.clone(),
                related_pin: group.related_pin.clone(),
                timing_type: group.timing_type.clone(),
                timing_sense: None,
                when: group.when.clone(),
                kind: format!("{}_constraint", edge),
                template: "searched".into(),
                variables,
                index_1: table.index_1.clone(),
                index_2: table.index_2.clone(),
                values,
            });
        }
    }

    let mut points = Vec::new();
    let mut tables = Vec::new();
    for (arc_index, arc) in cell.arcs.iter().enumerate() {
        if !in_set(arc) {
            continue;
        }
        for (check_index, check) in arc.checks.iter().enumerate() {
            let kind = format!("{}_constraint", check.edge.name());
            let same = |table: &&ReferenceTable| table.pin == arc.pin && table.related_pin == arc.related_pin && table.timing_type == arc.timing_type && table.kind == kind;
            let table = match (written.iter().find(same), is_left_out(arc)) {
                (Some(table), false) => table,
                (None, true) => searched.iter().find(same).ok_or_else(|| Error::Search(format!("no searched {} table of {}", kind, arc.label())))?,
                (Some(_), true) => return Err(Error::Description { path: request.library.clone(), message: format!("{} of {} is written, though the arc is left out", kind, arc.label()) }),
                (None, false) => return Err(Error::Description { path: request.library.clone(), message: format!("no {} table of {}", kind, arc.label()) }),
            };
            let mut seen: Vec<(f64, f64)> = Vec::new();
            for (number, [related_ns, constrained_ns]) in statistics.constraint.off_grid.iter().enumerate() {
                let related = related_ns * 1e-9;
                let constrained = if arc.kind == ArcKind::Pulse { related } else { constrained_ns * 1e-9 };
                // a pulse width reads only the first of each pair
                if seen.contains(&(related, constrained)) {
                    continue;
                }
                seen.push((related, constrained));
                let (related_axis, constrained_axis) = axes(table, arc).map_err(|message| Error::Description { path: request.library.clone(), message })?;
                let on_grid = !off_axis(related_axis, related) || constrained_axis.is_some_and(|axis| !off_axis(axis, constrained));
                if on_grid {
                    return Err(Error::Description {
                        path: request.place.statistics.clone(),
                        message: format!("off-grid point ({} ns, {} ns) is not between grid points of {} {}", related_ns, constrained_ns, arc.label(), kind),
                    });
                }
                points.push(Point { arc: arc_index, check: check_index, index_1: number, index_2: 0, related, constrained });
                tables.push((arc, kind.clone(), table));
            }
        }
    }
    if points.is_empty() {
        return Err(Error::Kit(format!("{} has no constraint or pulse-width table to check", cell.name)));
    }

    let name = format!("{}.{}.off-grid", cell.name, corner.name);
    let (tasks, cost) = constraint::nominal_study(&checker, &runner, &points, &models, &name)?;
    let mut comparisons: Vec<Comparison> = Vec::new();
    for ((point, task), (arc, kind, table)) in points.iter().zip(&tasks).zip(&tables) {
        let value = interpolate(table, arc, point.related, point.constrained).map_err(|message| Error::Description { path: request.library.clone(), message })?;
        let comparison = Comparison {
            arc: arc.label(),
            kind: kind.clone(),
            related: point.related,
            constrained: point.constrained,
            direct: task.result.ok_or_else(|| Error::Search(format!("{}: no result", arc.label())))?,
            table: value,
            left_out: is_left_out(arc),
        };
        keep_larger_pairing(&mut comparisons, comparison);
    }

    let misses = comparisons.iter().filter(|c| !c.passes() && !c.left_out).count();
    let returned: Vec<&Comparison> = comparisons.iter().filter(|c| c.left_out).collect();
    let all_pass = |arc: &str| returned.iter().filter(|c| c.arc == arc).all(|c| c.passes());
    let mut report = String::new();
    writeln!(report, "## {}", cell.name).unwrap();
    writeln!(report).unwrap();
    writeln!(report, "Constraint tables at {}. Each row is a direct nominal search at a point between the grid's entries on both axes, against the written table's interpolation there; the bound is {}% or {} ps, whichever is larger.", corner.name, RELATIVE * 100.0, FLOOR * 1e12).unwrap();
    writeln!(report).unwrap();
    writeln!(report, "Library {} (cell sha256 {}).", request.library.display(), digest).unwrap();
    writeln!(report).unwrap();
    writeln!(report, "| arc | table | related (ns) | constrained (ns) | direct (ps) | table (ps) | error (ps) | bound (ps) | result |").unwrap();
    writeln!(report, "|---|---|---|---|---|---|---|---|---|").unwrap();
    for c in &comparisons {
        writeln!(
            report,
            "| {} | {} | {} | {} | {:.2} | {:.2} | {:+.2} | {:.2} | {} |",
            c.arc, c.kind, nanoseconds(c.related), nanoseconds(c.constrained), c.direct * 1e12, c.table * 1e12, c.error() * 1e12, c.bound() * 1e12,
            match (c.passes(), c.left_out) {
                (true, false) => "pass",
                (false, false) => "miss",
                (true, true) => "pass, left out",
                (false, true) => "miss, left out",
            }
        )
        .unwrap();
    }
    writeln!(report).unwrap();
    let written_rows: Vec<Comparison> = comparisons.iter().filter(|c| !c.left_out).cloned().collect();
    if let Some(w) = worst(&written_rows) {
        writeln!(report, "Worst of the written tables: {} {} at ({} ns, {} ns), {:+.2} ps against a bound of {:.2} ps. {} of {} comparisons miss.", w.arc, w.kind, nanoseconds(w.related), nanoseconds(w.constrained), w.error() * 1e12, w.bound() * 1e12, misses, written_rows.len()).unwrap();
    }
    let left: Vec<Comparison> = returned.iter().map(|c| (*c).clone()).collect();
    if let Some(w) = worst(&left) {
        writeln!(report).unwrap();
        writeln!(report, "Left out of the library, with their tables searched on the grid here: worst {} {} at ({} ns, {} ns), {:+.2} ps against a bound of {:.2} ps.", w.arc, w.kind, nanoseconds(w.related), nanoseconds(w.constrained), w.error() * 1e12, w.bound() * 1e12).unwrap();
    }
    writeln!(report).unwrap();
    let rounds = (cost.rounds, grid_cost.rounds);
    let mut all = cost.clone();
    all.merge(grid_cost.clone());
    writeln!(report, "Searches: {} rounds off the grid and {} on the left-out arcs' grids. {}.", rounds.0, rounds.1, all.made_line()).unwrap();
    if let Some(parent) = request.out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::io(parent, e))?;
    }
    let existing = crate::judge::records::read_existing(&request.out)?;
    let text = crate::judge::records::put(existing.as_deref(), TITLE, &note(), &cell.name, &report).map_err(|message| Error::Description { path: request.out.clone(), message })?;
    std::fs::write(&request.out, &text).map_err(|e| Error::io(&request.out, e))?;
    if misses > 0 {
        return Err(Error::Measure { deck: request.out.clone(), message: format!("{} of {} off-grid constraint comparisons miss the bound", misses, written_rows.len()) });
    }
    if let Some(back) = returned.iter().find(|c| all_pass(&c.arc)) {
        return Err(Error::Measure { deck: request.out.clone(), message: format!("{} passes every off-grid comparison and should return to the library", back.arc) });
    }
    Ok(())
}

const TITLE: &str = "# Constraint tables off the grid";

fn note() -> String {
    format!("Written by {} from `ogsigma off-grid`, one record a cell, each keyed by the sha256 of the cell's group in the library it searched; rebuild a cell's record with `make off-grid/CELL`, do not edit it.", crate::deck::GENERATOR)
}

pub use crate::judge::records::cell_digest;

/// Reads a committed off-grid report against a library: every cell of the
/// library with constraint tables must have a record made from its very
/// cell group, no record may name a cell that the library lacks, every row
/// must parse, no written table may miss, and every constraint table must
/// have a row. Gives the rows of each cell.
pub fn check_report(report: &str, library_text: &str, tables: &BTreeMap<String, Vec<ReferenceTable>>) -> std::result::Result<BTreeMap<String, usize>, String> {
    let records = crate::judge::records::split(report, TITLE)?;
    let groups = crate::liberty::write::cell_groups(library_text)?;
    if let Some(cell) = records.keys().find(|cell| !groups.contains_key(*cell)) {
        return Err(format!("the record of {} names a cell that the library lacks", cell));
    }
    let mut counts = BTreeMap::new();
    for cell in groups.keys() {
        let mine = tables.get(cell).ok_or_else(|| format!("the tables of {} were not read", cell))?;
        let constraint = |table: &&ReferenceTable| table.kind == "rise_constraint" || table.kind == "fall_constraint";
        let record = match records.get(cell) {
            Some(record) => record,
            None if !mine.iter().any(|table| constraint(&table)) => continue,
            None => return Err(format!("{} has constraint tables and the report has no record of it", cell)),
        };
        let digest = cell_digest(library_text, cell)?;
        let rows = check_record(record, &digest, mine).map_err(|message| format!("record of {}: {}", cell, message))?;
        counts.insert(cell.clone(), rows);
    }
    Ok(counts)
}

fn check_record(report: &str, digest: &str, tables: &[ReferenceTable]) -> std::result::Result<usize, String> {
    let named = report
        .lines()
        .find_map(|line| line.strip_prefix("Library ").and_then(|rest| rest.split_once("(cell sha256 ")).map(|(_, tail)| tail.trim_end_matches(").").to_string()))
        .ok_or("the record names no cell digest")?;
    if named != digest {
        return Err(format!("the record is of a cell group with sha256 {}, not of {}", named, digest));
    }
    let mut rows = Vec::new();
    let mut in_table = false;
    for line in report.lines() {
        if line.starts_with("| arc |") {
            in_table = true;
            continue;
        }
        if !in_table || line.starts_with("|---") {
            continue;
        }
        if !line.starts_with('|') {
            if !rows.is_empty() {
                in_table = false;
            }
            continue;
        }
        let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
        let [arc, kind, related, constrained, direct, table, error, bound, result] = cells.as_slice() else {
            return Err(format!("unparsed row {:?}", line));
        };
        for number in [related, constrained, direct, table, error, bound] {
            number.parse::<f64>().map_err(|_| format!("unparsed number {:?} in {:?}", number, line))?;
        }
        match *result {
            "pass" | "pass, left out" | "miss, left out" => {}
            "miss" => return Err(format!("{} {} misses the off-grid bound: {}", arc, kind, line)),
            other => return Err(format!("unknown result {:?} in {:?}", other, line)),
        }
        rows.push((arc.to_string(), kind.to_string()));
    }
    if rows.is_empty() {
        return Err("the report holds no comparison".into());
    }
    for table in tables.iter().filter(|table| table.kind == "rise_constraint" || table.kind == "fall_constraint") {
        let arc = format!("{}-{}-{}", table.related_pin, table.pin, table.timing_type);
        if !rows.iter().any(|(a, k)| *a == arc && *k == table.kind) {
            return Err(format!("{} {} of the library has no off-grid row", arc, table.kind));
        }
    }
    Ok(rows.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    const RECORD: &str = "## c\n\nLibrary liberty/x.lib (cell sha256 DIGEST).\n\n| arc | table | related (ns) | constrained (ns) | direct (ps) | table (ps) | error (ps) | bound (ps) | result |\n|---|---|---|---|---|---|---|---|---|\n| CLK-RESET_B-removal_rising | rise_constraint | 0.25 | 0.25 | 300.77 | 287.81 | -12.96 | 15.04 | pass |\n| CLK-D-setup_rising | rise_constraint | 1 | 0.25 | 68.39 | 59.29 | -9.10 | 3.42 | miss, left out |\n\nWorst: text.\n";

    const LIBRARY: &str = "library (\"x\") {\n  time_unit : \"1ns\";\n  cell (\"c\") {\n    area : 1;\n  }\n  cell (\"d\") {\n    area : 2;\n  }\n}\n";

    // the report of one record, that of cell c, made from LIBRARY
    fn report(record: &str) -> String {
        let digest = cell_digest(LIBRARY, "c").unwrap();
        crate::judge::records::join(TITLE, &note(), &BTreeMap::from([("c".to_string(), record.replace("DIGEST", &digest))]))
    }

    fn tables(list: Vec<ReferenceTable>) -> BTreeMap<String, Vec<ReferenceTable>> {
        BTreeMap::from([("c".to_string(), list), ("d".to_string(), Vec::new())])
    }

    fn removal() -> ReferenceTable {
        ReferenceTable {
            pin: "RESET_B".into(),
            related_pin: "CLK".into(),
            timing_type: "removal_rising".into(),
            timing_sense: None,
            when: None,
            kind: "rise_constraint".into(),
            template: "t".into(),
            variables: vec!["related_pin_transition".into(), "constrained_pin_transition".into()],
            index_1: vec![0.01e-9, 1.5e-9],
            index_2: vec![0.01e-9, 1.5e-9],
            values: vec![vec![1e-10, 2e-10], vec![3e-10, 4e-10]],
        }
    }

    #[test]
    fn committed_report_must_match_its_library_and_pass() {
        let check = |report: &str, library: &str, list: Vec<ReferenceTable>| check_report(report, library, &tables(list));
        assert_eq!(check(&report(RECORD), LIBRARY, vec![removal()]), Ok(BTreeMap::from([("c".to_string(), 2)])));
        // a change to the cell's group, not to another's or to the header
        assert!(check(&report(RECORD), &LIBRARY.replace("area : 1;", "area : 3;"), vec![removal()]).unwrap_err().contains("not of"));
        check(&report(RECORD), &LIBRARY.replace("area : 2;", "area : 3;"), vec![removal()]).unwrap();
        check(&report(RECORD), &LIBRARY.replace("\"1ns\"", "\"1ps\""), vec![removal()]).unwrap();
        let missed = RECORD.replace("15.04 | pass |", "15.04 | miss |");
        assert!(check(&report(&missed), LIBRARY, vec![removal()]).unwrap_err().contains("misses"));
        let garbled = RECORD.replace("287.81", "2x7.81");
        assert!(check(&report(&garbled), LIBRARY, vec![removal()]).is_err());
        let short = RECORD.replace(" | 15.04 | pass |", " | pass |");
        assert!(check(&report(&short), LIBRARY, vec![removal()]).is_err());
        let mut other = removal();
        other.kind = "fall_constraint".into();
        assert!(check(&report(RECORD), LIBRARY, vec![removal(), other]).unwrap_err().contains("no off-grid row"));
        // a cell with constraint tables and no record, and a record of a cell the library lacks
        let mut both = tables(vec![removal()]);
        both.insert("d".into(), vec![removal()]);
        assert!(check_report(&report(RECORD), LIBRARY, &both).unwrap_err().contains("d has constraint tables and the report has no record"));
        assert!(check(&report(RECORD).replace("## c", "## e"), LIBRARY, vec![removal()]).unwrap_err().contains("lacks"));
        assert!(check(&report("## c\n\nLibrary x (cell sha256 abc).\n"), LIBRARY, vec![]).is_err());
        assert!(check("", LIBRARY, vec![]).is_err());
    }

    #[test]
    fn interpolation_reads_the_axes_by_their_variables() {
        let cell = crate::cell::Cell::load(std::path::Path::new("cells/sky130_fd_sc_hd__dfrtp_2.toml")).unwrap();
        let arc = cell.arcs.iter().find(|arc| arc.timing_type == "removal_rising").unwrap();
        // (0.5, 0.25) of the way along each axis: 1 + 0.5 (3 - 1) = 2, 2 + 0.5 (4 - 2) = 3, 2 + 0.25 (3 - 2) = 2.25
        let table = removal();
        let at = |r: f64, c: f64| interpolate(&table, arc, 0.01e-9 + r * 1.49e-9, 0.01e-9 + c * 1.49e-9).unwrap();
        assert!((at(0.5, 0.25) - 2.25e-10).abs() < 1e-22);
        let mut swapped = table.clone();
        swapped.variables.reverse();
        assert!((interpolate(&swapped, arc, 0.01e-9 + 0.25 * 1.49e-9, 0.01e-9 + 0.5 * 1.49e-9).unwrap() - 2.25e-10).abs() < 1e-22);
        let mut garbled = table.clone();
        garbled.variables = vec!["input_net_transition".into(), "total_output_net_capacitance".into()];
        assert!(interpolate(&garbled, arc, 0.5e-9, 0.5e-9).is_err());
        let pulse = cell.arcs.iter().find(|arc| arc.kind == ArcKind::Pulse).unwrap();
        let mut column = table.clone();
        column.variables = vec!["related_pin_transition".into()];
        column.index_2 = Vec::new();
        column.values = vec![vec![1e-10], vec![3e-10]];
        assert!((interpolate(&column, pulse, 0.01e-9 + 0.75 * 1.49e-9, 0.0).unwrap() - 2.5e-10).abs() < 1e-22);
        column.values = vec![vec![1e-10, 2e-10]];
        assert!(interpolate(&column, pulse, 0.5e-9, 0.0).is_err());
    }

    fn comparison(direct_ps: f64, table_ps: f64) -> Comparison {
        Comparison { arc: "a".into(), kind: "rise_constraint".into(), related: 0.25e-9, constrained: 0.25e-9, direct: direct_ps * 1e-12, table: table_ps * 1e-12, left_out: false }
    }

    #[test]
    fn bound_is_five_percent_or_two_picoseconds() {
        // 5% of 100 ps is 5 ps
        assert!(comparison(100.0, 104.9).passes());
        assert!(!comparison(100.0, 105.1).passes());
        assert!(!comparison(100.0, 94.9).passes());
        assert!(comparison(-100.0, -95.1).passes());
        // 5% of 10 ps is below the 2 ps floor
        assert!(comparison(10.0, 11.9).passes());
        assert!(!comparison(10.0, 12.1).passes());
        assert!(!comparison(-10.0, -12.1).passes());
    }

    #[test]
    fn a_select_pin_keeps_its_larger_pairing_in_either_order() {
        // two pairings of one table at one point, and another table's row
        let (small, large) = (comparison(40.0, 50.0), comparison(60.0, 50.0));
        let mut other = comparison(10.0, 10.0);
        other.kind = "fall_constraint".into();
        for pair in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let mut kept = Vec::new();
            for c in pair.into_iter().chain([other.clone()]) {
                keep_larger_pairing(&mut kept, c);
            }
            assert_eq!(kept.len(), 2);
            assert_eq!(kept[0].direct, 60e-12);
            assert_eq!(kept[1], other);
        }
    }

    #[test]
    fn worst_is_furthest_past_its_bound_in_either_order() {
        // 3 ps over a 5 ps bound is 0.6; 1.8 ps over the 2 ps floor is 0.9
        let (a, b) = (comparison(100.0, 103.0), comparison(10.0, 11.8));
        for pair in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            assert_eq!(worst(&pair), Some(&b));
        }
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn off_axis_needs_a_point_between_entries() {
        let axis = [0.01e-9, 0.5e-9, 1.5e-9];
        assert!(off_axis(&axis, 0.25e-9));
        assert!(off_axis(&axis, 1.0e-9));
        assert!(!off_axis(&axis, 0.5e-9));
        assert!(!off_axis(&axis, 1.5e-9));
        assert!(!off_axis(&axis, 2.0e-9));
        assert!(!off_axis(&[], 1.0e-9));
    }
}
