# Sample after a clipping overload

## Failure

The settle bench drives the stage with a clipping overload (the source stepped 0.3 V a side), resets it for the normal 100 ns and then applies the normal 62.5 mV step a side. The final value of that step is compared with the same step taken earlier in the run without the overload. The row overload_recovery allows 0.1 %. `signoff sim signoff/pemcas.toml settle --samples 0 -j 2` at commit e7cab5d, with the core and the CMFB amplifier extracted, gives the errors in the following table.

| Corner | Fast mode | Slow mode |
|---|---|---|
| tt | 0.0009 % | 0.0011 % |
| ss_cold | 0.674 % | 0.559 % |
| ss_hot | 0.0005 % | 0.0013 % |
| ff_cold | 0.0006 % | 3.08 % |
| ff_hot | 0.0014 % | 0.054 % |

The overload lasts a quarter of the amplify phase, 100 ns in fast mode and 400 ns in slow mode, to keep the bench short. A full 400 ns overload at ss_cold in fast mode gives 0.629 % against 0.674 % for the short one (`signoff sim signoff/pemcas.toml settle --corner ss_cold --samples 0 -j 2 --at tover=400n` at commit 7b46dd5), so the short overload does not understate the error there.

The 0.3 V differential output step from reset settles within the limits at every corner in the same run, in 18.4 to 31.4 ns in fast mode and 44.2 to 71.2 ns in slow mode, with the worst at ss_hot, so settling_full_swing_fast and settling_full_swing_slow are met.

## Cause

At ss_cold the error matches the 0.57 % that the first release showed in fast mode, which the Pemcas architecture, section 12.3, lays on the slow bias lines VDN and VCP that the overload kicks. The run in fast mode, repeated with those nodes saved, points at the reset instead. At the end of the reset after the overload the booster outputs, the input drains and VDN are back within 1 mV of their levels in the first reset, and TAIL and VCP sit 3 and 7 mV low, which moves both sides alike. The outputs, though, still differ by 0.9 mV, and the summing nodes by 0.3 mV, after the output short and the summing-node switches of the stage have discharged 0.87 V and 85 mV of differential voltage for 100 ns. Held on Cf and Cs, those two residues add up to about 1.9 mV of output, against the 1.7 mV (0.67 %) that the phase ends short. The reset switches of the stage were sized for the summing-node kick of a normal step, so an overload leaves them a residue of 1 to 4 thousandths of the voltage that they short.

At ff_cold in slow mode the error comes from the booster on the OUTP side. The overload drives its output to 1.30 V, near VDD, and at the end of the 100 ns reset the input drain on that side (dinp) still sits 122 mV above its 0.358 V, with the booster output at 0.74 V against 0.61 V. Both are back within 100 ns after the reset, but the summing node floats by then, so the drain's return couples charge through the input device's gate-drain capacitance into the sample. At the end of the phase the OTA's inner nodes match those of the first step within 0.2 mV, while OUTP sits 7.9 mV low and OUTN 0.2 mV low. These figures, and those at ss_cold, come from the ff_cold slow and ss_cold fast runs of the command above, run again with ngspice on copies of their decks that save the inner nodes.

## Fix

The reset gates of the stage were doubled on the summing nodes (32 um by 0.25 um PMOS, 8 um by 0.13 um NMOS) and quadrupled on the output short (64 um by 0.13 um PMOS, 32 um by 0.13 um NMOS), so that an overload's residue falls under 0.05 mV within the 100 ns reset at ss_cold. The gates are part of the application circuit, and their added capacitance on the summing nodes counts in the feedback factor. With them `signoff sim signoff/pemcas.toml settle --corner ss_cold --samples 0 --at fast=1 -j 1` and the same at ss_cold and ff_cold with fast=0, at commit ec25764 with the new gates, give 0.0008 % at ss_cold fast and 0.004 % at ss_cold slow, while fast settling at ss_cold is 24.0 ns and the closed gain 1.9979.

At ff_cold in slow mode the error stays at 3.7 %, because it comes from the booster and not from the reset. A fix needs the booster output held off the rail during an overload, which changes the drawn core, and is not part of this change. The row stands in signoff/pending with that figure.
