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

* SAMPLE CLOCK
* hold is clk OR ckd, so the sense amplifier evaluates from the rising clk edge until the AND has shut again
XMHN1 hold ckb h1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked pair, only the slow release edge
XMHN2 h1 ckdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above
XMHP1 hold ckb vcore vcore sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; starts the evaluation fast, drives the tail and four precharge gates
XMHP2 hold ckdb vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the evaluation while ckd is high

* DECISION
XMAN1 nd pass a1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; three in series, wide for a fast fall of nd
XMAN2 a1 en a2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
XMAN3 a2 bias_ok vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as above
XMAP1 nd pass vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; parallel pull-ups, each as strong as the nMOS stack
XMAP2 nd en vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as above
XMAP3 nd bias_ok vcore vcore sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as above
XMWN1 dd nd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; true data for the other input of the sense amplifier
XMWP1 dd nd vcore vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; balanced with the nMOS

* SENSE AMPLIFIER
* The inputs steer the first fall of xn and xp only. About 0.2 ns after the clock edge c1 shorts sa and sb to
* ground, which takes the inputs out of the loop, so a decision input that is still moving cannot turn a
* half-resolved loop back. The loop then resolves on its own as a plain inverter pair.
XMST t hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail
XMSI1 sa dd t vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; input pair, pass pulls xn down
XMSI2 sb nd t vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above, a dropped cycle pulls xp down
XMSG1 sa c1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; isolates the inputs once c1 has risen
XMSG2 sb c1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
XMSN1 xn xp sa vss sg13_lv_nmos w=2.4u l=0.2u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 0.2 um loop devices resolve fastest at ss_cold, wide so that the wire on xn and xp is a small part of their load
XMSN2 xp xn sb vss sg13_lv_nmos w=2.4u l=0.2u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as above
XMSP1 xn xp vcore vcore sg13_lv_pmos w=4.8u l=0.2u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; twice the nMOS
XMSP2 xp xn vcore vcore sg13_lv_pmos w=4.8u l=0.2u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; as above
XMSR1 xn hold vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; precharge while hold is low, minimum for the least load
XMSR2 xp hold vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
XMSR3 sa hold vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above, so no charge of the last cycle is left in sa
XMSR4 sb hold vcore vcore sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* METASTABILITY FILTER
* q rises only once xn is below xp by a threshold, so a loop still near balance leaves q low and gck never takes a partial level
XMFP1 q xn xp vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; fed from xp, passes xp only when xn is a threshold below it
XMFN1 q xn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds q low while xn is still high

* CLOCK AND
XMGN1 gb ckd g1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stacked pair, about the strength of the single pull-up
XMGN2 g1 q vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
XMGP1 gb ckd vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum pull-ups, gb sees one inverter
XMGP2 gb q vcore vcore sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as above
XMGN3 gck gb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the two inputs of the non-overlap generator
XMGP3 gck gb vcore vcore sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the nMOS for equal edges
.ends clock_gate
