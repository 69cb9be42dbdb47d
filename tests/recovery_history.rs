use std::collections::BTreeMap;

mod common;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_2";
const DECK: &str = "tests/cases/dfrtp_2_recovery_clocked.sp";

/// What the hand deck printed at one corner, by name.
fn run_hand_deck(corner_name: &str, release: f64) -> (f64, BTreeMap<String, f64>) {
    let (vdd, stdout, stderr) = common::run_hand_deck(DECK, corner_name, &format!("recovery-clocked-{}", corner_name), &[("{release}", format!("{:e}", release))]);
    let mut values = BTreeMap::new();
    for line in stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["hand", name, value] = words[..] {
            let value: f64 = value.parse().unwrap_or_else(|_| panic!("{}: hand deck printed {:?}", corner_name, line));
            values.insert(name.to_string(), value);
        }
    }
    for name in ["settled_early", "settled", "settled_end", "early", "delay", "end"] {
        assert!(values.contains_key(name), "{}: the hand deck printed no {}; ngspice said:\n{}{}", corner_name, name, stdout, stderr);
    }
    (vdd, values)
}

/// The written recovery of RESET_B at 10 ps on both pins.
fn written_recovery(corner_name: &str) -> f64 {
    common::written_first_entry(corner_name, CELL, "RESET_B", "recovery_rising", "rise_constraint")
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
