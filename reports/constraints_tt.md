# Constraint searches of sky130_fd_sc_hd__dfrtp_2 at tt

Run record written by ogsigma 0.1.0. The first row and column of each table, its far corner, and both ends of a pulse width are halving searches between a failing and a passing arrival; every other point is searched around the value that they predict. Every search is closed to 0.5 ps, with the output loaded by 4.319059 fF. Steps are transients: the search steps, and the settled transient shared by the points of a table row at one related transition and counted in each by its share. They come to 9.67 a search on average over 785 searches.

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
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.01 | -22.22 | 238.93 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.023051 | -26.91 | 238.93 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.053133 | -36.89 | 238.93 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.122475 | -53.92 | 238.93 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.282311 | -77.15 | 238.93 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.5 | -93.29 | 238.93 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.650743 | -99.38 | 238.93 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1 | -104.37 | 238.93 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1.5 | -98.66 | 238.93 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.01 | -19.14 | 243.55 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.023051 | -23.58 | 243.55 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.053133 | -33.52 | 243.55 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.122475 | -50.55 | 243.55 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.282311 | -72.94 | 243.55 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.5 | -89.05 | 243.55 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.650743 | -95.18 | 243.55 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1 | -100.35 | 243.55 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1.5 | -94.59 | 243.55 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.01 | -13.92 | 254.31 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.023051 | -18.61 | 254.31 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.053133 | -28.44 | 254.31 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.122475 | -44.61 | 254.31 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.282311 | -66.23 | 254.31 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.5 | -81.62 | 254.31 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.650743 | -87.60 | 254.31 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1 | -92.61 | 254.31 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1.5 | -87.01 | 254.31 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.01 | -8.30 | 274.10 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.023051 | -12.68 | 274.10 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.053133 | -22.31 | 274.10 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.122475 | -37.99 | 274.10 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.282311 | -58.76 | 274.10 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.5 | -73.62 | 274.10 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.650743 | -79.23 | 274.10 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1 | -83.96 | 274.10 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1.5 | -78.28 | 274.10 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.01 | -3.61 | 300.32 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.023051 | -8.29 | 300.32 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.053133 | -17.23 | 300.32 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.122475 | -32.68 | 300.32 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.282311 | -52.38 | 300.32 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.5 | -66.96 | 300.32 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.650743 | -72.32 | 300.32 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1 | -77.03 | 300.32 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1.5 | -71.45 | 300.32 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.01 | -5.11 | 320.33 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.023051 | -9.55 | 320.33 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.053133 | -18.33 | 320.33 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.122475 | -33.35 | 320.33 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.282311 | -53.19 | 320.33 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -66.95 | 320.33 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.650743 | -72.25 | 320.33 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1 | -76.92 | 320.33 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -71.32 | 320.33 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.01 | -8.58 | 328.97 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.023051 | -12.99 | 328.97 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.053133 | -21.71 | 328.97 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.122475 | -36.53 | 328.97 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.282311 | -56.18 | 328.97 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.5 | -69.89 | 328.97 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.650743 | -75.24 | 328.97 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1 | -79.56 | 328.97 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1.5 | -74.42 | 328.97 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.01 | -20.78 | 339.80 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.023051 | -25.22 | 339.80 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.053133 | -33.79 | 339.80 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.122475 | -48.48 | 339.80 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.282311 | -67.71 | 339.80 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.5 | -81.16 | 339.80 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.650743 | -86.27 | 339.80 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 1 | -90.68 | 339.80 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 1.5 | -85.63 | 339.80 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.01 | -44.94 | 342.07 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.023051 | -48.82 | 342.07 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.053133 | -57.20 | 342.07 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.122475 | -71.43 | 342.07 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.282311 | -90.89 | 342.07 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -104.14 | 342.07 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.650743 | -109.08 | 342.07 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1 | -113.38 | 342.07 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1.5 | -108.33 | 342.07 | 17.11 |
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
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.01 | -99.73 | 207.12 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.023051 | -95.70 | 207.05 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.053133 | -89.09 | 206.95 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.122475 | -72.82 | 206.88 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.282311 | -16.58 | 206.83 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.5 | 70.70 | 206.80 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.650743 | 132.73 | 206.79 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.75 | 173.79 | 206.78 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.87 | 223.53 | 206.78 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 1 | 277.70 | 206.77 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 1.5 | 485.85 | 206.76 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.01 | -104.97 | 211.75 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.023051 | -101.19 | 211.69 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.053133 | -94.48 | 211.59 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.122475 | -78.18 | 211.51 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.282311 | -22.59 | 211.46 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.5 | 63.89 | 211.43 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.650743 | 125.43 | 211.41 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.75 | 166.34 | 211.42 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 0.87 | 215.69 | 211.41 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 1 | 269.28 | 211.41 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.023051 | 1.5 | 476.01 | 211.40 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.01 | -116.93 | 222.44 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.023051 | -113.22 | 222.38 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.053133 | -106.23 | 222.28 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.122475 | -90.02 | 222.21 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.282311 | -35.92 | 222.15 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.5 | 48.97 | 222.12 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.650743 | 109.25 | 222.11 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.75 | 149.12 | 222.10 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.87 | 197.56 | 222.10 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 1 | 250.19 | 222.09 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 1.5 | 453.06 | 222.08 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.01 | -139.64 | 242.85 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.023051 | -136.06 | 242.82 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.053133 | -129.05 | 242.75 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.122475 | -113.01 | 242.67 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.282311 | -60.89 | 242.62 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.5 | 20.76 | 242.59 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.650743 | 78.97 | 242.57 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.75 | 117.51 | 242.57 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.87 | 164.44 | 242.56 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 1 | 215.31 | 242.55 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 1.5 | 411.26 | 242.54 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.01 | -170.52 | 270.92 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.023051 | -167.20 | 270.92 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.053133 | -160.53 | 270.91 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.122475 | -144.57 | 270.88 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.282311 | -94.75 | 270.84 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.5 | -16.98 | 270.82 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.650743 | 38.55 | 270.80 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.75 | 75.59 | 270.80 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 0.87 | 120.18 | 270.79 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 1 | 168.71 | 270.79 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.282311 | 1.5 | 356.09 | 270.77 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.01 | -195.17 | 293.14 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.023051 | -191.72 | 293.16 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.053133 | -185.00 | 293.20 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.122475 | -169.25 | 293.22 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.282311 | -121.37 | 293.21 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.5 | -46.35 | 293.20 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.650743 | 7.39 | 293.20 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.75 | 42.93 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.87 | 86.15 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 1 | 133.05 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 1.5 | 314.17 | 293.18 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.01 | -206.36 | 303.26 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.023051 | -202.81 | 303.29 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.053133 | -196.07 | 303.36 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.122475 | -180.61 | 303.40 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.282311 | -133.41 | 303.42 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.5 | -59.65 | 303.41 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.650743 | -6.71 | 303.41 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.75 | 28.31 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 0.87 | 70.84 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 1 | 116.99 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.650743 | 1.5 | 295.51 | 303.40 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.01 | -211.96 | 308.41 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.023051 | -208.42 | 308.44 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.053133 | -201.70 | 308.52 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.122475 | -186.30 | 308.58 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.282311 | -139.52 | 308.61 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.5 | -66.38 | 308.61 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.650743 | -13.96 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.75 | 20.86 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 0.87 | 63.04 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 1 | 108.83 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.75 | 1.5 | 285.93 | 308.61 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.01 | -217.24 | 313.39 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.023051 | -213.81 | 313.42 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.053133 | -207.12 | 313.51 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.122475 | -191.54 | 313.59 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.282311 | -145.44 | 313.63 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.5 | -72.91 | 313.64 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.650743 | -20.89 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.75 | 13.63 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 0.87 | 55.47 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 1 | 100.90 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.87 | 1.5 | 276.59 | 313.64 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.01 | -221.50 | 317.52 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.023051 | -218.25 | 317.56 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.053133 | -211.83 | 317.66 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.122475 | -196.07 | 317.75 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.282311 | -150.37 | 317.81 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.5 | -78.36 | 317.83 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.650743 | -26.70 | 317.83 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.75 | 7.56 | 317.84 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 0.87 | 49.09 | 317.84 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 1 | 94.44 | 317.84 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1 | 1.5 | 268.68 | 317.84 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.01 | -229.07 | 324.76 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.023051 | -225.58 | 324.79 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.053133 | -219.08 | 324.91 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.122475 | -203.82 | 325.05 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.282311 | -159.04 | 325.16 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.5 | -87.95 | 325.20 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.650743 | -37.47 | 325.22 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.75 | -3.79 | 325.23 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.87 | 37.09 | 325.23 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 1 | 81.64 | 325.24 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 1.5 | 253.20 | 325.25 | 17.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.01 | -78.62 | 207.12 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.023051 | -76.86 | 207.05 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.053133 | -74.82 | 206.95 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.122475 | -63.60 | 206.88 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.282311 | -10.09 | 206.83 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.5 | 70.70 | 206.80 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.650743 | 132.73 | 206.79 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.75 | 173.79 | 206.78 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.87 | 223.53 | 206.78 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 1 | 277.70 | 206.77 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 1.5 | 485.85 | 206.76 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.01 | -84.03 | 211.75 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.023051 | -81.96 | 211.69 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.053133 | -80.08 | 211.59 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.122475 | -69.23 | 211.52 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.282311 | -16.04 | 211.46 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.5 | 64.15 | 211.44 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.650743 | 125.43 | 211.41 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.75 | 166.34 | 211.42 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.87 | 215.70 | 211.41 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 1 | 269.28 | 211.41 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.023051 | 1.5 | 476.02 | 211.40 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.01 | -96.05 | 222.44 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.023051 | -94.01 | 222.38 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.053133 | -92.01 | 222.29 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.122475 | -81.52 | 222.21 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.282311 | -29.48 | 222.15 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.5 | 49.26 | 222.12 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.650743 | 109.27 | 222.11 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.75 | 149.14 | 222.10 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.87 | 197.55 | 222.10 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 1 | 250.19 | 222.09 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 1.5 | 453.06 | 222.08 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.01 | -118.44 | 242.85 | 13.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.023051 | -116.64 | 242.82 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.053133 | -114.98 | 242.75 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.122475 | -104.96 | 242.68 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.282311 | -54.53 | 242.62 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.5 | 21.39 | 242.59 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.650743 | 79.01 | 242.58 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.75 | 117.52 | 242.57 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.87 | 164.44 | 242.56 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 1 | 215.30 | 242.56 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 1.5 | 411.26 | 242.54 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.01 | -148.89 | 270.92 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.023051 | -147.19 | 270.92 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.053133 | -145.68 | 270.91 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.122475 | -136.49 | 270.88 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.282311 | -88.12 | 270.84 | 4.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.5 | -15.95 | 270.82 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.650743 | 38.67 | 270.81 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.75 | 75.63 | 270.80 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.87 | 120.24 | 270.80 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 1 | 168.72 | 270.79 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.282311 | 1.5 | 356.09 | 270.77 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.01 | -172.86 | 293.14 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.023051 | -171.03 | 293.16 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.053133 | -169.54 | 293.20 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.122475 | -161.07 | 293.22 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.282311 | -114.87 | 293.22 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.5 | -44.48 | 293.20 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.650743 | 7.56 | 293.20 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.75 | 43.04 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.87 | 86.21 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 1 | 133.08 | 293.19 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 1.5 | 314.17 | 293.18 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.01 | -183.57 | 303.26 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.023051 | -181.73 | 303.29 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.053133 | -180.36 | 303.36 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.122475 | -172.14 | 303.40 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.282311 | -126.88 | 303.42 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.5 | -57.43 | 303.41 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.650743 | -6.45 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.75 | 28.43 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.87 | 70.92 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 1 | 117.04 | 303.41 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.650743 | 1.5 | 295.51 | 303.40 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.01 | -188.98 | 308.41 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.023051 | -187.11 | 308.44 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.053133 | -185.73 | 308.51 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.122475 | -177.68 | 308.58 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.282311 | -132.95 | 308.60 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.5 | -63.89 | 308.61 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.650743 | -13.51 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.75 | 21.00 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 0.87 | 63.13 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 1 | 108.90 | 308.61 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.75 | 1.5 | 285.92 | 308.61 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.01 | -194.18 | 313.39 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.023051 | -192.25 | 313.42 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.053133 | -190.84 | 313.51 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.122475 | -182.97 | 313.59 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.282311 | -138.80 | 313.63 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.5 | -70.10 | 313.64 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.650743 | -20.33 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.75 | 13.79 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 0.87 | 55.56 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 1 | 100.99 | 313.64 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.87 | 1.5 | 276.58 | 313.64 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.01 | -198.36 | 317.52 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.023051 | -196.43 | 317.56 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.053133 | -194.98 | 317.65 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.122475 | -187.28 | 317.75 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.282311 | -143.61 | 317.81 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.5 | -75.22 | 317.83 | 8.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.650743 | -26.00 | 317.83 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.75 | 7.75 | 317.84 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 0.87 | 49.19 | 317.84 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 1 | 94.35 | 317.84 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1 | 1.5 | 268.68 | 317.84 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.01 | -204.75 | 324.75 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.023051 | -202.98 | 324.79 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.053133 | -201.05 | 324.90 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.122475 | -193.72 | 325.05 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.282311 | -151.50 | 325.15 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.5 | -83.57 | 325.20 | 16.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.650743 | -36.06 | 325.22 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.75 | -3.35 | 325.22 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.87 | 37.23 | 325.23 | 9.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 1 | 81.80 | 325.24 | 10.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 1.5 | 253.20 | 325.25 | 17.00 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.01 | 171.41 | 207.12 | 12.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.023051 | 172.25 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.053133 | 178.53 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.122475 | 199.56 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.282311 | 255.60 | 207.12 | 14.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.5 | 327.17 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.650743 | 371.44 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 1 | 464.25 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 1.5 | 580.79 | 207.12 | 16.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 0.01 | 175.84 | 211.75 | 12.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 0.023051 | 176.68 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 0.053133 | 182.96 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 0.122475 | 204.24 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 0.282311 | 260.04 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 0.5 | 331.60 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 0.650743 | 375.88 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 1 | 468.44 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.023051 | 1.5 | 585.23 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.01 | 185.84 | 222.44 | 12.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.023051 | 186.68 | 222.44 | 8.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.053133 | 193.21 | 222.44 | 13.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.122475 | 214.29 | 222.44 | 14.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.282311 | 270.03 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.5 | 341.37 | 222.44 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.650743 | 385.37 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 1 | 477.69 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 1.5 | 593.80 | 222.44 | 16.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.01 | 205.09 | 242.85 | 12.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.023051 | 205.93 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.053133 | 212.16 | 242.85 | 14.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.122475 | 233.43 | 242.85 | 14.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.282311 | 289.28 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.5 | 359.59 | 242.85 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.650743 | 403.62 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 1 | 494.44 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 1.5 | 609.67 | 242.85 | 16.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 0.01 | 232.89 | 270.92 | 13.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 0.023051 | 233.73 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 0.053133 | 240.01 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 0.122475 | 261.54 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 0.282311 | 316.33 | 270.92 | 8.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 0.5 | 385.65 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 0.650743 | 428.92 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 1 | 518.74 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.282311 | 1.5 | 632.78 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.01 | 255.39 | 293.14 | 14.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.023051 | 256.24 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.053133 | 262.61 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.122475 | 283.77 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.282311 | 338.09 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.5 | 406.88 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.650743 | 449.43 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 1 | 538.24 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 1.5 | 651.09 | 293.14 | 16.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 0.01 | 266.12 | 303.26 | 14.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 0.023051 | 266.96 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 0.053133 | 273.24 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 0.122475 | 294.27 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 0.282311 | 348.31 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 0.5 | 416.38 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 0.650743 | 458.65 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 1 | 546.97 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.650743 | 1.5 | 659.00 | 303.26 | 9.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 0.01 | 281.95 | 317.52 | 14.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 0.023051 | 282.80 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 0.053133 | 289.08 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 0.122475 | 310.10 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 0.282311 | 363.15 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 0.5 | 429.72 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 0.650743 | 471.24 | 317.52 | 8.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 1 | 558.80 | 317.52 | 9.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1 | 1.5 | 669.84 | 317.52 | 10.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.01 | 291.92 | 324.76 | 15.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.023051 | 292.76 | 324.76 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.053133 | 299.15 | 324.76 | 16.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.122475 | 319.62 | 324.76 | 16.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.282311 | 371.61 | 324.76 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.5 | 436.68 | 324.76 | 16.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.650743 | 477.95 | 324.76 | 7.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 1 | 563.77 | 324.76 | 10.11 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 1.5 | 673.70 | 324.76 | 17.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.01 | 119.18 | 207.12 | 12.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.023051 | 120.82 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.053133 | 128.42 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.122475 | 150.70 | 207.12 | 13.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.282311 | 202.97 | 207.12 | 14.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.5 | 263.46 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.650743 | 300.79 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 1 | 378.77 | 207.12 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 1.5 | 478.42 | 207.12 | 16.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.01 | 123.81 | 211.75 | 12.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.023051 | 125.44 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.053133 | 133.04 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.122475 | 155.33 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.282311 | 207.59 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.5 | 268.08 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 0.650743 | 305.41 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 1 | 382.90 | 211.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.023051 | 1.5 | 482.55 | 211.75 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.01 | 133.98 | 222.44 | 12.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.023051 | 135.62 | 222.44 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.053133 | 143.03 | 222.44 | 13.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.122475 | 165.43 | 222.44 | 14.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.282311 | 217.27 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.5 | 277.22 | 222.44 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.650743 | 314.59 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 1 | 391.58 | 222.44 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 1.5 | 490.50 | 222.44 | 16.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.01 | 153.93 | 242.85 | 12.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.023051 | 155.07 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.053133 | 162.77 | 242.85 | 14.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.122475 | 185.13 | 242.85 | 14.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.282311 | 235.22 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.5 | 294.15 | 242.85 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.650743 | 330.54 | 242.85 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 1 | 406.52 | 242.85 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 1.5 | 503.97 | 242.85 | 16.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.01 | 181.70 | 270.92 | 13.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.023051 | 183.08 | 270.92 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.053133 | 190.93 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.122475 | 212.72 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.282311 | 261.49 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.5 | 318.47 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 0.650743 | 353.80 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 1 | 428.79 | 270.92 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.282311 | 1.5 | 524.94 | 270.92 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.01 | 204.04 | 293.14 | 14.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.023051 | 205.68 | 293.14 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.053133 | 213.36 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.122475 | 235.01 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.282311 | 281.83 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.5 | 337.58 | 293.14 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.650743 | 372.15 | 293.14 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 1 | 446.14 | 293.14 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 1.5 | 541.26 | 293.14 | 16.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.01 | 214.61 | 303.26 | 14.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.023051 | 216.00 | 303.26 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.053133 | 223.85 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.122475 | 245.14 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.282311 | 291.40 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.5 | 345.89 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 0.650743 | 380.72 | 303.26 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 1 | 453.70 | 303.26 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.650743 | 1.5 | 548.35 | 303.26 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 0.01 | 229.53 | 317.52 | 14.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 0.023051 | 230.92 | 317.52 | 8.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 0.053133 | 238.27 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 0.122475 | 259.06 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 0.282311 | 303.82 | 317.52 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 0.5 | 357.06 | 317.52 | 10.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 0.650743 | 391.14 | 317.52 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 1 | 463.12 | 317.52 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1 | 1.5 | 557.27 | 317.52 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.01 | 238.20 | 324.75 | 15.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.023051 | 239.83 | 324.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.053133 | 246.46 | 324.75 | 16.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.122475 | 266.23 | 324.75 | 16.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.282311 | 308.98 | 324.75 | 7.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.5 | 360.99 | 324.75 | 16.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.650743 | 394.30 | 324.75 | 9.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 1 | 465.29 | 324.75 | 11.11 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 1.5 | 558.64 | 324.75 | 17.11 |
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
| CLK-CLK-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 98.59 | 211.68 | 11.00 |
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

CLK-RESET_B-recovery_rising rise_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, rows related and columns constrained transitions in ns:

| related / constrained | 0.01 | 0.023051 | 0.053133 | 0.122475 | 0.282311 | 0.5 | 0.650743 | 0.75 | 0.87 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.023051 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset |
| 0.053133 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.122475 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.282311 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset |
| 0.5 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset |
| 0.650743 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset |
| 0.75 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset |
| 0.87 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset |
| 1 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset | no clock in reset |
| 1.5 | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | clock pulse in reset | no clock in reset |

CLK-RESET_B-removal_rising rise_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, rows related and columns constrained transitions in ns:

| related / constrained | 0.01 | 0.023051 | 0.053133 | 0.122475 | 0.282311 | 0.5 | 0.650743 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.023051 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.053133 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.122475 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.282311 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.5 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 0.650743 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 1 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |
| 1.5 | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset | no clock in reset |

Nominal searches: rounds 26, decks 41, sessions 0, transients 0, ngspice core 0.0 s of which model loads 0.0 s. The runs that made these 41 decks spent 131 sessions and 7590 transients, ngspice core 1463.0 s of which model loads 671.9 s; this run simulated 0 of those transients.

- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.constraint sha256 29a8ef1fb544fed3b0d6a57628b4cf00e112aa84927582df7ffd720699a3a252
- sky130_fd_sc_hd__dfrtp_2.tt.check.settled.pulse sha256 d1967c33f15324c2e29a85e836781321e7eb1840636130725c6c498371da0280
- sky130_fd_sc_hd__dfrtp_2.tt.check.round1.constraint sha256 b012b799d86d81d04c318b997d8bbf3507c37d7929905b12bc0f1c41b356ad57
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.constraint sha256 11dbb9c17d76ec245f80cb69de1ca61897d3f2f29240d73b44bd18c7799b7086
- sky130_fd_sc_hd__dfrtp_2.tt.check.round2.pulse sha256 1a1becae88fb258e056011440e4795513a4db857b1a3bace1593d7be62291de6
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.constraint sha256 7200b0a5053a05cbe119088c151a350a5267355589fcad3fddaecd27903f40f5
- sky130_fd_sc_hd__dfrtp_2.tt.check.round3.pulse sha256 643bc09e6ac17fb7d82126ef42da644c20fb9f5214c8a6d98425003b923e5417
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.constraint sha256 6780f0020f43437af48fcc69ef17a697a19ad6b0a6a4045a7b05c65279232c60
- sky130_fd_sc_hd__dfrtp_2.tt.check.round4.pulse sha256 4c0808b0bcfa8e4f22d0bcf7f76aae8859e230a0b1eb988fe2432951e9c42c40
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.constraint sha256 6500c3a984b70ebe5231e84ac76fb337b54313775f98fdde2f86e0c193191f2b
- sky130_fd_sc_hd__dfrtp_2.tt.check.round5.pulse sha256 af6caec083486c9db0049105ee535cc386a99a512bfdde193cc0c8ce1a385940
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.constraint sha256 cd1c87596005d389a0de3aa6f625fa518b420e66519eee7c421f8a1bb68ee914
- sky130_fd_sc_hd__dfrtp_2.tt.check.round6.pulse sha256 1d45907ea268245597de87d42ef352bd9ac9033ec6a93a3ad8d844ee3cff8cd2
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.constraint sha256 896391b3f727b1f8f114980400ffe781627e3a93dc3b10420e06313fd681c3ca
- sky130_fd_sc_hd__dfrtp_2.tt.check.round7.pulse sha256 38f2010fe4bcdcc7cd158719769aa45951009d74398d030b13dbd6ea223e401b
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.constraint sha256 cd20aacdd7027717d8ca7e4fd92c604808cc2db92e11f122a988c1975dbae7c9
- sky130_fd_sc_hd__dfrtp_2.tt.check.round8.pulse sha256 d0487664567e293d212fc9feaa6a6d3103673fb567c15c7dc35c6355ca607e3b
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.constraint sha256 a8f04c21a65ab484500fbec76719923b4d480cfdf00939dd9c36a5626835c7a2
- sky130_fd_sc_hd__dfrtp_2.tt.check.round9.pulse sha256 35a4e9a67047860f85df3383fcd2acdeaccd37403a95027c4d473d193cc60729
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.constraint sha256 2453109371d666085f6b4c8d991749ed095f74624e93858726523563cbfb0974
- sky130_fd_sc_hd__dfrtp_2.tt.check.round10.pulse sha256 bb8297fd27e61de054589c892798f37d032e99be12e0a3e930916455e51f3c44
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.constraint sha256 a93557b768eadf6a41fb7b196240abb61ed64dd4b0129de088d0ec0da775f76a
- sky130_fd_sc_hd__dfrtp_2.tt.check.round11.pulse sha256 5d7a444711825a67b2dad7ac42aa3a2bf41de47413b0c8894ab12781d50fe2e9
- sky130_fd_sc_hd__dfrtp_2.tt.check.round12.constraint sha256 ab7e419745dfc0ebd1c04effa9a58f1cbacbc2db1d969583289a903b48c389ff
- sky130_fd_sc_hd__dfrtp_2.tt.check.round12.pulse sha256 c41f75e7e9b440de374c2a1df13a1c9f546791c7e46bcca8edbe75aae8075030
- sky130_fd_sc_hd__dfrtp_2.tt.check.round13.constraint sha256 d0b3c3a36160f529873d62417f3ef12603d8b5eb75dd120b11c63c7fc9b40d41
- sky130_fd_sc_hd__dfrtp_2.tt.check.round13.pulse sha256 cb21fa99d8bf6df8b6f58044f78cdc93123aabf23bca763cc5e3b2c8ad01220b
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.constraint sha256 9fc27729f29e5ed88f204c0aa34422652abc5f7a959baa29f6d1e43ad92d565e
- sky130_fd_sc_hd__dfrtp_2.tt.check.round14.pulse sha256 1f830309172e88c3d4a3b8e9e94835eb181b32056bc7315a1476aebc73846f76
- sky130_fd_sc_hd__dfrtp_2.tt.check.round15.constraint sha256 8130825efd8daee08a10bdb104d544390602c2c45efb428b7c02b8cf6bbfea66
- sky130_fd_sc_hd__dfrtp_2.tt.check.round16.constraint sha256 b226255b6643599d284ff8d536d2fc3aea85db5778215b3c5947ee4cc8f5409e
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round1.constraint sha256 9020a9f9548927c3ceaf62e4b76f58b1b5af6b04b11d3cd5b61e8e7260647ade
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round2.constraint sha256 3522bba1eb5349344ee6f040841812c4b3087e6954745234254a0a8dda47c619
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round3.constraint sha256 8b944f5df71f1bb69f77235d45307acd4087c08ad526f57522e52ded3a7e9250
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round4.constraint sha256 335d9dba6794c072cc1e6033bfeb6726ba2809abd0cc9e398f9e632522df6815
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round5.constraint sha256 6b1d5af328b1fd4227a3969ad1031e12829e0c4154d29abb2f0084f1412294d4
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round6.constraint sha256 a642404ed166273cb27f5a10dd94996425e43cb6b681c8b6848d9dc2b381cd6d
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round7.constraint sha256 c7679a696a94572b1b36495e6fe1c6957ba658a132a449f47885466768ec7c3b
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round8.constraint sha256 2193da07351e8447c4ef0774c97810d038e106a65cbf7bc139c1d7c1cf1b3f01
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round9.constraint sha256 e292000db160ea6fd01e08a518e27fa42ef7937d822cb7986c64ef130af9164f
- sky130_fd_sc_hd__dfrtp_2.tt.check.placed.round10.constraint sha256 09dc4372a28f1229f192456ad21b69869a190811d797ed476ed8319c63839c2e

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
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.01 | -22.22 | -0.137 | 2.204 | 3.69 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.053133 | -36.89 | +0.083 | 3.531 | 3.28 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.122475 | -53.92 | +0.192 | 7.106 | 4.74 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.5 | -93.29 | +1.001 | 25.918 | 5.25 | 11.20 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1.5 | -98.66 | +2.598 | 71.397 | 3.07 | 5.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.01 | -13.92 | -0.086 | 3.594 | 4.39 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.053133 | -28.44 | +0.153 | 4.568 | 3.51 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.122475 | -44.61 | +0.250 | 7.702 | 4.66 | 9.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.5 | -81.62 | +0.874 | 26.116 | 5.28 | 11.20 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1.5 | -87.01 | +2.740 | 71.491 | 3.11 | 6.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.01 | -8.30 | -0.001 | 6.844 | 5.43 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.053133 | -22.31 | -0.026 | 7.466 | 3.34 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.122475 | -37.99 | +0.195 | 9.737 | 4.33 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.5 | -73.62 | +0.964 | 26.850 | 5.81 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1.5 | -78.28 | +2.608 | 71.800 | 3.18 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.01 | -5.11 | -0.579 | 24.090 | 5.01 | 9.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.053133 | -18.33 | -0.513 | 24.367 | 4.99 | 10.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.122475 | -33.35 | -0.329 | 25.216 | 4.89 | 9.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -66.95 | +0.612 | 35.761 | 5.76 | 11.20 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -71.32 | +2.077 | 75.750 | 4.15 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.01 | -44.94 | -1.218 | 65.051 | 5.23 | 9.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.053133 | -57.20 | -1.271 | 65.197 | 3.82 | 7.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.122475 | -71.43 | -1.165 | 65.614 | 4.85 | 8.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -104.14 | -0.177 | 70.658 | 5.96 | 11.20 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1.5 | -108.33 | +1.266 | 97.606 | 4.04 | 7.20 |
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
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.01 | -99.73 | -0.016 | 3.938 | 4.18 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.053133 | -89.09 | -0.245 | 4.885 | 5.02 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.122475 | -72.82 | -0.228 | 7.634 | 4.27 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 0.5 | 70.70 | -1.078 | 26.162 | 4.58 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.01 | 1.5 | 485.85 | -2.284 | 77.252 | 4.71 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.01 | -116.93 | +0.038 | 5.155 | 4.34 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.053133 | -106.23 | -0.097 | 5.908 | 4.07 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.122475 | -90.02 | -0.258 | 8.360 | 4.13 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 0.5 | 48.97 | -0.786 | 26.807 | 4.57 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.053133 | 1.5 | 453.06 | -2.153 | 78.455 | 4.66 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.01 | -139.64 | +0.246 | 8.893 | 4.18 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.053133 | -129.05 | +0.035 | 9.401 | 4.32 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.122475 | -113.01 | +0.027 | 11.151 | 4.15 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 0.5 | 20.76 | -0.455 | 28.577 | 4.55 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.122475 | 1.5 | 411.26 | -1.981 | 80.606 | 4.62 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.01 | -195.17 | +0.555 | 31.335 | 4.32 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.053133 | -185.00 | +0.437 | 31.603 | 4.72 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.122475 | -169.25 | +0.384 | 32.196 | 4.11 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 0.5 | -46.35 | +0.280 | 45.740 | 4.51 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 0.5 | 1.5 | 314.17 | -0.380 | 96.017 | 4.49 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.01 | -229.07 | +1.373 | 85.200 | 4.07 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.053133 | -219.08 | +0.960 | 85.326 | 3.99 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.122475 | -203.82 | +0.965 | 85.685 | 4.12 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 0.5 | -87.95 | +2.505 | 102.056 | 4.35 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (no clock in reset)_constraint | 1.5 | 1.5 | 253.20 | +5.934 | 158.379 | 4.46 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.01 | -78.62 | -0.074 | 3.265 | 4.34 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.053133 | -74.82 | -0.015 | 3.855 | 4.33 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.122475 | -63.60 | -0.157 | 6.264 | 4.47 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.5 | 70.70 | +0.010 | 25.150 | 4.55 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.01 | 1.5 | 485.85 | -2.302 | 77.241 | 4.73 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.01 | -96.05 | +0.199 | 4.590 | 4.28 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.053133 | -92.01 | -0.053 | 5.075 | 4.17 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.122475 | -81.52 | -0.061 | 7.229 | 4.40 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.5 | 49.26 | +0.182 | 25.703 | 4.55 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.053133 | 1.5 | 453.06 | -2.160 | 78.464 | 4.68 | 5.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.01 | -118.44 | +0.292 | 8.468 | 4.54 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.053133 | -114.98 | +0.320 | 8.841 | 4.09 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.122475 | -104.96 | +0.315 | 10.427 | 4.54 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.5 | 21.39 | +0.492 | 27.356 | 4.53 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.122475 | 1.5 | 411.26 | -1.994 | 80.616 | 4.63 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.01 | -172.86 | +0.777 | 30.565 | 5.07 | 7.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.053133 | -169.54 | +0.641 | 31.053 | 4.23 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.122475 | -161.07 | +0.773 | 32.184 | 4.76 | 15.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.5 | -44.48 | +1.096 | 44.652 | 4.49 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 0.5 | 1.5 | 314.17 | -0.379 | 96.014 | 4.49 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.01 | -204.75 | +2.442 | 84.863 | 4.19 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.053133 | -201.05 | +2.172 | 85.358 | 4.29 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.122475 | -193.72 | +2.090 | 87.025 | 5.01 | 14.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.5 | -83.57 | +2.807 | 101.338 | 4.39 | 6.00 |
| CLK-RESET_B-recovery_rising | rise (clock pulse in reset)_constraint | 1.5 | 1.5 | 253.20 | +6.001 | 158.315 | 4.46 | 7.00 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.01 | 171.41 | -0.226 | 6.403 | 5.32 | 11.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.053133 | 178.53 | -0.201 | 6.332 | 9.20 | 9.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.122475 | 199.56 | +0.142 | 6.446 | 5.08 | 11.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 0.5 | 327.17 | +0.156 | 10.410 | 7.26 | 15.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.01 | 1.5 | 580.79 | +0.962 | 29.369 | 6.07 | 12.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.01 | 185.84 | -0.112 | 6.981 | 5.36 | 11.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.053133 | 193.21 | -0.314 | 6.925 | 4.44 | 6.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.122475 | 214.29 | -0.184 | 7.058 | 4.54 | 8.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 0.5 | 341.37 | +0.098 | 10.852 | 6.96 | 15.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.053133 | 1.5 | 593.80 | +0.861 | 29.691 | 6.00 | 12.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.01 | 205.09 | -0.085 | 9.234 | 5.48 | 11.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.053133 | 212.16 | -0.105 | 9.238 | 4.84 | 8.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.122475 | 233.43 | -0.056 | 9.336 | 4.73 | 11.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 0.5 | 359.59 | +0.175 | 12.572 | 6.97 | 15.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.122475 | 1.5 | 609.67 | +0.716 | 30.631 | 6.04 | 12.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.01 | 255.39 | +0.307 | 27.501 | 5.69 | 11.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.053133 | 262.61 | +0.259 | 27.554 | 4.69 | 8.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.122475 | 283.77 | +0.242 | 27.641 | 4.60 | 7.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 0.5 | 406.88 | +0.411 | 29.021 | 6.62 | 15.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 0.5 | 1.5 | 651.09 | +1.208 | 41.034 | 6.07 | 11.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.01 | 291.92 | +1.992 | 74.180 | 4.69 | 9.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.053133 | 299.15 | +1.914 | 74.299 | 3.41 | 5.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.122475 | 319.62 | +2.071 | 74.293 | 3.43 | 7.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 0.5 | 436.68 | +2.304 | 74.734 | 5.36 | 10.20 |
| CLK-RESET_B-removal_rising | rise (no clock in reset)_constraint | 1.5 | 1.5 | 673.70 | +3.118 | 80.824 | 5.76 | 11.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.01 | 119.18 | +0.273 | 4.980 | 4.96 | 8.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.053133 | 128.42 | +0.098 | 4.890 | 4.65 | 11.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.122475 | 150.70 | +0.166 | 4.997 | 4.38 | 8.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 0.5 | 263.46 | +0.412 | 10.467 | 6.84 | 15.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.01 | 1.5 | 478.42 | +1.243 | 32.645 | 6.41 | 13.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.01 | 133.98 | +0.222 | 5.644 | 9.34 | 15.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.053133 | 143.03 | +0.316 | 5.584 | 4.75 | 11.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.122475 | 165.43 | +0.107 | 5.729 | 4.41 | 8.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 0.5 | 277.22 | +0.244 | 10.939 | 6.76 | 15.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.053133 | 1.5 | 490.50 | +1.084 | 33.104 | 6.49 | 13.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.01 | 153.93 | -0.039 | 8.269 | 5.07 | 11.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.053133 | 162.77 | +0.171 | 8.253 | 4.67 | 10.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.122475 | 185.13 | +0.115 | 8.381 | 4.59 | 8.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 0.5 | 294.15 | +0.324 | 12.742 | 6.73 | 15.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.122475 | 1.5 | 503.97 | +1.533 | 34.291 | 6.43 | 13.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.01 | 204.04 | +0.544 | 27.222 | 5.26 | 10.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.053133 | 213.36 | +0.377 | 27.268 | 4.38 | 6.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.122475 | 235.01 | +0.383 | 27.343 | 4.38 | 8.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 0.5 | 337.58 | +0.859 | 29.130 | 6.30 | 15.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 0.5 | 1.5 | 541.26 | +1.903 | 44.397 | 6.48 | 13.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.01 | 238.20 | +2.325 | 73.959 | 4.40 | 9.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.053133 | 246.46 | +2.314 | 73.999 | 3.44 | 6.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.122475 | 266.23 | +2.228 | 74.003 | 3.45 | 7.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 0.5 | 360.99 | +2.860 | 74.611 | 5.27 | 13.20 |
| CLK-RESET_B-removal_rising | rise (clock pulse in reset)_constraint | 1.5 | 1.5 | 558.64 | +3.419 | 82.960 | 6.50 | 13.20 |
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
| CLK-CLK-min_pulse_width | fall_constraint | 0.01 | 0.01 | 96.13 | +0.263 | 3.182 | 4.29 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.023051 | 0.023051 | 98.59 | +0.106 | 3.087 | 4.29 | 7.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.053133 | 0.053133 | 114.45 | +0.167 | 3.024 | 4.52 | 9.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.06 | 0.06 | 119.15 | +0.322 | 3.028 | 5.00 | 10.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.07 | 0.07 | 126.70 | +0.242 | 3.075 | 5.23 | 13.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.08 | 0.08 | 134.48 | +1.075 | 2.335 | 4.80 | 10.00 |
| CLK-CLK-min_pulse_width | fall_constraint | 0.09 | 0.09 | 150.40 | -0.327 | 0.112 | 4.02 | 8.00 |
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

Monte Carlo searches: rounds 39, decks 53, sessions 0, transients 0, ngspice core 0.0 s of which model loads 0.0 s. The runs that made these 53 decks spent 234 sessions and 470866 transients, ngspice core 49653.0 s of which model loads 1168.4 s; this run simulated 0 of those transients.

- CLK-D-setup_rising: seeds 100810000 to 100810399
- CLK-D-hold_rising: seeds 101210000 to 101210399
- CLK-RESET_B-recovery_rising: seeds 101610000 to 101610399
- CLK-RESET_B-removal_rising: seeds 102010000 to 102010399
- CLK-CLK-min_pulse_width: seeds 102410000 to 102410399
- RESET_B-RESET_B-min_pulse_width: seeds 102810000 to 102810399
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.settled.constraint sha256 c9bbfde8a1d92779ffe29f0224d81e16a1ec846c047b3294426e7186f7dece94
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.settled.pulse sha256 f66230de7623916d0f938abeeb61a2f4365979f2f8d5ec3eae260feac4bec596
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round1.constraint sha256 69fd3cd9c062e0b0184dc2e8e180108485f75e2b4ba05f7b4a4d274c35546936
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round1.pulse sha256 accfa998994fb3ea6b7bad02d6754fb4609610a05c3c3d3840adc009274cbb7f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round2.constraint sha256 a887536cc9c7ff44db91582dda64061b114190273662e055adddbb4b046d2e3a
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round2.pulse sha256 f80f6e89e9786b7fb2344f258c4463125ac28da35e1cd77fe2a8424c8d21e085
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round3.constraint sha256 4461f600195b30f0816f696cba1106c25827cb5e9ad4c57ea51644cc8a58a5dc
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round3.pulse sha256 1e1865030039aa5b6a402161c748b8f29ad5d3febcb62d444ddac1f6d6d31c66
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round4.constraint sha256 56382cb4d0ab16ea891d37eae16b5205d75b3c1f8f16e75f80bddf4ef6e69d1f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round4.pulse sha256 a4e0d14d8e9daf5d75334de8098956fbc36e8f4a26f80aab26c6d4e0491dcd75
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round5.constraint sha256 e105fd18fb827f7d83df44990c03c0b7b1182003dcd5287e06e2a26442664779
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round5.pulse sha256 cc1e911e04f08be2bacb4d83f12cbd10251633cb7b595cb09f58b9a11e556aad
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round6.constraint sha256 590075b92eda42bd0c08e3eb718a7805bb1bfb535f73e1a40e223fb7ce65ad5b
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round6.pulse sha256 f8e93b344cce776934ece1c9bb4740b4cbc50f53b1ac862b2e7278d3dbb5a1e6
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round7.constraint sha256 3efbb79e49547f97e041cfff0cabdc9450d0769e82e86c96fcebe785eb619a78
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round7.pulse sha256 70c052665d2f150c214862f09fbd634911ddca01859d60de81d4cd549cbd3fa9
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round8.constraint sha256 a3781140dd1abdc4d6c293275023851bfb2dd0fa736318783780389c07cf80d9
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round8.pulse sha256 e6832c27f2c2d08e238994eb833a43c33213630b673f50b17211d548fc2d79f9
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round9.constraint sha256 a2ddb45f24dcd10ca9d75f837e2ad5dd5f702d32f2f971e7aa590933ef1a736f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round9.pulse sha256 1fb37891f23b73646c66cd7136e76d499b7d40503b4617008d0472ff5706c570
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round10.constraint sha256 b87aa41f7061b6fc677b8d51041f5ebea302a48018a2a1db199361963fd87081
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round10.pulse sha256 4d12cf7bc04b12c3db4b3273249d500305e6de0650f99d0dcc7b46a584bd08ad
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round11.constraint sha256 23547ba0481747209c62b5e6cec5eb47af52b652029e877c6587d6e0f5c47fec
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round11.pulse sha256 d577b462c4eaaa4d36e77182c56ce974059e7ae6887e86266dafc3b293646de5
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round12.constraint sha256 f75652cdcd349b825d9332b0f39289f7e56a8de476ef0133cec08541632da91c
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round12.pulse sha256 2b568ee3836ce98fa541f542c0e243aca271985dd2e153f8419c9c15cc236c7d
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round13.constraint sha256 fad573fee16e2a5aafb20d3cd118d967e275e4f87f0f0e4399b32feee2a2d076
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round14.constraint sha256 117179ecf041e03ae9a27b75cfcb70e1e200c11876d849cb92e09a86f44a52c2
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round15.constraint sha256 9a55579c95a33c4924144c8173a7b0494f59da7cc4f2f1d8b39bd622018e89f0
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round16.constraint sha256 6a86f5e416574fbecb9133b4cd614e4cd0cfd34614691ec94b240c975a2e5721
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round17.constraint sha256 480eee28cd1f566e15a19088e7b265c71230ca72257583ae56561b38b7157f04
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round18.constraint sha256 be251e29d802d82a3aff03dd308d4d33d2eaa5d729c52025e7e3d250b639e68f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round19.constraint sha256 11ef6bb488e0212bec4cd2a36ddf739319e2a48679b47ee690bbdcd8c0c87b10
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round20.constraint sha256 caaf6cd1cb43308cc219c094cd165ed9db40db256d736dbb93b7c64ea993e76f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round21.constraint sha256 ddb59df626a2000069cdd25ca190c97e89fc770685664ce65589cbe34690a912
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round22.constraint sha256 e3a2253f96bbe53d1f7efe571cbe167283deb76418ea553d55f98abcea82f4b8
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round23.constraint sha256 b4dcd0726246fe219e41c8d1048bf4743dede40a27822283db23b191d74c8b62
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round24.constraint sha256 8f55ee834414db597b719fb14400040db2ed5a64c90bf040e59a5a623793335f
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round25.constraint sha256 d24df1168f4bb7e547b953708babe021557d9c2185b6062e52899c7cbec12986
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round26.constraint sha256 0f16fcc2f3f6c0d3ecf8338ec0214db82f698ba789cc6a8369491d3a2803caec
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round27.constraint sha256 66733c27b2b98f54a55e99e69871453b31e93b0b2b0937bab180fc269b23e866
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round28.constraint sha256 16ade27159e3154b683337281e8152ea4ddd7e065c811cb2b551f6b5d4f6e9ca
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round29.constraint sha256 ad18268f9633787034697f54d9385665f659aa2947a87c84f08805e48e57445e
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round30.constraint sha256 53b79293b6d939649398dc191755e8df2b3b17cdf1fe82234d8bd596d9b37aec
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round31.constraint sha256 add2bade5f115edba9ff5b2aea58d828b9547c638844b35824469ca38663193c
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round32.constraint sha256 20c71b56264685fd43cb78dd3370ebb14a6c71c3cdf9c43407e60860ecd0cda7
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round33.constraint sha256 eaa3e3880f726480ae4e665d4b94720588a3803e4bdfd95f868e97d354ab598e
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round34.constraint sha256 a8bbea7e4697f4b16509a2d82020be62440f07dfe80fbb09a75f3a16d0292670
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round35.constraint sha256 937dcfbebfe4b5612f730eebd85b6fd1901596ff2368699b8a2a2683ccd90fa1
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round36.constraint sha256 4c331b5fd9e149d1de2a16ff9b4c1688f033e36e9dc69dfa225fdbe7ac3e2d89
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round37.constraint sha256 631fcb343ff8628539199d4e60ff82a774c0fb9239f5c882cc9bb151767e093a
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round38.constraint sha256 8d2123598098fe6baee02dbf03c9aa04114f00039e9032de274a3a5c3dcb7f29
- sky130_fd_sc_hd__dfrtp_2.tt.check-sigma.round39.constraint sha256 c83a90b0dec5984cc51bb67f7ab4d98da42cc721a30e38506a148099dd377529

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
| 0.01 | 2.204 | 2.577 | 3.531 | 7.106 | 15.047 | 25.918 | 32.767 | 48.649 | 71.397 |
| 0.0230506 | 2.548 | 2.882 | 3.773 | 7.241 | 15.123 | 25.965 | 32.807 | 48.680 | 71.420 |
| 0.0531329 | 3.594 | 3.842 | 4.568 | 7.702 | 15.371 | 26.116 | 32.934 | 48.775 | 71.491 |
| 0.1224745 | 6.844 | 6.994 | 7.466 | 9.737 | 16.544 | 26.850 | 33.539 | 49.210 | 71.800 |
| 0.2823108 | 14.088 | 14.177 | 14.450 | 15.788 | 20.787 | 29.737 | 35.936 | 50.928 | 73.016 |
| 0.5 | 24.090 | 24.161 | 24.367 | 25.216 | 28.675 | 35.761 | 41.101 | 54.748 | 75.750 |
| 0.6507428 | 30.252 | 30.314 | 30.489 | 31.196 | 34.095 | 40.287 | 45.122 | 57.874 | 78.080 |
| 1 | 44.554 | 44.603 | 44.739 | 45.267 | 47.383 | 52.102 | 55.972 | 66.761 | 84.952 |
| 1.5 | 65.051 | 65.090 | 65.197 | 65.614 | 67.161 | 70.658 | 73.599 | 82.180 | 97.606 |

CLK-D-hold_rising rise_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | -0.137 | -0.071 | +0.083 | +0.192 | +0.535 | +1.001 | +1.242 | +1.800 | +2.598 |
| 0.0230506 | -0.121 | -0.053 | +0.104 | +0.210 | +0.529 | +0.963 | +1.216 | +1.802 | +2.641 |
| 0.0531329 | -0.086 | -0.013 | +0.153 | +0.250 | +0.515 | +0.874 | +1.155 | +1.807 | +2.740 |
| 0.1224745 | -0.001 | -0.009 | -0.026 | +0.195 | +0.521 | +0.964 | +1.212 | +1.786 | +2.608 |
| 0.2823108 | -0.246 | -0.242 | -0.232 | -0.027 | +0.330 | +0.815 | +1.052 | +1.599 | +2.383 |
| 0.5 | -0.579 | -0.559 | -0.513 | -0.329 | +0.070 | +0.612 | +0.833 | +1.345 | +2.077 |
| 0.6507428 | -0.675 | -0.661 | -0.627 | -0.455 | -0.054 | +0.493 | +0.714 | +1.224 | +1.955 |
| 1 | -0.898 | -0.896 | -0.892 | -0.747 | -0.339 | +0.218 | +0.437 | +0.945 | +1.671 |
| 1.5 | -1.218 | -1.234 | -1.271 | -1.165 | -0.747 | -0.177 | +0.041 | +0.545 | +1.266 |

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
| 0.01 | 3.265 | 3.359 | 3.855 | 6.264 | 13.973 | 25.156 | 32.930 | 38.081 | 44.327 | 51.109 | 77.263 |
| 0.0230506 | 3.656 | 3.745 | 4.206 | 6.532 | 14.152 | 25.310 | 33.108 | 38.277 | 44.547 | 51.355 | 77.616 |
| 0.0531329 | 4.590 | 4.672 | 5.075 | 7.229 | 14.622 | 25.709 | 33.558 | 38.766 | 45.088 | 51.957 | 78.466 |
| 0.1224745 | 8.468 | 8.544 | 8.841 | 10.427 | 16.799 | 27.360 | 35.183 | 40.412 | 46.783 | 53.725 | 80.618 |
| 0.2823108 | 17.800 | 17.896 | 18.177 | 19.331 | 24.213 | 33.335 | 40.700 | 45.738 | 51.955 | 58.798 | 85.680 |
| 0.5 | 30.565 | 30.701 | 31.053 | 32.184 | 36.567 | 44.652 | 51.576 | 56.398 | 62.428 | 69.143 | 96.010 |
| 0.6507428 | 38.741 | 38.879 | 39.225 | 40.389 | 44.735 | 52.517 | 59.308 | 64.049 | 69.996 | 76.643 | 103.439 |
| 0.75 | 44.128 | 44.266 | 44.610 | 45.815 | 50.214 | 57.922 | 64.701 | 69.432 | 75.368 | 82.009 | 108.863 |
| 0.87 | 50.643 | 50.782 | 51.125 | 52.389 | 56.907 | 64.621 | 71.453 | 76.209 | 82.174 | 88.849 | 115.888 |
| 1 | 57.702 | 57.843 | 58.186 | 59.523 | 64.217 | 72.028 | 78.981 | 83.806 | 89.848 | 96.604 | 123.978 |
| 1.5 | 84.863 | 85.008 | 85.358 | 87.025 | 92.644 | 101.339 | 109.170 | 114.527 | 121.180 | 128.573 | 158.323 |

CLK-RESET_B-recovery_rising rise_constraint, mean shift (ps):

| related / constrained | 0.01 | 0.0230506 | 0.0531329 | 0.1224745 | 0.2823108 | 0.5 | 0.6507428 | 0.75 | 0.87 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | -0.074 | -0.056 | -0.015 | -0.157 | -0.086 | +0.022 | -0.327 | -0.555 | -0.830 | -1.128 | -2.248 |
| 0.0230506 | +0.009 | -0.002 | -0.027 | -0.127 | -0.047 | +0.070 | -0.280 | -0.509 | -0.787 | -1.086 | -2.216 |
| 0.0531329 | +0.199 | +0.123 | -0.053 | -0.061 | +0.042 | +0.193 | -0.162 | -0.396 | -0.677 | -0.982 | -2.134 |
| 0.1224745 | +0.292 | +0.301 | +0.320 | +0.315 | +0.390 | +0.501 | +0.125 | -0.122 | -0.421 | -0.744 | -1.958 |
| 0.2823108 | +0.498 | +0.485 | +0.456 | +0.509 | +0.610 | +0.749 | +0.439 | +0.234 | -0.012 | -0.280 | -1.277 |
| 0.5 | +0.777 | +0.736 | +0.641 | +0.773 | +0.910 | +1.097 | +0.875 | +0.729 | +0.552 | +0.361 | -0.336 |
| 0.6507428 | +1.028 | +0.981 | +0.871 | +0.971 | +1.133 | +1.355 | +1.238 | +1.162 | +1.069 | +0.969 | +0.619 |
| 0.75 | +1.194 | +1.142 | +1.023 | +1.102 | +1.281 | +1.524 | +1.478 | +1.447 | +1.410 | +1.370 | +1.251 |
| 0.87 | +1.393 | +1.337 | +1.207 | +1.260 | +1.459 | +1.730 | +1.768 | +1.793 | +1.823 | +1.856 | +2.017 |
| 1 | +1.610 | +1.548 | +1.406 | +1.431 | +1.652 | +1.952 | +2.082 | +2.167 | +2.270 | +2.381 | +2.847 |
| 1.5 | +2.442 | +2.360 | +2.172 | +2.090 | +2.393 | +2.808 | +3.289 | +3.606 | +3.989 | +4.405 | +6.052 |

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
# Constraint searches of sky130_fd_sc_hd__sdfxtp_1 at tt

Run record written by ogsigma 0.1.0. The first row and column of each table, its far corner, and both ends of a pulse width are halving searches between a failing and a passing arrival; every other point is searched around the value that they predict. Every search is closed to 0.5 ps, with the output loaded by 4.319059 fF. Steps are transients: the search steps, and the settled transient shared by the points of a table row at one related transition and counted in each by its share. They come to 8.28 a search on average over 1410 searches.

| arc | table | related (ns) | constrained (ns) | value (ps) | settled delay (ps) | steps |
|---|---|---|---|---|---|---|
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.01 | 64.14 | 199.25 | 11.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.023051 | 68.34 | 199.25 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.053133 | 78.71 | 199.25 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.122475 | 100.15 | 199.25 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.282311 | 136.14 | 199.25 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.5 | 166.82 | 199.25 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 0.650743 | 181.89 | 199.25 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1 | 204.74 | 199.25 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 0.01 | 1.5 | 220.63 | 199.25 | 16.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.01 | 58.82 | 203.91 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.023051 | 63.27 | 203.91 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.053133 | 73.39 | 203.91 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.122475 | 95.08 | 203.91 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.282311 | 130.96 | 203.91 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.5 | 161.84 | 203.91 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 0.650743 | 176.56 | 203.91 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 1 | 199.46 | 203.91 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.023051 | 1.5 | 215.23 | 203.91 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.01 | 50.28 | 214.64 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.023051 | 54.72 | 214.64 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.053133 | 64.85 | 214.64 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.122475 | 86.54 | 214.64 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.282311 | 121.47 | 214.64 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.5 | 151.50 | 214.64 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 0.650743 | 166.23 | 214.64 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 1 | 188.34 | 214.64 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.053133 | 1.5 | 203.98 | 214.64 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.01 | 42.45 | 235.13 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.023051 | 46.90 | 235.13 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.053133 | 56.77 | 235.13 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.122475 | 77.71 | 235.13 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.282311 | 110.22 | 235.13 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.5 | 138.26 | 235.13 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 0.650743 | 151.89 | 235.13 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 1 | 172.56 | 235.13 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.122475 | 1.5 | 187.16 | 235.13 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.01 | 36.98 | 263.35 | 13.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.023051 | 41.17 | 263.35 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.053133 | 51.30 | 263.35 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.122475 | 71.60 | 263.35 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.282311 | 102.06 | 263.35 | 5.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.5 | 127.54 | 263.35 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 0.650743 | 140.35 | 263.35 | 6.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 1 | 159.24 | 263.35 | 10.11 |
| CLK-D-setup_rising | rise_constraint | 0.282311 | 1.5 | 171.74 | 263.35 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.01 | 37.21 | 285.56 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.023051 | 41.83 | 285.56 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.053133 | 51.53 | 285.56 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.122475 | 71.53 | 285.56 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.282311 | 100.53 | 285.56 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.5 | 125.07 | 285.56 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 0.650743 | 137.10 | 285.56 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1 | 154.99 | 285.56 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.5 | 1.5 | 166.61 | 285.56 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.01 | 40.07 | 295.70 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.023051 | 44.62 | 295.70 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.053133 | 54.39 | 295.70 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.122475 | 74.09 | 295.70 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.282311 | 102.80 | 295.70 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.5 | 126.75 | 295.70 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 0.650743 | 138.27 | 295.70 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 1 | 155.64 | 295.70 | 10.11 |
| CLK-D-setup_rising | rise_constraint | 0.650743 | 1.5 | 167.22 | 295.70 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.01 | 51.53 | 310.12 | 14.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.023051 | 55.48 | 310.12 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.053133 | 65.26 | 310.12 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.122475 | 84.81 | 310.12 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.282311 | 113.03 | 310.12 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.5 | 135.81 | 310.12 | 10.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 0.650743 | 146.91 | 310.12 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 1 | 163.76 | 310.12 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 1 | 1.5 | 174.53 | 310.12 | 12.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.01 | 73.65 | 317.92 | 15.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.023051 | 78.10 | 317.92 | 4.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.053133 | 87.54 | 317.92 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.122475 | 107.00 | 317.92 | 7.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.282311 | 134.73 | 317.92 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.5 | 156.85 | 317.92 | 9.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 0.650743 | 167.40 | 317.92 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1 | 183.31 | 317.92 | 8.11 |
| CLK-D-setup_rising | rise_constraint | 1.5 | 1.5 | 193.97 | 317.92 | 17.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.01 | 131.95 | 169.23 | 11.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.023051 | 135.42 | 169.23 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.053133 | 145.75 | 169.23 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.122475 | 173.51 | 169.23 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.282311 | 239.67 | 169.23 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.5 | 316.71 | 169.23 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 0.650743 | 362.19 | 169.23 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1 | 452.74 | 169.23 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 0.01 | 1.5 | 560.37 | 169.23 | 16.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.01 | 125.91 | 174.04 | 12.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.023051 | 129.62 | 174.04 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.053133 | 140.06 | 174.04 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.122475 | 167.54 | 174.04 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.282311 | 234.07 | 174.04 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.5 | 311.27 | 174.04 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 0.650743 | 356.64 | 174.04 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 1 | 447.23 | 174.04 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.023051 | 1.5 | 554.82 | 174.04 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.01 | 115.22 | 185.10 | 12.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.023051 | 118.59 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.053133 | 129.00 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.122475 | 156.53 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.282311 | 223.17 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.5 | 300.42 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 0.650743 | 345.81 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 1 | 436.36 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.053133 | 1.5 | 544.18 | 185.10 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.01 | 99.74 | 205.12 | 12.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.023051 | 103.22 | 205.12 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.053133 | 113.64 | 205.12 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.122475 | 141.23 | 205.12 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.282311 | 208.07 | 205.12 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.5 | 285.16 | 205.12 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 0.650743 | 330.50 | 205.12 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 1 | 421.46 | 205.12 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.122475 | 1.5 | 530.32 | 205.12 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.01 | 80.00 | 231.41 | 13.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.023051 | 83.27 | 231.41 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.053133 | 93.67 | 231.41 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.122475 | 121.39 | 231.41 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.282311 | 188.22 | 231.41 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.5 | 265.10 | 231.41 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 0.650743 | 310.47 | 231.41 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 1 | 402.23 | 231.41 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.282311 | 1.5 | 513.22 | 231.41 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.01 | 64.68 | 251.48 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.023051 | 68.16 | 251.48 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.053133 | 78.61 | 251.48 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.122475 | 106.45 | 251.48 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.282311 | 173.10 | 251.48 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.5 | 249.65 | 251.48 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 0.650743 | 294.99 | 251.48 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1 | 387.13 | 251.48 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.5 | 1.5 | 499.29 | 251.48 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.01 | 58.51 | 260.19 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.023051 | 62.16 | 260.19 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.053133 | 72.66 | 260.19 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.122475 | 100.66 | 260.19 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.282311 | 167.00 | 260.19 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.5 | 243.23 | 260.19 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 0.650743 | 288.49 | 260.19 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 1 | 380.71 | 260.19 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 0.650743 | 1.5 | 493.37 | 260.19 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.01 | 52.45 | 271.21 | 14.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.023051 | 56.12 | 271.21 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.053133 | 66.78 | 271.21 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.122475 | 94.88 | 271.21 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.282311 | 160.73 | 271.21 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.5 | 236.57 | 271.21 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 0.650743 | 281.75 | 271.21 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 1 | 373.80 | 271.21 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1 | 1.5 | 486.93 | 271.21 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.01 | 55.41 | 273.79 | 15.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.023051 | 58.98 | 273.79 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.053133 | 69.83 | 273.79 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.122475 | 98.24 | 273.79 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.282311 | 163.74 | 273.79 | 7.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.5 | 239.27 | 273.79 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 0.650743 | 284.14 | 273.79 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1 | 376.10 | 273.79 | 6.11 |
| CLK-D-setup_rising | fall_constraint | 1.5 | 1.5 | 489.20 | 273.79 | 17.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.01 | -43.52 | 169.99 | 11.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.023051 | -47.81 | 169.99 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.053133 | -57.76 | 169.99 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.122475 | -78.72 | 169.99 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.282311 | -109.25 | 169.99 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.5 | -133.20 | 169.99 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 0.650743 | -143.41 | 169.99 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1 | -156.43 | 169.99 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 0.01 | 1.5 | -160.91 | 169.99 | 16.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.01 | -40.05 | 174.60 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.023051 | -44.34 | 174.60 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.053133 | -54.29 | 174.60 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.122475 | -75.24 | 174.60 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.282311 | -105.77 | 174.60 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.5 | -129.27 | 174.60 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 0.650743 | -139.77 | 174.60 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1 | -153.10 | 174.60 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.023051 | 1.5 | -157.48 | 174.60 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.01 | -35.31 | 185.35 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.023051 | -39.60 | 185.35 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.053133 | -49.55 | 185.35 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.122475 | -70.24 | 185.35 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.282311 | -99.71 | 185.35 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.5 | -123.29 | 185.35 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 0.650743 | -133.84 | 185.35 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1 | -147.74 | 185.35 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.053133 | 1.5 | -152.46 | 185.35 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.01 | -30.09 | 205.15 | 12.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.023051 | -34.73 | 205.15 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.053133 | -44.73 | 205.15 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.122475 | -65.02 | 205.15 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.282311 | -93.36 | 205.15 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.5 | -116.49 | 205.15 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 0.650743 | -127.06 | 205.15 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1 | -141.50 | 205.15 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.122475 | 1.5 | -147.65 | 205.15 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.01 | -27.23 | 231.41 | 13.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.023051 | -31.76 | 231.41 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.053133 | -41.71 | 231.41 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.122475 | -61.17 | 231.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.282311 | -88.95 | 231.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.5 | -111.21 | 231.41 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 0.650743 | -121.61 | 231.41 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1 | -136.13 | 231.41 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.282311 | 1.5 | -143.37 | 231.41 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.01 | -30.03 | 251.48 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.023051 | -34.31 | 251.48 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.053133 | -44.01 | 251.48 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.122475 | -63.44 | 251.48 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.282311 | -90.64 | 251.48 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.5 | -112.25 | 251.48 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 0.650743 | -122.47 | 251.48 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1 | -137.03 | 251.48 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.5 | 1.5 | -144.60 | 251.48 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.01 | -34.02 | 260.19 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.023051 | -38.31 | 260.19 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.053133 | -47.98 | 260.19 | 4.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.122475 | -67.41 | 260.19 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.282311 | -94.33 | 260.19 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.5 | -115.70 | 260.19 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 0.650743 | -125.91 | 260.19 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1 | -140.19 | 260.19 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 0.650743 | 1.5 | -147.90 | 260.19 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.01 | -47.39 | 271.21 | 14.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.023051 | -51.68 | 271.21 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.053133 | -61.38 | 271.21 | 5.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.122475 | -80.55 | 271.21 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.282311 | -107.13 | 271.21 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.5 | -128.34 | 271.21 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 0.650743 | -137.95 | 271.21 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 1 | -152.30 | 271.21 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1 | 1.5 | -160.29 | 271.21 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.01 | -72.33 | 273.78 | 15.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.023051 | -76.61 | 273.78 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.053133 | -85.98 | 273.78 | 6.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.122475 | -104.76 | 273.78 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.282311 | -131.68 | 273.78 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.5 | -152.38 | 273.78 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 0.650743 | -162.13 | 273.78 | 8.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1 | -175.87 | 273.78 | 7.11 |
| CLK-D-hold_rising | rise_constraint | 1.5 | 1.5 | -183.49 | 273.78 | 17.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.01 | -78.34 | 199.26 | 11.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.023051 | -82.10 | 199.26 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.053133 | -92.48 | 199.26 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.122475 | -119.93 | 199.26 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.282311 | -184.54 | 199.26 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.5 | -253.31 | 199.26 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 0.650743 | -292.87 | 199.26 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1 | -369.92 | 199.26 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 0.01 | 1.5 | -462.16 | 199.26 | 16.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.01 | -74.59 | 203.92 | 12.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.023051 | -78.33 | 203.92 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.053133 | -88.75 | 203.92 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.122475 | -116.36 | 203.92 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.282311 | -181.00 | 203.92 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.5 | -250.07 | 203.92 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 0.650743 | -289.78 | 203.92 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 1 | -367.40 | 203.92 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.023051 | 1.5 | -460.15 | 203.92 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.01 | -66.44 | 214.65 | 12.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.023051 | -70.28 | 214.65 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.053133 | -80.72 | 214.65 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.122475 | -108.47 | 214.65 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.282311 | -173.71 | 214.65 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.5 | -243.73 | 214.65 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 0.650743 | -284.24 | 214.65 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 1 | -364.25 | 214.65 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.053133 | 1.5 | -458.99 | 214.65 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.01 | -53.17 | 235.15 | 12.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.023051 | -57.02 | 235.15 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.053133 | -67.40 | 235.15 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.122475 | -95.23 | 235.15 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.282311 | -161.01 | 235.15 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.5 | -231.88 | 235.15 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 0.650743 | -274.01 | 235.15 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 1 | -357.16 | 235.15 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.122475 | 1.5 | -456.27 | 235.15 | 8.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.01 | -34.96 | 263.38 | 13.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.023051 | -38.34 | 263.38 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.053133 | -48.74 | 263.38 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.122475 | -76.70 | 263.38 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.282311 | -142.41 | 263.38 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.5 | -213.75 | 263.38 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 0.650743 | -256.63 | 263.38 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 1 | -342.06 | 263.38 | 4.11 |
| CLK-D-hold_rising | fall_constraint | 0.282311 | 1.5 | -445.15 | 263.38 | 8.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.01 | -21.05 | 285.58 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.023051 | -24.66 | 285.58 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.053133 | -35.25 | 285.58 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.122475 | -63.32 | 285.58 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.282311 | -128.35 | 285.58 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.5 | -200.06 | 285.58 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 0.650743 | -242.95 | 285.58 | 5.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1 | -329.37 | 285.58 | 8.11 |
| CLK-D-hold_rising | fall_constraint | 0.5 | 1.5 | -434.40 | 285.58 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.01 | -15.26 | 295.72 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.023051 | -19.14 | 295.72 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.053133 | -29.64 | 295.72 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.122475 | -57.93 | 295.72 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.282311 | -122.84 | 295.72 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.5 | -194.43 | 295.72 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 0.650743 | -237.35 | 295.72 | 4.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 1 | -324.17 | 295.72 | 9.11 |
| CLK-D-hold_rising | fall_constraint | 0.650743 | 1.5 | -430.01 | 295.72 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.01 | -9.20 | 310.12 | 14.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.023051 | -13.41 | 310.12 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.053133 | -24.35 | 310.12 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.122475 | -52.74 | 310.12 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.282311 | -117.60 | 310.12 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.5 | -189.09 | 310.12 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 0.650743 | -231.73 | 310.12 | 4.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 1 | -319.27 | 310.12 | 10.11 |
| CLK-D-hold_rising | fall_constraint | 1 | 1.5 | -426.02 | 310.12 | 11.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.01 | -12.61 | 317.89 | 15.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.023051 | -16.48 | 317.89 | 8.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.053133 | -27.32 | 317.89 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.122475 | -56.11 | 317.89 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.282311 | -121.05 | 317.89 | 7.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.5 | -192.27 | 317.89 | 6.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 0.650743 | -235.13 | 317.89 | 4.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1 | -322.39 | 317.89 | 9.11 |
| CLK-D-hold_rising | fall_constraint | 1.5 | 1.5 | -430.16 | 317.89 | 17.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 0.01 | 85.22 | 199.36 | 11.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 0.023051 | 89.36 | 199.36 | 13.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 0.053133 | 98.16 | 199.36 | 13.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 0.122475 | 117.87 | 199.36 | 13.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 0.282311 | 156.31 | 199.36 | 14.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 0.5 | 192.74 | 199.36 | 15.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 0.650743 | 212.42 | 199.36 | 15.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 1 | 245.69 | 199.36 | 15.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.01 | 1.5 | 275.71 | 199.36 | 16.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 0.01 | 79.85 | 204.02 | 12.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 0.023051 | 84.25 | 204.02 | 4.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 0.053133 | 93.05 | 204.02 | 4.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 0.122475 | 112.76 | 204.02 | 4.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 0.282311 | 150.94 | 204.02 | 5.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 0.5 | 187.82 | 204.02 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 0.650743 | 207.13 | 204.02 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 1 | 240.55 | 204.02 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.023051 | 1.5 | 270.51 | 204.02 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 0.01 | 71.23 | 214.76 | 12.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 0.023051 | 75.37 | 214.76 | 5.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 0.053133 | 84.43 | 214.76 | 4.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 0.122475 | 103.88 | 214.76 | 5.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 0.282311 | 141.71 | 214.76 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 0.5 | 178.08 | 214.76 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 0.650743 | 197.38 | 214.76 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 1 | 230.43 | 214.76 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.053133 | 1.5 | 260.23 | 214.76 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 0.01 | 63.06 | 235.25 | 12.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 0.023051 | 67.45 | 235.25 | 4.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 0.053133 | 76.00 | 235.25 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 0.122475 | 95.71 | 235.25 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 0.282311 | 132.35 | 235.25 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 0.5 | 167.40 | 235.25 | 9.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 0.650743 | 185.78 | 235.25 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 1 | 217.44 | 235.25 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.122475 | 1.5 | 245.89 | 235.25 | 3.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 0.01 | 57.82 | 263.46 | 13.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 0.023051 | 62.21 | 263.46 | 4.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 0.053133 | 70.76 | 263.46 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 0.122475 | 90.20 | 263.46 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 0.282311 | 126.51 | 263.46 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 0.5 | 160.20 | 263.46 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 0.650743 | 177.94 | 263.46 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 1 | 208.21 | 263.46 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.282311 | 1.5 | 235.01 | 263.46 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 0.01 | 58.52 | 285.65 | 14.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 0.023051 | 62.66 | 285.65 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 0.053133 | 71.46 | 285.65 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 0.122475 | 90.55 | 285.65 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 0.282311 | 126.66 | 285.65 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 0.5 | 159.90 | 285.65 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 0.650743 | 177.37 | 285.65 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 1 | 206.62 | 285.65 | 9.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.5 | 1.5 | 233.01 | 285.65 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 0.01 | 61.37 | 295.78 | 14.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 0.023051 | 65.52 | 295.78 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 0.053133 | 74.32 | 295.78 | 6.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 0.122475 | 93.41 | 295.78 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 0.282311 | 129.53 | 295.78 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 0.5 | 162.53 | 295.78 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 0.650743 | 179.68 | 295.78 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 1 | 208.82 | 295.78 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 0.650743 | 1.5 | 234.75 | 295.78 | 10.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 0.01 | 72.70 | 310.19 | 14.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 0.023051 | 76.59 | 310.19 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 0.053133 | 85.39 | 310.19 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 0.122475 | 104.54 | 310.19 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 0.282311 | 140.48 | 310.19 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 0.5 | 173.36 | 310.19 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 0.650743 | 190.34 | 310.19 | 10.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 1 | 218.95 | 310.19 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 1 | 1.5 | 244.67 | 310.19 | 9.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 0.01 | 94.89 | 317.97 | 15.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 0.023051 | 99.03 | 317.97 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 0.053133 | 107.84 | 317.97 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 0.122475 | 126.87 | 317.97 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 0.282311 | 162.85 | 317.97 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 0.5 | 195.60 | 317.97 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 0.650743 | 212.59 | 317.97 | 7.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 1 | 240.72 | 317.97 | 8.11 |
| CLK-SCD-setup_rising | rise_constraint | 1.5 | 1.5 | 265.71 | 317.97 | 17.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 0.01 | 183.26 | 169.15 | 11.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 0.023051 | 188.74 | 169.15 | 13.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 0.053133 | 200.81 | 169.15 | 13.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 0.122475 | 226.68 | 169.15 | 13.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 0.282311 | 285.39 | 169.15 | 14.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 0.5 | 360.34 | 169.15 | 15.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 0.650743 | 406.39 | 169.15 | 15.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 1 | 501.05 | 169.15 | 15.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.01 | 1.5 | 617.43 | 169.15 | 16.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 0.01 | 177.47 | 173.76 | 12.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 0.023051 | 182.93 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 0.053133 | 195.08 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 0.122475 | 220.97 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 0.282311 | 279.49 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 0.5 | 354.59 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 0.650743 | 400.82 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 1 | 495.61 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.023051 | 1.5 | 611.85 | 173.76 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 0.01 | 166.70 | 184.88 | 12.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 0.023051 | 171.95 | 184.88 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 0.053133 | 184.09 | 184.88 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 0.122475 | 209.98 | 184.88 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 0.282311 | 268.57 | 184.88 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 0.5 | 343.60 | 184.88 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 0.650743 | 389.78 | 184.88 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 1 | 484.57 | 184.88 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.053133 | 1.5 | 600.89 | 184.88 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 0.01 | 151.67 | 205.09 | 12.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 0.023051 | 156.88 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 0.053133 | 169.02 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 0.122475 | 194.91 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 0.282311 | 253.58 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 0.5 | 328.75 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 0.650743 | 375.02 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 1 | 469.93 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.122475 | 1.5 | 586.76 | 205.09 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 0.01 | 132.10 | 231.41 | 13.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 0.023051 | 137.43 | 231.41 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 0.053133 | 149.53 | 231.41 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 0.122475 | 175.40 | 231.41 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 0.282311 | 234.15 | 231.41 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 0.5 | 309.70 | 231.41 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 0.650743 | 356.35 | 231.41 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 1 | 451.97 | 231.41 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.282311 | 1.5 | 569.98 | 231.41 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 0.01 | 117.03 | 251.48 | 14.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 0.023051 | 122.44 | 251.48 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 0.053133 | 134.56 | 251.48 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 0.122475 | 160.50 | 251.48 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 0.282311 | 219.45 | 251.48 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 0.5 | 295.32 | 251.48 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 0.650743 | 342.18 | 251.48 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 1 | 438.33 | 251.48 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.5 | 1.5 | 556.94 | 251.48 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 0.01 | 110.98 | 260.19 | 14.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 0.023051 | 116.49 | 260.19 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 0.053133 | 128.63 | 260.19 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 0.122475 | 154.61 | 260.19 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 0.282311 | 213.59 | 260.19 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 0.5 | 289.49 | 260.19 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 0.650743 | 336.47 | 260.19 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 1 | 432.82 | 260.19 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 0.650743 | 1.5 | 551.64 | 260.19 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 0.01 | 105.36 | 271.21 | 14.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 0.023051 | 110.85 | 271.21 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 0.053133 | 123.09 | 271.21 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 0.122475 | 149.18 | 271.21 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 0.282311 | 208.25 | 271.21 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 0.5 | 283.93 | 271.21 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 0.650743 | 330.96 | 271.21 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 1 | 427.51 | 271.21 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 1 | 1.5 | 546.57 | 271.21 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 0.01 | 109.15 | 273.79 | 15.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 0.023051 | 114.63 | 273.79 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 0.053133 | 127.00 | 273.79 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 0.122475 | 153.26 | 273.79 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 0.282311 | 212.26 | 273.79 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 0.5 | 287.85 | 273.79 | 7.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 0.650743 | 334.78 | 273.79 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 1 | 431.32 | 273.79 | 6.11 |
| CLK-SCD-setup_rising | fall_constraint | 1.5 | 1.5 | 550.47 | 273.79 | 17.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 0.01 | -58.64 | 169.98 | 11.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 0.023051 | -63.08 | 169.98 | 13.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 0.053133 | -71.53 | 169.98 | 13.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 0.122475 | -90.26 | 169.98 | 13.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 0.282311 | -123.36 | 169.98 | 14.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 0.5 | -152.71 | 169.98 | 15.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 0.650743 | -166.94 | 169.98 | 15.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 1 | -188.64 | 169.98 | 15.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.01 | 1.5 | -204.37 | 169.98 | 16.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 0.01 | -55.57 | 174.59 | 12.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 0.023051 | -59.69 | 174.59 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 0.053133 | -68.06 | 174.59 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 0.122475 | -86.94 | 174.59 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 0.282311 | -120.01 | 174.59 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 0.5 | -149.38 | 174.59 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 0.650743 | -163.62 | 174.59 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 1 | -185.82 | 174.59 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.023051 | 1.5 | -201.26 | 174.59 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 0.01 | -51.18 | 185.34 | 12.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 0.023051 | -55.36 | 185.34 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 0.053133 | -64.06 | 185.34 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 0.122475 | -82.79 | 185.34 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 0.282311 | -115.65 | 185.34 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 0.5 | -145.49 | 185.34 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 0.650743 | -160.15 | 185.34 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 1 | -182.46 | 185.34 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.053133 | 1.5 | -198.08 | 185.34 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 0.01 | -46.98 | 205.15 | 12.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 0.023051 | -51.42 | 205.15 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 0.053133 | -59.87 | 205.15 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 0.122475 | -78.60 | 205.15 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 0.282311 | -111.71 | 205.15 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 0.5 | -141.78 | 205.15 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 0.650743 | -156.87 | 205.15 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 1 | -180.61 | 205.15 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.122475 | 1.5 | -197.59 | 205.15 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 0.01 | -45.04 | 231.41 | 13.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 0.023051 | -49.23 | 231.41 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 0.053133 | -57.93 | 231.41 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 0.122475 | -76.66 | 231.41 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 0.282311 | -109.77 | 231.41 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 0.5 | -139.99 | 231.41 | 8.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 0.650743 | -155.20 | 231.41 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 1 | -180.18 | 231.41 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.282311 | 1.5 | -199.75 | 231.41 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 0.01 | -48.51 | 251.48 | 14.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 0.023051 | -52.66 | 251.48 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 0.053133 | -61.14 | 251.48 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 0.122475 | -79.84 | 251.48 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 0.282311 | -112.98 | 251.48 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 0.5 | -143.28 | 251.48 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 0.650743 | -158.57 | 251.48 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 1 | -184.01 | 251.48 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.5 | 1.5 | -205.08 | 251.48 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 0.01 | -52.79 | 260.19 | 14.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 0.023051 | -56.97 | 260.19 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 0.053133 | -65.28 | 260.19 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 0.122475 | -84.14 | 260.19 | 5.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 0.282311 | -117.51 | 260.19 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 0.5 | -147.69 | 260.19 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 0.650743 | -163.01 | 260.19 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 1 | -188.67 | 260.19 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 0.650743 | 1.5 | -209.90 | 260.19 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 0.01 | -66.25 | 271.21 | 14.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 0.023051 | -70.69 | 271.21 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 0.053133 | -79.14 | 271.21 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 0.122475 | -97.62 | 271.21 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 0.282311 | -131.30 | 271.21 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 0.5 | -161.78 | 271.21 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 0.650743 | -177.12 | 271.21 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 1 | -202.76 | 271.21 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 1 | 1.5 | -224.52 | 271.21 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 0.01 | -91.57 | 273.78 | 15.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 0.023051 | -95.76 | 273.78 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 0.053133 | -104.16 | 273.78 | 4.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 0.122475 | -122.68 | 273.78 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 0.282311 | -156.54 | 273.78 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 0.5 | -187.05 | 273.78 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 0.650743 | -202.47 | 273.78 | 7.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 1 | -228.18 | 273.78 | 6.11 |
| CLK-SCD-hold_rising | rise_constraint | 1.5 | 1.5 | -250.16 | 273.78 | 17.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 0.01 | -108.12 | 199.32 | 11.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 0.023051 | -113.64 | 199.32 | 13.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 0.053133 | -125.40 | 199.32 | 13.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 0.122475 | -151.25 | 199.32 | 13.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 0.282311 | -208.41 | 199.32 | 14.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 0.5 | -274.36 | 199.32 | 15.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 0.650743 | -313.85 | 199.32 | 15.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 1 | -393.85 | 199.32 | 15.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.01 | 1.5 | -491.69 | 199.32 | 16.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 0.01 | -104.63 | 203.98 | 12.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 0.023051 | -110.17 | 203.98 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 0.053133 | -121.99 | 203.98 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 0.122475 | -147.75 | 203.98 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 0.282311 | -205.05 | 203.98 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 0.5 | -271.23 | 203.98 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 0.650743 | -311.01 | 203.98 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 1 | -391.42 | 203.98 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.023051 | 1.5 | -489.54 | 203.98 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 0.01 | -98.76 | 214.71 | 12.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 0.023051 | -104.14 | 214.71 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 0.053133 | -115.98 | 214.71 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 0.122475 | -141.77 | 214.71 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 0.282311 | -199.62 | 214.71 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 0.5 | -266.39 | 214.71 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 0.650743 | -306.58 | 214.71 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 1 | -388.54 | 214.71 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.053133 | 1.5 | -488.27 | 214.71 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 0.01 | -89.02 | 235.23 | 12.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 0.023051 | -94.58 | 235.23 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 0.053133 | -106.44 | 235.23 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 0.122475 | -132.35 | 235.23 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 0.282311 | -190.72 | 235.23 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 0.5 | -259.17 | 235.23 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 0.650743 | -300.80 | 235.23 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 1 | -385.01 | 235.23 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.122475 | 1.5 | -487.71 | 235.23 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 0.01 | -74.96 | 263.47 | 13.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 0.023051 | -80.21 | 263.47 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 0.053133 | -92.01 | 263.47 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 0.122475 | -117.86 | 263.47 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 0.282311 | -176.65 | 263.47 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 0.5 | -247.15 | 263.47 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 0.650743 | -289.90 | 263.47 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 1 | -377.18 | 263.47 | 7.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.282311 | 1.5 | -484.04 | 263.47 | 8.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 0.01 | -64.16 | 285.67 | 14.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 0.023051 | -69.60 | 285.67 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 0.053133 | -81.46 | 285.67 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 0.122475 | -107.31 | 285.67 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 0.282311 | -165.62 | 285.67 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 0.5 | -237.29 | 285.67 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 0.650743 | -280.71 | 285.67 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 1 | -370.02 | 285.67 | 9.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.5 | 1.5 | -479.48 | 285.67 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 0.01 | -60.10 | 295.80 | 14.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 0.023051 | -65.47 | 295.80 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 0.053133 | -77.42 | 295.80 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 0.122475 | -103.33 | 295.80 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 0.282311 | -161.64 | 295.80 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 0.5 | -233.44 | 295.80 | 5.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 0.650743 | -277.10 | 295.80 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 1 | -367.24 | 295.80 | 9.11 |
| CLK-SCD-hold_rising | fall_constraint | 0.650743 | 1.5 | -477.85 | 295.80 | 11.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 0.01 | -57.05 | 310.19 | 14.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 0.023051 | -62.93 | 310.19 | 7.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 0.053133 | -75.01 | 310.19 | 7.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 0.122475 | -101.09 | 310.19 | 7.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 0.282311 | -159.32 | 310.19 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 0.5 | -231.04 | 310.19 | 3.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 0.650743 | -274.90 | 310.19 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 1 | -366.04 | 310.19 | 9.11 |
| CLK-SCD-hold_rising | fall_constraint | 1 | 1.5 | -478.42 | 310.19 | 11.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 0.01 | -62.71 | 317.94 | 15.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 0.023051 | -68.33 | 317.94 | 8.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 0.053133 | -80.55 | 317.94 | 7.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 0.122475 | -106.85 | 317.94 | 7.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 0.282311 | -165.56 | 317.94 | 7.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 0.5 | -237.44 | 317.94 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 0.650743 | -281.56 | 317.94 | 6.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 1 | -372.89 | 317.94 | 9.11 |
| CLK-SCD-hold_rising | fall_constraint | 1.5 | 1.5 | -486.35 | 317.94 | 17.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 0.01 | 73.30 | 199.36 | 11.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 0.023051 | 77.35 | 199.36 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 0.053133 | 87.39 | 199.36 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 0.122475 | 110.45 | 199.36 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 0.282311 | 151.26 | 199.36 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 0.5 | 187.61 | 199.36 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 0.650743 | 205.74 | 199.36 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 1 | 235.11 | 199.36 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.01 | 1.5 | 258.78 | 199.36 | 16.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 0.01 | 67.84 | 204.03 | 12.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 0.023051 | 72.13 | 204.03 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 0.053133 | 82.22 | 204.03 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 0.122475 | 105.33 | 204.03 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 0.282311 | 146.50 | 204.03 | 5.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 0.5 | 182.57 | 204.03 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 0.650743 | 200.83 | 204.03 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 1 | 229.84 | 204.03 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.023051 | 1.5 | 253.59 | 204.03 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 0.01 | 59.26 | 214.76 | 12.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 0.023051 | 63.30 | 214.76 | 5.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 0.053133 | 73.59 | 214.76 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 0.122475 | 96.76 | 214.76 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 0.282311 | 136.97 | 214.76 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 0.5 | 172.45 | 214.76 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 0.650743 | 190.23 | 214.76 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 1 | 219.21 | 214.76 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.053133 | 1.5 | 242.39 | 214.76 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 0.01 | 51.11 | 235.25 | 12.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 0.023051 | 55.40 | 235.25 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 0.053133 | 65.44 | 235.25 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 0.122475 | 88.25 | 235.25 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 0.282311 | 126.11 | 235.25 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 0.5 | 159.74 | 235.25 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 0.650743 | 176.59 | 235.25 | 5.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 1 | 204.02 | 235.25 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.122475 | 1.5 | 226.03 | 235.25 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 0.01 | 46.05 | 263.46 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 0.023051 | 50.10 | 263.46 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 0.053133 | 60.14 | 263.46 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 0.122475 | 82.20 | 263.46 | 9.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 0.282311 | 118.23 | 263.46 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 0.5 | 149.89 | 263.46 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 0.650743 | 165.58 | 263.46 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 1 | 191.21 | 263.46 | 9.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.282311 | 1.5 | 211.36 | 263.46 | 9.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 0.01 | 46.45 | 285.65 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 0.023051 | 50.50 | 285.65 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 0.053133 | 60.54 | 285.65 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 0.122475 | 82.45 | 285.65 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 0.282311 | 117.66 | 285.65 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 0.5 | 147.70 | 285.65 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 0.650743 | 162.89 | 285.65 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 1 | 187.32 | 285.65 | 10.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.5 | 1.5 | 206.98 | 285.65 | 9.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 0.01 | 49.29 | 295.78 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 0.023051 | 53.58 | 295.78 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 0.053133 | 63.37 | 295.78 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 0.122475 | 85.21 | 295.78 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 0.282311 | 120.00 | 295.78 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 0.5 | 149.63 | 295.78 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 0.650743 | 164.35 | 295.78 | 10.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 1 | 188.44 | 295.78 | 9.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 0.650743 | 1.5 | 207.54 | 295.78 | 11.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 0.01 | 60.73 | 310.19 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 0.023051 | 64.78 | 310.19 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 0.053133 | 74.57 | 310.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 0.122475 | 96.22 | 310.19 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 0.282311 | 130.44 | 310.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 0.5 | 159.29 | 310.19 | 4.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 0.650743 | 173.42 | 310.19 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 1 | 196.62 | 310.19 | 10.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1 | 1.5 | 215.20 | 310.19 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 0.01 | 83.28 | 317.97 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 0.023051 | 87.32 | 317.97 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 0.053133 | 97.11 | 317.97 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 0.122475 | 118.42 | 317.97 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 0.282311 | 152.53 | 317.97 | 8.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 0.5 | 180.51 | 317.97 | 10.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 0.650743 | 194.35 | 317.97 | 10.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 1 | 216.83 | 317.97 | 9.11 |
| CLK-SCE-setup_rising | rise (stores 1)_constraint | 1.5 | 1.5 | 234.60 | 317.97 | 17.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 0.01 | 173.18 | 169.08 | 11.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 0.023051 | 177.97 | 169.08 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 0.053133 | 186.75 | 169.08 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 0.122475 | 198.65 | 169.08 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 0.282311 | 211.43 | 169.08 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 0.5 | 217.64 | 169.08 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 0.650743 | 218.78 | 169.08 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 1 | 215.79 | 169.08 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.01 | 1.5 | 203.71 | 169.08 | 16.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 0.01 | 167.46 | 173.79 | 12.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 0.023051 | 172.25 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 0.053133 | 181.00 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 0.122475 | 192.77 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 0.282311 | 205.47 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 0.5 | 211.77 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 0.650743 | 212.92 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 1 | 209.99 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.023051 | 1.5 | 198.03 | 173.79 | 6.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 0.01 | 156.52 | 184.93 | 12.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 0.023051 | 161.27 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 0.053133 | 170.02 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 0.122475 | 181.81 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 0.282311 | 194.46 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 0.5 | 200.76 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 0.650743 | 201.91 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 1 | 198.97 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.053133 | 1.5 | 186.99 | 184.93 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 0.01 | 141.36 | 205.10 | 12.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 0.023051 | 146.22 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 0.053133 | 154.98 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 0.122475 | 166.74 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 0.282311 | 179.35 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 0.5 | 185.59 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 0.650743 | 186.73 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 1 | 183.81 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.122475 | 1.5 | 171.85 | 205.10 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 0.01 | 122.02 | 231.41 | 13.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 0.023051 | 126.85 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 0.053133 | 135.58 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 0.122475 | 147.28 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 0.282311 | 159.88 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 0.5 | 166.05 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 0.650743 | 167.18 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 1 | 164.26 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.282311 | 1.5 | 152.30 | 231.41 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 0.01 | 107.02 | 251.48 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 0.023051 | 111.91 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 0.053133 | 120.63 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 0.122475 | 132.28 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 0.282311 | 144.96 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 0.5 | 151.09 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 0.650743 | 152.24 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 1 | 149.33 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.5 | 1.5 | 137.42 | 251.48 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 0.01 | 101.12 | 260.19 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 0.023051 | 105.88 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 0.053133 | 114.62 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 0.122475 | 126.30 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 0.282311 | 139.07 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 0.5 | 145.22 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 0.650743 | 146.37 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 1 | 143.47 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 0.650743 | 1.5 | 131.57 | 260.19 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 0.01 | 95.24 | 271.21 | 14.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 0.023051 | 99.97 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 0.053133 | 108.74 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 0.122475 | 120.51 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 0.282311 | 133.43 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 0.5 | 139.64 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 0.650743 | 140.81 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 1 | 137.95 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1 | 1.5 | 126.06 | 271.21 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 0.01 | 98.54 | 273.79 | 15.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 0.023051 | 103.35 | 273.79 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 0.053133 | 112.13 | 273.79 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 0.122475 | 124.01 | 273.79 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 0.282311 | 136.98 | 273.79 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 0.5 | 143.29 | 273.79 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 0.650743 | 144.50 | 273.79 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 1 | 141.70 | 273.79 | 7.11 |
| CLK-SCE-setup_rising | rise (stores 0)_constraint | 1.5 | 1.5 | 129.84 | 273.79 | 17.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 0.01 | 102.62 | 199.34 | 11.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 0.023051 | 107.89 | 199.34 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 0.053133 | 121.81 | 199.34 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 0.122475 | 151.67 | 199.34 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 0.282311 | 201.35 | 199.34 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 0.5 | 253.06 | 199.34 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 0.650743 | 283.33 | 199.34 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 1 | 345.08 | 199.34 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.01 | 1.5 | 422.68 | 199.34 | 16.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 0.01 | 97.37 | 204.01 | 12.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 0.023051 | 102.88 | 204.01 | 4.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 0.053133 | 116.55 | 204.01 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 0.122475 | 146.16 | 204.01 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 0.282311 | 196.35 | 204.01 | 4.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 0.5 | 247.80 | 204.01 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 0.650743 | 278.07 | 204.01 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 1 | 340.07 | 204.01 | 4.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.023051 | 1.5 | 417.43 | 204.01 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 0.01 | 88.89 | 214.75 | 12.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 0.023051 | 94.15 | 214.75 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 0.053133 | 108.07 | 214.75 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 0.122475 | 137.68 | 214.75 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 0.282311 | 187.61 | 214.75 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 0.5 | 239.07 | 214.75 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 0.650743 | 269.59 | 214.75 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 1 | 331.34 | 214.75 | 5.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.053133 | 1.5 | 408.44 | 214.75 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 0.01 | 80.78 | 235.25 | 12.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 0.023051 | 86.29 | 235.25 | 4.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 0.053133 | 99.96 | 235.25 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 0.122475 | 129.82 | 235.25 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 0.282311 | 179.75 | 235.25 | 4.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 0.5 | 230.96 | 235.25 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 0.650743 | 261.23 | 235.25 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 1 | 322.98 | 235.25 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.122475 | 1.5 | 399.99 | 235.25 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 0.01 | 75.30 | 263.46 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 0.023051 | 80.81 | 263.46 | 4.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 0.053133 | 94.48 | 263.46 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 0.122475 | 124.09 | 263.46 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 0.282311 | 174.02 | 263.46 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 0.5 | 225.45 | 263.46 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 0.650743 | 255.71 | 263.46 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 1 | 317.02 | 263.46 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.282311 | 1.5 | 394.25 | 263.46 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 0.01 | 75.71 | 285.65 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 0.023051 | 80.97 | 285.65 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 0.053133 | 94.89 | 285.65 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 0.122475 | 124.50 | 285.65 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 0.282311 | 174.19 | 285.65 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 0.5 | 225.54 | 285.65 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 0.650743 | 255.80 | 285.65 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 1 | 317.36 | 285.65 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.5 | 1.5 | 394.23 | 285.65 | 9.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 0.01 | 78.54 | 295.78 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 0.023051 | 83.80 | 295.78 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 0.053133 | 97.72 | 295.78 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 0.122475 | 127.08 | 295.78 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 0.282311 | 177.02 | 295.78 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 0.5 | 228.33 | 295.78 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 0.650743 | 258.59 | 295.78 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 1 | 320.15 | 295.78 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 0.650743 | 1.5 | 397.12 | 295.78 | 9.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 0.01 | 89.72 | 310.19 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 0.023051 | 94.98 | 310.19 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 0.053133 | 108.65 | 310.19 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 0.122475 | 138.17 | 310.19 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 0.282311 | 187.92 | 310.19 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 0.5 | 239.31 | 310.19 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 0.650743 | 269.57 | 310.19 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 1 | 331.09 | 310.19 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1 | 1.5 | 408.03 | 310.19 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 0.01 | 112.14 | 317.97 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 0.023051 | 117.40 | 317.97 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 0.053133 | 131.03 | 317.97 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 0.122475 | 160.58 | 317.97 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 0.282311 | 210.27 | 317.97 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 0.5 | 261.48 | 317.97 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 0.650743 | 291.72 | 317.97 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 1 | 353.19 | 317.97 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 1)_constraint | 1.5 | 1.5 | 430.16 | 317.97 | 17.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 0.01 | 141.11 | 169.33 | 11.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 0.023051 | 146.18 | 169.33 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 0.053133 | 157.42 | 169.33 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 0.122475 | 182.99 | 169.33 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 0.282311 | 240.01 | 169.33 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 0.5 | 308.24 | 169.33 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 0.650743 | 349.47 | 169.33 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 1 | 432.49 | 169.33 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.01 | 1.5 | 533.83 | 169.33 | 16.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 0.01 | 135.42 | 174.13 | 12.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 0.023051 | 140.28 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 0.053133 | 151.65 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 0.122475 | 176.84 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 0.282311 | 234.26 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 0.5 | 302.47 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 0.650743 | 343.66 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 1 | 426.67 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.023051 | 1.5 | 528.09 | 174.13 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 0.01 | 124.50 | 185.21 | 12.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 0.023051 | 129.31 | 185.21 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 0.053133 | 140.66 | 185.21 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 0.122475 | 165.91 | 185.21 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 0.282311 | 223.30 | 185.21 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 0.5 | 291.45 | 185.21 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 0.650743 | 332.58 | 185.21 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 1 | 415.62 | 185.21 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.053133 | 1.5 | 517.17 | 185.21 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 0.01 | 109.22 | 205.23 | 12.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 0.023051 | 113.90 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 0.053133 | 125.30 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 0.122475 | 150.58 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 0.282311 | 208.13 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 0.5 | 276.50 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 0.650743 | 317.62 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 1 | 401.13 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.122475 | 1.5 | 503.34 | 205.23 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 0.01 | 89.08 | 231.50 | 13.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 0.023051 | 93.97 | 231.50 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 0.053133 | 105.31 | 231.50 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 0.122475 | 130.68 | 231.50 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 0.282311 | 188.38 | 231.50 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 0.5 | 257.49 | 231.50 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 0.650743 | 298.72 | 231.50 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 1 | 383.19 | 231.50 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.282311 | 1.5 | 486.95 | 231.50 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 0.01 | 74.17 | 251.55 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 0.023051 | 78.92 | 251.55 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 0.053133 | 90.29 | 251.55 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 0.122475 | 115.73 | 251.55 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 0.282311 | 173.36 | 251.55 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 0.5 | 242.52 | 251.55 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 0.650743 | 284.28 | 251.55 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 1 | 369.31 | 251.55 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.5 | 1.5 | 473.85 | 251.55 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 0.01 | 68.05 | 260.24 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 0.023051 | 73.03 | 260.24 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 0.053133 | 84.44 | 260.24 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 0.122475 | 109.94 | 260.24 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 0.282311 | 167.49 | 260.24 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 0.5 | 236.53 | 260.24 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 0.650743 | 278.31 | 260.24 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 1 | 363.48 | 260.24 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 0.650743 | 1.5 | 468.20 | 260.24 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 0.01 | 62.11 | 271.25 | 14.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 0.023051 | 67.21 | 271.25 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 0.053133 | 78.77 | 271.25 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 0.122475 | 104.41 | 271.25 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 0.282311 | 161.79 | 271.25 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 0.5 | 230.89 | 271.25 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 0.650743 | 272.26 | 271.25 | 8.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 1 | 357.60 | 271.25 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1 | 1.5 | 462.83 | 271.25 | 4.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 0.01 | 65.03 | 273.82 | 15.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 0.023051 | 70.24 | 273.82 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 0.053133 | 82.00 | 273.82 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 0.122475 | 107.85 | 273.82 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 0.282311 | 165.35 | 273.82 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 0.5 | 234.20 | 273.82 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 0.650743 | 275.62 | 273.82 | 7.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 1 | 360.72 | 273.82 | 6.11 |
| CLK-SCE-setup_rising | fall (stores 0)_constraint | 1.5 | 1.5 | 466.03 | 273.82 | 17.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 0.01 | -116.37 | 199.26 | 11.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 0.023051 | -121.15 | 199.26 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 0.053133 | -129.89 | 199.26 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 0.122475 | -141.78 | 199.26 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 0.282311 | -155.30 | 199.26 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 0.5 | -161.95 | 199.26 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 0.650743 | -163.13 | 199.26 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 1 | -160.11 | 199.26 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.01 | 1.5 | -148.30 | 199.26 | 16.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 0.01 | -112.64 | 203.92 | 12.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 0.023051 | -117.69 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 0.053133 | -126.43 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 0.122475 | -138.23 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 0.282311 | -151.70 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 0.5 | -158.25 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 0.650743 | -159.47 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 1 | -156.62 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.023051 | 1.5 | -144.66 | 203.92 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 0.01 | -105.64 | 214.65 | 12.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 0.023051 | -110.62 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 0.053133 | -119.36 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 0.122475 | -131.13 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 0.282311 | -144.36 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 0.5 | -150.84 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 0.650743 | -152.05 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 1 | -149.20 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.053133 | 1.5 | -137.27 | 214.65 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 0.01 | -93.56 | 235.15 | 12.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 0.023051 | -98.49 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 0.053133 | -107.19 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 0.122475 | -118.79 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 0.282311 | -131.68 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 0.5 | -138.10 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 0.650743 | -139.30 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 1 | -136.49 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.122475 | 1.5 | -124.61 | 235.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 0.01 | -75.63 | 263.38 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 0.023051 | -80.58 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 0.053133 | -89.27 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 0.122475 | -100.79 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 0.282311 | -113.43 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 0.5 | -120.09 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 0.650743 | -121.28 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 1 | -118.50 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.282311 | 1.5 | -106.64 | 263.38 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 0.01 | -62.37 | 285.58 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 0.023051 | -67.25 | 285.58 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 0.053133 | -75.98 | 285.58 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 0.122475 | -87.59 | 285.58 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 0.282311 | -100.53 | 285.58 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 0.5 | -106.96 | 285.58 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 0.650743 | -108.15 | 285.58 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 1 | -105.31 | 285.58 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.5 | 1.5 | -93.43 | 285.58 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 0.01 | -56.92 | 295.72 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 0.023051 | -61.87 | 295.72 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 0.053133 | -70.64 | 295.72 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 0.122475 | -82.62 | 295.72 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 0.282311 | -95.42 | 295.72 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 0.5 | -101.84 | 295.72 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 0.650743 | -103.04 | 295.72 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 1 | -100.22 | 295.72 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 0.650743 | 1.5 | -88.33 | 295.72 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 0.01 | -51.99 | 310.12 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 0.023051 | -57.28 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 0.053133 | -66.08 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 0.122475 | -77.99 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 0.282311 | -90.71 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 0.5 | -97.14 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 0.650743 | -98.36 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 1 | -95.62 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1 | 1.5 | -83.77 | 310.12 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 0.01 | -56.07 | 317.89 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 0.023051 | -61.08 | 317.89 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 0.053133 | -69.85 | 317.89 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 0.122475 | -81.83 | 317.89 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 0.282311 | -94.52 | 317.89 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 0.5 | -101.07 | 317.89 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 0.650743 | -102.35 | 317.89 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 1 | -99.64 | 317.89 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 1)_constraint | 1.5 | 1.5 | -87.62 | 317.89 | 17.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 0.01 | -51.77 | 169.99 | 11.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 0.023051 | -56.07 | 169.99 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 0.053133 | -66.14 | 169.99 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 0.122475 | -89.02 | 169.99 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 0.282311 | -125.38 | 169.99 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 0.5 | -155.79 | 169.99 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 0.650743 | -169.81 | 169.99 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 1 | -190.48 | 169.99 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.01 | 1.5 | -203.71 | 169.99 | 16.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 0.01 | -48.31 | 174.60 | 12.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 0.023051 | -52.36 | 174.60 | 4.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 0.053133 | -62.68 | 174.60 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 0.122475 | -85.56 | 174.60 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 0.282311 | -121.92 | 174.60 | 5.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 0.5 | -151.82 | 174.60 | 5.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 0.650743 | -166.15 | 174.60 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 1 | -186.75 | 174.60 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.023051 | 1.5 | -200.25 | 174.60 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 0.01 | -43.69 | 185.35 | 12.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 0.023051 | -47.65 | 185.35 | 4.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 0.053133 | -57.69 | 185.35 | 4.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 0.122475 | -80.65 | 185.35 | 5.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 0.282311 | -116.07 | 185.35 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 0.5 | -145.88 | 185.35 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 0.650743 | -160.14 | 185.35 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 1 | -181.52 | 185.35 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.053133 | 1.5 | -195.18 | 185.35 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 0.01 | -38.74 | 205.15 | 12.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 0.023051 | -43.04 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 0.053133 | -53.11 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 0.122475 | -75.46 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 0.282311 | -109.98 | 205.15 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 0.5 | -139.25 | 205.15 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 0.650743 | -153.48 | 205.15 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 1 | -175.02 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.122475 | 1.5 | -190.02 | 205.15 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 0.01 | -35.97 | 231.41 | 13.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 0.023051 | -40.27 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 0.053133 | -50.34 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 0.122475 | -72.02 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 0.282311 | -105.87 | 231.41 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 0.5 | -134.35 | 231.41 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 0.650743 | -148.28 | 231.41 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 1 | -169.80 | 231.41 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.282311 | 1.5 | -185.26 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 0.01 | -38.75 | 251.48 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 0.023051 | -43.05 | 251.48 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 0.053133 | -52.87 | 251.48 | 4.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 0.122475 | -74.60 | 251.48 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 0.282311 | -107.82 | 251.48 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 0.5 | -135.81 | 251.48 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 0.650743 | -149.34 | 251.48 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 1 | -170.77 | 251.48 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.5 | 1.5 | -186.59 | 251.48 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 0.01 | -42.93 | 260.19 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 0.023051 | -47.23 | 260.19 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 0.053133 | -57.05 | 260.19 | 4.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 0.122475 | -78.54 | 260.19 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 0.282311 | -111.90 | 260.19 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 0.5 | -139.32 | 260.19 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 0.650743 | -152.96 | 260.19 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 1 | -174.14 | 260.19 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 0.650743 | 1.5 | -189.95 | 260.19 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 0.01 | -56.59 | 271.21 | 14.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 0.023051 | -60.64 | 271.21 | 4.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 0.053133 | -70.66 | 271.21 | 5.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 0.122475 | -91.96 | 271.21 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 0.282311 | -124.99 | 271.21 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 0.5 | -152.18 | 271.21 | 5.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 0.650743 | -165.10 | 271.21 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 1 | -186.17 | 271.21 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1 | 1.5 | -201.78 | 271.21 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 0.01 | -81.62 | 273.78 | 15.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 0.023051 | -85.67 | 273.78 | 4.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 0.053133 | -95.52 | 273.78 | 5.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 0.122475 | -116.61 | 273.78 | 6.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 0.282311 | -149.51 | 273.78 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 0.5 | -176.45 | 273.78 | 7.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 0.650743 | -189.59 | 273.78 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 1 | -210.07 | 273.78 | 8.11 |
| CLK-SCE-hold_rising | rise (stores 0)_constraint | 1.5 | 1.5 | -225.40 | 273.78 | 17.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 0.01 | -86.13 | 199.32 | 11.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 0.023051 | -91.11 | 199.32 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 0.053133 | -102.35 | 199.32 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 0.122475 | -127.35 | 199.32 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 0.282311 | -182.53 | 199.32 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 0.5 | -243.82 | 199.32 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 0.650743 | -280.15 | 199.32 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 1 | -353.36 | 199.32 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.01 | 1.5 | -442.92 | 199.32 | 16.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 0.01 | -82.35 | 203.98 | 12.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 0.023051 | -87.31 | 203.98 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 0.053133 | -98.43 | 203.98 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 0.122475 | -123.54 | 203.98 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 0.282311 | -178.78 | 203.98 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 0.5 | -240.39 | 203.98 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 0.650743 | -277.08 | 203.98 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 1 | -350.70 | 203.98 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.023051 | 1.5 | -440.49 | 203.98 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 0.01 | -74.22 | 214.71 | 12.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 0.023051 | -79.25 | 214.71 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 0.053133 | -90.39 | 214.71 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 0.122475 | -115.59 | 214.71 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 0.282311 | -171.50 | 214.71 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 0.5 | -233.86 | 214.71 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 0.650743 | -271.07 | 214.71 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 1 | -346.52 | 214.71 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.053133 | 1.5 | -438.10 | 214.71 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 0.01 | -61.00 | 235.23 | 12.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 0.023051 | -65.91 | 235.23 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 0.053133 | -76.96 | 235.23 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 0.122475 | -102.21 | 235.23 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 0.282311 | -158.94 | 235.23 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 0.5 | -222.51 | 235.23 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 0.650743 | -261.15 | 235.23 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 1 | -338.91 | 235.23 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.122475 | 1.5 | -433.78 | 235.23 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 0.01 | -42.69 | 263.47 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 0.023051 | -47.41 | 263.47 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 0.053133 | -58.46 | 263.47 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 0.122475 | -83.70 | 263.47 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 0.282311 | -140.60 | 263.47 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 0.5 | -205.48 | 263.47 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 0.650743 | -244.71 | 263.47 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 1 | -324.75 | 263.47 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.282311 | 1.5 | -422.99 | 263.47 | 8.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 0.01 | -29.26 | 285.67 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 0.023051 | -34.02 | 285.67 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 0.053133 | -45.21 | 285.67 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 0.122475 | -70.52 | 285.67 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 0.282311 | -127.06 | 285.67 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 0.5 | -192.26 | 285.67 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 0.650743 | -232.02 | 285.67 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 1 | -312.98 | 285.67 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.5 | 1.5 | -413.23 | 285.67 | 8.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 0.01 | -23.53 | 295.80 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 0.023051 | -28.77 | 295.80 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 0.053133 | -40.09 | 295.80 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 0.122475 | -65.30 | 295.80 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 0.282311 | -121.96 | 295.80 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 0.5 | -187.14 | 295.80 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 0.650743 | -226.75 | 295.80 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 1 | -308.00 | 295.80 | 9.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 0.650743 | 1.5 | -408.90 | 295.80 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 0.01 | -17.94 | 310.19 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 0.023051 | -23.32 | 310.19 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 0.053133 | -34.88 | 310.19 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 0.122475 | -60.56 | 310.19 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 0.282311 | -117.37 | 310.19 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 0.5 | -182.79 | 310.19 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 0.650743 | -222.08 | 310.19 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 1 | -304.21 | 310.19 | 11.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1 | 1.5 | -405.98 | 310.19 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 0.01 | -21.23 | 317.94 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 0.023051 | -26.33 | 317.94 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 0.053133 | -38.01 | 317.94 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 0.122475 | -64.06 | 317.94 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 0.282311 | -121.02 | 317.94 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 0.5 | -186.67 | 317.94 | 3.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 0.650743 | -226.45 | 317.94 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 1 | -308.30 | 317.94 | 9.11 |
| CLK-SCE-hold_rising | fall (stores 1)_constraint | 1.5 | 1.5 | -410.79 | 317.94 | 17.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 0.01 | -81.09 | 169.98 | 11.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 0.023051 | -86.36 | 169.98 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 0.053133 | -100.26 | 169.98 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 0.122475 | -129.82 | 169.98 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 0.282311 | -179.50 | 169.98 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 0.5 | -230.47 | 169.98 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 0.650743 | -260.43 | 169.98 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 1 | -321.61 | 169.98 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.01 | 1.5 | -398.13 | 169.98 | 16.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 0.01 | -77.60 | 174.59 | 12.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 0.023051 | -82.86 | 174.59 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 0.053133 | -96.76 | 174.59 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 0.122475 | -126.08 | 174.59 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 0.282311 | -175.76 | 174.59 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 0.5 | -226.98 | 174.59 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 0.650743 | -256.94 | 174.59 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 1 | -318.12 | 174.59 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.023051 | 1.5 | -394.64 | 174.59 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 0.01 | -72.72 | 185.34 | 12.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 0.023051 | -78.24 | 185.34 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 0.053133 | -91.89 | 185.34 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 0.122475 | -121.46 | 185.34 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 0.282311 | -171.13 | 185.34 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 0.5 | -222.10 | 185.34 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 0.650743 | -252.06 | 185.34 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 1 | -313.24 | 185.34 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.053133 | 1.5 | -389.76 | 185.34 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 0.01 | -68.00 | 205.15 | 12.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 0.023051 | -73.27 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 0.053133 | -87.17 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 0.122475 | -116.73 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 0.282311 | -166.16 | 205.15 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 0.5 | -217.13 | 205.15 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 0.650743 | -247.34 | 205.15 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 1 | -308.27 | 205.15 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.122475 | 1.5 | -384.68 | 205.15 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 0.01 | -64.88 | 231.41 | 13.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 0.023051 | -70.39 | 231.41 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 0.053133 | -84.04 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 0.122475 | -113.61 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 0.282311 | -163.03 | 231.41 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 0.5 | -214.26 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 0.650743 | -244.22 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 1 | -305.39 | 231.41 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.282311 | 1.5 | -381.66 | 231.41 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 0.01 | -67.50 | 251.48 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 0.023051 | -72.77 | 251.48 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 0.053133 | -86.66 | 251.48 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 0.122475 | -115.98 | 251.48 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 0.282311 | -165.42 | 251.48 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 0.5 | -216.60 | 251.48 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 0.650743 | -246.84 | 251.48 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 1 | -307.77 | 251.48 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.5 | 1.5 | -384.29 | 251.48 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 0.01 | -71.55 | 260.19 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 0.023051 | -76.81 | 260.19 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 0.053133 | -90.71 | 260.19 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 0.122475 | -120.03 | 260.19 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 0.282311 | -169.71 | 260.19 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 0.5 | -220.44 | 260.19 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 0.650743 | -250.64 | 260.19 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 1 | -311.82 | 260.19 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 0.650743 | 1.5 | -388.26 | 260.19 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 0.01 | -84.66 | 271.21 | 14.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 0.023051 | -90.18 | 271.21 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 0.053133 | -104.07 | 271.21 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 0.122475 | -133.39 | 271.21 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 0.282311 | -182.82 | 271.21 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 0.5 | -233.79 | 271.21 | 4.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 0.650743 | -264.00 | 271.21 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 1 | -325.18 | 271.21 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1 | 1.5 | -401.70 | 271.21 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 0.01 | -109.82 | 273.78 | 15.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 0.023051 | -115.08 | 273.78 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 0.053133 | -128.98 | 273.78 | 7.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 0.122475 | -158.30 | 273.78 | 5.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 0.282311 | -207.64 | 273.78 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 0.5 | -258.49 | 273.78 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 0.650743 | -288.58 | 273.78 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 1 | -349.61 | 273.78 | 6.11 |
| CLK-SCE-hold_rising | fall (stores 0)_constraint | 1.5 | 1.5 | -426.03 | 273.78 | 17.11 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.01 | 0.01 | 99.63 | 199.26 | 11.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.023051 | 0.023051 | 99.43 | 203.92 | 9.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.053133 | 0.053133 | 100.29 | 214.65 | 12.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.06 | 0.06 | 101.02 | 216.97 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.07 | 0.07 | 116.80 | 220.37 | 11.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.08 | 0.08 | 133.41 | 223.57 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.09 | 0.09 | 150.02 | 226.57 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.1 | 0.1 | 167.14 | 229.41 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.122475 | 0.122475 | 204.35 | 235.15 | 9.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.14 | 0.14 | 233.58 | 239.21 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.16 | 0.16 | 266.81 | 243.48 | 9.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.18 | 0.18 | 300.03 | 247.37 | 9.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.2 | 0.2 | 333.75 | 250.98 | 7.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.22 | 0.22 | 366.98 | 254.32 | 9.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.282311 | 0.282311 | 470.62 | 263.38 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.5 | 0.5 | 833.61 | 285.58 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 0.650743 | 0.650743 | 1084.74 | 295.72 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 1 | 1 | 1666.71 | 310.12 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 1)_constraint | 1.5 | 1.5 | 2500.30 | 317.89 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.01 | 0.01 | 52.88 | 169.99 | 11.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.023051 | 0.023051 | 55.52 | 174.60 | 10.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.053133 | 0.053133 | 88.72 | 185.35 | 7.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.06 | 0.06 | 100.00 | 187.75 | 7.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.07 | 0.07 | 116.93 | 191.06 | 7.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.08 | 0.08 | 133.36 | 194.14 | 7.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.09 | 0.09 | 150.28 | 197.00 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.1 | 0.1 | 166.71 | 199.70 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.122475 | 0.122475 | 204.62 | 205.15 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.14 | 0.14 | 233.41 | 208.96 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.16 | 0.16 | 266.76 | 212.91 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.18 | 0.18 | 300.11 | 216.49 | 5.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.2 | 0.2 | 333.46 | 219.86 | 9.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.22 | 0.22 | 366.81 | 222.98 | 8.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.282311 | 0.282311 | 470.66 | 231.41 | 8.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.5 | 0.5 | 833.73 | 251.48 | 5.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 0.650743 | 0.650743 | 1084.83 | 260.19 | 6.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 1 | 1 | 1667.00 | 271.21 | 4.00 |
| CLK-CLK-min_pulse_width | rise (stores 0)_constraint | 1.5 | 1.5 | 2500.28 | 273.78 | 6.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.01 | 0.01 | 104.22 | 199.23 | 11.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.023051 | 0.023051 | 105.73 | 203.90 | 9.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.053133 | 0.053133 | 119.20 | 214.62 | 13.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.06 | 0.06 | 123.63 | 216.95 | 14.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.07 | 0.07 | 130.95 | 220.34 | 11.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.08 | 0.08 | 138.53 | 223.55 | 13.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.09 | 0.09 | 150.37 | 226.54 | 9.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.1 | 0.1 | 166.95 | 229.38 | 8.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.122475 | 0.122475 | 204.59 | 235.12 | 8.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.14 | 0.14 | 233.77 | 239.17 | 11.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.16 | 0.16 | 266.93 | 243.44 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.18 | 0.18 | 300.10 | 247.33 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.2 | 0.2 | 333.76 | 250.94 | 8.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.22 | 0.22 | 366.92 | 254.28 | 9.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.282311 | 0.282311 | 470.62 | 263.34 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.5 | 0.5 | 833.44 | 285.54 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 0.650743 | 0.650743 | 1084.60 | 295.68 | 7.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 1 | 1 | 1666.75 | 310.10 | 8.00 |
| CLK-CLK-min_pulse_width | fall (D stores 1)_constraint | 1.5 | 1.5 | 2500.30 | 317.89 | 6.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.01 | 0.01 | 143.14 | 169.30 | 11.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.023051 | 0.023051 | 142.94 | 174.07 | 9.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.053133 | 0.053133 | 146.75 | 185.08 | 12.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.06 | 0.06 | 148.23 | 187.52 | 13.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.07 | 0.07 | 151.52 | 190.88 | 12.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.08 | 0.08 | 155.28 | 193.99 | 13.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.09 | 0.09 | 159.88 | 196.89 | 12.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.1 | 0.1 | 167.02 | 199.61 | 11.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.122475 | 0.122475 | 204.57 | 205.11 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.14 | 0.14 | 233.80 | 208.93 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.16 | 0.16 | 266.94 | 212.90 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.18 | 0.18 | 300.08 | 216.49 | 8.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.2 | 0.2 | 333.72 | 219.86 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.22 | 0.22 | 366.86 | 222.98 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.282311 | 0.282311 | 470.93 | 231.41 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.5 | 0.5 | 833.56 | 251.48 | 10.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 0.650743 | 0.650743 | 1084.78 | 260.18 | 7.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 1 | 1 | 1666.79 | 271.20 | 8.00 |
| CLK-CLK-min_pulse_width | fall (D stores 0)_constraint | 1.5 | 1.5 | 2500.28 | 273.78 | 6.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.01 | 0.01 | 104.60 | 199.35 | 11.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.023051 | 0.023051 | 106.06 | 204.01 | 8.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.053133 | 0.053133 | 119.56 | 214.75 | 13.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.06 | 0.06 | 124.08 | 217.07 | 13.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.07 | 0.07 | 131.07 | 220.47 | 12.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.08 | 0.08 | 138.74 | 223.67 | 13.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.09 | 0.09 | 150.23 | 226.67 | 9.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.1 | 0.1 | 166.81 | 229.50 | 9.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.122475 | 0.122475 | 204.44 | 235.25 | 8.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.14 | 0.14 | 233.62 | 239.30 | 7.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.16 | 0.16 | 266.78 | 243.57 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.18 | 0.18 | 300.43 | 247.45 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.2 | 0.2 | 333.59 | 251.06 | 9.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.22 | 0.22 | 366.75 | 254.40 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.282311 | 0.282311 | 470.93 | 263.46 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.5 | 0.5 | 833.45 | 285.64 | 9.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 0.650743 | 0.650743 | 1084.82 | 295.77 | 7.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 1 | 1 | 1666.87 | 310.17 | 8.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 1)_constraint | 1.5 | 1.5 | 2500.30 | 317.95 | 6.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.01 | 0.01 | 142.88 | 169.29 | 11.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.023051 | 0.023051 | 142.74 | 174.07 | 9.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.053133 | 0.053133 | 146.53 | 185.08 | 12.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.06 | 0.06 | 148.05 | 187.52 | 13.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.07 | 0.07 | 151.36 | 190.88 | 12.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.08 | 0.08 | 155.15 | 193.99 | 13.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.09 | 0.09 | 159.76 | 196.89 | 12.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.1 | 0.1 | 166.78 | 199.61 | 11.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.122475 | 0.122475 | 204.33 | 205.10 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.14 | 0.14 | 233.56 | 208.93 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.16 | 0.16 | 266.70 | 212.90 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.18 | 0.18 | 300.35 | 216.48 | 12.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.2 | 0.2 | 333.49 | 219.86 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.22 | 0.22 | 367.13 | 222.98 | 9.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.282311 | 0.282311 | 470.72 | 231.41 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.5 | 0.5 | 833.38 | 251.48 | 10.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 0.650743 | 0.650743 | 1084.63 | 260.18 | 7.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 1 | 1 | 1666.71 | 271.20 | 8.00 |
| CLK-CLK-min_pulse_width | fall (SCD stores 0)_constraint | 1.5 | 1.5 | 2500.28 | 273.78 | 6.00 |

CLK-SCE-setup_rising rise_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, rows related and columns constrained transitions in ns:

| related / constrained | 0.01 | 0.023051 | 0.053133 | 0.122475 | 0.282311 | 0.5 | 0.650743 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 |
| 0.023051 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 |
| 0.053133 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 |
| 0.122475 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 |
| 0.282311 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 |
| 0.5 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 |
| 0.650743 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 | stores 1 |
| 1 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 | stores 1 |
| 1.5 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 |

CLK-SCE-setup_rising fall_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, rows related and columns constrained transitions in ns:

| related / constrained | 0.01 | 0.023051 | 0.053133 | 0.122475 | 0.282311 | 0.5 | 0.650743 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.023051 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.053133 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.122475 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.282311 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.5 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.650743 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 0 | stores 0 | stores 0 |
| 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 0 | stores 0 |
| 1.5 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 0 |

CLK-SCE-hold_rising rise_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, rows related and columns constrained transitions in ns:

| related / constrained | 0.01 | 0.023051 | 0.053133 | 0.122475 | 0.282311 | 0.5 | 0.650743 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 |
| 0.023051 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 |
| 0.053133 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 |
| 0.122475 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 | stores 1 |
| 0.282311 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 | stores 1 |
| 0.5 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 |
| 0.650743 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 |
| 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 |
| 1.5 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 |

CLK-SCE-hold_rising fall_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, rows related and columns constrained transitions in ns:

| related / constrained | 0.01 | 0.023051 | 0.053133 | 0.122475 | 0.282311 | 0.5 | 0.650743 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | stores 0 | stores 0 | stores 0 | stores 1 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.023051 | stores 0 | stores 0 | stores 0 | stores 1 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.053133 | stores 0 | stores 0 | stores 1 | stores 1 | stores 0 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.122475 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 0 | stores 0 | stores 0 |
| 0.282311 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 0 | stores 0 |
| 0.5 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 0 |
| 0.650743 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 |
| 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 |
| 1.5 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 | stores 1 |

CLK-CLK-min_pulse_width rise_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, columns the pin's transitions in ns:

| transition | 0.01 | 0.023051 | 0.053133 | 0.06 | 0.07 | 0.08 | 0.09 | 0.1 | 0.122475 | 0.14 | 0.16 | 0.18 | 0.2 | 0.22 | 0.282311 | 0.5 | 0.650743 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pulse | stores 1 | stores 1 | stores 1 | stores 1 | stores 0 | stores 1 | stores 0 | stores 1 | stores 0 | stores 1 | stores 1 | stores 0 | stores 1 | stores 1 | stores 0 | stores 0 | stores 0 | stores 0 | stores 1 |

CLK-CLK-min_pulse_width fall_constraint keeps the larger of its pairings at each point; the pairing that gave each entry, columns the pin's transitions in ns:

| transition | 0.01 | 0.023051 | 0.053133 | 0.06 | 0.07 | 0.08 | 0.09 | 0.1 | 0.122475 | 0.14 | 0.16 | 0.18 | 0.2 | 0.22 | 0.282311 | 0.5 | 0.650743 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pulse | D stores 0 | D stores 0 | D stores 0 | D stores 0 | D stores 0 | D stores 0 | D stores 0 | D stores 0 | D stores 1 | D stores 0 | D stores 0 | SCD stores 1 | D stores 1 | SCD stores 0 | SCD stores 1 | D stores 0 | SCD stores 1 | SCD stores 1 | D stores 1 |

Nominal searches: rounds 29, decks 54, sessions 0, transients 0, ngspice core 0.0 s of which model loads 0.0 s. The runs that made these 54 decks spent 97 sessions and 11668 transients, ngspice core 1846.2 s of which model loads 448.6 s; this run simulated 0 of those transients.

- sky130_fd_sc_hd__sdfxtp_1.tt.check.settled.constraint sha256 9bb448dc704b2bb6f67ee0109374301bc6a1952aa511b523b9e8f9b4ee7f4f68
- sky130_fd_sc_hd__sdfxtp_1.tt.check.settled.pulse sha256 37dc89a4e9a97ff615479effe715f47a41b43292825266820f0f714dc4171725
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round1.constraint sha256 2f77620225edf51f9927a5c265c9e04bb5c1c6fb56c37362660f8feade5d0f77
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round2.constraint sha256 0c8afb71d11d33e2b55b3826fdaee2c97b49273e1a6fbb50a7193b264a164b20
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round2.pulse sha256 715d80fca58d901033f56729894006087efd1cf5ece0a04d8f66e679654a44ac
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round3.constraint sha256 2190a1099c3d61d2862314e210109bacc00f268395d63f72089c836ad5c82bfa
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round3.pulse sha256 609b8d9b1241e01e96b3f953231aa37be3629d6d9f5b0667cbcb4690b84a3836
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round4.constraint sha256 cab6465461b8d52e8a28d449125f14eceb173f931b4858c8958f702979848a7c
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round4.pulse sha256 47f3885e9d72485b283abac363905e0fd11f4c327a6dd036d3fc18a9982b60ce
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round5.constraint sha256 ea3897ec71a76bff440503f9e93425fe0198432651b4b568538a5f68d779ccb9
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round5.pulse sha256 014a915e3500a787481844eb3894b147ae0dd9b7004831d456cf4ae58cbba7c5
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round6.constraint sha256 d54999224a6431c0bbcea5e94c4fc2a80be7fe09f9f811ba60f92d520de02474
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round6.pulse sha256 461eb11594bfd478a16f31d7688c2c7cf21e82cb3363ef342a66de3c59ca86de
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round7.constraint sha256 9de83f4059e56fb970f5cfaba8240adf0a240b9aa9a6c8f11432be9594a1711a
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round7.pulse sha256 29a7987a04df72463af29ee2cc222944393ab2412e305fb894db76a7bad2d2bf
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round8.constraint sha256 842c1b2027b2525d22a525fde2aa114a1f844bfc8ab1935b40c1db4675d78211
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round8.pulse sha256 0b295cd38de2c4c4c5cd6abefe528c0eb5089591d9bc936ab0f456890aa7d7b7
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round9.constraint sha256 9110a86a62c5c8c92c1c32d32e94ac0d7b982502d196d29df516d166d6c9ec8d
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round9.pulse sha256 f39827f7acd3b959c3a7c20258eb094c29a959bc8bbdbd8d8c0793385831371f
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round10.constraint sha256 b0a25ab7e5cd89667d82dc3a30e7254eeb46f1bd61e822c35c47f55ecd7d3a91
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round10.pulse sha256 c388d72cb7cef1ba9df38c94d5387d704ff0fc04c6a16c96f0a53e0de5ae822a
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round11.constraint sha256 43209e66275f0ec1e91ebdd927d8ec4fb405a03cea0d08c24e3696f1a4703dd5
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round11.pulse sha256 ccc5cab8ad9949e67e782c729398309a8cd8f26bc8acfc3d88d6ef97fc304e35
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round12.constraint sha256 1babaaa29a3f103eb3c3b60e35b77ad8fe5d6f3e0b2f38231b3a563f15f8d1df
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round12.pulse sha256 82e847a5174baf18c8c49abf4129e797967fff90a33e6720901884722d00082b
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round13.constraint sha256 e0b6640a4a5df6376c58df7de3a90b578dbd0c743313ac96d4223e611b12674e
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round13.pulse sha256 127b1219867a8aee51a8131a93adf31326ed2938cc06f9a1a7fcbfc42121b671
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round14.constraint sha256 e6775f77e7021cedda18a25d005d12b1a55ae5f2235d03a5b5ce0e77203b6949
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round15.constraint sha256 7e4f9cf6eacee7b597a3b7332dbf18d2a18997cd4ec249190a914d37b6ebadf7
- sky130_fd_sc_hd__sdfxtp_1.tt.check.round16.constraint sha256 43fbca466c96db7119f357b06ebb9edf48a00882d9c46b8aa173999c4779335f
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round1.constraint sha256 c55673a4e40fbf659b571aaa369ef9b3d1c87c7751eb0340cc7c80a10c4908ff
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round1.pulse sha256 c4c7e24df0035f88fa49dfaef96db39ec958a7dbf86b070215a8c96b2dbccacf
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round2.constraint sha256 32c50416b8726a7b3e0607ce0bacb49452e36ebbd9ae6610eeffbd2d6436343f
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round2.pulse sha256 6f18203b3d613dda9ccd72f780a446dec4d3811e9ac0948c1c17c18dc2834356
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round3.constraint sha256 ce0003c1651345f78807d1a99b53feb4688569e45059fbd788c6d930e432d4d0
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round3.pulse sha256 a619a347f767934f62e259ead4d90c7ebb6d5136172c61ba9d19da31fa5351f2
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round4.constraint sha256 ce04849d177d6892e5a7213f0a5f2a531bfd591a5b749c9c987a3a81ba8cc272
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round4.pulse sha256 42f6f336c9d8c595e98c79b259102f11e5f4b193e1ea25d08406e2c93a69da74
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round5.constraint sha256 8053a2d8ecd9eeae1a51488ec88089cb0095b811041ed63e66baa4b31e45a58f
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round5.pulse sha256 5daf2ae87d92e064ac2947e9ab588224623836ad56a30d2ba114cd44b64d1294
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round6.constraint sha256 62606ff33b1677f5031691da360156d860e901e58e17c736f0d4a9598fa09f1c
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round6.pulse sha256 2177fd95e9b1fecf764d7582c916246707124db0ae2534140868d619c8a869c5
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round7.constraint sha256 48ee20fb18e7ddb68037111b16ddc3018f77a68c88380b5d351c6c17262b0e14
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round7.pulse sha256 99f7e83f7d2a6cf3ceb07f650abb47972406eb127d22b9bf29bb3af1c310eb3e
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round8.constraint sha256 9fdaf862b9da69067538916364445bb148d6b262fe4bfd5f722edf6947c78bcd
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round8.pulse sha256 ec4ecaec1aa2748bb922258c2d19136e68eeba8faae85e9d9e5c94c2a6bc3549
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round9.constraint sha256 c7103edcad6463c3d5d39acaff305efeba589e83fe15f4d6d33a5c09b93ca24d
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round9.pulse sha256 1bea62d7f19cfc5596936da762155575c6e0bce96dfa9f0923c318e0567c06dc
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round10.constraint sha256 4f1497f3235efc2c2c07fd277424d329b79cda079785242ec50dec8930846133
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round10.pulse sha256 fb78f53f93822500cfdb4dd10cc250d5f61eaab682d7f28ae17c26660626519a
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round11.constraint sha256 1b0f7d7fdb7726b0ee11d5392408e5884386f3599bf7f7445d33e29129635b4b
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round11.pulse sha256 519489b046dc8f07725d93c950affa8bb38353d48d846da008dd4461d424b30f
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round12.pulse sha256 c840922337f559ad64f9841e0b3d86a20673518a0b22d92be8b2fefebdc207e5
- sky130_fd_sc_hd__sdfxtp_1.tt.check.placed.round13.pulse sha256 627b05c5c1e52d64c48d7524ca9bd7a064a2fe9dd622441f319391da05f7773f
