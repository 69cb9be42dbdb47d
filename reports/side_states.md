# Side states of sky130_fd_sc_hd__dfrtp_2 at tt

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## RESET_B-Q-clear fall edge, deck sky130_fd_sc_hd__dfrtp_2.tt.RESET_B-Q-clear.delay

1. CLK=0 D=0
2. CLK=0 D=1
3. CLK=1 D=0
4. CLK=1 D=1

| transition (ns) / load (pF) | 0.0005 | 0.00147 | 0.004319 | 0.012694 | 0.037309 | 0.109652 | 0.322276 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 4 | 3 / 4 | 3 / 4 |
| 0.023051 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 4 | 3 / 4 | 3 / 3 |
| 0.053133 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 3 | 3 / 4 | 3 / 3 |
| 0.122474 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 3 | 3 / 4 | 3 / 4 |
| 0.282311 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 3 | 3 / 3 | 3 / 1 |
| 0.650743 | 1 / 2 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| 1.5 | 4 / 3 | 4 / 1 | 3 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 |
# Side states of sky130_fd_sc_hd__sdfxtp_1 at tt

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## CLK-Q-rising_edge rise edge, deck sky130_fd_sc_hd__sdfxtp_1.tt.CLK-Q-rising_edge.delay

1. D=1 SCD=0 SCE=0
2. D=1 SCD=1 SCE=0
3. D=0 SCD=1 SCE=1
4. D=1 SCD=1 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 4 / 1 | 4 / 4 | 4 / 2 | 4 / 1 | 4 / 1 | 4 / 4 | 4 / 1 |
| 0.023051 | 4 / 1 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 1 | 4 / 1 |
| 0.053133 | 4 / 4 | 4 / 4 | 4 / 2 | 4 / 3 | 4 / 1 | 4 / 1 | 4 / 1 |
| 0.122474 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 |
| 0.282311 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 |
| 0.650743 | 4 / 1 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 |
| 1.5 | 4 / 1 | 4 / 3 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 | 2 / 1 |

## CLK-Q-rising_edge fall edge, deck sky130_fd_sc_hd__sdfxtp_1.tt.CLK-Q-rising_edge.delay

1. D=0 SCD=0 SCE=0
2. D=0 SCD=1 SCE=0
3. D=0 SCD=0 SCE=1
4. D=1 SCD=0 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 3 | 3 / 4 | 3 / 4 | 1 / 4 |
| 0.023051 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 1 | 3 / 3 | 1 / 1 |
| 0.053133 | 3 / 4 | 3 / 4 | 3 / 1 | 3 / 4 | 3 / 4 | 3 / 4 | 1 / 4 |
| 0.122474 | 3 / 4 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 4 | 3 / 4 | 1 / 1 |
| 0.282311 | 4 / 3 | 4 / 1 | 4 / 1 | 4 / 4 | 4 / 1 | 4 / 1 | 1 / 1 |
| 0.650743 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 3 | 3 / 1 | 1 / 1 |
| 1.5 | 2 / 1 | 2 / 1 | 4 / 1 | 4 / 3 | 4 / 3 | 2 / 1 | 1 / 1 |
# Side states of sky130_fd_sc_hd__dfrtp_2 at ff

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## RESET_B-Q-clear fall edge, deck sky130_fd_sc_hd__dfrtp_2.ff.RESET_B-Q-clear.delay

1. CLK=0 D=0
2. CLK=0 D=1
3. CLK=1 D=0
4. CLK=1 D=1

| transition (ns) / load (pF) | 0.0005 | 0.00147 | 0.004319 | 0.012694 | 0.037309 | 0.109652 | 0.322276 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 4 | 3 / 4 | 3 / 3 |
| 0.023051 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 4 | 3 / 4 | 3 / 2 |
| 0.053133 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 3 | 3 / 4 | 3 / 4 |
| 0.122474 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 3 / 3 | 3 / 4 | 3 / 2 |
| 0.282311 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 3 / 3 | 3 / 3 | 3 / 3 |
| 0.650743 | 3 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| 1.5 | 3 / 1 | 3 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 |
# Side states of sky130_fd_sc_hd__sdfxtp_1 at ff

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## CLK-Q-rising_edge rise edge, deck sky130_fd_sc_hd__sdfxtp_1.ff.CLK-Q-rising_edge.delay

1. D=1 SCD=0 SCE=0
2. D=1 SCD=1 SCE=0
3. D=0 SCD=1 SCE=1
4. D=1 SCD=1 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 4 | 4 / 1 | 4 / 1 |
| 0.023051 | 4 / 3 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 4 | 4 / 1 |
| 0.053133 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 2 | 4 / 1 | 4 / 1 |
| 0.122474 | 4 / 3 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 1 / 1 |
| 0.282311 | 4 / 3 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 1 / 1 |
| 0.650743 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 |
| 1.5 | 4 / 3 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 2 | 4 / 1 | 2 / 1 |

## CLK-Q-rising_edge fall edge, deck sky130_fd_sc_hd__sdfxtp_1.ff.CLK-Q-rising_edge.delay

1. D=0 SCD=0 SCE=0
2. D=0 SCD=1 SCE=0
3. D=0 SCD=0 SCE=1
4. D=1 SCD=0 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 1 / 1 |
| 0.023051 | 3 / 1 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 3 | 1 / 4 |
| 0.053133 | 3 / 4 | 3 / 1 | 3 / 4 | 3 / 3 | 3 / 4 | 3 / 4 | 1 / 1 |
| 0.122474 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 4 | 3 / 1 | 1 / 2 |
| 0.282311 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 3 | 3 / 1 | 1 / 1 |
| 0.650743 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 3 | 1 / 1 |
| 1.5 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 1 / 1 | 1 / 1 |
# Side states of sky130_fd_sc_hd__dfrtp_2 at ss

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## RESET_B-Q-clear fall edge, deck sky130_fd_sc_hd__dfrtp_2.ss.RESET_B-Q-clear.delay

1. CLK=0 D=0
2. CLK=0 D=1
3. CLK=1 D=0
4. CLK=1 D=1

| transition (ns) / load (pF) | 0.0005 | 0.00147 | 0.004319 | 0.012694 | 0.037309 | 0.109652 | 0.322276 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 4 | 3 / 2 |
| 0.023051 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 4 | 3 / 4 |
| 0.053133 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 3 / 4 | 3 / 4 |
| 0.122474 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 3 / 4 | 3 / 3 |
| 0.282311 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 3 / 3 | 3 / 2 |
| 0.650743 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 1 / 3 | 1 / 1 |
| 1.5 | 4 / 1 | 4 / 1 | 4 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 |
# Side states of sky130_fd_sc_hd__sdfxtp_1 at ss

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## CLK-Q-rising_edge rise edge, deck sky130_fd_sc_hd__sdfxtp_1.ss.CLK-Q-rising_edge.delay

1. D=1 SCD=0 SCE=0
2. D=1 SCD=1 SCE=0
3. D=0 SCD=1 SCE=1
4. D=1 SCD=1 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1 / 4 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 |
| 0.023051 | 1 / 2 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 | 1 / 1 |
| 0.053133 | 1 / 2 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 | 1 / 1 |
| 0.122474 | 1 / 4 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 1 / 1 |
| 0.282311 | 1 / 2 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 2 |
| 0.650743 | 1 / 2 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 |
| 1.5 | 1 / 2 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 | 1 / 1 |

## CLK-Q-rising_edge fall edge, deck sky130_fd_sc_hd__sdfxtp_1.ss.CLK-Q-rising_edge.delay

1. D=0 SCD=0 SCE=0
2. D=0 SCD=1 SCE=0
3. D=0 SCD=0 SCE=1
4. D=1 SCD=0 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 3 | 3 / 3 | 3 / 4 | 1 / 1 |
| 0.023051 | 3 / 2 | 3 / 4 | 3 / 1 | 3 / 4 | 3 / 4 | 3 / 4 | 1 / 1 |
| 0.053133 | 3 / 4 | 3 / 1 | 3 / 1 | 3 / 4 | 3 / 4 | 1 / 1 | 1 / 4 |
| 0.122474 | 3 / 4 | 3 / 4 | 1 / 4 | 1 / 4 | 1 / 1 | 1 / 1 | 1 / 2 |
| 0.282311 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 4 | 4 / 1 | 1 / 1 |
| 0.650743 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 1 | 1 / 1 |
| 1.5 | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 | 1 / 4 |
# Side states of sky130_fd_sc_hd__dfrtp_2 at fs

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## RESET_B-Q-clear fall edge, deck sky130_fd_sc_hd__dfrtp_2.fs.RESET_B-Q-clear.delay

1. CLK=0 D=0
2. CLK=0 D=1
3. CLK=1 D=0
4. CLK=1 D=1

| transition (ns) / load (pF) | 0.0005 | 0.00147 | 0.004319 | 0.012694 | 0.037309 | 0.109652 | 0.322276 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 4 | 1 / 1 |
| 0.023051 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 3 / 4 | 1 / 1 |
| 0.053133 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 3 / 4 | 1 / 2 |
| 0.122474 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 1 / 4 | 1 / 2 |
| 0.282311 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| 0.650743 | 4 / 1 | 4 / 1 | 4 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| 1.5 | 3 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 3 |
# Side states of sky130_fd_sc_hd__sdfxtp_1 at fs

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## CLK-Q-rising_edge rise edge, deck sky130_fd_sc_hd__sdfxtp_1.fs.CLK-Q-rising_edge.delay

1. D=1 SCD=0 SCE=0
2. D=1 SCD=1 SCE=0
3. D=0 SCD=1 SCE=1
4. D=1 SCD=1 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1 / 4 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 |
| 0.023051 | 1 / 3 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 2 | 1 / 1 | 1 / 1 |
| 0.053133 | 1 / 3 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 | 1 / 2 | 1 / 1 |
| 0.122474 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 |
| 0.282311 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 2 | 1 / 1 |
| 0.650743 | 1 / 3 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| 1.5 | 1 / 4 | 1 / 1 | 1 / 1 | 1 / 3 | 1 / 1 | 1 / 2 | 1 / 1 |

## CLK-Q-rising_edge fall edge, deck sky130_fd_sc_hd__sdfxtp_1.fs.CLK-Q-rising_edge.delay

1. D=0 SCD=0 SCE=0
2. D=0 SCD=1 SCE=0
3. D=0 SCD=0 SCE=1
4. D=1 SCD=0 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 3 / 1 | 3 / 1 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 1 | 1 / 1 |
| 0.023051 | 3 / 4 | 3 / 4 | 3 / 1 | 3 / 1 | 3 / 4 | 3 / 4 | 1 / 2 |
| 0.053133 | 3 / 4 | 3 / 1 | 3 / 4 | 3 / 1 | 3 / 3 | 3 / 2 | 1 / 1 |
| 0.122474 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 1 | 1 / 1 |
| 0.282311 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 3 | 3 / 1 | 1 / 1 |
| 0.650743 | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 | 1 / 1 |
| 1.5 | 2 / 1 | 2 / 1 | 2 / 3 | 2 / 1 | 2 / 2 | 2 / 1 | 1 / 1 |
# Side states of sky130_fd_sc_hd__dfrtp_2 at sf

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## RESET_B-Q-clear fall edge, deck sky130_fd_sc_hd__dfrtp_2.sf.RESET_B-Q-clear.delay

1. CLK=0 D=0
2. CLK=0 D=1
3. CLK=1 D=0
4. CLK=1 D=1

| transition (ns) / load (pF) | 0.0005 | 0.00147 | 0.004319 | 0.012694 | 0.037309 | 0.109652 | 0.322276 |
|---|---|---|---|---|---|---|---|
| 0.01 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 4 | 3 / 4 | 3 / 4 |
| 0.023051 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 4 | 3 / 4 | 3 / 3 |
| 0.053133 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 3 | 3 / 4 | 3 / 3 |
| 0.122474 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 3 | 3 / 4 | 3 / 4 |
| 0.282311 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 3 | 3 / 3 | 3 / 4 |
| 0.650743 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 4 | 3 / 3 | 3 / 3 | 3 / 4 |
| 1.5 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 3 | 1 / 3 | 1 / 1 |
# Side states of sky130_fd_sc_hd__sdfxtp_1 at sf

Run record written by ogsigma 0.1.0. An arc with no `when` runs every side state that gives each output edge, in one transient a point, and its tables keep the largest delay and the largest transition over them. Each entry below names the state that gave the delay, then the one that gave the transition, by its number in the list; rows are input transitions and columns loads.

## CLK-Q-rising_edge rise edge, deck sky130_fd_sc_hd__sdfxtp_1.sf.CLK-Q-rising_edge.delay

1. D=1 SCD=0 SCE=0
2. D=1 SCD=1 SCE=0
3. D=0 SCD=1 SCE=1
4. D=1 SCD=1 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 2 | 4 / 1 | 4 / 1 | 4 / 2 |
| 0.023051 | 4 / 1 | 4 / 3 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 | 4 / 1 |
| 0.053133 | 4 / 1 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 1 |
| 0.122474 | 4 / 1 | 4 / 4 | 4 / 4 | 4 / 1 | 4 / 1 | 4 / 3 | 4 / 1 |
| 0.282311 | 1 / 1 | 1 / 4 | 1 / 4 | 1 / 1 | 2 / 1 | 1 / 1 | 2 / 1 |
| 0.650743 | 2 / 1 | 2 / 4 | 2 / 4 | 2 / 1 | 2 / 1 | 2 / 1 | 1 / 1 |
| 1.5 | 2 / 3 | 2 / 4 | 2 / 4 | 2 / 1 | 2 / 1 | 2 / 1 | 1 / 1 |

## CLK-Q-rising_edge fall edge, deck sky130_fd_sc_hd__sdfxtp_1.sf.CLK-Q-rising_edge.delay

1. D=0 SCD=0 SCE=0
2. D=0 SCD=1 SCE=0
3. D=0 SCD=0 SCE=1
4. D=1 SCD=0 SCE=1

| transition (ns) / load (pF) | 0.0005 | 0.001312 | 0.003441 | 0.009027 | 0.023681 | 0.062124 | 0.162974 |
|---|---|---|---|---|---|---|---|
| 0.01 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 2 | 3 / 4 | 1 / 2 |
| 0.023051 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 3 | 3 / 4 | 3 / 2 | 1 / 1 |
| 0.053133 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 3 | 1 / 4 |
| 0.122474 | 3 / 4 | 3 / 4 | 3 / 4 | 3 / 3 | 3 / 3 | 3 / 4 | 1 / 1 |
| 0.282311 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 4 | 4 / 4 | 3 / 3 | 1 / 2 |
| 0.650743 | 3 / 1 | 3 / 1 | 3 / 3 | 3 / 3 | 3 / 1 | 3 / 1 | 1 / 1 |
| 1.5 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 1 | 3 / 1 | 1 / 1 |
