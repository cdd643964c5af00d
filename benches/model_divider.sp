divider ratio and resistance at every trim code, for the loop model

.param vsupply=1.2 code=8
+ bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
+ bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* A code step is 0.5 % of the ratio, hence the tight tolerances. The default
* sparse solver stalls on the operating point of the 400 rppd pieces at some
* codes, and KLU does not.
.options reltol=1e-5 vntol=1e-7 klu

* SUPPLIES
vcoresrc coresrc 0 {vcore}
rcore coresrc core 1

* OUTPUT RAIL
vsup outsrc 0 {vsupply}
rsup outsrc vout 1

* TRIM CODE
* stepped through every code by the loop below
vtrim0 trimsrc0 0 {vcore*bit0}
vtrim1 trimsrc1 0 {vcore*bit1}
vtrim2 trimsrc2 0 {vcore*bit2}
vtrim3 trimsrc3 0 {vcore*bit3}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* LOADS
* fb and fbh go to gates, so they carry no DC current
xcomparator fb 0 cap_cmim w=4.78u l=4.78u
xdetector fbh 0 cap_cmim w=1.9u l=1.9u
xdut vout fb fbh trim0 trim1 trim2 trim3 core 0 divider

.control
setplot new
set results = $curplot

* EVERY CODE
* A failed operating point leaves no plot of its own, so reading its vectors
* from the results plot is an error and voids the run.
let c = 0
while c < 16
  alterparam code = $&c
  reset
  op
  set point = $curplot
  setplot $results
  let vout_$&c = {$point}.v(vout)
  let fb_$&c = {$point}.v(fb)
  let isupply_$&c = {$point}.i(vsup)
  print vout_$&c fb_$&c isupply_$&c
  destroy $point
  let c = c + 1
end
.endc
.end
