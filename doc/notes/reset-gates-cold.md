# Reset gates too weak at ss, -20 C

## Failure

With the boosted core the gain-of-two stage gave a closed-loop gain of 1.975 fast and 2.011 slow at ss_cold, outside 1.98 to 2.01, while every other corner gave 1.996 to 2.0.

## Cause

The source returns to mid-supply 5 ns into each reset, which kicks the summing nodes by 30 mV through the sampling capacitors. The 4 um by 0.25 um PMOS-led gates, at Vsg near 0.58 V at ss, -20 C, cleared it with a time constant of 25 ns, so 0.3 to 0.4 mV was left at the end of the 100 ns reset and carried into the next step.

## Fix

The summing-node gates went to 16 um by 0.25 um PMOS and 4 um by 0.13 um NMOS, and the output short to 16 um and 8 um. Their added capacitance is part of the feedback factor. The closed-loop gain is 1.9959 to 1.9995 at every corner in both modes (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
