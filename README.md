# ogsigma

ogsigma characterises sky130 sequential cells from their transistors and writes Liberty. Every number in a written library comes from ngspice runs of decks that ogsigma generates from the kit's SPICE netlists and device models (libs.tech/combined). The kit's shipped tt_025C_1v80 Liberty is read only for its header (units, thresholds, slew derate, driver waveform) and the index grids of each cell's tables, and it is the reference that the written tables are compared against. Each timing group and pin capacitance in a written library carries the name and SHA-256 of the deck that made it.

The first cell is sky130_fd_sc_hd__dfrtp_2 at the tt corner, with its delay arcs (CLK to Q rise and fall, RESET_B to Q fall) and pin capacitances. Everything else the specification asks for stands in `signoff/pending` with its reason.

## Use

On a fresh machine of this project's kind, each of these two commands does all the set-up it needs (Debian packages, the Rust build) and then its work:

```
make lib      # characterise every built cell and corner, merge into liberty/
make check    # unit tests, the CI slice, signoff on both, the pending list
```

`make lib` writes one fragment per cell and corner under `build/fragments/` and merges the fragments of a corner into `liberty/ogsigma_hd__tt_025C_1v80.lib`. `JOBS=N` limits the number of ngspice processes. Decks are cached under `build/cache` by the SHA-256 of the deck text, the ngspice version and the model files, so a second build simulates only what changed.

| command | what it does |
|---|---|
| `ogsigma characterise --cell cells/CELL.toml --corner tt --out FILE` | generates, runs and measures every deck of one cell at one corner and writes a Liberty fragment |
| `ogsigma merge --out FILE FRAGMENT...` | joins the fragments of one corner into one library |
| `make slice` | builds the CI slice into `build/slice/` |
| `make slice-commit` | copies the slice to `liberty/slice/`, where signoff's `rebuilt` check compares it |
| `make lock` | copies the locked signoff limits into `signoff/` |

## Run figures

The dfrtp_2 tt build of 2026-12-22 (`make lib` from an empty cache, ngspice 45, 8 workers, 3 decks) ran 110 transients in 95.0 s wall and 161.4 s of ngspice core time, as its run summary printed. Against the kit's tt tables, signoff's `reference` check gave a median error of 17.97% over 294 entries (bound 25%, plain netlists), and all 15 delay, slew and capacitance items of its `arcs` check passed.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. CI runs `signoff run signoff/slice.toml` on the slice it has just built and `signoff run signoff/ogsigma.toml` on the committed libraries, and fails when either fails. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints and which also lists every part of the specification that is not built yet.

## Layout

| path | contents |
|---|---|
| `src/` | the crate: kit adapter, deck generator, runner, measurement, Liberty reader and writer |
| `cells/` | one description per cell, written from the kit's Verilog models and cell documentation |
| `corners.toml` | the corners, declared by device speeds |
| `decks/` | ngspice deck templates |
| `liberty/` | committed libraries and the committed copy of the CI slice |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `tests/cases/` | inputs written by the project, such as a deck typed out by hand |
| `tests/faults/` | planted faults, as patches that signoff applies to a copy |
| `doc/` | the reference manual and the design review |

## Crates

clap, nom, rayon, serde with toml, and sha2. nalgebra and plotters come with the statistics and the histograms.
