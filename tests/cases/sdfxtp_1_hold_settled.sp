* sdfxtp_1 hold of D rising against CLK rise, with D settled at its old level, typed out by hand
* SCE and SCD stay low, so the multiplexer passes D. D starts high and CLK makes one pulse (high at
* 0.1 ns, low at 0.6 ns) that stores 1, so Q starts at 1. D falls at 0.8 ns and stays low for 2 ns
* before CLK rises again at 2.8 ns, long enough that the master has settled at 0. Both pins ramp
* linearly over 16.667 ps (10 ps from 20% to 80%) with a breakpoint at the midpoint, and Q carries
* 4.319 fF. The settled run raises D 1 ns after the clock's 50% crossing at 2808.333 ps. Then the
* hold is searched by halving between {fail} (D rising that long after the clock, which must fail)
* and {pass} (which must pass) until the two lie {resolution} apart: each run raises D that long
* after the clock (50% to 50%), the first two at the two ends. The pass rule is the library's: Q is
* at 1 before the edge, ends within 10% of ground, and its CLK to Q delay is at most 10% above the
* settled one. Q's delay is measured only when Q crossed 50%, and printed as none otherwise. Every
* run prints one line, which the test judges again.
.lib "{models}" {section}
.option scale=1e-6
.temp {temperature}
.include "{netlist}"

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vscd scd 0 0
vsce sce 0 0
vclk clk 0 pwl(0 0 100p 0 108.333333p {half} 116.666667p {vdd} 600p {vdd} 608.333333p {half} 616.666667p 0 2800p 0 2808.333333p {half} 2816.666667p {vdd})
vd d 0 pwl(0 {vdd} 800p {vdd} 808.333333p {half} 816.666667p 0 3800p 0 3808.333333p {half} 3816.666667p {vdd})
cq q 0 4.319059f
xff clk d scd sce vgnd vnb vpb vpwr q sky130_fd_sc_hd__sdfxtp_1

.control
set num_threads=1
save v(clk) v(d) v(q)

* settled: D rises 1 ns after the clock
tran 1p 4000p 0 5p
meas tran before find v(q) at=2800p
meas tran delay trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
meas tran end find v(q) at=3998p
echo "hand settled $&before $&end $&delay"
let limit = 1.1 * delay
set limit = "$&limit"
destroy all

* the search: the first run raises D {fail} after the clock and the second {pass}; then each run
* halves the bracket between the last failing and the last passing arrival
let fail = {fail}
let pass = {pass}
let step = 0
while pass - fail > {resolution}
  let hold = (fail + pass) / 2
  if step = 0
    let hold = fail
  end
  if step = 1
    let hold = pass
  end
  let t1 = 2808.333333e-12 + hold - 8.333333e-12
  let tm = 2808.333333e-12 + hold
  let t2 = 2808.333333e-12 + hold + 8.333333e-12
  alter @vd[pwl] = [ 0 {vdd} 800p {vdd} 808.333333p {half} 816.666667p 0 $&t1 0 $&tm {half} $&t2 {vdd} ]
  set hold = "$&hold"
  tran 1p 4000p 0 5p
  meas tran before find v(q) at=2800p
  meas tran extreme min v(q) from=2800p to=4000p
  meas tran end find v(q) at=3998p
  set passed = 0
  if extreme < {half}
    meas tran delay trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
    echo "hand run $hold $&before $&end $&delay"
    if before > 0.9 * {vdd}
      if end < 0.1 * {vdd}
        if delay <= $limit
          set passed = 1
        end
      end
    end
  else
    echo "hand run $hold $&before $&end none"
  end
  destroy all
  if step > 1
    if $passed = 1
      let pass = $hold
    else
      let fail = $hold
    end
  end
  let step = step + 1
end
echo "hand bracket $&fail $&pass"
quit
.endc
.end
