clock gate setup time for pass falling, for the loop model

.param lead=2n
.options method=gear reltol=1e-4

* SUPPLIES
Vcore vsup 0 {vcore}
Rcore vsup vcore 1
Vhigh high_src 0 {vcore}

* CLOCK
* mid-rail crossing of the rising edge at 5.05 ns
Vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 12.4n 25n)
Rclk clk_src clk 50

* PASS
* falls lead ahead of the clock's mid-rail crossing, with the 100 ps edge of the other decks
Vpass pass_src 0 pwl(0 {vcore} {5.0n - lead} {vcore} {5.1n - lead} 0)
Rpass pass_src pass 1k
Ren high_src en 1k
Rbias high_src bias_ok 1k

* GATE AND ITS LOAD
Xgate clk pass en bias_ok gck vcore 0 clock_gate
Xphase gck p1 p1b p2 p2b vcore 0 nonoverlap
Xp1_wire p1 0 cparasitic c=20f
Xp1b_wire p1b 0 cparasitic c=20f
Xp2_wire p2 0 cparasitic c=20f
Xp2b_wire p2b 0 cparasitic c=20f

.control
save v(gck) v(clk) v(vcore)
setplot new
set results = $curplot
let low = -2n
let high = 4n
let passes = vector(3)
let gck_delay = -1

* BISECTION
* The first run lets pass fall 4 ns after the clock edge, with the sense
* amplifier cut from its inputs, for the delay from clk to a clean gck. A fall
* 2 ns after the edge must then pass the pulse and one 4 ns ahead must block
* it, and the boundary is halved ten times, to 6 ps. The sense amplifier
* samples for about 0.2 ns after the edge, so the boundary lies after it and
* the setup is negative. gck counts as passed above half of vcore.
let count = 0
while count < 13
  if count = 0
    let lead_now = -4n
  else
    if count = 1
      let lead_now = low
    else
      if count = 2
        let lead_now = high
      else
        let lead_now = (low + high)/2
      end
    end
  end
  alterparam lead = $&lead_now
  reset
  tran 10p 12n 0 20p
  set point = $curplot
  let vhalf = 0.5*v(vcore)[0]
  let peak = -1
  let clk_rise = -1
  let gck_rise = -1
  meas tran peak max v(gck) from=5n to=12n
  meas tran clk_rise when v(clk)=$&vhalf rise=1
  setplot $results
  let peak_now = {$point}.peak
  let passed = {$point}.peak gt {$point}.vhalf
  if count = 0
    setplot $point
    meas tran gck_rise when v(gck)=$&vhalf rise=1
    setplot $results
    let gck_delay = {$point}.gck_rise - {$point}.clk_rise
  end
  destroy $point
  if peak_now < 0
    echo "error: model_gate: gck not measured"
    quit
  end
  if count < 3
    let passes[count] = passed
  else
    if passed
      let low = lead_now
    else
      let high = lead_now
    end
  end
  let count = count + 1
end

if (passes[0] = 0) | (passes[1] = 0) | (passes[2] = 1) | (gck_delay < 1p)
  echo "error: model_gate: a fall 4 ns or 2 ns after the edge did not pass the pulse, or 4 ns ahead did not block it"
else
  let setup_s = (low + high)/2
  let gck_delay_s = gck_delay
  print setup_s gck_delay_s
end
.endc
.end
