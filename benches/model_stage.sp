halfrail stage chain into a held output, for the loop model
* The chain of the stage bench with vout held at 1.2 V, so only Cfly has to
* settle. pass is low for the first three clock periods, which gives the
* chain's quiescent core charge a period, and then high, so that every later
* cycle is a pulse.

.param tpass=95n tstop=350n vhold=1.2

* SUPPLIES AND SOURCES
vvin vin_src 0 {vdd}
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 {vcore}
rvcore vcore_src vcore 1
vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 12.4n 25n)
rclk clk_src clk 50
vhigh high_src 0 {vcore}
rhigh high_src high 1k
* pass rises with clk low, 10 ns before a rising edge
vpass pass_src 0 pwl(0 0 {tpass} 0 {tpass+100p} {vcore})
rpass pass_src pass 1k

* OUTPUT
* a stiff source holds vout, so its current is the stage's output current
vvout vout 0 {vhold}

* CHAIN
* as in the stage bench, with pass on the clock gate's own input
vlow low 0 0
xdut vin vcore 0 vout clk pass high low model_chain
.subckt model_chain vin vcore vss vout clk pass high low
xclock_gate clk pass high high gck vcore vss clock_gate
xnonoverlap gck p1 p1b p2 p2b vcore vss nonoverlap
xshift1 p1 p1b h1 h1b vin vss level_shifter
xshift2 p2 p2b h2 h2b vin vss level_shifter
xshift3 high low hok hokb vin vss level_shifter
xdriver h1 h1b h2 h2b hokb g1 g2 g3 g3s g4 vin vss gate_driver
xstage vin vout vss g1 g2 g3 g3s g4 power_stage
xvcore_decap vcore vss cap_cmim w=73u l=73u
xvcore_decap2 vcore vss cap_cmim w=73u l=73u
xvcore_decap3 vcore vss cap_cmim w=40u l=40u
xpass_wire_est pass vss cparasitic c=5f
xgck_wire_est gck vss cparasitic c=5f
xp1_wire_est p1 vss cparasitic c=20f
xp1b_wire_est p1b vss cparasitic c=20f
xp2_wire_est p2 vss cparasitic c=20f
xp2b_wire_est p2b vss cparasitic c=20f
xg1_wire_est g1 vss cparasitic c=80f
xg2_wire_est g2 vss cparasitic c=60f
xg3_wire_est g3 vss cparasitic c=40f
xg3s_wire_est g3s vss cparasitic c=40f
xg4_wire_est g4 vss cparasitic c=80f
.ends model_chain

* Cfly starts at half of vin, its mean once pulses run
.ic v(xdut.xstage.ct)={vdd/2} v(xdut.xstage.cb)=0
.options method=gear
* a 50 ps ceiling on the step: a latch that flips inside a longer step sends
* Newton to kilovolts and the PSP models to NaN (doc/notes/loop-convergence.md)
.tran 0.5n {tstop} 0 50p

.control
save v(vout) v(xdut.gck) v(xdut.xstage.cb) v(xdut.g3) i(vvin) i(vvcore) i(vvout)
run

* WINDOWS
* Each is a whole number of 25 ns clock periods. The quiet one ends before
* tpass, and the pulsed one starts after two pulses, when Cfly has settled.
let period = 25n
let quiet_from = 15n
let quiet_to = 90n
let pulsed_from = 150n
let pulsed_to = 350n

let iout = -999
let vheld = -999
let ivin = -999
let ivcore = -999
let ivcore_quiet = -999
let ivin_quiet = -999
let first_pulse = -999
let eighth_pulse = -999
let gck_edge = -999
let plate_edge = -999
let gck_fall = -999
let s3_edge = -999
meas tran iout avg i(vvout) from=$&pulsed_from to=$&pulsed_to
meas tran vheld avg v(vout) from=$&pulsed_from to=$&pulsed_to
let s3_on = vheld + 0.9
meas tran ivin avg i(vvin) from=$&pulsed_from to=$&pulsed_to
meas tran ivcore avg i(vvcore) from=$&pulsed_from to=$&pulsed_to
meas tran ivcore_quiet avg i(vvcore) from=$&quiet_from to=$&quiet_to
meas tran ivin_quiet avg i(vvin) from=$&quiet_from to=$&quiet_to
meas tran first_pulse when v(xdut.gck)=0.5 rise=1
meas tran eighth_pulse when v(xdut.gck)=0.5 rise=8 td=$&pulsed_from
* latency from gck to the switches: the bottom plate rising through half the held output
meas tran gck_edge when v(xdut.gck)=0.5 rise=4 td=$&pulsed_from
meas tran plate_edge when v(xdut.xstage.cb)=0.6 rise=1 td=$&gck_edge
* and from gck falling to the main S3 turning on (gate at the held output
* plus 0.9 V), which starts the current of phase 2 once S4 holds the plate
meas tran gck_fall when v(xdut.gck)=0.5 fall=1 td=$&gck_edge
meas tran s3_edge when v(xdut.g3)=$&s3_on rise=1 td=$&gck_fall

* CHECKS
* every cycle of the pulsed window is a pulse and none comes before pass
let found = vector(12)
let found[10] = gck_fall
let found[11] = s3_edge
let found[7] = vheld
let found[8] = gck_edge
let found[9] = plate_edge
let found[0] = iout
let found[1] = ivin
let found[2] = ivcore
let found[3] = ivcore_quiet
let found[4] = ivin_quiet
let found[5] = first_pulse
let found[6] = eighth_pulse
if vecmin(found) < -900
  echo "error: model_stage: a measure failed"
else
  if (first_pulse < quiet_to) | (eighth_pulse > pulsed_to)
    echo "error: model_stage: pulses at $&first_pulse and $&eighth_pulse s, not every cycle of the window"
  else
    let period_s = period
    let vout_v = vheld
    let iout_a = iout
    let ivin_a = ivin
    let ivcore_a = ivcore
    let ivcore_quiet_a = ivcore_quiet
    let ivin_quiet_a = ivin_quiet
    let latency_s = plate_edge - gck_edge
    let latency_fall_s = s3_edge - gck_fall
    print period_s vout_v iout_a ivin_a ivcore_a ivcore_quiet_a ivin_quiet_a latency_s latency_fall_s
  end
end
.endc
.end
