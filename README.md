# halfrail

halfrail is a 2:1 series-parallel switched-capacitor step-down converter on IHP SG13G2. It makes the 1.20 V predriver rail of an optical-link transceiver from the board's 3.3 V (2.97 to 3.63 V) at up to 5 mA, with no inductor, over -40 to 105 C. A comparator with hysteresis watches half of the output against a 0.6 V reference and passes or drops cycles of a 40 MHz clock (pulse skipping). The output is set once in production by a static 4-bit trim code. Control runs on a 1.08 to 1.32 V core rail. Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice, and the core (comparator, divider, clock gate, non-overlap generator) is drawn from the kit's PCells and simulated from its extraction. A real-number SystemVerilog model of the skip loop (model/halfrail.sv), fitted from block simulations at each corner, serves the trim over a 40-sample mismatch population and the datasheet's curves (doc/datasheet.rst).

```
 vin ──┬──────────────────────┬───────────────────────────────────────┐
       │                      │                                       │
  input decoupling   level_shifter x3 ──► gate_driver ──────────► power_stage ──┬──► vout
   (3.3 nF hv decap)      ▲   (interlocked, vin domain)   S1, S2, S3 + S3s, S4, │
                          │                               Cfly 200 pF,          │
 clk ──► clock_gate ──► nonoverlap                        Cout 9.8 nF MIM on MOS│
 en  ──►    ▲    ▲        (p1, p2)                                              │
            │    └── bias_ok ◄── ibias                                          │
          pass          ok ◄── vout_detect ◄── fbh ◄──┐                         │
            └── comparator ◄── fb ◄── divider (rppd, trim[3:0]) ◄───────────────┘
                    ▲
                  vref          drawn core: comparator, divider, clock_gate, nonoverlap
```

The output capacitor is a 25 um unit of MIM stacked over hv MOS decap (2.65 pF in 625 um2 at tt, 3700 units), which gives the 45:1 ratio of Cout to Cfly that keeps the charge per pulse small at 3.63 V and still holds 9.2 nF where the MIM is at its low corner. The drivers are interlocked at the switch gates, so S4 conducts before either S3 segment and opposite switches never overlap. S3 is split into a 200 um main segment and a 160 um start-up segment. Below about 1.05 V at vout only the start-up segment runs, because the flying capacitor then holds most of vin and the whole of S3 against S4 would pull the bottom plate to -0.30 V. The start-up segment alone carries 8.5 mA into 1.05 V at ss_hot, so no load up to 5 mA and no enable event can hold the output under the threshold.

## Results

Every figure below is from the CI run of commit 2b4f8c5 on a clean clone (`signoff run` on every configuration, 8 cores, 63 minutes, verdict SIGNOFF OPEN), at the four locked corners and, where a row says so, on three fixed-seed mismatch samples at tt. The comparator, divider, clock gate and non-overlap generator are simulated from their drawn layouts (C-only extraction, "extracted core"); the power stage, drivers, level shifters and output detector from the schematic, with junction areas and estimated wire, grid and bottom-plate loads.

| Row | Limit | Result, worst first | Status |
|---|---|---|---|
| Mean vout after trim, 0.5 to 5 mA | 1.176 to 1.224 V | 1.1951 V (ss_cold, 5 mA) to 1.2113 V (ff_cold, 0.5 mA) | met |
| Same, three mismatch samples at tt | 1.176 to 1.224 V | 1.1899 V (sample 1, 5 mA) to 1.2074 V | met |
| Ripple, 0.5 to 5 mA | at most 100 mV (goal 50 mV) | 53.4 mV (tt, 5 mA), 51.5 mV (ff_cold) | met, goal missed |
| Efficiency, 3.3 V, 5 mA | at least 55 % (goal 65 % at tt) | 56.8 % (ss_hot), 61.2 % at tt | met, goal missed |
| No-load current, 3.63 V, tt | at most 80 uA | 60.3 uA | met |
| Undershoot, 0.5 to 5 mA step | at most 100 mV | 37.5 mV (ff_cold) | met |
| Start-up into 240 Ohm | within 5 us, at most 1.30 V | 1.14 us (ss_hot), peak 1.248 V (ff_cold) | met |
| Stage output resistance, ss_hot | at most 60 Ohm | 41.2 Ohm | met |
| Loop regulates, code 8, 1 mA | 1.155 to 1.245 V | 1.2109 (ss_hot) to 1.2208 V (ff_cold) | met |
| Comparator start-up | at most 1 us | 0.09 us | met |
| Model agreement, trim population | 10 mV, 24 mV | model and population not built | open |
| Comparator delay, 5 mV beyond the trip (own) | at most 5 ns | 6.24 ns (ss_hot), 5.33 ns (ss_cold), 4.70 ns at tt, extracted | open |
| Comparator delay, three samples (own) | at most 5 ns | 4.73 to 4.83 ns, extracted | met |
| Comparator hysteresis at fb (own, also three samples) | 3 to 6 mV | 3.69 (ff_cold) to 4.57 mV (ss_hot), samples 3.88 to 4.33 mV, extracted | met |
| Comparator noise at fb, estimate from .noise (own) | at most 0.3 mV rms | 0.282 mV (ss_hot), extracted | met |
| Output capacitance, unit deck (own) | at least 9.0 nF | 9.16 nF (ss_hot) | met |
| Capacitance on vout from the droop in the loop (own) | at least 9.2 nF | 9.36 nF (ss_hot) | met |
| Input decoupling, unit deck (own) | at least 3.0 nF | 3.21 nF (ss_hot) | met |
| Recovery after en low for 1 us at 5 mA (own) | at most 5 us | 1.07 us (ss_hot), vout dips to 0.63 V | met |
| Dead time at the switch gates (own) | 0.3 to 1.5 ns | 0.44 (ff_cold) to 1.33 ns (ss_hot) | met |
| Bottom plate, every cycle passed and at start-up (own) | at least -0.3 V | -0.159 V (ss_cold, start-up) | met |
| vcore ramped in 100 ns and in 10 us, en tied to vcore (own) | at most 1.30 V | 1.247 V (ff_cold, 100 ns), 1.246 V (ff_cold and tt, 10 us) | met |
| vin alone, ramped in 1 us and in 100 ns, vcore at 0 V (own) | at most 0.1 V | 3 uV | met |
| Input transient at ff_cold, start-up and shorted output (own) | at most 3.99 V | 3.69 V at the cell, 3.83 V across an hv device | met |

Every open row is listed in signoff/pending with its reason. The drawn comparator is the first attempt on its layout: its extracted wire (about 14.5 fF on the preamplifier outputs and 9.4 fF on the decision nodes) slows the decision stage at the slow corners (doc/notes/layout-comparator-delay.md). doc/crossings.rst has the crossings of the specification's ranges, where the same delay also misses with ff devices hot on the low rails.

### Drawn core

| Block | Area | Checks |
|---|---|---|
| divider | 16443 um2 | DRC clean, LVS match, divider_step and divider_flat met on extraction, layout fault caught |
| comparator | 4778 um2 | DRC clean, LVS match, hysteresis and start-up met on extraction, delay open |
| clock_gate | 988 um2 | DRC clean, LVS match, no runt and full phase met on extraction |
| nonoverlap | 786 um2 | DRC clean, LVS match, dead time met on extraction |

![comparator layout](doc/layout_comparator.png)

### Model and trim

The model bench fits the loop model at each corner from its own block runs (a stage run into a held output for rout, the charge a pulse and the gck-to-switch latency, the comparator's trip points and delay, the idle converter's rail currents, the divider's ratio at every code, the one-unit capacitor deck), then runs one transistor loop and the model at 1 mA and code 8 and prints the difference of their means (model.vout_error_mv), and a load sweep at 3.3 V for the datasheet. The population bench trims each of 40 mismatch samples on the model: the sample's comparator, divider and stage are simulated, the model reads the output at 25 C, 3.3 V, vcore 1.2 V and 1 mA, halfrail/trim.py picks the code from that measurement file, and the code is held for 0.5 to 5 mA. The three transistor samples of the regulation bench use the same script. tests/test_population.py proves the trim on the model with offsets of +15 and -15 mV at fb (five codes each way) and with offsets that push the code past 0 and 15, which the script reports, and a garbled or missing measurement file fails.

### Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/shifter_hold_dropped.patch | a level shifter's hold nMOS left out | vin_alone (signoff/halfrail.toml) |
| tests/faults/s2_tenth_width.patch | S2 written at a tenth of its width, which moves the model's rout | stage_rout at ss_hot (149 Ohm against 60) |
| tests/faults/phase2_delay_bypassed.patch | the phase 2 NOR fed from p1 instead of its delayed copy, in schematic and layout | phase_dead_time on the drawn non-overlap (0.20 ns at ff_cold) |
| tests/faults/reversed_tap_chain.patch | the divider's tap pieces drawn in reverse order | the divider's LVS |

## Set-up and use

On a fresh machine with the kit in $PDK_ROOT (ihp-sg13g2), ngspice and signoff installed:

```
make loop     # the whole converter at typical, 3.3 V, 1 mA, code 8; plots doc/loop_tt.png
make test     # the model's self-checking testbench in Icarus, then the tests of the Python code
```

Both create a Python environment in build/venv (numpy, matplotlib, pytest) on first use; `make test` also needs Icarus Verilog (iverilog, vvp), which .ci/run installs where it is missing. `make datasheet` writes the datasheet's table and curves from the last `signoff run` of signoff/halfrail.toml. `make layout` draws the core into build/gds (KLayout with the kit's PCells), which every configuration that simulates the drawn core needs. `make signoff` runs every bench at every corner, and .ci/run runs the tests, the layout and `signoff run` on every configuration in signoff/. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst).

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
| halfrail/ | measurements over whole pulse periods, the production trim, the regulation, model and population benches, the model fit, the datasheet's tables and plots |
| signoff/ | configuration, locked limits, pending list |
| model/ | real-number model of the skip loop and its self-checking testbench (Icarus) |
| tests/ | tests of the Python code; tests/faults/ holds the planted faults |
| layout/ | core.py draws the comparator, divider, clock gate and non-overlap generator from the kit's PCells; cout_unit.py draws one output capacitor unit |
| doc/ | datasheet, design review, budgets, crossings, layout plots, notes on design failures |
