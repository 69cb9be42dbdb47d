# Constraint tables off the grid

Written by ogsigma 0.1.0 from `ogsigma off-grid`, one record a cell, each keyed by the sha256 of the cell's group in the library it searched; rebuild a cell's record with `make off-grid/CELL`, do not edit it.

## sky130_fd_sc_hd__dfrtp_2

Constraint tables at tt. Each row is a direct nominal search at a point between the grid's entries on both axes, against the written table's interpolation there; the bound is 5% or 2 ps, whichever is larger.

Library liberty/ogsigma_hd__tt_025C_1v80.lib (cell sha256 b392c8a5b8fc1485ff00fd45db41338ba086dc98964580ba6db96028ce289c90).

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
| CLK-D-hold_rising | rise_constraint | 0.25 | 0.25 | -50.04 | -49.64 | +0.40 | 2.50 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 1.25 | -100.04 | -99.51 | +0.53 | 5.00 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 0.25 | -75.56 | -75.39 | +0.17 | 3.78 | pass |
| CLK-D-hold_rising | rise_constraint | 0.25 | 1.25 | -76.23 | -75.63 | +0.60 | 3.81 | pass |
| CLK-D-hold_rising | rise_constraint | 0.8 | 0.8 | -82.28 | -81.82 | +0.46 | 4.11 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 0.25 | -99.82 | -99.62 | +0.20 | 4.99 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 1.25 | -342.71 | -341.87 | +0.84 | 17.14 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 0.25 | -66.83 | -66.88 | -0.05 | 3.34 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 1.25 | -372.44 | -370.98 | +1.46 | 18.62 | pass |
| CLK-D-hold_rising | fall_constraint | 0.8 | 0.8 | -239.00 | -238.49 | +0.51 | 11.95 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.25 | 0.25 | -93.46 | -91.19 | +2.27 | 4.67 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.25 | 1.25 | 172.03 | 174.53 | +2.50 | 8.60 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.25 | 0.25 | -159.86 | -156.24 | +3.62 | 7.99 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.25 | 1.25 | 270.35 | 272.69 | +2.34 | 13.52 | pass |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.8 | 0.8 | 35.26 | 35.49 | +0.22 | 2.00 | pass |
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

Worst of the written tables: CLK-RESET_B-recovery_rising rise_constraint at (0.25 ns, 0.25 ns), +2.27 ps against a bound of 4.67 ps. 0 of 39 comparisons miss.

Searches: 18 rounds off the grid and 0 on the left-out arcs' grids. The runs that made these 29 decks spent 29 sessions and 688 transients, ngspice core 258.8 s of which model loads 161.0 s; this run simulated 0 of those transients.

## sky130_fd_sc_hd__sdfxtp_1

Constraint tables at tt. Each row is a direct nominal search at a point between the grid's entries on both axes, against the written table's interpolation there; the bound is 5% or 2 ps, whichever is larger.

Library liberty/ogsigma_hd__tt_025C_1v80.lib (cell sha256 45d0d594987e9e233a359571cc40f6e8f44d0dd24b933c701c8f518ee479f9e4).

| arc | table | related (ns) | constrained (ns) | direct (ps) | table (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.25 | 0.25 | 97.75 | 97.47 | -0.28 | 4.89 | pass |
| CLK-D-setup_rising | rise_constraint | 1.25 | 1.25 | 179.42 | 178.89 | -0.53 | 8.97 | pass |
| CLK-D-setup_rising | rise_constraint | 1.25 | 0.25 | 118.71 | 118.22 | -0.48 | 5.94 | pass |
| CLK-D-setup_rising | rise_constraint | 0.25 | 1.25 | 168.83 | 168.40 | -0.43 | 8.44 | pass |
| CLK-D-setup_rising | rise_constraint | 0.8 | 0.8 | 149.84 | 149.29 | -0.54 | 7.49 | pass |
| CLK-D-setup_rising | fall_constraint | 0.25 | 0.25 | 178.32 | 178.72 | +0.40 | 8.92 | pass |
| CLK-D-setup_rising | fall_constraint | 1.25 | 1.25 | 432.42 | 431.51 | -0.91 | 21.62 | pass |
| CLK-D-setup_rising | fall_constraint | 1.25 | 0.25 | 148.38 | 148.96 | +0.57 | 7.42 | pass |
| CLK-D-setup_rising | fall_constraint | 0.25 | 1.25 | 462.96 | 461.40 | -1.56 | 23.15 | pass |
| CLK-D-setup_rising | fall_constraint | 0.8 | 0.8 | 325.93 | 324.99 | -0.94 | 16.30 | pass |
| CLK-D-hold_rising | rise_constraint | 0.25 | 0.25 | -84.61 | -84.20 | +0.41 | 4.23 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 1.25 | -168.76 | -167.99 | +0.77 | 8.44 | pass |
| CLK-D-hold_rising | rise_constraint | 1.25 | 0.25 | -114.75 | -114.00 | +0.75 | 5.74 | pass |
| CLK-D-hold_rising | rise_constraint | 0.25 | 1.25 | -141.79 | -140.73 | +1.06 | 7.09 | pass |
| CLK-D-hold_rising | rise_constraint | 0.8 | 0.8 | -137.58 | -137.17 | +0.41 | 6.88 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 0.25 | -132.86 | -132.88 | -0.03 | 6.64 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 1.25 | -375.37 | -374.46 | +0.91 | 18.77 | pass |
| CLK-D-hold_rising | fall_constraint | 1.25 | 0.25 | -105.85 | -106.21 | -0.36 | 5.29 | pass |
| CLK-D-hold_rising | fall_constraint | 0.25 | 1.25 | -398.00 | -396.25 | +1.74 | 19.90 | pass |
| CLK-D-hold_rising | fall_constraint | 0.8 | 0.8 | -272.72 | -272.18 | +0.53 | 13.64 | pass |
| CLK-SCD-setup_rising | rise_constraint | 0.25 | 0.25 | 120.48 | 120.34 | -0.14 | 6.02 | pass |
| CLK-SCD-setup_rising | rise_constraint | 1.25 | 1.25 | 243.40 | 242.51 | -0.89 | 12.17 | pass |
| CLK-SCD-setup_rising | rise_constraint | 1.25 | 0.25 | 144.76 | 144.40 | -0.36 | 7.24 | pass |
| CLK-SCD-setup_rising | rise_constraint | 0.25 | 1.25 | 224.55 | 223.64 | -0.91 | 11.23 | pass |
| CLK-SCD-setup_rising | rise_constraint | 0.8 | 0.8 | 197.45 | 196.59 | -0.86 | 9.87 | pass |
| CLK-SCD-setup_rising | fall_constraint | 0.25 | 0.25 | 225.55 | 226.20 | +0.65 | 11.28 | pass |
| CLK-SCD-setup_rising | fall_constraint | 1.25 | 1.25 | 489.74 | 488.97 | -0.77 | 24.49 | pass |
| CLK-SCD-setup_rising | fall_constraint | 1.25 | 0.25 | 197.19 | 198.32 | +1.14 | 9.86 | pass |
| CLK-SCD-setup_rising | fall_constraint | 0.25 | 1.25 | 516.04 | 514.49 | -1.56 | 25.80 | pass |
| CLK-SCD-setup_rising | fall_constraint | 0.8 | 0.8 | 375.99 | 375.33 | -0.67 | 18.80 | pass |
| CLK-SCD-hold_rising | rise_constraint | 0.25 | 0.25 | -104.06 | -103.47 | +0.60 | 5.20 | pass |
| CLK-SCD-hold_rising | rise_constraint | 1.25 | 1.25 | -227.67 | -226.40 | +1.27 | 11.38 | pass |
| CLK-SCD-hold_rising | rise_constraint | 1.25 | 0.25 | -137.50 | -137.09 | +0.41 | 6.88 | pass |
| CLK-SCD-hold_rising | rise_constraint | 0.25 | 1.25 | -191.58 | -189.79 | +1.79 | 9.58 | pass |
| CLK-SCD-hold_rising | rise_constraint | 0.8 | 0.8 | -180.99 | -180.00 | +0.99 | 9.05 | pass |
| CLK-SCD-hold_rising | fall_constraint | 0.25 | 0.25 | -167.46 | -167.63 | -0.17 | 8.37 | pass |
| CLK-SCD-hold_rising | fall_constraint | 1.25 | 1.25 | -427.09 | -425.92 | +1.16 | 21.35 | pass |
| CLK-SCD-hold_rising | fall_constraint | 1.25 | 0.25 | -149.70 | -150.62 | -0.92 | 7.49 | pass |
| CLK-SCD-hold_rising | fall_constraint | 0.25 | 1.25 | -433.61 | -431.77 | +1.84 | 21.68 | pass |
| CLK-SCD-hold_rising | fall_constraint | 0.8 | 0.8 | -315.78 | -314.86 | +0.91 | 15.79 | pass |
| CLK-SCE-setup_rising | rise_constraint | 0.25 | 0.25 | 161.65 | 161.27 | -0.38 | 8.08 | pass |
| CLK-SCE-setup_rising | rise_constraint | 1.25 | 1.25 | 216.48 | 215.81 | -0.66 | 10.82 | pass |
| CLK-SCE-setup_rising | rise_constraint | 1.25 | 0.25 | 135.19 | 138.79 | +3.60 | 6.76 | pass |
| CLK-SCE-setup_rising | rise_constraint | 0.25 | 1.25 | 204.77 | 204.06 | -0.71 | 10.24 | pass |
| CLK-SCE-setup_rising | rise_constraint | 0.8 | 0.8 | 179.24 | 178.36 | -0.89 | 8.96 | pass |
| CLK-SCE-setup_rising | fall_constraint | 0.25 | 0.25 | 180.34 | 180.71 | +0.37 | 9.02 | pass |
| CLK-SCE-setup_rising | fall_constraint | 1.25 | 1.25 | 412.16 | 411.80 | -0.36 | 20.61 | pass |
| CLK-SCE-setup_rising | fall_constraint | 1.25 | 0.25 | 189.60 | 189.04 | -0.56 | 9.48 | pass |
| CLK-SCE-setup_rising | fall_constraint | 0.25 | 1.25 | 439.87 | 438.54 | -1.33 | 21.99 | pass |
| CLK-SCE-setup_rising | fall_constraint | 0.8 | 0.8 | 312.63 | 312.15 | -0.47 | 15.63 | pass |
| CLK-SCE-hold_rising | rise_constraint | 0.25 | 0.25 | -100.53 | -99.83 | +0.70 | 5.03 | pass |
| CLK-SCE-hold_rising | rise_constraint | 1.25 | 1.25 | -91.44 | -91.66 | -0.22 | 4.57 | pass |
| CLK-SCE-hold_rising | rise_constraint | 1.25 | 0.25 | -89.69 | -90.05 | -0.36 | 4.48 | pass |
| CLK-SCE-hold_rising | rise_constraint | 0.25 | 1.25 | -116.40 | -116.20 | +0.20 | 5.82 | pass |
| CLK-SCE-hold_rising | rise_constraint | 0.8 | 0.8 | -99.42 | -99.85 | -0.42 | 4.97 | pass |
| CLK-SCE-hold_rising | fall_constraint | 0.25 | 0.25 | -132.60 | -132.81 | -0.21 | 6.63 | pass |
| CLK-SCE-hold_rising | fall_constraint | 1.25 | 1.25 | -357.77 | -356.25 | +1.52 | 17.89 | pass |
| CLK-SCE-hold_rising | fall_constraint | 1.25 | 0.25 | -107.17 | -107.70 | -0.53 | 5.36 | pass |
| CLK-SCE-hold_rising | fall_constraint | 0.25 | 1.25 | -344.91 | -344.12 | +0.78 | 17.25 | pass |
| CLK-SCE-hold_rising | fall_constraint | 0.8 | 0.8 | -260.11 | -259.64 | +0.47 | 13.01 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 0.25 | 0.25 | 416.82 | 416.90 | +0.07 | 20.84 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 1.25 | 1.25 | 2083.80 | 2083.65 | -0.15 | 104.19 | pass |
| CLK-CLK-min_pulse_width | rise_constraint | 0.8 | 0.8 | 1333.39 | 1333.63 | +0.24 | 66.67 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 0.25 | 0.25 | 416.82 | 417.11 | +0.28 | 20.84 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 1.25 | 1.25 | 2083.80 | 2083.59 | -0.22 | 104.19 | pass |
| CLK-CLK-min_pulse_width | fall_constraint | 0.8 | 0.8 | 1333.39 | 1333.56 | +0.18 | 66.67 | pass |

Worst of the written tables: CLK-SCE-setup_rising rise_constraint at (1.25 ns, 0.25 ns), +3.60 ps against a bound of 6.76 ps. 0 of 66 comparisons miss.

Searches: 22 rounds off the grid and 0 on the left-out arcs' grids. The runs that made these 33 decks spent 34 sessions and 1376 transients, ngspice core 417.3 s of which model loads 184.3 s; this run simulated 0 of those transients.
