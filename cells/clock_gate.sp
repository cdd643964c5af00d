.subckt clock_gate clk pass en bias_ok gck vcore vss

* CLOCK INPUT
XMIN0 ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; smallest inverter, the only load on the clock pin
XMIP0 ckb clk vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nMOS for a balanced threshold

* RESOLUTION DELAY
* ckd rises about 0.3 ns after the latch closes, which is the time the latch has to resolve before the AND opens
XMDN1 c1 ckb vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channel for delay at little toggling charge
XMDP1 c1 ckb vcore vcore sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the nMOS
XMDN2 c2 c1 vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; longest stage, most of the delay
XMDP2 c2 c1 vcore vcore sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the nMOS
XMDN3 ckd c2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; restores a sharp edge into the AND
XMDP3 ckd c2 vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced with the nMOS
XMDN4 ckdb ckd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load, reopens the latch only after ckd has fallen
XMDP4 ckdb ckd vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced with the nMOS

* LATCH HOLD
* hold is clk OR ckd, so the latch stays closed from the rising clk edge until the AND has shut again
XMHN1 hold ckb h1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked pair, only the slow reopening edge
XMHN2 h1 ckdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above
XMHP1 hold ckb vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; closes the latch fast on the rising clk edge
XMHP2 hold ckdb vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds it closed while ckd is high
XMHN3 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives two transmission-gate nMOS
XMHP3 holdb hold vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced with the nMOS

* DECISION
XMAN1 nd pass a1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; three in series, wide enough to flip the latch through its gate at ss_cold
XMAN2 a1 en a2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
XMAN3 a2 bias_ok vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
XMAP1 nd pass vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; parallel pull-ups, each as strong as the nMOS stack
XMAP2 nd en vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as above
XMAP3 nd bias_ok vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as above
XMWN1 dd nd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; true data for the other side of the latch
XMWP1 dd nd vcore vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; balanced with the nMOS

* LATCH
* Both sides are written through transmission gates, so the loop has no stacked clocked devices and resolves faster.
XMTN1 x holdb dd vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; write path to x, stronger than the loop inverter it overrides
XMTP1 x hold dd vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
XMTN2 xb holdb nd vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; write path to xb
XMTP2 xb hold nd vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
XMLN1 xb x vss vss sg13_lv_nmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 0.25 um carries about three times the current of 0.13 um at the metastable point at ss_cold
XMLP1 xb x vcore vcore sg13_lv_pmos w=0.8u l=0.25u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; twice the nMOS, loop crosses near mid-rail
XMLN2 x xb vss vss sg13_lv_nmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as MLN1
XMLP2 x xb vcore vcore sg13_lv_pmos w=0.8u l=0.25u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as MLP1

* METASTABILITY FILTER
* q rises only once x is above xb by a threshold, so a latch still near balance leaves q low and gck never takes a partial level
XMFP1 q xb x vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; fed from x, passes x only when xb is a threshold below it
XMFN1 q xb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds q low while xb is still near mid-rail

* CLOCK AND
XMGN1 gb ckd g1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stacked pair, about the strength of the single pull-up
XMGN2 g1 q vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
XMGP1 gb ckd vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum pull-ups, gb sees one inverter
XMGP2 gb q vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
XMGN3 gck gb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the two inputs of the non-overlap generator
XMGP3 gck gb vcore vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the nMOS for equal edges
.ends clock_gate
