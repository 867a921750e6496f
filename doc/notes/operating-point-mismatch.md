# One mismatch sample with no operating point

## Failure

With the core and the CMFB amplifier extracted, one of 160 mismatch samples of the gain bench (ss_cold fast, sample 34) found no operating point in its third op. Gmin stepping, source stepping and the transient op all failed, so signoff reported mismatch_yield as not measured (signoff run signoff/pemcas.toml -j 6, commit 3ab53cd). Raising itl1 to 500 and both step counts to 50 failed the same way after 8.5 minutes.

## Cause

ngspice reported a singular matrix on the VOCM divider (ocmtop and the internal nodes of xrocm3), whose rppd pieces of 400 um reach 0.4 Mohm each and carry about 1 uA. Newton's method starts that sample from a point where those nodes are almost floating.

## Fix

signoff/pemcas.toml adds rshunt=1e12 to every simulation, 1 Tohm from each node to ground. That is 1 pA at 1 V, six orders under the outputs' megaohms, and the sample then converges in seconds.
