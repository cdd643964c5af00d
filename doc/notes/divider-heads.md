# Divider: rppd heads shift the codes over temperature

## Failure
The first ladder used 16 long pieces (55 um) for each section and short pieces (4 to 5 um) for the tap chain. At ss_hot the step fell to 5.947 mV and the code positions moved by up to 0.46 mV (divider bench, ss_hot), although every ratio was exact at tt.

## Cause
Each rppd piece has about 35 ohm of heads at 2 um width. The heads have their own temperature coefficient (-950 ppm/K against +170 ppm/K for the body) and do not follow the sheet corner. They were 5.8% of each tap step but only 0.5% of the long pieces, so the chain shrank against the sections at hot and slow corners.

## Fix
Every piece is now near 600 ohm (unit 4.4 um, 189 units a section, two end pieces a section that also take up the centre shift), so the heads are the same share of every step and section. At ss_hot the worst code error is now 0.055 mV and the step 5.999 mV.
