# Output common-mode error over the corners

## Failure

At tt the output common mode in reset sits 1.9 mV from VOCM, but 14.1 to 18.8 mV at ss_cold, ss_hot, ff_cold and ff_hot, against 10 mV allowed (startup_state). The first version of the CMFB tail was 17 % low at ss_cold and 13 % high at ff_cold, and the error was 25 to 32 mV.

## Cause

The difference pairs share a tail whose source follows VOCM minus their Vgs, from 0.2 V at ss_cold to 0.41 V at ff_cold, while the VBCM diode sits near 0.26 V. The VCMFB diode works at its Vsg of about 0.42 V against 0.23 V for the controlled loads. The pair turns the resulting current error into a common-mode error through only 0.2 mS.

## Fix

Partial in the first cut, where the CMFB tails went to L = 4 um and were trimmed at tt. The remedy is now in place: the CMFB amplifier carries a replica reference at its tails' own Vds, and every leg cascode sits at the core tail's Vds (design notes on the CMFB tail reference and on the leg cascode density). startup_state is at most 4.1 mV over the corners (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
