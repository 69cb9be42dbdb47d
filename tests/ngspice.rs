use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use ogsigma::cell::{Arc, Cell};
use ogsigma::characterise::{arc_grid, measure_edges, setting};
use ogsigma::corner;
use ogsigma::deck::Deck;
use ogsigma::kit::Kit;
use ogsigma::liberty::read::{read_cell_tables, read_header};
use ogsigma::measure;
use ogsigma::run::Runner;
use ogsigma::window::Windows;
use ogsigma::deck::{sampled_window, Nominal, PointPlan, WindowRule};
use ogsigma::window::EdgeResult;
use ogsigma::montecarlo;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_2";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The cell's own measured edges at tt, as the build measures them, once
/// for every test of this file.
fn windows() -> &'static Windows {
    static WINDOWS: OnceLock<Windows> = OnceLock::new();
    WINDOWS.get_or_init(|| {
        let kit = Kit::from_env().unwrap();
        let cell = Cell::load(Path::new(&format!("cells/{}.toml", CELL))).unwrap();
        let corners = corner::load(Path::new("corners.toml")).unwrap();
        let tt = corner::find(&corners, "tt").unwrap();
        let reference = kit.reference_liberty();
        let header = read_header(&reference).unwrap();
        let tables = read_cell_tables(&reference, CELL).unwrap();
        let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
        let arcs: Vec<&Arc> = cell.delay_arcs().collect();
        let grids: Vec<_> = arcs.iter().map(|arc| arc_grid(&tables, arc).unwrap()).collect();
        let runner = Runner::new(&scratch("edges"), Some(2), kit.model_digest("tt").unwrap()).unwrap();
        measure_edges(&setting, &runner, &arcs, &grids).unwrap().0
    })
}

/// Runs `test` with the kit, the cell and their setting at tt.
fn at_tt<T>(test: impl FnOnce(&Kit, &Cell, &ogsigma::deck::Setting) -> T) -> T {
    let kit = Kit::from_env().unwrap();
    let cell = Cell::load(Path::new(&format!("cells/{}.toml", CELL))).unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let tt = corner::find(&corners, "tt").unwrap();
    let header = read_header(&kit.reference_liberty()).unwrap();
    let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
    test(&kit, &cell, &setting)
}

fn clock_deck(transitions: &[f64], loads: &[f64]) -> Deck {
    at_tt(|_, cell, setting| {
        let arc = cell.delay_arcs().find(|arc| arc.related_pin == "CLK").unwrap();
        setting.delay_deck(arc, transitions, loads, windows()).unwrap()
    })
}

fn program_sizes(output: &str) -> Vec<f64> {
    output
        .lines()
        .filter_map(|line| line.strip_prefix("Current ngspice program size ="))
        .map(|rest| rest.trim().trim_end_matches("MB.").trim().parse().unwrap())
        .collect()
}

#[test]
fn memory_of_300_transients_stays_flat() {
    // 300 points, one transient each, with two Q edges measured in each; the
    // loads are heavy enough for the 10 ps step ceiling, which keeps the run
    // short. The program size is read after the 25th point and after the last.
    let loads: Vec<f64> = (0..300).map(|i| 20e-15 + i as f64 * 1e-17).collect();
    let deck = clock_deck(&[10e-12], &loads);
    let mut points = 0;
    let mut text = String::new();
    for line in deck.text().lines() {
        text.push_str(line);
        text.push('\n');
        if line == "destroy all" {
            points += 1;
            if points == 25 || points == 300 {
                text.push_str("rusage space\n");
            }
        }
    }
    assert_eq!(points, 300);

    let folder = scratch("memory");
    std::fs::write(folder.join("deck.sp"), &text).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().unwrap();
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    let printed = measure::parse(Path::new("memory.sp"), &stdout).unwrap();
    // two edges of four values, and a check and a hold for each of two steps
    assert_eq!(printed.len(), 300 * 12);

    let sizes = program_sizes(&stdout);
    assert_eq!(sizes.len(), 2, "rusage printed {:?}", sizes);
    let growth = sizes[1] - sizes[0];
    assert!(growth < 2.0, "ngspice grew by {} MB over 275 transients", growth);
}

#[test]
fn device_outside_its_bins_is_an_error() {
    // doubling a special_nfet_01v8 length leaves the model's bins
    let mut deck = clock_deck(&[10e-12], &[1e-15]);
    let x8 = deck.text().lines().find(|line| line.starts_with("X8 ")).unwrap().to_string();
    assert!(x8.contains("special_nfet_01v8") && x8.ends_with("l=150000u"));
    deck.edit_head(&x8, &x8.replace("l=150000u", "l=300000u"));
    deck.name = "outside_bins".into();

    let folder = scratch("bins");
    let runner = Runner::new(&folder, Some(1), "test".into()).unwrap();
    let error = runner.run_all(&[deck]).unwrap_err().to_string();
    assert!(error.contains("outside_bins.sp"), "{}", error);
    assert!(error.contains("ngspice ended with exit status"), "{}", error);
}

#[test]
fn one_point_against_a_second_simulation() {
    // a deck typed out by hand drives the same point through plain .tran
    let deck = clock_deck(&[10e-12], &[1.47e-15]);
    let folder = scratch("point");
    let runner = Runner::new(&folder, Some(1), "test".into()).unwrap();
    let output = runner.run_all(std::slice::from_ref(&deck)).unwrap().remove(0);
    let printed = measure::parse(&output.deck_path, &output.stdout).unwrap();
    let tables = measure::delay_tables(&output.deck_path, &deck, &printed, 1.8, 1.0).unwrap();

    let kit = Kit::from_env().unwrap();
    let hand = std::fs::read_to_string("tests/cases/dfrtp_2_clk_q_by_hand.sp")
        .unwrap()
        .replace("{models}", &kit.model_library().display().to_string())
        .replace("{netlist}", &kit.cell_netlist().display().to_string());
    std::fs::write(folder.join("hand.sp"), hand).unwrap();
    let run = Command::new("ngspice").args(["-b", "hand.sp"]).current_dir(&folder).output().unwrap();
    assert!(run.status.success());
    let stdout = String::from_utf8_lossy(&run.stdout);
    let value = |name: &str| -> f64 {
        let line = stdout.lines().find(|line| line.starts_with(&format!("hand {} ", name))).unwrap();
        line.split_whitespace().nth(2).unwrap().parse().unwrap()
    };

    for (edge, delay, transition) in [
        (ogsigma::cell::Edge::Rise, value("rise_delay"), value("rise_transition")),
        (ogsigma::cell::Edge::Fall, value("fall_delay"), value("fall_transition")),
    ] {
        let point = tables.points[&(edge, 0, 0)];
        assert!((point.delay - delay).abs() < 0.02 * delay, "{:?} delay {} against {}", edge, point.delay, delay);
        assert!(
            (point.transition - transition).abs() < 0.02 * transition,
            "{:?} transition {} against {}",
            edge,
            point.transition,
            transition
        );
    }
}

#[test]
fn split_and_whole_deck_print_identical_values() {
    // the quickest and slowest inputs at three loads, run whole and as two ranges
    let deck = clock_deck(&[10e-12, 1.5e-9], &[0.5e-15, 12.694e-15, 322.276e-15]);
    let values = |stdout: &str| stdout.lines().filter(|line| line.starts_with("ogsigma ")).map(String::from).collect::<Vec<_>>();
    let mut whole = Runner::new(&scratch("whole"), Some(2), "test".into()).unwrap();
    whole.min_range = 3;
    let whole = whole.run_split(std::slice::from_ref(&deck), &[vec![0..6]]).unwrap().remove(0);
    let mut split = Runner::new(&scratch("split"), Some(2), "test".into()).unwrap();
    split.min_range = 3;
    let split = split.run_split(std::slice::from_ref(&deck), &[vec![0..3, 3..6]]).unwrap().remove(0);
    assert_eq!(split.spent.sessions, 2);
    assert_eq!(values(&whole.stdout).len(), 6 * 12);
    assert_eq!(values(&whole.stdout), values(&split.stdout));
}

#[test]
fn windows_count_from_the_end_of_the_ramp() {
    // at the 1.5 ns index the clock ramp alone lasts 2.5 ns
    let deck = clock_deck(&[1.5e-9], &[0.5e-15]);
    let windows = windows();
    let probes = &deck.runs[0].probes;
    assert_eq!(probes.len(), 2);
    for (k, probe) in probes.iter().enumerate() {
        assert!((probe.ramp_end - probe.edge_time - 2.5e-9).abs() < 1e-15, "{:?}", probe);
        let window = if k == 0 {
            windows.measured("CLK", "Q", probe.output, 0.5e-15).unwrap()
        } else {
            windows.last("CLK", "Q", probe.output, 0.5e-15).unwrap()
        };
        assert!((probe.end_time - probe.ramp_end - window).abs() < 1e-15, "{:?}", probe);
        if k > 0 {
            // the next edge starts only after the previous window and two ramps of 83 ps
            assert!(probe.edge_time >= probes[k - 1].end_time + 2.0 * 50e-12 / 0.6 - 1e-15);
        }
    }
}

/// CLK to Q's nominal result at a grid point, from the committed tt library.
fn clock_nominal(i: usize, j: usize) -> Nominal {
    let tables = read_cell_tables(Path::new("liberty/ogsigma_hd__tt_025C_1v80.lib"), CELL).unwrap();
    let value = |kind: &str| tables.iter().find(|t| t.related_pin == "CLK" && t.kind == kind).unwrap().values[i][j];
    Nominal::from([
        (ogsigma::cell::Edge::Rise, EdgeResult { delay: value("cell_rise"), transition: value("rise_transition") }),
        (ogsigma::cell::Edge::Fall, EdgeResult { delay: value("cell_fall"), transition: value("fall_transition") }),
    ])
}

fn clock_sigma_deck(points: &[(usize, usize, f64, f64)], nominals: &[Nominal], samples: usize) -> ogsigma::deck::Deck {
    let kit = Kit::from_env().unwrap();
    let cell = Cell::load(Path::new(&format!("cells/{}.toml", CELL))).unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let tt = corner::find(&corners, "tt").unwrap();
    let header = read_header(&kit.reference_liberty()).unwrap();
    let setting = setting(&kit, &cell, tt, &header, Path::new("decks")).unwrap();
    let arc = cell.delay_arcs().find(|arc| arc.related_pin == "CLK").unwrap();
    let plans: Vec<PointPlan> = points
        .iter()
        .zip(nominals)
        .map(|(&(index_1, index_2, transition, load), nominal)| PointPlan {
            index_1,
            index_2,
            transition,
            load,
            rule: WindowRule::Sampled(windows(), nominal),
        })
        .collect();
    setting.sigma_deck(arc, &plans, 100000000, samples, "sigma").unwrap()
}

#[test]
fn sigma_point_with_the_slowest_clock_settles() {
    // at 1.5 ns and 0.5 fF a 492 ps window counted from the start of the 2.5 ns
    // clock ramp would close before the ramp ends
    let nominal = vec![clock_nominal(6, 0)];
    let deck = clock_sigma_deck(&[(6, 0, 1.5e-9, 0.5e-15)], &nominal, 3);
    let rise = &deck.runs[0].probes[0];
    let window = sampled_window(&nominal[0][&ogsigma::cell::Edge::Rise]);
    assert!((window - 492e-12).abs() < 2e-12, "{}", window);
    assert!(rise.edge_time + window < rise.ramp_end);
    assert!(rise.end_time - rise.ramp_end >= window - 1e-15);

    let runner = Runner::new(&scratch("sigma_m1"), Some(1), "test".into()).unwrap();
    let output = runner.run_all(std::slice::from_ref(&deck)).unwrap().remove(0);
    let samples = montecarlo::parse_samples(&output.deck_path, &output.stdout, 100000000, 3).unwrap();
    let tables = montecarlo::reduce(&output.deck_path, &deck, &samples, 1.8, 1.0).unwrap();
    for edge in [ogsigma::cell::Edge::Rise, ogsigma::cell::Edge::Fall] {
        let point = tables.points[&(edge, 6, 0)];
        assert_eq!(point.samples, 3);
        assert!(point.delay.sigma > 0.0);
    }
}

#[test]
fn split_and_whole_samples_print_identical_values() {
    let deck = clock_sigma_deck(&[(0, 0, 10e-12, 0.5e-15)], &[clock_nominal(0, 0)], 4);
    let values = |stdout: &str| stdout.lines().filter(|line| line.starts_with("ogsigma ")).map(String::from).collect::<Vec<_>>();
    let mut whole = Runner::new(&scratch("sigma_whole"), Some(2), "test".into()).unwrap();
    whole.min_range = 2;
    let whole = whole.run_split(std::slice::from_ref(&deck), &[vec![0..4]]).unwrap().remove(0);
    let mut split = Runner::new(&scratch("sigma_split"), Some(2), "test".into()).unwrap();
    split.min_range = 2;
    let split = split.run_split(std::slice::from_ref(&deck), &[vec![0..2, 2..4]]).unwrap().remove(0);
    assert_eq!(split.spent.sessions, 2);
    // one transient a sample holds both edges of its one point
    assert_eq!(split.spent.transients, 4);
    // a seed line, two edges of four values, and a check and a hold for each of two steps, a sample
    assert_eq!(values(&whole.stdout).len(), 4 * (1 + 8 + 4));
    assert_eq!(values(&whole.stdout), values(&split.stdout));
    let first = montecarlo::parse_samples(&whole.deck_path, &whole.stdout, 100000000, 4).unwrap();
    assert_ne!(first[0], first[1]);
}

#[test]
fn memory_of_300_samples_stays_flat() {
    // one light point a sample; the program size is read after every sample
    let deck = clock_sigma_deck(&[(0, 0, 10e-12, 0.5e-15)], &[clock_nominal(0, 0)], 300);
    let text = deck.text().replace("let sample = sample + 1\n", "let sample = sample + 1\nrusage space\n");
    let folder = scratch("sigma_memory");
    std::fs::write(folder.join("deck.sp"), &text).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().unwrap();
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    let samples = montecarlo::parse_samples(Path::new("sigma_memory.sp"), &stdout, 100000000, 300).unwrap();
    assert_eq!(samples.len(), 300);
    let sizes = program_sizes(&stdout);
    assert_eq!(sizes.len(), 300, "rusage printed {} sizes", sizes.len());
    let growth = sizes[299] - sizes[24];
    assert!(growth < 2.0, "ngspice grew by {} MB over 275 samples", growth);
}

/// A row of setup points at one clock transition, two samples, its settled
/// transients run by `settle`: the tasks, the transients it ran and the
/// settled delay of each task.
fn settle_row(folder: &str, constrained: &[f64]) -> (Vec<ogsigma::constraint::Task>, usize, Vec<ogsigma::constraint::Point>) {
    use ogsigma::constraint::{settle, Checker, Models, Point, Task};
    at_tt(|kit, cell, setting| {
        let tt = setting.corner;
        let checker = Checker::new(setting, windows(), ogsigma::constraint::storage(cell).unwrap());
        let arc = cell.arcs.iter().position(|arc| arc.timing_type == "setup_rising").unwrap();
        let points: Vec<Point> = constrained.iter().enumerate().map(|(index, &transition)| Point { arc, check: 0, index_1: 0, index_2: index, related: 10e-12, constrained: transition }).collect();
        let mut tasks = Vec::new();
        for sample in 0..2 {
            for index in 0..points.len() {
                tasks.push(Task::new(index, Some(sample), checker.rule(&points[index]).unwrap(), 0));
            }
        }
        let seeds = std::collections::BTreeMap::from([(arc, 100000000u64)]);
        let runner = Runner::new(&scratch(folder), Some(2), kit.model_digest(&ogsigma::kit::section(tt, ogsigma::kit::Purpose::Mismatch)).unwrap()).unwrap();
        let cost = settle(&checker, &runner, &points, &mut tasks, &Models { purpose: ogsigma::kit::Purpose::Mismatch, seeds: &seeds }, "row").unwrap();
        (tasks, cost.spent.transients, points)
    })
}

#[test]
fn a_row_of_constrained_points_runs_one_settled_transient_a_sample() {
    // the same row in both orders; the quickest constrained ramp leads
    let ascending = [10e-12, 0.5e-9, 1.5e-9];
    let descending = [1.5e-9, 0.5e-9, 10e-12];
    let (up, up_transients, up_points) = settle_row("settle_up", &ascending);
    let (down, down_transients, down_points) = settle_row("settle_down", &descending);
    assert_eq!((up_transients, down_transients), (2, 2));
    for (tasks, points) in [(&up, &up_points), (&down, &down_points)] {
        for task in tasks.iter() {
            let quickest = points[task.point].constrained == 10e-12;
            assert_eq!((task.steps, task.settled_share), (0, 1.0 / 3.0), "point {} sample {:?}", task.point, task.sample);
            assert_eq!(task.tried.len(), usize::from(quickest));
            let leader = tasks.iter().find(|other| other.sample == task.sample && points[other.point].constrained == 10e-12).unwrap();
            assert_eq!(task.settled, leader.settled);
        }
    }
    let settled = |tasks: &[ogsigma::constraint::Task], sample: usize| tasks.iter().find(|task| task.sample == Some(sample)).unwrap().settled.unwrap();
    for sample in 0..2 {
        assert_eq!(settled(&up, sample), settled(&down, sample));
    }
    // the samples differ, so each ran its own mismatch
    assert!((settled(&up, 0) - settled(&up, 1)).abs() > 0.01e-12);

    // a second simulation: the slowest constrained ramp's own settled
    // transient gives the shared delay within 0.2 ps
    let (alone, alone_transients, _) = settle_row("settle_alone", &[1.5e-9]);
    assert_eq!(alone_transients, 2);
    for sample in 0..2 {
        let difference = settled(&alone, sample) - settled(&up, sample);
        assert!(difference.abs() < 0.2e-12, "sample {}: {} s", sample, difference);
    }
}
