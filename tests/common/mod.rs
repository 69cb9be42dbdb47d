//! What the tests that run a hand deck share: filling the deck's
//! placeholders for a corner, running it in ngspice, and reading the written
//! table's first entry.

use std::path::{Path, PathBuf};
use std::process::Command;

use ogsigma::corner;
use ogsigma::kit::{self, Kit, Purpose};
use ogsigma::liberty::read::read_cell_tables;

/// Fills the hand deck's kit and corner placeholders ({models}, {section},
/// {netlist}, {temperature}, {vdd}, {half}) and the test's own, runs it with
/// ngspice in a fresh folder named `folder`, and returns the corner's supply
/// with ngspice's standard output and error.
pub fn run_hand_deck(deck: &str, corner_name: &str, folder: &str, own: &[(&str, String)]) -> (f64, String, String) {
    let kit = Kit::from_env().unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let corner = corner::find(&corners, corner_name).unwrap();
    let vdd = corner.vdd;
    let mut text = std::fs::read_to_string(deck)
        .unwrap()
        .replace("{models}", &kit.model_library().display().to_string())
        .replace("{section}", &kit::section(corner, Purpose::Nominal))
        .replace("{netlist}", &kit.cell_netlist().display().to_string())
        .replace("{temperature}", &corner.temperature.to_string())
        .replace("{vdd}", &vdd.to_string())
        .replace("{half}", &(vdd / 2.0).to_string());
    for (placeholder, value) in own {
        text = text.replace(placeholder, value);
    }
    let folder: PathBuf = Path::new(env!("CARGO_TARGET_TMPDIR")).join(folder);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), text).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().expect("ngspice must be on PATH");
    (vdd, String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

/// The committed library's entry at 0.01 ns on both axes of one table of a
/// cell at a corner.
pub fn written_first_entry(corner_name: &str, cell: &str, pin: &str, timing_type: &str, kind: &str) -> f64 {
    let library = PathBuf::from(format!("liberty/ogsigma_hd__{}_025C_1v80.lib", corner_name));
    let tables = read_cell_tables(&library, cell).unwrap();
    let table = tables
        .iter()
        .find(|table| table.pin == pin && table.related_pin == "CLK" && table.timing_type == timing_type && table.kind == kind)
        .unwrap_or_else(|| panic!("{}: no {} {} of {} in {}", library.display(), timing_type, kind, pin, cell));
    assert!(
        (table.index_1[0] - 0.01e-9).abs() < 1e-15 && table.index_2.first().is_some_and(|first| (first - 0.01e-9).abs() < 1e-15),
        "{}: the {} table of {} does not start at 0.01 ns on both axes",
        library.display(),
        timing_type,
        pin
    );
    table.values[0][0]
}
