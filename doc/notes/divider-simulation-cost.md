# The first divider made the loop too slow to simulate

## Symptom

With the first divider (398 rppd pieces and a one-of-16 NAND4 decode, 624 devices), a 5 us loop run at tt took 6 min 45 s of CPU, where a stand-in of two resistors took under a minute for the same waveform length. The regulation bench runs about eight such loops for each corner and mismatch sample, which put CI far past its time.

## Cause

ngspice evaluates every device at every Newton iteration, static or not. The 208 static MOS of the decode cost more than the rest of the converter together, and the rppd pieces another third.

## Fix

The ladder now has 59 pieces (20 and 2 above fbh, 15 in the tap chain, 22 below), and the tap select is two levels of transmission gates behind two 2-to-4 predecoders (104 MOS in the divider, 48 of them decode). The tap positions are the same expressions of k(c) as before. The divider bench at tt gives codes 0, 8 and 15 at 1.1550, 1.2030 and 1.2450 V, 5.995 mV a step and 5.0 uA. The fast ratio error 1 ns after a step rose from 0.10% to 0.22% and the slow tail from 0.03% to 0.34% of the fb step, which is 0.2 mV at vout for a 50 mV step.

Each group node of the two-level select always has one tap switched onto it, so none floats beside fb. Only one group node (5 switches of diffusion) hangs behind the second-level gate, against three tree levels in the rejected binary tree of divider-tree-parasitics.md. The 1 ns errors at codes 0, 8 and 15 are 0.04%, 0.22% and 0.02% (divider bench, tt, schematic).

The sections are long pieces again, so the rppd heads move the codes by about 0.5 mV at ss_hot, as in the first ladder of divider-heads.md. We accept that for a fifth of the run time.
