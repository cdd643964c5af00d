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

The transistor figures below are from the CI run of commit e7cf130 on a clean clone with an empty HOME (.ci/run, 8 cores), at the four locked corners and, where a row says so, on three fixed-seed mismatch samples at tt. In that run clock_gate, comparator, divider and nonoverlap ended SIGNOFF PASS, make test and make loop passed, and halfrail failed on one run only: the regulation bench's mismatch sample 2 fell back to a transient operating point and gave no value, so its two sample rows were not measured there (doc/notes/operating-point-power-up.md). The regulation deck now starts its sample runs from a nodeset of the rest state, and the sample rows below come from `signoff sim signoff/halfrail.toml regulation --corner tt` on that change. The CI run of b472434, which carries that change, gave the same figures for every row of the whole converter below, and every configuration there ended SIGNOFF PASS. The comparator, divider, clock gate and non-overlap generator are simulated from their drawn layouts (C-only extraction, "extracted core"); the power stage, drivers, level shifters and output detector from the schematic, with junction areas and estimated wire, grid and bottom-plate loads. signoff labels a whole-converter row "on the schematic" because part of the netlist is schematic. Model rows come from the real-number model fitted at each corner in the same run. Margins are to the limit at the worst corner.

| Row | Limit | Result, worst first | Margin | Status |
|---|---|---|---|---|
| Mean vout after trim, 0.5 to 5 mA | 1.176 to 1.224 V | 1.1869 V (tt, 5 mA) to 1.2119 V (ff_cold, 0.5 mA), extracted core | 10.9 and 12.1 mV | met |
| Same, three mismatch samples at tt | 1.176 to 1.224 V | 1.1890 V (sample 1) to 1.2068 V (sample 3), extracted core; from the repeated regulation bench, see above | 12.9 and 17.2 mV | met |
| Error after trim, 40 samples at tt | at most 24 mV | 4.63 to 12.06 mV (sample 12), model | 11.9 mV | met |
| Model against transistors, mean at 1 mA, code 8 | at most 10 mV | 1.71 mV (ss_cold), 0.25 to 0.8 mV elsewhere; model and extracted core | 8.3 mV | met |
| Model against transistors, mean at 5 mA (own) | at most 10 mV | 1.51 mV (ff_cold) | 8.5 mV | met |
| Model against transistors, ripple at 1 and 5 mA (own) | at most 20 % | 5.3 % at 1 mA (ss_cold) and 8.8 % at 5 mA (ss_hot) | 11.2 points | met |
| Ripple, 0.5 to 5 mA | at most 100 mV (goal 50 mV) | 52.5 mV (ff_cold), extracted core. This is the largest over the four corners only. Ripple is larger at a slow process with a 3.63 V input and a 1.08 V core rail, which no corner covers | 47.5 mV | met, goal missed |
| Efficiency, 3.3 V, 5 mA, both rails | at least 55 % (goal 65 % at tt) | 62.4 % (ss_hot) to 63.8 % (ff_cold), 63.3 % at tt, extracted core | 7.4 points | met, goal missed |
| No-load current, 3.63 V, tt | at most 80 uA | 66.3 uA, extracted core | 13.7 uA | met |
| Undershoot, 0.5 to 5 mA step | at most 100 mV | 31.9 mV (ss_hot), extracted core. It is taken against the mean of the first skip cycle after a start at 1.19 V, not against settled regulation, so it understates the dip from settled regulation | 68.1 mV | met |
| Start-up into 240 Ohm | within 5 us, at most 1.30 V | 1.15 us (ss_hot), peak 1.228 V (ff_cold), extracted core | 3.85 us, 72 mV | met |
| Stage output resistance, ss_hot | at most 60 Ohm | 41.19 Ohm, schematic stage with the extracted non-overlap and clock gate; 40.19 Ohm in the model's fit | 18.8 Ohm | met |
| Loop regulates, code 8, 1 mA | 1.155 to 1.245 V | 1.2054 (ss_cold) to 1.2221 V (ff_cold), extracted core | 22.9 mV | met |
| Comparator start-up | at most 1 us | 0.095 us (ss_cold), extracted | 0.9 us | met |
| Comparator delay, 5 mV beyond the trip (own) | at most 5 ns | 4.85 ns (ss_hot), 4.71 ns ss_cold, 3.28 ns tt, 2.37 ns ff_cold, extracted | 0.15 ns | met |
| Comparator delay, three samples at tt (own) | at most 5 ns | 3.22 to 3.25 ns, extracted | 1.75 ns | met |
| Comparator hysteresis at fb (own, also three samples) | 3 to 6 mV | 3.45 (ff_cold) to 5.24 mV (ss_hot), samples 4.20 to 4.23 mV, extracted | 0.45 mV (ff_cold) | met |
| Comparator hysteresis, 40 population samples at tt (own) | 3 to 6 mV | 4.05 to 4.44 mV, extracted comparator in the model's fit | 1.05 mV | met |
| Comparator noise at fb, estimate from .noise (own) | at most 0.3 mV rms | 0.290 mV (ss_hot), extracted | 0.010 mV | met (estimate) |
| Output capacitance, unit deck (own) | at least 9.0 nF | 9.16 nF (ss_hot) | 0.16 nF | met |
| Capacitance on vout from the droop in the loop (own) | at least 9.2 nF | 9.36 nF (ss_hot), extracted core | 0.16 nF | met |
| Input decoupling, unit deck (own) | at least 3.0 nF | 3.21 nF (ss_hot) | 0.21 nF | met |
| Recovery after en low for 1 us at 5 mA (own) | at most 5 us | 1.06 us (ss_hot), extracted core | 3.9 us | met |
| Dead time at the switch gates, also with the S3 request 0.5 ns early (own) | 0.3 to 1.5 ns | 0.408 (ff_cold) to 1.291 ns (ss_hot), each switch judged from its own source side | 0.108 and 0.209 ns | met |
| Overlap charge of a phase change, also with S3 early (own) | at most 0.1 pC | 1.3e-4 pC (ss_hot) | 0.1 pC | met |
| Bottom plate, every cycle passed (own) | at least -0.3 V | -0.159 V (ss_cold, S3 early) | 0.14 V | met |
| Bottom plate at start-up (own) | at least -0.3 V | -0.159 V (ss_cold), extracted core | 0.141 V | met |
| vcore ramped in 100 ns and in 10 us, en tied to vcore, ff_cold and ss_cold (own) | peak at most 1.30 V; mean at 2 mA after the ramp 1.176 to 1.224 V | peak 1.280 V (ff_cold, 10 us); after the ramp 1.2092 V (ss_cold) to 1.2203 V (ff_cold), extracted core | 20 mV; 33.2 and 3.7 mV | met |
| vin alone, ramped in 1 us and in 100 ns, vcore at 0 V (own) | vout at most 0.1 V; shifter outputs and switch gate drive at most 0.3 V | 2.6 uV; 1.1 mV and 1.1 mV | 0.1 V; 0.3 V | met |
| Input transient at ff_cold, start-up and shorted output (own) | at most 3.99 V | 3.69 V at the cell, 3.83 V across an hv device | 0.16 V | met |
| Clock gate, pass and en edges on a 0.25 ns grid (own) | runt at most 0.1 V, p1 at least 10.5 ns | 4.7 mV (ff_cold); 11.81 ns (ss_hot), extracted | 95 mV; 1.3 ns | met |
| Clock gate, same edges bisected to the balance point of its sense amplifier (own) | runt at most 0.1 V, p1 at least 10.5 ns | 4.8 mV (ff_cold); 11.53 ns (ss_cold), extracted | 95 mV; 1.0 ns | met |

Every open row is listed in signoff/pending with its reason. The comparator takes its hysteresis from a current steered into its preamplifier, so the population's spread is set by mirror ratios and the input pair, and it meets its 5 ns delay at every corner (doc/notes/comparator-hysteresis-current.md). The clock gate's transmission-gate latch, which left runts and slivers of p1 when bisected to its balance point, is now a sense amplifier cut from its inputs after the edge (doc/notes/clock-gate-late-decision.md); its filter fault is a listed miss. The efficiency goal of 65 % was met with S4 at 450 um, but at 14 mV of start-up plate margin, so S4 stays at 900 um (doc/notes/stage-s4-resize.md). doc/crossings.rst has the crossings of the specification's ranges, run on the first drawn core, with the present comparator run again at all four.

### Drawn core

| Block | Area | Checks |
|---|---|---|
| divider | 16443 um2 | DRC clean, LVS match, divider_step and divider_flat met on extraction, layout fault caught |
| comparator | 5938 um2 | DRC clean, LVS match, delay, hysteresis, noise and start-up met on extraction |
| clock_gate | 1024 um2 | DRC clean, LVS match, no runt and full phase met on extraction on the grid sweep and bisected to the balance point |
| nonoverlap | 786 um2 | DRC clean, LVS match, dead time met on extraction |

![comparator layout](doc/layout_comparator.png)

### Model and trim

The model bench fits the loop model at each corner from its own block runs (a stage run into a held output for rout, the charge a pulse and the gck-to-switch latency, the comparator's trip points and delay, the idle converter's rail currents, the divider's ratio at every code, the one-unit capacitor deck), then runs one transistor loop and the model at 1 mA and code 8 and prints the difference of their means (model.vout_error_mv), and a load sweep at 3.3 V for the datasheet. The population bench trims each of 40 mismatch samples on the model: the sample's comparator, divider and stage are simulated, the model reads the output at 25 C, 3.3 V, vcore 1.2 V and 1 mA, halfrail/trim.py picks the code from that measurement file, and the code is held for 0.5 to 5 mA. The three transistor samples of the regulation bench use the same script. tests/test_population.py proves the trim on the model with offsets of +15 and -15 mV at fb (five codes each way) and with offsets that push the code past 0 and 15, which the script reports, and a garbled or missing measurement file fails.

In the CI run of e7cf130 the model agreed with the transistor loop within 0.25 to 1.71 mV at 1 mA (worst at ss_cold) and within 1.51 mV at 5 mA, and the population's error after trim, the largest over 0.5 to 5 mA at tt, ran from 4.6 to 12.1 mV, against 5.6 to 27.7 mV before trim (code 8). Most of what is left after trim is the load regulation from 0.5 to 5 mA, not the trim step. The datasheet's curves are drawn from the same run (`make datasheet`).

### Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/shifter_hold_dropped.patch | a level shifter's hold nMOS left out | vin_alone (vout above 0.1 V) and vin_alone_shifters_off (a shifter output asking for its switch with vcore at 0 V), every corner |
| tests/faults/s2_tenth_width.patch | S2 written at a tenth of its width, which moves the model's rout | stage_rout and model_rout at ss_hot |
| tests/faults/phase2_delay_bypassed.patch | the phase 2 NOR fed from p1 instead of its delayed copy, in schematic and layout | phase_dead_time on the drawn non-overlap |
| tests/faults/reversed_tap_chain.patch | the divider's tap pieces drawn in reverse order | the divider's LVS |
| tests/faults/model_pass_reset_dropped.patch | the model's comparator output left unset after reset | the model testbench's X check (tests/test_svmodel.py) |
| tests/faults/input_isolation_dropped.patch | the clock gate's sense amplifier without the two nMOS that cut its inputs, in schematic and layout | gate_full_phase_balance on the drawn clock gate |
| tests/faults/metastability_filter_dropped.patch | the clock gate's metastability filter wired as a plain inverter, in schematic and layout | listed miss: the isolated loop resolves before the AND opens, so no row sees it (signoff/pending) |

## Set-up and use

On a fresh machine with the kit in $PDK_ROOT (ihp-sg13g2), ngspice and signoff installed:

```
make loop     # the whole converter at typical, 3.3 V, 1 mA, code 8; plots doc/loop_tt.png
make test     # the model's self-checking testbench in Icarus, then the tests of the Python code
```

Both create a Python environment in build/venv (numpy, matplotlib, pytest) on first use; `make test` also needs Icarus Verilog (iverilog, vvp), which .ci/run installs where it is missing. `make datasheet` writes the datasheet's table and curves from the last `signoff run` of signoff/halfrail.toml. `make layout` draws the core into build/gds (KLayout with the kit's PCells), which every configuration that simulates the drawn core needs; `make loop`, `make signoff` and `make crossings` draw it first where it is missing. `make signoff` runs every bench at every corner, and .ci/run runs the tests, the layout, `make loop`, and `signoff run` on every configuration in signoff/, the drawn blocks' configurations beside the whole converter's. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst).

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
