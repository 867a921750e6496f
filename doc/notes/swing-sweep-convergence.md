# Swing sweep that stops at its first point

## Failure

In slow mode at ss_cold one mismatch sample of the swing bench (sample 5) gave no value with the CMFB of the fourth widening attempt. Its operating points converged, but the DC sweep stopped at its first point with "timestep too small, trouble with node iref", so cm_shift and output_swing_mismatch read not measured (`signoff sim signoff/pemcas.toml swing --corner ss_cold --at fast=0 -j 2` at commit 660ae77). Attempts 1 and 3 of the widening had met the same stop.

## Cause

The sweep tightens the tolerances to reltol 1e-6 and vntol 1e-9 from an operating point that was solved at the configuration's reltol of 1e-4. Some samples need more than the default 50 iterations (itl2) to meet the tighter tolerance at the first point, and ngspice then gives up on the sweep.

## Fix

The sweep allows 500 iterations a point. The same five samples then all give values, sample 5 among them, with its swing at 0.75 Vpp or more (`signoff sim signoff/pemcas.toml swing --corner ss_cold --at fast=0 --samples 5 -j 1` on a copy of commit 4240527 with the option). Converged points are unchanged, because the limit only decides when ngspice stops trying.
