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
let balance_width_min = 1
let balance_runt_max = 0
let passed = 0
let dropped = 0
let failed = 0
let vc = 0

* CASES
* edge time at zero offset, direction, and the state of each case's search
let base = vector(6)
let base[0] = 2.00e-9
let base[1] = 2.00e-9
let base[2] = 2.00e-9
let base[3] = 2.00e-9
let base[4] = 14.50e-9
let base[5] = 14.50e-9
let rising = vector(6) * 0
let rising[0] = 1
let rising[2] = 1
let rising[4] = 1
let offset = vector(6) * 0 - 1.5e-9
let outcome = vector(6) * 0 - 1
let flipped = vector(6) * 0
let lo = vector(6) * 0
let hi = vector(6) * 0
let lo_outcome = vector(6) * 0
let result = vector(6) * 0
let index = 0
let run_count = 0
let sweep_runs = 13
let halvings = 18
let all_runs = sweep_runs + halvings
echo "offset_ns a:rise_pass@tr b:fall_pass@tr c:rise_en@tr d:fall_en@tr e:rise_en@tf f:fall_en@tf"

* SWEEP, THEN BISECTION
* Thirteen runs move every edge across its clock edge on a 0.25 ns grid. The
* latch balances within tens of femtoseconds of one point, which no grid
* finds, so each case whose outcome flips is then bisected to the balance
* point, about 1 fs. The bisection runs are judged alike, and their worst
* cases are printed apart from the grid's. The edge sources are moved with
* alter, which needs no reset and so no new parse of the kit models.
while run_count < all_runs
  if run_count > 0
    let index = 0
    foreach case a b c d e f
      if run_count < sweep_runs
        let offset[index] = (run_count - 6) * 0.25e-9
      else
        if flipped[index] > 0.5
          let offset[index] = 0.5 * (lo[index] + hi[index])
        end
      end
      let t_start = base[index] + offset[index]
      let t_end = t_start + 0.1e-9
      if rising[index] > 0.5
        alter @vedge_{$case}[pwl] = [ 0 0 $&t_start 0 $&t_end $&vc ]
      else
        alter @vedge_{$case}[pwl] = [ 0 $&vc $&t_start $&vc $&t_end 0 ]
      end
      let index = index + 1
    end
  end
  run
  let vh = v(half)[0]
  let vc = 2 * vh
  set row = ""

  * JUDGE EVERY CASE
  let index = 0
  * a voltage measure that fails keeps the -10 V set before it; p1 itself can
  * sit a few mV below ground
  foreach case a b c d e f
    let result[index] = -1
    let peak = -10
    meas tran peak max v(p1_$case) from=0.3n
    if peak < -5
      let failed = failed + 1
      echo "gate_edges: a measure of case $case failed"
    end
    if peak > vh
      let t_up = -1
      let t_down = -1
      meas tran t_up when v(p1_$case)=$&vh rise=1
      meas tran t_down when v(p1_$case)=$&vh fall=1
      if t_up < 0 or t_down < t_up
        let failed = failed + 1
        echo "gate_edges: a measure of case $case failed"
      else
        let width = t_down - t_up
        let after = t_down + 0.3e-9
        let late = -10
        meas tran late max v(p1_$case) from=$&after to=18n
        if late < -5
          let failed = failed + 1
          echo "gate_edges: a measure of case $case failed"
        end
        if run_count < sweep_runs
          if late > runt_max
            let runt_max = late
          end
          if width < width_min
            let width_min = width
          end
        else
          if late > balance_runt_max
            let balance_runt_max = late
          end
          if width < balance_width_min
            let balance_width_min = width
          end
        end
        let passed = passed + 1
        let result[index] = 1
        let width_ns = width * 1e9
        set row = "$row $&width_ns"
      end
    else
      let low = -10
      meas tran low min v(p2_$case) from=0.3n
      if low < -5
        let failed = failed + 1
        echo "gate_edges: a measure of case $case failed"
      end
      if low < p2_min
        let p2_min = low
      end
      if run_count < sweep_runs
        if peak > runt_max
          let runt_max = peak
        end
      else
        if peak > balance_runt_max
          let balance_runt_max = peak
        end
      end
      let dropped = dropped + 1
      let result[index] = 0
      set row = "$row dropped"
    end

    * BRACKET OF THE FLIP
    if run_count < sweep_runs
      if outcome[index] > -0.5 and result[index] > -0.5 and flipped[index] < 0.5
        if result[index] <> outcome[index]
          let flipped[index] = 1
          let lo[index] = offset[index] - 0.25e-9
          let hi[index] = offset[index]
          let lo_outcome[index] = outcome[index]
        end
      end
      let outcome[index] = result[index]
    else
      if flipped[index] > 0.5
        if result[index] = lo_outcome[index]
          let lo[index] = offset[index]
        else
          let hi[index] = offset[index]
        end
      end
    end
    let index = index + 1
  end

  let offset_ns = offset[0] * 1e9
  if run_count < sweep_runs
    echo "$&offset_ns $row"
  else
    echo "bisection $row"
  end
  destroy all
  let run_count = run_count + 1
end

* FIGURES
* the four cases at the rising edge must each flip, so each was bisected
let bisected = flipped[0] + flipped[1] + flipped[2] + flipped[3]
let bracket = 0
let index = 0
foreach case a b c d e f
  if flipped[index] > 0.5 and hi[index] - lo[index] > bracket
    let bracket = hi[index] - lo[index]
  end
  let index = index + 1
end
if failed > 0 or passed = 0 or dropped = 0 or bisected < 3.5
  echo "gate_edges: $&failed measures failed, $&bisected of 4 edge cases flipped, figures withheld"
else
  let width_ns = width_min * 1e9
  let bracket_fs = bracket * 1e15
  echo "min_p1_width_ns = $&width_ns"
  echo "max_runt_peak_v = $&runt_max"
  echo "min_p2_dropped_v = $&p2_min"
  echo "passed_cases = $&passed"
  echo "dropped_cases = $&dropped"
  echo "bisected_cases = $&bisected"
  echo "balance_bracket_fs = $&bracket_fs"
  let balance_width_ns = balance_width_min * 1e9
  echo "balance_min_p1_width_ns = $&balance_width_ns"
  echo "balance_max_runt_peak_v = $&balance_runt_max"
end
.endc
.end
