* dfrtp_2 removal of RESET_B against CLK rise at 10 ps on both pins, local sigma over 50 samples, typed out by hand
* Each sample seeds ngspice with the slice's removal seeds (102010000 on) and draws its mismatch with
* reset. D stays high and RESET_B starts low, so Q starts at 0. The sample's settled delay is CLK to Q
* with RESET_B released 284.473 ps ahead of the clock. A step releases RESET_B x after the clock (50%
* to 50%) and holds when Q stays below 10% of the supply until 1.5 settled delays after RESET_B's ramp
* ends. The removal is the holding end of a bracket from 121.41 ps (must capture) to 221.41 ps (must
* hold), halved 11 times to 0.049 ps. Every ramp has a breakpoint at its midpoint, as the product's
* sources do: without it the time steps near the edge differ, and one sample's removal moved by 0.3 ps.
.lib "{models}" tt_mm
.option scale=1e-6
.temp 25
.include "{netlist}"

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vd d 0 1.8
vclk clk 0 pwl(0 0 100p 0 108.333333p 0.9 116.666667p 1.8)
vreset reset_b 0 pwl(0 0 100p 0 108.333333p 0.9 116.666667p 1.8)
cq q 0 4.319059f
xff clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2

.control
set num_threads=1
save v(clk) v(q)
let values = vector(50)
let n = 0
let broken = 0
foreach seed 102010000 102010001 102010002 102010003 102010004 102010005 102010006 102010007 102010008 102010009 102010010 102010011 102010012 102010013 102010014 102010015 102010016 102010017 102010018 102010019 102010020 102010021 102010022 102010023 102010024 102010025 102010026 102010027 102010028 102010029 102010030 102010031 102010032 102010033 102010034 102010035 102010036 102010037 102010038 102010039 102010040 102010041 102010042 102010043 102010044 102010045 102010046 102010047 102010048 102010049
  setseed $seed
  reset
  alter @vclk[pwl] = [ 0 0 384.473192p 0 392.806525p 0.9 401.139859p 1.8 ]
  alter @vreset[pwl] = [ 0 0 100p 0 108.333333p 0.9 116.666667p 1.8 ]
  tran 1p 1000p 0 5p
  meas tran settled trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
  meas tran settled_end find v(q) at=998p
  set delay = "$&settled"
  set delay_end = "$&settled_end"
  destroy all
  if $delay_end < 1.62
    let broken = broken + 1
    echo "hand error sample $&n did not settle: Q $delay_end V"
  end
  let window = 1.5 * $delay
  let lo = 121.41e-12
  let hi = 221.41e-12
  let k = 0
  repeat 13
    if k = 0
      let x = lo
    else
      if k = 1
        let x = hi
      else
        let x = (lo + hi) / 2
      end
    end
    let t1 = 100e-12 + x
    let tm = t1 + 8.333333e-12
    let t2 = t1 + 16.666667e-12
    let stop = t2 + window
    let mstop = stop - 2e-12
    alter @vclk[pwl] = [ 0 0 100p 0 108.333333p 0.9 116.666667p 1.8 ]
    alter @vreset[pwl] = [ 0 0 $&t1 0 $&tm 0.9 $&t2 1.8 ]
    tran 1p $&stop 0 5p
    meas tran extreme max v(q) from=100p to=$&mstop
    meas tran last find v(q) at=$&mstop
    set top = "$&extreme"
    set tail = "$&last"
    destroy all
    let held = 0
    if $top < 0.18
      if $tail < 0.18
        let held = 1
      end
    end
    if k = 0
      if held = 1
        let broken = broken + 1
        echo "hand error sample $&n holds at the capturing end"
      end
    end
    if k = 1
      if held = 0
        let broken = broken + 1
        echo "hand error sample $&n captures at the holding end"
      end
    end
    if k > 1
      if held = 1
        let hi = x
      else
        let lo = x
      end
    end
    let k = k + 1
  end
  let values[n] = hi
  echo "hand sample $&n $&hi"
  let n = n + 1
end
let average = mean(values)
let spread = sqrt(mean((values - average) * (values - average)) * n / (n - 1))
echo "hand first_seed 102010000"
echo "hand samples $&n"
echo "hand broken $&broken"
echo "hand mean $&average"
echo "hand sigma $&spread"
quit
.endc
.end
