divider trim steps, current and flatness of fb

.param code=8
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}
* The flatness figures are fractions of a percent of a 25 mV step, hence the
* tight tolerances. The default sparse solver stalls on the operating point of
* the 400 rppd pieces at some codes, and KLU does not.
.options method=gear reltol=1e-5 vntol=1e-7 klu

* SUPPLIES
vcoresrc coresrc 0 {vcore}
rcore coresrc core 1

* OUTPUT RAIL
* 50 mV step with a 1 ns edge at 20 ns
vsup outsrc 0 dc 1.2 pwl(0 1.2 20n 1.2 21n 1.25)
rsup outsrc vout 1

* TRIM CODE
vtrim0 trimsrc0 0 {vcore*bit0}
vtrim1 trimsrc1 0 {vcore*bit1}
vtrim2 trimsrc2 0 {vcore*bit2}
vtrim3 trimsrc3 0 {vcore*bit3}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* COMPARATOR INPUT
* The comparator cell reads 31 to 39 fF at fb (10 MHz, either decision state,
* tt, ss_cold and ff_cold), taken here as 35 fF of MIM.
xcomparator fb 0 cap_cmim w=4.78u l=4.78u

* the output detector input on fbh, a 2 x 1 um gate
xdetector fbh 0 cap_cmim w=1.9u l=1.9u
xdut vout fb fbh trim0 trim1 trim2 trim3 core 0 divider

.control
save v(vout) v(fb) i(vsup)
setplot new
set results = $curplot
let vcode = 0*vector(16) - 999
let current = -999
let missing = 0

* TRIM STEPS
* The divider is linear, so the vout at which fb reads 0.600 V is 0.6 V over
* the ratio taken at 1.2 V.
let c = 0
while c < 16
  alterparam code = $&c
  reset
  op
  set point = $curplot
  setplot $results
  let found = 0.6*{$point}.v(vout)/{$point}.v(fb)
  let vcode[c] = found
  if c = 8
    let current = -1e6*{$point}.i(vsup)
  end
  destroy $point
  let c = c + 1
end
if (vecmin(vcode) < 0) | (current < 0)
  let missing = missing + 1
end

let vout_code0_v = vcode[0]
let vout_code8_v = vcode[8]
let vout_code15_v = vcode[15]
let step_mv = 1000*(vcode[15] - vcode[0])/15
let steps = 1000*(vcode[1,15] - vcode[0,14])
let worst_step_error_mv = vecmax(abs(steps - 6))
let codes = vector(16)
let worst_code_error_mv = vecmax(abs(1000*(vcode - 1.155 - 0.006*codes)))
let current_ua = current

* FLATNESS
* The error is fb against the pre-step ratio times the present vout, in percent
* of the fb step. It is read 1 ns after the edge ends, as a peak from then on,
* and 100 ns after the edge.
let settle = vector(3)
let peak = vector(3)
let tail = vector(3)
let run = 0
foreach n 0 8 15
  alterparam code = $n
  reset
  tran 10p 125n 0 0.2n
  let vpre = -999
  let fpre = -999
  meas tran vpre find v(vout) at=19n
  meas tran fpre find v(fb) at=19n
  let ratio = fpre/vpre
  let err = 100*(v(fb) - ratio*v(vout))/(ratio*(v(vout) - vpre) + 1e-12)
  let e1 = -999
  let ep = -999
  let et = -999
  meas tran e1 find err at=22n
  let errmag = abs(err)
  meas tran ep max errmag from=22n to=125n
  meas tran et find err at=121n
  set flat = $curplot
  setplot $results
  let found = vector(5)
  let found[0] = {$flat}.vpre
  let found[1] = {$flat}.fpre
  let found[2] = {$flat}.e1
  let found[3] = {$flat}.ep
  let found[4] = {$flat}.et
  if vecmin(found) < -900
    let missing = missing + 1
  end
  destroy $flat
  let settle[run] = abs(found[2])
  let peak[run] = found[3]
  let tail[run] = abs(found[4])
  let run = run + 1
end

let settle_error_pct_1ns_code0 = settle[0]
let settle_error_pct_1ns_code8 = settle[1]
let settle_error_pct_1ns_code15 = settle[2]
let settle_error_pct_1ns = vecmax(settle)
let peak_error_pct_after_1ns = vecmax(peak)
let tail_error_pct_code0 = tail[0]
let tail_error_pct_code8 = tail[1]
let tail_error_pct_code15 = tail[2]
let tail_error_pct = vecmax(tail)

* A missed measure prints no figures, so the run cannot pass on stale numbers.
if missing > 0
  echo ERROR: $&missing measures failed
else
  print vout_code0_v vout_code8_v vout_code15_v step_mv worst_step_error_mv worst_code_error_mv current_ua
  print settle_error_pct_1ns_code0 settle_error_pct_1ns_code8 settle_error_pct_1ns_code15 settle_error_pct_1ns
  print peak_error_pct_after_1ns
  print tail_error_pct_code0 tail_error_pct_code8 tail_error_pct_code15 tail_error_pct
end
.endc
.end
