comparator input-referred noise at fb from a small-signal noise analysis

* SUPPLIES AND BIAS
Vsup vsup 0 {vcore}
Rsup vsup vcore 1
Ibias vcore ibias dc 5u

* REFERENCE
Vref vrefsrc 0 0.6
Rref vrefsrc vref 1k

* DIVIDER
* The two halves of the compensated divider as rppd (120 kOhm, 2 um wide, 923 squares)
* with 0.5 pF across each, so the divider's own thermal noise reaches fb as in the loop.
* fb sits at vref, the preamplifier is balanced and the decision stage holds its state.
Vdiv div 0 dc 1.2 ac 1
Xrtop div fb 0 rppd w=2u l=923u
Xctop div fb cap_cmim w=18.26u l=18.26u
Xrbot fb 0 0 rppd w=2u l=923u
Xcbot fb 0 cap_cmim w=18.26u l=18.26u

* DEVICE UNDER TEST
Xdut fb vref ibias pass bias_ok vcore 0 comparator

* LOAD
XLn gate_out pass 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLp gate_out pass vcore vcore sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESISTOR CHECK
* one rppd and one plain resistor, each read through a noiseless 100 MOhm; their noise per
* ohm must agree before the figure below is trusted
Vr1 rtest1 0 dc 0.1
Xrcheck rtest1 rnode1 0 rppd w=2u l=923u
Rl1 rnode1 0 1e8 noisy=0
Vr2 rtest2 0 dc 0.1
Rplain rtest2 rnode2 120k
Rl2 rnode2 0 1e8 noisy=0

* INTEGRATION CHECK
* a plain 100 kOhm and 1 pF, whose noise integrated by the same sum must come to kT/C
Vk kin 0 dc 0 ac 1
Rk kin knode 100k
Ck knode 0 1p

* HELD STATE
* With fb at vref the operating point can settle on the comparator's metastable balance,
* whose negative resistance then loads pa and pb. The nodeset starts it in the skip state,
* which the hysteresis current then holds with pass at vss.
.nodeset v(xdut.la)={vcore} v(xdut.lb)=0.3

* KLU returns wrong noise in ngspice, so the sparse solver is used here.
.options sparse

.control
* OPERATING POINT AND PREAMPLIFIER GAIN
op
let margin = v(pass)
if v(vcore) - v(pass) < margin
  let margin = v(vcore) - v(pass)
end
if margin > 0.1*v(vcore)
  echo "comparator_noise: state not held, pass more than a tenth of vcore from either rail"
  quit
end
let r_ppd = 1e8*(0.1/v(rnode1) - 1)
let r_plain = 1e8*(0.1/v(rnode2) - 1)
set r_ppd = "$&r_ppd"
set r_plain = "$&r_plain"
ac dec 20 1k 10g
let gain = mag((v(xdut.pa) - v(xdut.pb)) / v(fb))
let gain0 = gain[0]
let g3 = gain0 / sqrt(2)
let f3 = -1
meas ac f3 when gain=$&g3 fall=1
if f3 < 0
  echo "comparator_noise: no preamplifier bandwidth found"
  quit
end
set gain0 = "$&gain0"
set f3 = "$&f3"

* RESISTOR NOISE CHECK
noise v(rnode1) vdiv dec 10 10k 100k
setplot previous
let x = onoise_spectrum[0]
set vn_ppd = "$&x"
noise v(rnode2) vdiv dec 10 10k 100k
setplot previous
let x = onoise_spectrum[0]
set vn_plain = "$&x"
let ratio = ($vn_ppd^2/$r_ppd)/($vn_plain^2/$r_plain)
let r_ppd_k = $r_ppd/1e3
echo "rppd_kohm = $&r_ppd_k"
echo "rppd_noise_ratio = $&ratio"

* KT/C CHECK
* The RC node noise, summed by the same trapezoid rule as the figure below, must equal its
* white density times pi/2 times the corner frequency, which is kT/C.
let ktc_ratio = -1
noise v(knode) vk dec 20 1k 10g
setplot previous
let kn2 = onoise_spectrum * onoise_spectrum
let kband = 0
let k = 1
while k < length(frequency)
  let kband = kband + 0.5*(kn2[k] + kn2[k - 1])*(frequency[k] - frequency[k - 1])
  let k = k + 1
end
let ktc = kn2[0]*pi/2/(2*pi*100k*1p)
let ktc_ratio = sqrt(kband/ktc)
echo "ktc_noise_ratio = $&ktc_ratio"
if (ktc_ratio < 0.98) | (ktc_ratio > 1.02)
  echo "comparator_noise: the noise sum misses kT/C of the check network"
  quit
end

* NOISE AT THE PREAMPLIFIER OUTPUT
noise v(xdut.pa, xdut.pb) vdiv dec 20 1k 10g
setplot previous
let vn2 = onoise_spectrum * onoise_spectrum
let parts = vector(length(frequency))
let k = 1
while k < length(frequency)
  let parts[k] = 0.5*(vn2[k] + vn2[k - 1])*(frequency[k] - frequency[k - 1])
  let k = k + 1
end
let parts_high = parts * (frequency ge 1e6)
let band = 0
let high = 0
let k = 0
while k < length(frequency)
  let band = band + parts[k]
  let high = high + parts_high[k]
  let k = k + 1
end

* FIGURES
* Output noise over the preamplifier's own roll-off, divided by its gain, is the noise that
* the decision stage sees, referred to fb.
let rn_mv = 1e3*sqrt(band)/$gain0
let rn_hi_mv = 1e3*sqrt(high)/$gain0
let gain_fb = $gain0
let f3_mhz = $f3/1e6
echo "noise_rms_mv = $&rn_mv"
echo "noise_rms_above_1mhz_mv = $&rn_hi_mv"
echo "preamp_gain = $&gain_fb"
echo "preamp_bandwidth_mhz = $&f3_mhz"
.endc
.end
