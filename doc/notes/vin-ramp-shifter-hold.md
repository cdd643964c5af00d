# Input rising with the core rail absent lifts the output

## Symptom

The vin_alone bench holds vcore at 0 V through 1 Ohm, ties en to vcore, loads vout with 2.4 kOhm and ramps vin from 0 V to the corner's input. With a 100 ns ramp the output rises to 0.169 V at tt, 0.170 V at ff_cold, 0.149 V at ss_cold and 0.146 V at ss_hot, against 0.1 V. With a 1 us ramp it reaches 0.083 V at tt, 0.081 V at ff_cold, 0.065 V at ss_cold and 0.083 V at ss_hot, and with a 10 us ramp 1.6 uV at tt. The former deck, which started from an operating point with vin already up, read 1.7 uV (schematic, signoff sim of vin_alone at each corner).

## Cause

A copy of the bench at tt with the shifter and driver nodes saved shows the sequence for the 100 ns ramp:

- The hold node x of each level shifter is pulled to about -0.43 V as soon as vin passes 1 V and stays there until the ramp ends. Its pull-up is the 0.3/40 um pMOS. The likely cause is that this device's own channel charge, about 50 fF of gate, is drawn partly through x while vin rises, faster than its current of about 1 uA can make up. x reaches 1.3 V only 10 ns after the ramp.
- Meanwhile the latch powers up with na below nb, so h1b falls and the driver requests phase 1. S1 and S2 conduct from about vin = 1.8 V to the end of the ramp.
- Cfly then sits in series with Cout across the rising input. Near 0 V the MOS part of Cout is in depletion, and the charge moved (3.15 V on 200 pF of Cfly) over the rise of the output gives about 3.7 nF rather than 9 nF, so the output rises by 0.17 V.

Once x rises, na is clamped and S1 turns off. The output then decays through the load with a time constant of several microseconds.

## Fix

Each level shifter has a 100 fF MIM (8 x 8 um) from vin to x, twice the channel charge of the starved pMOS, so x rises with vin and na is clamped from the first volt of the ramp. While vcore is up, x is held low by the two 1 um nMOS and the MIM only couples vin ripple into a held node. With the MIM the 100 ns ramp reads 2.0 uV at tt and the 1 us ramp 3.2 uV (schematic, signoff sim of vin_alone at tt). The row vin_alone_fast_ramp stays as a row.

## Planted fault

An operating-point start cannot catch a shifter without its hold device. With xmr removed, the deck with vin up from the start read 0.36 uV at tt, because the operating point puts every latch in the off state. With the 100 ns ramp the faulted and the intact design both read 0.169 V. The vin_alone row therefore uses the 1 us ramp. Before the MIM was added the intact design read 0.083 V there and the faulted one 0.162 V at tt, 0.183 V at ff_cold, 0.143 V at ss_cold and 0.140 V at ss_hot. With the MIM the intact design reads 3.2 uV and the faulted one 0.120 V at tt (patch applied to a copy of the project, signoff sim of vin_alone at tt).
