# Skip-loop model

`halfrail.sv` is a real-number model of the converter's skip loop for Icarus (`iverilog -g2012`). It steps at a fixed time step by forward Euler, has no random element, and writes a table in the wrdata form of the loop bench, so `halfrail.figures` reads it as it reads the transistor runs. `halfrail.svmodel` compiles and runs it from Python, and `make model-test` runs the testbench `tb_halfrail.sv`.

## Equations

The stage is an ideal 2:1 series-parallel cell with one loop resistance R in either phase.

- Phase 1 (for the high time of gck, from a latency after it rises): i = (vin - vcf - vout) / R flows from vin through Cfly into vout, and Cfly dvcf/dt = i.
- Phase 2 (the rest of the period, and every skipped cycle): i = (vcf - vout) / R flows from Cfly into vout, and Cfly dvcf/dt = -i.
- Output node: Cout dvout/dt = i - iload - vout / rdiv.
- R is found from the output resistance with every cycle passed, Rout = T / (4 Cfly tanh(k / 2)) with k = T / (2 R Cfly). A rout at or under T / (4 Cfly) is an error.
- The comparator raises pass once fb = ratio vout falls under vref + offset - hysteresis / 2 and drops it once fb rises over vref + offset + hysteresis / 2, each after the delay. It powers up with pass low.
- The clock gate samples pass and en at every rising clock edge and passes or skips that whole cycle. The clock starts low and first rises at period - high.
- vin draws iqvin, the phase-1 current and qvin a pulse. vcore draws iqvcore and qvcore a pulse. Each pulse charge is spread over the first 1 ns of the pulse.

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
| delay | | comparator delay, s |
| latency | 0 | gck rising to the switches turning on (phase 1 start), s |
| ratio, rdiv | | divider ratio fb / vout, and its total resistance, Ohm |
| vstart | | vout and the parked Cfly voltage at time 0, V |
| ten | | time at which en rises, s |
| tstop | | end of the run, s |
| step | 10e-12 | time step, s |
| dtout | 100e-12 | interval between table rows, s |
| schedule | | load file |
| out | | table to write |

The load file holds lines of `time_s load_a`, the first at time 0 and the times increasing. Each load holds from its time on. Blank lines and `#` comments are allowed, and a negative load or any other line stops the run.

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
- Phase 1 starts a fixed latency after gck rises and lasts the clock's high time. The dead time between the phases is not modelled.
- A 10 us run at 10 ps takes about 8.5 s in Icarus 13 on one core.
