//! sdfxtp_1's hold of D rising at (0.01 ns, 0.01 ns) at tt, searched by
//! plain halving on a deck typed out by hand with D at its old level for
//! 2 ns before the clock, against the written table and the specification's
//! bound at points that the fit never saw (5% or 2 ps, whichever is larger).

use ogsigma::judge::off_grid::Comparison;
use ogsigma::search::RESOLUTION;

mod common;

const CELL: &str = "sky130_fd_sc_hd__sdfxtp_1";
const DECK: &str = "tests/cases/sdfxtp_1_hold_settled.sp";
/// the search's ends: D rising this far ahead of the clock is captured as 1,
/// and this far after it is not
const FAIL_END: f64 = -150e-12;
const PASS_END: f64 = 100e-12;

/// One transient of the hand deck: Q before the clock, at the end, and its
/// delay, or None where it never crossed 50%.
#[derive(Debug)]
struct Run {
    hold: f64,
    before: f64,
    end: f64,
    delay: Option<f64>,
}

impl Run {
    fn parse(words: &[&str]) -> Run {
        let number = |word: &str| word.parse::<f64>().unwrap_or_else(|_| panic!("the hand deck printed {:?}", words));
        let [hold, before, end, delay] = words else {
            panic!("the hand deck printed {:?}", words);
        };
        Run { hold: number(hold), before: number(before), end: number(end), delay: if *delay == "none" { None } else { Some(number(delay)) } }
    }

    /// The library's pass rule: Q at 1 before the clock, at 0 within 10% at
    /// the end, and delayed at most 10% past the settled delay.
    fn passes(&self, vdd: f64, settled: f64) -> bool {
        self.before > 0.9 * vdd && self.end < 0.1 * vdd && self.delay.is_some_and(|delay| delay <= 1.1 * settled)
    }
}

/// The settled run, then every run of the search in order, and the bracket
/// that the deck closed on.
fn run_hand_deck() -> (f64, Run, Vec<Run>, (f64, f64)) {
    let own = [("{fail}", format!("{:e}", FAIL_END)), ("{pass}", format!("{:e}", PASS_END)), ("{resolution}", format!("{:e}", RESOLUTION))];
    let (vdd, stdout, stderr) = common::run_hand_deck(DECK, "tt", "hold-settled", &own);
    let (mut settled, mut runs, mut bracket) = (None, Vec::new(), None);
    for line in stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["hand", "settled", ..] => settled = Some(Run::parse(&[&["1e-9"], &words[2..]].concat())),
            ["hand", "run", ..] => runs.push(Run::parse(&words[2..])),
            ["hand", "bracket", fail, pass] => {
                let number = |word: &str| word.parse::<f64>().unwrap_or_else(|_| panic!("the hand deck printed {:?}", line));
                bracket = Some((number(fail), number(pass)));
            }
            ["hand", ..] => panic!("the hand deck printed {:?}", line),
            _ => {}
        }
    }
    let ngspice_said = || format!("{}{}", stdout, stderr);
    let settled = settled.unwrap_or_else(|| panic!("the hand deck printed no settled run; ngspice said:\n{}", ngspice_said()));
    let bracket = bracket.unwrap_or_else(|| panic!("the hand deck printed no bracket; ngspice said:\n{}", ngspice_said()));
    (vdd, settled, runs, bracket)
}

/// The written hold of D rising at 10 ps on both pins.
fn written_hold() -> f64 {
    common::written_first_entry("tt", CELL, "D", "hold_rising", "rise_constraint")
}

#[test]
fn hold_of_d_rising_with_d_settled_at_tt() {
    let written = written_hold();
    let (vdd, settled_run, runs, bracket) = run_hand_deck();
    assert!(settled_run.before > 0.9 * vdd && settled_run.end < 0.1 * vdd, "the settled run does not take Q from 1 to 0: {:?}", settled_run);
    let settled = settled_run.delay.expect("the settled run's Q never crossed 50%");
    // the ends first, then halving: the test judges every run again and
    // replays the deck's halving from its own verdicts
    assert!(runs.len() >= 2, "the hand deck ran {} arrivals, fewer than its two ends", runs.len());
    assert!((runs[0].hold - FAIL_END).abs() < 1e-15 && !runs[0].passes(vdd, settled), "the fail end does not fail: {:?}", runs[0]);
    assert!((runs[1].hold - PASS_END).abs() < 1e-15 && runs[1].passes(vdd, settled), "the pass end does not pass: {:?}", runs[1]);
    let (mut fail, mut pass) = (FAIL_END, PASS_END);
    for run in &runs[2..] {
        let middle = 0.5 * (fail + pass);
        assert!((run.hold - middle).abs() <= 1e-5 * middle.abs(), "the deck ran {:e} s where halving {:e} s to {:e} s gives {:e} s", run.hold, fail, pass, middle);
        if run.passes(vdd, settled) {
            pass = run.hold;
        } else {
            fail = run.hold;
        }
    }
    assert!(pass - fail <= RESOLUTION, "the search stopped {:e} s wide", pass - fail);
    assert!((bracket.0 - fail).abs() < 1e-16 && (bracket.1 - pass).abs() < 1e-16, "the deck closed on {:?}, the test's verdicts on ({:e}, {:e})", bracket, fail, pass);
    let direct = 0.5 * (fail + pass);
    let comparison = Comparison {
        arc: format!("{}/D-CLK-hold_rising", CELL),
        kind: "rise_constraint".to_string(),
        related: 0.01e-9,
        constrained: 0.01e-9,
        direct,
        table: written,
        left_out: false,
    };
    println!(
        "hold of D rising at (0.01 ns, 0.01 ns), tt: written {:.2} ps, searched {:.2} ps with D settled (bracket {:.2} ps to {:.2} ps, {} runs), settled delay {:.2} ps",
        written * 1e12,
        direct * 1e12,
        fail * 1e12,
        pass * 1e12,
        runs.len(),
        settled * 1e12
    );
    assert!(
        comparison.passes(),
        "the written hold {:.2} ps misses the search with D settled, {:.2} ps, by {:+.2} ps against a bound of {:.2} ps",
        written * 1e12,
        direct * 1e12,
        comparison.error() * 1e12,
        comparison.bound() * 1e12
    );
}
