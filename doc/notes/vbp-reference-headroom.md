# VBP reference cascode short of headroom in slow mode

## Failure

The cascode of the VBP reference (xmprc) sat at -46 mV of margin in slow mode at tt. Without that cascode the reference diode worked at 0.42 V against the core load's 0.23 V, and the output common mode in reset sat 9.4 mV from VOCM, against 10 mV allowed.

## Cause

The reference load and its cascode share the load's Vsg, 0.42 V fast but 0.37 V slow. With the reference load held at the core's 0.23 V the cascode keeps 0.14 V in slow mode, under its vdss plus 50 mV. The first cascode-gate bias drew its current through uncascoded NMOS legs whose drains sat 0.5 to 0.9 V, and NMOS DIBL raised the drop on its resistor by 15 to 50 %.

## Fix

In the first cut the cascode-gate replica carried the reference current of the active mode, and a slow-only leg set the resistor drop to 0.23 V fast and 0.19 V slow (signoff run signoff/pemcas.toml, commit 8967556, tt, schematic). With the margin levels of the boosted design that scheme left the cascode at 0.3 mV at ss_hot fast. The reference cascode now sits on VCP itself at the core cascode's density, so the reference load works at the core load's own Vds, and its drain hangs 80 mV under VBP through 80 kohm carrying 1 uA of IREF, which enters and leaves the node so the reference current is unchanged. The cascode keeps more than 60 mV at tt and at both slow corners in both modes (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
