# Divider: binary tree nodes load the taps and fb

## Failure
With a binary tree of transmission gates (four levels, 2 um gates), tap 8 sagged by about 4% for hundreds of nanoseconds after a step on vout (with the upper section already over vout), and fb followed it. With the fb capacitor array in place and 0.5 um gates, the fast ratio at fb still moved against the tap ratio with the code, from 0.03% high at code 0 to 0.47% low at code 15 (schematic, tt, 3 to 100 MHz), where the array alone keeps within 0.07%.

## Cause
Every internal node of the tree is tied to some tap through switches that are on, so the tree adds about 0.2 to 0.3 pF of diffusion at 2 um to the taps. At fb the on-path nodes behind the last gate act as extra capacitance whose size depends on the gate resistance, and that depends on the fb voltage and so on the code (3.5 fF at code 0, 11.7 fF at code 15 at tt).

## Fix
A one-of-16 decoder (a NAND4 and an inverter a tap) drives one switch a tap, so exactly one switch lies between any tap and fb and there are no floating nodes. fb carries a fixed 14 fF of switch diffusion, which the fb capacitors include. The decoder costs about 160 minimum-size devices, with nothing but leakage from vcore.
