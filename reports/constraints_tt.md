# Constraint searches of sky130_fd_sc_hd__dfrtp_2 at tt

Run record written by ogsigma 0.1.0. The first row and column of each table, its far corner, and both ends of a pulse width are halving searches between a failing and a passing arrival; every other point is searched around the value that they predict. Every search is closed to 0.5 ps, with the output loaded by 4.319059 fF. Steps are transients, the settled one included: 9.04 a search on average over 583 searches.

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
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.5 | 78.66 | 293.19 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.650743 | 85.74 | 293.19 | 10 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1 | 93.98 | 293.20 | 9 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1.5 | 93.20 | 293.21 | 16 |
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
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.5 | 106.76 | 324.84 | 16 |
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
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.5 | 218.19 | 320.35 | 15 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.650743 | 266.11 | 320.35 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1 | 364.49 | 320.37 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1.5 | 485.25 | 320.39 | 16 |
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
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.5 | 205.65 | 342.11 | 16 |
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
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -66.95 | 320.30 | 15 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.650743 | -72.31 | 320.30 | 10 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1 | -76.75 | 320.30 | 10 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -71.32 | 320.30 | 16 |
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
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -104.14 | 342.04 | 16 |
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
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.5 | -165.75 | 293.20 | 15 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.650743 | -209.69 | 293.20 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1 | -298.95 | 293.20 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1.5 | -409.12 | 293.20 | 16 |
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
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.5 | -152.27 | 324.87 | 16 |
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
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.5 | -46.35 | 293.20 | 15 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.650743 | 7.39 | 293.20 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.75 | 42.93 | 293.19 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.87 | 86.15 | 293.19 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1 | 133.05 | 293.19 | 9 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1.5 | 314.17 | 293.18 | 16 |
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
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.5 | -87.95 | 325.20 | 16 |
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
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.5 | 406.88 | 293.20 | 15 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.650743 | 449.43 | 293.20 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1 | 538.24 | 293.19 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1.5 | 651.09 | 293.18 | 16 |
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
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.5 | 436.68 | 325.20 | 16 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.650743 | 477.95 | 325.22 | 8 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1 | 563.77 | 325.24 | 11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1.5 | 673.70 | 325.25 | 17 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.01 | 0.01 | 91.39 | 206.96 | 11 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.023051 | 0.023051 | 91.26 | 211.60 | 11 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.053133 | 0.053133 | 91.85 | 222.29 | 9 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.06 | 0.06 | 100.43 | 224.62 | 5 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.07 | 0.07 | 117.00 | 227.95 | 5 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.08 | 0.08 | 133.52 | 231.14 | 8 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.09 | 0.09 | 150.40 | 234.13 | 6 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.1 | 0.1 | 166.81 | 236.96 | 9 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.122475 | 0.122475 | 204.14 | 242.75 | 6 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.14 | 0.14 | 233.45 | 246.79 | 7 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.16 | 0.16 | 266.97 | 251.01 | 6 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.18 | 0.18 | 300.11 | 254.89 | 7 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.2 | 0.2 | 333.49 | 258.47 | 5 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.22 | 0.22 | 366.86 | 261.81 | 8 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.282311 | 0.282311 | 470.68 | 270.91 | 8 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.5 | 0.5 | 833.58 | 293.20 | 7 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.650743 | 0.650743 | 1084.67 | 303.35 | 8 |
| CLK-CLK-min_pulse_width | rise_constraint | 1 | 1 | 1667.11 | 317.63 | 7 |
| CLK-CLK-min_pulse_width | rise_constraint | 1.5 | 1.5 | 2500.15 | 324.87 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.01 | 0.01 | 96.13 | 207.00 | 11 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 98.20 | 211.68 | 11 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 114.45 | 222.38 | 11 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.06 | 0.06 | 119.15 | 224.71 | 11 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.07 | 0.07 | 126.70 | 228.04 | 11 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.08 | 0.08 | 134.48 | 231.23 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.09 | 0.09 | 150.40 | 234.22 | 6 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.1 | 0.1 | 166.81 | 237.04 | 9 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 204.14 | 242.82 | 6 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.14 | 0.14 | 233.45 | 246.86 | 7 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.16 | 0.16 | 266.97 | 251.06 | 6 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.18 | 0.18 | 300.11 | 254.93 | 7 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.49 | 258.51 | 5 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.86 | 261.84 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.68 | 270.92 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.58 | 293.15 | 7 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.67 | 303.27 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 1 | 1 | 1667.11 | 317.52 | 7 |
| CLK-CLK-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.15 | 324.75 | 3 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.01 | 0.01 | 186.74 | 161.02 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 191.78 | 166.68 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 209.46 | 180.28 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.06 | 0.06 | 213.94 | 183.44 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.07 | 0.07 | 220.50 | 188.05 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.08 | 0.08 | 227.20 | 192.69 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.09 | 0.09 | 233.67 | 197.37 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.1 | 0.1 | 240.77 | 202.03 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 256.23 | 212.56 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.14 | 0.14 | 268.50 | 220.83 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.16 | 0.16 | 286.21 | 230.29 | 12 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.18 | 0.18 | 307.54 | 239.76 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.42 | 249.28 | 6 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.70 | 258.77 | 6 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.82 | 288.47 | 8 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.50 | 386.75 | 9 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.89 | 445.91 | 7 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1 | 1 | 1666.92 | 565.06 | 7 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.34 | 707.88 | 5 |

Nominal searches: rounds 26, decks 41, sessions 44, transients 3019, ngspice core 548.6 s of which model loads 251.7 s, 0.098 s a transient after loads. The runs that made these 41 decks spent 76 sessions and 5272 transients, ngspice core 940.5 s of which model loads 418.4 s; this run simulated 3019 of those transients.

- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.constraint sha256 a5fbdd54ed8a8fcedde3c99b684e224c2f642ad6b2cccd36846f1e314d64f56e
- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.pulse sha256 f92e26970226125b0aef67e423a64a68204452e287cc0b19352494656d28cfdb
- sky130_fd_sc_hd__dfrtp_2.tt.check.round1.constraint sha256 119e3e8781e32e6beab7a9690a3833fdb6811a1625c12319dc248c4342f1f2ff
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.constraint sha256 654f165f757282743234570cee7dd4488ad8df1b796ab0eb572deace29d89260
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.pulse sha256 136d1551c9b42ea3918ca971740ba5c1f911de18bc5cac6b5de8287d7f6ace4d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.constraint sha256 1a4aad6de6fc2d50a04f06a064a5eb42b3a991dafeb607ef1954f61c514bc077
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.pulse sha256 c099f2b0a085a3b14e53b22517eb09c3ea3db126c458a0a3d1069ce5903c24e5
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.constraint sha256 1e3ca2bdbf0cf38bb2b517705fe908e7931bcc77fbbd91c8337e1acbeb6c5bf4
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.pulse sha256 fda10ed970ce98cb8ffc655ccd6e1827e4becb15ecb02f6f74ba7bf98cd61a82
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.constraint sha256 d18dc61d28a0506a0ec402391c7620222a418c64b348de3937a90e6fceca162d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.pulse sha256 923aaf77b03ea6dbfde4a388a4b573fca0ecea8c17b813d5a3df9f299eb5376c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.constraint sha256 b1b1d56aedc149afe60b5186b6dc4ed3b022c9e5552fca0ee3c863afa98fc054
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.pulse sha256 8ad219370d8d89e5ea3257b5256275c7f8bd0bd43395303d850687930254d2c4
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.constraint sha256 2e65a6dc11297f0a610e9dee009c5119436bb0f9bff8f0c3e7405dedd62d409f
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.pulse sha256 230f941e58f0dee4bb27b0359cdf368f89a7629d7a5540333213826233adfb56
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.constraint sha256 fb56e352bc52e7fb30f52c74f50f32359da2033fd2a3b159c9ada9dd69808c85
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.pulse sha256 aa4b23ab7bf9ebbfc4b11decd7566abe89067eb2a1435e3371997523dadc3da0
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.constraint sha256 2ab40a79b09a4ff30228f6260523542a8105fd8d69cf3f457eb20d451f95acc7
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.pulse sha256 3bc2ab46e384aee27bd40e9eda69001275441c0333ec9282499e0d0f53864426
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.constraint sha256 a818a84bfcf22240959f8fd504a8dc16d84f6122f515ca3965563f121c04a767
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.pulse sha256 1f6653f4401db4d8ae91107cbcc28a8e0dc4c90301fc56f7acbb2ee538ba8e6d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.constraint sha256 e371f614af5e85ac3b895493d4dbda3ea881d89d8847ec5bd802e65ed3e2337a
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.pulse sha256 a24741823f18d36a975c48e7996d92e1fd2dbdabe87ea51fc863566ac7e27e1c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round12.constraint sha256 9acf11256922ff0421411c7a0ea66ec45fd05046eeabe7dc1e5345a23a61b015
- sky130_fd_sc_hd__dfrtp_2.tt.check.round12.pulse sha256 b48c5e59467d34fc44b3d4910a0f03b1a787e5cf5ee9a88b5f98d880bb45a19c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round13.constraint sha256 a59788e8f99bae429e204f359f57c2a9aed994e06a239df8571ad609c2e8436f
- sky130_fd_sc_hd__dfrtp_2.tt.check.round13.pulse sha256 443785140f4e114c3d5d86c71f72e484bd4fb7d384f160d6661be677f039ac2d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.constraint sha256 d4eb04d3cf2c4a776425444e80f008ad4789e493a91dd0d58c78e5dccc64379b
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.pulse sha256 54e1bbb8d40e5a9b3a0fe8b2348b34bf091393028ace979da1a5ad29fc95d69c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round15.constraint sha256 9626c59e9c2e0383c1704d8bbb4af42076c2ac1c69d9af7ea85996372a94948f
- sky130_fd_sc_hd__dfrtp_2.tt.check.round16.constraint sha256 357d3be79fa814b385763745e46ff37be419b3768246bb7faf8af33f44bb8050
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round1.constraint sha256 5a1a4ecfd94a27b63d28096bfa8ca2eb19596b65a9ab6b092c7ad1d8de514d7c
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round2.constraint sha256 4013988886ce0ce7c3080f06f95002bda6fcc07614fc81456ecaf4bef7b45d3e
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round3.constraint sha256 7e2747d12b7774b4aba1d01e5340872bb0c9c828a8ca614955bebb0fae04e41b
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round4.constraint sha256 2198f1ed7a631a89778b12b08aa9b4e4b25dc3c59ad500ace4bccb4acf19cd2d
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round5.constraint sha256 4029304ec0576942d822fb07516e678149ca551ae54e2f3815e6ae84ccc332aa
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round6.constraint sha256 970f9830d6cf15c9124ea9c854003e3c61e21f6ada45532b794cc71708dcf91a
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round7.constraint sha256 5de7c6154041aee8d5b3a41c49e29647872c19b55fc608ed8d90c14353c24b5f
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round8.constraint sha256 0d3bc9bd4fc7c813dcf8ac76ff72128508735a45441ca9834419c13cd4e4c3a8
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round9.constraint sha256 58d6c888fe98818048212edf1969da898a47f4079cff65d8e306b2fe9264f007
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round10.constraint sha256 b21557575f57ffacc7f507674eaaa9492a9b16f7771fc2d079081e9e72b43954

## Local sigma

400 samples a point on the `tt_mm` models. Each sample measures its own settled delay, and its search is placed on the pushout curve of the point's nominal search. Mean shift is the sample mean less the nominal value, both passing ends of brackets of up to 0.5 ps, so it reads to about half that; sigma is the sample standard deviation with n - 1; mean steps are transients a sample, the settled one included.

| arc | table | related (ns) | constrained (ns) | nominal (ps) | mean shift (ps) | sigma (ps) | mean steps | most steps |
|---|---|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.01 | 38.06 | +0.344 | 3.264 | 4.26 | 7 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.5 | 123.66 | +0.226 | 27.991 | 5.43 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1.5 | 152.38 | +0.431 | 77.322 | 6.55 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.01 | 10.48 | -0.305 | 25.693 | 6.30 | 12 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.5 | 78.66 | -0.411 | 38.834 | 6.45 | 15 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1.5 | 93.20 | +0.165 | 82.439 | 7.03 | 14 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.01 | 43.92 | -2.066 | 68.929 | 8.23 | 16 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.5 | 106.76 | -2.080 | 75.850 | 8.19 | 17 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1.5 | 116.66 | -1.155 | 106.222 | 8.95 | 19 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.01 | 82.51 | +0.653 | 5.733 | 4.28 | 7 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.5 | 287.65 | +1.364 | 10.060 | 4.86 | 8 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1.5 | 551.40 | +4.853 | 27.284 | 5.57 | 10 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.01 | 16.40 | -0.651 | 26.641 | 8.71 | 20 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.5 | 218.19 | +0.160 | 27.970 | 6.12 | 14 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1.5 | 485.25 | +3.904 | 36.609 | 5.75 | 12 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.01 | 6.42 | -2.851 | 72.188 | 9.09 | 17 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.5 | 205.65 | -1.847 | 72.627 | 9.21 | 22 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1.5 | 473.06 | +1.559 | 76.012 | 8.22 | 23 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.01 | -21.11 | +0.132 | 2.149 | 4.42 | 9 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.5 | -93.29 | +1.307 | 25.927 | 6.14 | 12 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1.5 | -98.66 | +2.928 | 71.380 | 6.82 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.01 | -5.11 | -0.384 | 24.086 | 7.13 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -66.95 | +0.770 | 35.778 | 7.19 | 13 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -71.32 | +2.217 | 75.755 | 8.63 | 19 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.01 | -44.60 | -1.400 | 65.053 | 8.95 | 15 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -104.14 | -0.053 | 70.650 | 8.93 | 15 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1.5 | -108.33 | +1.446 | 97.588 | 8.89 | 17 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.01 | -39.45 | +0.051 | 2.821 | 4.26 | 6 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.5 | -227.16 | -0.758 | 8.565 | 4.42 | 8 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1.5 | -447.00 | -4.454 | 25.928 | 4.83 | 14 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.01 | 25.54 | -0.576 | 24.108 | 5.04 | 13 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.5 | -165.75 | -1.489 | 25.109 | 4.97 | 14 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1.5 | -409.12 | -4.778 | 33.554 | 5.29 | 14 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.01 | 36.15 | -1.065 | 64.694 | 6.54 | 19 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.5 | -152.27 | -1.705 | 63.544 | 5.95 | 13 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1.5 | -398.07 | -4.817 | 64.730 | 6.25 | 17 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.01 | -99.73 | +0.090 | 3.938 | 4.18 | 5 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.5 | 70.70 | -0.966 | 26.159 | 4.61 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 1.5 | 485.85 | -2.191 | 77.300 | 4.92 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.01 | -195.17 | +0.659 | 31.353 | 4.67 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.5 | -46.35 | +0.298 | 45.750 | 4.60 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1.5 | 314.17 | -0.370 | 96.071 | 4.81 | 7 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.01 | -229.07 | +1.494 | 85.240 | 5.36 | 10 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.5 | -87.95 | +2.506 | 102.076 | 4.89 | 8 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 1.5 | 253.20 | +6.004 | 158.445 | 4.75 | 6 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.01 | 171.41 | -0.132 | 6.384 | 6.83 | 16 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.5 | 327.17 | +0.233 | 10.421 | 9.79 | 19 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 1.5 | 580.79 | +0.993 | 29.339 | 12.84 | 21 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.01 | 255.39 | +0.409 | 27.477 | 6.91 | 19 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.5 | 406.88 | +0.385 | 29.028 | 9.11 | 20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1.5 | 651.09 | +1.157 | 41.025 | 12.96 | 21 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.01 | 291.92 | +2.112 | 74.200 | 6.84 | 21 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.5 | 436.68 | +2.249 | 74.756 | 9.75 | 21 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1.5 | 673.70 | +3.142 | 80.825 | 13.18 | 22 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.01 | 0.01 | 91.39 | +1.089 | 6.044 | 5.10 | 9 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.023051 | 0.023051 | 91.26 | +0.901 | 6.131 | 4.77 | 9 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.053133 | 0.053133 | 91.85 | +1.612 | 4.899 | 4.73 | 8 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.06 | 0.06 | 100.43 | +0.091 | 1.534 | 4.49 | 10 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.07 | 0.07 | 117.00 | -0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.08 | 0.08 | 133.52 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.09 | 0.09 | 150.40 | -0.391 | 0.000 | 4.00 | 4 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.1 | 0.1 | 166.81 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.122475 | 0.122475 | 204.14 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.14 | 0.14 | 233.45 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.16 | 0.16 | 266.97 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.18 | 0.18 | 300.11 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.2 | 0.2 | 333.49 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.22 | 0.22 | 366.86 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.282311 | 0.282311 | 470.68 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.5 | 0.5 | 833.58 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.650743 | 0.650743 | 1084.67 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | rise_constraint | 1 | 1 | 1667.11 | -0.391 | 0.000 | 4.00 | 4 |
| CLK-CLK-min_pulse_width | rise_constraint | 1.5 | 1.5 | 2500.15 | -0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.01 | 0.01 | 96.13 | +0.268 | 3.183 | 4.30 | 7 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 98.20 | +0.489 | 3.088 | 4.30 | 7 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 114.45 | +0.162 | 3.022 | 4.55 | 9 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.06 | 0.06 | 119.15 | +0.313 | 3.030 | 5.00 | 10 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.07 | 0.07 | 126.70 | +0.232 | 3.076 | 5.22 | 13 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.08 | 0.08 | 134.48 | +1.045 | 2.332 | 4.80 | 10 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.09 | 0.09 | 150.40 | -0.379 | 0.109 | 4.02 | 8 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.1 | 0.1 | 166.81 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 204.14 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.14 | 0.14 | 233.45 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.16 | 0.16 | 266.97 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.18 | 0.18 | 300.11 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.49 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.86 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.68 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.58 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.67 | +0.000 | 0.000 | 3.00 | 3 |
| CLK-CLK-min_pulse_width | fall_constraint | 1 | 1 | 1667.11 | -0.391 | 0.000 | 4.00 | 4 |
| CLK-CLK-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.15 | -0.000 | 0.000 | 3.00 | 3 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.01 | 0.01 | 186.74 | +0.026 | 6.638 | 10.00 | 10 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 191.78 | +0.349 | 6.632 | 10.00 | 10 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 209.46 | +0.244 | 6.719 | 10.00 | 10 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.06 | 0.06 | 213.94 | +0.142 | 6.742 | 10.00 | 10 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.07 | 0.07 | 220.50 | +0.099 | 6.781 | 9.99 | 10 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.08 | 0.08 | 227.20 | +0.062 | 6.814 | 11.00 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.09 | 0.09 | 233.67 | +0.384 | 6.831 | 11.00 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.1 | 0.1 | 240.77 | +0.193 | 6.772 | 9.83 | 12 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 256.23 | +1.112 | 6.360 | 9.73 | 12 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.14 | 0.14 | 268.50 | +2.954 | 5.813 | 9.36 | 12 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.16 | 0.16 | 286.21 | +3.190 | 5.607 | 5.69 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.18 | 0.18 | 307.54 | +1.619 | 5.752 | 4.67 | 12 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.42 | +1.323 | 2.773 | 5.58 | 11 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.70 | +0.181 | 0.317 | 6.02 | 10 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.82 | -0.000 | 0.000 | 8.00 | 8 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.50 | -0.000 | 0.000 | 3.00 | 3 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.89 | -0.000 | 0.000 | 3.00 | 3 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1 | 1 | 1666.92 | +0.000 | 0.000 | 3.00 | 3 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.34 | -0.000 | 0.000 | 3.00 | 3 |

Monte Carlo searches: rounds 22, decks 36, sessions 105, transients 242491, ngspice core 25671.2 s of which model loads 485.6 s, 0.104 s a transient after loads. The runs that made these 36 decks spent 111 sessions and 264091 transients, ngspice core 29001.2 s of which model loads 511.6 s; this run simulated 242491 of those transients.

- CLK-D-setup_rising: seeds 100810000 to 100810399
- CLK-D-hold_rising: seeds 101210000 to 101210399
- CLK-RESET_B-recovery_rising: seeds 101610000 to 101610399
- CLK-RESET_B-removal_rising: seeds 102010000 to 102010399
- CLK-CLK-min_pulse_width: seeds 102410000 to 102410399
- RESET_B-RESET_B-min_pulse_width: seeds 102810000 to 102810399
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.settled.constraint sha256 f5aad506c64ec3e885ef69b8db746f8e17f5209b698284c24b400054acc3a6c3
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.settled.pulse sha256 543dd7bf16a5fbc80db5a2c3ba354b019ceb5d59568104acffafc35f80a807a7
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round1.constraint sha256 8838e8e06b15cd689f66f038cebb604be0d2fedb3cd268c9d9d54d26e255f189
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round1.pulse sha256 d2d1c4070708053c5315d198e8cde07cb28d72c4890e16c8fee6c2c708e203f8
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round2.constraint sha256 db1960f466104e7e99e12efe82411de1f721b55bd39e72d1df4f68f54b8755eb
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round2.pulse sha256 5774751920e32efa33ca017a13eac26e78059fa3514625f2dd6674f926e7556d
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round3.constraint sha256 a679827b98113891e0cfdd1c5097192c31035a2e6f476a0716080ca3b2b94af1
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round3.pulse sha256 f4f10f10bf440d3da5cdaf171755d05b24e9f9cabca7cb7d1deb10d6b82da2d2
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round4.constraint sha256 02ced359fff41b0a6c61d7c8d5a5aa59db8e02a63d8853853381b913999c812f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round4.pulse sha256 6f4db85ab709cf95debb9f89a9b2aec2d0fa81d958f1e5e3e991e47dbf43d5e7
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round5.constraint sha256 027d3c390b9143c96197a647db8e881f128e7f3728fd0c52035a44295b1499ef
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round5.pulse sha256 7680db60f8bfaca6fd084b91bd4f036e3aa6e3a7cb82c8b7486456aad7b6182b
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round6.constraint sha256 2dfcadd3136f28b586374153cfcabac3a8ecdae9ea73f7c6a224acd8def205b1
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round6.pulse sha256 b7cdb1b6fb23003476dba3fa5498803b866f61457be091ecda08a9eeeb5f67cc
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round7.constraint sha256 6b0686fc6f8d707ef71cf8650c55a5a533bc51155bbc4fa15bed09304a1d3f52
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round7.pulse sha256 d68e6c1aec7fef07a1e2eda4636c2714cb4a1f96aa9951345ce044f1cee67ad8
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round8.constraint sha256 e4ee2b56521ca7cbdcd32b59c8bc0a85d2c6b96811945b5cd4710209da3d6c01
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round8.pulse sha256 806a2f2e8341787afc8293c84aca8adb1ed8b0e0bbcd035136a380e06ebb272f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round9.constraint sha256 9b899035d37feed67890176cde6e6064c18464f04452698e577cf0fc8b09e346
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round9.pulse sha256 b10c747e49e449496fa8ea15071958ca8526ab10bfec0b483d3f7a7718348ac6
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round10.constraint sha256 6ceb878cae84bdfeb249819c81f59c9be56b2ddfc65101eeaa68b13ddefd0cb0
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round10.pulse sha256 58ec43704dead0a9dc68510f14decdcd6b03406afc2441757ee0599bf90c2ff5
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round11.constraint sha256 965162e4268458fb1a4d7734a9988c8f513801c3b5baf26b2f7a43284e991835
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round11.pulse sha256 cfc9c21e738460e00ce71d61d56cb4613e604e29bcf0ee4ebeb4cc2b56f95b81
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round12.constraint sha256 cdd403ae989b03a11deef89bf4bf730db7d4cfc719788efa214e1c980ad290da
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round12.pulse sha256 1b13ce1da2ecbe02e4485192cc02a276a3a2bd0d227ba0c5d9a15b099228294b
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round13.constraint sha256 26be3ecca8509f605e0f51a628c875ca3c5ea4228a7611a77d3fc1d69653ea18
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round14.constraint sha256 93bf493e697555b8c216daa1a844f711409e34fd455b8e739a90587f8b95b6a6
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round15.constraint sha256 8eda9ce103af6cdd522f64772cbb0eb099c03ccf657473a53eabddd59dbb2e36
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round16.constraint sha256 fcaae68e185358e569a4f195b5b3924975620267ef03499280f98ee731c2879c
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round17.constraint sha256 cd8aadacf165c7bb346c8fca7022eafe070b97440970804e547f5b9ba3db67de
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round18.constraint sha256 63d9b71091315a01f84912367e51576c88069e40e5122c77b4cd9b7ae8ef3cca
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round19.constraint sha256 057b76afe4d5802424eac0a5ce07b2ffdd16f22a431ba4ff2feece011a2d52e5
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round20.constraint sha256 6313aa0618ec163a95f0cae0901956ca83e781baafa7d2358f9988525b0d88f4
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round21.constraint sha256 83788c1db6f0e32e886901cf2ae6a8eff3826b75b59e67b8dbe79bd86dac2c79
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round22.constraint sha256 4ba62c28f83569e91a1e4d4c6bc15a817f2c74f6f86b46595932449b51660636
