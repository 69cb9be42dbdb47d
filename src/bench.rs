use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::{Arc, Cell};
use crate::characterise::{arc_grid, measure_edges, setting};
use crate::corner;
use crate::deck::WindowRule;
use crate::error::{Error, Result};
use crate::kit::{section, Kit, Purpose};
use crate::liberty::read::{read_cell_tables, read_header};
use crate::measure;
use crate::run::{self, Runner};
use crate::window::{self, SETTLED_MARGIN};

pub struct Request {
    pub cell: PathBuf,
    pub corner: String,
    pub corners: PathBuf,
    pub related_pin: String,
    pub templates: PathBuf,
    pub floor: PathBuf,
    pub build: PathBuf,
    pub jobs: Option<usize>,
    pub repeat: usize,
}

/// Core time of one way of running the points.
struct Way {
    sessions: usize,
    core_seconds: f64,
}

/// The same points three ways: the product's deck as one session, one
/// session a point as a per-point characteriser runs them, and the floor
/// deck written by hand with the least windows that pass its checks.
pub fn bench(request: &Request) -> Result<()> {
    let kit = Kit::from_env()?;
    let cell = Cell::load(&request.cell)?;
    let corners = corner::load(&request.corners)?;
    let corner = corner::find(&corners, &request.corner)?;
    let reference = kit.reference_liberty();
    let header = read_header(&reference)?;
    let reference_tables = read_cell_tables(&reference, &cell.name)?;
    let setting = setting(&kit, &cell, corner, &header, &request.templates)?;
    let digest = kit.model_digest(&section(corner, Purpose::Nominal))?;

    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let grids = arcs.iter().map(|arc| arc_grid(&reference_tables, arc)).collect::<Result<Vec<_>>>()?;
    let runner = Runner::new(&request.build, request.jobs, digest.clone())?;
    let (windows, _, _) = measure_edges(&setting, &runner, &arcs, &grids)?;
    let index = arcs
        .iter()
        .position(|arc| arc.related_pin == request.related_pin)
        .ok_or_else(|| Error::Deck(format!("{} has no delay arc from {}", cell.name, request.related_pin)))?;
    let (arc, (transitions, loads)) = (arcs[index], &grids[index]);
    let deck = setting.delay_deck(arc, transitions, loads, &windows)?;
    let points = deck.runs.len();

    // product and floor, each the least of `repeat` runs taken in turn,
    // because core time on a shared host varies by tens of percent
    let fresh = |name: &str| -> Result<Runner> {
        let folder = request.build.join("bench").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        let mut runner = Runner::new(&folder, request.jobs, digest.clone())?;
        runner.min_range = 1;
        Ok(runner)
    };
    let steps = deck
        .runs
        .iter()
        .map(|run| setting.largest_step(arc, run.load, WindowRule::Measured(&windows)))
        .collect::<Result<Vec<_>>>()?;
    let long: Vec<f64> = deck.runs.iter().map(|run| window::calibration(run.load)).collect();
    let folder = request.build.join("bench").join("floor");
    let (survey, survey_seconds) = floor_run(&request.floor, &kit, &folder, [&long, &long, &long], &steps, points)?;
    let least = |name: &str| -> Result<Vec<f64>> { (0..points).map(|k| Ok(floor_value(&survey, k, name)? + 1e-12)).collect() };
    let (prep, rise, fall) = (least("w_prep")?, least("w_rise")?, least("w_fall")?);

    let mut product_runs = Vec::new();
    let mut floor_runs = Vec::new();
    let mut product = None;
    let mut floor = None;
    for _ in 0..request.repeat.max(1) {
        let output = fresh("product")?.run_split(std::slice::from_ref(&deck), &[vec![0..points]])?.remove(0);
        product_runs.push(output.spent.core_seconds);
        product = Some(output);
        let (values, seconds) = floor_run(&request.floor, &kit, &folder, [&prep, &rise, &fall], &steps, points)?;
        floor_runs.push(seconds);
        floor = Some(values);
    }
    let (product, floor) = (product.unwrap(), floor.unwrap());
    let printed = measure::parse(&product.deck_path, &product.stdout)?;
    let tables = measure::delay_tables(&product.deck_path, &deck, &printed, corner.vdd, setting.thresholds.slew_derate)?;
    let product_way = Way { sessions: 1, core_seconds: least_of(&product_runs)? };
    let floor_way = Way { sessions: 1, core_seconds: least_of(&floor_runs)? };

    // one session a point
    let single: Vec<_> = (0..points).map(|point| point..point + 1).collect();
    let each = fresh("each")?.run_split(std::slice::from_ref(&deck), &[single])?.remove(0);
    if each.stdout.lines().filter(|line| line.starts_with("ogsigma ")).ne(product.stdout.lines().filter(|line| line.starts_with("ogsigma "))) {
        return Err(Error::Deck(format!("{}: one session a point printed other values than one session", deck.name)));
    }
    let each_way = Way { sessions: each.spent.sessions, core_seconds: each.spent.core_seconds };

    // floor against the product
    let mut widest: (f64, String) = (0.0, String::new());
    for (k, run) in deck.runs.iter().enumerate() {
        let vdd = corner.vdd;
        let before_rise = floor_value(&floor, k, "before_rise")?;
        let before_fall = floor_value(&floor, k, "before_fall")?;
        let end = floor_value(&floor, k, "end")?;
        if !measure::within(before_rise, 0, vdd, SETTLED_MARGIN) || !measure::within(before_fall, 1, vdd, SETTLED_MARGIN) || !measure::at_level(end, 0, vdd) {
            return Err(Error::Deck(format!("floor point {}: a check failed (before {} V and {} V, end {} V)", k, before_rise, before_fall, end)));
        }
        for (edge, delay, transition) in [
            (crate::cell::Edge::Rise, "rise_delay", "rise_transition"),
            (crate::cell::Edge::Fall, "fall_delay", "fall_transition"),
        ] {
            let ours = tables.points[&(edge, run.index_1, run.index_2)];
            for (name, value) in [(delay, ours.delay), (transition, ours.transition)] {
                let theirs = floor_value(&floor, k, name)?;
                let difference = (theirs - value) / value;
                if difference.abs() > widest.0.abs() {
                    widest = (difference, format!("{} at point ({}, {}): floor {:.2} ps, product {:.2} ps", name, run.index_1, run.index_2, theirs * 1e12, value * 1e12));
                }
            }
        }
    }

    println!("bench: {} {} to {} at {}, {} points", cell.name, arc.related_pin, arc.pin, corner.name, points);
    for (name, way) in [("product deck", &product_way), ("one session a point", &each_way), ("floor deck", &floor_way)] {
        println!(
            "bench: {:<20} {:>3} sessions  {:>7.2} s ngspice core  {:.3} s a point",
            name,
            way.sessions,
            way.core_seconds,
            way.core_seconds / points as f64
        );
    }
    let listed = |runs: &[f64]| runs.iter().map(|seconds| format!("{:.2}", seconds)).collect::<Vec<_>>().join(" ");
    println!("bench: product deck runs {} s, floor deck runs {} s; the least of each is shown", listed(&product_runs), listed(&floor_runs));
    println!("bench: floor survey with long windows, not counted: {:.2} s", survey_seconds);
    println!("bench: product over floor {:.2}", product_way.core_seconds / floor_way.core_seconds);
    println!("bench: one session a point over product {:.2}", each_way.core_seconds / product_way.core_seconds);
    println!("bench: widest floor difference {:+.3}%, {}", widest.0 * 100.0, widest.1);
    Ok(())
}

fn least_of(runs: &[f64]) -> Result<f64> {
    runs.iter().copied().reduce(f64::min).ok_or_else(|| Error::Deck("no bench run".into()))
}

fn compose(name: &str, values: &[f64]) -> String {
    let values: Vec<String> = values.iter().map(|value| format!("{:.6e}", value)).collect();
    format!("compose {} values {}", name, values.join(" "))
}

type FloorValues = BTreeMap<(usize, String), f64>;

fn floor_run(template: &Path, kit: &Kit, folder: &Path, windows: [&[f64]; 3], steps: &[f64], points: usize) -> Result<(FloorValues, f64)> {
    let text = std::fs::read_to_string(template).map_err(|e| Error::io(template, e))?;
    let lines = [
        compose("w_prep", windows[0]),
        compose("w_rise", windows[1]),
        compose("w_fall", windows[2]),
        compose("steps", steps),
    ];
    let text = text
        .replace("{models}", &kit.model_library().display().to_string())
        .replace("{netlist}", &kit.cell_netlist().display().to_string())
        .replace("{windows}", &lines.join("\n"));
    std::fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
    let deck = folder.join("deck.sp");
    std::fs::write(&deck, text).map_err(|e| Error::io(&deck, e))?;
    let printed = run::session(folder, |_| {}).map_err(|message| Error::Run { deck: template.to_path_buf(), message })?;
    let (stdout, seconds) = (printed.stdout, printed.core_seconds);
    let values = floor_values(&stdout).map_err(|message| Error::Measure { deck: template.to_path_buf(), message })?;
    if values.keys().map(|(k, _)| *k).max() != Some(points - 1) {
        return Err(Error::Measure { deck: template.to_path_buf(), message: format!("the floor deck did not print all {} points", points) });
    }
    Ok((values, seconds))
}

/// The `floor K NAME VALUE` lines; a line without a value is a failed meas.
fn floor_values(stdout: &str) -> std::result::Result<FloorValues, String> {
    let mut values = BTreeMap::new();
    for line in stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"floor") {
            continue;
        }
        match words.as_slice() {
            [_, k, name, value] => {
                let k: usize = k.parse().map_err(|_| format!("bad point in {:?}", line))?;
                let value: f64 = value.parse().map_err(|_| format!("unparsed value in {:?}", line))?;
                values.insert((k, name.to_string()), value);
            }
            _ => return Err(format!("no value in {:?}", line)),
        }
    }
    Ok(values)
}

fn floor_value(values: &FloorValues, k: usize, name: &str) -> Result<f64> {
    values.get(&(k, name.to_string())).copied().ok_or_else(|| Error::Deck(format!("floor deck printed no {} at point {}", name, k)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_run_in_either_order() {
        assert_eq!(least_of(&[11.5, 9.25]).unwrap(), 9.25);
        assert_eq!(least_of(&[9.25, 11.5]).unwrap(), 9.25);
        assert!(least_of(&[]).is_err());
    }

    #[test]
    fn floor_lines_parse_or_fail() {
        let values = floor_values("x\nfloor 0 rise_delay 1.9E-10\nfloor 1 end 0\n").unwrap();
        assert_eq!(values[&(0, "rise_delay".to_string())], 1.9e-10);
        assert!(floor_values("floor 0 rise_delay \n").is_err());
        assert!(floor_values("floor 0 rise_delay 1.2.3\n").is_err());
        assert!(floor_values("floor x rise_delay 1\n").is_err());
        let values = floor_values("floor 0 end 0\n").unwrap();
        assert!(floor_value(&values, 0, "end").is_ok());
        assert!(floor_value(&values, 1, "end").is_err());
        assert!(floor_value(&values, 0, "before_rise").is_err());
    }
}
