//! The committed global-spread report against a subtraction done here from
//! the two committed libraries' text, without the Liberty reader.

use std::path::Path;

/// The values of the first `table` group of the first timing group related
/// to `related_pin` that holds one, read as plain text: the rows of
/// `values ( "a, b", "c, d" )`.
fn values_by_text(library: &str, related_pin: &str, table: &str) -> Vec<Vec<f64>> {
    let text = std::fs::read_to_string(Path::new(library)).unwrap();
    let timing = text
        .split("timing ()")
        .skip(1)
        .find(|group| group.contains(&format!("related_pin : \"{}\";", related_pin)) && group.contains(&format!("{} (", table)))
        .unwrap_or_else(|| panic!("{} has no timing group from {}", library, related_pin));
    let start = timing.find(&format!("{} (", table)).unwrap_or_else(|| panic!("no {} in {}", table, library));
    let group = &timing[start..];
    let values = &group[group.find("values (").unwrap() + "values (".len()..];
    let values = &values[..values.find(')').unwrap()];
    values
        .split('"')
        .skip(1)
        .step_by(2)
        .map(|row| row.split(',').map(|value| value.trim().parse::<f64>().unwrap()).collect())
        .collect()
}

/// The cells of the report's row (i, j) in the section of `title`.
fn report_row(title: &str, i: usize, j: usize) -> Vec<String> {
    let text = std::fs::read_to_string("reports/global_spread.md").unwrap();
    let section = text.split("\n### ").find(|section| section.starts_with(title)).unwrap_or_else(|| panic!("no section {}", title));
    let prefix = format!("| {} | {} |", i, j);
    let line = section.lines().find(|line| line.starts_with(&prefix)).unwrap();
    line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect()
}

#[test]
fn one_entry_matches_a_hand_subtraction() {
    // CLK to Q cell_rise at the slowest input and the heaviest load, ss less tt; the libraries hold ns
    let tt = values_by_text("liberty/ogsigma_hd__tt_025C_1v80.lib", "CLK", "cell_rise");
    let ss = values_by_text("liberty/ogsigma_hd__ss_025C_1v80.lib", "CLK", "cell_rise");
    let by_hand_ps = (ss[6][6] - tt[6][6]) * 1000.0;
    let row = report_row("sky130_fd_sc_hd__dfrtp_2 Q from CLK (rising_edge), cell_rise", 6, 6);
    // columns: i, j, transition, load, tt, ff, ss, fs, sf, largest, smallest
    let reported: f64 = row[6].parse().unwrap();
    assert!((reported - by_hand_ps).abs() <= 0.0051, "report {} ps, by hand {} ps", reported, by_hand_ps);
    let nominal: f64 = row[4].parse().unwrap();
    assert!((nominal - tt[6][6] * 1000.0).abs() <= 0.0051);
    // the fall transition of the same arc, sf less tt, at the quickest input and the lightest load
    let tt = values_by_text("liberty/ogsigma_hd__tt_025C_1v80.lib", "CLK", "fall_transition");
    let sf = values_by_text("liberty/ogsigma_hd__sf_025C_1v80.lib", "CLK", "fall_transition");
    let by_hand_ps = (sf[0][0] - tt[0][0]) * 1000.0;
    let row = report_row("sky130_fd_sc_hd__dfrtp_2 Q from CLK (rising_edge), fall_transition", 0, 0);
    let reported: f64 = row[8].parse().unwrap();
    assert!((reported - by_hand_ps).abs() <= 0.0051, "report {} ps, by hand {} ps", reported, by_hand_ps);
}

#[test]
fn missing_libraries_fail_the_report_and_the_skew_reading() {
    let corners = ogsigma::corner::load(Path::new("corners.toml")).unwrap();
    let cells = vec!["sky130_fd_sc_hd__dfrtp_2".to_string()];
    let empty = Path::new(env!("CARGO_TARGET_TMPDIR")).join("no_libraries");
    std::fs::create_dir_all(&empty).unwrap();
    assert!(ogsigma::judge::spread::report(&empty, &corners, &cells).is_err());
    assert!(ogsigma::judge::spread::skew_reading(&empty, &corners, "sky130_fd_sc_hd__dfrtp_2", "CLK").is_err());
    // the committed libraries read, and hold the order
    let (read, misses) = ogsigma::judge::spread::skew_reading(Path::new("liberty"), &corners, "sky130_fd_sc_hd__dfrtp_2", "CLK").unwrap();
    assert_eq!(read.len(), 14);
    assert!(misses.is_empty(), "{:?}", misses);
    // a cell the libraries lack, and corners with no fast-pMOS global corner
    assert!(ogsigma::judge::spread::skew_reading(Path::new("liberty"), &corners, "nokit_cell", "CLK").is_err());
    let no_fs: Vec<_> = corners.iter().filter(|corner| corner.name != "fs").cloned().collect();
    assert!(ogsigma::judge::spread::skew_reading(Path::new("liberty"), &no_fs, "sky130_fd_sc_hd__dfrtp_2", "CLK").is_err());
}
