* dfrtp_2 CLK to Q at tt over the 7 by 7 grid, fewest edges and shortest windows
.lib "{models}" tt
.option scale=1e-6
.temp 25
.include "{netlist}"

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vreset reset_b 0 1.8
vd d 0 pwl(0 0 1n 0)
vclk clk 0 pwl(0 0 1n 0)
cq q 0 0.5f
xff clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2

.control
set num_threads=1
save v(clk) v(q)

* grid
compose transitions values 10p 23.0506p 53.1329p 122.474p 282.311p 650.743p 1500p
compose loads values 0.5f 1.46953f 4.31906f 12.694f 37.3085f 109.652f 322.276f

* windows and largest time steps in seconds, one line each in point order,
* for example
* compose w_prep values 1e-9 2e-9
* and likewise w_rise, w_fall and steps.
{windows}

let preparation = 50p / 0.6
let gap = 100p
let k = 0
while k < 49
  let transition = transitions[floor(k / 7)]
  let load = loads[k - 7 * floor(k / 7)]
  let swing = transition / 0.6

  * edge times
  let preparation_end = 0.1n + preparation
  let clock_fall = preparation_end + w_prep[k]
  let data_rise = clock_fall + preparation
  let rise_start = data_rise + preparation + gap
  let rise_end = rise_start + swing
  let clock_return = rise_end + w_rise[k]
  let data_fall = clock_return + preparation
  let fall_start = data_fall + preparation + gap
  let fall_end = fall_start + swing
  let stop_time = fall_end + w_fall[k]

  * waveforms
  compose clock values 0 0 0.1n 0 0 1.8 0 1.8 0 0 0 0 0 1.8 0 1.8 0 0 0 0 0 1.8
  let clock[4] = preparation_end
  let clock[6] = clock_fall
  let clock[8] = data_rise
  let clock[10] = rise_start
  let clock[12] = rise_end
  let clock[14] = clock_return
  let clock[16] = data_fall
  let clock[18] = fall_start
  let clock[20] = fall_end
  compose data values 0 0 0 0 0 1.8 0 1.8 0 0
  let data[2] = data_rise
  let data[4] = data_rise + preparation
  let data[6] = data_fall
  let data[8] = data_fall + preparation
  alter cq = load
  alter @vclk[pwl] = clock
  alter @vd[pwl] = data

  let largest_step = steps[k]
  tran 1p $&stop_time 0 $&largest_step

  * least windows
  * Measured names stay apart from the const plot's names: a failed meas would
  * otherwise print the const vector of the same name instead of nothing.
  * Q can sit in its band already when a ramp ends, from the operating point or
  * under a slow clock ramp, and then the least window is zero.
  meas tran preparation_level find v(q) at=$&preparation_end
  if abs(preparation_level) <= 0.009
    let settle_prep = 0
  else
    meas tran settle_prep trig at=$&preparation_end targ v(q) val=0.009 fall=1 td=$&preparation_end
  end
  meas tran rise_level find v(q) at=$&rise_end
  if abs(rise_level - 1.8) <= 0.009
    let settle_rise = 0
  else
    meas tran settle_rise trig at=$&rise_end targ v(q) val=1.791 rise=1 td=$&rise_end
  end
  meas tran fall_level find v(q) at=$&fall_end
  if abs(fall_level) <= 0.18
    let settle_fall = 0
  else
    meas tran settle_fall trig at=$&fall_end targ v(q) val=0.18 fall=1 td=$&fall_end
  end

  * delays and checks
  meas tran rise_delay trig v(clk) val=0.9 rise=1 td=$&rise_start targ v(q) val=0.9 rise=1 td=$&rise_start
  meas tran rise_transition trig v(q) val=0.36 rise=1 td=$&rise_start targ v(q) val=1.44 rise=1 td=$&rise_start
  meas tran fall_delay trig v(clk) val=0.9 rise=1 td=$&fall_start targ v(q) val=0.9 fall=1 td=$&fall_start
  meas tran fall_transition trig v(q) val=1.44 fall=1 td=$&fall_start targ v(q) val=0.36 fall=1 td=$&fall_start
  meas tran before_rise find v(q) at=$&rise_start
  meas tran before_fall find v(q) at=$&fall_start
  * A find at the stop time can land past the last time point and fail, so
  * take the last sample instead.
  let end_level = v(q)[length(v(q)) - 1]

  echo "floor $&k w_prep $&settle_prep"
  echo "floor $&k w_rise $&settle_rise"
  echo "floor $&k w_fall $&settle_fall"
  echo "floor $&k rise_delay $&rise_delay"
  echo "floor $&k rise_transition $&rise_transition"
  echo "floor $&k fall_delay $&fall_delay"
  echo "floor $&k fall_transition $&fall_transition"
  echo "floor $&k before_rise $&before_rise"
  echo "floor $&k before_fall $&before_fall"
  echo "floor $&k end $&end_level"
  destroy all
  let k = k + 1
end
quit
.endc
.end
