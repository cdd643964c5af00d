.subckt vout_detect fbh vref ibias bias_ok ok okb vcore vss

* DIFFERENTIAL PAIR
* fbh is the divider tap at 0.571 of vout, so ok rises near vout = 1.05 V.
* A 1 uA tail from the ibias diode is plenty for a threshold that only
* steers the start-up segment of S3.
xtail tail ibias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 d1 fbh tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 out vref tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld1 d1 d1 vcore vcore sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld2 out d1 vcore vcore sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT GATING
* Without bias the mirror output floats, so ok is also held low by bias_ok.
xna1 okb out nmid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna2 nmid bias_ok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa1 okb out vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa2 okb bias_ok vcore vcore sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp ok okb vcore vcore sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vout_detect
