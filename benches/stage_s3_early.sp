halfrail power stage with the S3 path early, every cycle passed at 5 mA
* As benches/stage.sp, except that both S3 segments take their phase-2 request
* from a second clock gate, non-overlap generator and shifter run s3_lead ahead
* of the first. The interlock on g4 must still hold S3 until S4 conducts.
* 0.55 ns at the clock gives at least 0.5 ns at the shifters, where the
* s3_request_lead row checks it.

.param iload=5m tstart=0.3u tstop=1.5u vstart={vdd/2-0.23} s3_lead=0.55n

* SUPPLIES AND SOURCES
vvin vin_src 0 {vdd}
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvcore vcore_src 0 {vcore}
rvcore vcore_src vcore 1
vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 12.4n 25n)
rclk clk_src clk 50
vclk_early early_src 0 pulse(0 {vcore} {5n-s3_lead} 100p 100p 12.4n 25n)
rclk_early early_src clk_early 50
vhigh high_src 0 {vcore}
rhigh high_src high 1k

* the post checks the first sample of vout against this copy of the .ic
vstart_ref start_ref 0 {vstart}
rstart_ref start_ref 0 1meg

* CHAIN
xdut vin vcore 0 vout clk clk_early high stage_chain
.subckt stage_chain vin vcore vss vout clk clk_early high
xclock_gate clk high high high gck vcore vss clock_gate
xnonoverlap gck p1 p1b p2 p2b vcore vss nonoverlap
xshift1 p1 p1b h1 h1b vin vss level_shifter
xshift2 p2 p2b h2 h2b vin vss level_shifter
xshift3 ok okb hok hokb vin vss level_shifter
xdriver h1 h1b h2 h2b h3b hokb g1 g2 g3 g3s g4 vin vss gate_driver_s3_early
xstage vin vout vss g1 g2 g3 g3s g4 power_stage

* EARLY PATH TO S3
xclock_gate_early clk_early high high high gck_early vcore vss clock_gate
xnonoverlap_early gck_early p1e p1be p2e p2be vcore vss nonoverlap
xshift_early p2e p2be h3 h3b vin vss level_shifter
xp1e_wire_est p1e vss cparasitic c=20f
xp1be_wire_est p1be vss cparasitic c=20f
xp2e_wire_est p2e vss cparasitic c=20f
xp2be_wire_est p2be vss cparasitic c=20f
* the S3 NOR inputs that moved to h3b, left on h2b as gate load only, so that
* S4 and the phase-1 switches keep their timing
xh2b_load_n1 vss h2b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2b_load_n2 vss h2b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2b_load_p1 vin h2b vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh2b_load_p2 vin h2b vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ok asserted by vcore logic, as the detector gives it above 1.05 V at vout;
* the same inverter as the detector's output
xtie_n okb vcore vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtie_p okb vcore vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_n ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xok_p ok okb vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xvcore_decap vcore vss cap_cmim w=73u l=73u
xvcore_decap2 vcore vss cap_cmim w=73u l=73u
xvcore_decap3 vcore vss cap_cmim w=40u l=40u
xp1_wire_est p1 vss cparasitic c=20f
xp1b_wire_est p1b vss cparasitic c=20f
xp2_wire_est p2 vss cparasitic c=20f
xp2b_wire_est p2b vss cparasitic c=20f
xg1_wire_est g1 vss cparasitic c=80f
xg2_wire_est g2 vss cparasitic c=60f
xg3_wire_est g3 vss cparasitic c=40f
xg3s_wire_est g3s vss cparasitic c=40f
xg4_wire_est g4 vss cparasitic c=80f
.ends stage_chain

* GATE DRIVER WITH THE S3 REQUEST ON ITS OWN PIN
* cells/gate_driver.sp with h3b in place of h2b at the inputs of both S3
* NORs (xa3n1, xa3p1, xa5n1, xa5p1), and nothing else changed
.subckt gate_driver_s3_early h1 h1b h2 h2b h3b hokb g1 g2 g3 g3s g4 vin vss

* PHASE 1 REQUEST
* a1 rises only with h1 high and every phase-2 gate low. The NOR lets go once
* the last phase-2 gate falls below 1.16 to 1.51 V (benches/driver_trip.sp),
* which is above the point where S4 stops conducting. The S1 and S2 tapers
* after a1 take longer than the rest of that gate's fall, so the switches do
* not overlap (overlap_charge on the stage bench).
xa1n1 a1 h1b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size, a1 only has to pull down the NOR
xa1n2 a1 g3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2u, a1 trips at 1.26 to 1.51 V on g3
xa1n3 a1 g4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2u, a1 trips at 1.20 to 1.42 V on g4
xa1n4 a1 g3s vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2u, a1 trips at 1.16 to 1.35 V on g3s
xa1p1 a1p1 h1b vin vin sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 5u, four high, still lifts a1 within 0.3 ns at tt
xa1p2 a1p2 g3 a1p1 vin sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; matches xa1p1
xa1p3 a1p3 g4 a1p2 vin sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; matches xa1p1
xa1p4 a1 g3s a1p3 vin sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; matches xa1p1

* S2 DRIVER
* taper of about 6 into 0.8 pF of S2 gate and wiring
xd2n1 b2 a1 vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; taper stage, about 6 below xd2n2
xd2p1 b2 a1 vin vin sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; twice the nMOS for even edges
xd2n2 g2 b2 vss vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  ; 20u pulls 0.8 pF of S2 gate down in about 0.3 ns
xd2p2 g2 b2 vin vin sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; twice the nMOS

* S1 DRIVER
* one stage more than S2, because S1 is a pMOS and turns on with g1 low
xd1n1 b1 a1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; first taper stage of four
xd1p1 b1 a1 vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the nMOS
xd1n2 c1 b1 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; taper of about 4
xd1p2 c1 b1 vin vin sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; twice the nMOS
xd1n3 g1 c1 vss vss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u  ; 30u for 1.1 pF of S1 gate
xd1p3 g1 c1 vin vin sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u  ; 60u lifts g1 to vin, turning S1 off fast

* PHASE 1 GATE SENSE
* s1 goes low only once g1 is within about 1 V of vin (S1 off), so the pMOS
* is wide and the nMOS long
xs1p s1 g1 vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; wide, so s1 stays high until g1 is near vin
xs1n s1 g1 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long and weak, trips at vin - 0.94 to vin - 1.15 V

* S4 DRIVER
* a4 rises with h2 high, S1 off (s1 low) and S2 off (g2 below 1.16 to 1.35 V)
xa4n1 a4 h2b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size NOR input
xa4n2 a4 s1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size NOR input
xa4n3 a4 g2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2u, a4 trips at 1.16 to 1.35 V on g2
xa4p1 a4p1 h2b vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4u, three high
xa4p2 a4p2 s1 a4p1 vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches xa4p1
xa4p3 a4 g2 a4p2 vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches xa4p1
xd4n1 b4 a4 vss vss sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 5u drives the 120u last stage
xd4p1 b4 a4 vin vin sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; twice the nMOS
* S4 is the largest gate (about 1.9 pF)
xd4n2 g4 b4 vss vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; 40u for 1.9 pF of S4 gate
xd4p2 g4 b4 vin vin sg13_hv_pmos w=80u l=0.4u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 80u turns S4 on in about 0.4 ns

* S4 CONDUCTION SENSE
* s4 falls once g4 passes about half of vin, where S4 already carries amperes per volt
xs4p s4 g4 vin vin sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2u against 1u nMOS puts the trip near half of vin
xs4n s4 g4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; see xs4p

* S3 DRIVERS
* Both segments wait for S4, which keeps the bottom plate from being pulled
* below ground. The main segment also waits for hokb low (vout above about
* 1.05 V), the start-up segment runs on every phase 2.
xa3n1 a3 h3b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size NOR input
xa3n2 a3 s4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size NOR input
xa3n3 a3 hokb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size NOR input
xa3p1 a3p1 h3b vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4u, three high
xa3p2 a3p2 s4 a3p1 vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches xa3p1
xa3p3 a3 hokb a3p2 vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches xa3p1
xd3n1 b3 a3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; taper stage
xd3p1 b3 a3 vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the nMOS
xd3n2 g3 b3 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; 12u for 0.45 pF of S3 main gate
xd3p2 g3 b3 vin vin sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 24u, twice the nMOS

xa5n1 a5 h3b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size NOR input
xa5n2 a5 s4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size NOR input
xa5p1 a5p1 h3b vin vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4u, two high, drives the larger taper
xa5p2 a5 s4 a5p1 vin sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches xa5p1
* the same taper as the main driver, for 0.36 pF of start-up segment gate
xd5n1 b5 a5 vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; taper stage
xd5p1 b5 a5 vin vin sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; twice the nMOS
xd5n2 g3s b5 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 16u for 0.36 pF of S3s gate
xd5p2 g3s b5 vin vin sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; twice the nMOS
.ends gate_driver_s3_early

iload vout 0 {iload}

* start near the loaded output, Cfly parked across it
.ic v(vout)={vstart} v(xdut.xstage.ct)={vstart} v(xdut.xstage.cb)=0
.options method=gear
* a 50 ps ceiling on the step: a latch that flips inside a longer step sends
* Newton to kilovolts and the PSP models to NaN (doc/notes/loop-convergence.md)
.tran 0.5n {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vcore) v(start_ref) v(xdut.gck) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4)
save v(xdut.xstage.ct) v(xdut.xstage.cb) i(vvin) i(vvcore) v(xdut.h2b) v(xdut.h3b)
save @n.xdut.xstage.xs1.nsg13_hv_pmos[ids] @n.xdut.xstage.xs2.nsg13_hv_nmos[ids] @n.xdut.xstage.xs3.nsg13_hv_nmos[ids]
save @n.xdut.xstage.xs3s.nsg13_hv_nmos[ids] @n.xdut.xstage.xs4.nsg13_hv_nmos[ids]
run

* lead of the S3 request over the rest of phase 2, tenth falling edge at the shifters
meas tran request_fall when v(xdut.h2b)=1.5 fall=10
meas tran early_fall when v(xdut.h3b)=1.5 fall=10
let lead = 1e9 * (request_fall - early_fall)
echo "s3_request_lead_ns = $&lead"

* the .ic of vout and the channel currents of the switches
let ic_vout = v(start_ref)
let i_s1 = @n.xdut.xstage.xs1.nsg13_hv_pmos[ids]
let i_s2 = @n.xdut.xstage.xs2.nsg13_hv_nmos[ids]
let i_s3 = @n.xdut.xstage.xs3.nsg13_hv_nmos[ids]
let i_s3s = @n.xdut.xstage.xs3s.nsg13_hv_nmos[ids]
let i_s4 = @n.xdut.xstage.xs4.nsg13_hv_nmos[ids]
wrdata stage_s3_early.txt v(vout) v(vin) v(vcore) ic_vout v(xdut.gck) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g3s) v(xdut.g4) v(xdut.xstage.ct) v(xdut.xstage.cb) i(vvin) i(vvcore) i_s1 i_s2 i_s3 i_s3s i_s4
.endc
.end
