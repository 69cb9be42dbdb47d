use std::path::PathBuf;
use std::process::Command;

const FAKE: &str = "tests/cases/fake_ogsigma.sh";

/// Runs a per-cell target of the Makefile over `cells` with the stand-in
/// for ogsigma, which fails on `failing`; gives make's success and the
/// cells that ran, in order.
fn run(target: &str, cells: &[&str], failing: &str) -> (bool, Vec<String>) {
    let log: PathBuf = std::env::temp_dir().join(format!("ogsigma-make-{}-{}-{}.log", target, cells.join("-"), std::process::id()));
    let _ = std::fs::remove_file(&log);
    std::fs::write(&log, "").unwrap();
    let status = Command::new("make")
        .args(["--no-print-directory", "--silent", "-k", "-o", FAKE, target])
        .arg(format!("CELLS={}", cells.join(" ")))
        .arg(format!("LIB_SIGMA_CELLS={}", cells.join(" ")))
        .arg(format!("OGSIGMA={}", FAKE))
        .env("FAKE_OGSIGMA_LOG", &log)
        .env("FAKE_OGSIGMA_FAIL", failing)
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .status()
        .expect("make runs");
    let text = std::fs::read_to_string(&log).unwrap();
    let _ = std::fs::remove_file(&log);
    let ran = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let at = words.iter().position(|word| *word == "--cell").expect("every call names its cell");
            words[at + 1].trim_start_matches("cells/").trim_end_matches(".toml").to_string()
        })
        .collect();
    (status.success(), ran)
}

#[test]
fn a_failing_cell_fails_off_grid_and_sigma_check_in_either_place() {
    for target in ["off-grid", "sigma-check"] {
        let (passed, ran) = run(target, &["nokit_fails", "nokit_passes"], "nokit_fails");
        assert!(!passed, "{}: a failing first cell passed", target);
        assert_eq!(ran, ["nokit_fails", "nokit_passes"], "{}", target);
        let (passed, ran) = run(target, &["nokit_passes", "nokit_fails"], "nokit_fails");
        assert!(!passed, "{}: a failing second cell passed", target);
        assert_eq!(ran, ["nokit_passes", "nokit_fails"], "{}", target);
        let (passed, ran) = run(target, &["nokit_passes", "nokit_too"], "nokit_fails");
        assert!(passed, "{}: two passing cells failed", target);
        assert_eq!(ran.len(), 2, "{}", target);
    }
}
