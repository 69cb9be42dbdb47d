* dfrtp_2 recovery of RESET_B against CLK rise after a clock pulse in reset, typed out by hand
* RESET_B starts low with D high and CLK low, so Q starts at 0. CLK makes one pulse while RESET_B is
* still low (high at 0.1 ns, low at 1.1 ns), as a clock that runs during reset does, and rises again at
* 2.1 ns. The settled run releases RESET_B 0.5 ns ahead of that edge. The run under test releases it
* {release} after the clock (50% to 50%), which is the recovery table's entry with its sign turned.
* Both pins ramp linearly over 16.667 ps (10 ps from 20% to 80%) with a breakpoint at the midpoint,
* and Q carries 4.319 fF. The pass rule is the library's: Q ends within 10% of the supply and its CLK
* to Q delay is at most 10% above the settled one.
.lib "{models}" {section}
.option scale=1e-6
.temp {temperature}
.include "{netlist}"

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vd d 0 {vdd}
vclk clk 0 pwl(0 0 100p 0 108.333333p {half} 116.666667p {vdd} 1100p {vdd} 1108.333333p {half} 1116.666667p 0 2100p 0 2108.333333p {half} 2116.666667p {vdd})
vreset reset_b 0 pwl(0 0 1600p 0 1608.333333p {half} 1616.666667p {vdd})
cq q 0 4.319059f
xff clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2

.control
set num_threads=1
save v(clk) v(reset_b) v(q)

* settled
tran 1p 3600p 0 5p
meas tran early max v(q) from=0 to=2100p
meas tran settled trig v(clk) val={half} rise=2 targ v(q) val={half} rise=1
meas tran settled_end find v(q) at=3598p
echo "hand settled_early $&early"
echo "hand settled $&settled"
echo "hand settled_end $&settled_end"
destroy all

* under test
let t1 = 2108.333333e-12 + {release} - 8.333333e-12
let tm = t1 + 8.333333e-12
let t2 = t1 + 16.666667e-12
alter @vreset[pwl] = [ 0 0 $&t1 0 $&tm {half} $&t2 {vdd} ]
tran 1p 3600p 0 5p
meas tran early max v(q) from=0 to=2100p
meas tran delay trig v(clk) val={half} rise=2 targ v(q) val={half} rise=1
meas tran delay_end find v(q) at=3598p
echo "hand early $&early"
echo "hand delay $&delay"
echo "hand end $&delay_end"
quit
.endc
.end
