//! Every deck that the build generates, at every declared corner, loads the
//! models with one `.lib` line: the kit's combined library, at the section
//! that the corner's device speeds spell. These decks are written, not run.

use std::path::Path;

use ogsigma::cell::{Arc, Cell, Edge};
use ogsigma::characterise::{arc_grid, setting};
use ogsigma::deck::{Nominal, PointPlan, WindowRule};
use ogsigma::window::EdgeResult;
use ogsigma::corner;
use ogsigma::kit::Kit;
use ogsigma::liberty::read::{read_cell_tables, read_header};
use ogsigma::window::{EdgeLine, Windows};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_2";

/// Stand-in edges, long enough for any window; these decks are only read.
fn windows(arcs: &[&Arc]) -> Windows {
    let mut windows = Windows::default();
    for arc in arcs {
        for edge in [Edge::Rise, Edge::Fall] {
            let line = EdgeLine::new(vec![0.0, 1e-13, 4e-13], vec![1e-9, 2e-9, 4e-9], vec![0.5e-9, 1e-9, 2e-9], vec![2e-11, 3e-10, 1e-9]).unwrap();
            windows.lines.insert((arc.related_pin.clone(), arc.pin.clone(), edge), line);
        }
    }
    windows
}

/// The kit, the cell, the corners and the shipped tt Liberty's header.
struct Fixture {
    kit: Kit,
    cell: Cell,
    corners: Vec<corner::Corner>,
    header: ogsigma::liberty::read::Header,
}

fn fixture() -> Fixture {
    let kit = Kit::from_env().unwrap();
    let cell = Cell::load(Path::new(&format!("cells/{}.toml", CELL))).unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let header = read_header(&kit.reference_liberty()).unwrap();
    Fixture { kit, cell, corners, header }
}

/// Runs `test` with the cell and a checker of its steps at tt.
fn with_checker(test: impl FnOnce(&Cell, &ogsigma::constraint::Checker)) {
    let Fixture { kit, cell, corners, header } = fixture();
    let tt = corner::find(&corners, "tt").unwrap();
    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let windows = windows(&arcs);
    let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
    let checker = ogsigma::constraint::Checker::new(&setting, &windows, ogsigma::constraint::storage(&cell).unwrap());
    test(&cell, &checker);
}

fn lib_lines(text: &str) -> Vec<String> {
    text.lines().filter(|line| line.trim_start().to_ascii_lowercase().starts_with(".lib")).map(str::to_string).collect()
}

#[test]
fn each_corner_loads_its_own_section_and_nothing_else() {
    let kit = Kit::from_env().unwrap();
    let cell = Cell::load(Path::new(&format!("cells/{}.toml", CELL))).unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let reference = kit.reference_liberty();
    let header = read_header(&reference).unwrap();
    let tables = read_cell_tables(&reference, CELL).unwrap();
    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let grids: Vec<_> = arcs.iter().map(|arc| arc_grid(&tables, arc).unwrap()).collect();
    let windows = windows(&arcs);
    let expected = [("tt", "tt"), ("ff", "ff"), ("ss", "ss"), ("fs", "fs"), ("sf", "sf")];
    assert_eq!(corners.len(), expected.len());
    for (corner, (name, section)) in corners.iter().zip(expected) {
        assert_eq!(corner.name, name);
        let setting = setting(&kit, &cell, corner, &header, Path::new("decks")).unwrap();
        let mut texts = Vec::new();
        for (arc, (transitions, loads)) in arcs.iter().zip(&grids) {
            texts.push(setting.edge_deck(arc, transitions, loads, 1.0).unwrap().text().to_string());
            texts.push(setting.delay_deck(arc, transitions, loads, &windows).unwrap().text().to_string());
        }
        texts.push(setting.capacitance_deck().unwrap().0.text().to_string());
        let want = format!(".lib \"{}\" {}", kit.model_library().display(), section);
        for text in &texts {
            assert_eq!(lib_lines(text), [want.clone()], "corner {}", name);
            assert!(!text.contains("MC_PR_SWITCH") && !text.contains("MC_MM_SWITCH"), "corner {} sets a Monte Carlo switch", name);
        }
    }
}

#[test]
fn a_widened_calibration_deck_doubles_each_window() {
    let Fixture { kit, cell, corners, header } = fixture();
    let tt = corner::find(&corners, "tt").unwrap();
    let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
    let arc = cell.delay_arcs().next().unwrap();
    let loads = [0.5e-15, 10e-15, 100e-15];
    // the end of each transient, in ps, from its tran line
    let stops = |scale: f64| -> Vec<f64> {
        let deck = setting.edge_deck(arc, &[10e-12], &loads, scale).unwrap();
        deck.text().lines().filter_map(|line| line.strip_prefix("tran 1p ")).map(|rest| rest.split_whitespace().next().unwrap().trim_end_matches('p').parse().unwrap()).collect()
    };
    let (single, double) = (stops(1.0), stops(2.0));
    assert_eq!(single.len(), loads.len());
    for (load, (a, b)) in loads.iter().zip(single.iter().zip(&double)) {
        // every window after a step grows by its own calibration length
        assert!(b - a > 1.0e12 * ogsigma::window::calibration(*load), "load {}: {} ps against {} ps", load, b, a);
    }
}

#[test]
fn mismatch_decks_load_the_mismatch_section_alone() {
    let Fixture { kit, cell, corners, header } = fixture();
    let tt = corner::find(&corners, "tt").unwrap();
    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let windows = windows(&arcs);
    let nominal = Nominal::from([
        (Edge::Rise, EdgeResult { delay: 2e-10, transition: 3e-11 }),
        (Edge::Fall, EdgeResult { delay: 2.2e-10, transition: 3e-11 }),
    ]);
    let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
    let want = format!(".lib \"{}\" tt_mm", kit.model_library().display());
    for arc in &arcs {
        let plans: Vec<PointPlan> = [(0, 0, 1e-11, 5e-16), (6, 6, 1.5e-9, 3.22e-13)]
            .iter()
            .map(|&(index_1, index_2, transition, load)| PointPlan { index_1, index_2, transition, load, rule: WindowRule::Sampled(&windows, &nominal) })
            .collect();
        let deck = setting.sigma_deck(arc, &plans, 100000000, 30, "sigma").unwrap();
        assert_eq!(lib_lines(deck.text()), [want.clone()]);
        assert!(!deck.text().contains("MC_PR_SWITCH") && !deck.text().contains("MC_MM_SWITCH"));
        assert_eq!(deck.text().matches("\nreset\n").count(), 1);
        assert_eq!(deck.units(), 30);
        assert_eq!(deck.transients_per_unit(), 2);
        // every side state runs in each sample: two edges of the clock arc, four states of the reset arc
        let probes = if arc.related_pin == "RESET_B" { 4 } else { 2 };
        assert!(deck.runs.iter().all(|run| run.probes.len() == probes));
        // every sample seeds ngspice as a word, from the deck's seed on
        let seeds = deck.text().lines().find(|line| line.starts_with("foreach seed ")).unwrap();
        assert!(seeds.ends_with(" 100000028 100000029"), "{}", seeds);
        let ranged = deck.range_text(10..20).unwrap();
        assert!(ranged.contains("let sample = 10\nforeach seed 100000010 "));
        assert!(ranged.contains(" 100000019\n"));
        // no standard deviation from fewer than two samples, and a nominal window is no Monte Carlo window
        assert!(setting.sigma_deck(arc, &plans, 100000000, 1, "sigma").is_err());
        assert!(setting.sigma_deck(arc, &plans, 100000000, 0, "sigma").is_err());
        let nominal_rule: Vec<PointPlan> = plans.iter().map(|plan| PointPlan { rule: WindowRule::Measured(&windows), ..*plan }).collect();
        assert!(setting.sigma_deck(arc, &nominal_rule, 100000000, 30, "sigma").is_err());
    }
}

#[test]
fn every_search_step_carries_the_surveyed_ceiling() {
    use ogsigma::constraint::{table_points, Checker, Window, SETTLE_CEILING, STEP_CEILING};
    use ogsigma::constraint::Ceiling;
    let Fixture { kit, cell, corners, header } = fixture();
    let tt = corner::find(&corners, "tt").unwrap();
    let tables = read_cell_tables(&kit.reference_liberty(), CELL).unwrap();
    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let windows = windows(&arcs);
    let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
    let checker = Checker::new(&setting, &windows, ogsigma::constraint::storage(&cell).unwrap());
    let (Ceiling::Fixed(step), Ceiling::Fixed(settle)) = (STEP_CEILING, SETTLE_CEILING) else {
        panic!("the survey chose a fixed ceiling for both");
    };
    assert_eq!((step, settle), (5e-12, 5e-12));
    let points = table_points(&cell, &tables, None).unwrap();
    assert!(!points.is_empty());
    for point in &points {
        for (window, ceiling) in [(Window::Step(2e-10), step), (Window::Settle(1e-9), settle)] {
            let plan = checker.plan(point, 5e-11, window).unwrap();
            let text = checker.step_text(point, &plan, "ogsigma 0 0").unwrap();
            let tran: Vec<&str> = text.lines().filter(|line| line.starts_with("tran ")).collect();
            assert_eq!(tran.len(), 1, "{}", text);
            assert!(tran[0].ends_with(&format!(" 0 {}", ogsigma::deck::seconds(ceiling))), "{}", tran[0]);
        }
    }
}

#[test]
fn a_failed_settled_transient_fails_every_point_that_shares_it() {
    with_checker(a_failed_settled_transient_fails_every_point_that_shares_it_with);
}

fn a_failed_settled_transient_fails_every_point_that_shares_it_with(cell: &Cell, checker: &ogsigma::constraint::Checker) {
    use ogsigma::constraint::{settle_groups, share_settled, Models, Point, Task};
    use ogsigma::search::Observed;
    let arc = cell.arcs.iter().position(|arc| arc.timing_type == "setup_rising").unwrap();
    let points: Vec<Point> = [0.5e-9, 10e-12, 1.5e-9].iter().enumerate().map(|(index, &constrained)| Point { arc, check: 0, index_1: 0, index_2: index, related: 10e-12, constrained }).collect();
    let fresh = || -> Vec<Task> { (0..3).map(|index| Task::new(index, Some(7), checker.rule(&points[index]).unwrap(), 0)).collect() };
    let seeds = std::collections::BTreeMap::from([(arc, 100000000u64)]);
    let models = Models { purpose: ogsigma::kit::Purpose::Mismatch, seeds: &seeds };

    // one group, led by the quickest constrained ramp
    let mut tasks = fresh();
    let groups = settle_groups(&points, &tasks, |point| checker.shares_settled(point));
    assert!(points.iter().all(|point| checker.shares_settled(point)));
    // recovery's points keep their own
    let recovery = cell.arcs.iter().position(|arc| arc.timing_type == "recovery_rising").unwrap();
    let slow: Vec<Point> = points.iter().map(|point| Point { arc: recovery, ..point.clone() }).collect();
    assert!(slow.iter().all(|point| !checker.shares_settled(point)));
    assert_eq!(settle_groups(&slow, &tasks, |point| checker.shares_settled(point)).len(), 3);
    assert_eq!(groups, vec![vec![1, 0, 2]]);

    // a transient that printed nothing, or never moved Q, fails the group
    let error = share_settled(&checker, &points, &mut tasks, &groups[0], 1e-9, Err("delay was never printed".into()), &models).unwrap_err().to_string();
    for words in ["sample 7", "seed 100000007", "(0, 0) (0, 1) (0, 2)", "delay was never printed"] {
        assert!(error.contains(words), "{} lacks {}", error, words);
    }
    assert!(tasks.iter().all(|task| task.settled.is_none() && task.steps == 0));
    let unmoved = Observed { before: 0.0, end: 0.0, extreme: 0.0, delay: None };
    let error = share_settled(&checker, &points, &mut tasks, &groups[0], 1e-9, Ok(unmoved), &models).unwrap_err().to_string();
    assert!(error.contains("never moved") && error.contains("seed 100000007"), "{}", error);
    assert!(tasks.iter().all(|task| task.settled.is_none()));

    // a good one settles all three, each counting a third of it, and the
    // leader keeps the step
    let moved = Observed { before: 0.0, end: 1.8, extreme: 1.8, delay: Some(207e-12) };
    share_settled(&checker, &points, &mut tasks, &groups[0], 1e-9, Ok(moved), &models).unwrap();
    assert!(tasks.iter().all(|task| task.settled == Some(207e-12) && task.steps == 0 && task.settled_share == 1.0 / 3.0));
    assert_eq!(tasks.iter().map(|task| task.tried.len()).collect::<Vec<_>>(), [0, 1, 0]);
    assert!(settle_groups(&points, &tasks, |_| true).is_empty());
}

#[test]
fn the_quickest_point_of_a_slow_clock_row_moves_by_the_clock_s_share_of_its_settled_deviation() {
    with_checker(the_quickest_point_moves_with);
}

fn the_quickest_point_moves_with(cell: &Cell, checker: &ogsigma::constraint::Checker) {
    use ogsigma::constraint::{rows, Point, Reference, Sampled, Start, Task};
    use ogsigma::search::{Next, Rule};

    // spreads of 3 ps at the quick clock and 5 ps at the slow one: the clock's share is 0.64
    let unit = (2.0f64 / 3.0).sqrt() * 1e-12;
    for (timing_type, sign) in [("removal_rising", 1.0), ("setup_rising", -1.0)] {
        let arc = cell.arcs.iter().position(|arc| arc.timing_type == timing_type).unwrap();
        let points = vec![Point { arc, check: 0, index_1: 0, index_2: 0, related: 10e-12, constrained: 10e-12 }, Point { arc, check: 0, index_1: 1, index_2: 0, related: 1.5e-9, constrained: 10e-12 }];
        let rule = checker.rule(&points[0]).unwrap();
        let reference = |result: f64| Reference { rule, result, settled: 200e-12, tried: Vec::new() };
        let sampled = Sampled::new(vec![reference(170e-12), reference(290e-12)]);
        let mut tasks = Vec::new();
        for (sample, (quick, slow)) in [(-3.0f64, -5.0f64), (3.0, 5.0), (0.0, 0.0), (0.0, 0.0)].iter().enumerate() {
            for (index, deviation) in [quick, slow].iter().enumerate() {
                let mut task = Task::new(index, Some(sample), rule, 0);
                task.settled = Some(200e-12 + **deviation * unit);
                tasks.push(task);
            }
        }
        let rows = rows(&points, &tasks, |_| true, |_| false);
        let centre = |index: usize| -> f64 {
            let row = rows.iter().find(|row| row.contains(&index)).unwrap();
            let search = sampled.start_among(index, row, &tasks, &checker, &points).unwrap().unwrap();
            match search.next() {
                Next::Try(steps) => steps.iter().sum::<f64>() / steps.len() as f64,
                Next::Done(_) => panic!("a search done before its first step"),
            }
        };
        // sample 1 at the slow clock: 290 ps moved by the sign times 0.64 times 5 units
        let expected = 290e-12 + sign * 0.64 * 5.0 * unit;
        assert!((centre(3) - expected).abs() < 1e-16, "{}: {} against {}", timing_type, centre(3), expected);
        // at the quickest clock no share is known, so nothing moves
        assert!((centre(2) - 170e-12).abs() < 1e-16, "{}", timing_type);
        assert_eq!(rule, if sign > 0.0 { Rule::Keep } else { Rule::Arrive });
    }
}

/// Time that CLK stays at the supply in a step's text, from the end of its
/// first rise to the start of the fall after it.
fn clock_high_time(text: &str, vdd: f64) -> f64 {
    let line = text.lines().find(|line| line.starts_with("alter @vclk[pwl]")).unwrap();
    let inner = line.split('[').nth(2).unwrap().trim_end_matches(']').trim();
    let words: Vec<&str> = inner.split_whitespace().collect();
    let points: Vec<(f64, f64)> = words.chunks(2).map(|pair| (pair[0].trim_end_matches('p').parse::<f64>().unwrap() * 1e-12, pair[1].parse::<f64>().unwrap())).collect();
    let high = points.iter().position(|&(_, volts)| (volts - vdd).abs() < 1e-9).unwrap();
    let falling = points[high..].iter().position(|&(_, volts)| volts < vdd - 1e-9).unwrap() + high;
    points[falling - 1].0 - points[high].0
}

#[test]
fn a_held_preparation_step_lasts_the_longer_of_its_hold_and_its_window() {
    use ogsigma::constraint::{Checker, Point, Window};
    let Fixture { kit, cell, corners, header } = fixture();
    let tt = corner::find(&corners, "tt").unwrap();
    let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
    let recovery = cell.arcs.iter().position(|arc| arc.timing_type == "recovery_rising").unwrap();
    assert_eq!(cell.arcs[recovery].checks[1].prepare[0], "CLK=1 for 1ns");
    let point = Point { arc: recovery, check: 1, index_1: 0, index_2: 0, related: 10e-12, constrained: 10e-12 };

    // the internal window is 1.2 times the least settle time: 0.96 ns, then 1.08 ns
    for (settle, high) in [(0.8e-9, 1e-9), (0.9e-9, 1.08e-9)] {
        let mut windows = ogsigma::window::Windows::default();
        for arc in cell.delay_arcs() {
            for edge in [Edge::Rise, Edge::Fall] {
                let line = EdgeLine::new(vec![0.0, 1e-13], vec![settle, 2e-9], vec![0.5e-9, 1e-9], vec![2e-11, 3e-10]).unwrap();
                windows.lines.insert((arc.related_pin.clone(), arc.pin.clone(), edge), line);
            }
        }
        let checker = Checker::new(&setting, &windows, ogsigma::constraint::storage(&cell).unwrap());
        let plan = checker.plan(&point, 50e-12, Window::Step(2e-10)).unwrap();
        let text = checker.step_text(&point, &plan, "ogsigma 0 0").unwrap();
        let measured = clock_high_time(&text, tt.vdd);
        assert!((measured - high).abs() < 1e-14, "CLK high for {} s against {} s\n{}", measured, high, text);
    }
}
