* dfrtp_2 CLK to Q rise at 10 ps and 0.5 fF, local sigma over 100 samples, typed out by hand
* Each sample seeds ngspice with the library's CLK to Q seeds (100000000 on), draws its
* mismatch with reset, clears Q with a reset pulse and clocks in a 1. The deck reduces the
* delays itself: mean, and the standard deviation with n - 1.
.lib "{models}" tt_mm
.option scale=1e-6
.temp 25
.include "{netlist}"

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vreset reset_b 0 pwl(0 0 1n 0 1.05n 1.8)
vd d 0 1.8
vclk clk 0 pwl(0 0 2n 0 2.0166667n 1.8)
cq q 0 0.5f
xff clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2

.control
set num_threads=1
save v(clk) v(q)
let delays = vector(100)
let n = 0
foreach seed 100000000 100000001 100000002 100000003 100000004 100000005 100000006 100000007 100000008 100000009 100000010 100000011 100000012 100000013 100000014 100000015 100000016 100000017 100000018 100000019 100000020 100000021 100000022 100000023 100000024 100000025 100000026 100000027 100000028 100000029 100000030 100000031 100000032 100000033 100000034 100000035 100000036 100000037 100000038 100000039 100000040 100000041 100000042 100000043 100000044 100000045 100000046 100000047 100000048 100000049 100000050 100000051 100000052 100000053 100000054 100000055 100000056 100000057 100000058 100000059 100000060 100000061 100000062 100000063 100000064 100000065 100000066 100000067 100000068 100000069 100000070 100000071 100000072 100000073 100000074 100000075 100000076 100000077 100000078 100000079 100000080 100000081 100000082 100000083 100000084 100000085 100000086 100000087 100000088 100000089 100000090 100000091 100000092 100000093 100000094 100000095 100000096 100000097 100000098 100000099
  setseed $seed
  reset
  tran 0.1p 3n 0 1p
  meas tran rise_delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
  let delays[n] = rise_delay
  echo "hand sample $&n $&rise_delay"
  let n = n + 1
  destroy all
end
let average = mean(delays)
let spread = sqrt(mean((delays - average) * (delays - average)) * n / (n - 1))
echo "hand first_seed 100000000"
echo "hand samples $&n"
echo "hand mean $&average"
echo "hand sigma $&spread"
quit
.endc
.end
