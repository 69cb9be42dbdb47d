//! Every deck that the build generates, at every declared corner, loads the
//! models with one `.lib` line: the kit's combined library, at the section
//! that the corner's device speeds spell. These decks are written, not run.

use std::path::Path;

use ogsigma::cell::{Arc, Cell, Edge};
use ogsigma::characterise::{arc_grid, setting};
use ogsigma::corner;
use ogsigma::kit::Kit;
use ogsigma::liberty::read::{read_cell_tables, read_header};
use ogsigma::window::{EdgeLine, Windows};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_2";

/// Stand-in edges, long enough for any window; these decks are only read.
fn windows(arcs: &[&Arc]) -> Windows {
    let mut windows = Windows::default();
    for arc in arcs {
        for edge in [Edge::Rise, Edge::Fall] {
            let line = EdgeLine::new(vec![0.0, 1e-13, 4e-13], vec![1e-9, 2e-9, 4e-9], vec![0.5e-9, 1e-9, 2e-9], vec![2e-11, 3e-10, 1e-9]).unwrap();
            windows.lines.insert((arc.related_pin.clone(), arc.pin.clone(), edge), line);
        }
    }
    windows
}

fn lib_lines(text: &str) -> Vec<String> {
    text.lines().filter(|line| line.trim_start().to_ascii_lowercase().starts_with(".lib")).map(str::to_string).collect()
}

#[test]
fn each_corner_loads_its_own_section_and_nothing_else() {
    let kit = Kit::from_env().unwrap();
    let cell = Cell::load(Path::new(&format!("cells/{}.toml", CELL))).unwrap();
    let corners = corner::load(Path::new("corners.toml")).unwrap();
    let reference = kit.reference_liberty();
    let header = read_header(&reference).unwrap();
    let tables = read_cell_tables(&reference, CELL).unwrap();
    let arcs: Vec<&Arc> = cell.delay_arcs().collect();
    let grids: Vec<_> = arcs.iter().map(|arc| arc_grid(&tables, arc).unwrap()).collect();
    let windows = windows(&arcs);
    let expected = [("tt", "tt"), ("ff", "ff"), ("ss", "ss"), ("fs", "fs"), ("sf", "sf")];
    assert_eq!(corners.len(), expected.len());
    for (corner, (name, section)) in corners.iter().zip(expected) {
        assert_eq!(corner.name, name);
        let setting = setting(&kit, &cell, corner, &header, Path::new("decks")).unwrap();
        let mut texts = Vec::new();
        for (arc, (transitions, loads)) in arcs.iter().zip(&grids) {
            texts.push(setting.edge_deck(arc, transitions, loads).unwrap().text().to_string());
            texts.push(setting.delay_deck(arc, transitions, loads, &windows).unwrap().text().to_string());
        }
        texts.push(setting.capacitance_deck().unwrap().0.text().to_string());
        let want = format!(".lib \"{}\" {}", kit.model_library().display(), section);
        for text in &texts {
            assert_eq!(lib_lines(text), [want.clone()], "corner {}", name);
            assert!(!text.contains("MC_PR_SWITCH") && !text.contains("MC_MM_SWITCH"), "corner {} sets a Monte Carlo switch", name);
        }
    }
}
