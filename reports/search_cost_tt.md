# Constraint search cost of sky130_fd_sc_hd__dfrtp_2 at tt

Written by ogsigma 0.1.0 (`target/release/ogsigma search-bench --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt --check setup_rising:0.01,0.01 --check setup_rising:0.01,0.5 --check setup_rising:0.01,1.5 --check hold_rising:0.01,0.01 --check hold_rising:0.01,0.5 --check hold_rising:0.01,1.5 --check recovery_rising:0.01,0.01 --check recovery_rising:0.01,0.5 --check recovery_rising:0.01,1.5 --check removal_rising:0.01,0.01 --check removal_rising:0.01,0.5 --check removal_rising:0.01,1.5 --check removal_rising:1.5,0.01 --check removal_rising:1.5,0.5 --check removal_rising:1.5,1.5 --check min_pulse_width:0.01,0.01 --samples 50 --out reports/search_cost_tt.md --jobs 5`). 50 Monte Carlo samples a point with the library's seeds, searched three ways: the product's search placed on the nominal curve and closed to 0.5 ps or 1 ps a nanosecond of the point's slower ramp, whichever is more, halving alone over the nominal bracket closed to 0.25 ps as the reference, and the floor of the settled transient and the two ends of the reference's last bracket. The points of one timing type at one related transition share each sample's settled transient in all three ways, as a table row does, and each point counts its share of it. Core time is ngspice's over each way's round decks, with the model loads also shown apart, as spent by the runs that made them (from the cache's records where the decks came from it).

| check | related (ns) | constrained (ns) | nominal (ps) | resolution (ps) | product transients a sample | most in one sample | reference | floor | product sigma (ps) | reference sigma (ps) | sigma change | mean shift (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| setup_rising | 0.01 | 0.01 | 38.06 | 0.50 | 3.55 | 5.33 | 13.33 | 2.33 | 2.938 | 2.938 | -0.01% | +0.180 |
| setup_rising | 0.01 | 0.5 | 123.66 | 0.50 | 4.65 | 11.33 | 16.33 | 2.33 | 26.212 | 26.221 | -0.03% | +0.178 |
| setup_rising | 0.01 | 1.5 | 152.38 | 1.50 | 3.27 | 3.33 | 17.33 | 2.33 | 72.687 | 72.675 | +0.02% | +0.593 |
| hold_rising | 0.01 | 0.01 | -21.11 | 0.50 | 3.73 | 7.33 | 13.33 | 2.33 | 1.997 | 1.983 | +0.68% | +0.177 |
| hold_rising | 0.01 | 0.5 | -93.29 | 0.50 | 5.39 | 11.33 | 16.33 | 2.33 | 22.356 | 22.373 | -0.08% | +0.178 |
| hold_rising | 0.01 | 1.5 | -98.66 | 1.50 | 3.03 | 4.33 | 17.33 | 2.33 | 61.178 | 61.201 | -0.04% | +0.598 |
| recovery_rising | 0.01 | 0.01 | -99.73 | 0.50 | 4.16 | 5.00 | 14.00 | 3.00 | 3.610 | 3.620 | -0.26% | +0.254 |
| recovery_rising | 0.01 | 0.5 | 70.70 | 0.50 | 4.56 | 5.00 | 16.00 | 3.00 | 23.909 | 23.909 | -0.00% | +0.172 |
| recovery_rising | 0.01 | 1.5 | 485.85 | 1.50 | 4.80 | 6.00 | 17.00 | 3.00 | 70.617 | 70.664 | -0.07% | +0.517 |
| removal_rising | 0.01 | 0.01 | 171.41 | 0.50 | 5.33 | 11.33 | 13.33 | 2.33 | 6.709 | 6.698 | +0.16% | +0.137 |
| removal_rising | 0.01 | 0.5 | 327.17 | 0.50 | 7.39 | 12.33 | 16.33 | 2.33 | 10.037 | 10.031 | +0.06% | +0.157 |
| removal_rising | 0.01 | 1.5 | 580.79 | 1.50 | 6.17 | 9.33 | 17.33 | 2.33 | 28.955 | 28.990 | -0.12% | +0.626 |
| removal_rising | 1.5 | 0.01 | 291.92 | 1.50 | 4.99 | 9.33 | 16.33 | 2.33 | 88.059 | 88.049 | +0.01% | +0.613 |
| removal_rising | 1.5 | 0.5 | 436.68 | 1.50 | 5.53 | 10.33 | 17.33 | 2.33 | 88.233 | 88.198 | +0.04% | +0.534 |
| removal_rising | 1.5 | 1.5 | 673.70 | 1.50 | 6.11 | 9.33 | 18.33 | 2.33 | 92.273 | 92.342 | -0.07% | +0.653 |
| min_pulse_width | 0.01 | 0.01 | 91.39 | 0.50 | 4.86 | 7.00 | 12.00 | 3.00 | 6.145 | 6.146 | -0.02% | +0.206 |

Where the product's transients went, a sample on average: its share of the settled transient, placed steps (the first step and each closing estimate), first steps that landed on the side other than the one aimed at, widening steps that read nothing, and halving where the estimates ran out.

| check | related (ns) | constrained (ns) | settled | placed | first on the other side | widening | halving |
|---|---|---|---|---|---|---|---|
| setup_rising | 0.01 | 0.01 | 0.33 | 3.22 | 0.12 | 0.00 | 0.00 |
| setup_rising | 0.01 | 0.5 | 0.33 | 3.36 | 0.28 | 0.60 | 0.36 |
| setup_rising | 0.01 | 1.5 | 0.33 | 2.94 | 0.10 | 0.00 | 0.00 |
| hold_rising | 0.01 | 0.01 | 0.33 | 3.08 | 0.36 | 0.10 | 0.22 |
| hold_rising | 0.01 | 0.5 | 0.33 | 3.42 | 0.46 | 0.88 | 0.76 |
| hold_rising | 0.01 | 1.5 | 0.33 | 2.70 | 0.34 | 0.00 | 0.00 |
| recovery_rising | 0.01 | 0.01 | 1.00 | 3.16 | 0.04 | 0.00 | 0.00 |
| recovery_rising | 0.01 | 0.5 | 1.00 | 3.56 | 0.28 | 0.00 | 0.00 |
| recovery_rising | 0.01 | 1.5 | 1.00 | 3.80 | 0.00 | 0.00 | 0.00 |
| removal_rising | 0.01 | 0.01 | 0.33 | 3.66 | 0.28 | 0.34 | 1.00 |
| removal_rising | 0.01 | 0.5 | 0.33 | 4.52 | 0.38 | 0.50 | 2.04 |
| removal_rising | 0.01 | 1.5 | 0.33 | 3.40 | 0.34 | 0.46 | 1.98 |
| removal_rising | 1.5 | 0.01 | 0.33 | 3.38 | 0.44 | 0.64 | 0.64 |
| removal_rising | 1.5 | 0.5 | 0.33 | 3.52 | 0.38 | 0.46 | 1.22 |
| removal_rising | 1.5 | 1.5 | 0.33 | 3.52 | 0.36 | 0.40 | 1.86 |
| min_pulse_width | 0.01 | 0.01 | 1.00 | 3.10 | 0.42 | 0.34 | 0.42 |

| way | transients | a search | ngspice core (s) | of which model loads (s) | sessions |
|---|---|---|---|---|---|
| product | 3878 | 4.85 | 782.7 | 227.4 | 53 |
| reference | 12600 | 15.75 | 1672.5 | 265.5 | 60 |
| floor | 2000 | 2.50 | 250.7 | 33.3 | 8 |

The product ran 1.94 times the floor's transients, against a limit of 2. Its sigma lies within 1% of the reference's at every point, and its mean within the two resolutions.
