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

The overload lasts a quarter of the amplify phase, 100 ns in fast mode and 400 ns in slow mode, to keep the bench short. A full 400 ns overload at ss_cold in fast mode gives 0.629 % against 0.674 % for the short one (`signoff sim signoff/pemcas.toml settle --corner ss_cold --samples 0 -j 2 --at tover=400n` at commit e7cab5d with the overload length printed), so the short overload does not understate the error there.

The 0.3 V differential output step from reset settles within the limits at every corner in the same run, in 18.4 to 31.4 ns in fast mode and 44.2 to 71.2 ns in slow mode, with the worst at ss_hot, so settling_full_swing_fast and settling_full_swing_slow are met.

## Cause

At ss_cold the error matches the 0.57 % that the first release showed in fast mode, which the Pemcas architecture, section 12.3, lays on the slow bias lines VDN and VCP that the overload kicks. At ff_cold in slow mode the error does not decay during the 1.6 us amplify phase. The differential output after the overload stays 7.7 mV under the first step's 0.2498 V from 400 ns to the end of the phase, and the outputs still differ by 1.7 mV at the end of the reset, against 0.003 mV before the overload. A state that the overload leaves in the OTA and that the reset does not clear is therefore suspected, for example a booster whose output reached its rail. This has not been isolated in a run.

## Fix

No fix is part of this change. The bias lines of section 12.3, which shed a kick within 25 ns, are the planned fix for ss_cold, and the row stands in signoff/pending with the figures above until its run meets 0.1 % at every corner in both modes.
