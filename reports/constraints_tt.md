# Constraint searches of sky130_fd_sc_hd__dfrtp_2 at tt

Run record written by ogsigma 0.1.0. The first row and column of each table, its far corner, and both ends of a pulse width are halving searches between a failing and a passing arrival; every other point is searched around the value that they predict. Every search is closed to 0.5 ps, with the output loaded by 4.319059 fF. Steps are transients, the settled one included: 8.86 a search on average over 553 searches.

| arc | table | related (ns) | constrained (ns) | value (ps) | settled delay (ps) | steps |
|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.01 | 38.06 | 207.05 | 13 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.023051 | 42.76 | 207.05 | 13 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.053133 | 52.55 | 207.05 | 13 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.122475 | 71.90 | 207.04 | 13 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.282311 | 100.58 | 207.02 | 14 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.5 | 123.66 | 207.00 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.650743 | 134.05 | 206.99 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1 | 147.82 | 206.96 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1.5 | 152.38 | 206.94 | 16 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.01 | 32.90 | 211.69 | 13 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.023051 | 37.60 | 211.69 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.053133 | 47.64 | 211.69 | 5 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.122475 | 66.82 | 211.68 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.282311 | 95.80 | 211.66 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.5 | 118.58 | 211.63 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.650743 | 128.75 | 211.61 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 1 | 142.24 | 211.60 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 1.5 | 147.08 | 211.58 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.01 | 26.10 | 222.38 | 13 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.023051 | 30.56 | 222.38 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.053133 | 40.59 | 222.38 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.122475 | 58.83 | 222.37 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.282311 | 86.00 | 222.35 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.5 | 107.97 | 222.33 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.650743 | 118.11 | 222.32 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 1 | 130.95 | 222.30 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 1.5 | 135.11 | 222.27 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.01 | 18.43 | 242.82 | 13 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.023051 | 22.89 | 242.82 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.053133 | 32.65 | 242.82 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.122475 | 49.81 | 242.81 | 8 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.282311 | 74.57 | 242.80 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.5 | 94.49 | 242.78 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.650743 | 103.14 | 242.77 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 1 | 114.23 | 242.76 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 1.5 | 117.00 | 242.74 | 5 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.01 | 11.54 | 270.92 | 14 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.023051 | 15.99 | 270.92 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.053133 | 25.44 | 270.92 | 8 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.122475 | 41.80 | 270.92 | 8 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.282311 | 64.70 | 270.92 | 8 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.5 | 82.59 | 270.92 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.650743 | 90.33 | 270.92 | 10 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 1 | 99.74 | 270.91 | 10 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 1.5 | 99.86 | 270.91 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.01 | 10.48 | 293.16 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.023051 | 14.94 | 293.16 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.053133 | 24.07 | 293.16 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.122475 | 39.97 | 293.16 | 8 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.282311 | 61.77 | 293.18 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.5 | 78.54 | 293.19 | 12 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.650743 | 85.74 | 293.19 | 10 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1 | 93.98 | 293.20 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1.5 | 93.15 | 293.21 | 6 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.01 | 12.55 | 303.29 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.023051 | 17.00 | 303.29 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.053133 | 26.02 | 303.29 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.122475 | 41.68 | 303.30 | 8 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.282311 | 63.15 | 303.31 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.5 | 79.31 | 303.32 | 11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.650743 | 86.25 | 303.33 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 1 | 93.92 | 303.35 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 1.5 | 92.63 | 303.36 | 12 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.01 | 22.67 | 317.56 | 15 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.023051 | 26.98 | 317.56 | 8 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.053133 | 35.62 | 317.56 | 9 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.122475 | 50.65 | 317.56 | 8 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.282311 | 71.71 | 317.58 | 8 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.5 | 87.15 | 317.60 | 10 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.650743 | 93.62 | 317.62 | 10 |
| CLK-D-setup_rising | rise_constraint | 1 | 1 | 100.43 | 317.64 | 10 |
| CLK-D-setup_rising | rise_constraint | 1 | 1.5 | 98.76 | 317.67 | 11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.01 | 43.92 | 324.78 | 16 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.023051 | 47.96 | 324.78 | 9 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.053133 | 56.73 | 324.79 | 9 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.122475 | 71.17 | 324.80 | 8 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.282311 | 91.72 | 324.81 | 8 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.5 | 106.70 | 324.84 | 9 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.650743 | 112.43 | 324.86 | 10 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1 | 118.78 | 324.89 | 12 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1.5 | 116.66 | 324.92 | 17 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.01 | 82.51 | 238.74 | 13 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.023051 | 87.92 | 238.78 | 13 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.053133 | 101.27 | 238.83 | 13 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.122475 | 133.65 | 238.88 | 13 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.282311 | 205.85 | 238.92 | 14 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.5 | 287.65 | 238.94 | 15 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.650743 | 336.11 | 238.95 | 15 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1 | 433.56 | 238.97 | 15 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1.5 | 551.40 | 239.00 | 16 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.01 | 76.86 | 243.42 | 13 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.023051 | 82.18 | 243.44 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.053133 | 95.64 | 243.47 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.122475 | 128.04 | 243.51 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.282311 | 200.35 | 243.54 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.5 | 282.15 | 243.56 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.650743 | 330.72 | 243.56 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 1 | 428.36 | 243.59 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 1.5 | 546.21 | 243.61 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.01 | 67.17 | 254.24 | 13 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.023051 | 72.58 | 254.25 | 6 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.053133 | 85.93 | 254.26 | 6 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.122475 | 118.31 | 254.28 | 6 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.282311 | 190.76 | 254.30 | 5 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.5 | 271.85 | 254.32 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.650743 | 320.18 | 254.33 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 1 | 417.83 | 254.35 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 1.5 | 535.55 | 254.38 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.01 | 52.08 | 274.06 | 13 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.023051 | 57.18 | 274.06 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.053133 | 70.54 | 274.06 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.122475 | 102.97 | 274.07 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.282311 | 175.02 | 274.09 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.5 | 255.83 | 274.11 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.650743 | 304.22 | 274.12 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 1 | 401.92 | 274.14 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 1.5 | 520.31 | 274.16 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.01 | 31.36 | 300.30 | 14 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.023051 | 36.78 | 300.30 | 6 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.053133 | 50.13 | 300.30 | 6 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.122475 | 82.76 | 300.31 | 5 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.282311 | 153.89 | 300.32 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.5 | 234.35 | 300.34 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.650743 | 282.68 | 300.35 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 1 | 380.83 | 300.37 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 1.5 | 500.65 | 300.38 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.01 | 16.40 | 320.31 | 15 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.023051 | 21.81 | 320.31 | 6 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.053133 | 35.42 | 320.32 | 5 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.122475 | 68.07 | 320.32 | 6 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.282311 | 137.76 | 320.33 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.5 | 217.89 | 320.35 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.650743 | 266.11 | 320.35 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1 | 364.49 | 320.37 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1.5 | 485.31 | 320.39 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.01 | 9.91 | 328.96 | 15 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.023051 | 15.57 | 328.96 | 5 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.053133 | 29.31 | 328.96 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.122475 | 61.92 | 328.97 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.282311 | 131.34 | 328.98 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.5 | 211.14 | 328.99 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.650743 | 259.25 | 329.00 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 1 | 357.65 | 329.01 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 1.5 | 478.74 | 329.03 | 7 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.01 | 3.78 | 339.80 | 15 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.023051 | 9.19 | 339.80 | 6 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.053133 | 22.99 | 339.80 | 6 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.122475 | 55.73 | 339.81 | 7 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.282311 | 124.55 | 339.81 | 8 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.5 | 203.88 | 339.83 | 7 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.650743 | 251.83 | 339.83 | 7 |
| CLK-D-setup_rising | fall_constraint | 1 | 1 | 350.10 | 339.85 | 7 |
| CLK-D-setup_rising | fall_constraint | 1 | 1.5 | 471.46 | 339.87 | 7 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.01 | 6.42 | 342.09 | 16 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.023051 | 11.83 | 342.09 | 6 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.053133 | 25.70 | 342.09 | 7 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.122475 | 58.32 | 342.09 | 7 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.282311 | 126.60 | 342.10 | 7 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.5 | 205.58 | 342.11 | 7 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.650743 | 253.46 | 342.12 | 6 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1 | 351.75 | 342.13 | 6 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1.5 | 473.06 | 342.15 | 17 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.01 | -21.11 | 238.75 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.023051 | -25.72 | 238.75 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.053133 | -35.84 | 238.75 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.122475 | -53.46 | 238.75 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.282311 | -76.79 | 238.75 | 14 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.5 | -93.29 | 238.75 | 15 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.650743 | -99.38 | 238.75 | 15 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1 | -104.37 | 238.75 | 15 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1.5 | -98.66 | 238.75 | 16 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.01 | -17.94 | 243.41 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.023051 | -22.55 | 243.41 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.053133 | -32.67 | 243.41 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.122475 | -49.90 | 243.41 | 6 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.282311 | -72.71 | 243.41 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.5 | -88.85 | 243.41 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.650743 | -94.99 | 243.41 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1 | -100.15 | 243.41 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1.5 | -94.37 | 243.41 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.01 | -12.88 | 254.22 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.023051 | -17.48 | 254.22 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.053133 | -27.36 | 254.22 | 5 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.122475 | -43.88 | 254.22 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.282311 | -65.98 | 254.22 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.5 | -81.66 | 254.22 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.650743 | -87.41 | 254.22 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1 | -92.44 | 254.22 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1.5 | -86.59 | 254.22 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.01 | -7.83 | 274.06 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.023051 | -12.19 | 274.06 | 5 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.053133 | -21.50 | 274.06 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.122475 | -37.15 | 274.06 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.282311 | -58.40 | 274.06 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.5 | -73.31 | 274.06 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.650743 | -79.05 | 274.06 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1 | -83.89 | 274.06 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1.5 | -77.95 | 274.06 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.01 | -3.61 | 300.29 | 14 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.023051 | -7.96 | 300.29 | 5 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.053133 | -17.21 | 300.29 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.122475 | -32.63 | 300.29 | 9 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.282311 | -52.27 | 300.29 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.5 | -66.78 | 300.29 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.650743 | -72.07 | 300.29 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1 | -76.83 | 300.29 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1.5 | -71.13 | 300.29 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.01 | -5.11 | 320.30 | 15 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.023051 | -9.46 | 320.30 | 6 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.053133 | -18.22 | 320.30 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.122475 | -33.46 | 320.30 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.282311 | -53.03 | 320.30 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -66.90 | 320.30 | 9 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.650743 | -72.31 | 320.30 | 10 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1 | -76.75 | 320.30 | 10 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -71.31 | 320.30 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.01 | -8.58 | 328.94 | 15 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.023051 | -12.91 | 328.94 | 6 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.053133 | -21.70 | 328.94 | 9 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.122475 | -36.68 | 328.94 | 7 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.282311 | -55.81 | 328.94 | 5 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.5 | -69.62 | 328.94 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.650743 | -75.10 | 328.94 | 8 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1 | -79.40 | 328.94 | 6 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1.5 | -74.28 | 328.94 | 10 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.01 | -20.78 | 339.77 | 15 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.023051 | -25.14 | 339.77 | 5 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.053133 | -33.76 | 339.77 | 9 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.122475 | -48.23 | 339.77 | 8 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.282311 | -67.35 | 339.77 | 7 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.5 | -81.20 | 339.77 | 8 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.650743 | -86.32 | 339.77 | 8 |
| CLK-D-hold_rising | rise_constraint | 1 | 1 | -90.46 | 339.77 | 8 |
| CLK-D-hold_rising | rise_constraint | 1 | 1.5 | -85.65 | 339.77 | 8 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.01 | -44.60 | 342.04 | 16 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.023051 | -48.77 | 342.04 | 5 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.053133 | -57.33 | 342.04 | 8 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.122475 | -71.32 | 342.04 | 9 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.282311 | -90.63 | 342.04 | 9 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -104.06 | 342.04 | 8 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.650743 | -108.97 | 342.04 | 9 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1 | -113.16 | 342.04 | 8 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1.5 | -108.33 | 342.04 | 17 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.01 | -39.45 | 206.96 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.023051 | -44.56 | 206.96 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.053133 | -58.12 | 206.96 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.122475 | -90.79 | 206.96 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.282311 | -157.18 | 206.96 | 14 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.5 | -227.16 | 206.96 | 15 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.650743 | -268.10 | 206.96 | 15 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1 | -349.02 | 206.96 | 15 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1.5 | -447.00 | 206.96 | 16 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.01 | -34.99 | 211.60 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.023051 | -40.43 | 211.60 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.053133 | -53.88 | 211.60 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.122475 | -86.40 | 211.60 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.282311 | -153.12 | 211.60 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.5 | -223.18 | 211.60 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.650743 | -264.44 | 211.60 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 1 | -346.44 | 211.60 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 1.5 | -444.96 | 211.60 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.01 | -26.10 | 222.29 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.023051 | -31.47 | 222.29 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.053133 | -44.84 | 222.29 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.122475 | -77.40 | 222.29 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.282311 | -144.34 | 222.29 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.5 | -215.36 | 222.29 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.650743 | -257.46 | 222.29 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 1 | -341.54 | 222.29 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 1.5 | -442.80 | 222.29 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.01 | -11.52 | 242.75 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.023051 | -17.06 | 242.75 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.053133 | -30.42 | 242.75 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.122475 | -62.67 | 242.75 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.282311 | -129.47 | 242.75 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.5 | -201.48 | 242.75 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.650743 | -244.64 | 242.75 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 1 | -331.17 | 242.75 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 1.5 | -436.87 | 242.75 | 8 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.01 | 9.37 | 270.91 | 14 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.023051 | 3.64 | 270.91 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.053133 | -10.18 | 270.91 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.122475 | -42.47 | 270.91 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.282311 | -108.92 | 270.91 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.5 | -181.32 | 270.91 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.650743 | -225.01 | 270.91 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 1 | -313.46 | 270.91 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 1.5 | -421.89 | 270.91 | 8 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.01 | 25.54 | 293.20 | 15 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.023051 | 19.69 | 293.20 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.053133 | 5.51 | 293.20 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.122475 | -27.22 | 293.20 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.282311 | -93.45 | 293.20 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.5 | -165.83 | 293.20 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.650743 | -209.69 | 293.20 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1 | -298.95 | 293.20 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1.5 | -409.13 | 293.20 | 8 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.01 | 32.03 | 303.35 | 15 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.023051 | 26.23 | 303.35 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.053133 | 12.02 | 303.35 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.122475 | -20.85 | 303.35 | 7 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.282311 | -86.86 | 303.35 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.5 | -159.41 | 303.35 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.650743 | -203.27 | 303.35 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 1 | -292.79 | 303.35 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 1.5 | -403.57 | 303.35 | 8 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.01 | 38.73 | 317.63 | 15 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.023051 | 33.05 | 317.63 | 6 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.053133 | 18.96 | 317.63 | 6 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.122475 | -13.78 | 317.63 | 6 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.282311 | -79.75 | 317.63 | 6 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.5 | -152.21 | 317.63 | 6 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.650743 | -196.04 | 317.63 | 6 |
| CLK-D-hold_rising | fall_constraint | 1 | 1 | -285.83 | 317.63 | 6 |
| CLK-D-hold_rising | fall_constraint | 1 | 1.5 | -397.45 | 317.63 | 8 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.01 | 36.15 | 324.87 | 16 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.023051 | 30.47 | 324.87 | 6 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.053133 | 16.62 | 324.87 | 6 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.122475 | -15.59 | 324.87 | 6 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.282311 | -80.47 | 324.87 | 6 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.5 | -152.60 | 324.87 | 6 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.650743 | -196.35 | 324.87 | 6 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1 | -286.15 | 324.87 | 6 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1.5 | -398.07 | 324.87 | 17 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.01 | -99.73 | 207.12 | 13 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.023051 | -95.70 | 207.05 | 13 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.053133 | -89.09 | 206.95 | 13 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.122475 | -72.82 | 206.88 | 13 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.282311 | -16.58 | 206.83 | 14 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.5 | 70.70 | 206.80 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.650743 | 132.73 | 206.79 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.75 | 173.79 | 206.78 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.87 | 223.53 | 206.78 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 1 | 277.70 | 206.77 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 1.5 | 485.85 | 206.76 | 16 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.01 | -104.97 | 211.75 | 13 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.023051 | -101.19 | 211.69 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.053133 | -94.48 | 211.59 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.122475 | -78.18 | 211.51 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.282311 | -22.59 | 211.46 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.5 | 63.89 | 211.43 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.650743 | 125.43 | 211.41 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.75 | 166.34 | 211.42 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.87 | 215.69 | 211.41 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 1 | 269.28 | 211.41 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 1.5 | 476.01 | 211.40 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.01 | -116.93 | 222.44 | 13 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.023051 | -113.22 | 222.38 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.053133 | -106.47 | 222.28 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.122475 | -90.22 | 222.21 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.282311 | -35.92 | 222.15 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.5 | 48.85 | 222.12 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.650743 | 109.25 | 222.11 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.75 | 149.12 | 222.10 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.87 | 197.56 | 222.10 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 1 | 250.19 | 222.09 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 1.5 | 453.03 | 222.08 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.01 | -139.64 | 242.85 | 13 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.023051 | -136.06 | 242.82 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.053133 | -129.30 | 242.75 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.122475 | -113.16 | 242.67 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.282311 | -60.89 | 242.62 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.5 | 20.79 | 242.59 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.650743 | 78.97 | 242.57 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.75 | 117.51 | 242.57 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.87 | 164.44 | 242.56 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 1 | 215.31 | 242.55 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 1.5 | 411.29 | 242.54 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.01 | -170.52 | 270.92 | 14 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.023051 | -167.20 | 270.92 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.053133 | -160.53 | 270.91 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.122475 | -144.57 | 270.88 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.282311 | -94.75 | 270.84 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.5 | -16.98 | 270.82 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.650743 | 38.55 | 270.80 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.75 | 75.59 | 270.80 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.87 | 120.18 | 270.79 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 1 | 168.71 | 270.79 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 1.5 | 356.09 | 270.77 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.01 | -195.17 | 293.14 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.023051 | -191.72 | 293.16 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.053133 | -184.91 | 293.20 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.122475 | -169.36 | 293.22 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.282311 | -121.37 | 293.21 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.5 | -46.41 | 293.20 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.650743 | 7.39 | 293.20 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.75 | 42.93 | 293.19 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.87 | 86.15 | 293.19 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1 | 133.05 | 293.19 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1.5 | 314.29 | 293.18 | 10 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.01 | -206.36 | 303.26 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.023051 | -202.81 | 303.29 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.053133 | -196.07 | 303.36 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.122475 | -180.61 | 303.40 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.282311 | -133.41 | 303.42 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.5 | -59.65 | 303.41 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.650743 | -6.71 | 303.41 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.75 | 28.31 | 303.41 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.87 | 70.84 | 303.41 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 1 | 116.99 | 303.41 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 1.5 | 295.51 | 303.40 | 10 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.01 | -211.96 | 308.41 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.023051 | -208.42 | 308.44 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.053133 | -201.70 | 308.52 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.122475 | -186.30 | 308.58 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.282311 | -139.52 | 308.61 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.5 | -66.38 | 308.61 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.650743 | -13.96 | 308.61 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.75 | 20.86 | 308.61 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.87 | 63.04 | 308.61 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 1 | 108.83 | 308.61 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 1.5 | 285.93 | 308.61 | 10 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.01 | -217.24 | 313.39 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.023051 | -213.81 | 313.42 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.053133 | -207.12 | 313.51 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.122475 | -191.54 | 313.59 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.282311 | -145.44 | 313.63 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.5 | -72.91 | 313.64 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.650743 | -20.89 | 313.64 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.75 | 13.63 | 313.64 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.87 | 55.47 | 313.64 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 1 | 100.90 | 313.64 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 1.5 | 276.59 | 313.64 | 10 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.01 | -221.50 | 317.52 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.023051 | -218.25 | 317.56 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.053133 | -211.83 | 317.66 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.122475 | -196.07 | 317.75 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.282311 | -150.37 | 317.81 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.5 | -78.36 | 317.83 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.650743 | -26.70 | 317.83 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.75 | 7.56 | 317.84 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.87 | 49.09 | 317.84 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 1 | 94.44 | 317.84 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 1.5 | 268.68 | 317.84 | 10 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.01 | -229.07 | 324.76 | 16 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.023051 | -225.58 | 324.79 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.053133 | -219.24 | 324.91 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.122475 | -203.95 | 325.05 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.282311 | -159.04 | 325.16 | 6 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.5 | -87.98 | 325.20 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.650743 | -37.47 | 325.22 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.75 | -3.79 | 325.23 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.87 | 37.09 | 325.23 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 1 | 81.64 | 325.24 | 10 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 1.5 | 253.20 | 325.25 | 17 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.01 | 171.41 | 207.12 | 13 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.023051 | 172.25 | 207.05 | 13 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.053133 | 178.53 | 206.95 | 13 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.122475 | 199.56 | 206.88 | 13 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.282311 | 255.60 | 206.83 | 14 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.5 | 327.17 | 206.80 | 15 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.650743 | 371.44 | 206.79 | 15 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 1 | 464.25 | 206.77 | 15 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 1.5 | 580.79 | 206.76 | 16 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.01 | 175.84 | 211.75 | 13 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.023051 | 176.68 | 211.69 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.053133 | 182.96 | 211.59 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.122475 | 204.24 | 211.51 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.282311 | 260.04 | 211.46 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.5 | 331.60 | 211.43 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.650743 | 375.88 | 211.41 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 1 | 468.44 | 211.41 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 1.5 | 585.23 | 211.40 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.01 | 185.84 | 222.44 | 13 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.023051 | 186.68 | 222.38 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.053133 | 192.96 | 222.28 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.122475 | 214.24 | 222.21 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.282311 | 270.03 | 222.15 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.5 | 341.60 | 222.12 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.650743 | 385.37 | 222.11 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 1 | 477.69 | 222.09 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 1.5 | 593.72 | 222.08 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.01 | 205.09 | 242.85 | 13 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.023051 | 205.93 | 242.82 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.053133 | 212.21 | 242.75 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.122475 | 233.74 | 242.67 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.282311 | 289.28 | 242.62 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.5 | 359.85 | 242.59 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.650743 | 403.62 | 242.57 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 1 | 494.44 | 242.55 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 1.5 | 609.47 | 242.54 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.01 | 232.89 | 270.92 | 14 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.023051 | 233.73 | 270.92 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.053133 | 240.01 | 270.91 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.122475 | 261.54 | 270.88 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.282311 | 316.33 | 270.84 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.5 | 385.65 | 270.82 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.650743 | 428.92 | 270.80 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 1 | 518.74 | 270.79 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 1.5 | 632.78 | 270.77 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.01 | 255.39 | 293.14 | 15 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.023051 | 256.24 | 293.16 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.053133 | 262.51 | 293.20 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.122475 | 283.54 | 293.22 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.282311 | 338.09 | 293.21 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.5 | 406.65 | 293.20 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.650743 | 449.43 | 293.20 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1 | 538.24 | 293.19 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1.5 | 650.78 | 293.18 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.01 | 266.12 | 303.26 | 15 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.023051 | 266.96 | 303.29 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.053133 | 273.24 | 303.36 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.122475 | 294.27 | 303.40 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.282311 | 348.31 | 303.42 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.5 | 416.38 | 303.41 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.650743 | 458.65 | 303.41 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 1 | 546.97 | 303.41 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 1.5 | 659.00 | 303.40 | 10 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.01 | 281.95 | 317.52 | 15 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.023051 | 282.80 | 317.56 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.053133 | 289.08 | 317.66 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.122475 | 310.10 | 317.75 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.282311 | 363.15 | 317.81 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.5 | 429.72 | 317.83 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.650743 | 471.24 | 317.83 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 1 | 558.80 | 317.84 | 10 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 1.5 | 669.84 | 317.84 | 11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.01 | 291.92 | 324.76 | 16 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.023051 | 292.76 | 324.79 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.053133 | 299.04 | 324.91 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.122475 | 319.57 | 325.05 | 9 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.282311 | 371.61 | 325.16 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.5 | 436.68 | 325.20 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.650743 | 477.95 | 325.22 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1 | 563.77 | 325.24 | 11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1.5 | 673.70 | 325.25 | 17 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.01 | 0.01 | 91.39 | 206.96 | 11 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.023051 | 0.023051 | 91.20 | 211.60 | 10 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.053133 | 0.053133 | 91.61 | 222.29 | 11 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.122475 | 0.122475 | 204.22 | 242.75 | 8 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.282311 | 0.282311 | 470.61 | 270.91 | 9 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.5 | 0.5 | 833.53 | 293.20 | 7 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.650743 | 0.650743 | 1084.73 | 303.35 | 8 |
| CLK-CLK-min_pulse_width | rise_constraint | 1 | 1 | 1666.84 | 317.63 | 6 |
| CLK-CLK-min_pulse_width | rise_constraint | 1.5 | 1.5 | 2500.15 | 324.87 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.01 | 0.01 | 96.13 | 207.00 | 11 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 98.24 | 211.68 | 10 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 114.15 | 222.38 | 11 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 204.60 | 242.82 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.74 | 270.92 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.46 | 293.15 | 9 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.93 | 303.27 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 1 | 1 | 1666.68 | 317.52 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.15 | 324.75 | 3 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.01 | 0.01 | 186.74 | 161.02 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 192.00 | 166.68 | 8 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 209.71 | 180.28 | 12 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 256.38 | 212.56 | 14 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.57 | 288.47 | 10 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.59 | 386.75 | 9 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.65 | 445.91 | 8 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1 | 1 | 1666.71 | 565.06 | 9 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.34 | 707.88 | 5 |

Nominal searches: rounds 29, decks 52, sessions 102, transients 4901, ngspice core 744.3 s of which model loads 370.7 s, 0.076 s a transient after loads. The runs that made these 52 decks spent 102 sessions and 4901 transients, ngspice core 744.3 s of which model loads 370.7 s; this run simulated 4901 of those transients.

- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.constraint sha256 a5fbdd54ed8a8fcedde3c99b684e224c2f642ad6b2cccd36846f1e314d64f56e
- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.pulse sha256 2806105097a013d09ead984d5ff9a3a8ee958bb7554843d51c68eb983eb0932d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round1.constraint sha256 592ed88c7c8f9695dacf10715b30e8be3400168c18ca5de5b37d1d80519bd3f7
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.constraint sha256 2aa0178db4b206f0a8cec236aed5de5e42d9e6c2fb3fe2fce2ca044dbaca0fbf
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.pulse sha256 93cf65c557bd4f9f97779660a6c86259edeb7530911fd035cbf45832e0dea8ab
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.constraint sha256 acf107a852f76819fffb8f5133fc401c3c8904a910e342cfc85c2e672eae32ea
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.pulse sha256 5f03cbe8043fe76fe015b2b60400dfca001c7afe9dc9569e642f5295ebc26bba
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.constraint sha256 5712053eb1767ae3a6da1d1745be7cd66d348c415ad9fa7685be6c06cbda1274
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.pulse sha256 d010362fa1b52acb4a62930cb809f6ca259685b634c5ec0138f10f82822013ec
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.constraint sha256 e1763da8bc7f1ab3687245a0388c7d0f3cc4a5dc154f1206f36d0d75a2cd7ee8
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.pulse sha256 de768a108f5e742ab4b97c3a233e38b1c4626f19dffeeebf9104118029a511b4
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.constraint sha256 00648c9a3789f15bece198ec0499a023c836772a759bb1831cf635fbc41b972d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.pulse sha256 8627102ecfe26355de2549ecc8f84a83ada560d074619369630dc88765e5ab99
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.constraint sha256 330c50e7a192d36bf9d027bdcbe94d5a1e9dc3506d2a084cf85649446bfd2202
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.pulse sha256 a1df2574dcc12df228ba896c56f0894d4cc440a11d3bd54e74831a2f460a8b55
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.constraint sha256 7a3b941b8a65ac6e082cafd5025808c03e3713565fc403fc6d9bc9281ae6b38c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.pulse sha256 e39ff23570d6804f6ce6b86cfdc3547654941b6d5a78b07397067bb4188c63b5
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.constraint sha256 a00df62a52b0bf4b027949c6d3ca46cc74f8be0aa19987f9c143309bfe91f607
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.pulse sha256 01cf8fecc63d4d168b9454eec5e37204338232143be8c0e3564f5d6ac368b8e4
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.constraint sha256 1e22be3e649ba11852031aceed020f4c7c0e3fbfbe0568611c62a5ccca0520ef
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.pulse sha256 131741a259bc95746b6d3ed8bef94cf98957b0c3b79911bee60c2c54b9abadf6
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.constraint sha256 fc7f9945aa70476dffafff6f30f8189973accb05df84c167a37348df36004971
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.pulse sha256 78cd1c1fbcb85750476331bf661679c7cce6bd9d1135c6dc568f0c5ce571e013
- sky130_fd_sc_hd__dfrtp_2.tt.check.round12.constraint sha256 03c959914abcfcfcc73857f69181012758533589d0c482741eabfc2458f6cc96
- sky130_fd_sc_hd__dfrtp_2.tt.check.round13.constraint sha256 2a5ee404a4384be66c65284ea8b525470b76b1e192775c0477d9cfd8e94de652
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.constraint sha256 fc6fa57d257a0bcf931491f7640f835ae285e364a0189c7c08843ad41c92254d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.pulse sha256 54e1bbb8d40e5a9b3a0fe8b2348b34bf091393028ace979da1a5ad29fc95d69c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round15.constraint sha256 80a86a56b6fbc2bc2eb512dea25bfda785c29d871e9de047ecdea1311977c559
- sky130_fd_sc_hd__dfrtp_2.tt.check.round16.constraint sha256 357d3be79fa814b385763745e46ff37be419b3768246bb7faf8af33f44bb8050
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round1.constraint sha256 cf2b4b014cef7ad6d78e5b168867f8aee9ea5846c66ca2c05df70cd20a92f5b5
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round1.pulse sha256 394d72913da31d615d52eae90f82e1dc76abd2df128c11da6cb3e986f475bcb1
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round2.constraint sha256 57d3619e378b81f4e8e5828e5ab5421345c8b67c3419854b24a36df9c40fb2ac
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round2.pulse sha256 410da090327ad8d89e3f40d453c988d84007c71c3dfa6309ca0ff859731fae4c
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round3.constraint sha256 77738891b7b6ba05f1210067360e7df70f8fc58ae049483154afb3db6b683fd9
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round3.pulse sha256 ddda3a10ab32086c3736f4d28a3f27ced22c0d4104af245a31564e57a06bab2a
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round4.constraint sha256 484e524f1af3aaedb2959b9fed029fc374f901f4f3f9ad6458c9176a92b14e8d
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round4.pulse sha256 0659d359ab0b5ed8562085559a3899b662dabf7478d47e957eb24d6cfe75a5a5
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round5.constraint sha256 afa130e93eb61d6e0f171166798e5c89b9fefe39150f8a43ff945a37e12ed804
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round5.pulse sha256 53cebe1da379cc931981786a1bdf8bee9c24ea089fdc67ef677507a83a87fc20
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round6.constraint sha256 0362bba92494187877678eb55d33c5dbb4edca6b0bc9630ec0e9aefd0b329647
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round6.pulse sha256 6b0acf8f93b412cb3e29d800dd430bc33423d625f5b197df726a07546103eb86
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round7.constraint sha256 da9f5586e444b78af0e6fab932289a37e1540aec7c8e810a0f03d9394e89be7a
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round7.pulse sha256 7f54a4a78cb59911ae99750a0d7523719066b8f8bf941dfe129cde421c62d4ab
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round8.constraint sha256 2e0375ea798a77e382a6450d8c063c808e8b4df9fe7058f7139ee9646f7191fd
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round8.pulse sha256 b01f978d734f1743c3e2424fabf197f801ca006e5f1ad4bdb609e92b6c5ce861
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round9.constraint sha256 4a11a6321ae5d14689ef397367567307b02b093cd38313697bb50adc1b286dd6
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round9.pulse sha256 bac46a5afcad703187a8f6f979cbe284215a5dc1fbc9b36c9ab162e3c26b0e63
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round10.constraint sha256 840364b20178b8eb084794eb745223190ac9d7fbd893486ee8036e9c2c2977b5
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round10.pulse sha256 d90dde18955d6ebea79ed6646b058ae6b6e9a64a18b36e4ae06af6f7e6296513
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round11.pulse sha256 dbc1c4a92b7b3489ecdfb0dd630b20ec8fb3e0e96ac770c2ef42efffba084c22
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round12.pulse sha256 d97d4635ba1cac724c97da220fdd14c9d9c0b76bc5e71623b793622c27c4eefb
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round13.pulse sha256 562b6b934e663a324af158c1499ce83a6198f545ea12b97e7b7115af5c9ea6f8
