# Model: the ff_cold stage reads under the slow-switching limit

## Failure
The first model bench at ff_cold (`signoff sim signoff/halfrail.toml model --corner ff_cold`) stopped in the model: the stage run gave rout = 28.18 Ohm, and with the unit deck's Cfly of 220.1 pF the model's floor T / (4 Cfly) is 28.40 Ohm, so no phase resistance fits.

## Cause
At ff_cold the switches settle Cfly fully in each phase, so the stage sits on its slow-switching limit. The stage run then delivers about 1 % more than Cfly alone can carry, from the charge that the top-plate wire and the switch gates couple into the output each period. The model has no such path.

## Fix
The model bench passes the unit deck's Cfly where it lies above T / (4 Rout), and otherwise the least Cfly that the measured rout allows, with the phases settled to 0.1 % (halfrail/modelbench.py flying_capacitance). The bench prints both (cfly_pf, cfly_model_pf).
