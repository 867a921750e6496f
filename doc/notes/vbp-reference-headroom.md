# VBP reference cascode short of headroom in slow mode

## Failure

The cascode of the VBP reference (xmprc) sat at -46 mV of margin in slow mode at tt. Without that cascode the reference diode worked at 0.42 V against the core load's 0.23 V, and the output common mode in reset sat 9.4 mV from VOCM, against 10 mV allowed.

## Cause

The reference load and its cascode share the load's Vsg, 0.42 V fast but 0.37 V slow. With the reference load held at the core's 0.23 V the cascode keeps 0.14 V in slow mode, under its vdss plus 50 mV. The first cascode-gate bias drew its current through uncascoded NMOS legs whose drains sat 0.5 to 0.9 V, and NMOS DIBL raised the drop on its resistor by 15 to 50 %.

## Fix

The cascode-gate replica carries the reference current of the active mode, its NMOS legs are cascoded, and a slow-only leg sets the resistor drop to 0.23 V fast and 0.19 V slow. The smaller slow drop costs about 1.4 % on the fixed loads. The xmprc margin is 55.8 mV slow and above 60 mV fast at tt, and the output common-mode error in reset is 1.9 mV (signoff run signoff/pemcas.toml, commit 8967556, tt, schematic).
