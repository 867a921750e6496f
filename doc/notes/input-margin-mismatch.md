# Input pair margin under mismatch at ss, 85 C

## Failure

With VDN set for exactly vdss + 60 mV on the input pair, mismatch_yield was 0.85 at ss_hot fast: six of 40 samples left the input pair under 50 mV.

## Cause

The input drain follows VDN through each booster, so the booster's own offset (its PMOS pair, fold sinks and mirror) moves the input pair's Vds. Its sigma came to 5.2 mV, against the 3.3 mV that a 60 mV level assumes.

## Fix

VDN was raised by about 7 mV, so the input pair sits about 66 mV above its vdss at both slow corners, 50 mV plus three sigma of its node. The NMOS cascode, which gives up that margin, keeps 76 mV on average at ss_hot. mismatch_yield is 1 at ss_cold and ss_hot in both modes (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
