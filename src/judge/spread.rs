//! Global spread: how far each process corner's tables lie from the nominal
//! corner's, point by point, and the skew reading of the fs and sf corners.

use sha2::{Digest, Sha256};
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::corner::{Corner, Speed};
use crate::error::{Error, Result};
use crate::kit::hex;
use crate::liberty::read::{read_cell_tables, Table};
use crate::liberty::write::condition_name;

/// The table groups whose spread is reported. Sigma groups are local
/// variation and stay out.
pub const SPREAD_KINDS: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];

/// The library file of a corner, as `make lib` names it.
pub fn library_file(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join(format!("ogsigma_hd__{}.lib", condition_name(corner)))
}

/// Indices of the largest and the smallest value, each the first of its
/// value. An empty list or a value that is not finite is an error.
pub fn extremes(values: &[f64]) -> std::result::Result<(usize, usize), String> {
    if values.is_empty() {
        return Err("no values to rank".into());
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(format!("value {} is not finite", bad));
    }
    let mut largest = 0;
    let mut smallest = 0;
    for (index, value) in values.iter().enumerate() {
        if *value > values[largest] {
            largest = index;
        }
        if *value < values[smallest] {
            smallest = index;
        }
    }
    Ok((largest, smallest))
}

/// One table of one arc at the nominal corner, with the shift of every
/// other corner from it.
#[derive(Debug, Clone)]
pub struct TableSpread {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub kind: String,
    /// the template's two variables
    pub variables: Vec<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Seconds, `nominal[i][j]`.
    pub nominal: Vec<Vec<f64>>,
    pub corners: Vec<String>,
    /// Seconds, `shifts[corner][i][j]`: the corner's value less the nominal one.
    pub shifts: Vec<Vec<Vec<f64>>>,
}

impl TableSpread {
    /// The shifts of every corner at one point.
    pub fn at(&self, i: usize, j: usize) -> Vec<f64> {
        self.shifts.iter().map(|table| table[i][j]).collect()
    }

    pub fn title(&self) -> String {
        let when = self.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default();
        format!("{} {} from {} ({}{}), {}", self.cell, self.pin, self.related_pin, self.timing_type, when, self.kind)
    }
}

fn same_key(a: &Table, b: &Table) -> bool {
    a.pin == b.pin && a.related_pin == b.related_pin && a.timing_type == b.timing_type && a.when == b.when && a.kind == b.kind
}

fn same_axis(a: &[f64], b: &[f64]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-9 * x.abs().max(y.abs()))
}

fn describe(table: &Table) -> String {
    format!("{} from {} ({}) {}", table.pin, table.related_pin, table.timing_type, table.kind)
}

/// The spread of every reported table of a cell. Each corner must hold the
/// same tables on the same grids as the nominal one.
pub fn cell_spread(cell: &str, nominal: &[Table], corners: &[(String, Vec<Table>)]) -> std::result::Result<Vec<TableSpread>, String> {
    let mut spreads = Vec::new();
    for table in nominal.iter().filter(|table| SPREAD_KINDS.contains(&table.kind.as_str())) {
        // a pulse width has one variable, and the reader gives it one value a row
        let two_dimensional = table.variables.len() == 2
            && table.values.len() == table.index_1.len()
            && table.values.iter().all(|row| row.len() == table.index_2.len());
        let one_dimensional = table.variables.len() == 1
            && table.index_2.is_empty()
            && table.values.len() == table.index_1.len()
            && table.values.iter().all(|row| row.len() == 1);
        if !two_dimensional && !one_dimensional {
            return Err(format!("{} is not a table of one or two variables on its own indices", describe(table)));
        }
        let mut shifts = Vec::new();
        for (name, tables) in corners {
            let matching: Vec<&Table> = tables.iter().filter(|other| same_key(table, other)).collect();
            let other = match matching.as_slice() {
                [one] => *one,
                [] => return Err(format!("corner {} has no table {}", name, describe(table))),
                _ => return Err(format!("corner {} has {} tables {}", name, matching.len(), describe(table))),
            };
            if !same_axis(&table.index_1, &other.index_1) || !same_axis(&table.index_2, &other.index_2) {
                return Err(format!("corner {} indexes {} on another grid", name, describe(table)));
            }
            let shape = |values: &Vec<Vec<f64>>| values.iter().map(Vec::len).collect::<Vec<_>>();
            if shape(&table.values) != shape(&other.values) {
                return Err(format!("corner {} holds {} in another shape", name, describe(table)));
            }
            shifts.push(
                other.values.iter().zip(&table.values).map(|(row, base)| row.iter().zip(base).map(|(v, b)| v - b).collect()).collect(),
            );
        }
        spreads.push(TableSpread {
            cell: cell.to_string(),
            pin: table.pin.clone(),
            related_pin: table.related_pin.clone(),
            timing_type: table.timing_type.clone(),
            when: table.when.clone(),
            kind: table.kind.clone(),
            variables: table.variables.clone(),
            index_1: table.index_1.clone(),
            index_2: table.index_2.clone(),
            nominal: table.values.clone(),
            corners: corners.iter().map(|(name, _)| name.clone()).collect(),
            shifts,
        });
    }
    for (name, tables) in corners {
        if let Some(extra) = tables.iter().filter(|t| SPREAD_KINDS.contains(&t.kind.as_str())).find(|t| !nominal.iter().any(|n| same_key(n, t))) {
            return Err(format!("corner {} has {}, which the nominal corner lacks", name, describe(extra)));
        }
    }
    if spreads.is_empty() {
        return Err(format!("{} has no delay, transition or constraint table", cell));
    }
    Ok(spreads)
}

fn digest(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| Error::io(path, e))?;
    Ok(hex(&Sha256::digest(&bytes)))
}

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

fn signed_ps(seconds: f64) -> String {
    let text = format!("{:+.2}", seconds * 1e12);
    if text == "-0.00" { "+0.00".into() } else { text }
}

/// An index value, rounded to 1e-9 of its unit so that no binary tail shows.
fn clean(value: f64) -> String {
    format!("{}", (value * 1e9).round() / 1e9)
}

fn axis(value: f64, variable: &str) -> String {
    if variable.contains("capacitance") {
        clean(value * 1e12)
    } else {
        clean(value * 1e9)
    }
}

/// The global-spread report of the given cells: every table point's shift at
/// each global corner from the nominal corner, with the largest and the smallest.
pub fn report(folder: &Path, corners: &[Corner], cells: &[String]) -> Result<String> {
    let nominal = corners
        .iter()
        .find(|corner| corner.role == "nominal")
        .ok_or_else(|| Error::Kit("no corner has the role nominal".into()))?;
    let globals: Vec<&Corner> = corners.iter().filter(|corner| corner.role == "global").collect();
    if globals.is_empty() {
        return Err(Error::Kit("no corner has the role global".into()));
    }
    let mut out = String::new();
    writeln!(out, "# Global spread from {}", nominal.name).unwrap();
    writeln!(out).unwrap();
    writeln!(out, "Generated by {} (`ogsigma spread`); rebuild it with `make report`, do not edit it.", crate::deck::GENERATOR).unwrap();
    writeln!(out, "It reads these libraries:").unwrap();
    writeln!(out).unwrap();
    writeln!(out, "| corner | library | SHA-256 |").unwrap();
    writeln!(out, "|---|---|---|").unwrap();
    for corner in std::iter::once(nominal).chain(globals.iter().copied()) {
        let path = library_file(folder, corner);
        writeln!(out, "| {} | {} | {} |", corner.name, path.display(), digest(&path)?).unwrap();
    }
    writeln!(out).unwrap();
    writeln!(
        out,
        "A shift is a corner's table value less {}'s at the same point, in ps. Largest and smallest name the corner with the most positive and the most negative shift at that point.",
        nominal.name
    )
    .unwrap();

    for cell in cells {
        let nominal_tables = read_cell_tables(&library_file(folder, nominal), cell)?;
        let mut corner_tables = Vec::new();
        for corner in &globals {
            corner_tables.push((corner.name.clone(), read_cell_tables(&library_file(folder, corner), cell)?));
        }
        let spreads = cell_spread(cell, &nominal_tables, &corner_tables).map_err(|message| Error::Description {
            path: folder.to_path_buf(),
            message,
        })?;

        writeln!(out).unwrap();
        writeln!(out, "## {}", cell).unwrap();
        writeln!(out).unwrap();
        writeln!(out, "Over every point of each table:").unwrap();
        writeln!(out).unwrap();
        writeln!(out, "| arc | table | largest shift (ps) | corner | point | smallest shift (ps) | corner | point |").unwrap();
        writeln!(out, "|---|---|---|---|---|---|---|---|").unwrap();
        for spread in &spreads {
            let mut best: Option<((usize, usize, usize), f64)> = None;
            let mut worst: Option<((usize, usize, usize), f64)> = None;
            for (c, table) in spread.shifts.iter().enumerate() {
                for (i, row) in table.iter().enumerate() {
                    for (j, value) in row.iter().enumerate() {
                        if best.map_or(true, |(_, b)| *value > b) {
                            best = Some(((c, i, j), *value));
                        }
                        if worst.map_or(true, |(_, w)| *value < w) {
                            worst = Some(((c, i, j), *value));
                        }
                    }
                }
            }
            let ((bc, bi, bj), bv) = best.unwrap();
            let ((wc, wi, wj), wv) = worst.unwrap();
            writeln!(
                out,
                "| {} from {} ({}) | {} | {} | {} | ({}, {}) | {} | {} | ({}, {}) |",
                spread.pin, spread.related_pin, spread.timing_type, spread.kind,
                signed_ps(bv), spread.corners[bc], bi, bj, signed_ps(wv), spread.corners[wc], wi, wj
            )
            .unwrap();
        }
        writeln!(out).unwrap();
        writeln!(out, "A point (i, j) counts from 0 along index_1 and index_2.").unwrap();

        for spread in &spreads {
            let first = &spread.variables[0];
            let unit = |variable: &str| if variable.contains("capacitance") { "pF" } else { "ns" };
            let second = match spread.variables.get(1) {
                Some(second) => format!("{} ({})", second, unit(second)),
                None => "-".to_string(),
            };
            writeln!(out).unwrap();
            writeln!(out, "### {}", spread.title()).unwrap();
            writeln!(out).unwrap();
            write!(out, "| i | j | {} ({}) | {} | {} (ps) |", first, unit(first), second, nominal.name).unwrap();
            for name in &spread.corners {
                write!(out, " {} |", name).unwrap();
            }
            writeln!(out, " largest | smallest |").unwrap();
            writeln!(out, "|{}", "---|".repeat(5 + spread.corners.len() + 2)).unwrap();
            for (i, row) in spread.nominal.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    let shifts = spread.at(i, j);
                    let (largest, smallest) = extremes(&shifts).map_err(|message| Error::Description {
                        path: folder.to_path_buf(),
                        message: format!("{} at ({}, {}): {}", spread.title(), i, j, message),
                    })?;
                    let x = axis(spread.index_1[i], first);
                    let y = match (spread.variables.get(1), spread.index_2.get(j)) {
                        (Some(second), Some(value)) => axis(*value, second),
                        _ => "-".to_string(),
                    };
                    write!(out, "| {} | {} | {} | {} | {} |", i, j, x, y, ps(*value)).unwrap();
                    for shift in &shifts {
                        write!(out, " {} |", signed_ps(*shift)).unwrap();
                    }
                    writeln!(
                        out,
                        " {} {} | {} {} |",
                        spread.corners[largest], signed_ps(shifts[largest]), spread.corners[smallest], signed_ps(shifts[smallest])
                    )
                    .unwrap();
                }
            }
        }
    }
    Ok(out)
}

/// The values of one skewed corner's reading at one input transition.
#[derive(Debug, Clone, PartialEq)]
pub struct SkewPoint {
    pub transition: f64,
    pub nominal: f64,
    /// The corner with a fast pMOS and a slow nMOS.
    pub fast_p: f64,
    /// The corner with a slow pMOS and a fast nMOS.
    pub slow_p: f64,
}

/// The skew reading of one output transition table: a fast pMOS pulls up
/// sooner, so the rise transition at the fast-pMOS corner is shorter than at
/// the nominal one and longer at the slow-pMOS corner; a fast nMOS pulls
/// down sooner, so the fall transition goes the other way. Each point that
/// breaks the order, or ties, is returned as a line.
pub fn skew_misses(kind: &str, points: &[SkewPoint]) -> std::result::Result<Vec<String>, String> {
    let rising = match kind {
        "rise_transition" => true,
        "fall_transition" => false,
        other => return Err(format!("the skew reading is of rise_transition or fall_transition, not {}", other)),
    };
    if points.is_empty() {
        return Err(format!("no {} points to read", kind));
    }
    let mut misses = Vec::new();
    for point in points {
        let values = [point.fast_p, point.nominal, point.slow_p];
        if values.iter().any(|value| !value.is_finite()) {
            return Err(format!("{} at {} s is not a number", kind, point.transition));
        }
        let ordered = if rising {
            point.fast_p < point.nominal && point.nominal < point.slow_p
        } else {
            point.fast_p > point.nominal && point.nominal > point.slow_p
        };
        if !ordered {
            let want = if rising { "fast pMOS < nominal < slow pMOS" } else { "fast pMOS > nominal > slow pMOS" };
            misses.push(format!(
                "{} at {} ns: fast pMOS {} ps, nominal {} ps, slow pMOS {} ps; want {}",
                kind,
                clean(point.transition * 1e9),
                ps(point.fast_p),
                ps(point.nominal),
                ps(point.slow_p),
                want
            ));
        }
    }
    Ok(misses)
}

/// The global corner of the given device speeds; exactly one must match.
fn corner_of<'a>(corners: &'a [Corner], pmos: Speed, nmos: Speed) -> Result<&'a Corner> {
    let found: Vec<&Corner> = corners.iter().filter(|corner| corner.role == "global" && corner.pmos == pmos && corner.nmos == nmos).collect();
    match found.as_slice() {
        [one] => Ok(one),
        _ => Err(Error::Kit(format!("{} corners have a {:?} pMOS and a {:?} nMOS; the skew reading needs one", found.len(), pmos, nmos))),
    }
}

/// The skew reading of one arc's output transitions at its largest load, on
/// the libraries of the nominal corner and the two skewed ones. Returns the
/// lines it read and the lines that break the order.
pub fn skew_reading(folder: &Path, corners: &[Corner], cell: &str, related_pin: &str) -> Result<(Vec<String>, Vec<String>)> {
    let nominal = corners
        .iter()
        .find(|corner| corner.role == "nominal")
        .ok_or_else(|| Error::Kit("no corner has the role nominal".into()))?;
    let fast_p = corner_of(corners, Speed::Fast, Speed::Slow)?;
    let slow_p = corner_of(corners, Speed::Slow, Speed::Fast)?;
    let read = |corner: &Corner| read_cell_tables(&library_file(folder, corner), cell);
    let (tt, fs, sf) = (read(nominal)?, read(fast_p)?, read(slow_p)?);
    let mut read_lines = Vec::new();
    let mut misses = Vec::new();
    for kind in ["rise_transition", "fall_transition"] {
        let find = |tables: &[Table], corner: &Corner| -> Result<Table> {
            let found: Vec<&Table> = tables.iter().filter(|t| t.related_pin == related_pin && t.kind == kind && t.timing_type.ends_with("edge")).collect();
            match found.as_slice() {
                [one] => Ok((*one).clone()),
                _ => Err(Error::Description {
                    path: library_file(folder, corner),
                    message: format!("{} tables {} from {} in {}; the skew reading needs one", found.len(), kind, related_pin, cell),
                }),
            }
        };
        let (a, b, c) = (find(&tt, nominal)?, find(&fs, fast_p)?, find(&sf, slow_p)?);
        if !same_axis(&a.index_1, &b.index_1) || !same_axis(&a.index_1, &c.index_1) || !same_axis(&a.index_2, &b.index_2) || !same_axis(&a.index_2, &c.index_2) {
            return Err(Error::Kit(format!("{} of {} from {} is on other grids at the three corners", kind, cell, related_pin)));
        }
        let last = a.index_2.len().checked_sub(1).ok_or_else(|| Error::Kit(format!("{} of {} has no load index", kind, cell)))?;
        let points: Vec<SkewPoint> = (0..a.index_1.len())
            .map(|i| SkewPoint { transition: a.index_1[i], nominal: a.values[i][last], fast_p: b.values[i][last], slow_p: c.values[i][last] })
            .collect();
        for point in &points {
            read_lines.push(format!(
                "{} of {} from {} at {} ns and {} pF: {} {} ps, {} {} ps, {} {} ps",
                kind,
                cell,
                related_pin,
                clean(point.transition * 1e9),
                clean(a.index_2[last] * 1e12),
                fast_p.name,
                ps(point.fast_p),
                nominal.name,
                ps(point.nominal),
                slow_p.name,
                ps(point.slow_p)
            ));
        }
        misses.extend(skew_misses(kind, &points).map_err(Error::Kit)?);
    }
    Ok((read_lines, misses))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(kind: &str, values: Vec<Vec<f64>>) -> Table {
        Table {
            pin: "Q".into(),
            related_pin: "CLK".into(),
            timing_type: "rising_edge".into(),
            timing_sense: Some("non_unate".into()),
            when: None,
            kind: kind.into(),
            template: "t".into(),
            variables: vec!["input_net_transition".into(), "total_output_net_capacitance".into()],
            index_1: vec![1e-11, 1e-10],
            index_2: vec![1e-15, 1e-13],
            values,
        }
    }

    #[test]
    fn extremes_pick_in_both_orders() {
        assert_eq!(extremes(&[-3.0, 5.0, 1.0]), Ok((1, 0)));
        assert_eq!(extremes(&[5.0, -3.0, 1.0]), Ok((0, 1)));
        assert_eq!(extremes(&[1.0, 5.0, -3.0]), Ok((1, 2)));
        // equal values give the first
        assert_eq!(extremes(&[2.0, 2.0]), Ok((0, 0)));
        assert!(extremes(&[]).is_err());
        assert!(extremes(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn spread_subtracts_the_nominal_table() {
        let tt = vec![table("cell_rise", vec![vec![1e-10, 2e-10], vec![3e-10, 4e-10]])];
        let ss = vec![table("cell_rise", vec![vec![1.5e-10, 2.4e-10], vec![3.3e-10, 4.2e-10]])];
        let ff = vec![table("cell_rise", vec![vec![0.7e-10, 1.9e-10], vec![2.5e-10, 3.9e-10]])];
        // ss first, then ff first: the largest and smallest follow the corner, not the order
        for corners in [vec![("ss".to_string(), ss.clone()), ("ff".to_string(), ff.clone())], vec![("ff".to_string(), ff.clone()), ("ss".to_string(), ss.clone())]] {
            let spread = cell_spread("c", &tt, &corners).unwrap();
            assert_eq!(spread.len(), 1);
            let shifts = spread[0].at(1, 0);
            let (largest, smallest) = extremes(&shifts).unwrap();
            assert_eq!(spread[0].corners[largest], "ss");
            assert_eq!(spread[0].corners[smallest], "ff");
            // 3.3e-10 - 3e-10 and 2.5e-10 - 3e-10, by hand
            assert!((shifts[largest] - 0.3e-10).abs() < 1e-20);
            assert!((shifts[smallest] + 0.5e-10).abs() < 1e-20);
        }
    }

    #[test]
    fn spread_refuses_a_missing_or_regridded_table() {
        let tt = vec![table("cell_rise", vec![vec![1.0, 2.0], vec![3.0, 4.0]])];
        assert!(cell_spread("c", &tt, &[("ss".into(), vec![])]).unwrap_err().contains("no table"));
        let mut moved = table("cell_rise", vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        moved.index_2[1] = 2e-13;
        assert!(cell_spread("c", &tt, &[("ss".into(), vec![moved])]).unwrap_err().contains("another grid"));
        let short = table("cell_rise", vec![vec![1.0, 2.0], vec![3.0]]);
        assert!(cell_spread("c", &tt, &[("ss".into(), vec![short])]).unwrap_err().contains("shape"));
        let extra = vec![table("cell_rise", vec![vec![1.0, 2.0], vec![3.0, 4.0]]), table("cell_fall", vec![vec![1.0, 2.0], vec![3.0, 4.0]])];
        assert!(cell_spread("c", &tt, &[("ss".into(), extra)]).unwrap_err().contains("lacks"));
        assert!(cell_spread("c", &[], &[("ss".into(), vec![])]).is_err());
        let mut scalar = table("cell_rise", vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        scalar.variables.pop();
        assert!(cell_spread("c", &[scalar.clone()], &[("ss".into(), vec![scalar])]).unwrap_err().contains("two variables"));
        let mut long = table("cell_rise", vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        long.index_2.push(3e-13);
        assert!(cell_spread("c", &[long.clone()], &[("ss".into(), vec![long])]).unwrap_err().contains("own indices"));
    }

    #[test]
    fn spread_reads_a_pulse_width_of_one_variable() {
        let pulse = |values: Vec<f64>| {
            let mut pulse = table("rise_constraint", values.into_iter().map(|value| vec![value]).collect());
            pulse.timing_type = "min_pulse_width".into();
            pulse.variables = vec!["related_pin_transition".into()];
            pulse.index_2 = Vec::new();
            pulse
        };
        let spread = cell_spread("c", &[pulse(vec![9e-11, 8e-10])], &[("ss".into(), vec![pulse(vec![1.2e-10, 8e-10])])]).unwrap();
        assert!((spread[0].at(0, 0)[0] - 3e-11).abs() < 1e-20);
        assert_eq!(spread[0].at(1, 0)[0], 0.0);
        let mut wide = pulse(vec![9e-11, 8e-10]);
        wide.values[1].push(1e-10);
        assert!(cell_spread("c", &[wide.clone()], &[("ss".into(), vec![wide])]).is_err());
    }

    fn point(fast_p: f64, nominal: f64, slow_p: f64) -> SkewPoint {
        SkewPoint { transition: 1e-10, nominal, fast_p, slow_p }
    }

    #[test]
    fn skew_reading_holds_rise_and_fall_in_both_orders() {
        // rise: shorter with the fast pMOS, longer with the slow one
        assert!(skew_misses("rise_transition", &[point(80.0, 90.0, 100.0)]).unwrap().is_empty());
        assert_eq!(skew_misses("rise_transition", &[point(100.0, 90.0, 80.0)]).unwrap().len(), 1);
        // fall: the reverse
        assert!(skew_misses("fall_transition", &[point(100.0, 90.0, 80.0)]).unwrap().is_empty());
        assert_eq!(skew_misses("fall_transition", &[point(80.0, 90.0, 100.0)]).unwrap().len(), 1);
        // a tie, or the nominal corner outside the two, breaks the order
        assert_eq!(skew_misses("rise_transition", &[point(90.0, 90.0, 100.0)]).unwrap().len(), 1);
        assert_eq!(skew_misses("rise_transition", &[point(80.0, 110.0, 100.0)]).unwrap().len(), 1);
        assert_eq!(skew_misses("fall_transition", &[point(100.0, 80.0, 80.0)]).unwrap().len(), 1);
    }

    #[test]
    fn skew_reading_refuses_garbled_input() {
        assert!(skew_misses("cell_rise", &[point(80.0, 90.0, 100.0)]).is_err());
        assert!(skew_misses("rise_transition", &[]).is_err());
        assert!(skew_misses("rise_transition", &[point(f64::NAN, 90.0, 100.0)]).is_err());
    }
}
