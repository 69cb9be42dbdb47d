# Constraints of sky130_fd_sc_hd__dfrtp_2 at tt off the grid

Written by ogsigma 0.1.0 from `ogsigma off-grid`. Each row is a direct nominal search at a point between the grid's entries on both axes, against the written table's interpolation there; the bound is 5% or 2 ps, whichever is larger.

Library liberty/ogsigma_hd__tt_025C_1v80.lib (sha256 de1d063e79ac47443e2378cb1d80e678b2d940c548f68ac8fcfcd9202c993b71).

| arc | table | related (ns) | constrained (ns) | direct (ps) | table (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.25 | 0.25 | 62.22 | 61.98 | -0.24 | 3.11 | pass |
| CLK-D-setup_rising | rise_constraint | 1.25 | 1.25 | 108.94 | 108.73 | -0.21 | 5.45 | pass |
| CLK-D-setup_rising | rise_constraint | 1.25 | 0.25 | 77.58 | 77.52 | -0.06 | 3.88 | pass |
| CLK-D-setup_rising | rise_constraint | 0.25 | 1.25 | 103.10 | 102.98 | -0.12 | 5.16 | pass |
| CLK-D-setup_rising | rise_constraint | 0.8 | 0.8 | 92.61 | 92.50 | -0.10 | 4.63 | pass |
| CLK-D-setup_rising | fall_constraint | 0.25 | 0.25 | 143.77 | 143.59 | -0.17 | 7.19 | pass |
| CLK-D-setup_rising | fall_constraint | 1.25 | 1.25 | 412.55 | 411.69 | -0.86 | 20.63 | pass |
| CLK-D-setup_rising | fall_constraint | 1.25 | 0.25 | 111.16 | 111.83 | +0.67 | 5.56 | pass |
| CLK-D-setup_rising | fall_constraint | 0.25 | 1.25 | 446.32 | 444.99 | -1.33 | 22.32 | pass |
| CLK-D-setup_rising | fall_constraint | 0.8 | 0.8 | 298.83 | 298.23 | -0.60 | 14.94 | pass |
| CLK-D-hold_rising | rise_constraint | 0.25 | 0.25 | -49.78 | -49.52 | +0.26 | 2.49 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 1.25 | -99.77 | -99.41 | +0.36 | 4.99 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 0.25 | -75.56 | -75.31 | +0.25 | 3.78 | pass |
| CLK-D-hold_rising | rise_constraint | 0.25 | 1.25 | -75.90 | -75.32 | +0.58 | 3.79 | pass |
| CLK-D-hold_rising | rise_constraint | 0.8 | 0.8 | -81.92 | -81.69 | +0.23 | 4.10 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 0.25 | -99.82 | -99.29 | +0.52 | 4.99 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 1.25 | -342.71 | -341.77 | +0.95 | 17.14 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 0.25 | -66.49 | -66.83 | -0.33 | 3.32 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 1.25 | -372.10 | -370.67 | +1.43 | 18.61 | pass |
| CLK-D-hold_rising | fall_constraint | 0.8 | 0.8 | -239.00 | -238.21 | +0.79 | 11.95 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.25 | 0.25 | -100.35 | -97.86 | +2.48 | 5.02 | pass, left out |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.25 | 1.25 | 172.30 | 174.64 | +2.34 | 8.62 | pass, left out |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.25 | 0.25 | -166.57 | -163.81 | +2.76 | 8.33 | pass, left out |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.25 | 1.25 | 270.35 | 272.84 | +2.49 | 13.52 | pass, left out |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.8 | 0.8 | 35.26 | 37.37 | +2.11 | 2.00 | miss, left out |
| CLK-RESET_B-removal_rising | rise_constraint | 0.25 | 0.25 | 300.77 | 299.74 | -1.03 | 15.04 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 1.25 | 1.25 | 619.37 | 616.52 | -2.85 | 30.97 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 1.25 | 0.25 | 358.00 | 356.40 | -1.60 | 17.90 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 0.25 | 1.25 | 573.60 | 570.91 | -2.69 | 28.68 | pass |
| CLK-RESET_B-removal_rising | rise_constraint | 0.8 | 0.8 | 503.99 | 501.48 | -2.52 | 25.20 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 0.25 | 0.25 | 416.69 | 416.80 | +0.11 | 20.83 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 1.25 | 1.25 | 2083.49 | 2083.63 | +0.13 | 104.17 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 0.8 | 0.8 | 1333.61 | 1333.58 | -0.04 | 66.68 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 0.25 | 0.25 | 416.69 | 416.80 | +0.11 | 20.83 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 1.25 | 1.25 | 2083.49 | 2083.63 | +0.13 | 104.17 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 0.8 | 0.8 | 1333.61 | 1333.58 | -0.04 | 66.68 | pass |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.25 | 0.25 | 416.88 | 427.44 | +10.56 | 20.84 | pass |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1.25 | 1.25 | 2083.62 | 2083.63 | +0.01 | 104.18 | pass |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.8 | 0.8 | 1333.63 | 1333.62 | -0.01 | 66.68 | pass |

Worst of the written tables: RESET_B-RESET_B-min_pulse_width fall_constraint at (0.25 ns, 0.25 ns), +10.56 ps against a bound of 20.84 ps. 0 of 34 comparisons miss.

Left out of the library, with their tables searched on the grid here: worst CLK-RESET_B-recovery_rising rise_constraint at (0.8 ns, 0.8 ns), +2.11 ps against a bound of 2.00 ps.

Searches: 16 rounds and 0 transients off the grid, 16 rounds and 0 transients on the left-out arcs' grids, ngspice core 0.0 s.
