use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use ogsigma::bench;
use ogsigma::characterise::{characterise, corner_outputs, merge, Request};
use ogsigma::cell::Edge;
use ogsigma::error::Error;
use ogsigma::montecarlo::{CheckSet, SampleSet};
use ogsigma::judge::nominal::Place;
use ogsigma::judge::same_seed::{same_seed, SameSeed};
use ogsigma::judge::sigma_check::{sigma_check, SigmaCheck};

#[derive(Parser)]
#[command(name = "ogsigma", version, about = "sky130 sequential cell characteriser")]
struct Options {
    #[command(subcommand)]
    command: Command,
}

/// One cell at one corner, and where its decks run.
#[derive(Args)]
struct Site {
    #[arg(long)]
    cell: PathBuf,
    #[arg(long, default_value = "corners.toml")]
    corners: PathBuf,
    #[arg(long, default_value = "decks")]
    templates: PathBuf,
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// ngspice processes at once (default: cores, bounded by free memory)
    #[arg(long)]
    jobs: Option<usize>,
}

#[derive(Args)]
struct Measured {
    #[command(flatten)]
    site: Site,
    #[arg(long)]
    corner: String,
}

#[derive(Subcommand)]
enum Command {
    /// Measure one cell at one or more corners, side by side over one pool,
    /// and write a Liberty fragment each
    Characterise {
        #[command(flatten)]
        site: Site,
        /// a corner, or a comma list; may be given again
        #[arg(long = "corner", required = true)]
        corner: Vec<String>,
        /// shipped Liberty read for its header and index grids (default: the kit's tt library)
        #[arg(long)]
        reference: Option<PathBuf>,
        /// fragment path, holding {corner} when several corners are given
        #[arg(long)]
        out: String,
        /// take --samples and --check-samples at this corner only
        #[arg(long)]
        sigma_corner: Option<String>,
        /// take --checks at this corner only
        #[arg(long)]
        check_corner: Option<String>,
        /// add local sigma with these sample counts: library or slice
        #[arg(long)]
        samples: Option<String>,
        #[arg(long, default_value = "statistics.toml")]
        statistics: PathBuf,
        /// search the setup, hold, recovery, removal and pulse-width tables
        /// of the library's arcs or the slice's: library or slice
        #[arg(long)]
        checks: Option<String>,
        /// add constraint sigma with these sample counts: library or slice
        #[arg(long)]
        check_samples: Option<String>,
    },
    /// Time one delay arc's points three ways: the product's deck, one
    /// session a point, and the floor deck written by hand
    Bench {
        #[command(flatten)]
        measured: Measured,
        #[arg(long, default_value = "CLK")]
        related_pin: String,
        #[arg(long, default_value = "tests/cases/dfrtp_2_clk_q_floor.sp")]
        floor: PathBuf,
        /// runs of the product and floor decks, taken in turn; the least counts
        #[arg(long, default_value_t = 3)]
        repeat: usize,
    },
    /// Search each check point's Monte Carlo samples three ways with the library's seeds: the product's search, halving alone, and the floor of three transients a sample; fail when the product runs more than twice the floor's transients
    SearchBench {
        #[command(flatten)]
        measured: Measured,
        #[arg(long, default_value = "statistics.toml")]
        statistics: PathBuf,
        /// TIMING_TYPE:R,C with the related and constrained transitions in ns
        #[arg(long = "check", required = true)]
        checks: Vec<String>,
        #[arg(long, default_value_t = 50)]
        samples: usize,
        #[arg(long)]
        out: Option<PathBuf>,
        /// writes every product search's steps here, a line a sample and point
        #[arg(long)]
        steps: Option<PathBuf>,
    },
    /// Join the fragments of one corner into one library
    Merge {
        #[arg(long)]
        out: PathBuf,
        fragments: Vec<PathBuf>,
    },
    /// Write the global-spread report: each table point's shift at every
    /// global corner from the nominal corner
    Spread {
        /// folder holding one library per corner, named as `make lib` names them
        #[arg(long, default_value = "liberty")]
        folder: PathBuf,
        #[arg(long, default_value = "corners.toml")]
        corners: PathBuf,
        #[arg(long = "cell", required = true)]
        cells: Vec<String>,
        #[arg(long)]
        out: PathBuf,
    },
    /// Run the product's Monte Carlo deck at one point and the deck typed out
    /// by hand with the same seeds, and fail unless their sigmas agree within
    /// 1%; then the product's constraint search at one point against its hand
    /// deck, and fail unless every sample agrees within 0.55 ps; then a
    /// direct search at an interpolated entry of the slice's constraint
    /// sigma, and fail unless the slice's sigma there agrees within 5%
    SameSeed {
        #[command(flatten)]
        measured: Measured,
        #[arg(long, default_value = "statistics.toml")]
        statistics: PathBuf,
        #[arg(long, default_value = "tests/cases/dfrtp_2_clk_q_sigma.sp")]
        hand: PathBuf,
        #[arg(long, default_value = "CLK")]
        related_pin: String,
        /// output edge: rise or fall
        #[arg(long, default_value = "rise")]
        edge: String,
        /// grid indices of the point, as i,j
        #[arg(long, default_value = "0,0")]
        point: String,
        #[arg(long, default_value = "slice")]
        samples: String,
        /// the constraint deck typed out by hand
        #[arg(long, default_value = "tests/cases/dfrtp_2_removal_sigma.sp")]
        constraint_hand: PathBuf,
        /// its constraint, TIMING_TYPE:R,C with the related and constrained transitions in ns
        #[arg(long, default_value = "removal_rising:0.01,0.01")]
        constraint: String,
        /// an interpolated entry of the slice's constraint sigma, TIMING_TYPE:R,C in ns
        #[arg(long, default_value = "setup_rising:0.2823108,0.2823108")]
        entry: String,
        /// the entry's constraint edge: rise or fall
        #[arg(long, default_value = "rise")]
        entry_edge: String,
        /// the slice library whose sigma the entry reads
        #[arg(long, default_value = "build/slice/ogsigma_hd__tt_025C_1v80.lib")]
        slice_library: PathBuf,
    },
    /// The independent sigma check: every delay arc at each check point off
    /// the sigma grid with the check's seeds and samples, against the library
    SigmaCheck {
        #[command(flatten)]
        measured: Measured,
        #[arg(long, default_value = "statistics.toml")]
        statistics: PathBuf,
        #[arg(long)]
        library: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Search every constraint and pulse-width table directly at points off
    /// its grid, and fail when the written table misses one by more than 5%
    /// or 2 ps
    OffGrid {
        #[command(flatten)]
        measured: Measured,
        /// the library's arcs or the slice's: library or slice
        #[arg(long, default_value = "library")]
        checks: String,
        #[arg(long, default_value = "statistics.toml")]
        statistics: PathBuf,
        #[arg(long)]
        library: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Search one table of each constraint type at several time step
    /// ceilings, nominal and Monte Carlo with the same seeds, and name the
    /// coarsest ceiling that moves no result past the survey's limits
    StepSurvey {
        #[command(flatten)]
        measured: Measured,
        #[arg(long, default_value = "statistics.toml")]
        statistics: PathBuf,
        /// ceilings in turn, the reference first: edge, or a step such as 5ps
        #[arg(long = "ceiling", required = true)]
        ceilings: Vec<String>,
        /// related and constrained transitions in ns, as r,c
        #[arg(long, default_value = "0.01,0.01")]
        point: String,
        #[arg(long, default_value_t = 50)]
        samples: usize,
        #[arg(long)]
        out: PathBuf,
    },
    /// Fail unless the committed off-grid report is of this library, every
    /// constraint table of it has a row there, and no written table misses
    OffGridReport {
        #[arg(long, default_value = "reports/off_grid_tt.md")]
        report: PathBuf,
        #[arg(long)]
        library: PathBuf,
    },
    /// Fail unless the committed sigma-check report is of this library, and
    /// every arc that it missed has no sigma tables there
    SigmaReport {
        #[arg(long, default_value = "reports/sigma_check.md")]
        report: PathBuf,
        #[arg(long)]
        library: PathBuf,
    },
    /// Read the output transitions of an arc at its largest load at the
    /// nominal corner and the two skewed ones, and fail when a fast pMOS does
    /// not give the shorter rise and a fast nMOS the shorter fall
    Skew {
        #[arg(long, default_value = "liberty")]
        folder: PathBuf,
        #[arg(long, default_value = "corners.toml")]
        corners: PathBuf,
        #[arg(long, default_value = "sky130_fd_sc_hd__dfrtp_2")]
        cell: String,
        #[arg(long, default_value = "CLK")]
        related_pin: String,
    },
}

fn grid_point(text: &str) -> ogsigma::error::Result<(usize, usize)> {
    let parse = |word: Option<&str>| word.and_then(|word| word.trim().parse::<usize>().ok());
    let mut words = text.split(',');
    match (parse(words.next()), parse(words.next()), words.next()) {
        (Some(i), Some(j), None) => Ok((i, j)),
        _ => Err(Error::Kit(format!("point {:?} is not i,j", text))),
    }
}

fn spread_report(folder: &Path, corners: &Path, cells: &[String], out: &Path) -> ogsigma::error::Result<()> {
    let corners = ogsigma::corner::load(corners)?;
    let text = ogsigma::judge::spread::report(folder, &corners, cells)?;
    if let Some(parent) = out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| ogsigma::error::Error::io(parent, e))?;
    }
    std::fs::write(out, text).map_err(|e| ogsigma::error::Error::io(out, e))
}

fn skew(folder: &Path, corners: &Path, cell: &str, related_pin: &str) -> ogsigma::error::Result<()> {
    let corners = ogsigma::corner::load(corners)?;
    let (read, misses) = ogsigma::judge::spread::skew_reading(folder, &corners, cell, related_pin)?;
    for line in &read {
        println!("skew: {}", line);
    }
    for line in &misses {
        println!("skew: MISS {}", line);
    }
    if misses.is_empty() {
        println!("skew: the rise and fall transitions of {} from {} keep the order of the device speeds", cell, related_pin);
        Ok(())
    } else {
        Err(ogsigma::error::Error::Kit(format!("{} skew readings out of order", misses.len())))
    }
}

fn off_grid_report(report: &Path, library: &Path) -> ogsigma::error::Result<()> {
    let text = std::fs::read_to_string(report).map_err(|e| Error::io(report, e))?;
    let library_text = std::fs::read_to_string(library).map_err(|e| Error::io(library, e))?;
    let cells = ogsigma::liberty::write::cell_groups(&library_text).map_err(|message| Error::Description { path: library.to_path_buf(), message })?;
    let mut tables = std::collections::BTreeMap::new();
    for cell in cells.keys() {
        tables.insert(cell.clone(), ogsigma::liberty::read::read_cell_tables(library, cell)?);
    }
    let counts = ogsigma::judge::off_grid::check_report(&text, &library_text, &tables).map_err(|message| Error::Description { path: report.to_path_buf(), message })?;
    for (cell, rows) in &counts {
        eprintln!("ogsigma: {} holds the record of {} in {}, which passes, {} rows", report.display(), cell, library.display(), rows);
    }
    if counts.is_empty() {
        return Err(Error::Description { path: report.to_path_buf(), message: format!("no cell of {} has constraint tables to check", library.display()) });
    }
    Ok(())
}

fn main() -> ExitCode {
    let command_line = std::env::args().collect::<Vec<_>>().join(" ");
    let result = match Options::parse().command {
        Command::Characterise { site: Site { cell, corners, templates, build, jobs }, corner, reference, out, sigma_corner, check_corner, samples, statistics, checks, check_samples } => (|| {
            let samples = samples.as_deref().map(SampleSet::parse).transpose()?;
            let check_samples = check_samples.as_deref().map(SampleSet::parse).transpose()?;
            let checks = checks.as_deref().map(CheckSet::parse).transpose()?;
            let fragments = corner_outputs(&corner, &out)?;
            for (flag, named) in [("--sigma-corner", &sigma_corner), ("--check-corner", &check_corner)] {
                if let Some(named) = named {
                    if !fragments.iter().any(|(corner, _)| corner == named) {
                        return Err(Error::Kit(format!("{} {} is not one of the corners given", flag, named)));
                    }
                }
            }
            let at = |named: &Option<String>, corner: &str| named.as_deref().is_none_or(|named| named == corner);
            let requests: Vec<Request> = fragments
                .into_iter()
                .map(|(corner, out)| Request {
                    cell: cell.clone(),
                    samples: samples.filter(|_| at(&sigma_corner, &corner)),
                    check_samples: check_samples.filter(|_| at(&sigma_corner, &corner)),
                    checks: checks.filter(|_| at(&check_corner, &corner)),
                    corner,
                    corners: corners.clone(),
                    reference: reference.clone(),
                    templates: templates.clone(),
                    build: build.clone(),
                    out,
                    command_line: command_line.clone(),
                    statistics: statistics.clone(),
                })
                .collect();
            characterise(&requests, jobs)
        })(),
        Command::Bench { measured: Measured { site: Site { cell, corners, templates, build, jobs }, corner }, related_pin, floor, repeat } => {
            bench::bench(&bench::Request { cell, corner, corners, related_pin, templates, floor, build, jobs, repeat })
        }
        Command::SearchBench { measured: Measured { site: Site { cell, corners, templates, build, jobs }, corner }, statistics, checks, samples, out, steps } => (|| {
            let place = Place { cell, corner, corners, templates, build, jobs, statistics };
            let checks = checks.iter().map(|word| ogsigma::search_bench::parse_check(word)).collect::<ogsigma::error::Result<Vec<_>>>()?;
            ogsigma::search_bench::bench(&ogsigma::search_bench::Request { place, checks, samples, out, steps })
        })(),
        Command::OffGrid { measured: Measured { site: Site { cell, corners, templates, build, jobs }, corner }, checks, statistics, library, out } => match CheckSet::parse(&checks) {
            Ok(set) => {
                let place = Place { cell, corner, corners, templates, build, jobs, statistics };
                ogsigma::judge::off_grid::off_grid(&ogsigma::judge::off_grid::Request { place, library, out, set })
            }
            Err(error) => Err(error),
        },
        Command::StepSurvey { measured: Measured { site: Site { cell, corners, templates, build, jobs }, corner }, statistics, ceilings, point, samples, out } => (|| {
            let place = Place { cell, corner, corners, templates, build, jobs, statistics };
            let ceilings = ceilings.iter().map(|word| ogsigma::constraint::Ceiling::parse(word)).collect::<ogsigma::error::Result<Vec<_>>>()?;
            let numbers: Vec<f64> = point.split(',').map(|word| word.trim().parse::<f64>()).collect::<std::result::Result<_, _>>().map_err(|_| Error::Kit(format!("point {:?} is not r,c in ns", point)))?;
            let [related, constrained] = numbers.as_slice() else {
                return Err(Error::Kit(format!("point {:?} is not r,c in ns", point)));
            };
            ogsigma::survey::survey(&ogsigma::survey::Request { place, ceilings, point: (*related, *constrained), samples, out })
        })(),
        Command::OffGridReport { report, library } => off_grid_report(&report, &library),
        Command::Merge { out, fragments } => merge(&fragments, &out, &command_line),
        Command::SameSeed { measured: Measured { site: Site { cell, corners, templates, build, jobs }, corner }, statistics, hand, related_pin, edge, point, samples, constraint_hand, constraint, entry, entry_edge, slice_library } => {
            let place = Place { cell, corner, corners, templates, build, jobs, statistics };
            (|| {
                let parse_edge = |edge: &str| match edge {
                    "rise" => Ok(Edge::Rise),
                    "fall" => Ok(Edge::Fall),
                    other => Err(Error::Kit(format!("no edge {:?}: rise or fall", other))),
                };
                let edge = parse_edge(&edge)?;
                let constraint = ogsigma::search_bench::parse_check(&constraint)?;
                let (entry_type, related, constrained) = ogsigma::search_bench::parse_check(&entry)?;
                let entry = (entry_type, parse_edge(&entry_edge)?, related, constrained);
                let request = SameSeed { place, hand, related_pin, edge, point: grid_point(&point)?, set: SampleSet::parse(&samples)?, constraint_hand, constraint, entry, slice_library };
                same_seed(&request)
            })()
        }
        Command::SigmaCheck { measured: Measured { site: Site { cell, corners, templates, build, jobs }, corner }, statistics, library, out } => {
            let place = Place { cell, corner, corners, templates, build, jobs, statistics };
            sigma_check(&SigmaCheck { place, library, out, command_line: command_line.clone() })
        }
        Command::SigmaReport { report, library } => ogsigma::judge::sigma_report::check_report(&report, &library).map(|lines| {
            for line in lines {
                println!("sigma-report: {}", line);
            }
        }),
        Command::Spread { folder, corners, cells, out } => spread_report(&folder, &corners, &cells, &out),
        Command::Skew { folder, corners, cell, related_pin } => skew(&folder, &corners, &cell, &related_pin),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("ogsigma: {}", error);
            ExitCode::FAILURE
        }
    }
}
