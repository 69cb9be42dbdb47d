# ogsigma

ogsigma characterises sky130 sequential cells from their transistors and writes Liberty. Every number in a written library comes from ngspice runs of decks that ogsigma generates from the kit's SPICE netlists and device models (libs.tech/combined). Those netlists are the cells' schematics, without layout parasitics: their devices carry no diffusion areas or perimeters, and there is no wiring. The libraries are therefore faster than the laid-out cells and are not for timing a placed design. At tt every written pin capacitance lies 21% to 48% below the kit's (committed tt library against the kit's tt_025C_1v80), and 431 of the 490 delay and transition entries that signoff's `reference` check compares lie below the kit's tables, by 19.2% at the median (`signoff run signoff/ogsigma.toml` on the committed libraries, 2026-12-25). The extracted view, from the cells' layout, is not built (`plan:view:extracted`). The kit's shipped tt_025C_1v80 Liberty is read only for its header (units, thresholds, slew derate, driver waveform) and the index grids of each cell's tables, and it is the reference that the written tables are compared against. Each delay arc's timing group, its sigma groups and each pin capacitance in a written library carry the name and SHA-256 of the deck that made them. A constraint or pulse-width group and its sigma name their round decks by pattern and point to the run record, which lists every round deck with its SHA-256; tt's run record is committed (`reports/constraints_tt.md`), and those of ff, ss, fs and sf stay in the build (`build/fragments/CORNER/CELL.checks.md`).

The first cell is sky130_fd_sc_hd__dfrtp_2 at the five process corners tt, ff, ss, fs and sf, all at 1.80 V and 25 °C, with its delay arcs (CLK to Q rise and fall, RESET_B to Q fall) and pin capacitances. tt is the nominal corner and the other four give the global spread (Corners and global spread). At tt the delay arcs also carry local sigma as LVF (`ocv_sigma_*` groups), from mismatch-only Monte Carlo on the kit's `tt_mm` section (Local sigma and LVF). Setup and hold of D, recovery and removal of RESET_B and the pulse widths of CLK and RESET_B are found by search, one transient a step, at all five corners (Constraints and pulse widths). Recovery and removal are searched from two clock histories in reset, with no clock edge since RESET_B fell and after a clock pulse while it is low, and each table keeps the larger at each point (Constraints and pulse widths, Pass rules). Their axes are the kit's own constraint transitions (0.01, 0.5 and 1.5 ns) with the other transitions of the kit's delay grid and 1.0 ns added, 9 by 9 points a table; recovery takes 0.75 ns and 0.87 ns besides, 11 by 11, and each pulse width ten points between 0.06 ns and 0.22 ns, 19 in all, where the rule that a pulse reaches the rail takes over from the cell.

The second cell is sky130_fd_sc_hd__sdfxtp_1, the scan flip-flop, at the same five corners: CLK to Q rise and fall over every state of D, SCD and SCE that stores the new level (`reports/side_states.md` names the state that gave each entry), setup and hold of D (SCE low), SCD (SCE high) and SCE, and the pulse widths of CLK, on the same axes as dfrtp_2's. SCE is searched in two pairings of D and SCD, storing 1 and storing 0, and its tables keep the larger at each point (Constraints and pulse widths, Pass rules). Its local sigma at tt is not characterised yet (`plan:lvf:sky130_fd_sc_hd__sdfxtp_1`); the libraries carry its nominal tables.

The variation model follows Saha's nominal-plus-global-plus-local form ("Process Variability Modeling for VLSI Circuit Simulation", NSTI-Nanotech 2011). The nominal value is the tt run, the global term is the shift at a process corner (liberty/ at ff, ss, fs and sf, and reports/global_spread.md), and the local term is device mismatch, drawn by Monte Carlo at tt. The two random terms are kept apart. No deck loads the kit's process Monte Carlo, which the kit documents as unqualified. The sigma tables hold, at each point of a 5 by 5 subset of the delay grid, the sample standard deviation (n - 1) of the delay and of the transition over 400 samples. RESET_B to Q runs all four side states in every sample and keeps each sample's largest delay and largest transition. Each sample's constraint of setup, hold, recovery and removal is searched over 400 samples at 5 by 5 measured points (0.01, 0.0531329, 0.1224745, 0.5 and 1.5 ns on each axis), with the same seeds at every point, and the constraint sigma table is written on the table's nominal axes: at each entry, the sample standard deviation of each sample's own constraint interpolated bilinearly from its measured neighbours. A pulse width's sigma is measured at every point of its axis. Everything else the specification asks for stands in `signoff/pending` with its reason.

## Use

On a fresh machine of this project's kind, each of these two commands does all the set-up it needs (Debian packages, the Rust build) and then its work:

```
make lib      # characterise every built cell and corner, merge into liberty/
make check    # unit tests, the CI slice, signoff on both, the pending list
```

`make lib` writes one fragment per cell and corner under `build/fragments/`, all five corners of a cell from one process, and merges the fragments of each corner C into `liberty/ogsigma_hd__C_025C_1v80.lib`. Each cell is measured in two passes: one edge deck per delay arc finds how long the cell's output edges take to settle, and the delay decks then size every settle window from those edges (Measurement, Windows). `JOBS=N` limits the number of ngspice processes at once over the whole process: the corners, and at tt the delay sigma beside the constraint searches, run side by side over one pool of N workers. Where there are fewer decks than workers, a deck is split into ranges of at least 25 transients, and one set of decks run together never opens more sessions than workers. Decks are cached under `build/cache` by the SHA-256 of the deck text, the ngspice version and the model files, so a second build simulates only what changed.

| command | what it does |
|---|---|
| `ogsigma characterise --cell cells/CELL.toml --corner tt --out FILE` | generates, runs and measures every deck of one cell at one corner and writes a Liberty fragment; `--corner tt,ff --out 'DIR/{corner}/CELL.lib'` takes several corners over one pool, with `--sigma-corner` and `--check-corner` naming the one corner that takes the sample sets and the constraint searches |
| `ogsigma merge --out FILE FRAGMENT...` | joins the fragments of one corner into one library, and fails with the file, line and column of the fault when a fragment is cut short or garbled |
| `ogsigma spread --cell CELL --out FILE` | writes the global-spread report of the libraries in `liberty/`: each table point's shift at ff, ss, fs and sf from tt |
| `ogsigma skew --folder DIR` | reads dfrtp_2's CLK to Q transitions at the largest load at tt and at the two corners of mixed device speeds, and fails unless the fast pMOS gives the shorter rise and the fast nMOS the shorter fall |
| `make report` | writes `reports/global_spread.md` from the committed libraries |
| `ogsigma same-seed` (`make same-seed`) | runs the product's CLK to Q sigma at 10 ps and 0.5 fF and the deck typed out by hand in `tests/cases/dfrtp_2_clk_q_sigma.sp` with the same 100 seeds, and fails unless every sample lies within 0.1 ps of the hand deck's and the two sigmas agree within 1%; then the product's Monte Carlo search of RESET_B removal at 10 ps on both pins, with no clock edge since reset, against `tests/cases/dfrtp_2_removal_sigma.sp` with the same 50 seeds, failing unless every sample lies no more than 0.5 ps above the hand deck's and 0.049 ps below it; then setup rise searched directly at (0.2823108 ns, 0.2823108 ns) over the slice's 50 seeds, failing unless the slice library's sigma there, interpolated from each sample's constraint, agrees within 5% (Local sigma and LVF, Checks); run after `make slice` |
| `ogsigma sigma-check` (`make sigma-check`) | the independent check: every delay arc at two points off the sigma grid, every constraint type at two points off its measured points and nominal axes (`check_points`), and each pulse width at one point inside its bend (`[[constraint.pulse_check]]`), 1600 samples of another seed family, against the library's interpolated sigma; puts the cell's own record, keyed by the sha256 of its cell group, into `reports/sigma_check.md`; not part of `make check` |
| `ogsigma sigma-report --library FILE` | fails unless every cell of the library that carries sigma tables has a record in the sigma-check report made from its very cell group, no record names a cell the library lacks, and no arc that a record missed has sigma tables |
| `ogsigma characterise ... --checks library` | adds the constraint and pulse-width searches of every arc (`--checks slice`: the timing types of `[constraint.slice]` in `statistics.toml`, its blocks, and those of its `searched` list); `--check-samples library` adds their local sigma at tt at the 5 by 5 measured points of every table and at every point of a pulse width's axis (`pulse_ns`), 400 samples a point, and `slice` at the slice's points |
| `ogsigma off-grid` (`make off-grid`) | searches every constraint and pulse-width table directly at points off its grid and fails when the written table misses one by more than 5% or 2 ps; puts the cell's own record, keyed by the sha256 of its cell group, into `reports/off_grid_tt.md` |
| `make slice` | builds the CI slice into `build/slice/`: dfrtp_2 at the five corners, with its delay sigma at the corners of the nominal grid (`slice_sigma_grid`), every constraint and pulse-width table at tt, the sigma of setup rise and hold rise of D as a 2 by 2 block at 0.1224745 ns and 0.5 ns written 3 by 3, and the sigma of removal of RESET_B at two points, 50 samples; and sdfxtp_1 at tt alone with no sigma, its constraints the nominal setup and hold of SCE on the kit's 3 by 3 axes; the slice's other corners leave sdfxtp_1 out, listed in `signoff/pending`, and signoff judges the committed sdfxtp_1 at every corner |
| `ogsigma off-grid-report --library FILE` | fails unless every cell of the library with constraint tables has a record in `reports/off_grid_tt.md` made from its very cell group, each with a row for each of its constraint tables and no written table missing, and no record names a cell the library lacks |
| `make slice-commit` | copies the slice to `liberty/slice/`, where signoff's `rebuilt` check compares it |
| `make bench` | times dfrtp_2 CLK to Q at tt three ways, and the Monte Carlo constraint search of one setup row against the reference and the floor (below); not part of `make check` |
| `ogsigma search-bench` (`make search-cost`) | searches 50 Monte Carlo samples of each given constraint point three ways with the library's seeds (the product's search, halving closed to 0.25 ps as the reference, and the floor of the reference's last bracket), the points of a row sharing each sample's settled transient in every way, and fails when the product runs more than twice the floor's transients or its sigma at a point lies 1% or more from the reference's; `make search-cost` writes `reports/search_cost_tt.md` of 16 points, and `--steps FILE` writes every search's steps |
| `ogsigma step-survey` | searches one table of each constraint type at several time step ceilings, nominal and over Monte Carlo samples, and names the coarsest ceiling that moves no constraint by more than 0.25 ps and no sigma by more than 1% (`reports/step_survey_tt.md`) |
| `make lock` | copies the locked signoff limits into `signoff/` |

## Run figures

The dfrtp_2 tt build of 2026-12-22 (`make lib` from an empty cache, ngspice 45, 8 workers) printed this run summary, in ngspice core seconds with model loads included:

| decks | sessions | transients | core time | a transient |
|---|---|---|---|---|
| edge, 2 | 2 | 6 | 12.7 s | 2.1 s |
| delay, 2 | 2 | 98 | 36.1 s | 0.37 s |
| capacitance, 1 | 1 | 12 | 11.8 s | 0.99 s |

The whole build took 33.0 s of wall time. The same build at `JOBS=2` spent 38.1 s on the delay decks, 0.39 s a transient, and 34.1 s of wall time. The first build, with a fixed 25 kOhm settle window after every edge, spent 161.4 s on 110 transients. The ff, ss, fs and sf builds of the same day (`make lib`, 8 workers) took 33.7 s, 34.3 s, 37.3 s and 34.3 s of wall time and 63.0 s, 62.0 s, 67.4 s and 62.3 s of ngspice core time for the same 116 transients each; a corner's wall time is its longest deck, one 49-point delay deck. Against the kit's tt tables, signoff's `reference` check gave a median error of 18.21% over 294 entries (bound 25%, plain netlists), and all 15 delay, slew and capacitance items of its `arcs` check passed at tt, and 75 of 75 over the five corners. The kit ships no hd tables at ff, ss, fs or sf at 1.80 V and 25 °C, so `reference` judges tt alone and notes the others; `arcs` simulates every corner again.

The local sigma of the same day's tt build (`make lib` at 7 workers) ran the two Monte Carlo decks, 400 samples on 25 points each, as 6 ngspice sessions: 20000 transients in 7049.4 s of ngspice core time (0.352 s a transient) and 1749.5 s of wall time. The independent check (`make sigma-check`, 1600 samples an arc at two points off the sigma grid, 8 workers) took 334 s of wall time, and every one of its 12 comparisons passed (Local sigma and LVF).

The library build of 2026-12-23 at the 9-point axes (`make lib` at `JOBS=7`, all five corners in one process over one pool) took 1706.5 s of wall time. At tt its delay sigma ran 20000 Monte Carlo transients in 6406.4 s of ngspice core time, of which 22.8 s were model loads, beside the constraint searches. Each corner ran 553 searches in 28 to 31 rounds, 4820 to 4873 transients in 947.1 s to 1006.9 s of core time, of which 591.2 s to 606.3 s were the model loads of about 166 sessions, and 0.073 s to 0.082 s a transient after the loads. A nominal search took 8.86 transients at tt on average with its settled one. `make off-grid` then passed all 39 comparisons of the tt library, recovery among them (at 0.8 ns on both axes +0.10 ps against 2.00 ps, where the 8-point axis had missed by +2.11 ps), and its worst was recovery at 0.25 ns on both axes, +2.54 ps against 5.03 ps.

sdfxtp_1's nominal build of 2026-12-24 (`ogsigma characterise` with the arguments that `make lib` gives a cell outside `LIB_SIGMA_CELLS`, all five corners at 6 workers, run in three goes on the deck cache as its pulse widths gained their pairings) ran 1410 searches a corner, 16 constraint searches of 81 points (SCE's four tables twice, once a pairing) and six pulse-width searches of 19: 11466 to 12148 transients and 2022.6 s to 2394.8 s of ngspice core time a corner, of which 696.1 s to 771.1 s were model loads, 8.13 to 8.62 transients a search (the run records in `build/fragments/CORNER/sky130_fd_sc_hd__sdfxtp_1.checks.md`; tt's is `reports/constraints_tt.md`). The 10826 s of the five corners come to 3.0 core-hours against the plan's 6,570 nominal searches for the cell (Budgets). Its CLK to Q delay deck, eight side states a transient, took 1.7 s to 2.1 s a transient after the model load, about 100 s a corner. `make off-grid` passed all 66 of its comparisons (worst SCE setup rise at 1.25 ns and 0.25 ns, +3.60 ps against 6.76 ps), and signoff's `arcs` check passed all 250 items of the committed libraries, after its first run had found the low CLK pulse failing 5.2 ps past the table storing 0 (Constraints and pulse widths, Pass rules). Its local sigma at tt was not characterised (`plan:lvf:sky130_fd_sc_hd__sdfxtp_1`).

`make bench` runs the 49 grid points of dfrtp_2 CLK to Q at tt three ways and prints the ngspice core time of each: the product's delay deck as one session, one session a point with a model load each as a per-point characteriser runs them, and the deck typed out by hand in `tests/cases/dfrtp_2_clk_q_floor.sp` with one preparation clock, both Q edges a transient and the least windows that pass its checks, as the floor. The product and floor decks run three times in turn and the least of each counts. The floor's windows come from a survey run of the same deck with long windows, which is not counted. The run of 2026-12-22 gave:

| way | sessions | ngspice core time | a point |
|---|---|---|---|
| product's deck | 1 | 10.63 s | 0.217 s |
| one session a point | 49 | 205.45 s | 4.193 s |
| floor deck by hand | 1 | 10.27 s | 0.210 s |

The product's deck took 1.03 times the floor's core time, and one session a point 19.3 times the product's. The three runs of each deck spread from 10.63 s to 12.65 s and from 10.27 s to 11.09 s. The floor's least windows read CLK to Q fall up to 0.44% short of the product's (781.14 ps against 784.58 ps at 10 ps and 0.322 pF), because they end as soon as Q enters the settled band. The run of 2026-12-23 (`make bench JOBS=3` on three cores beside other work) gave 10.07 s, 174.83 s and 9.31 s, 1.08 and 17.36 times.

Its constraint row searches 50 Monte Carlo samples of dfrtp_2 setup rise at the 0.01 ns clock and D at 0.01 ns, 0.5 ns and 1.5 ns, with the library's seeds, three ways: the product's search, halving over the nominal bracket closed to 0.25 ps as the reference, and the floor of the two ends of the reference's last bracket. The three points share each sample's settled transient in every way, as a table row does, and each counts a third of it. It fails when the product runs more than twice the floor's transients, or when its sigma lies 1% or more from the reference's. The run of 2026-12-24 (`make bench JOBS=3` at commit 46cac8d, beside a `make search-cost` at `JOBS=5` for most of its time) gave, in transients and ngspice core time with model loads:

| way | transients | a sample | core time | of which model loads | sessions |
|---|---|---|---|---|---|
| product's search | 574 | 3.83 | 168.6 s | 90.5 s | 23 |
| reference | 2350 | 15.67 | 390.0 s | 144.8 s | 34 |
| floor | 350 | 2.33 | 47.6 s | 15.3 s | 4 |

The product ran 1.64 times the floor's transients, 3.55, 4.65 and 3.27 a sample at the three points, and its sigmas (2.938 ps, 26.212 ps, 72.687 ps) lie within 0.03% of the reference's. The CLK to Q part of the same run gave 10.89 s, 218.38 s and 10.01 s, 1.09 and 20.06 times. `make search-cost` runs the same at 16 points: every rule at the quickest clock on the kit's three constrained transitions, removal at the slowest clock as well, and the CLK high pulse (`reports/search_cost_tt.md`; Constraints and pulse widths, Search cost). Its run of 2026-12-24 at `JOBS=5` took 4.85 transients a sample against 7.08 for the previous search on the same points and seeds, and 782.7 s of ngspice core time against 827.3 s, short of the repair's targets of 3.5 transients and 60% (`plan:search-cost:targets`).

The library build of 2026-12-24 (`ogsigma characterise` with the arguments of `make lib` at 5 workers, beside `ogsigma sigma-check` on the other three cores) searched the constraint sigma at 5 by 5 measured points a table and every point of each pulse width, 207 points at 400 samples: 371576 transients, 4.49 a sample, in 31664.5 s of ngspice core time and 9720.4 s of wall time for the whole build. Against the previous library, whose sigmas were interpolated between the kit's three transitions, the sigma check missed setup rise, setup fall and recovery at 0.03 ns on both axes by +31.8%, +18.7% and +29.4%; against the rebuilt library all 27 rows pass, the constraint rows within -4.9% to +7.1% (Local sigma and LVF, Checks). In the slice's build of 2026-12-24 (`ogsigma characterise` with the arguments of `make slice` at one worker, with the slice configuration of commit 653c7cd and its delay decks cached), the sigma blocks took 2998 transients and 449.0 s of core time, and the whole build 939.4 s of wall time.

dfrtp_2 was rebuilt on 2026-12-25 with recovery and removal from both clock histories in reset (`ogsigma characterise` with the arguments that `make lib` gives the cell, at 6 workers from an empty cache, beside the sigma check's runs and the slice). It took 13926.7 s of wall time. At tt the constraint sigma ran 471636 transients in 48574.7 s of ngspice core time over 39 rounds, and the delay sigma 20000 transients in 8161.0 s; at ff, ss, fs and sf the nominal searches ran 6112 to 6677 transients and 1050.8 s to 1371.2 s a corner. Only recovery's nominal and sigma tables moved; removal keeps its values at every corner, because the history with no clock edge decides it everywhere. At 0.01 ns on both pins recovery reads -78.62 ps at tt (was -99.73 ps), -61.75 ps at ff, -103.87 ps at ss, -76.98 ps at fs and -77.48 ps at sf. sdfxtp_1's groups were not characterised again: its fragments were cut from the committed libraries, whose two cells cut and merged again give the committed libraries byte for byte. `make off-grid` and `make sigma-check` on the rebuilt library pass every row (Constraints and pulse widths, Points off the grid; Local sigma and LVF, Checks).

A preparation step that moves D or SCD then came to be held 1 ns (Constraints and pulse widths, Step). sdfxtp_1 was rebuilt with it at the five corners on 2026-12-25 (`ogsigma characterise --checks library` at 4 workers, beside dfrtp_2's builds: 4005.9 s of wall time, and 11121 to 11784 transients and 1829.8 s to 1960.7 s of ngspice core time a corner on its searches), and dfrtp_2 at ff, ss, fs and sf (the same at 4 workers: 1798.4 s, 6366 to 6555 transients and 996.7 s to 1057.4 s a corner). Only hold tables moved by more than the search's 0.5 ps, all of them lower; the CLK pulse widths moved by at most 0.37 ps, and no setup, recovery, removal, delay or capacitance table moved. The holds at 0.01 ns on both pins, in ps, with the earlier library's in brackets:

| corner | sdfxtp_1 D rise | D fall | SCD rise | SCD fall | SCE rise | SCE fall | dfrtp_2 D rise |
|---|---|---|---|---|---|---|---|
| tt | -43.52 (-31.61) | -78.34 (-77.88) | -58.64 (-33.44) | -108.12 (-105.37) | -51.77 (-38.48) | -81.09 (-60.48) | -22.22 (-21.11) |
| ff | -32.97 (-25.42) | -65.14 (-63.95) | -46.08 (-29.00) | -89.37 (-86.99) | -40.12 (-31.38) | -63.95 (-50.45) | -16.50 (-15.56) |
| ss | -61.97 (-44.35) | -95.51 (-94.66) | -81.59 (-44.35) | -131.33 (-128.49) | -72.49 (-52.59) | -104.04 (-81.02) | -33.30 (-29.94) |
| fs | -55.79 (-47.82) | -49.70 (-48.76) | -75.49 (-58.14) | -76.89 (-73.14) | -67.05 (-58.14) | -56.26 (-53.45) | -28.76 (-26.99) |
| sf | -33.24 (-18.47) | -109.41 (-108.95) | -45.24 (-13.85) | -139.88 (-137.58) | -39.24 (-22.62) | -75.25 (-48.01) | -16.90 (-15.30) |

dfrtp_2 at tt, with its local sigma, took 11897.2 s of wall time in its last start (the fragment rule of `make lib` at `JOBS=8`, resumed once on the deck cache, beside sdfxtp_1's build, the sigma check's runs and CI runs): the constraint sigma ran 470768 transients in 49591.4 s of ngspice core time over 39 rounds, and the nominal searches 6799 transients in 1313.6 s. Against the earlier tt group only the hold of D rising moved past 0.5 ps (by up to 1.26 ps, at 0.0531329 ns on both pins), the low CLK pulse by at most 0.39 ps, and the hold's sigma by at most 0.08 ps. The sigma check (`ogsigma sigma-check` with the arguments of `make sigma-check` and a build folder of its own, 1600 samples with the check's seeds, run at 4 and then 8 workers and then again against the new library from its cache) passes all 27 rows; the hold of D rising reads 3.301 ps against 3.065 ps checked at (0.03 ns, 0.03 ns) and 54.850 ps against 55.769 ps at (0.8 ns, 0.8 ns). `make off-grid` passes all 105 comparisons of the tt library, `signoff run signoff/ogsigma.toml` passes (liberty 50 of 50, arcs 250 of 250, reference 1 of 1), and `tests/hold_settled.rs` reads D's hold rising of sdfxtp_1 at tt as -43.52 ps written against -43.80 ps searched on its hand deck.

`make slice` from an empty cache on a fresh clone, with the cargo build done beforehand, took 792.2 s of wall time at `JOBS=2` on cores 0 and 1 and 254.1 s at `JOBS=8` on the idle machine (both at commit ea4affd, 2026-12-23, run one after the other; the libraries of the two runs are the same byte for byte), 0.321 of the 2-worker time. That slice held removal of RESET_B alone among the constraints. The slice now searches every constraint and pulse-width table at tt and takes setup, hold and removal sigma at two points: at commit 0d22efa with the fuller slice it took 1931.5 s at `JOBS=2` on cores 0 and 1 while other builds ran on the other six cores and, for some minutes, on its own two, so the figure runs high (its delay sigma cost 1561.9 s of core time against 1022.8 s on the idle machine). Its time at 8 workers was not measured again (`plan:workers:slice-ratio`). The step times of the CI run at `JOBS=2` are in the closing note of the issue that made them.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. CI runs `signoff run signoff/slice.toml` on the slice it has just built and `signoff run signoff/ogsigma.toml` on the committed libraries, and fails when either fails. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints and which also lists every part of the specification that is not built yet.

## Layout

| path | contents |
|---|---|
| `src/` | the crate's flow that makes a library: kit adapter, cell descriptions, deck generator, runner, measurement, constraint searches, Monte Carlo reduction, Liberty reader and writer; and the benches of the method (`bench`, `search-bench`, `step-survey`) |
| `src/judge/` | the commands that read a finished library and judge it: `off-grid`, `sigma-check` and its report, `same-seed`, `spread` and `skew`; no module of the flow imports them, and no module imports one that imports it back (`tests/imports.rs`) |
| `cells/` | one description per cell, written from the kit's Verilog models and cell documentation |
| `corners.toml` | the corners, declared by device speeds |
| `statistics.toml` | Monte Carlo seed families and sample counts |
| `decks/` | ngspice deck templates |
| `liberty/` | committed libraries and the committed copy of the CI slice |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `tests/cases/` | inputs written by the project, such as a deck typed out by hand |
| `tests/faults/` | planted faults, as patches that signoff applies to a copy |
| `reports/` | short generated reports, each with the command that writes it |
| `doc/` | the reference manual and the design review |

## Crates

clap, nom, serde with toml, sha2, and libc for the core time of each ngspice process. The sample statistics need no crate of their own; nalgebra comes with the PCA of correlated global factors and plotters with the histograms.
