# Constraint searches of sky130_fd_sc_hd__dfrtp_2 at tt

Run record written by ogsigma 0.1.0. The first row and column of each table, its far corner, and both ends of a pulse width are halving searches between a failing and a passing arrival; every other point is searched around the value that they predict. Every search is closed to 0.5 ps, with the output loaded by 4.319059 fF. Steps are transients: the search steps, and the settled transient shared by the points of a table row at one related transition and counted in each by its share. They come to 9.59 a search on average over 583 searches.

| arc | table | related (ns) | constrained (ns) | value (ps) | settled delay (ps) | steps |
|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.01 | 38.06 | 207.05 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.023051 | 42.76 | 207.05 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.053133 | 52.55 | 207.05 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.122475 | 71.90 | 207.05 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.282311 | 100.58 | 207.05 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.5 | 123.66 | 207.05 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.650743 | 134.05 | 207.05 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1 | 147.82 | 207.05 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1.5 | 152.38 | 207.05 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.01 | 32.90 | 211.69 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.023051 | 37.60 | 211.69 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.053133 | 47.64 | 211.69 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.122475 | 66.81 | 211.69 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.282311 | 95.77 | 211.69 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.5 | 118.52 | 211.69 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.650743 | 128.67 | 211.69 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 1 | 142.13 | 211.69 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 1.5 | 146.92 | 211.69 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.01 | 26.10 | 222.38 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.023051 | 30.56 | 222.38 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.053133 | 40.57 | 222.38 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.122475 | 58.95 | 222.38 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.282311 | 85.97 | 222.38 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.5 | 107.97 | 222.38 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.650743 | 118.04 | 222.38 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 1 | 130.85 | 222.38 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 1.5 | 135.19 | 222.38 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.01 | 18.43 | 242.82 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.023051 | 22.89 | 242.82 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.053133 | 32.66 | 242.82 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.122475 | 49.90 | 242.82 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.282311 | 74.56 | 242.82 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.5 | 94.38 | 242.82 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.650743 | 103.11 | 242.82 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 1 | 114.17 | 242.82 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 1.5 | 116.88 | 242.82 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.01 | 11.54 | 270.92 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.023051 | 15.99 | 270.92 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.053133 | 25.44 | 270.92 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.122475 | 41.80 | 270.92 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.282311 | 64.70 | 270.92 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.5 | 82.59 | 270.92 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.650743 | 90.33 | 270.92 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 1 | 99.74 | 270.92 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 1.5 | 99.85 | 270.92 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.01 | 10.48 | 293.16 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.023051 | 14.94 | 293.16 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.053133 | 24.06 | 293.16 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.122475 | 39.95 | 293.16 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.282311 | 61.77 | 293.16 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.5 | 78.66 | 293.16 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.650743 | 85.75 | 293.16 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1 | 94.00 | 293.16 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1.5 | 93.20 | 293.16 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.01 | 12.55 | 303.29 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.023051 | 17.00 | 303.29 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.053133 | 26.02 | 303.29 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.122475 | 41.68 | 303.29 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.282311 | 63.16 | 303.29 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.5 | 79.32 | 303.29 | 10.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.650743 | 86.27 | 303.29 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 1 | 93.95 | 303.29 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 1.5 | 92.67 | 303.29 | 11.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.01 | 22.67 | 317.56 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.023051 | 26.98 | 317.56 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.053133 | 35.62 | 317.56 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.122475 | 50.65 | 317.56 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.282311 | 71.71 | 317.56 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.5 | 87.16 | 317.56 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.650743 | 93.63 | 317.56 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 1 | 100.43 | 317.56 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 1.5 | 98.80 | 317.56 | 10.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.01 | 43.92 | 324.78 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.023051 | 47.96 | 324.78 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.053133 | 56.50 | 324.78 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.122475 | 71.43 | 324.78 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.282311 | 91.72 | 324.78 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.5 | 106.76 | 324.78 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.650743 | 112.44 | 324.78 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1 | 118.80 | 324.78 | 11.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1.5 | 116.66 | 324.78 | 17.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.01 | 82.51 | 238.74 | 12.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.023051 | 87.92 | 238.74 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.053133 | 101.27 | 238.74 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.122475 | 133.65 | 238.74 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.282311 | 205.85 | 238.74 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.5 | 287.65 | 238.74 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.650743 | 336.11 | 238.74 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1 | 434.03 | 238.74 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1.5 | 551.40 | 238.74 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.01 | 76.86 | 243.42 | 12.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.023051 | 82.19 | 243.42 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.053133 | 95.66 | 243.42 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.122475 | 128.07 | 243.42 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.282311 | 200.39 | 243.42 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.5 | 282.20 | 243.42 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.650743 | 330.77 | 243.42 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 1 | 428.58 | 243.42 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 1.5 | 546.28 | 243.42 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.01 | 67.17 | 254.24 | 12.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.023051 | 72.58 | 254.24 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.053133 | 86.15 | 254.24 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.122475 | 118.43 | 254.24 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.282311 | 190.76 | 254.24 | 4.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.5 | 272.06 | 254.24 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.650743 | 320.21 | 254.24 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 1 | 417.73 | 254.24 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 1.5 | 535.56 | 254.24 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.01 | 52.08 | 274.06 | 12.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.023051 | 57.18 | 274.06 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.053133 | 70.63 | 274.06 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.122475 | 103.03 | 274.06 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.282311 | 175.03 | 274.06 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.5 | 256.08 | 274.06 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.650743 | 304.24 | 274.06 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 1 | 401.84 | 274.06 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 1.5 | 520.56 | 274.06 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.01 | 31.36 | 300.30 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.023051 | 36.78 | 300.30 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.053133 | 50.13 | 300.30 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.122475 | 82.76 | 300.30 | 4.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.282311 | 153.90 | 300.30 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.5 | 234.36 | 300.30 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.650743 | 282.69 | 300.30 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 1 | 380.78 | 300.30 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 1.5 | 500.68 | 300.30 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.01 | 16.40 | 320.31 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.023051 | 21.81 | 320.31 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.053133 | 35.51 | 320.31 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.122475 | 67.95 | 320.31 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.282311 | 137.76 | 320.31 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.5 | 218.19 | 320.31 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.650743 | 266.12 | 320.31 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1 | 364.50 | 320.31 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1.5 | 485.25 | 320.31 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.01 | 9.91 | 328.96 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.023051 | 15.57 | 328.96 | 4.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.053133 | 29.31 | 328.96 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.122475 | 61.92 | 328.96 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.282311 | 131.34 | 328.96 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.5 | 211.15 | 328.96 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.650743 | 259.27 | 328.96 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 1 | 357.66 | 328.96 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 1.5 | 478.77 | 328.96 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.01 | 3.78 | 339.80 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.023051 | 9.19 | 339.80 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.053133 | 22.99 | 339.80 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.122475 | 55.73 | 339.80 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.282311 | 124.55 | 339.80 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.5 | 203.89 | 339.80 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.650743 | 251.84 | 339.80 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 1 | 350.13 | 339.80 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 1.5 | 471.48 | 339.80 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.01 | 6.42 | 342.09 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.023051 | 11.83 | 342.09 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.053133 | 26.00 | 342.09 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.122475 | 58.44 | 342.09 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.282311 | 126.60 | 342.09 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.5 | 205.65 | 342.09 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.650743 | 253.47 | 342.09 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1 | 351.66 | 342.09 | 5.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1.5 | 473.06 | 342.09 | 17.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.01 | -21.11 | 238.75 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.023051 | -25.72 | 238.75 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.053133 | -35.84 | 238.75 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.122475 | -53.46 | 238.75 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.282311 | -76.79 | 238.75 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.5 | -93.29 | 238.75 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.650743 | -99.38 | 238.75 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1 | -104.37 | 238.75 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1.5 | -98.66 | 238.75 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.01 | -17.94 | 243.41 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.023051 | -22.55 | 243.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.053133 | -32.67 | 243.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.122475 | -49.90 | 243.41 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.282311 | -72.71 | 243.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.5 | -88.85 | 243.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.650743 | -94.99 | 243.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1 | -100.15 | 243.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1.5 | -94.37 | 243.41 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.01 | -12.88 | 254.22 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.023051 | -17.48 | 254.22 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.053133 | -27.18 | 254.22 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.122475 | -43.81 | 254.22 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.282311 | -65.98 | 254.22 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.5 | -81.62 | 254.22 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.650743 | -87.41 | 254.22 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1 | -92.44 | 254.22 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1.5 | -86.66 | 254.22 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.01 | -7.83 | 274.06 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.023051 | -12.19 | 274.06 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.053133 | -21.77 | 274.06 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.122475 | -37.35 | 274.06 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.282311 | -58.40 | 274.06 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.5 | -73.30 | 274.06 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.650743 | -79.05 | 274.06 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1 | -83.89 | 274.06 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1.5 | -77.92 | 274.06 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.01 | -3.61 | 300.29 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.023051 | -7.96 | 300.29 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.053133 | -17.21 | 300.29 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.122475 | -32.63 | 300.29 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.282311 | -52.27 | 300.29 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.5 | -66.78 | 300.29 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.650743 | -72.07 | 300.29 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1 | -76.83 | 300.29 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1.5 | -71.13 | 300.29 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.01 | -5.11 | 320.30 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.023051 | -9.46 | 320.30 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.053133 | -18.33 | 320.30 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.122475 | -33.35 | 320.30 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.282311 | -53.03 | 320.30 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -66.95 | 320.30 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.650743 | -72.31 | 320.30 | 9.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1 | -76.75 | 320.30 | 9.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -71.32 | 320.30 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.01 | -8.58 | 328.94 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.023051 | -12.91 | 328.94 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.053133 | -21.70 | 328.94 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.122475 | -36.68 | 328.94 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.282311 | -55.81 | 328.94 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.5 | -69.62 | 328.94 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.650743 | -75.10 | 328.94 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1 | -79.40 | 328.94 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1.5 | -74.28 | 328.94 | 9.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.01 | -20.78 | 339.77 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.023051 | -25.14 | 339.77 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.053133 | -33.76 | 339.77 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.122475 | -48.23 | 339.77 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.282311 | -67.35 | 339.77 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.5 | -81.20 | 339.77 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.650743 | -86.32 | 339.77 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 1 | -90.46 | 339.77 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 1.5 | -85.65 | 339.77 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.01 | -44.60 | 342.04 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.023051 | -48.77 | 342.04 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.053133 | -57.20 | 342.04 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.122475 | -71.43 | 342.04 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.282311 | -90.63 | 342.04 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -104.14 | 342.04 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.650743 | -108.97 | 342.04 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1 | -113.16 | 342.04 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1.5 | -108.33 | 342.04 | 17.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.01 | -39.45 | 206.96 | 12.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.023051 | -44.56 | 206.96 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.053133 | -58.12 | 206.96 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.122475 | -90.79 | 206.96 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.282311 | -157.18 | 206.96 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.5 | -227.16 | 206.96 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.650743 | -268.10 | 206.96 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1 | -349.02 | 206.96 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1.5 | -447.00 | 206.96 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.01 | -34.99 | 211.60 | 12.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.023051 | -40.43 | 211.60 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.053133 | -53.88 | 211.60 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.122475 | -86.40 | 211.60 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.282311 | -153.12 | 211.60 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.5 | -223.18 | 211.60 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.650743 | -264.44 | 211.60 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 1 | -346.44 | 211.60 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 1.5 | -444.96 | 211.60 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.01 | -26.10 | 222.29 | 12.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.023051 | -31.47 | 222.29 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.053133 | -44.75 | 222.29 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.122475 | -77.27 | 222.29 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.282311 | -144.34 | 222.29 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.5 | -215.36 | 222.29 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.650743 | -257.46 | 222.29 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 1 | -341.54 | 222.29 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 1.5 | -442.66 | 222.29 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.01 | -11.52 | 242.75 | 12.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.023051 | -17.06 | 242.75 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.053133 | -30.27 | 242.75 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.122475 | -62.46 | 242.75 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.282311 | -129.47 | 242.75 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.5 | -201.66 | 242.75 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.650743 | -244.64 | 242.75 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 1 | -331.17 | 242.75 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 1.5 | -436.87 | 242.75 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.01 | 9.37 | 270.91 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.023051 | 3.64 | 270.91 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.053133 | -10.18 | 270.91 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.122475 | -42.47 | 270.91 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.282311 | -108.92 | 270.91 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.5 | -181.32 | 270.91 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.650743 | -225.01 | 270.91 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 1 | -313.46 | 270.91 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 1.5 | -421.89 | 270.91 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.01 | 25.54 | 293.20 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.023051 | 19.69 | 293.20 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.053133 | 5.73 | 293.20 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.122475 | -27.06 | 293.20 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.282311 | -93.45 | 293.20 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.5 | -165.75 | 293.20 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.650743 | -209.69 | 293.20 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1 | -298.95 | 293.20 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1.5 | -409.12 | 293.20 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.01 | 32.03 | 303.35 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.023051 | 26.23 | 303.35 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.053133 | 12.02 | 303.35 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.122475 | -20.85 | 303.35 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.282311 | -86.86 | 303.35 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.5 | -159.41 | 303.35 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.650743 | -203.27 | 303.35 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 1 | -292.79 | 303.35 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 1.5 | -403.57 | 303.35 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.01 | 38.73 | 317.63 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.023051 | 33.05 | 317.63 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.053133 | 18.96 | 317.63 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.122475 | -13.78 | 317.63 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.282311 | -79.75 | 317.63 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.5 | -152.21 | 317.63 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.650743 | -196.04 | 317.63 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 1 | -285.83 | 317.63 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 1.5 | -397.45 | 317.63 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.01 | 36.15 | 324.87 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.023051 | 30.47 | 324.87 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.053133 | 16.64 | 324.87 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.122475 | -15.51 | 324.87 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.282311 | -80.47 | 324.87 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.5 | -152.27 | 324.87 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.650743 | -196.35 | 324.87 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1 | -286.15 | 324.87 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1.5 | -398.07 | 324.87 | 17.11 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.01 | -99.73 | 207.12 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.023051 | -95.70 | 207.05 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.053133 | -89.09 | 206.95 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.122475 | -72.82 | 206.88 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.282311 | -16.58 | 206.83 | 14.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.5 | 70.70 | 206.80 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.650743 | 132.73 | 206.79 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.75 | 173.79 | 206.78 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.87 | 223.53 | 206.78 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 1 | 277.70 | 206.77 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 1.5 | 485.85 | 206.76 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.01 | -104.97 | 211.75 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.023051 | -101.19 | 211.69 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.053133 | -94.48 | 211.59 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.122475 | -78.18 | 211.51 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.282311 | -22.59 | 211.46 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.5 | 63.89 | 211.43 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.650743 | 125.43 | 211.41 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.75 | 166.34 | 211.42 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 0.87 | 215.69 | 211.41 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 1 | 269.28 | 211.41 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.023051 | 1.5 | 476.01 | 211.40 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.01 | -116.93 | 222.44 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.023051 | -113.22 | 222.38 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.053133 | -106.23 | 222.28 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.122475 | -90.02 | 222.21 | 14.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.282311 | -35.92 | 222.15 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.5 | 48.97 | 222.12 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.650743 | 109.25 | 222.11 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.75 | 149.12 | 222.10 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.87 | 197.56 | 222.10 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 1 | 250.19 | 222.09 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 1.5 | 453.06 | 222.08 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.01 | -139.64 | 242.85 | 13.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.023051 | -136.06 | 242.82 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.053133 | -129.05 | 242.75 | 14.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.122475 | -113.01 | 242.67 | 14.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.282311 | -60.89 | 242.62 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.5 | 20.76 | 242.59 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.650743 | 78.97 | 242.57 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.75 | 117.51 | 242.57 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.87 | 164.44 | 242.56 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 1 | 215.31 | 242.55 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 1.5 | 411.26 | 242.54 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.01 | -170.52 | 270.92 | 14.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.023051 | -167.20 | 270.92 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.053133 | -160.53 | 270.91 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.122475 | -144.57 | 270.88 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.282311 | -94.75 | 270.84 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.5 | -16.98 | 270.82 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.650743 | 38.55 | 270.80 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.75 | 75.59 | 270.80 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 0.87 | 120.18 | 270.79 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 1 | 168.71 | 270.79 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.282311 | 1.5 | 356.09 | 270.77 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.01 | -195.17 | 293.14 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.023051 | -191.72 | 293.16 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.053133 | -185.00 | 293.20 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.122475 | -169.25 | 293.22 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.282311 | -121.37 | 293.21 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.5 | -46.35 | 293.20 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.650743 | 7.39 | 293.20 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.75 | 42.93 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.87 | 86.15 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1 | 133.05 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1.5 | 314.17 | 293.18 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.01 | -206.36 | 303.26 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.023051 | -202.81 | 303.29 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.053133 | -196.07 | 303.36 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.122475 | -180.61 | 303.40 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.282311 | -133.41 | 303.42 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.5 | -59.65 | 303.41 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.650743 | -6.71 | 303.41 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.75 | 28.31 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 0.87 | 70.84 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 1 | 116.99 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.650743 | 1.5 | 295.51 | 303.40 | 10.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.01 | -211.96 | 308.41 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.023051 | -208.42 | 308.44 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.053133 | -201.70 | 308.52 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.122475 | -186.30 | 308.58 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.282311 | -139.52 | 308.61 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.5 | -66.38 | 308.61 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.650743 | -13.96 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.75 | 20.86 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 0.87 | 63.04 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 1 | 108.83 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.75 | 1.5 | 285.93 | 308.61 | 10.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.01 | -217.24 | 313.39 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.023051 | -213.81 | 313.42 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.053133 | -207.12 | 313.51 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.122475 | -191.54 | 313.59 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.282311 | -145.44 | 313.63 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.5 | -72.91 | 313.64 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.650743 | -20.89 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.75 | 13.63 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 0.87 | 55.47 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 1 | 100.90 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.87 | 1.5 | 276.59 | 313.64 | 10.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.01 | -221.50 | 317.52 | 15.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.023051 | -218.25 | 317.56 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.053133 | -211.83 | 317.66 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.122475 | -196.07 | 317.75 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.282311 | -150.37 | 317.81 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.5 | -78.36 | 317.83 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.650743 | -26.70 | 317.83 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.75 | 7.56 | 317.84 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 0.87 | 49.09 | 317.84 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 1 | 94.44 | 317.84 | 8.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1 | 1.5 | 268.68 | 317.84 | 10.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.01 | -229.07 | 324.76 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.023051 | -225.58 | 324.79 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.053133 | -219.08 | 324.91 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.122475 | -203.82 | 325.05 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.282311 | -159.04 | 325.16 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.5 | -87.95 | 325.20 | 16.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.650743 | -37.47 | 325.22 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.75 | -3.79 | 325.23 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.87 | 37.09 | 325.23 | 9.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 1 | 81.64 | 325.24 | 10.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 1.5 | 253.20 | 325.25 | 17.00 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.01 | 171.41 | 207.12 | 12.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.023051 | 172.25 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.053133 | 178.53 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.122475 | 199.56 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.282311 | 255.60 | 207.12 | 14.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.5 | 327.17 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.650743 | 371.44 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 1 | 464.25 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 1.5 | 580.79 | 207.12 | 16.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.01 | 175.84 | 211.75 | 12.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.023051 | 176.68 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.053133 | 182.96 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.122475 | 204.24 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.282311 | 260.04 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.5 | 331.60 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 0.650743 | 375.88 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 1 | 468.44 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.023051 | 1.5 | 585.23 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.01 | 185.84 | 222.44 | 12.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.023051 | 186.68 | 222.44 | 8.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.053133 | 193.21 | 222.44 | 13.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.122475 | 214.29 | 222.44 | 14.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.282311 | 270.03 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.5 | 341.37 | 222.44 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.650743 | 385.37 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 1 | 477.69 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 1.5 | 593.80 | 222.44 | 16.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.01 | 205.09 | 242.85 | 12.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.023051 | 205.93 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.053133 | 212.16 | 242.85 | 14.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.122475 | 233.43 | 242.85 | 14.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.282311 | 289.28 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.5 | 359.59 | 242.85 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.650743 | 403.62 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 1 | 494.44 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 1.5 | 609.67 | 242.85 | 16.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.01 | 232.89 | 270.92 | 13.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.023051 | 233.73 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.053133 | 240.01 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.122475 | 261.54 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.282311 | 316.33 | 270.92 | 8.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.5 | 385.65 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 0.650743 | 428.92 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 1 | 518.74 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.282311 | 1.5 | 632.78 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.01 | 255.39 | 293.14 | 14.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.023051 | 256.24 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.053133 | 262.61 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.122475 | 283.77 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.282311 | 338.09 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.5 | 406.88 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.650743 | 449.43 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1 | 538.24 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1.5 | 651.09 | 293.14 | 16.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.01 | 266.12 | 303.26 | 14.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.023051 | 266.96 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.053133 | 273.24 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.122475 | 294.27 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.282311 | 348.31 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.5 | 416.38 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 0.650743 | 458.65 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 1 | 546.97 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.650743 | 1.5 | 659.00 | 303.26 | 9.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.01 | 281.95 | 317.52 | 14.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.023051 | 282.80 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.053133 | 289.08 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.122475 | 310.10 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.282311 | 363.15 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.5 | 429.72 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 0.650743 | 471.24 | 317.52 | 8.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 1 | 558.80 | 317.52 | 9.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1 | 1.5 | 669.84 | 317.52 | 10.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.01 | 291.92 | 324.76 | 15.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.023051 | 292.76 | 324.76 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.053133 | 299.15 | 324.76 | 16.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.122475 | 319.62 | 324.76 | 16.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.282311 | 371.61 | 324.76 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.5 | 436.68 | 324.76 | 16.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.650743 | 477.95 | 324.76 | 7.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1 | 563.77 | 324.76 | 10.11 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1.5 | 673.70 | 324.76 | 17.11 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.01 | 0.01 | 91.39 | 206.96 | 11.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.023051 | 0.023051 | 91.26 | 211.60 | 11.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.053133 | 0.053133 | 91.85 | 222.29 | 9.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.06 | 0.06 | 100.43 | 224.62 | 5.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.07 | 0.07 | 117.00 | 227.95 | 5.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.08 | 0.08 | 133.52 | 231.14 | 8.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.09 | 0.09 | 150.40 | 234.13 | 6.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.1 | 0.1 | 166.81 | 236.96 | 9.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.122475 | 0.122475 | 204.14 | 242.75 | 6.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.14 | 0.14 | 233.45 | 246.79 | 7.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.16 | 0.16 | 266.97 | 251.01 | 6.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.18 | 0.18 | 300.11 | 254.89 | 7.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.2 | 0.2 | 333.49 | 258.47 | 5.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.22 | 0.22 | 366.86 | 261.81 | 8.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.282311 | 0.282311 | 470.68 | 270.91 | 8.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.5 | 0.5 | 833.58 | 293.20 | 7.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.650743 | 0.650743 | 1084.67 | 303.35 | 8.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 1 | 1 | 1667.11 | 317.63 | 7.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 1.5 | 1.5 | 2500.15 | 324.87 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.01 | 0.01 | 96.13 | 207.00 | 11.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 98.20 | 211.68 | 11.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 114.45 | 222.38 | 11.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.06 | 0.06 | 119.15 | 224.71 | 11.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.07 | 0.07 | 126.70 | 228.04 | 11.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.08 | 0.08 | 134.48 | 231.23 | 8.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.09 | 0.09 | 150.40 | 234.22 | 6.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.1 | 0.1 | 166.81 | 237.04 | 9.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 204.14 | 242.82 | 6.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.14 | 0.14 | 233.45 | 246.86 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.16 | 0.16 | 266.97 | 251.06 | 6.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.18 | 0.18 | 300.11 | 254.93 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.49 | 258.51 | 5.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.86 | 261.84 | 8.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.68 | 270.92 | 8.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.58 | 293.15 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.67 | 303.27 | 8.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 1 | 1 | 1667.11 | 317.52 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.15 | 324.75 | 3.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.01 | 0.01 | 186.74 | 161.02 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 191.78 | 166.68 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 209.46 | 180.28 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.06 | 0.06 | 213.94 | 183.44 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.07 | 0.07 | 220.50 | 188.05 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.08 | 0.08 | 227.20 | 192.69 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.09 | 0.09 | 233.67 | 197.37 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.1 | 0.1 | 240.77 | 202.03 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 256.23 | 212.56 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.14 | 0.14 | 268.50 | 220.83 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.16 | 0.16 | 286.21 | 230.29 | 12.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.18 | 0.18 | 307.54 | 239.76 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.42 | 249.28 | 6.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.70 | 258.77 | 6.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.82 | 288.47 | 8.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.50 | 386.75 | 9.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.89 | 445.91 | 7.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1 | 1 | 1666.92 | 565.06 | 7.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.34 | 707.88 | 5.00 |

Nominal searches: rounds 26, decks 41, sessions 0, transients 0, ngspice core 0.0 s of which model loads 0.0 s. The runs that made these 41 decks spent 98 sessions and 5593 transients, ngspice core 899.4 s of which model loads 421.7 s; this run simulated 0 of those transients.

- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.constraint sha256 0aa41d66c9e6ddbe6b2bda14b95cb60b622d78ac295ec930f738fbb53e3ebcce
- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.pulse sha256 f92e26970226125b0aef67e423a64a68204452e287cc0b19352494656d28cfdb
- sky130_fd_sc_hd__dfrtp_2.tt.check.round1.constraint sha256 ce9f68e01d7c0ead7a738a5d12d3c681e93ad68c3952443f8a00b5390669ad65
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.constraint sha256 310e3e9f72507f23340d0edc542f49b7d5560b6701d1257c4276492b9cf01469
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.pulse sha256 136d1551c9b42ea3918ca971740ba5c1f911de18bc5cac6b5de8287d7f6ace4d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.constraint sha256 dce2991ed01736d86b49250828c1f7a45ca4569ddd5bb4f1f26fefa1459e05c0
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.pulse sha256 c099f2b0a085a3b14e53b22517eb09c3ea3db126c458a0a3d1069ce5903c24e5
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.constraint sha256 454f2de72fc577ebd086b93eb3812e531034e23b020646bb59b030298b8bce62
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.pulse sha256 fda10ed970ce98cb8ffc655ccd6e1827e4becb15ecb02f6f74ba7bf98cd61a82
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.constraint sha256 bdf495018177158af82019a7c39a3de9658b7070b8c3ab4f55b47b79d6f83172
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.pulse sha256 923aaf77b03ea6dbfde4a388a4b573fca0ecea8c17b813d5a3df9f299eb5376c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.constraint sha256 f62e4aceb2744bc9f1416faaf9b9bb283e55b175cfedf79ad4daf2beceda7a01
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.pulse sha256 8ad219370d8d89e5ea3257b5256275c7f8bd0bd43395303d850687930254d2c4
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.constraint sha256 c91f1c4f5a8f88cb7ca312713ae1c060359211dd43a26764b9a124f6dd64b826
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.pulse sha256 230f941e58f0dee4bb27b0359cdf368f89a7629d7a5540333213826233adfb56
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.constraint sha256 f09bb28cf9a1b723ec0b9d157490aa048f91460d6a02ee8733f424c91d217124
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.pulse sha256 aa4b23ab7bf9ebbfc4b11decd7566abe89067eb2a1435e3371997523dadc3da0
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.constraint sha256 c42c94e7ef93cb68e682905309be90523b86ffdd96298c48801f53550204b2f0
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.pulse sha256 3bc2ab46e384aee27bd40e9eda69001275441c0333ec9282499e0d0f53864426
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.constraint sha256 19bd3041f4c5047acd5b40bc224a8e6b9ef58b524836298d5610b9b9ea19882a
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.pulse sha256 1f6653f4401db4d8ae91107cbcc28a8e0dc4c90301fc56f7acbb2ee538ba8e6d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.constraint sha256 acb6298693e13bf90bf197b540c0c2a94760a816c0c2e1350a121c5a8c1668f8
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.pulse sha256 a24741823f18d36a975c48e7996d92e1fd2dbdabe87ea51fc863566ac7e27e1c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round12.constraint sha256 b017277d33762b71dee6299e708eac17933418b5a868362500a01d1d51aa3334
- sky130_fd_sc_hd__dfrtp_2.tt.check.round12.pulse sha256 b48c5e59467d34fc44b3d4910a0f03b1a787e5cf5ee9a88b5f98d880bb45a19c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round13.constraint sha256 ff570317ab1a04d5ec9af6faea329bb08cd7b2c0ee3aafceb91e3e731f82adf6
- sky130_fd_sc_hd__dfrtp_2.tt.check.round13.pulse sha256 443785140f4e114c3d5d86c71f72e484bd4fb7d384f160d6661be677f039ac2d
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.constraint sha256 e6457e29172a5ffec28adb50cd926a4a52e620a41858b177585d5fcba9f0f9eb
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.pulse sha256 54e1bbb8d40e5a9b3a0fe8b2348b34bf091393028ace979da1a5ad29fc95d69c
- sky130_fd_sc_hd__dfrtp_2.tt.check.round15.constraint sha256 2f8283f5caa21ce5ef87c3a70683b102f9fdbc90dd5705285889bdef3c262255
- sky130_fd_sc_hd__dfrtp_2.tt.check.round16.constraint sha256 431e3e2a7a77928ee4b1c88e867c63d090dddf60095da83c468f8c8bd56bbdd5
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round1.constraint sha256 298fa050ce8a2277bf16841932409e310e416e326240337a1e44ab14f3c71430
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round2.constraint sha256 f8725cb61d24db1b631337fe6943616c1ae399cb765bce322ae66d69d5a8e286
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round3.constraint sha256 f6f1b5b6e4b925e41a33bc387ba91e0a8eb218b50bca7bb0bf8013e922839440
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round4.constraint sha256 a37a46dd3f94c11565d61363b8fb6e7569454b88d03562c743618b5ffdd8820f
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round5.constraint sha256 718cedcfbc9ea9f99fa15686903ac07024423245403925cac6b315f4bd8b874b
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round6.constraint sha256 775017bcd6a02e7cd5f7cf410a1f3eb09dd5e7854da3f7fe8a2cdb33ac5e92da
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round7.constraint sha256 04ded6702051677a62098b22578726022c75a70202b87867b76edc7c24bbdf8f
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round8.constraint sha256 6c2c76c3dad044a12f7e2a1dc99fd443c0e24405325661438dce8c06560ca0d9
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round9.constraint sha256 2c4bf0a4c2f8b2fd986992bcf444549f1f9909933abb433e5233bb93fe81b579
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round10.constraint sha256 c104d0809e415b3691d2dceb30ced6eee5e29f7020e7b492ee3148ac65379715

## Local sigma

400 samples a point on the `tt_mm` models. Each sample measures its own settled delay, once for the points of a row at one related transition, and its search is placed on the pushout curve of the point's nominal search. Mean shift is the mean of the samples' bracket middles less the nominal bracket's middle, because a sample's bracket closes to 0.5 ps or 1 ps a nanosecond of the point's slower ramp, whichever is more, and a passing end would read the shift high by up to half that; sigma is the sample standard deviation with n - 1; mean steps are transients a sample, the settled one by its share. Each sample's search waits for its row's quickest point, and the slowest point for every other, and starts from the nominal curve moved by the sample's own deviation there, or by the line through its deviations at the nearest two.

| arc | table | related (ns) | constrained (ns) | nominal (ps) | mean shift (ps) | sigma (ps) | mean steps | most steps |
|---|---|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.01 | 38.06 | +0.239 | 3.264 | 3.46 | 6.20 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.053133 | 52.55 | +0.207 | 4.627 | 3.58 | 6.20 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.122475 | 71.90 | +0.026 | 7.920 | 3.55 | 10.20 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.5 | 123.66 | +0.060 | 27.980 | 4.45 | 11.20 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1.5 | 152.38 | +0.238 | 77.355 | 3.16 | 5.20 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.01 | 26.10 | +0.176 | 4.118 | 3.44 | 7.20 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.053133 | 40.57 | +0.248 | 5.213 | 3.34 | 6.20 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.122475 | 58.95 | +0.029 | 8.391 | 3.65 | 10.20 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.5 | 107.97 | +0.156 | 28.223 | 4.59 | 12.20 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 1.5 | 135.19 | +0.374 | 77.487 | 3.13 | 5.20 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.01 | 18.43 | -0.060 | 7.353 | 3.65 | 7.20 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.053133 | 32.66 | -0.065 | 8.058 | 3.27 | 7.20 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.122475 | 49.90 | -0.091 | 10.458 | 3.48 | 7.20 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.5 | 94.38 | -0.024 | 29.005 | 4.53 | 14.20 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 1.5 | 116.88 | +0.519 | 77.838 | 3.14 | 5.20 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.01 | 10.48 | -0.417 | 25.689 | 4.38 | 8.20 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.053133 | 24.06 | -0.438 | 26.032 | 3.38 | 7.20 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.122475 | 39.95 | -0.566 | 27.024 | 4.60 | 13.20 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.5 | 78.66 | -0.401 | 38.841 | 4.98 | 11.20 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1.5 | 93.20 | +0.250 | 82.472 | 3.26 | 5.20 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.01 | 43.92 | -2.150 | 68.951 | 4.62 | 10.20 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.053133 | 56.50 | -2.084 | 69.146 | 3.21 | 7.20 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.122475 | 71.43 | -2.244 | 69.756 | 3.99 | 8.20 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.5 | 106.76 | -2.085 | 75.867 | 5.46 | 10.20 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1.5 | 116.66 | -1.187 | 106.222 | 3.85 | 8.20 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.01 | 82.51 | +0.548 | 5.733 | 3.48 | 6.20 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.053133 | 101.27 | +0.584 | 5.873 | 3.23 | 5.20 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.122475 | 133.65 | +0.676 | 6.061 | 3.23 | 5.20 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.5 | 287.65 | +1.302 | 10.063 | 3.73 | 10.20 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1.5 | 551.40 | +4.831 | 27.291 | 3.23 | 5.20 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.01 | 67.17 | +0.415 | 5.908 | 3.44 | 7.20 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.053133 | 86.15 | +0.219 | 6.031 | 3.22 | 5.20 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.122475 | 118.43 | +0.371 | 6.137 | 3.18 | 4.20 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.5 | 272.06 | +1.184 | 10.209 | 3.48 | 10.20 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 1.5 | 535.56 | +4.962 | 27.269 | 3.25 | 7.20 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.01 | 52.08 | +0.186 | 8.515 | 3.65 | 7.20 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.053133 | 70.63 | +0.190 | 8.575 | 3.20 | 3.20 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.122475 | 103.03 | +0.320 | 8.666 | 3.50 | 5.20 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.5 | 256.08 | +1.036 | 11.803 | 3.65 | 7.20 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 1.5 | 520.56 | +4.623 | 27.509 | 3.32 | 5.20 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.01 | 16.40 | -0.752 | 26.641 | 6.97 | 18.20 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.053133 | 35.51 | -0.653 | 26.627 | 2.58 | 4.20 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.122475 | 67.95 | -0.481 | 26.681 | 3.41 | 7.20 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.5 | 218.19 | +0.178 | 27.965 | 3.95 | 7.20 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1.5 | 485.25 | +3.881 | 36.617 | 3.20 | 6.20 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.01 | 6.42 | -2.997 | 72.108 | 5.44 | 9.20 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.053133 | 26.00 | -2.852 | 72.123 | 3.41 | 11.20 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.122475 | 58.44 | -2.631 | 72.170 | 3.61 | 9.20 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.5 | 205.65 | -1.833 | 72.588 | 3.84 | 12.20 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1.5 | 473.06 | +1.489 | 75.956 | 3.71 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.01 | -21.11 | +0.028 | 2.149 | 3.62 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.053133 | -35.84 | -0.031 | 3.521 | 3.42 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.122475 | -53.46 | +0.377 | 7.113 | 4.74 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.5 | -93.29 | +1.194 | 25.924 | 5.23 | 11.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1.5 | -98.66 | +2.810 | 71.382 | 3.08 | 5.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.01 | -12.88 | -0.166 | 3.512 | 4.59 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.053133 | -27.18 | -0.108 | 4.573 | 4.15 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.122475 | -43.81 | +0.134 | 7.707 | 4.85 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.5 | -81.62 | +1.053 | 26.115 | 5.23 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1.5 | -86.66 | +2.546 | 71.494 | 3.09 | 5.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.01 | -7.83 | -0.026 | 6.807 | 5.50 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.053133 | -21.77 | +0.081 | 7.395 | 3.34 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.122475 | -37.35 | +0.287 | 9.750 | 4.34 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.5 | -73.30 | +0.811 | 26.850 | 5.82 | 12.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1.5 | -77.92 | +2.426 | 71.799 | 3.19 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.01 | -5.11 | -0.491 | 24.086 | 5.01 | 9.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.053133 | -18.33 | -0.425 | 24.367 | 5.14 | 15.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.122475 | -33.35 | -0.220 | 25.210 | 4.87 | 9.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -66.95 | +0.763 | 35.760 | 5.76 | 11.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -71.32 | +2.217 | 75.740 | 4.08 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.01 | -44.60 | -1.495 | 65.034 | 5.24 | 9.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.053133 | -57.20 | -1.192 | 65.176 | 3.81 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.122475 | -71.43 | -1.125 | 65.640 | 4.86 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -104.14 | -0.074 | 70.627 | 5.93 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1.5 | -108.33 | +1.365 | 97.546 | 4.08 | 8.20 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.01 | -39.45 | -0.054 | 2.821 | 3.46 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.053133 | -58.12 | -0.109 | 2.934 | 3.41 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.122475 | -90.79 | +0.039 | 3.236 | 3.44 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.5 | -227.16 | -0.870 | 8.550 | 3.62 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1.5 | -447.00 | -4.508 | 25.924 | 3.55 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.01 | -26.10 | -0.241 | 3.819 | 3.48 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.053133 | -44.75 | -0.120 | 3.968 | 3.43 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.122475 | -77.27 | -0.306 | 4.255 | 3.34 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.5 | -215.36 | -1.166 | 8.948 | 3.57 | 6.20 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 1.5 | -442.66 | -4.755 | 25.695 | 3.48 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.01 | -11.52 | -0.363 | 6.802 | 3.47 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.053133 | -30.27 | -0.351 | 6.880 | 3.41 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.122475 | -62.46 | -0.496 | 7.108 | 3.67 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.5 | -201.66 | -1.024 | 10.581 | 4.09 | 6.20 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 1.5 | -436.87 | -4.554 | 25.911 | 3.46 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.01 | 25.54 | -0.689 | 24.112 | 3.56 | 6.20 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.053133 | 5.73 | -0.814 | 24.117 | 3.43 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.122475 | -27.06 | -0.770 | 24.131 | 3.39 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.5 | -165.75 | -1.487 | 25.105 | 3.61 | 12.20 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1.5 | -409.12 | -4.829 | 33.553 | 3.38 | 5.20 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.01 | 36.15 | -1.157 | 64.706 | 3.62 | 7.20 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.053133 | 16.64 | -1.122 | 64.753 | 3.22 | 6.20 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.122475 | -15.51 | -1.100 | 64.648 | 3.19 | 6.20 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.5 | -152.27 | -1.758 | 63.592 | 3.51 | 6.20 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1.5 | -398.07 | -4.927 | 64.697 | 3.61 | 10.20 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.01 | -99.73 | -0.016 | 3.938 | 4.18 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.053133 | -89.09 | -0.245 | 4.885 | 5.02 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.122475 | -72.82 | -0.228 | 7.634 | 4.27 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 0.5 | 70.70 | -1.078 | 26.162 | 4.58 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.01 | 1.5 | 485.85 | -2.284 | 77.252 | 4.71 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.01 | -116.93 | +0.038 | 5.155 | 4.34 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.053133 | -106.23 | -0.097 | 5.908 | 4.07 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.122475 | -90.02 | -0.258 | 8.360 | 4.13 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 0.5 | 48.97 | -0.786 | 26.807 | 4.57 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.053133 | 1.5 | 453.06 | -2.153 | 78.455 | 4.66 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.01 | -139.64 | +0.246 | 8.893 | 4.18 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.053133 | -129.05 | +0.035 | 9.401 | 4.32 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.122475 | -113.01 | +0.027 | 11.151 | 4.15 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 0.5 | 20.76 | -0.455 | 28.577 | 4.55 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.122475 | 1.5 | 411.26 | -1.981 | 80.606 | 4.62 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.01 | -195.17 | +0.555 | 31.335 | 4.32 | 5.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.053133 | -185.00 | +0.437 | 31.603 | 4.72 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.122475 | -169.25 | +0.384 | 32.196 | 4.11 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 0.5 | -46.35 | +0.280 | 45.740 | 4.51 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 0.5 | 1.5 | 314.17 | -0.380 | 96.017 | 4.49 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.01 | -229.07 | +1.373 | 85.200 | 4.07 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.053133 | -219.08 | +0.960 | 85.326 | 3.99 | 6.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.122475 | -203.82 | +0.965 | 85.685 | 4.12 | 14.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 0.5 | -87.95 | +2.505 | 102.056 | 4.35 | 7.00 |
| CLK-RESET_B-recovery_rising | rise_constraint | 1.5 | 1.5 | 253.20 | +5.934 | 158.379 | 4.46 | 7.00 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.01 | 171.41 | -0.226 | 6.403 | 5.32 | 11.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.053133 | 178.53 | -0.201 | 6.332 | 9.20 | 9.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.122475 | 199.56 | +0.142 | 6.446 | 5.08 | 11.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 0.5 | 327.17 | +0.156 | 10.410 | 7.26 | 15.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.01 | 1.5 | 580.79 | +0.962 | 29.369 | 6.07 | 12.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.01 | 185.84 | -0.112 | 6.981 | 5.36 | 11.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.053133 | 193.21 | -0.314 | 6.925 | 4.44 | 6.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.122475 | 214.29 | -0.184 | 7.058 | 4.54 | 8.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 0.5 | 341.37 | +0.098 | 10.852 | 6.96 | 15.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.053133 | 1.5 | 593.80 | +0.861 | 29.691 | 6.00 | 12.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.01 | 205.09 | -0.085 | 9.234 | 5.48 | 11.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.053133 | 212.16 | -0.105 | 9.238 | 4.84 | 8.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.122475 | 233.43 | -0.056 | 9.336 | 4.73 | 11.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 0.5 | 359.59 | +0.175 | 12.572 | 6.97 | 15.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.122475 | 1.5 | 609.67 | +0.716 | 30.631 | 6.04 | 12.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.01 | 255.39 | +0.307 | 27.501 | 5.69 | 11.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.053133 | 262.61 | +0.259 | 27.554 | 4.69 | 8.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.122475 | 283.77 | +0.242 | 27.641 | 4.60 | 7.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 0.5 | 406.88 | +0.411 | 29.021 | 6.62 | 15.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 0.5 | 1.5 | 651.09 | +1.208 | 41.034 | 6.07 | 11.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.01 | 291.92 | +1.992 | 74.180 | 4.69 | 9.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.053133 | 299.15 | +1.914 | 74.299 | 3.41 | 5.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.122475 | 319.62 | +2.071 | 74.293 | 3.43 | 7.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 0.5 | 436.68 | +2.304 | 74.734 | 5.36 | 10.20 |
| CLK-RESET_B-removal_rising | rise_constraint | 1.5 | 1.5 | 673.70 | +3.118 | 80.824 | 5.76 | 11.20 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.01 | 0.01 | 91.39 | +1.027 | 6.044 | 5.10 | 9.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.023051 | 0.023051 | 91.26 | +0.850 | 6.131 | 4.77 | 9.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.053133 | 0.053133 | 91.85 | +1.602 | 4.899 | 4.73 | 8.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.06 | 0.06 | 100.43 | +0.126 | 1.534 | 4.49 | 10.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.07 | 0.07 | 117.00 | +0.036 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.08 | 0.08 | 133.52 | +0.044 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.09 | 0.09 | 150.40 | -0.339 | 0.000 | 4.00 | 4.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.1 | 0.1 | 166.81 | -0.068 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.122475 | 0.122475 | 204.14 | -0.058 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.14 | 0.14 | 233.45 | -0.051 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.16 | 0.16 | 266.97 | -0.043 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.18 | 0.18 | 300.11 | -0.035 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.2 | 0.2 | 333.49 | -0.027 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.22 | 0.22 | 366.86 | -0.019 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.282311 | 0.282311 | 470.68 | +0.007 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.5 | 0.5 | 833.58 | -0.050 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 0.650743 | 0.650743 | 1084.67 | -0.019 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 1 | 1 | 1667.11 | -0.144 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | rise_constraint | 1.5 | 1.5 | 2500.15 | -0.216 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.01 | 0.01 | 96.13 | +0.205 | 3.183 | 4.30 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 98.20 | +0.439 | 3.088 | 4.30 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 114.45 | +0.136 | 3.022 | 4.55 | 9.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.06 | 0.06 | 119.15 | +0.294 | 3.030 | 5.00 | 10.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.07 | 0.07 | 126.70 | +0.221 | 3.076 | 5.22 | 13.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.08 | 0.08 | 134.48 | +1.059 | 2.332 | 4.80 | 10.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.09 | 0.09 | 150.40 | -0.327 | 0.109 | 4.02 | 8.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.1 | 0.1 | 166.81 | -0.068 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 204.14 | -0.058 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.14 | 0.14 | 233.45 | -0.051 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.16 | 0.16 | 266.97 | -0.043 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.18 | 0.18 | 300.11 | -0.035 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.49 | -0.027 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.86 | -0.019 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.68 | +0.007 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.58 | -0.050 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.67 | -0.019 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 1 | 1 | 1667.11 | -0.144 | 0.000 | 3.00 | 3.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.15 | -0.216 | 0.000 | 3.00 | 3.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.01 | 0.01 | 186.74 | -0.029 | 6.638 | 10.00 | 10.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 191.78 | +0.304 | 6.632 | 10.00 | 10.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 209.46 | +0.224 | 6.719 | 10.00 | 10.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.06 | 0.06 | 213.94 | +0.127 | 6.742 | 10.00 | 10.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.07 | 0.07 | 220.50 | +0.092 | 6.781 | 9.99 | 10.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.08 | 0.08 | 227.20 | +0.062 | 6.814 | 11.00 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.09 | 0.09 | 233.67 | +0.384 | 6.831 | 11.00 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.1 | 0.1 | 240.77 | +0.216 | 6.772 | 9.83 | 12.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.122475 | 0.122475 | 256.23 | +1.155 | 6.360 | 9.73 | 12.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.14 | 0.14 | 268.50 | +3.013 | 5.813 | 9.36 | 12.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.16 | 0.16 | 286.21 | +3.096 | 5.607 | 5.69 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.18 | 0.18 | 307.54 | +1.524 | 5.752 | 4.67 | 12.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.2 | 0.2 | 333.42 | +1.286 | 2.773 | 5.58 | 11.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.22 | 0.22 | 366.70 | +0.151 | 0.317 | 6.02 | 10.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.282311 | 0.282311 | 470.82 | +0.000 | 0.000 | 8.00 | 8.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.5 | 0.5 | 833.50 | -0.061 | 0.000 | 3.00 | 3.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 0.650743 | 0.650743 | 1084.89 | -0.030 | 0.000 | 3.00 | 3.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1 | 1 | 1666.92 | -0.154 | 0.000 | 3.00 | 3.00 |
| RESET_B-RESET_B-min_pulse_width | fall_constraint | 1.5 | 1.5 | 2500.34 | -0.222 | 0.000 | 3.00 | 3.00 |

Monte Carlo searches: rounds 33, decks 47, sessions 0, transients 0, ngspice core 0.0 s of which model loads 0.0 s. The runs that made these 47 decks spent 137 sessions and 371576 transients, ngspice core 31664.5 s of which model loads 582.0 s; this run simulated 0 of those transients.

- CLK-D-setup_rising: seeds 100810000 to 100810399
- CLK-D-hold_rising: seeds 101210000 to 101210399
- CLK-RESET_B-recovery_rising: seeds 101610000 to 101610399
- CLK-RESET_B-removal_rising: seeds 102010000 to 102010399
- CLK-CLK-min_pulse_width: seeds 102410000 to 102410399
- RESET_B-RESET_B-min_pulse_width: seeds 102810000 to 102810399
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.settled.constraint sha256 5f710390f298abda3df386834509a7f2e709cb0320efdd18357e0e0aca38c7a5
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.settled.pulse sha256 543dd7bf16a5fbc80db5a2c3ba354b019ceb5d59568104acffafc35f80a807a7
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round1.constraint sha256 936cbbabd9f739c584612b5d69113f6fa404eca8f630fc39cc5a391b6623f3e1
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round1.pulse sha256 d2d1c4070708053c5315d198e8cde07cb28d72c4890e16c8fee6c2c708e203f8
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round2.constraint sha256 89437789649b5fed588b1088abd18178fd39903bfd2f5963d35f26b9cccd7972
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round2.pulse sha256 5774751920e32efa33ca017a13eac26e78059fa3514625f2dd6674f926e7556d
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round3.constraint sha256 e58cb8b027957ccc64950a944a6ed6b7f42fefb042058e61c27b23177e589a75
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round3.pulse sha256 f4f10f10bf440d3da5cdaf171755d05b24e9f9cabca7cb7d1deb10d6b82da2d2
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round4.constraint sha256 fc3e0dbb799e1a03d30e303512856188d25f5343055cee7eff7384db6623f6ca
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round4.pulse sha256 6f4db85ab709cf95debb9f89a9b2aec2d0fa81d958f1e5e3e991e47dbf43d5e7
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round5.constraint sha256 3aa9ad3e96c94fa4588d05a6e3e5f2609c1e7b511d58e29ad02aebf7441cbb8a
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round5.pulse sha256 7680db60f8bfaca6fd084b91bd4f036e3aa6e3a7cb82c8b7486456aad7b6182b
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round6.constraint sha256 c0a1fc557d4b380e38634c8e1dae7065e2c293ee0063303175015c2a1bb9488d
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round6.pulse sha256 b7cdb1b6fb23003476dba3fa5498803b866f61457be091ecda08a9eeeb5f67cc
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round7.constraint sha256 f40bc36ad0771c385a2a9c0571d5c869b017bf10d6c7466aae7deb4e4c6e34ec
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round7.pulse sha256 d68e6c1aec7fef07a1e2eda4636c2714cb4a1f96aa9951345ce044f1cee67ad8
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round8.constraint sha256 1effc3e580326fb03d854276d2bc4ea80fc836027f9ad5feb0000382ae549c54
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round8.pulse sha256 03af3ccfa07fd5e8c818d09ee99223e69df5b3750af3eeb7635bbcd8ee120b8d
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round9.constraint sha256 5c589d002ab0056c27826f730d361d76cc53876590a796a6860f192eb8420e16
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round9.pulse sha256 b10c747e49e449496fa8ea15071958ca8526ab10bfec0b483d3f7a7718348ac6
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round10.constraint sha256 1a2b3696060c70870c8d40c7e0c536c26d4fff2269d1fa8d386fda6ae00c0a03
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round10.pulse sha256 58ec43704dead0a9dc68510f14decdcd6b03406afc2441757ee0599bf90c2ff5
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round11.constraint sha256 b9e29ea99caf537014e7f2c0f0e16aab34360410e2374c6e1d179dc08caeaf94
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round11.pulse sha256 cfc9c21e738460e00ce71d61d56cb4613e604e29bcf0ee4ebeb4cc2b56f95b81
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round12.constraint sha256 f5aee7f4698573f0a08487492b313e86123aa61855e88309c03f4cc004f3ebc4
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round12.pulse sha256 1b13ce1da2ecbe02e4485192cc02a276a3a2bd0d227ba0c5d9a15b099228294b
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round13.constraint sha256 943b73f55decfdd64b3283e1c3f7fc4d20a5b10d5527455c737669928e993f28
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round14.constraint sha256 0def21bde998ab716ff7c5aedb2e1dd75c7530348cb0fa5dd552d95ec9fa2e44
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round15.constraint sha256 808e344e22181206e1b06c7da3bcdb4afb1cc8bd3d23f0c0bb25c6e6063a6058
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round16.constraint sha256 cbd4c67e9f031fdde60eb6d881bcd3500f0701379dcb936f905454e7500d7f93
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round17.constraint sha256 63381b2317f889a89ef6acaa4bc14810dfdcdd90c699d12ca6f2c58d0b7f0eac
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round18.constraint sha256 c1961b8b75ec9de0b1ef8bd01f72344c518c2c4e6187dd9bb9e94675c75523f3
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round19.constraint sha256 4d9769edaa04e50b8e29ab911de2fa54c88e2c3c45781e6dc2140f17668ee4d1
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round20.constraint sha256 84fc2fd92483ec60cc908465dd8120058833bb8c4dcc344efdd2c594dd6c7571
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round21.constraint sha256 a27dc2c11c1e1ee7fc880aa964277b9afe3ab662bbd9cd69ed56b7a7bd6757a4
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round22.constraint sha256 6d2629be4fde8e7fa850dd6db0d22c2bcc9c2f265271e08c3c6dd43d132c7524
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round23.constraint sha256 6f5caeebe369b04acc95259eebcbdf6120a7ad0335913db77027d26a4772c354
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round24.constraint sha256 65a8e426363b77df7ad1d2c3a77eff9df31fd11deae657ec72a0a3140c79f3b3
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round25.constraint sha256 6de365c6d2f773b1bd142847a9b79473d35ef2ff12da1e31eac49dc3ae8af7e6
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round26.constraint sha256 08cedba924211c26632036920c2060f95ee317c7d85ff641e86ca8338f4097b8
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round27.constraint sha256 5d7b5c9f9b919ed7409e47850ef454f25a2ad9811b376485eee433a70819b836
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round28.constraint sha256 431607a5ddfed5441c053aafe2849ce603d5c03bb908068ee626667d2b295feb
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round29.constraint sha256 7f0f060dadbe3caa9cdc36f54bda4789adc31dda4c235d74c16162b9ab48a7ba
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round30.constraint sha256 ce1b1f9d2319ff56e73c3cf6120c9e14a2493ef7f170d352b9cbd7d595dc92d3
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round31.constraint sha256 46b8d59179f5eb85e7799bd7c434d072f2fc8192ae05ecb4241a853eb475ec75
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round32.constraint sha256 0729a35c429846b6af54cfb07e71a3cfa68cac9e2a27cdae0bfcda054fdd8e2b
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round33.constraint sha256 6a700dfa59a261b3f2ff02c801969bad3e4f3d9ea012a01a86cebce8781dfd39

### Written sigma

Each constraint sigma table is written on its nominal axes within the span of its measured points. At every entry it holds the sample standard deviation, with n - 1, of each sample's constraint interpolated bilinearly from that sample's own measured neighbours, and the mean shift is the mean of each sample's bracket middle interpolated alike, less the nominal bracket middles interpolated alike. Rows are related transitions and columns constrained transitions, in ns; values in ps.

CLK-D-setup_rising rise_constraint, sigma (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 3.264 | 3.643 | 4.627 | 7.920 | 16.346 | 27.980 | 35.412 | 52.653 | 77.355 |
| 0.0230506 | 3.476 | 3.829 | 4.762 | 8.034 | 16.420 | 28.044 | 35.468 | 52.698 | 77.392 |
| 0.0531329 | 4.118 | 4.409 | 5.213 | 8.391 | 16.639 | 28.223 | 35.622 | 52.819 | 77.487 |
| 0.1224745 | 7.353 | 7.531 | 8.058 | 10.458 | 17.858 | 29.005 | 36.274 | 53.300 | 77.838 |
| 0.2823108 | 15.043 | 15.154 | 15.478 | 16.954 | 22.494 | 32.239 | 38.992 | 55.296 | 79.286 |
| 0.5 | 25.689 | 25.780 | 26.032 | 27.024 | 30.996 | 38.841 | 44.714 | 59.627 | 82.472 |
| 0.6507428 | 32.196 | 32.275 | 32.495 | 33.352 | 36.744 | 43.676 | 49.036 | 63.037 | 85.066 |
| 1 | 47.300 | 47.365 | 47.540 | 48.236 | 50.809 | 56.223 | 60.598 | 72.607 | 92.584 |
| 1.5 | 68.951 | 69.005 | 69.146 | 69.756 | 71.728 | 75.867 | 79.292 | 89.051 | 106.222 |

CLK-D-setup_rising rise_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | +0.239 | +0.230 | +0.207 | +0.026 | +0.040 | +0.060 | +0.087 | +0.149 | +0.238 |
| 0.0230506 | +0.220 | +0.220 | +0.219 | +0.027 | +0.053 | +0.089 | +0.117 | +0.184 | +0.279 |
| 0.0531329 | +0.176 | +0.198 | +0.248 | +0.029 | +0.083 | +0.156 | +0.188 | +0.265 | +0.374 |
| 0.1224745 | -0.060 | -0.062 | -0.065 | -0.091 | -0.063 | -0.024 | +0.058 | +0.248 | +0.519 |
| 0.2823108 | -0.211 | -0.215 | -0.223 | -0.292 | -0.246 | -0.183 | -0.095 | +0.111 | +0.405 |
| 0.5 | -0.417 | -0.424 | -0.438 | -0.566 | -0.496 | -0.401 | -0.303 | -0.075 | +0.250 |
| 0.6507428 | -0.679 | -0.681 | -0.686 | -0.819 | -0.749 | -0.655 | -0.551 | -0.311 | +0.033 |
| 1 | -1.284 | -1.277 | -1.261 | -1.405 | -1.336 | -1.243 | -1.126 | -0.856 | -0.469 |
| 1.5 | -2.150 | -2.130 | -2.084 | -2.244 | -2.176 | -2.085 | -1.950 | -1.636 | -1.187 |

CLK-D-setup_rising fall_constraint, sigma (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 5.733 | 5.775 | 5.873 | 6.061 | 7.552 | 10.063 | 12.393 | 18.324 | 27.291 |
| 0.0230506 | 5.743 | 5.784 | 5.879 | 6.044 | 7.552 | 10.084 | 12.403 | 18.318 | 27.273 |
| 0.0531329 | 5.908 | 5.944 | 6.031 | 6.137 | 7.654 | 10.209 | 12.491 | 18.353 | 27.269 |
| 0.1224745 | 8.515 | 8.532 | 8.575 | 8.666 | 9.746 | 11.803 | 13.725 | 19.028 | 27.509 |
| 0.2823108 | 15.956 | 15.959 | 15.967 | 16.020 | 16.619 | 17.897 | 19.126 | 23.040 | 30.203 |
| 0.5 | 26.641 | 26.637 | 26.627 | 26.681 | 27.092 | 27.965 | 28.686 | 31.251 | 36.617 |
| 0.6507428 | 33.459 | 33.455 | 33.448 | 33.496 | 33.823 | 34.524 | 35.082 | 37.145 | 41.677 |
| 1 | 49.326 | 49.326 | 49.325 | 49.370 | 49.582 | 50.051 | 50.401 | 51.775 | 55.001 |
| 1.5 | 72.108 | 72.111 | 72.123 | 72.170 | 72.293 | 72.588 | 72.811 | 73.723 | 75.956 |

CLK-D-setup_rising fall_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | +0.548 | +0.559 | +0.584 | +0.676 | +0.941 | +1.302 | +1.834 | +3.066 | +4.831 |
| 0.0230506 | +0.508 | +0.497 | +0.473 | +0.584 | +0.873 | +1.266 | +1.809 | +3.068 | +4.870 |
| 0.0531329 | +0.415 | +0.356 | +0.219 | +0.371 | +0.715 | +1.184 | +1.754 | +3.073 | +4.962 |
| 0.1224745 | +0.186 | +0.187 | +0.190 | +0.320 | +0.623 | +1.036 | +1.577 | +2.829 | +4.623 |
| 0.2823108 | -0.211 | -0.198 | -0.167 | -0.019 | +0.274 | +0.673 | +1.221 | +2.491 | +4.309 |
| 0.5 | -0.752 | -0.722 | -0.653 | -0.481 | -0.202 | +0.178 | +0.736 | +2.030 | +3.881 |
| 0.6507428 | -1.091 | -1.059 | -0.985 | -0.805 | -0.517 | -0.125 | +0.425 | +1.698 | +3.520 |
| 1 | -1.875 | -1.838 | -1.753 | -1.556 | -1.248 | -0.827 | -0.298 | +0.929 | +2.685 |
| 1.5 | -2.997 | -2.953 | -2.852 | -2.631 | -2.293 | -1.833 | -1.332 | -0.172 | +1.489 |

CLK-D-hold_rising rise_constraint, sigma (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 2.149 | 2.533 | 3.521 | 7.113 | 15.054 | 25.924 | 32.770 | 48.644 | 71.382 |
| 0.0230506 | 2.485 | 2.833 | 3.767 | 7.248 | 15.128 | 25.969 | 32.809 | 48.677 | 71.411 |
| 0.0531329 | 3.512 | 3.782 | 4.573 | 7.707 | 15.373 | 26.115 | 32.933 | 48.775 | 71.494 |
| 0.1224745 | 6.807 | 6.948 | 7.395 | 9.750 | 16.553 | 26.850 | 33.539 | 49.209 | 71.799 |
| 0.2823108 | 14.067 | 14.150 | 14.411 | 15.793 | 20.792 | 29.737 | 35.934 | 50.924 | 73.010 |
| 0.5 | 24.086 | 24.158 | 24.367 | 25.210 | 28.673 | 35.760 | 41.098 | 54.742 | 75.740 |
| 0.6507428 | 30.246 | 30.309 | 30.486 | 31.196 | 34.096 | 40.283 | 45.117 | 57.864 | 78.065 |
| 1 | 44.544 | 44.593 | 44.729 | 45.279 | 47.386 | 52.089 | 55.956 | 66.740 | 84.923 |
| 1.5 | 65.034 | 65.072 | 65.176 | 65.640 | 67.165 | 70.627 | 73.564 | 82.134 | 97.546 |

CLK-D-hold_rising rise_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | +0.028 | +0.010 | -0.031 | +0.377 | +0.723 | +1.194 | +1.438 | +2.002 | +2.810 |
| 0.0230506 | -0.031 | -0.038 | -0.054 | +0.304 | +0.663 | +1.152 | +1.390 | +1.941 | +2.730 |
| 0.0531329 | -0.166 | -0.149 | -0.108 | +0.134 | +0.523 | +1.053 | +1.278 | +1.799 | +2.546 |
| 0.1224745 | -0.026 | +0.006 | +0.081 | +0.287 | +0.509 | +0.811 | +1.054 | +1.618 | +2.426 |
| 0.2823108 | -0.223 | -0.196 | -0.133 | +0.072 | +0.376 | +0.790 | +1.024 | +1.564 | +2.337 |
| 0.5 | -0.491 | -0.471 | -0.425 | -0.220 | +0.196 | +0.763 | +0.982 | +1.490 | +2.217 |
| 0.6507428 | -0.642 | -0.611 | -0.540 | -0.356 | +0.064 | +0.637 | +0.856 | +1.362 | +2.088 |
| 1 | -0.993 | -0.937 | -0.808 | -0.672 | -0.242 | +0.344 | +0.562 | +1.068 | +1.791 |
| 1.5 | -1.495 | -1.403 | -1.192 | -1.125 | -0.680 | -0.074 | +0.143 | +0.645 | +1.365 |

CLK-D-hold_rising fall_constraint, sigma (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 2.821 | 2.854 | 2.934 | 3.236 | 5.363 | 8.550 | 10.889 | 16.883 | 25.924 |
| 0.0230506 | 3.082 | 3.118 | 3.203 | 3.500 | 5.518 | 8.633 | 10.937 | 16.864 | 25.825 |
| 0.0531329 | 3.819 | 3.863 | 3.968 | 4.255 | 6.022 | 8.948 | 11.163 | 16.922 | 25.695 |
| 0.1224745 | 6.802 | 6.825 | 6.880 | 7.108 | 8.283 | 10.581 | 12.457 | 17.646 | 25.911 |
| 0.2823108 | 14.040 | 14.051 | 14.077 | 14.184 | 14.752 | 16.086 | 17.298 | 21.168 | 28.201 |
| 0.5 | 24.112 | 24.113 | 24.117 | 24.131 | 24.384 | 25.105 | 25.795 | 28.296 | 33.553 |
| 0.6507428 | 30.208 | 30.211 | 30.219 | 30.212 | 30.308 | 30.752 | 31.233 | 33.147 | 37.508 |
| 1 | 44.379 | 44.386 | 44.404 | 44.354 | 44.168 | 44.138 | 44.292 | 45.253 | 47.999 |
| 1.5 | 64.706 | 64.720 | 64.753 | 64.648 | 64.133 | 63.592 | 63.439 | 63.523 | 64.697 |

CLK-D-hold_rising fall_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | -0.054 | -0.071 | -0.109 | +0.039 | -0.346 | -0.870 | -1.419 | -2.689 | -4.508 |
| 0.0230506 | -0.111 | -0.111 | -0.112 | -0.066 | -0.444 | -0.960 | -1.506 | -2.771 | -4.583 |
| 0.0531329 | -0.241 | -0.204 | -0.120 | -0.306 | -0.670 | -1.166 | -1.707 | -2.961 | -4.755 |
| 0.1224745 | -0.363 | -0.360 | -0.351 | -0.496 | -0.719 | -1.024 | -1.556 | -2.789 | -4.554 |
| 0.2823108 | -0.501 | -0.515 | -0.547 | -0.612 | -0.869 | -1.220 | -1.740 | -2.945 | -4.670 |
| 0.5 | -0.689 | -0.727 | -0.814 | -0.770 | -1.074 | -1.487 | -1.991 | -3.158 | -4.829 |
| 0.6507428 | -0.760 | -0.790 | -0.861 | -0.820 | -1.120 | -1.528 | -2.028 | -3.186 | -4.844 |
| 1 | -0.923 | -0.937 | -0.968 | -0.935 | -1.226 | -1.623 | -2.113 | -3.250 | -4.878 |
| 1.5 | -1.157 | -1.146 | -1.122 | -1.100 | -1.378 | -1.758 | -2.236 | -3.343 | -4.927 |

CLK-RESET_B-recovery_rising rise_constraint, sigma (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 0.75 | 0.87 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 3.938 | 4.141 | 4.885 | 7.634 | 15.284 | 26.162 | 33.804 | 38.859 | 44.984 | 51.631 | 77.252 |
| 0.0230506 | 4.287 | 4.474 | 5.169 | 7.831 | 15.446 | 26.346 | 34.009 | 39.079 | 45.224 | 51.894 | 77.607 |
| 0.0531329 | 5.155 | 5.314 | 5.908 | 8.360 | 15.869 | 26.807 | 34.513 | 39.617 | 45.807 | 52.529 | 78.455 |
| 0.1224745 | 8.893 | 8.999 | 9.401 | 11.151 | 17.919 | 28.577 | 36.251 | 41.368 | 47.594 | 54.372 | 80.606 |
| 0.2823108 | 18.321 | 18.392 | 18.635 | 19.619 | 25.022 | 34.515 | 41.777 | 46.716 | 52.796 | 59.477 | 85.674 |
| 0.5 | 31.335 | 31.402 | 31.603 | 32.196 | 37.100 | 45.740 | 52.608 | 57.356 | 63.268 | 69.833 | 96.017 |
| 0.6507428 | 39.443 | 39.502 | 39.676 | 40.177 | 45.084 | 53.505 | 60.260 | 64.941 | 70.788 | 77.302 | 103.457 |
| 0.75 | 44.786 | 44.841 | 45.000 | 45.462 | 50.454 | 58.857 | 65.608 | 70.285 | 76.130 | 82.648 | 108.887 |
| 0.87 | 51.249 | 51.299 | 51.444 | 51.871 | 57.024 | 65.502 | 72.312 | 77.022 | 82.904 | 89.465 | 115.918 |
| 1 | 58.252 | 58.298 | 58.430 | 58.831 | 64.209 | 72.861 | 79.797 | 84.580 | 90.547 | 97.197 | 124.015 |
| 1.5 | 85.200 | 85.232 | 85.326 | 85.685 | 92.204 | 102.056 | 109.875 | 115.200 | 121.795 | 129.103 | 158.379 |

CLK-RESET_B-recovery_rising rise_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 0.75 | 0.87 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | -0.016 | -0.086 | -0.245 | -0.228 | -0.588 | -1.078 | -1.260 | -1.380 | -1.524 | -1.681 | -2.284 |
| 0.0230506 | +0.000 | -0.060 | -0.200 | -0.237 | -0.556 | -0.990 | -1.179 | -1.304 | -1.454 | -1.617 | -2.245 |
| 0.0531329 | +0.038 | -0.003 | -0.097 | -0.258 | -0.482 | -0.786 | -0.992 | -1.128 | -1.292 | -1.470 | -2.153 |
| 0.1224745 | +0.246 | +0.182 | +0.035 | +0.027 | -0.177 | -0.455 | -0.685 | -0.836 | -1.019 | -1.218 | -1.981 |
| 0.2823108 | +0.377 | +0.325 | +0.205 | +0.178 | +0.042 | -0.143 | -0.318 | -0.433 | -0.573 | -0.723 | -1.303 |
| 0.5 | +0.555 | +0.519 | +0.437 | +0.384 | +0.340 | +0.280 | +0.181 | +0.115 | +0.036 | -0.050 | -0.380 |
| 0.6507428 | +0.678 | +0.629 | +0.516 | +0.472 | +0.533 | +0.616 | +0.609 | +0.605 | +0.599 | +0.594 | +0.572 |
| 0.75 | +0.759 | +0.701 | +0.568 | +0.530 | +0.659 | +0.836 | +0.891 | +0.927 | +0.970 | +1.017 | +1.198 |
| 0.87 | +0.857 | +0.789 | +0.630 | +0.599 | +0.813 | +1.103 | +1.232 | +1.317 | +1.419 | +1.530 | +1.956 |
| 1 | +0.964 | +0.883 | +0.698 | +0.675 | +0.979 | +1.392 | +1.601 | +1.739 | +1.905 | +2.085 | +2.777 |
| 1.5 | +1.373 | +1.248 | +0.960 | +0.965 | +1.617 | +2.505 | +3.022 | +3.362 | +3.774 | +4.219 | +5.934 |

CLK-RESET_B-removal_rising rise_constraint, sigma (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 6.403 | 6.367 | 6.332 | 6.446 | 7.890 | 10.410 | 13.099 | 19.670 | 29.369 |
| 0.0230506 | 6.550 | 6.516 | 6.484 | 6.604 | 8.028 | 10.523 | 13.199 | 19.757 | 29.454 |
| 0.0531329 | 6.981 | 6.951 | 6.925 | 7.058 | 8.427 | 10.852 | 13.490 | 20.005 | 29.691 |
| 0.1224745 | 9.234 | 9.225 | 9.238 | 9.336 | 10.460 | 12.572 | 14.973 | 21.157 | 30.631 |
| 0.2823108 | 16.536 | 16.544 | 16.582 | 16.667 | 17.362 | 18.770 | 20.538 | 25.572 | 34.046 |
| 0.5 | 27.501 | 27.514 | 27.554 | 27.641 | 28.090 | 29.021 | 30.266 | 34.051 | 41.034 |
| 0.6507428 | 34.463 | 34.480 | 34.529 | 34.601 | 34.962 | 35.719 | 36.770 | 40.016 | 46.203 |
| 1 | 50.741 | 50.766 | 50.831 | 50.870 | 51.106 | 51.617 | 52.399 | 54.842 | 59.677 |
| 1.5 | 74.180 | 74.214 | 74.299 | 74.293 | 74.421 | 74.734 | 75.320 | 77.148 | 80.824 |

CLK-RESET_B-removal_rising rise_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | -0.226 | -0.218 | -0.201 | +0.142 | +0.148 | +0.156 | +0.277 | +0.559 | +0.962 |
| 0.0230506 | -0.191 | -0.205 | -0.235 | +0.044 | +0.084 | +0.138 | +0.258 | +0.535 | +0.931 |
| 0.0531329 | -0.112 | -0.173 | -0.314 | -0.184 | -0.065 | +0.098 | +0.213 | +0.479 | +0.861 |
| 0.1224745 | -0.085 | -0.091 | -0.105 | -0.056 | +0.042 | +0.175 | +0.256 | +0.445 | +0.716 |
| 0.2823108 | +0.081 | +0.071 | +0.049 | +0.070 | +0.157 | +0.275 | +0.372 | +0.599 | +0.924 |
| 0.5 | +0.307 | +0.292 | +0.259 | +0.242 | +0.313 | +0.411 | +0.531 | +0.809 | +1.208 |
| 0.6507428 | +0.561 | +0.545 | +0.508 | +0.518 | +0.593 | +0.696 | +0.817 | +1.096 | +1.496 |
| 1 | +1.149 | +1.130 | +1.087 | +1.156 | +1.242 | +1.358 | +1.479 | +1.760 | +2.163 |
| 1.5 | +1.992 | +1.968 | +1.914 | +2.071 | +2.170 | +2.304 | +2.427 | +2.711 | +3.118 |
