# Operating point and time step failures in the whole loop

## Symptom

- At vin 3.63 V (noload) and at 3.4 and 3.6 V in a sweep, ngspice's operating point failed in gmin and source stepping and fell back to a transient operating point, which ignored the .ic on vout. The noload run then started from 0.57 V, and its first burst of pulses was read as a refresh.
- Loop, loadstep, vcore_ramp and regulation runs stopped with "Timestep too small ... trouble with node vin_l" near a pulse, at different times for different options.

## Cause

Not found. The input decoupling was the first suspect: with the 3 nF nMOS decap (gate on vin) replaced by a MIM, or by an hv pMOS decap in an n-well tied to vin with its gate on ground, a mismatch run that had stopped at 0.35 us ran through, while a split of the nMOS decap into four parts, the 1 nH bond wire replaced by 1 mOhm, body ties of the divider to ground and a MIM in place of the output decap all still stopped (plain ngspice on copies of the failing regulation run, tt sample 1, 5 mA). With the pMOS decap in the design, however, the full signoff run and the CI run still stopped at other corners and samples (loop at ss_hot and ff_cold, regulation at ff_cold and sample 2, vcore_ramp at tt on its operating point), so the decap was at most one trigger. The operating point failures at 3.4 to 3.63 V are a separate weakness of the latches in the circuit.

## Fix

- The input decoupling is an hv pMOS decap in an n-well on vin, gate to ground, with the same unit and count.
- The bond-wire model is 1 nH with 10 Ohm across it, which changes its impedance only above about 1.6 GHz.
- The operating point gets itl1=1000 and rshunt=1e12 (1 TOhm from every node, picoamperes in all), and the time step vntol=1e-5 and abstol=1e-10, set once in signoff/halfrail.toml.
- The loadstep and vcore_ramp decks run with reltol=1e-4. The regulation bench repeats a run that stops on the time step once with reltol=1e-4 (at twice the CPU time; it ran through in most cases tried, but not in two of the regulation runs at ff_cold and sample 2) and prints how many runs it repeated.
- noload refuses a refresh that does not start from regulation, so a run that starts elsewhere fails instead of giving a figure.

## What remains

About a third of the whole-converter runs need the repeat, and some stop even then. Every row that such a run leaves without a figure is in signoff/pending. Next steps to try: a maximum time step tied to the clock edges, the kit's psp103_nqs model for the large decaps, and a bisection of the gate driver and level shifters on a failing run.
