use std::path::{Path, PathBuf};
use std::process::Command;

use ogsigma::cell::Cell;
use ogsigma::corner;
use ogsigma::deck::{Deck, Driver, Setting, Thresholds};
use ogsigma::kit::Kit;
use ogsigma::liberty::read::read_header;
use ogsigma::measure;
use ogsigma::run::Runner;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_2";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn clock_deck(transitions: &[f64], loads: &[f64]) -> Deck {
    let kit = Kit::from_env().unwrap();
    let cell = Cell::load(Path::new(&format!("cells/{}.toml", CELL))).unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let tt = corner::find(&corners, "tt").unwrap();
    let header = read_header(&kit.reference_liberty()).unwrap();
    let setting = Setting {
        kit: &kit,
        cell: &cell,
        corner: tt,
        thresholds: Thresholds::from_header(&header),
        driver: Driver::from_header(&header).unwrap(),
        templates: Path::new("decks"),
    };
    let arc = cell.delay_arcs().find(|arc| arc.related_pin == "CLK").unwrap();
    setting.delay_deck(arc, transitions, loads).unwrap()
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
    for line in deck.text.lines() {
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
    assert_eq!(printed.len(), 300 * 2 * 4);

    let sizes = program_sizes(&stdout);
    assert_eq!(sizes.len(), 2, "rusage printed {:?}", sizes);
    let growth = sizes[1] - sizes[0];
    assert!(growth < 2.0, "ngspice grew by {} MB over 275 transients", growth);
}

#[test]
fn device_outside_its_bins_is_an_error() {
    // doubling a special_nfet_01v8 length leaves the model's bins
    let mut deck = clock_deck(&[10e-12], &[1e-15]);
    let x8 = deck.text.lines().find(|line| line.starts_with("X8 ")).unwrap().to_string();
    assert!(x8.contains("special_nfet_01v8") && x8.ends_with("l=150000u"));
    deck.text = deck.text.replace(&x8, &x8.replace("l=150000u", "l=300000u"));
    deck.name = "outside_bins".into();

    let folder = scratch("bins");
    let runner = Runner::new(&folder, Some(1), "test".into()).unwrap();
    let error = runner.run_all(&[deck]).unwrap_err().to_string();
    assert!(error.contains("outside_bins.sp"), "{}", error);
    assert!(error.contains("ngspice exited"), "{}", error);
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
