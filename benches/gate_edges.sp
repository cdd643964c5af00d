gate_edges: pass and en edges swept across the clock edges

.options method=gear reltol=1e-3

* SUPPLIES
Vcore vsup 0 {vcore}
Rcore vsup vcore 1
Vvin vin_src 0 {vdd}
Rvin vin_src vin 0.2
Vhalf half 0 {vcore/2}

* LOADS
* Each case drives the three level shifters of halfrail on vin, the third held at ok as in
* regulation, and 20 fF of wire on each phase, about 150 um to the shifters at the stage.

* CLOCK
* mid-rail crossings at 2.05 ns (rising) and 14.55 ns (falling)
Vclk clk_src 0 pulse(0 {vcore} 2n 100p 100p 12.4n 25n)
Vhigh high_src 0 {vcore}

* PASS RISING AT THE RISING EDGE
Vedge_a edge_a 0 pwl(0 0 0.50n 0 0.60n {vcore})
Rclk_a clk_src clk_a 50
Rpass_a edge_a pass_a 1k
Ren_a high_src en_a 1k
Rbias_a high_src bias_a 1k
Xgate_a clk_a pass_a en_a bias_a gck_a vcore 0 clock_gate
Xphase_a gck_a p1_a p1b_a p2_a p2b_a vcore 0 nonoverlap
Xshift1_a p1_a p1b_a h1_a h1b_a vin 0 level_shifter
Xshift2_a p2_a p2b_a h2_a h2b_a vin 0 level_shifter
Xshift3_a high_src 0 hok_a hokb_a vin 0 level_shifter
Xp1_wire_a p1_a 0 cparasitic c=20f
Xp1b_wire_a p1b_a 0 cparasitic c=20f
Xp2_wire_a p2_a 0 cparasitic c=20f
Xp2b_wire_a p2b_a 0 cparasitic c=20f

* PASS FALLING AT THE RISING EDGE
Vedge_b edge_b 0 pwl(0 {vcore} 0.50n {vcore} 0.60n 0)
Rclk_b clk_src clk_b 50
Rpass_b edge_b pass_b 1k
Ren_b high_src en_b 1k
Rbias_b high_src bias_b 1k
Xgate_b clk_b pass_b en_b bias_b gck_b vcore 0 clock_gate
Xphase_b gck_b p1_b p1b_b p2_b p2b_b vcore 0 nonoverlap
Xshift1_b p1_b p1b_b h1_b h1b_b vin 0 level_shifter
Xshift2_b p2_b p2b_b h2_b h2b_b vin 0 level_shifter
Xshift3_b high_src 0 hok_b hokb_b vin 0 level_shifter
Xp1_wire_b p1_b 0 cparasitic c=20f
Xp1b_wire_b p1b_b 0 cparasitic c=20f
Xp2_wire_b p2_b 0 cparasitic c=20f
Xp2b_wire_b p2b_b 0 cparasitic c=20f

* EN RISING AT THE RISING EDGE
Vedge_c edge_c 0 pwl(0 0 0.50n 0 0.60n {vcore})
Rclk_c clk_src clk_c 50
Rpass_c high_src pass_c 1k
Ren_c edge_c en_c 1k
Rbias_c high_src bias_c 1k
Xgate_c clk_c pass_c en_c bias_c gck_c vcore 0 clock_gate
Xphase_c gck_c p1_c p1b_c p2_c p2b_c vcore 0 nonoverlap
Xshift1_c p1_c p1b_c h1_c h1b_c vin 0 level_shifter
Xshift2_c p2_c p2b_c h2_c h2b_c vin 0 level_shifter
Xshift3_c high_src 0 hok_c hokb_c vin 0 level_shifter
Xp1_wire_c p1_c 0 cparasitic c=20f
Xp1b_wire_c p1b_c 0 cparasitic c=20f
Xp2_wire_c p2_c 0 cparasitic c=20f
Xp2b_wire_c p2b_c 0 cparasitic c=20f

* EN FALLING AT THE RISING EDGE
Vedge_d edge_d 0 pwl(0 {vcore} 0.50n {vcore} 0.60n 0)
Rclk_d clk_src clk_d 50
Rpass_d high_src pass_d 1k
Ren_d edge_d en_d 1k
Rbias_d high_src bias_d 1k
Xgate_d clk_d pass_d en_d bias_d gck_d vcore 0 clock_gate
Xphase_d gck_d p1_d p1b_d p2_d p2b_d vcore 0 nonoverlap
Xshift1_d p1_d p1b_d h1_d h1b_d vin 0 level_shifter
Xshift2_d p2_d p2b_d h2_d h2b_d vin 0 level_shifter
Xshift3_d high_src 0 hok_d hokb_d vin 0 level_shifter
Xp1_wire_d p1_d 0 cparasitic c=20f
Xp1b_wire_d p1b_d 0 cparasitic c=20f
Xp2_wire_d p2_d 0 cparasitic c=20f
Xp2b_wire_d p2b_d 0 cparasitic c=20f

* EN RISING AT THE FALLING EDGE
Vedge_e edge_e 0 pwl(0 0 13.00n 0 13.10n {vcore})
Rclk_e clk_src clk_e 50
Rpass_e high_src pass_e 1k
Ren_e edge_e en_e 1k
Rbias_e high_src bias_e 1k
Xgate_e clk_e pass_e en_e bias_e gck_e vcore 0 clock_gate
Xphase_e gck_e p1_e p1b_e p2_e p2b_e vcore 0 nonoverlap
Xshift1_e p1_e p1b_e h1_e h1b_e vin 0 level_shifter
Xshift2_e p2_e p2b_e h2_e h2b_e vin 0 level_shifter
Xshift3_e high_src 0 hok_e hokb_e vin 0 level_shifter
Xp1_wire_e p1_e 0 cparasitic c=20f
Xp1b_wire_e p1b_e 0 cparasitic c=20f
Xp2_wire_e p2_e 0 cparasitic c=20f
Xp2b_wire_e p2b_e 0 cparasitic c=20f

* EN FALLING AT THE FALLING EDGE
Vedge_f edge_f 0 pwl(0 {vcore} 13.00n {vcore} 13.10n 0)
Rclk_f clk_src clk_f 50
Rpass_f high_src pass_f 1k
Ren_f edge_f en_f 1k
Rbias_f high_src bias_f 1k
Xgate_f clk_f pass_f en_f bias_f gck_f vcore 0 clock_gate
Xphase_f gck_f p1_f p1b_f p2_f p2b_f vcore 0 nonoverlap
Xshift1_f p1_f p1b_f h1_f h1b_f vin 0 level_shifter
Xshift2_f p2_f p2b_f h2_f h2b_f vin 0 level_shifter
Xshift3_f high_src 0 hok_f hokb_f vin 0 level_shifter
Xp1_wire_f p1_f 0 cparasitic c=20f
Xp1b_wire_f p1b_f 0 cparasitic c=20f
Xp2_wire_f p2_f 0 cparasitic c=20f
Xp2b_wire_f p2b_f 0 cparasitic c=20f

* 50 ps maximum step: a shifter latch flipping inside a long step stalls the solver
.tran 250p 18n 0 50p

.control
save p1_a p2_a p1_b p2_b p1_c p2_c p1_d p2_d p1_e p2_e p1_f p2_f half
let width_min = 1
let runt_max = 0
let p2_min = 10
let passed = 0
let dropped = 0
let failed = 0
let vc = 0
echo "offset_ns a:rise_pass@tr b:fall_pass@tr c:rise_en@tr d:fall_en@tr e:rise_en@tf f:fall_en@tf"

* SWEEP
* The edge sources are moved with alter, which needs no reset and so no new parse of the kit models.
let k = -6
while k < 7
  let offset = k * 0.25e-9
  if k > -6
    let t_start = 2.00e-9 + offset
    let t_end = 2.10e-9 + offset
    alter @vedge_a[pwl] = [ 0 0 $&t_start 0 $&t_end $&vc ]
    let t_start = 2.00e-9 + offset
    let t_end = 2.10e-9 + offset
    alter @vedge_b[pwl] = [ 0 $&vc $&t_start $&vc $&t_end 0 ]
    let t_start = 2.00e-9 + offset
    let t_end = 2.10e-9 + offset
    alter @vedge_c[pwl] = [ 0 0 $&t_start 0 $&t_end $&vc ]
    let t_start = 2.00e-9 + offset
    let t_end = 2.10e-9 + offset
    alter @vedge_d[pwl] = [ 0 $&vc $&t_start $&vc $&t_end 0 ]
    let t_start = 14.50e-9 + offset
    let t_end = 14.60e-9 + offset
    alter @vedge_e[pwl] = [ 0 0 $&t_start 0 $&t_end $&vc ]
    let t_start = 14.50e-9 + offset
    let t_end = 14.60e-9 + offset
    alter @vedge_f[pwl] = [ 0 $&vc $&t_start $&vc $&t_end 0 ]
  end
  run
  let vh = v(half)[0]
  let vc = 2 * vh
  set row = ""

  * CASE A
  let peak = -1
  meas tran peak max v(p1_a) from=0.3n
  if peak < 0
    let failed = failed + 1
  end
  if peak > vh
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(p1_a)=$&vh rise=1
    meas tran t_down when v(p1_a)=$&vh fall=1
    if t_up < 0 or t_down < t_up
      let failed = failed + 1
    else
      let width = t_down - t_up
      let after = t_down + 0.3e-9
      let late = -1
      meas tran late max v(p1_a) from=$&after to=18n
      if late < 0
        let failed = failed + 1
      end
      if late > runt_max
        let runt_max = late
      end
      if width < width_min
        let width_min = width
      end
      let passed = passed + 1
      let width_ns = width * 1e9
      set row = "$row $&width_ns"
    end
  else
    let low = -1
    meas tran low min v(p2_a) from=0.3n
    if low < 0
      let failed = failed + 1
    end
    if low < p2_min
      let p2_min = low
    end
    if peak > runt_max
      let runt_max = peak
    end
    let dropped = dropped + 1
    set row = "$row dropped"
  end

  * CASE B
  let peak = -1
  meas tran peak max v(p1_b) from=0.3n
  if peak < 0
    let failed = failed + 1
  end
  if peak > vh
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(p1_b)=$&vh rise=1
    meas tran t_down when v(p1_b)=$&vh fall=1
    if t_up < 0 or t_down < t_up
      let failed = failed + 1
    else
      let width = t_down - t_up
      let after = t_down + 0.3e-9
      let late = -1
      meas tran late max v(p1_b) from=$&after to=18n
      if late < 0
        let failed = failed + 1
      end
      if late > runt_max
        let runt_max = late
      end
      if width < width_min
        let width_min = width
      end
      let passed = passed + 1
      let width_ns = width * 1e9
      set row = "$row $&width_ns"
    end
  else
    let low = -1
    meas tran low min v(p2_b) from=0.3n
    if low < 0
      let failed = failed + 1
    end
    if low < p2_min
      let p2_min = low
    end
    if peak > runt_max
      let runt_max = peak
    end
    let dropped = dropped + 1
    set row = "$row dropped"
  end

  * CASE C
  let peak = -1
  meas tran peak max v(p1_c) from=0.3n
  if peak < 0
    let failed = failed + 1
  end
  if peak > vh
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(p1_c)=$&vh rise=1
    meas tran t_down when v(p1_c)=$&vh fall=1
    if t_up < 0 or t_down < t_up
      let failed = failed + 1
    else
      let width = t_down - t_up
      let after = t_down + 0.3e-9
      let late = -1
      meas tran late max v(p1_c) from=$&after to=18n
      if late < 0
        let failed = failed + 1
      end
      if late > runt_max
        let runt_max = late
      end
      if width < width_min
        let width_min = width
      end
      let passed = passed + 1
      let width_ns = width * 1e9
      set row = "$row $&width_ns"
    end
  else
    let low = -1
    meas tran low min v(p2_c) from=0.3n
    if low < 0
      let failed = failed + 1
    end
    if low < p2_min
      let p2_min = low
    end
    if peak > runt_max
      let runt_max = peak
    end
    let dropped = dropped + 1
    set row = "$row dropped"
  end

  * CASE D
  let peak = -1
  meas tran peak max v(p1_d) from=0.3n
  if peak < 0
    let failed = failed + 1
  end
  if peak > vh
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(p1_d)=$&vh rise=1
    meas tran t_down when v(p1_d)=$&vh fall=1
    if t_up < 0 or t_down < t_up
      let failed = failed + 1
    else
      let width = t_down - t_up
      let after = t_down + 0.3e-9
      let late = -1
      meas tran late max v(p1_d) from=$&after to=18n
      if late < 0
        let failed = failed + 1
      end
      if late > runt_max
        let runt_max = late
      end
      if width < width_min
        let width_min = width
      end
      let passed = passed + 1
      let width_ns = width * 1e9
      set row = "$row $&width_ns"
    end
  else
    let low = -1
    meas tran low min v(p2_d) from=0.3n
    if low < 0
      let failed = failed + 1
    end
    if low < p2_min
      let p2_min = low
    end
    if peak > runt_max
      let runt_max = peak
    end
    let dropped = dropped + 1
    set row = "$row dropped"
  end

  * CASE E
  let peak = -1
  meas tran peak max v(p1_e) from=0.3n
  if peak < 0
    let failed = failed + 1
  end
  if peak > vh
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(p1_e)=$&vh rise=1
    meas tran t_down when v(p1_e)=$&vh fall=1
    if t_up < 0 or t_down < t_up
      let failed = failed + 1
    else
      let width = t_down - t_up
      let after = t_down + 0.3e-9
      let late = -1
      meas tran late max v(p1_e) from=$&after to=18n
      if late < 0
        let failed = failed + 1
      end
      if late > runt_max
        let runt_max = late
      end
      if width < width_min
        let width_min = width
      end
      let passed = passed + 1
      let width_ns = width * 1e9
      set row = "$row $&width_ns"
    end
  else
    let low = -1
    meas tran low min v(p2_e) from=0.3n
    if low < 0
      let failed = failed + 1
    end
    if low < p2_min
      let p2_min = low
    end
    if peak > runt_max
      let runt_max = peak
    end
    let dropped = dropped + 1
    set row = "$row dropped"
  end

  * CASE F
  let peak = -1
  meas tran peak max v(p1_f) from=0.3n
  if peak < 0
    let failed = failed + 1
  end
  if peak > vh
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(p1_f)=$&vh rise=1
    meas tran t_down when v(p1_f)=$&vh fall=1
    if t_up < 0 or t_down < t_up
      let failed = failed + 1
    else
      let width = t_down - t_up
      let after = t_down + 0.3e-9
      let late = -1
      meas tran late max v(p1_f) from=$&after to=18n
      if late < 0
        let failed = failed + 1
      end
      if late > runt_max
        let runt_max = late
      end
      if width < width_min
        let width_min = width
      end
      let passed = passed + 1
      let width_ns = width * 1e9
      set row = "$row $&width_ns"
    end
  else
    let low = -1
    meas tran low min v(p2_f) from=0.3n
    if low < 0
      let failed = failed + 1
    end
    if low < p2_min
      let p2_min = low
    end
    if peak > runt_max
      let runt_max = peak
    end
    let dropped = dropped + 1
    set row = "$row dropped"
  end

  let offset_ns = offset * 1e9
  echo "$&offset_ns $row"
  destroy all
  let k = k + 1
end

* FIGURES
if failed > 0 or passed = 0 or dropped = 0
  echo "gate_edges: $&failed measures failed or a sweep had no outcome, figures withheld"
else
  let width_ns = width_min * 1e9
  echo "min_p1_width_ns = $&width_ns"
  echo "max_runt_peak_v = $&runt_max"
  echo "min_p2_dropped_v = $&p2_min"
  echo "passed_cases = $&passed"
  echo "dropped_cases = $&dropped"
end
.endc
.end
