# Constraint tables off the grid

Written by ogsigma 0.1.0 from `ogsigma off-grid`, one record a cell, each keyed by the sha256 of the cell's group in the library it searched; rebuild a cell's record with `make off-grid/CELL`, do not edit it.

## sky130_fd_sc_hd__dfrtp_2

Constraint tables at tt. Each row is a direct nominal search at a point between the grid's entries on both axes, against the written table's interpolation there; the bound is 5% or 2 ps, whichever is larger.

Library liberty/ogsigma_hd__tt_025C_1v80.lib (cell sha256 30772300b288dc6d8b21d668de9975f770cc549d1b07a8ce544e3bdc8fe44eef).

| arc | table | related (ns) | constrained (ns) | direct (ps) | table (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.25 | 0.25 | 62.22 | 61.99 | -0.22 | 3.11 | pass |
| CLK-D-setup_rising | rise_constraint | 1.25 | 1.25 | 108.94 | 108.68 | -0.26 | 5.45 | pass |
| CLK-D-setup_rising | rise_constraint | 1.25 | 0.25 | 77.58 | 77.54 | -0.04 | 3.88 | pass |
| CLK-D-setup_rising | rise_constraint | 0.25 | 1.25 | 103.10 | 102.98 | -0.13 | 5.16 | pass |
| CLK-D-setup_rising | rise_constraint | 0.8 | 0.8 | 92.61 | 92.54 | -0.07 | 4.63 | pass |
| CLK-D-setup_rising | fall_constraint | 0.25 | 0.25 | 143.77 | 143.76 | -0.01 | 7.19 | pass |
| CLK-D-setup_rising | fall_constraint | 1.25 | 1.25 | 412.55 | 411.59 | -0.97 | 20.63 | pass |
| CLK-D-setup_rising | fall_constraint | 1.25 | 0.25 | 111.16 | 111.73 | +0.57 | 5.56 | pass |
| CLK-D-setup_rising | fall_constraint | 0.25 | 1.25 | 446.32 | 444.87 | -1.46 | 22.32 | pass |
| CLK-D-setup_rising | fall_constraint | 0.8 | 0.8 | 298.83 | 298.12 | -0.71 | 14.94 | pass |
| CLK-D-hold_rising | rise_constraint | 0.25 | 0.25 | -49.78 | -49.48 | +0.29 | 2.49 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 1.25 | -100.04 | -99.40 | +0.64 | 5.00 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 0.25 | -75.56 | -75.12 | +0.44 | 3.78 | pass |
| CLK-D-hold_rising | rise_constraint | 0.25 | 1.25 | -75.90 | -75.38 | +0.52 | 3.79 | pass |
| CLK-D-hold_rising | rise_constraint | 0.8 | 0.8 | -81.92 | -81.70 | +0.22 | 4.10 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 0.25 | -99.82 | -99.62 | +0.20 | 4.99 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 1.25 | -342.71 | -341.87 | +0.84 | 17.14 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 0.25 | -66.83 | -66.88 | -0.05 | 3.34 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 1.25 | -372.44 | -370.98 | +1.46 | 18.62 | pass |
| CLK-D-hold_rising | fall_constraint | 0.8 | 0.8 | -239.00 | -238.49 | +0.51 | 11.95 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.25 | 0.25 | -100.61 | -98.07 | +2.54 | 5.03 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.25 | 1.25 | 172.03 | 174.49 | +2.46 | 8.60 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.25 | 0.25 | -166.57 | -163.85 | +2.72 | 8.33 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.25 | 1.25 | 270.35 | 272.69 | +2.34 | 13.52 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.8 | 0.8 | 35.26 | 35.37 | +0.10 | 2.00 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 0.25 | 0.25 | 300.77 | 299.75 | -1.03 | 15.04 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 1.25 | 1.25 | 619.37 | 616.53 | -2.84 | 30.97 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 1.25 | 0.25 | 358.00 | 356.76 | -1.23 | 17.90 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 0.25 | 1.25 | 573.60 | 570.97 | -2.64 | 28.68 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 0.8 | 0.8 | 503.99 | 501.64 | -2.36 | 25.20 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 0.25 | 0.25 | 416.69 | 416.84 | +0.15 | 20.83 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 1.25 | 1.25 | 2083.82 | 2083.63 | -0.20 | 104.19 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 0.8 | 0.8 | 1333.61 | 1333.58 | -0.04 | 66.68 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 0.25 | 0.25 | 416.69 | 416.84 | +0.15 | 20.83 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 1.25 | 1.25 | 2083.82 | 2083.63 | -0.20 | 104.19 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 0.8 | 0.8 | 1333.61 | 1333.58 | -0.04 | 66.68 | pass |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.25 | 0.25 | 416.88 | 416.83 | -0.05 | 20.84 | pass |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1.25 | 1.25 | 2083.69 | 2083.63 | -0.07 | 104.18 | pass |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.8 | 0.8 | 1333.63 | 1333.62 | -0.01 | 66.68 | pass |

Worst of the written tables: CLK-RESET_B-recovery_rising rise_constraint at (0.25 ns, 0.25 ns), +2.54 ps against a bound of 5.03 ps. 0 of 39 comparisons miss.

Searches: 18 rounds off the grid and 0 on the left-out arcs' grids. The runs that made these 29 decks spent 29 sessions and 528 transients, ngspice core 232.7 s of which model loads 160.3 s; this run simulated 528 of those transients.
