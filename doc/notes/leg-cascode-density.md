# Leg ratios off by the leg cascodes' density

## Failure

The fixed PMOS loads carried 70 % of each side's current instead of the planned two thirds, and the output common mode sat 12 to 20 mV above VOCM at ss_hot, tt and ff_cold. A first attempt that put every leg cascode on VICM also gave one operating point at ss, -20 C with the bias dead (VBP at VDD).

## Cause

NMOS mirrors at L = 1 um move about 1 % a mV of Vds. The leg cascodes ran at half the input pair's density, so their sources sat about 25 mV above the core tail node and every leg carried 5 to 7 % more than its share. LEG itself feeds the VICM replica, so a LEG cascode on VICM closes a loop that can rest at zero current.

## Fix

Every leg cascode except LEG's runs at the input pair's density (7 um by 0.5 um for 11 uA) with its gate on VICM, so its source sits at the core tail's own Vds at every corner and in both modes. LEG keeps a cascode on a fixed IREF drop. The fixed load share is now 66.7 to 67.6 % over the corners (sizing runs with signoff sim signoff/pemcas.toml gain, circuits as at commit 8d4c471).
