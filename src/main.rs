use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

use ogsigma::characterise::{characterise, merge, Request};

#[derive(Parser)]
#[command(name = "ogsigma", version, about = "sky130 sequential cell characteriser")]
struct Options {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Measure one cell at one corner and write its Liberty fragment
    Characterise {
        #[arg(long)]
        cell: PathBuf,
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "corners.toml")]
        corners: PathBuf,
        /// shipped Liberty read for its header and index grids (default: the kit's tt library)
        #[arg(long)]
        reference: Option<PathBuf>,
        #[arg(long, default_value = "decks")]
        templates: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        out: PathBuf,
        /// ngspice processes at once (default: cores, bounded by free memory)
        #[arg(long)]
        jobs: Option<usize>,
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
        Command::Characterise { cell, corner, corners, reference, templates, build, out, jobs } => {
            characterise(&Request { cell, corner, corners, reference, templates, build, out, jobs, command_line })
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
