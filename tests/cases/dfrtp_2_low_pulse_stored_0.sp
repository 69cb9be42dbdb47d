* dfrtp_2 low CLK pulse storing 0, typed out by hand
* No test runs this deck yet: it gave the figures of plan:pulse:dfrtp_2-stored-0 (2026-12-25), and the
* pulse search that stores 0 is to bring the test that holds the written width to it.
* RESET_B stays high. D starts high and CLK rises at 0.1 ns, so Q starts at 1. D falls at 0.8 ns and
* CLK falls at 2.8 ns (50% at 2808.333 ps), 2 ns later, so the master has settled at 0 before the
* pulse. CLK stays low for the width (50% to 50%) and rises; Q falls on that edge. Both pins ramp
* linearly over 16.667 ps (10 ps from 20% to 80%) with a breakpoint at the midpoint, and Q carries
* 4.319 fF. The settled run holds CLK low 1 ns. The first run under test tries {width}, the written
* min_pulse_width fall_constraint at 10 ps, and its verdict is printed but not used; the width is then
* halved between 1 ps and 1 ns, which are not run, until the bracket is 0.25 ps wide. An end of the
* printed bracket that reads 1 ps or 1 ns was never judged, and the bracket then says nothing. The
* pass rule is the library's: Q is at 1 before the pulse, ends within 10% of ground, and its delay
* from CLK's rise is at most 10% above the settled one. Q's delay is measured only when Q crossed
* 50%, and printed as none otherwise.
.lib "{models}" {section}
.option scale=1e-6
.temp {temperature}
.include "{netlist}"

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vreset reset_b 0 {vdd}
vd d 0 pwl(0 {vdd} 800p {vdd} 808.333333p {half} 816.666667p 0)
vclk clk 0 pwl(0 0 100p 0 108.333333p {half} 116.666667p {vdd} 2800p {vdd} 2808.333333p {half} 2816.666667p 0 3800p 0 3808.333333p {half} 3816.666667p {vdd})
cq q 0 4.319059f
xff clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2

.control
set num_threads=1
save v(clk) v(q)

* settled: CLK low 1 ns
tran 1p 6000p 0 5p
meas tran delay trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
echo "hand settled $&delay"
let limit = 1.1 * delay
set limit = "$&limit"
destroy all

* the written width first, then halving between the last failing and the last passing width
let fail = 1e-12
let pass = 1000e-12
let step = 0
while pass - fail > 0.25e-12
  let w = (fail + pass) / 2
  if step = 0
    let w = {width}
  end
  let t1 = 2808.333333e-12 + w - 8.333333e-12
  let tm = 2808.333333e-12 + w
  let t2 = 2808.333333e-12 + w + 8.333333e-12
  alter @vclk[pwl] = [ 0 0 100p 0 108.333333p {half} 116.666667p {vdd} 2800p {vdd} 2808.333333p {half} 2816.666667p 0 $&t1 0 $&tm {half} $&t2 {vdd} ]
  set w = "$&w"
  tran 1p 6000p 0 5p
  meas tran before find v(q) at=2800p
  meas tran extreme min v(q) from=2800p to=6000p
  meas tran end find v(q) at=5998p
  set passed = 0
  if extreme < {half}
    meas tran delay trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
    echo "hand run $w $&before $&end $&delay"
    if before > 0.9 * {vdd}
      if end < 0.1 * {vdd}
        if delay <= $limit
          set passed = 1
        end
      end
    end
  else
    echo "hand run $w $&before $&end none"
  end
  destroy all
  if step > 0
    if $passed = 1
      let pass = $w
    else
      let fail = $w
    end
  end
  let step = step + 1
end
echo "hand bracket $&fail $&pass"
quit
.endc
.end
