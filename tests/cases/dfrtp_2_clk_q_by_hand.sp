* dfrtp_2 CLK to Q at 10 ps and 1.47 fF, typed out by hand
* Q is cleared by a reset pulse at the start, then a 1 and a 0 are clocked in.
.lib "{models}" tt
.option scale=1e-6
.temp 25
.include "{netlist}"

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vreset reset_b 0 pwl(0 0 1n 0 1.05n 1.8)
vd d 0 pwl(0 1.8 5n 1.8 5.05n 0)
vclk clk 0 pwl(0 0 2n 0 2.0166667n 1.8 4n 1.8 4.05n 0 6n 0 6.0166667n 1.8)
cq q 0 1.47f
xff clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2

.control
tran 0.1p 9n 0 1p
meas tran rise_delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
meas tran rise_transition trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
meas tran fall_delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1
meas tran fall_transition trig v(q) val=1.44 fall=1 targ v(q) val=0.36 fall=1
echo "hand rise_delay $&rise_delay"
echo "hand rise_transition $&rise_transition"
echo "hand fall_delay $&fall_delay"
echo "hand fall_transition $&fall_transition"
quit
.endc
.end
