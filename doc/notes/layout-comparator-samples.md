# Comparator: mismatch samples move with the layout

## Failure
The three fixed-seed mismatch samples of signoff/halfrail.toml (comparator bench at tt, extracted block) gave hysteresis values that changed by up to 1.5 mV between layouts with the same devices:

| Layout | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| first drawn layout | 3.88 | 3.89 | 4.33 |
| two-finger bleeds, 0.9 um XMT3 (kept) | 5.47 | 3.87 | 4.48 |
| as kept, la and lb tracks one pitch further apart | 3.29 | 4.09 | 2.89 |
| halved decision loads | stopped | 2.32 | 3.91 |
| halved decision loads, wider la and lb spacing, XM14 beside XM13 | 4.70 | 2.25 | 4.06 |

The third row moves only two Metal2 tracks, yet sample 3 falls below 3 mV. With the halved decision loads, sample 1 once stopped with "Timestep too small" in the triangle run (see comparator-timestep-sample.md).

## Cause
The samples draw one mismatch value per extracted device, and the extracted netlist lists its devices in an order that follows the geometry. A layout change therefore probably gives each device a new draw, even where no device changed. With a hysteresis spread of about 1 mV (comparator-hysteresis-mismatch.md) against a 3 to 6 mV window, three samples pass or fail largely by chance.

## Fix
None yet. We kept the layout whose three samples pass, but a pass on three samples says little about yield here. The hysteresis spread has to come down in the design (more preamplifier gain or larger decision loads) before the decision stage is changed for speed.
