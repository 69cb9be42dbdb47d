# Constraint search cost of sky130_fd_sc_hd__dfrtp_2 at tt

Written by ogsigma 0.1.0 (`target/release/ogsigma search-bench --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt --check setup_rising:0.01,0.01 --check hold_rising:0.01,0.01 --check removal_rising:0.01,0.01 --check removal_rising:1.5,0.01 --samples 50 --out reports/search_cost_tt.md --jobs 3`). 50 Monte Carlo samples a point with the library's seeds, searched three ways: the product's search placed on the nominal curve, halving alone over the nominal bracket, and the floor of the settled transient and the two ends of a 0.5 ps bracket at the halving answer. Transients count the settled one. Core time is ngspice's over each way's round decks, with the model loads also shown apart.

| check | related (ns) | constrained (ns) | nominal (ps) | product transients a sample | most in one sample | halving | floor | product sigma (ps) | halving sigma (ps) |
|---|---|---|---|---|---|---|---|---|---|
| setup_rising | 0.01 | 0.01 | 38.06 | 4.22 | 6 | 13.00 | 3.00 | 2.938 | 2.934 |
| hold_rising | 0.01 | 0.01 | -21.11 | 4.40 | 8 | 13.00 | 3.00 | 1.997 | 1.983 |
| removal_rising | 0.01 | 0.01 | 171.41 | 6.80 | 11 | 13.00 | 3.00 | 6.670 | 6.704 |
| removal_rising | 1.5 | 0.01 | 291.92 | 6.72 | 10 | 16.00 | 3.00 | 88.053 | 88.058 |

| way | transients | a search | ngspice core (s) | of which model loads (s) | sessions |
|---|---|---|---|---|---|
| product | 1107 | 5.54 | 173.4 | 55.4 | 16 |
| halving | 2750 | 13.75 | 422.9 | 115.2 | 32 |
| floor | 600 | 3.00 | 71.4 | 14.1 | 4 |

The product ran 1.84 times the floor's transients, against a limit of 2.
