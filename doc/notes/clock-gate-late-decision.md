# Late decisions of the clock-gate latch

## Symptom

gate_edges bisects each edge case at the rising clock edge to the clock-gate latch's balance point, to about 1 fs, after its 0.25 ns sweep. On the first bisected run (`signoff sim signoff/clock_gate.toml gate_edges --corner tt`, extracted clock gate) the sweep gave full p1 pulses of 12.19 ns or dropped cycles, as before, but the bisection did not:

- pass rising at the clock edge: p1 shrank from 12.18 ns to 10.58 ns as the bisection closed in, because q rose later and later after ckd had opened the clock AND;
- pass falling at the clock edge: p1 pulses of 0.07 to 0.15 ns reaching 0.77 V, so a cycle that is neither passed nor dropped.

The whole configuration then gave p1 runts of 0.44 V (tt), 0.52 V (ss_cold), 0.022 V (ss_hot) and 0.005 V (ff_cold), and narrowest p1 pulses of 0.070, 0.023, 0.086 and 11.46 ns.

## Cause

The metastability filter kept q low while x and xb were close, but the latch's write gates shut over two to three gate delays after the clock edge, and near the balance point x was still being pushed by the input while they shut. x could then cross the filter's threshold, raise q, and turn back once the latch was on its own. Where that happened about 0.3 ns after the clock edge, ckd had opened the AND and gck carried a runt. Closer still to the balance point the latch simply resolved late, and gck started late.

How late a loop can resolve is set by its time constant at the metastable point. We released inverter pairs with 1 fF on each node from 2 uV apart in a scratch deck, not kept. At ss_cold the 0.13 um pairs took 180 to 250 ps an e-fold and the 0.2 um and 0.25 um pairs 110 to 135 ps, because at 1.08 V and -40 C both devices of the loop sit near threshold at mid-rail. At tt the 0.13 um pairs were the fastest, with 34 to 41 ps. No inverter loop on this rail gets much under 100 ps at ss_cold, so the clean cut from the input matters more than the loop.

## Fix

The transmission-gate latch is replaced by a clocked sense amplifier that is cut from its inputs shortly after the edge:

- hold (clk OR ckd, as before) starts the evaluation at the rising clk edge, and xn, xp, sa and sb are precharged to vcore while hold is low;
- dd and nd steer the first fall of xn and xp through the input pair and the tail;
- about 0.2 ns after the edge c1 shorts sa and sb to ground, so the input pair no longer carries current into the loop and an input that is still moving cannot turn a half-resolved loop back;
- the loop then resolves as a plain inverter pair of 0.2 um devices (2.4 um nMOS, 4.8 um pMOS), and the filter (now on xp and xn) passes xp to q only once xn is a threshold below it;
- the AND opens at ckd as before, and q falls only after the precharge has started, so the AND's closing is unchanged.

On the extracted block the wire on xn and xp set the time constant at first. The first drawing ran both nets across a 24-track channel and gave them 14 and 13 fF of wire, against about 5 fF of their own devices. The loop and its filter now sit in the middle of their group, the tracks share levels where their spans do not overlap (10 levels instead of 24), c1 runs between xn and xp so that its edge couples into both alike, and the loop devices are four times as wide as in the schematic trials. The block takes 1024 um2 (988 um2 before). The clock pin still sees only the input inverter.

## Attempts

We compared the variants on a scratch copy of gate_edges, not kept: the four cases at the rising edge, the clock gate and non-overlap generator, 10 fF in place of each shifter input, a 7-run sweep and 22 halvings (to 0.06 fs, so closer to the balance point than the bench's 18). On it the old latch gave a narrowest bisected p1 of 0.145 ns at ss_cold. The schematic trials came first:

| Variant (scratch, schematic) | Narrowest bisected p1 at ss_cold | Kept |
|---|---|---|
| sense amplifier, inputs in the loop for the whole evaluation, 0.13 um loop | 6.24 ns | no |
| inputs cut by c1, 0.13 um loop (n 0.8 um, p 0.6 um) | 10.61 ns | no |
| inputs cut by c1, 0.25 um loop | 11.29 ns | no |
| inputs cut by c1, 0.2 um loop (n 0.6 um, p 1.2 um) | 11.32 ns, grid 11.93 ns | 0.2 um kept, widened below |

With the inputs in the loop the bisection gave no runt (0.4 mV at most), but the input that moved on after the edge held the loop near balance and gck started up to 5.7 ns late. The 0.2 um variant gave 12.00 ns (tt), 11.39 ns (ss_hot) and 12.20 ns (ff_cold), with no runt above 0.7 mV at any corner.

Drawn and extracted, the same circuit was much slower. The whole configuration on the first drawing (`signoff run signoff/clock_gate.toml -j 2`, stopped after its tt and ss_hot runs) gave a narrowest bisected p1 of 11.01 ns at tt and 10.23 ns at ss_hot. The scratch deck on the extracted netlists:

| Drawing and loop (scratch, extracted) | ss_cold | ss_hot | Kept |
|---|---|---|---|
| first drawing, one group, 24 levels, loop n 0.6 um, p 1.2 um | 8.61 ns | 9.66 ns | no |
| loop in the middle of its own group, 10 levels, loop 1 um, 2 um | 10.77 ns | 11.32 ns | no |
| c1 between xn and xp, loop 1.6 um, 3.2 um | 11.14 ns | not run (tt 11.78 ns) | no |
| as above, loop 2.4 um, 4.8 um | 11.24 ns | 11.41 ns | yes (tt 11.87 ns, ff_cold 12.08 ns) |

Attempt 1 (not kept) took q to the AND through a second latch (qs, a transmission gate shut by ckd and ckdb, with a weak keeper), and opened the AND with cke, ckd delayed by two inverters, so that qs would be shut before gck could rise. DRC and LVS were clean (1326 um2). The bisection at tt still gave runts of 0.64 and 0.86 ns, because qs was caught mid-swing as its gate shut and its weak keeper resolved it slowly, and the grid alone at ss_cold gave a 10.12 ns p1 on the en-falling case. The extra gate delays also took 0.42 ns off every p1 at tt.

## Planted faults

tests/faults/input_isolation_dropped.patch leaves out the two nMOS on c1, in the schematic and the layout. On the scratch deck (schematic, 0.6 um and 1.2 um loop) the narrowest bisected p1 fell to 0.90 ns at tt and 0.16 ns at ss_cold, and it is entered as a [[fault]] on gate_full_phase_balance. In the signoff run below it was caught at every corner, with a narrowest bisected p1 of 0.036 ns (tt), 0.18 ns (ss_hot), 0.19 ns (ss_cold) and 0.097 ns (ff_cold), and runts up to 0.59 V at tt.

tests/faults/metastability_filter_dropped.patch now feeds the filter pMOS from the rail, so q is a plain inverter of xn. On the scratch deck (schematic, 0.6 um and 1.2 um loop) it was not caught: 12.06 ns (tt), 11.56 ns (ss_cold), 11.73 ns (ss_hot) and 12.21 ns (ff_cold), no runt above 0.7 mV. On the drawn loop (signoff sim of gate_edges in signoff/clock_gate.toml on a patched copy, extracted, four corners) it met every row as the clean gate does: narrowest bisected p1 12.05 ns (tt), 11.58 ns (ss_cold), 11.55 ns (ss_hot) and 12.19 ns (ff_cold), no runt above 4.8 mV. With the inputs cut early, xn and xp are resolved before ckd opens the AND even at the bisection's closest runs, so the filter's guard against a partial q is not exercised by any bench. It stays a listed miss in signoff/pending.

## Status

`signoff run signoff/clock_gate.toml -j 2` on the drawn and extracted sense-amplifier gate (DRC clean, LVS match) met every row. Each bisection closed to 0.95 fs.

| Corner | Grid runt | Grid p1 | Bisected runt | Bisected p1 |
|---|---|---|---|---|
| tt | 3.2 mV | 12.05 ns | 3.2 mV | 12.01 ns |
| ss_hot | 2.0 mV | 11.81 ns | 1.9 mV | 11.57 ns |
| ss_cold | 2.9 mV | 11.91 ns | 2.9 mV | 11.53 ns |
| ff_cold | 4.7 mV | 12.20 ns | 4.8 mV | 12.18 ns |

The grid's narrowest p1 went from 12.04 ns (ss_cold) to 11.81 ns (ss_hot). With the new gate in the extracted core, `signoff sim signoff/halfrail.toml loop --corner tt` regulated at 1.2123 V with 34.8 mV of ripple, and `signoff run signoff/nonoverlap.toml -j 2`, whose phases bench takes its clock from the gate's schematic, ended in SIGNOFF PASS with a dead time of at least 0.43 ns.

The gate is slower than before. A scratch deck, not kept (pass held high, 30 fF on each phase output, tt), gave a delay from clk to gck of 1217 ps rising and 1143 ps falling on the extracted block, against 952 ps and 1026 ps for the old extracted latch (612 ps and 574 ps against 510 ps and 516 ps on the schematics). c1 now also drives the two isolation gates, and hold the tail and four precharge gates, both over longer wire, so the delay chain is slower. We have not split the added delay between them. The same deck drew 20.1 uA from vcore for the gate and the non-overlap generator at 40 MHz, against 17.8 uA. The model refits both delays at each corner, but the loop's latency grows by about 0.26 ns at tt.

## What remains

- The longer delay from clk to gck, and the falling edge in particular, because the AND's closing was meant to stay where it was. Buffering the isolation gates from c1 with two inverters (scratch decks, schematic, not kept) took the delay at tt from 612 ps to 558 ps rising and from 574 ps to 550 ps falling, but the later cut of the inputs lowered the narrowest bisected p1 at ss_cold from 11.22 ns to 10.90 ns, so it was not kept.
- The filter fault, which no bench sees (above).
