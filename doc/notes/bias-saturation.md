# Bias generator devices out of saturation

## Failure

The first bias generator held the core at its planned operating point, but saturation_tt read -222 mV at tt. Seven of its own devices were below 50 mV of margin: the bottom halves of five self-cascoded PTAT mirrors (1.8 to 15.6 mV), the strong-inversion shunt devices of the three followers (-21.8 to 26 mV), and the input replica's cascode (-26 mV in slow mode, where VICM falls).

## Cause

A self-cascode's lower device works in its linear region by design, and the sat_margin_mv figure counts every OTA device. The follower shunts at 2 um by 2 um sat in strong inversion with vdss near 0.2 V on nodes only 0.21 V from their rail. The input replica's cascode had only VICM minus the input-drain level, about Vgs minus 0.21 V, across it.

## Fix

Each self-cascode became one 36 um long device, which costs about 2 % of leg current per 0.5 V of drain offset. The shunts went to L = 0.3 um, whose higher threshold keeps the follower above its own vdss while the shunt stays in moderate inversion. The input replica became a diode, which puts VICM about 9 mV low. At tt the least margin is now 60.3 mV fast and 55.8 mV slow (signoff run signoff/pemcas.toml, commit 8967556, schematic).
