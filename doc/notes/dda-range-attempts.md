# Widening the CMFB difference pairs

## Failure

The CMFB difference pairs are plain pairs of 9 um over 0.5 um, in moderate inversion in fast mode (gm/Id near 25 at ss, -20 C) and in weak inversion in slow mode (gm/Id near 33). Pemcas architecture budgets 15 mV of output common-mode shift at ±0.15 V a side under the 3-sigma mismatch demand (section 4, Headroom budget). On the schematics the 40 samples of output_swing_mismatch at ss_cold miss that budget by a factor of 3 in fast mode and 5 in slow mode, and three samples in each mode miss the 0.6 Vpp swing, so the row itself reads 0.925 against 0.95 on the schematic, while the extracted release run held 40 of 40.

The figures of the present CMFB, which every attempt below is compared with, are given in the following table. They come from `signoff sim signoff/pemcas.toml swing --corner ss_cold --schematic -j 3`, which runs the row's 40 samples in both modes, at commit 120fcc3. The attempts change only the CMFB amplifier, and each sample keeps its draws in the rest of the OTA, as its input offset shows to 1 uV. The shift is cm_shift_swing_mv of each sample, and the centre is the output common mode at vod = 0.

| Figure | Slow mode | Fast mode |
|---|---|---|
| shift, mean | 26.3 mV | 15.0 mV |
| shift, sigma | 17.8 mV | 10.0 mV |
| shift, worst | 64.0 mV | 39.0 mV |
| shift, mean + 3 sigma | 79.8 mV | 45.1 mV |
| centre, sigma | 8.6 mV | 5.8 mV |
| samples reaching 0.6 Vpp | 37 of 40 | 37 of 40 |
| least swing | 0.132 Vpp | 0.193 Vpp |

At the same commit the loop bench at ff_cold gives cm_pm_deg of 52.6 in slow mode and 64.3 in fast mode, with 23.9 and 21.7 dB of CM loop gain at low frequency. The gain bench at ss_cold gives 79.8 and 71.7 dB with sat_margin_mv of 58.9 and 57.7, and the startup bench at ss_cold gives an ocm_error_mv of 1.3 (each with `--schematic --samples 0 -j 3`).

## Cause

The shift is even in vod and grows towards the swing ends in every sample. The centre error is the static CMFB demand under mismatch divided by the CM transconductance at balance, and at the swing ends the same demand meets the pairs' transconductance at ±0.15 V, which is 2.4 % of that at balance in slow mode and 6.4 % in fast mode. A DC sweep of pemcas_cmfb alone at ss_cold, with VOCM at 0.609 V and ICM fed with the 0.27 uA (slow) and 0.99 uA (fast) that it carries in the stage, gives these ratios and the tail-node levels quoted below. That sweep is not one of the project's benches. In the three samples per mode that miss 0.6 Vpp, the incremental gain falls below 55 dB on one side between 0.013 and 0.18 V of vod from balance. Each of them reaches at least 0.73 Vpp with any of the widened pairs below, so the steepening CM correction is the likely cause.

Widening has a fixed price. The integral of a pair's transconductance over its input is its tail current, so with the tail current and the diode ratio k kept, a flatter pair has less CM transconductance at balance, and the centre error under the same demand grows by the same ratio. By that integral, a pair flat over ±0.15 V plus its own centre error would have a 3-sigma centre error near 0.1 V in slow mode, which puts a swing end outside the output window at ss, -20 C (Pemcas architecture, section 4).

## Attempt 1: 4:1 doublet

Each pair became two cross-coupled sub-pairs on half the tail each, a 4:1 and a 1:4 pair of 1.8 um fingers. On OUTP (and on OUTN likewise) one sub-pair has 7.2 um in 4 fingers against 1.8 um on VOCM, and the other 1.8 um against 7.2 um. Each pair tail of 74 fingers became two halves of 37. The total pair width stays 18 um, the length stays 0.5 um and the drains and diodes are unchanged, so 8 pair devices of 20 fingers stand where there were 4 of 8.

The run was at commit 5130f3f, with the same four commands. Each attempt ran at its own commit of pemcas_cmfb.sp, which the next commit reverts. The shift over the 40 samples is given in the following table.

| Figure | Slow mode | Fast mode |
|---|---|---|
| shift, mean | 19.3 mV | 9.4 mV |
| shift, sigma | 12.8 mV | 6.5 mV |
| shift, worst | 48.9 mV | 24.5 mV |
| shift, mean + 3 sigma | 57.6 mV | 28.9 mV |
| centre, sigma | 13.3 mV | 9.6 mV |
| samples reaching 0.6 Vpp | 39 of 40 | 39 of 39 measured |

The loop gives cm_pm_deg 61.9 and 76.7, the gain bench 79.8 and 71.7 dB with sat_margin_mv 58.9 and 57.7, and ocm_error_mv is 3.9. Fast sample 31 gave no value. Its operating points converged but the first point of the swing sweep, at reltol 1e-6, did not, so the row reads not measured. The same run with reltol 1e-5 in the sweep gives 9.9 mV and a passing swing, outside the sign-off. At the lowest output the narrow VOCM device carries a whole half tail, so the tail node there falls from 0.194 to 0.141 V in fast mode, 44 mV above the tail's vdss of 97 mV, in the sweep of the block alone.

The attempt failed. The CM transconductance at balance fell to 64 % in both modes and the shift dropped by only 28 % in slow mode and 36 % in fast mode, because the centre error spread 1.5 to 1.7 times wider and moved the pairs further out along their curves. Slow sample 17 fell to 0.490 Vpp, against 0.865 Vpp with the present pairs.

## Attempt 2: 10:1 doublet of 2 um fingers

The doublet of attempt 1 was rebuilt at 10:1 with 2 um fingers. On each side one sub-pair has 20 um in 10 fingers against 2 um on VOCM, and the other 2 um against 20 um, on the same halves of the tail. Each pair then has 44 um of gate, 22 fingers, and the CMFB has 44 pair fingers where it had 8. The wider fingers keep the narrow device's density at the lowest output near that of attempt 1.

The run was at commit 1090a3a. The shift over the 40 samples is given in the following table.

| Figure | Slow mode | Fast mode |
|---|---|---|
| shift, mean | 11.0 mV | 4.6 mV |
| shift, sigma | 6.8 mV | 1.6 mV |
| shift, worst | 27.8 mV | 8.6 mV |
| shift, mean + 3 sigma | 31.4 mV | 9.3 mV |
| centre, sigma | 21.1 mV | 14.1 mV |
| centre, range | 565 to 659 mV | 580 to 630 mV |
| samples reaching 0.6 Vpp | 40 of 40 | 39 of 39 measured |
| least swing | 0.603 Vpp | 0.760 Vpp |

The loop gives cm_pm_deg 71.4 and 80.8, with the CM loop gain at low frequency down to 15.4 and 14.1 dB. The gain bench gives 79.8 and 71.7 dB with sat_margin_mv 59.0 and 57.7, and ocm_error_mv is 0.1. Fast sample 25 failed as in attempt 1, at the sweep's first point, and gives 1.9 mV with reltol 1e-5. The tail node at the lowest output sits at 0.152 V in fast mode, 55 mV above vdss.

The attempt met the budget in fast mode and failed it in slow mode by a factor of 2. The CM transconductance at balance is 37 % of the present one in slow mode, so the centre error spreads 2.4 times wider, and the least swing of 0.603 Vpp shows that the window has no room left for a wider centre.

## Attempt 3: rppd source degeneration

Each pair tail was split into two halves of 37 fingers, one under each pair device, and 100 squares of rppd (1 um by 100 um, about 26 kOhm typical and 28.6 kOhm at res wcs, the resistor corner of ss_cold) joined the two sources. The pair devices stay 9 um over 0.5 um in 2 fingers.

The run was at commit 0f1b376. Ten of the 80 runs gave no value, 3 in slow and 7 in fast mode, each with converged operating points and an unconverged first sweep point. The figures of the measured samples are given in the following table.

| Figure | Slow mode, 37 samples | Fast mode, 33 samples |
|---|---|---|
| shift, mean | 10.6 mV | 0.85 mV |
| shift, sigma | 8.4 mV | 0.64 mV |
| shift, worst | 35.3 mV | 2.6 mV |
| shift, mean + 3 sigma | 35.9 mV | 2.8 mV |
| centre, sigma | 18.6 mV | 23.3 mV |
| centre, range | 571 to 655 mV | 555 to 636 mV |
| samples reaching 0.6 Vpp | 37 of 37 | 33 of 33 |

With reltol 1e-5 in the sweep, 8 of the 10 runs complete, and with them the mean + 3 sigma is 35.4 mV in slow mode and 2.7 mV in fast mode. The loop gives cm_pm_deg 65.5 and 84.9, but the CM loop gain at low frequency is only 17.9 and 9.9 dB. The gain bench gives 79.8 and 71.8 dB with sat_margin_mv 58.9 and 57.5, and ocm_error_mv is 5.6.

The attempt failed. One resistor cannot serve both modes, whose tail currents differ by 3.6. In fast mode the 16.7 uA tail drops 0.24 V across the resistor at full steering, so the pair is linear well past ±0.15 V but keeps only 23 % of its CM transconductance at balance. In slow mode the 4.7 uA tail drops only 67 mV, and the shift stays near that of attempt 2. The headroom that the design review finds in row R5 returns in fast mode: each half tail follows its own gate, so at the lowest output it sits at 0.112 V, 15 mV above vdss, before a centre error of up to 49 mV lowers it further.

## Result

No attempt meets the 15 mV budget at 3 sigma in both modes, so no widened CMFB is kept, and pemcas_cmfb stays as drawn. The best is attempt 2, the 10:1 doublet, with a mean + 3 sigma of 31.4 mV in slow mode and 9.3 mV in fast mode (worst 27.8 and 8.6 mV) at ss_cold, against 79.8 and 45.1 mV for the present pairs. Every widened pair also cured the three samples per mode in which the present pairs miss 0.6 Vpp on the schematic, though attempt 1 lost another. The slow-mode budget needs either less static demand or more CM transconductance at balance, which with k fixed means more CMFB tail current. With the tail current and k kept, the integral of the transconductance sets how far the shift and the centre error can be traded.
