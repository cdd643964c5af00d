halfrail idle rail currents with the output held above the set point, for the loop model
.include $ROOT/cells/halfrail.sp

.param vhold=1.26 tstop=0.4u code=8
+ bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
+ bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLIES AND SOURCES
* The run powers up from zero (uic) and the rails rise in 20 ns, because the
* operating point of the converter at rest failed in gmin and source stepping
* at ss_cold and ff_cold (doc/notes/operating-point-power-up.md)
vvin vin_src 0 pwl(0 0 20n {vdd})
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 pwl(0 0 20n {vcore})
rvcore vcore_src vcore 1
vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 12.4n 25n)
rclk clk_src clk 50
vvref vref_src 0 0.6
rvref vref_src vref 1k
* the bias current is drawn from the core supply, so it counts in the rail current
iibias vcore_src ibias 5u
ven en_src 0 pwl(0 0 20n {vcore})
ren en_src en 1k
vtrim0 trim0 0 {vcore*bit0}
vtrim1 trim1 0 {vcore*bit1}
vtrim2 trim2 0 {vcore*bit2}
vtrim3 trim3 0 {vcore*bit3}

* OUTPUT
* A stiff source holds vout 60 mV above the set point, so the comparator skips
* every cycle. The divider's current comes from this source, not from the rails.
vvout vout 0 {vhold}

xdut vin vcore 0 vout vref ibias clk en trim0 trim1 trim2 trim3 halfrail

* Cfly parked across the output, as after a refresh
.ic v(xdut.xstage.ct)={vhold} v(xdut.xstage.cb)=0
.options method=gear
* a 50 ps ceiling on the step: a latch that flips inside a longer step sends
* Newton to kilovolts and the PSP models to NaN (doc/notes/loop-convergence.md)
.tran 0.5n {tstop} 0 50p uic

.control
save v(xdut.gck) i(vvin) i(vvcore)
run

* WINDOW
* the last 0.2 us, eight whole clock periods
let from = 0.2u
let to = 0.4u
let ivin = -999
let ivcore = -999
let gck_peak = -999
meas tran ivin avg i(vvin) from=$&from to=$&to
meas tran ivcore avg i(vvcore) from=$&from to=$&to
meas tran gck_peak max v(xdut.gck) from=$&from to=$&to
if (ivin < -900) | (ivcore < -900) | (gck_peak < -900)
  echo "error: model_idle: a measure failed"
else
  if gck_peak > 0.3
    echo "error: model_idle: a pulse in the window, gck reached $&gck_peak V"
  else
    let ivin_a = ivin
    let ivcore_a = ivcore
    print ivin_a ivcore_a
  end
end
.endc
.end
