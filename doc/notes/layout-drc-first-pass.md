# Core layout: first DRC findings

## Failure
The first KLayout runs on the drawn core found four kinds of error: Metal2 pads under the least area (M2.d) at every stacked via of the pMOS row, pMOS more than 20 um from a well tie (LU.a), rppd pieces 0.40 um apart in SalBlock where 0.42 um is the least (Sal.b), and Metal1 to Metal3 and NWell off the 5 nm grid in the divider's tap chain.

## Cause
A via stack from Metal1 to Metal3 leaves a Metal2 pad of 0.29 x 0.29 um, which is 0.084 um2. The wide input pair and bleed loads of the comparator put more than 20 um of pMOS between two ties. The ladder was first drawn at a 2.8 um pitch, and the PCell adds 0.2 um of SalBlock on each side of a 2 um piece. The tap piece lengths were rounded for the PCell but not for the jumpers and wells drawn at their ends.

## Fix
The middle pad of a via stack is 0.56 um tall. Every pMOS group now has a tie at each end, and the bleed loads have one in their centre. The pieces sit at a 2.9 um pitch, and every piece length is rounded to 5 nm once, before anything is drawn from it. The same check found one track of a single via (fbh) under the Metal2 area, so every track is now at least 0.5 um long.
