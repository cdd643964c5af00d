phases: clock gate and non-overlap generator into level-shifter loads

.options method=gear reltol=1e-4

* SUPPLY
Vcore vsup 0 {vcore}
Rcore vsup vcore 1
Vhalf half 0 {vcore/2}

* CLOCK AND INPUTS
* pass moves 6 ns ahead of each rising edge: pass, drop, pass, pass, then drops from 105 ns on
Vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 12.4n 25n)
Rclk clk_src clk 50
Vpass pass_src 0 pwl(0 {vcore} 23.9n {vcore} 24.1n 0 48.9n 0 49.1n {vcore} 98.9n {vcore} 99.1n 0)
Rpass pass_src pass 1k
Ven en_src 0 {vcore}
Ren en_src en 1k
Vbias bias_src 0 {vcore}
Rbias bias_src bias_ok 1k

* DEVICES UNDER TEST
Xgate clk pass en bias_ok gck vcore 0 clock_gate
Xphase gck p1 p1b p2 p2b vcore 0 nonoverlap

* SHIFTER LOADS
* 60 fF a phase, standing for two sg13_hv_nmos gates of 5 um x 0.45 um (about 19 fF each) plus wire
Xload1 p1 0 cap_cmim w=6.32u l=6.32u
Xload2 p1b 0 cap_cmim w=6.32u l=6.32u
Xload3 p2 0 cap_cmim w=6.32u l=6.32u
Xload4 p2b 0 cap_cmim w=6.32u l=6.32u

.tran 10p 230n

.control
save clk p1 p1b p2 p2b half i(vcore)
run
let vh = v(half)[0]

* SENTINELS
* A measure that fails leaves its -1, and its figure is then withheld.
let t_clk_rise = -1
let t_clk_fall = -1
let t_p1_rise = -1
let t_p1_fall = -1
let t_p1b_rise = -1
let t_p1b_fall = -1
let t_p2_rise = -1
let t_p2_fall = -1
let t_p2b_rise = -1
let t_p2b_fall = -1
let peak_drop_first = -1
let peak_drop_tail = -1
let i_skip = 1

* EDGES OF THE PASSED CYCLE AT 55 NS
meas tran t_clk_rise when v(clk)=$&vh rise=1 td=50n
meas tran t_clk_fall when v(clk)=$&vh fall=1 td=60n
meas tran t_p2_fall when v(p2)=$&vh fall=1 td=50n
meas tran t_p2b_rise when v(p2b)=$&vh rise=1 td=50n
meas tran t_p1_rise when v(p1)=$&vh rise=1 td=50n
meas tran t_p1b_fall when v(p1b)=$&vh fall=1 td=50n
meas tran t_p1_fall when v(p1)=$&vh fall=1 td=60n
meas tran t_p1b_rise when v(p1b)=$&vh rise=1 td=60n
meas tran t_p2_rise when v(p2)=$&vh rise=1 td=60n
meas tran t_p2b_fall when v(p2b)=$&vh fall=1 td=60n

* DROPPED CYCLES
* the window of the current average spans three whole clock periods, rising edge to rising edge
meas tran peak_drop_first max v(p1) from=30n to=55n
meas tran peak_drop_tail max v(p1) from=105n to=230n
meas tran i_skip avg i(vcore) from=130.05n to=205.05n

* FIGURES
let ok = 1
if t_clk_rise < 0 or t_clk_fall < 0 or t_p1_rise < 0 or t_p1_fall < 0 or t_p1b_rise < 0 or t_p1b_fall < 0
  let ok = 0
end
if t_p2_rise < 0 or t_p2_fall < 0 or t_p2b_rise < 0 or t_p2b_fall < 0
  let ok = 0
end
if peak_drop_first < 0 or peak_drop_tail < 0 or i_skip > 0
  let ok = 0
end
if ok = 1
  let rise_ns = (t_p1_rise - t_clk_rise) * 1e9
  let fall_ns = (t_p1_fall - t_clk_fall) * 1e9
  let dead12_ns = (t_p2_rise - t_p1_fall) * 1e9
  let dead21_ns = (t_p1_rise - t_p2_fall) * 1e9
  let skew_ns = abs(t_p1_rise - t_p1b_fall) * 1e9
  let skew_p1_fall = abs(t_p1_fall - t_p1b_rise) * 1e9
  let skew_p2_rise = abs(t_p2_rise - t_p2b_fall) * 1e9
  let skew_p2_fall = abs(t_p2_fall - t_p2b_rise) * 1e9
  if skew_p1_fall > skew_ns
    let skew_ns = skew_p1_fall
  end
  if skew_p2_rise > skew_ns
    let skew_ns = skew_p2_rise
  end
  if skew_p2_fall > skew_ns
    let skew_ns = skew_p2_fall
  end
  let current_ua = -i_skip * 1e6
  let peak_v = peak_drop_first
  if peak_drop_tail > peak_v
    let peak_v = peak_drop_tail
  end
  echo "clk_to_p1_rise_ns = $&rise_ns"
  echo "clk_to_p1_fall_ns = $&fall_ns"
  echo "dead_12_ns = $&dead12_ns"
  echo "dead_21_ns = $&dead21_ns"
  echo "skew_ns = $&skew_ns"
  echo "vcore_current_ua_skip = $&current_ua"
  echo "p1_peak_dropped_v = $&peak_v"
else
  echo "phases: a measure failed, figures withheld"
end
.endc
.end
