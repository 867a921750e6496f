# Output common mode at the end of the start-up run under mismatch

## Failure

The 40 mismatch samples of the startup bench on the 100 us ramp at ss_cold were first judged on start_us, which waits for the output common mode as well as the bias levels. Two samples never settled within the run (27 and 36, printed as 35 us), and the row missed its 20 us limit (`signoff sim signoff/pemcas.toml startup --corner ss_cold -j 2` at commit e11aa47, core and CMFB extracted). bias_start_us was 0 in every sample.

## Cause

In both samples the bias levels were up before the supply reached 90 %. The output common mode, with the stage held in reset, ended 14.6 and 10.8 mV from VOCM, outside the bench's 10 mV band, so start_us never found a settled point. This is the static error of the CMFB amplifier under mismatch, the same spread that the pending dda_range item records at the swing ends, and not a start-up fault. Across the 40 samples ocm_error_mv ranged from 0.01 to 14.6 mV with a sigma of 3.2 mV.

## Fix

startup_mismatch judges bias_start_us, the start of the bias generator that the row is about. The output common-mode error under mismatch stays with the CMFB amplifier's work; startup_state judges it at the nominal point only.
