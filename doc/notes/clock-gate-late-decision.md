# Late decisions of the clock-gate latch

## Symptom

gate_edges now bisects each edge case at the rising clock edge to the clock-gate latch's balance point, to about 1 fs, after its 0.25 ns sweep. On the first bisected run (`signoff sim signoff/clock_gate.toml gate_edges --corner tt`, extracted clock gate) the sweep gave full p1 pulses of 12.19 ns or dropped cycles, as before, but the bisection did not:

- pass rising at the clock edge: p1 shrank from 12.18 ns to 10.58 ns as the bisection closed in, because q rose later and later after ckd had opened the clock AND;
- pass falling at the clock edge: p1 pulses of 0.07 to 0.15 ns reaching 0.77 V, so a cycle that is neither passed nor dropped.

## Cause

The metastability filter keeps q low while x and xb are close, but the latch's write gates shut over two to three gate delays after the clock edge, and near the balance point x is still being pushed by the input while they shut. x can then cross the filter's threshold, raise q, and turn back once the latch is on its own. Where that happens about 0.3 ns after the clock edge, ckd has opened the AND and gck carries a runt. Closer still to the balance point the latch simply resolves late, and gck starts late.

## Attempt 1 (not kept)

q was taken to the AND through a second latch (qs, a transmission gate shut by ckd and ckdb, with a weak keeper), and the AND was opened by cke, ckd delayed by two inverters, so that qs would be shut before gck could rise. DRC and LVS were clean (1326 um2 against 988 um2). The bisection at tt still gave runts of 0.64 and 0.86 ns, because qs was caught mid-swing as its gate shut and its weak keeper resolved it slowly, and the grid alone at ss_cold gave a 10.12 ns p1 on the en-falling case. The extra gate delays also took 0.42 ns off every p1 at tt. The circuit was restored.

## Status

The bisection rows (gate_no_runt_balance, gate_full_phase_balance in signoff/clock_gate.toml) stand in signoff/pending with their figures. A runt or a shortened phase at the balance point cannot cross the switches' order, because the drivers are interlocked in the vin domain (stage bench, s4_before_s3 and the dead-time rows), so what is at stake is one cycle's charge, not an overlap. A fix needs a latch whose regeneration outruns the closing of its write gates, or a second stage with its own full resolution time before the AND.
