# Partial gck pulses from an unresolved latch

## Symptom

With the transmission-gate latch driving the AND through an inverter, a bisection of the pass edge at tt (a scratch deck, not kept) gave gck peaks of 0.17, 0.47, 0.86 and 1.15 V on runs within about 30 fs of the balance point. Each was a pulse that started and then fell back. The 0.25 ns sweep of gate_edges never lands that close, so it did not show them.

## Cause

The latch output was still moving when ckd opened the AND. Right after the latch closes, x can carry on toward one rail and then turn back. The inverter after it followed with a delay, so q rose part-way, opened the NAND briefly and fell again.

## Fix

q now comes from a metastability filter. A pMOS with its source on x and its gate on xb passes x only when x is a threshold above xb, and an nMOS on xb holds q low otherwise. While the latch is near balance q stays low, and once q rises the latch is well past its balance point, so it cannot turn back. In the same bisection at tt and ss_cold every run gave either a full gck (1.205 V and 1.086 V) or less than 2 mV. The cost is a slightly later gck when the latch resolves slowly.
