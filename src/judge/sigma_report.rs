use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::fmt::{self, Write};
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::kit::hex;
use crate::judge::records;
use crate::liberty::read::read_cell_tables;

/// One sigma table of one arc, from the library and from the sigma check's
/// own Monte Carlo at a point off the grid.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    /// The sigma group, such as ocv_sigma_cell_rise.
    pub kind: String,
    /// Seconds.
    pub transition: f64,
    /// Farads.
    pub load: f64,
    /// Seconds, the bilinear interpolation of the library's table.
    pub library: f64,
    /// Seconds, the sample sigma of the check's Monte Carlo.
    pub check: f64,
    pub samples: usize,
    /// a constraint table, whose `load` holds the constrained pin transition
    pub constraint: bool,
    /// distance along each axis to the nearest point where the library's
    /// sigma was measured, in the units of `transition` and `load`; a pulse
    /// width has one axis, and its second is None
    pub distance: (f64, Option<f64>),
}

impl Comparison {
    pub fn bound(&self) -> f64 {
        bound(self.check)
    }

    pub fn passes(&self) -> bool {
        (self.library - self.check).abs() <= self.bound()
    }

    pub fn arc(&self) -> ArcKey {
        ArcKey { cell: self.cell.clone(), pin: self.pin.clone(), related_pin: self.related_pin.clone(), timing_type: self.timing_type.clone() }
    }
}

fn bound(check: f64) -> f64 {
    (0.15 * check).max(1e-12)
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcKey {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
}

impl fmt::Display for ArcKey {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}/{}/{}/{}", self.cell, self.pin, self.related_pin, self.timing_type)
    }
}

/// One row of a record, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub arc: ArcKey,
    pub kind: String,
    pub transition: f64,
    pub load: f64,
    pub library: f64,
    pub check: f64,
    pub bound: f64,
    pub pass: bool,
    /// from the constraint table, whose `load` is a transition in seconds
    pub constraint: bool,
}

/// One cell's record: the library it checked, the digest of that cell's
/// group, its rows and its missed arcs.
#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    pub cell: String,
    pub library: PathBuf,
    pub digest: String,
    pub rows: Vec<Row>,
    pub missed: Vec<ArcKey>,
}

const TITLE: &str = "# Sigma check";
const COLUMNS: &str =
    "| cell | arc | table | transition (ns) | load (pF) | from measured | library (ps) | check (ps) | error (ps) | error (%) | bound (ps) | result |";
const RULE: &str = "|---|---|---|---|---|---|---|---|---|---|---|---|";
const CONSTRAINT_COLUMNS: &str =
    "| cell | arc | table | related (ns) | constrained (ns) | from measured | library (ps) | check (ps) | error (ps) | error (%) | bound (ps) | result |";

pub use crate::judge::records::cell_digest;

/// An index value in ns or pF, rounded to 1e-9 of the unit so that no binary tail shows.
fn clean(value: f64) -> String {
    format!("{}", (value * 1e9).round() / 1e9)
}

fn missed_arcs(comparisons: &[Comparison]) -> BTreeSet<ArcKey> {
    comparisons.iter().filter(|comparison| !comparison.passes()).map(Comparison::arc).collect()
}

fn missed_line(missed: &BTreeSet<ArcKey>) -> String {
    if missed.is_empty() {
        "arcs missed: NONE".into()
    } else {
        format!("arcs missed: {}", missed.iter().map(ArcKey::to_string).collect::<Vec<_>>().join(", "))
    }
}

/// One cell's record, headed by the cell's name.
pub fn write_record(library_path: &Path, cell: &str, cell_digest: &str, seed_family: &str, comparisons: &[Comparison], command: &str) -> String {
    let counts: BTreeSet<usize> = comparisons.iter().map(|comparison| comparison.samples).collect();
    let samples = match (counts.first(), counts.last()) {
        (Some(least), Some(most)) if least == most => format!("{} Monte Carlo samples at each point", least),
        (Some(least), Some(most)) => format!("{} to {} Monte Carlo samples a point", least, most),
        _ => "no points sampled".into(),
    };

    let mut out = String::new();
    writeln!(out, "## {}", cell).unwrap();
    writeln!(out).unwrap();
    writeln!(out, "library: {}", library_path.display()).unwrap();
    writeln!(out, "cell sha256: {}", cell_digest).unwrap();
    writeln!(out).unwrap();
    writeln!(out, "Command: `{}`", command.replace(['\n', '\r'], " ")).unwrap();
    writeln!(out).unwrap();
    writeln!(out, "Seed family `{}`, {}.", seed_family, samples).unwrap();
    writeln!(
        out,
        "The library sigma is the bilinear interpolation of its table at the point, and a row passes when |library - check| <= max(0.15 check, 1 ps). From measured is the distance along each axis to the nearest point where the library's sigma was measured."
    )
    .unwrap();
    writeln!(out).unwrap();

    // rows, delay tables first
    let delays: Vec<&Comparison> = comparisons.iter().filter(|comparison| !comparison.constraint).collect();
    let constraints: Vec<&Comparison> = comparisons.iter().filter(|comparison| comparison.constraint).collect();
    writeln!(out, "{}", COLUMNS).unwrap();
    writeln!(out, "{}", RULE).unwrap();
    write_rows(&mut out, &delays);
    if !constraints.is_empty() {
        writeln!(out).unwrap();
        writeln!(out, "{}", CONSTRAINT_COLUMNS).unwrap();
        writeln!(out, "{}", RULE).unwrap();
        write_rows(&mut out, &constraints);
    }
    writeln!(out).unwrap();
    writeln!(out, "{}", missed_line(&missed_arcs(comparisons))).unwrap();
    out
}

fn note() -> String {
    format!("Generated by {} (`ogsigma sigma-check`), one record a cell, each keyed by the sha256 of the cell's group in the library it checked; rebuild a cell's record with `make sigma-check/CELL`, do not edit it.", crate::deck::GENERATOR)
}

/// The report with one cell's record put in, in place of any record of
/// that cell; the other records are kept as written, and a report that does
/// not read fails.
pub fn put_record(report: Option<&str>, cell: &str, record: &str) -> std::result::Result<String, String> {
    let text = records::put(report, TITLE, &note(), cell, record)?;
    parse_text(&text)?;
    Ok(text)
}

fn write_rows(out: &mut String, comparisons: &[&Comparison]) {
    for comparison in comparisons {
        let error = comparison.library - comparison.check;
        let percent = if comparison.check > 0.0 { format!("{:+.1}", 100.0 * error / comparison.check) } else { "-".into() };
        writeln!(
            out,
            "| {} | {} from {} ({}) | {} | {} | {} | {} | {:.3} | {:.3} | {:+.3} | {} | {:.3} | {} |",
            comparison.cell,
            comparison.pin,
            comparison.related_pin,
            comparison.timing_type,
            comparison.kind,
            clean(comparison.transition * 1e9),
            clean(if comparison.constraint { comparison.load * 1e9 } else { comparison.load * 1e12 }),
            distance_text(comparison),
            comparison.library * 1e12,
            comparison.check * 1e12,
            error * 1e12,
            percent,
            comparison.bound() * 1e12,
            if comparison.passes() { "pass" } else { "MISS" }
        )
        .unwrap();
    }
}

fn distance_text(comparison: &Comparison) -> String {
    let (along, across) = comparison.distance;
    let second = if comparison.constraint { ("ns", 1e9) } else { ("pF", 1e12) };
    match across {
        Some(across) => format!("{} ns, {} {}", clean(along * 1e9), clean(across * second.1), second.0),
        None => format!("{} ns", clean(along * 1e9)),
    }
}

fn parse_distance(text: &str, constraint: bool) -> std::result::Result<(), String> {
    let units = if constraint { ["ns", "ns"] } else { ["ns", "pF"] };
    let parts: Vec<&str> = text.split(", ").collect();
    if parts.is_empty() || parts.len() > 2 || (!constraint && parts.len() != 2) {
        return Err(format!("distance {:?} is not one or two lengths", text));
    }
    for (part, unit) in parts.iter().zip(units) {
        let value = part.strip_suffix(unit).map(str::trim).ok_or_else(|| format!("distance {:?} is not in {}", part, unit))?;
        if number(value, "distance")? < 0.0 {
            return Err(format!("distance {:?} is negative", part));
        }
    }
    Ok(())
}

fn number(text: &str, what: &str) -> std::result::Result<f64, String> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("{} {:?} is not a number", what, text)),
    }
}

fn parse_arc(cell: &str, text: &str) -> std::result::Result<ArcKey, String> {
    let garbled = || format!("arc {:?} is not PIN from RELATED_PIN (TIMING_TYPE)", text);
    let (pins, timing_type) = text.strip_suffix(')').and_then(|text| text.rsplit_once(" (")).ok_or_else(garbled)?;
    let (pin, related_pin) = pins.split_once(" from ").ok_or_else(garbled)?;
    if [cell, pin, related_pin, timing_type].iter().any(|word| word.is_empty() || word.contains(char::is_whitespace)) {
        return Err(garbled());
    }
    Ok(ArcKey { cell: cell.into(), pin: pin.into(), related_pin: related_pin.into(), timing_type: timing_type.into() })
}

fn parse_row(line: &str, constraint: bool) -> std::result::Result<Row, String> {
    let inner = line.strip_prefix('|').and_then(|line| line.strip_suffix('|')).ok_or("row is not closed by '|'")?;
    let fields: Vec<&str> = inner.split('|').map(str::trim).collect();
    let [cell, arc, kind, transition, load, distance, library, check, error, percent, bound, result] = fields[..] else {
        return Err(format!("row has {} fields, not 12", fields.len()));
    };
    let arc = parse_arc(cell, arc)?;
    parse_distance(distance, constraint)?;
    if !kind.starts_with("ocv_sigma_") {
        return Err(format!("table {:?} is not an ocv_sigma group", kind));
    }
    number(error, "error")?;
    if percent != "-" {
        number(percent, "error percentage")?;
    }
    let pass = match result {
        "pass" => true,
        "MISS" => false,
        other => return Err(format!("result {:?} is neither pass nor MISS", other)),
    };
    Ok(Row {
        arc,
        kind: kind.into(),
        transition: number(transition, "transition")? * 1e-9,
        load: number(load, "load")? * if constraint { 1e-9 } else { 1e-12 },
        library: number(library, "library sigma")? * 1e-12,
        check: number(check, "check sigma")? * 1e-12,
        bound: number(bound, "bound")? * 1e-12,
        pass,
        constraint,
    })
}

fn parse_missed(text: &str) -> std::result::Result<Vec<ArcKey>, String> {
    if text == "NONE" {
        return Ok(Vec::new());
    }
    text.split(',')
        .map(|item| match item.trim().split('/').collect::<Vec<_>>()[..] {
            [cell, pin, related_pin, timing_type] if [cell, pin, related_pin, timing_type].iter().all(|word| !word.is_empty()) => {
                Ok(ArcKey { cell: cell.into(), pin: pin.into(), related_pin: related_pin.into(), timing_type: timing_type.into() })
            }
            _ => Err(format!("missed arc {:?} is not CELL/PIN/RELATED_PIN/TIMING_TYPE", item.trim())),
        })
        .collect()
}

fn set_once(slot: &mut Option<String>, key: &str, value: &str) -> std::result::Result<(), String> {
    if slot.is_some() {
        return Err(format!("the report has two {} lines", key));
    }
    *slot = Some(value.trim().to_string());
    Ok(())
}

fn parse_text(text: &str) -> std::result::Result<Vec<Record>, String> {
    records::split(text, TITLE)?.iter().map(|(cell, record)| parse_record(cell, record).map_err(|message| format!("record of {}: {}", cell, message))).collect()
}

fn parse_record(cell: &str, text: &str) -> std::result::Result<Record, String> {
    let mut library = None;
    let mut digest = None;
    let mut missed = None;
    let mut table: Vec<(usize, &str)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if let Some(value) = line.strip_prefix("library:") {
            set_once(&mut library, "library:", value)?;
        } else if let Some(value) = line.strip_prefix("cell sha256:") {
            set_once(&mut digest, "cell sha256:", value)?;
        } else if let Some(value) = line.strip_prefix("arcs missed:") {
            set_once(&mut missed, "arcs missed:", value)?;
        } else if line.starts_with('|') {
            table.push((number + 1, line.trim_end()));
        }
    }

    // key lines
    let library = library.filter(|value| !value.is_empty()).ok_or("no library: line")?;
    let digest = digest.ok_or("no cell sha256: line")?;
    if digest.len() != 64 || !digest.chars().all(|c| c.is_ascii_digit() || ('a'..='f').contains(&c)) {
        return Err(format!("sha256 {:?} is not 64 lower-case hex digits", digest));
    }
    let missed = parse_missed(&missed.ok_or("no arcs missed: line")?)?;

    // table
    match table.as_slice() {
        [(_, columns), (_, rule), ..] if *columns == COLUMNS && *rule == RULE => {}
        [] => return Err("the record has no table".into()),
        [(line, _), ..] => return Err(format!("line {}: the table does not open with the expected columns", line)),
    }
    let mut rows = Vec::new();
    let mut constraint = false;
    let mut lines = table[2..].iter().peekable();
    while let Some((line, text)) = lines.next() {
        if *text == CONSTRAINT_COLUMNS && !constraint {
            match lines.next() {
                Some((_, rule)) if *rule == RULE => constraint = true,
                _ => return Err(format!("line {}: the constraint table has no rule line", line)),
            }
            continue;
        }
        let row = parse_row(text, constraint).map_err(|message| format!("line {}: {}", line, message))?;
        if row.arc.cell != cell {
            return Err(format!("line {}: a row of {} in the record of {}", line, row.arc.cell, cell));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err("the table has no rows".into());
    }
    if let Some(other) = missed.iter().find(|arc| arc.cell != cell) {
        return Err(format!("missed arc {} is not of {}", other, cell));
    }

    // missed list against the marks
    let marked: BTreeSet<ArcKey> = rows.iter().filter(|row| !row.pass).map(|row| row.arc.clone()).collect();
    let mut listed = missed.clone();
    listed.sort();
    if listed != marked.iter().cloned().collect::<Vec<_>>() {
        return Err(format!("{}, but the rows marked MISS give {}", missed_line(&missed.iter().cloned().collect()), missed_line(&marked)));
    }

    Ok(Record { cell: cell.to_string(), library: PathBuf::from(library), digest, rows, missed })
}

pub fn parse_report(text: &str, path: &Path) -> Result<Vec<Record>> {
    parse_text(text).map_err(|message| Error::Description { path: path.to_path_buf(), message })
}

/// What CI runs: the report must parse, hold a record of every cell of
/// the library that carries sigma tables, made from that very cell group,
/// and agree with it on which arcs carry sigma tables.
pub fn check_report(report: &Path, library: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(report).map_err(|e| Error::io(report, e))?;
    let records = parse_report(&text, report)?;
    let fail = |message: String| Error::Description { path: report.to_path_buf(), message };
    let library_text = std::fs::read_to_string(library).map_err(|e| Error::io(library, e))?;
    let groups = crate::liberty::write::cell_groups(&library_text).map_err(|message| Error::Description { path: library.to_path_buf(), message })?;

    // each record against its cell's group
    let mut problems = Vec::new();
    for record in &records {
        match groups.get(&record.cell) {
            None => problems.push(format!("the record of {} names a cell that {} lacks", record.cell, library.display())),
            Some(group) => {
                let digest = hex(&Sha256::digest(group.as_bytes()));
                if digest != record.digest {
                    problems.push(format!("stale: {} of {} has sha256 {}, its record was made from {}; rerun make sigma-check/{}", record.cell, library.display(), digest, record.digest, record.cell));
                }
            }
        }
    }
    if !problems.is_empty() {
        return Err(fail(problems.join("; ")));
    }

    // sigma tables of every cell of the library
    let mut tables_seen = 0;
    let mut carrying = 0;
    for cell in groups.keys() {
        let tables = read_cell_tables(library, cell)?;
        let sigma: Vec<_> = tables.iter().filter(|table| table.kind.starts_with("ocv_sigma_")).collect();
        let record = records.iter().find(|record| record.cell == *cell);
        let record = match (record, sigma.is_empty()) {
            (Some(record), _) => record,
            (None, true) => continue,
            (None, false) => {
                problems.push(format!("{} carries {} ocv_sigma tables and the report has no record of it", cell, sigma.len()));
                continue;
            }
        };
        carrying += usize::from(!sigma.is_empty());
        for table in sigma {
            let arc = ArcKey { cell: cell.to_string(), pin: table.pin.clone(), related_pin: table.related_pin.clone(), timing_type: table.timing_type.clone() };
            tables_seen += 1;
            if record.missed.contains(&arc) {
                problems.push(format!("missed arc {} still has {} in the library", arc, table.kind));
            } else if !record.rows.iter().any(|row| row.arc == arc && row.kind == table.kind) {
                problems.push(format!("{} of {} has no row in the report", table.kind, arc));
            }
        }
    }
    if !problems.is_empty() {
        return Err(fail(problems.join("; ")));
    }

    let rows: Vec<&Row> = records.iter().flat_map(|record| &record.rows).collect();
    let passed = rows.iter().filter(|row| row.pass).count();
    let arcs: BTreeSet<&ArcKey> = rows.iter().map(|row| &row.arc).collect();
    let missed: usize = records.iter().map(|record| record.missed.len()).sum();
    Ok(vec![
        format!("{} holds {} records, each made from its cell's group in {}", report.display(), records.len(), library.display()),
        format!("{} rows over {} arcs: {} pass, {} MISS", rows.len(), arcs.len(), passed, rows.len() - passed),
        format!("each of the {} ocv_sigma tables of the {} cells that carry sigma has a row", tables_seen, carrying),
        format!("{} missed arcs, none with an ocv_sigma table left", missed),
    ])
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    const DIGEST: &str = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";

    fn comparison(kind: &str, library: f64, check: f64) -> Comparison {
        Comparison {
            constraint: false,
            cell: "lvf_dff".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            timing_type: "rising_edge".into(),
            kind: kind.into(),
            transition: 0.12e-9,
            load: 0.0107e-12,
            library,
            check,
            samples: 1600,
            distance: (0.0027e-9, Some(0.0021e-12)),
        }
    }

    fn pair() -> Vec<Comparison> {
        let mut miss = comparison("ocv_sigma_cell_fall", 30e-12, 20e-12);
        miss.related_pin = "RESET_B".into();
        miss.timing_type = "clear".into();
        vec![comparison("ocv_sigma_cell_rise", 8.4e-12, 8e-12), miss]
    }

    fn record(comparisons: &[Comparison]) -> String {
        write_record(Path::new("build/lib/lvf.lib"), "lvf_dff", DIGEST, "sigma", comparisons, "ogsigma sigma-check --library build/lib/lvf.lib")
    }

    fn report(comparisons: &[Comparison]) -> String {
        records::join(TITLE, &note(), &BTreeMap::from([("lvf_dff".to_string(), record(comparisons))]))
    }

    #[test]
    fn report_reads_back() {
        let text = report(&pair());
        let summary = parse_report(&text, Path::new("r.md")).unwrap().remove(0);
        assert_eq!(summary.cell, "lvf_dff");
        assert!(text.contains("| 0.0027 ns, 0.0021 pF |"), "{}", text);
        assert_eq!(summary.library, PathBuf::from("build/lib/lvf.lib"));
        assert_eq!(summary.digest, DIGEST);
        assert_eq!(summary.rows.len(), 2);
        assert!(summary.rows[0].pass && !summary.rows[1].pass);
        assert_eq!(summary.rows[1].kind, "ocv_sigma_cell_fall");
        assert_eq!(summary.missed, [pair()[1].arc()]);
        assert!(text.contains("arcs missed: lvf_dff/Q/RESET_B/clear\n"));

        let row = &summary.rows[0];
        assert_eq!(row.arc, pair()[0].arc());
        assert!((row.transition - 0.12e-9).abs() < 1e-18 && (row.load - 0.0107e-12).abs() < 1e-21);
        assert!((row.library - 8.4e-12).abs() < 1e-15 && (row.check - 8e-12).abs() < 1e-15);
        assert!((row.bound - 1.2e-12).abs() < 1e-15);

        let clean = report(&pair()[..1]);
        assert!(clean.contains("arcs missed: NONE\n"));
        assert!(parse_report(&clean, Path::new("r.md")).unwrap()[0].missed.is_empty());
    }

    #[test]
    fn constraint_rows_read_back_in_their_own_table() {
        let mut setup = comparison("ocv_sigma_rise_constraint", 12e-12, 11e-12);
        setup.pin = "D".into();
        setup.timing_type = "setup_rising".into();
        setup.transition = 0.25e-9;
        setup.load = 1.0e-9;
        setup.constraint = true;
        setup.distance = (0.1275e-9, Some(0.5e-9));
        let mut pulse = setup.clone();
        pulse.timing_type = "min_pulse_width".into();
        pulse.distance = (0.0039e-9, None);
        let text = report(&[setup.clone(), pair()[0].clone(), pulse]);
        assert!(text.contains(CONSTRAINT_COLUMNS));
        assert!(text.contains("| 0.1275 ns, 0.5 ns |") && text.contains("| 0.0039 ns |"), "{}", text);
        let mut summary = parse_report(&text, Path::new("r.md")).unwrap().remove(0);
        summary.rows.pop();
        assert_eq!(summary.rows.len(), 2);
        let (delay, constraint) = (&summary.rows[0], &summary.rows[1]);
        assert!(!delay.constraint && constraint.constraint);
        assert_eq!(constraint.kind, "ocv_sigma_rise_constraint");
        assert!((constraint.transition - 0.25e-9).abs() < 1e-18 && (constraint.load - 1.0e-9).abs() < 1e-18);

        // a constraint header with no rule line is refused
        let broken = text.replace(&format!("{}\n{}", CONSTRAINT_COLUMNS, RULE), CONSTRAINT_COLUMNS);
        assert!(parse_report(&broken, Path::new("r.md")).is_err());
    }

    #[test]
    fn bound_takes_fifteen_percent_or_one_picosecond() {
        // check 4 ps: 15% is 0.6 ps, so the 1 ps floor holds
        assert!((comparison("k", 0.0, 4e-12).bound() - 1e-12).abs() < 1e-24);
        assert!(comparison("k", 4.99e-12, 4e-12).passes());
        assert!(comparison("k", 3.01e-12, 4e-12).passes());
        assert!(!comparison("k", 5.01e-12, 4e-12).passes());
        assert!(!comparison("k", 2.99e-12, 4e-12).passes());

        // check 20 ps: 15% is 3 ps
        assert!((comparison("k", 0.0, 20e-12).bound() - 3e-12).abs() < 1e-24);
        assert!(comparison("k", 22.99e-12, 20e-12).passes());
        assert!(comparison("k", 17.01e-12, 20e-12).passes());
        assert!(!comparison("k", 23.01e-12, 20e-12).passes());
        assert!(!comparison("k", 16.99e-12, 20e-12).passes());

        assert!(!comparison("k", f64::NAN, 20e-12).passes());
    }

    #[test]
    fn garbled_reports_are_refused() {
        let text = report(&pair());
        let refused = |text: &str| parse_report(text, Path::new("r.md")).unwrap_err().to_string();

        let row = text.lines().find(|line| line.contains("ocv_sigma_cell_rise")).unwrap();
        let garbled = text.replace(row, &row.replace("| pass |", "| fine |"));
        assert!(refused(&garbled).starts_with("r.md: "));
        assert!(!refused(&text.replace(row, &row.replace("8.400", "8.4.0"))).is_empty());
        assert!(!refused(&text.replace(row, &row.replace(" from ", " to "))).is_empty());

        assert!(!refused(&text.replace(row, &row.replace("0.0021 pF", "0.0021 ns"))).is_empty());
        assert!(!refused(&text.replace(row, &row.replace("0.0021 pF", "-0.0021 pF"))).is_empty());
        assert!(refused(&text.replace(TITLE, "# Sigma")).contains("does not open"));
        assert!(refused(&text.replace("## lvf_dff", "## lvf dff")).contains("not a cell name"));
        assert!(refused(&format!("{}\n{}", text, record(&pair()))).contains("two records"));
        assert!(refused(&format!("{}\n", TITLE)).contains("no record"));
        assert!(refused(&text.replace("## lvf_dff", "## lvf_other")).contains("a row of lvf_dff in the record of lvf_other"));

        let no_digest: String = text.lines().filter(|line| !line.starts_with("cell sha256:")).map(|line| format!("{}\n", line)).collect();
        assert!(refused(&no_digest).contains("sha256"));
        assert!(refused(&text.replace(DIGEST, &DIGEST[..63])).contains("64"));

        assert!(refused(&text.replace("arcs missed: lvf_dff/Q/RESET_B/clear", "arcs missed: NONE")).contains("MISS"));
        assert!(!refused(&text.replace("RESET_B/clear", "RESET_B/clear, lvf_dff/Q/CLK/rising_edge")).is_empty());

        assert!(refused(&report(&[])).contains("no rows"));
    }

    const HEAD: &str = r#"library ("lvf_test") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template ("ogsigma_sigma_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell ("lvf_dff") {
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("ogsigma_sigma_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.3");
          values ("0.3, 0.5", "0.4, 0.7");
        }
"#;

    const SIGMA: &str = r#"        ocv_sigma_cell_rise ("ogsigma_sigma_2x2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.3");
          values ("0.004, 0.006", "0.005, 0.009");
        }
"#;

    const TAIL: &str = "      }\n    }\n  }\n}\n";

    const CLEAR: &str = r#"      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        ocv_sigma_cell_fall ("ogsigma_sigma_2x2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.3");
          values ("0.003, 0.005", "0.004, 0.008");
        }
      }
"#;

    struct Folder(PathBuf);

    impl Folder {
        fn new(name: &str) -> Folder {
            let path = std::env::temp_dir().join(format!("ogsigma-sigma-check-{}-{}", name, std::process::id()));
            let _ = std::fs::remove_dir_all(&path);
            std::fs::create_dir_all(&path).unwrap();
            Folder(path)
        }

        // the library and a report made from it
        fn write(&self, library: &str, comparisons: &[Comparison]) -> (PathBuf, PathBuf) {
            let library_path = self.0.join("lvf.lib");
            let report_path = self.0.join("sigma_check.md");
            std::fs::write(&library_path, library).unwrap();
            let digest = cell_digest(library, "lvf_dff").unwrap();
            let record = write_record(&library_path, "lvf_dff", &digest, "sigma", comparisons, "test");
            std::fs::write(&report_path, records::join(TITLE, &note(), &BTreeMap::from([("lvf_dff".to_string(), record)]))).unwrap();
            (library_path, report_path)
        }
    }

    impl Drop for Folder {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    fn one_arc() -> String {
        format!("{}{}{}", HEAD, SIGMA, TAIL)
    }

    #[test]
    fn reader_keeps_sigma_tables() {
        let folder = Folder::new("reader");
        let (library, _) = folder.write(&one_arc(), &[]);
        let tables = read_cell_tables(&library, "lvf_dff").unwrap();
        let sigma = tables.iter().find(|table| table.kind == "ocv_sigma_cell_rise").unwrap();
        assert_eq!((sigma.pin.as_str(), sigma.related_pin.as_str(), sigma.timing_type.as_str()), ("Q", "CLK", "rising_edge"));
        assert!((sigma.values[1][1] - 9e-12).abs() < 1e-24);
        assert!((sigma.index_2[1] - 0.3e-12).abs() < 1e-24);
    }

    #[test]
    fn matching_report_passes() {
        let folder = Folder::new("matching");
        let (library, report) = folder.write(&one_arc(), &[comparison("ocv_sigma_cell_rise", 8.4e-12, 8e-12)]);
        let lines = check_report(&report, &library).unwrap();
        assert!(lines.iter().any(|line| line.contains("1 ocv_sigma tables")));

        // a missed arc whose sigma tables were left out
        let (library, report) = folder.write(&format!("{}{}", HEAD, TAIL), &[comparison("ocv_sigma_cell_rise", 30e-12, 8e-12)]);
        check_report(&report, &library).unwrap();
    }

    #[test]
    fn stale_or_missing_report_fails() {
        let folder = Folder::new("stale");
        let (library, report) = folder.write(&one_arc(), &[comparison("ocv_sigma_cell_rise", 8.4e-12, 8e-12)]);
        std::fs::write(&library, one_arc().replace("0.009", "0.008")).unwrap();
        assert!(check_report(&report, &library).unwrap_err().to_string().contains("stale"));

        std::fs::remove_file(&report).unwrap();
        assert!(matches!(check_report(&report, &library), Err(Error::Io { .. })));
    }

    #[test]
    fn missed_arc_with_sigma_tables_fails() {
        let folder = Folder::new("missed");
        let (library, report) = folder.write(&one_arc(), &[comparison("ocv_sigma_cell_rise", 30e-12, 8e-12)]);
        assert!(check_report(&report, &library).unwrap_err().to_string().contains("still has ocv_sigma_cell_rise"));
    }

    #[test]
    fn unchecked_sigma_table_fails() {
        let folder = Folder::new("unchecked");
        let library = format!("{}{}      }}\n{}    }}\n  }}\n}}\n", HEAD, SIGMA, CLEAR);
        let (library, report) = folder.write(&library, &[comparison("ocv_sigma_cell_rise", 8.4e-12, 8e-12)]);
        let message = check_report(&report, &library).unwrap_err().to_string();
        assert!(message.contains("ocv_sigma_cell_fall of lvf_dff/Q/RESET_B/clear has no row"), "{}", message);
    }

    #[test]
    fn cell_the_report_never_names_is_read_too() {
        let folder = Folder::new("other_cell");
        let first = format!("{}{}{}", HEAD, SIGMA, TAIL);
        let body = &first[first.find("  cell (").unwrap()..first.rfind('}').unwrap()];
        let library = format!("{}{}}}\n", &first[..first.rfind('}').unwrap()], body.replace("lvf_dff", "lvf_other"));
        let (library, report) = folder.write(&library, &[comparison("ocv_sigma_cell_rise", 8.4e-12, 8e-12)]);
        let message = check_report(&report, &library).unwrap_err().to_string();
        assert!(message.contains("lvf_other carries 1 ocv_sigma tables and the report has no record of it"), "{}", message);
    }

    // the library of `one_arc` with a second cell, lvf_other, of its own sigma
    fn two_cells(other_sigma: &str) -> String {
        let first = one_arc();
        let body = &first[first.find("  cell (").unwrap()..first.rfind('}').unwrap()];
        let other = body.replace("lvf_dff", "lvf_other").replace("0.009\"", &format!("{}\"", other_sigma));
        format!("{}{}}}\n", &first[..first.rfind('}').unwrap()], other)
    }

    #[test]
    fn each_cell_is_held_to_its_own_record() {
        let folder = Folder::new("two_cells");
        let library = two_cells("0.009");
        let (library_path, report) = folder.write(&library, &[comparison("ocv_sigma_cell_rise", 8.4e-12, 8e-12)]);

        // the second cell's record, put in beside the first in either order
        let mut other = comparison("ocv_sigma_cell_rise", 8.4e-12, 8e-12);
        other.cell = "lvf_other".into();
        let other_record = write_record(&library_path, "lvf_other", &cell_digest(&library, "lvf_other").unwrap(), "sigma", &[other], "test");
        let first_text = std::fs::read_to_string(&report).unwrap();
        let both = put_record(Some(&first_text), "lvf_other", &other_record).unwrap();
        std::fs::write(&report, &both).unwrap();
        assert_eq!(check_report(&report, &library_path).unwrap()[0], format!("{} holds 2 records, each made from its cell's group in {}", report.display(), library_path.display()));
        let dff_record = records::split(&first_text, TITLE).unwrap().remove("lvf_dff").unwrap();
        let other_first = put_record(Some(&put_record(None, "lvf_other", &other_record).unwrap()), "lvf_dff", &dff_record).unwrap();
        assert_eq!(other_first, both);

        // a record put in again replaces the cell's own
        assert_eq!(put_record(Some(&both), "lvf_other", &other_record).unwrap(), both);

        // a change to the second cell alone makes its record stale, not the first's
        std::fs::write(&library_path, two_cells("0.008")).unwrap();
        let message = check_report(&report, &library_path).unwrap_err().to_string();
        assert!(message.contains("stale: lvf_other") && !message.contains("stale: lvf_dff"), "{}", message);

        // a change outside every cell group leaves both records standing
        std::fs::write(&library_path, library.replace("nom_temperature : 25;", "nom_temperature : 25.0;")).unwrap();
        check_report(&report, &library_path).unwrap();

        // a record of a cell that the library lacks
        std::fs::write(&library_path, one_arc()).unwrap();
        assert!(check_report(&report, &library_path).unwrap_err().to_string().contains("names a cell that"));

        // a garbled report is never overwritten
        assert!(put_record(Some("# Sigma check of lvf.lib\n"), "lvf_other", &other_record).is_err());
    }
}
