.subckt level_shifter in inb out outb vin vss

* CROSS-COUPLED CORE
* pull-downs see only vcore at the gate, so they are hv and wide: 37 uA/um at 1.08 V, ss_cold
xmn1 nb in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4u against the 1u/0.8u load at 37 uA/um (ss_cold)
xmn2 na inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches xmn1
* loads long enough to lose against the pull-downs by 3:1 at ss_cold
xmp1 na nb vin vin sg13_hv_pmos w=1u l=0.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long so it loses 3:1
xmp2 nb na vin vin sg13_hv_pmos w=1u l=0.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches xmp1

* VCORE-ABSENT HOLD
* With vcore down, in and inb are both low, the latch would keep any state,
* so x rises through a starved pMOS and clamps na low (switch off).
* The leaker draws about 1 uA from vin while vcore is up.
xmx1 x in vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min size, pulls x down while vcore is up
xmx2 x inb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches xmx1
xmxp x vss vin vin sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; 0.3u/40u, about 1 uA
xmr na x vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2u clamps na against xmp1
* A fast vin ramp drags x below ground through the starved pMOS's channel
* charge (about 50 fF), and the latch then powers up asking for phase 1. The
* MIM lifts x with vin, so na is clamped from the first volt of the ramp.
xcx vin x cap_cmim w=8u l=8u  ; 100 fF, twice the channel charge of xmxp

* OUTPUT BUFFERS
* small inverters isolate the weak latch nodes from the driver inputs
xbp1 outb na vin vin sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 3u drives the driver NOR inputs
xbn1 outb na vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half the pMOS
xbp2 out nb vin vin sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; matches xbp1
xbn2 out nb vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; matches xbn1
.ends level_shifter
