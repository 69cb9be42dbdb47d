use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use ogsigma::corner;
use ogsigma::kit::{self, Kit, Purpose};
use ogsigma::liberty::read::read_cell_tables;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_2";
const DECK: &str = "tests/cases/dfrtp_2_recovery_clocked.sp";

/// What the hand deck printed at one corner, by name.
fn run_hand_deck(corner_name: &str, release: f64) -> (f64, BTreeMap<String, f64>) {
    let kit = Kit::from_env().unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let corner = corner::find(&corners, corner_name).unwrap();
    let vdd = corner.vdd;
    let text = std::fs::read_to_string(DECK).unwrap()
        .replace("{models}", &kit.model_library().display().to_string())
        .replace("{section}", &kit::section(corner, Purpose::Nominal))
        .replace("{netlist}", &kit.cell_netlist().display().to_string())
        .replace("{temperature}", &corner.temperature.to_string())
        .replace("{vdd}", &vdd.to_string())
        .replace("{half}", &(vdd / 2.0).to_string())
        .replace("{release}", &format!("{:e}", release));
    let folder: PathBuf = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("recovery-clocked-{}", corner_name));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), text).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().expect("ngspice must be on PATH");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let mut values = BTreeMap::new();
    for line in stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["hand", name, value] = words[..] {
            let value: f64 = value.parse().unwrap_or_else(|_| panic!("{}: hand deck printed {:?}", corner_name, line));
            values.insert(name.to_string(), value);
        }
    }
    for name in ["settled_early", "settled", "settled_end", "early", "delay", "end"] {
        assert!(values.contains_key(name), "{}: the hand deck printed no {}; ngspice said:\n{}{}", corner_name, name, stdout, String::from_utf8_lossy(&output.stderr));
    }
    (vdd, values)
}

/// The written recovery of RESET_B at 10 ps on both pins.
fn written_recovery(corner_name: &str) -> f64 {
    let library = PathBuf::from(format!("liberty/ogsigma_hd__{}_025C_1v80.lib", corner_name));
    let tables = read_cell_tables(&library, CELL).unwrap();
    let table = tables
        .iter()
        .find(|table| table.pin == "RESET_B" && table.related_pin == "CLK" && table.timing_type == "recovery_rising" && table.kind == "rise_constraint")
        .unwrap_or_else(|| panic!("{}: no recovery_rising rise_constraint of {}", library.display(), CELL));
    assert!((table.index_1[0] - 0.01e-9).abs() < 1e-15 && table.index_2.first().is_some_and(|first| (first - 0.01e-9).abs() < 1e-15), "{}: the recovery table does not start at 0.01 ns on both axes", library.display());
    table.values[0][0]
}

/// Releases RESET_B at the written recovery after a clock pulse in reset and
/// holds the library's pass rule: Q rises to within 10% of the supply with a
/// CLK to Q delay at most 10% above the settled one.
fn recovery_holds_after_a_clock_pulse(corner_name: &str) {
    let written = written_recovery(corner_name);
    let (vdd, values) = run_hand_deck(corner_name, -written);
    for name in ["settled_early", "early"] {
        assert!(values[name] < 0.1 * vdd, "{}: Q left 0 before the clock edge ({} {} V)", corner_name, name, values[name]);
    }
    assert!(values["settled_end"] > 0.9 * vdd, "{}: the settled run ends with Q at {} V", corner_name, values["settled_end"]);
    let limit = 1.1 * values["settled"];
    println!(
        "{}: recovery {:.2} ps written; Q delay {:.2} ps against {:.2} ps settled (limit {:.2} ps), Q ends at {:.3} V",
        corner_name,
        written * 1e12,
        values["delay"] * 1e12,
        values["settled"] * 1e12,
        limit * 1e12,
        values["end"]
    );
    assert!(values["end"] > 0.9 * vdd, "{}: at the written recovery {:.2} ps Q ends at {} V", corner_name, written * 1e12, values["end"]);
    assert!(
        values["delay"] <= limit,
        "{}: at the written recovery {:.2} ps Q is delayed {:.2} ps, {:+.1}% against the settled {:.2} ps",
        corner_name,
        written * 1e12,
        values["delay"] * 1e12,
        (values["delay"] / values["settled"] - 1.0) * 100.0,
        values["settled"] * 1e12
    );
}

#[test]
fn recovery_after_a_clock_pulse_in_reset_at_tt() {
    recovery_holds_after_a_clock_pulse("tt");
}

#[test]
fn recovery_after_a_clock_pulse_in_reset_at_ff() {
    recovery_holds_after_a_clock_pulse("ff");
}

#[test]
fn recovery_after_a_clock_pulse_in_reset_at_ss() {
    recovery_holds_after_a_clock_pulse("ss");
}

#[test]
fn recovery_after_a_clock_pulse_in_reset_at_fs() {
    recovery_holds_after_a_clock_pulse("fs");
}

#[test]
fn recovery_after_a_clock_pulse_in_reset_at_sf() {
    recovery_holds_after_a_clock_pulse("sf");
}
