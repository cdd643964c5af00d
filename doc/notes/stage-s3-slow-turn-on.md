# Slow S3 turn-on raised the output resistance at ss_hot

## Symptom

To keep the flying bottom plate above -0.3 V at start-up, the last pull-up of the S3 driver was starved to 1.5 um so that g3 rose over about 5 ns. A plain ngspice run of shifters, drivers and power stage at tt showed the plate at start-up going from -0.41 V to -0.22 V, and at ff_cold -0.28 V. The stage bench at ss_hot (schematic) then gave an output resistance of 86 Ohm against the 60 Ohm limit, where the fast driver had given 41 Ohm.

## Cause

The ramp rate is set by the strength of an hv pMOS, which is weakest at ss and 105 C and strongest at ff and -40 C. The slow corner lost most of its conduction time in phase 2, and the fast corner, where the plate is worst, got the least help.

## Fix

The S3 driver is fast again. S3 is split into a main segment (320 um) and a start-up segment (40 um). The main segment is enabled only once vout passes about 1.05 V, sensed by a small comparator (vout_detect) on a divider tap at 0.570 of vout. S4 grew from 600 to 900 um, so its drop is a smaller share of the phase-2 current path. The stage bench at ss_hot gives 41 Ohm again.
