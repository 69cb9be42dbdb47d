use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

use ogsigma::bench;
use ogsigma::characterise::{characterise, merge, Request};

#[derive(Parser)]
#[command(name = "ogsigma", version, about = "sky130 sequential cell characteriser")]
struct Options {
    #[command(subcommand)]
    command: Command,
}

/// One cell at one corner, and where its decks run.
#[derive(Args)]
struct Measured {
    #[arg(long)]
    cell: PathBuf,
    #[arg(long)]
    corner: String,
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

#[derive(Subcommand)]
enum Command {
    /// Measure one cell at one corner and write its Liberty fragment
    Characterise {
        #[command(flatten)]
        measured: Measured,
        /// shipped Liberty read for its header and index grids (default: the kit's tt library)
        #[arg(long)]
        reference: Option<PathBuf>,
        #[arg(long)]
        out: PathBuf,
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
    /// Join the fragments of one corner into one library
    Merge {
        #[arg(long)]
        out: PathBuf,
        fragments: Vec<PathBuf>,
    },
}

fn main() -> ExitCode {
    let command_line = std::env::args().collect::<Vec<_>>().join(" ");
    let result = match Options::parse().command {
        Command::Characterise { measured: Measured { cell, corner, corners, templates, build, jobs }, reference, out } => {
            characterise(&Request { cell, corner, corners, reference, templates, build, out, jobs, command_line })
        }
        Command::Bench { measured: Measured { cell, corner, corners, templates, build, jobs }, related_pin, floor, repeat } => {
            bench::bench(&bench::Request { cell, corner, corners, related_pin, templates, floor, build, jobs, repeat })
        }
        Command::Merge { out, fragments } => merge(&fragments, &out, &command_line),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("ogsigma: {}", error);
            ExitCode::FAILURE
        }
    }
}
