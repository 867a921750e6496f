# Bias start-up at ss, -20 C with a slow ramp

## Failure

With a 100 us supply ramp at ss_cold the bias reaches its design levels 15.4 us after the supply passes 90 %, against 20 us for startup_time and bias_startup, while every other corner and the 1 us ramps take at most 10.3 us.

## Cause

The detector's inverter lets go of the hold-off clamp only when VDD exceeds the dead node by one PMOS threshold. The dead node rests near 0.57 V, so the clamp releases near 1.0 V at ss, -20 C. The PTAT core and the flat-current loop then need nearly the whole 1.08 V, so the levels come up only after the ramp has ended, and the followers take another 5 to 8 us.

## Fix

None yet, the rows pass with 4.6 us to spare. A first attempt widened the detector's pull-down four times to lower the dead node, which released the clamp at 0.87 V but left the core waiting for headroom all the same, and the time grew to 16.8 us. A second attempt dropped the clamp and pulled the pair gate to VSS; leakage of the PTAT pair then held the dead node low and the core never started at any corner. Both were reverted (signoff sim signoff/pemcas.toml startup, circuits as at commit 8d4c471).
