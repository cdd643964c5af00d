# Model fit: the clock-gate bisection walked to its upper end

## Symptom
The first run of benches/model_gate.sp at ff_cold gave a setup of 3.998 ns, the top of the bisection, although every run of the bisection after the first two had left gck under 1.3 mV, which means a dropped cycle.

## Cause
The result of each run was taken as `let passed = {$point}.peak > {$point}.vhalf`. In an ngspice control line `>` redirects the output, so `let` wrote to a file named after the right-hand side and `passed` never held the comparison. The bisection then moved its lower end up on every run.

## Fix
The comparison is written `gt`. The rerun gave 0.18 ns at ff_cold. The deck still checks that a lead of 0 passes the cycle and a lead of 4 ns drops it.
