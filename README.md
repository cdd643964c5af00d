# halfrail

halfrail is a 2:1 series-parallel switched-capacitor step-down converter on IHP SG13G2. It makes the 1.20 V predriver rail of an optical-link transceiver from the board's 3.3 V (2.97 to 3.63 V) at up to 5 mA, with no inductor, over -40 to 105 C. A comparator with hysteresis watches half of the output against a 0.6 V reference and passes or drops cycles of a 40 MHz clock (pulse skipping). The output is set once in production by a static 4-bit trim code. Control runs on a 1.08 to 1.32 V core rail. Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice.

```
 vin ──┬──────────────────────┬───────────────────────────────────────┐
       │                      │                                       │
  input decoupling   level_shifter x3 ──► gate_driver ──────────► power_stage ──┬──► vout
   (3 nF hv decap)        ▲   (interlocked, vin domain)   S1, S2, S3 + S3s, S4, │
                          │                               Cfly 200 pF,          │
 clk ──► clock_gate ──► nonoverlap                        Cout 9 nF MIM on MOS  │
 en  ──►    ▲    ▲        (p1, p2)                                              │
            │    └── bias_ok ◄── ibias                                          │
          pass          ok ◄── vout_detect ◄── fbh ◄──┐                         │
            └── comparator ◄── fb ◄── divider (rppd, trim[3:0]) ◄───────────────┘
                    ▲
                  vref
```

The output capacitor is a 25 um unit of MIM stacked over hv MOS decap (2.64 pF in 625 um2, 3400 units), which gives the 45:1 ratio of Cout to Cfly that keeps the charge per pulse small at 3.63 V. The drivers are interlocked at the switch gates, so S4 conducts before either S3 segment and opposite switches never overlap. S3 is split: only a start-up segment (one ninth) runs until vout passes about 1.05 V, because before that the flying capacitor holds most of vin and its phase-2 current, returning through S4, would pull the bottom plate below ground.

## Results

| Row | Limit | Result, worst corner (schematic) | Status |
|---|---|---|---|
| Mean vout after trim, 0.5 to 5 mA | 1.176 to 1.224 V | 1.1777 V (ss_hot, 5 mA) to 1.2078 V (tt, 0.5 mA); ss figures not judged, ff_cold not finished | open |
| Same, three mismatch samples at tt | 1.176 to 1.224 V | 1.1859 to 1.2079 V (samples 1 and 3); sample 2 not finished | open |
| Ripple, 0.5 to 5 mA | at most 100 mV | 60.4 mV (tt), 54.4 mV (ss_hot); ff_cold read 83 mV before its run stopped | open |
| Efficiency, 3.3 V, 5 mA | at least 55% | 60.0% (ss_hot), 63.4% at tt; ff_cold not finished | open |
| No-load current, 3.63 V, tt | at most 80 uA | 38.3 uA | met |
| Undershoot, 0.5 to 5 mA step | at most 100 mV | 60.6 mV (ff_cold), 52.8 mV at tt | met |
| Start-up into 5 mA | within 5 us, at most 1.30 V | 1.13 us and 1.220 V at tt; stalls at 0.90 V (ss_hot) and 1.03 V (ss_cold) | open |
| Stage output resistance, ss_hot | at most 60 Ohm | 41.2 Ohm | met |
| Loop regulates, code 8, 1 mA | 1.155 to 1.245 V | 1.222 V (tt), 1.211 V (ss_cold); ss_hot and ff_cold not finished | met at tt, open |
| Comparator start-up | at most 1 us | 0.093 us (ss_cold) | met |
| Model agreement, trim population | 10 mV, 24 mV | model and population not built | open |
| Dead time at the switch gates (own) | 0.3 to 1.5 ns | 0.40 (ff_cold) to 1.26 ns (ss_hot) | met |
| Bottom plate, every cycle passed (own) | at least -0.3 V | -0.156 V (ss_cold) | met |
| Bottom plate at start-up (own) | at least -0.3 V | -0.159 V (ss_cold); ss figures not judged, ff_cold not finished | open |
| Comparator delay, 5 mV (own) | at most 5 ns | 4.74 ns (ss_cold) | met |
| Comparator hysteresis at fb (own) | 3 to 6 mV | 3.95 to 4.25 mV | met |
| No runt on gck, pass and en swept (own) | at most 0.1 V | 0.8 mV | met |
| vcore ramp in 100 ns, en tied to vcore (own) | at most 1.30 V | 1.276 V (ff_cold); tt does not finish | open |
| vcore ramp in 10 us (own) | at most 1.30 V | 1.282 V (ff_cold) | met |
| vin alone, vcore at 0 V (own) | at most 0.1 V | 1.7 uV; tt does not finish | open |

"Not finished" means that ngspice stopped that run on its time step or operating point (doc/notes/loop-convergence.md). "Not judged" means that the regulation bench reported the stalled start-up as an error, so signoff set aside the other figures of that run, which are read here from its log (doc/notes/startup-segment-stall.md). Every open row is listed in signoff/pending with its reason.

Every figure above is from the schematic (no layout is drawn yet), with estimated wire loads, junction areas and the flying capacitor's bottom-plate capacitance. The figures come from .ci/run on a clean clone (commit 4636f33, 46 minutes on 8 cores), which ran `signoff run signoff/halfrail.toml` at the four locked corners and, for the mismatch rows, at tt with seeds 1 to 3. Its verdict was SIGNOFF OPEN.

## Set-up and use

On a fresh machine with the kit in $PDK_ROOT (ihp-sg13g2), ngspice and signoff installed:

```
make loop     # the whole converter at typical, 3.3 V, 1 mA, code 8; plots doc/loop_tt.png
make test     # the tests of the project's own measurement and trim scripts
```

Both create a Python environment in build/venv (numpy, matplotlib, pytest) on first use. `make signoff` runs every bench at every corner, as CI does (.ci/run).

![vout and the decision at typical](doc/loop_tt.png)

## Sign-off

The project needs `signoff`, which judges every row of the specification on the project's benches at the four locked corners (tt; ss_hot and ss_cold at 2.97 V and 1.08 V; ff_cold at 3.63 V and 1.32 V) and on three mismatch samples. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending, with its reason. The locked limits are in signoff/halfrail.limits.toml, and the project's own rows (design review checks) are in signoff/halfrail.toml.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 2.97 to 3.63 V | power stage, level shifters, drivers |
| vcore | supply | 1.08 to 1.32 V | comparator, detector, clock gate, non-overlap, tap select |
| vss | ground | 0 V | common ground and substrate |
| vout | output | 1.200 V | predriver rail, 0 to 5 mA |
| vref | input | 0.600 V | reference |
| ibias | input | 5 uA into the pin | bias, sunk by a diode-connected nMOS |
| clk | input | vcore logic | 40 MHz, 50% duty |
| en | input | vcore logic | high enables switching, low holds phase 2 |
| trim0 to trim3 | input | vcore logic, static | code 0 is 1.155 V, code 15 is 1.245 V, 6 mV a step |

## Repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block; halfrail.sp connects them |
| benches/ | ngspice decks, one a bench |
| halfrail/ | measurements over whole pulse periods, the production trim, the regulation bench, plots |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tests of the Python code |
| doc/ | design review, budgets, notes on design failures |
