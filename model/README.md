# Skip-loop model

`halfrail.sv` is a real-number model of the converter's skip loop for Icarus (`iverilog -g2012`). It steps at a fixed time step by forward Euler, has no random element, and writes a table in the wrdata form of the loop bench, so `halfrail.figures` reads it as it reads the transistor runs. `halfrail.svmodel` compiles and runs it from Python, and `make model-test` runs the testbench `tb_halfrail.sv`.

## Equations

The stage is an ideal 2:1 series-parallel cell with one loop resistance R in either phase.

- Phase 1 (from latency after gck rises to latency_fall after it falls): i = (vin - vcf - vout) / R flows from vin through Cfly into vout, and Cfly dvcf/dt = i.
- Phase 2 (the rest of the period, and every skipped cycle): i = (vcf - vout) / R flows from Cfly into vout, and Cfly dvcf/dt = -i.
- Output node: Cout dvout/dt = i - iload - vout / rdiv.
- R is found from the output resistance with every cycle passed. With phase times t1 and t2 = T - t1, a = exp(-t1 / R Cfly) and b = exp(-t2 / R Cfly), Rout = T (1 - a b) / (4 Cfly (1 - a) (1 - b)), which is solved for R by bisection. A rout at or under T / (4 Cfly) is an error.
- The comparator's preamplifier is one pole: the sensed input follows fb = ratio vout with the time constant lag. Pass rises once the sensed input falls under vref + offset - hysteresis / 2 and falls once it rises over vref + offset + hysteresis / 2, each a fixed delay later. It powers up with pass low.
- The clock gate samples pass and en the setup time ahead of every rising clock edge, and passes or skips that whole cycle. The clock starts low and first rises at period - high. gck rises on the clock edge, so setup includes the gate's own delay from clk to gck.
- vin draws iqvin, the phase-1 current and qvin a pulse. vcore draws iqvcore and qvcore a pulse. Each pulse charge is spread over the first 1 ns of the pulse.

The table writer stops the run on an X on gck or pass, or on a vout that is not finite, so an unknown is never written as 0 V. The testbench runs the model with every cycle passed, through a 0.5 to 5 mA load step and through start-up from 0 V. It fails on any step after reset with an X on gck or pass, and on a regulated mean outside the specification's band (1.176 to 1.224 V). tests/faults/model_pass_reset_dropped.patch leaves pass out of the power-up state, and tests/test_svmodel.py shows that the testbench then ends non-zero and that the writer stops.

## Parameters

Every parameter is a plusarg in SI units. One without a default must be given, and an unparsed or non-finite value stops the run.

| Plusarg | Default | Meaning |
|---|---|---|
| vin, vcore | | rail voltages, V |
| period, high | 25e-9, 12.4e-9 | clock period and high time, s |
| cfly, cout | | flying and output capacitors, F |
| rout | | stage output resistance with every cycle passed, Ohm |
| qvin, qvcore | | charge a passed pulse beyond the stage current, C |
| iqvin, iqvcore | | quiescent currents, A |
| vref | 0.6 | reference, V |
| offset, hysteresis | | comparator offset and hysteresis at fb, V |
| delay | | comparator delay after the preamplifier's pole, s |
| lag | 0 | time constant of the preamplifier's pole, s |
| latency | 0 | gck rising to the switches turning on (phase 1 start), s |
| latency_fall | 0 | gck falling to the main S3 turning on (phase 2 start), s |
| setup | 0 | time ahead of gck rising at which pass and en are sampled, s |
| ratio, rdiv | | divider ratio fb / vout, and its total resistance, Ohm |
| vstart | | vout and the parked Cfly voltage at time 0, V |
| ten | | time at which en rises, s |
| tstop | | end of the run, s |
| step | 10e-12 | time step, s |
| dtout | 100e-12 | interval between table rows, s |
| schedule | | load file |
| out | | table to write |

The load file holds lines of `time_s load_a`, the first at time 0 and the times increasing. Each load holds from its time on. Blank lines and `#` comments are allowed, and a negative load or any other line stops the run.

## Fit

halfrail/fit.py takes every parameter from block runs at the corner, through the corner's models and netlist.

| Parameters | Deck | How |
|---|---|---|
| rout, qvin, qvcore, latency, latency_fall | benches/model_stage.sp | stage chain with every cycle passed into vout held at 1.2 V; rout = (vin / 2 - 1.2 V) / iout; latency to the bottom plate rising through 0.6 V, latency_fall to the main S3 gate rising through 2.1 V |
| offset, hysteresis, delay, lag | benches/model_comparator.sp | trip points on a 12 mV/us triangle; steps from the middle of the window to 5 mV and to 1 mV beyond each trip point give d5 and d1, and delay + lag ln(1 + hysteresis / 2V) fits both |
| setup | benches/model_gate.sp | pass falling ahead of the clock edge, bisected to 4 ps where the cycle is dropped, plus the delay from clk to gck |
| iqvin, iqvcore | benches/model_idle.sp | idle converter with vout held 60 mV over the set point |
| ratio, rdiv | benches/model_divider.sp | operating point at every code |
| cfly, cout | benches/units.sp | one unit by AC, times the m= of the power stage |

A lag that would need a negative delay is cut to the one that gives d5 alone, and a d1 under d5 gives no lag.

## Agreement with the transistors

The model bench (halfrail/modelbench.py) fits the model at the corner, runs the transistor loop at code 8 from 1.19 V at 1 mA (window 0.4 to 2 us) and at 5 mA (0.2 to 0.9 us), runs the model over the same windows from the same start, and prints the magnitudes of the differences. The rows model_agreement (locked), model_agreement_5ma (10 mV), model_ripple_1ma and model_ripple_5ma (20 % of the transistor ripple) judge them. The figures below come from `signoff sim signoff/halfrail.toml model --corner CORNER` on each corner, with the drawn core extracted and the power path from the schematic.

| Corner | 1 mA mean, transistors and model | 1 mA ripple | 5 mA mean | 5 mA ripple |
|---|---|---|---|---|
| tt | 1.2121 and 1.2125 V (0.45 mV) | 34.6 and 35.1 mV (1.6 %) | 1.2058 and 1.2090 V (3.14 mV) | 53.4 and 52.4 mV (1.8 %) |
| ss_hot | 1.2110 and 1.2114 V (0.31 mV) | 35.4 and 34.2 mV (3.4 %) | 1.2017 and 1.2018 V (0.16 mV) | 32.7 and 29.9 mV (8.6 %) |
| ss_cold | 1.2136 and 1.2141 V (0.45 mV) | 38.2 and 37.3 mV (2.4 %) | 1.2021 and 1.2020 V (0.12 mV) | 35.3 and 34.1 mV (3.6 %) |
| ff_cold | 1.2208 and 1.2209 V (0.10 mV) | 50.7 and 49.7 mV (2.0 %) | 1.2101 and 1.2104 V (0.36 mV) | 53.2 and 51.4 mV (3.4 %) |

The bench also sweeps the model from 0.1 to 5 mA twice. The sweep at 3.3 V gives the datasheet's efficiency curve, with the stage fitted again at 3.3 V and the corner's process and temperature (rout 37.3 Ohm at ss_hot against 40.1 Ohm at 2.97 V). The idle vin current (1 to 4 uA) stays at the corner's supply. The sweep at the corner's own supply gives the datasheet's mean and ripple curves, over which the transistor points of this bench (code 8) and of the regulation bench (trimmed code) are drawn.

The row model_rout holds the fitted rout to the specification's 60 Ohm at ss_hot. With tests/faults/s2_tenth_width.patch applied to a copy of the tree, the same command at ss_hot gave 146.6 Ohm, and the row missed.

## Table

| Column | Meaning |
|---|---|
| time | s |
| v(vout), v(vin), v(vcore) | V |
| v(xdut.gck) | gated clock, 0 or vcore |
| i(vvin), i(vvcore) | rail currents with the sign of an ngspice source, negative while the rail delivers |
| v(fb) | ratio vout |
| v(pass) | comparator output, 0 or vcore |

## Limits of the model

- The load is a current sink. A resistive load, such as the 240 Ohm of the start-up bench, can only be folded into rdiv, which loads vout and does not set fb.
- The load changes in steps, so a load edge of 100 ns has to be written as a staircase.
- Phase 1 starts a fixed latency after gck rises and ends when phase 2 starts. The dead time between the phases is not modelled, because the current of phase 1 has settled by then.
- Each latency, the setup and the comparator's delay and lag are single numbers at the corner. The held output of the stage run (1.2 V) and the 1 and 5 mV steps of the comparator run set them.
- A 10 us run at 10 ps takes about 8.5 s in Icarus 13 on one core.
