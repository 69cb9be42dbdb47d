# Time step survey of sky130_fd_sc_hd__dfrtp_2 at tt

Written by ogsigma 0.1.0 (`./target/release/ogsigma step-survey --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt --ceiling edge --ceiling 5ps --ceiling 10ps --samples 50 --out build/step_survey_tt.md --build build/survey --jobs 4`). One table of each constraint type at (0.01 ns, 0.01 ns), a pulse width at 0.01 ns; the nominal search and 50 Monte Carlo samples with the library's seeds at each ceiling, every search closed to 0.02 ps. A ceiling passes when no nominal constraint moves by more than 0.25 ps and no sigma by more than 1% from the first ceiling's, which is the delay decks' rule (the quicker output edge over 20).

| check | ceiling | nominal (ps) | shift (ps) | settled delay (ps) | shift (ps) | sigma (ps) | change |
|---|---|---|---|---|---|---|---|
| CLK-D-setup_rising rise | edge | 37.955 | +0.000 | 207.037 | +0.000 | 2.927 | +0.00% |
| CLK-D-setup_rising rise | 5ps | 37.920 | -0.035 | 207.055 | +0.018 | 2.945 | +0.61% |
| CLK-D-setup_rising rise | 10ps | 37.764 | -0.191 | 207.038 | +0.001 | 2.876 | -1.73% |
| CLK-D-hold_rising rise | edge | -21.200 | +0.000 | 238.707 | +0.000 | 1.956 | +0.00% |
| CLK-D-hold_rising rise | 5ps | -21.183 | +0.017 | 238.747 | +0.040 | 1.975 | +0.94% |
| CLK-D-hold_rising rise | 10ps | -21.079 | +0.122 | 239.211 | +0.504 | 1.957 | +0.05% |
| CLK-RESET_B-recovery_rising rise | edge | -99.819 | +0.000 | 207.100 | +0.000 | 3.610 | +0.00% |
| CLK-RESET_B-recovery_rising rise | 5ps | -99.802 | +0.017 | 207.119 | +0.019 | 3.613 | +0.08% |
| CLK-RESET_B-recovery_rising rise | 10ps | -99.507 | +0.313 | 207.104 | +0.004 | 3.591 | -0.52% |
| CLK-RESET_B-removal_rising rise | edge | 171.233 | +0.000 | 207.100 | +0.000 | 6.683 | +0.00% |
| CLK-RESET_B-removal_rising rise | 5ps | 171.198 | -0.035 | 207.119 | +0.019 | 6.688 | +0.08% |
| CLK-RESET_B-removal_rising rise | 10ps | 170.920 | -0.313 | 207.104 | +0.004 | 6.646 | -0.55% |
| CLK-CLK-min_pulse_width rise | edge | 91.427 | +0.000 | 206.941 | +0.000 | 6.139 | +0.00% |
| CLK-CLK-min_pulse_width rise | 5ps | 91.393 | -0.034 | 206.961 | +0.020 | 6.142 | +0.04% |
| CLK-CLK-min_pulse_width rise | 10ps | 91.074 | -0.353 | 206.948 | +0.007 | 6.136 | -0.05% |

| ceiling | transients | ngspice core (s) | a transient (s) |
|---|---|---|---|
| edge | 3020 | 740.9 | 0.245 |
| 5ps | 3024 | 683.2 | 0.226 |
| 10ps | 3018 | 667.7 | 0.221 |

The coarsest ceiling that passes is 5ps.
The mean sigma at the first ceiling is 4.263 ps.
