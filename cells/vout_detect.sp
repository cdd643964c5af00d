.subckt vout_detect fbh vref ibias bias_ok ok okb vcore vss

* DIFFERENTIAL PAIR
* fbh is the divider tap at 0.571 of vout, so ok rises near vout = 1.05 V.
* A 1 uA tail from the ibias diode is plenty for a threshold that only
* steers the start-up segment of S3.
xtail tail ibias vss vss sg13_lv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA, one 1u/5u finger of the ibias mirror
xin1 d1 fbh tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2u/1u, a few mV of offset is plenty
xin2 out vref tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches xin1
xld1 d1 d1 vcore vcore sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1u/1u mirror
xld2 out d1 vcore vcore sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches xld1

* OUTPUT GATING
* Without bias the mirror output floats, so ok is also held low by bias_ok.
xna1 okb out nmid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min size NAND
xna2 nmid bias_ok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min size NAND
xpa1 okb out vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min size NAND
xpa2 okb bias_ok vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min size NAND
xinvn ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives one shifter input pair
xinvp ok okb vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the nMOS
.ends vout_detect
