.subckt power_stage vin vout vss g1 g2 g3 g3s g4

* SWITCHES
* S1 vin to top plate, 7.5 kOhm um at ss_hot: 11 Ohm
xs1 ct g1 vin vin sg13_hv_pmos w=660u l=0.4u ng=66 as=128.4p ad=125.4p ps=705.7u pd=685.1u
* S2 bottom plate to vout, source near 1.2 V: 4.6 kOhm um at ss_hot, 13 Ohm
xs2 cb g2 vout vss sg13_hv_nmos w=360u l=0.45u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u
* S3 top plate to vout, same bias as S2, 360 um in two segments. The main
* one is enabled only above about 1.05 V at vout. Below that Cfly can hold
* nearly all of vin after phase 1, and the whole of S3 against S4 would pull
* the bottom plate to -0.57 V at tt from an empty output (stage bench with ok
* held high).
xs3 ct g3 vout vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u
* Start-up segment, on in every phase 2: 8.5 mA into 1.05 V at ss_hot with
* vout held there, against the 5 mA load
xs3s ct g3s vout vss sg13_hv_nmos w=160u l=0.45u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* S4 bottom plate to ground, 2.1 kOhm um: 2.3 Ohm. The phase-2 current returns
* through S4 and its drop is the bottom plate's excursion below ground, worst
* on the first pulses from an empty output against the start-up segment, so S4
* is a sixth of the phase-2 resistance. At 450 um the efficiency at tt met its
* goal by 0.03 points, but the plate reached -0.286 V at ff_cold
* (doc/notes/stage-s4-resize.md).
xs4 cb g4 vss vss sg13_hv_nmos w=900u l=0.45u ng=90 as=174p ad=171p ps=954.8u pd=934.2u

* FLYING CAPACITOR
* 25 units of the largest MIM PCell (8 pF), nothing drawn under the plates.
* The bottom plate faces the substrate, so it goes to cb, the node with the
* smaller swing.
xcfly ct cb cap_cmim w=73u l=73u m=25
* estimate: bottom plate to substrate, 133000 um2 of Metal5 at about 0.0075 fF/um2 plus fringe
xcfly_bottom_est cb vss cparasitic c=1.2p
* estimate: straps from the switches to the plates
xct_wire_est ct vss cparasitic c=0.4p
xcb_wire_est cb vss cparasitic c=0.4p

* OUTPUT CAPACITOR
* Unit cell on a 25 um pitch: a 23 x 23 um MIM (0.80 pF) stacked over an hv
* nMOS decap of two 22 x 10 um fingers (1.85 pF at 1.2 V), 2.65 pF a unit at
* tt and 2.48 pF at ss_hot, where the MIM is 10 % low (benches/units.sp).
* 3700 units hold 9.2 nF at ss_hot in 2.3 mm2.
xcout_mim cout vss cap_cmim w=23u l=23u m=3700
xcout_mos vss cout vss vss sg13_hv_nmos w=44u l=10u ng=2 m=3700
* estimate: the TopMetal2 grid across 1.5 x 1.4 mm of array
rcout_grid_est vout cout 0.03

* INPUT DECOUPLING
* 1700 decap units without the MIM (the top metal carries vin), 3.2 nF at
* 2.97 V and ss_hot. hv pMOS in an n-well tied to vin, gate to ground.
xcin_mos cin vss cin cin sg13_hv_pmos w=44u l=10u ng=2 m=1700
* estimate: the grid across 1 mm2 of decap
rcin_grid_est vin cin 0.05
.ends power_stage
