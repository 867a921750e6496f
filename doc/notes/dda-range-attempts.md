# Widening the CMFB difference pairs

## Failure

The CMFB difference pairs of the first release were plain pairs of 9 um over 0.5 um, in moderate inversion in fast mode (gm/Id near 25 at ss, -20 C) and in weak inversion in slow mode (gm/Id near 33). Pemcas architecture budgets 15 mV of output common-mode shift at ±0.15 V a side under the 3-sigma mismatch demand (section 4, Headroom budget). On the schematics the 40 samples of output_swing_mismatch at ss_cold miss that budget by a factor of 3 in fast mode and 5 in slow mode, and three samples in each mode miss the 0.6 Vpp swing, so the row itself reads 0.925 against 0.95 on the schematic, while the extracted release run held 40 of 40.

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

## Attempt 4: two pair sets scaled with MODE by width

The CMFB got a slow and a fast set of 10:1 doublets (Pemcas architecture, section 12.2). The tail block hands over two currents instead of one: ICM, 0.3 uA from the IREF fingers in both modes, and ICMF, 0.8 uA from the NGF fingers in fast mode only. Each set has its own reference loop as before (replica pair device on VOCM, replica tail, the PMOS and NMOS turn-round at a tenth, follower and rppd chain), so the slow set carries the same current in both modes and the fast set adds 8/3 of it in fast mode. Both sets run at the density of attempt 2 in fast mode (about 0.39 uA per um of pair width at balance), with fingers of 0.55 um (slow, later 1.1 by 1 um, see below) and 1.45 um (fast), so the pairs keep one linear range in both modes. The VCMFB diode stays whole. Each half tail stands at 3 to 1 against its replica where 37 to 12 balances the loads, and ICM and ICMF are trimmed by the width of their output fingers in the tail block.

### Idle fast set at ss, -20 C

In slow mode the fast reference loop first rested at zero current. Its nodes (ICMF, the fast half tails, the replica's nodes) were then held by leakage alone, and at ss_cold every slow run of the swing bench failed: the operating points converged, but the sweep at reltol 1e-6 stopped with "timestep too small" at its sixth point (`signoff sim signoff/pemcas.toml swing --corner ss_cold --schematic --samples 10 -j 2` on commit aa582a5). tt and ss_hot converged. A clamp of ICMF to VSS in the tail block did not help, because the half tails and the replica still floated. The fix is a bleed: a PMOS of 1 by 40 um on the slow loop's diode feeds ICMF in both modes, so that in slow mode the fast set idles at a few percent of its current, and the trims of ICM and ICMF take it into account. The gain bench excuses two devices in slow mode only (pemcas/post.py, EXCUSED_SLOW), the ICMF mirror's diode, which carries no current then, and the fast reference's NMOS diode, which carries only the bleed's trickle.

### Figures

On the schematics at commit 5a81027 (with an earlier bleed of 0.3 by 20 um), `signoff sim signoff/pemcas.toml swing --corner ss_cold --schematic --samples 10 -j 2` gave the following shift over the samples that ran. One sample per mode gave no value, at the first points of the sweep as in attempts 1 and 3.

| Figure | Slow mode, 9 samples | Fast mode, 9 samples |
|---|---|---|
| shift at nominal | 2.27 mV | 2.95 mV |
| shift, mean | 4.50 mV | 4.59 mV |
| shift, sigma | 2.11 mV | 1.52 mV |
| shift, worst | 9.03 mV | 7.07 mV |
| shift, mean + 3 sigma | 10.84 mV | 9.14 mV |

With the core and the CMFB extracted and the tail and bias blocks schematic, `signoff sim signoff/pemcas.toml swing --corner ss_cold -j 2` at commit c7a9b8e gave the following figures over the 40 samples of each mode, every run with a value.

| Figure | Slow mode | Fast mode |
|---|---|---|
| shift at nominal | 2.32 mV | 2.97 mV |
| shift, mean | 6.12 mV | 4.30 mV |
| shift, sigma | 2.59 mV | 1.07 mV |
| shift, worst | 15.07 mV | 6.78 mV |
| shift, mean + 3 sigma | 13.89 mV | 7.51 mV |
| samples reaching 0.6 Vpp | 40 of 40 | 40 of 40 |
| least swing | 0.733 Vpp | 0.749 Vpp |

The row cm_shift (mean + 3 sigma of swing.cm_shift_swing_mv, 40 samples at ss_cold, both modes, at most 15 mV) is met in both modes. At the same commit the loop bench, `signoff sim signoff/pemcas.toml loop --samples 0 -j 2`, gives cm_pm_deg of at least 73.9 degrees over the five corners (ff_hot, slow), 74.6 and 81.0 degrees at ff_cold and 80.2 and 86.3 degrees at ss_hot (slow, fast), with the CM loop gain at low frequency between 12.4 and 14.1 dB where the plain pairs gave 22 dB. The loop bench measures no second pole. Taken as a two-pole loop, 73.9 degrees puts fc/fp near tan(16.1 degrees), 0.29, against the limit of 0.85. `signoff sim signoff/pemcas.toml settle --corner ss_hot --samples 0 -j 2` settles in 29.7 ns fast and 70.2 ns slow, against 29.1 and 69.3 ns before.

### Offset of the slow set at ss, 85 C

With the slow set on 0.55 by 0.5 um fingers, `signoff sim signoff/pemcas.toml gain --corner ss_cold,ss_hot -j 2` at commit c7a9b8e (core and CMFB extracted) gave mismatch_yield of 1 and 1 at ss_cold but 0.925 (37 of 40) in slow mode and 0.975 in fast mode at ss_hot, against 0.95. Every failing sample has the PMOS cascode on an output (gate VCP) at 35 to 45 mV above vdss, so the output common mode sits high there. In slow mode the slow set runs alone, and its narrow single-finger devices of 0.275 um2 give each doublet several mV of offset, which moves the output common mode one for one, while the plain pairs of 4.5 um2 fingers gave about half as much. The slow set's fingers became 1.1 by 1 um at the same W/L and density, with the replica pair alike. At commit 660ae77 the same bench at ss_hot gives 0.95 (38 of 40, samples 27 and 32 at 37.6 and 37.3 mV) in slow mode and 1 in fast mode, so the row is met at its limit in slow mode.

`signoff sim signoff/pemcas.toml swing --corner ss_cold --at fast=0 -j 2` at commit 660ae77 gives 14.46 mV at mean + 3 sigma over 39 samples in slow mode (6.12 mean, 2.78 sigma, 14.29 worst, least swing 0.729 Vpp). Sample 5 gives no value: its operating points converge, but the sweep stops at its first point at reltol 1e-6 with "timestep too small, trouble with node iref", as in attempts 1 and 3, so cm_shift and output_swing_mismatch read not measured at that commit and stand in signoff/pending. Fast mode was not rerun at 660ae77.

## Attempt 4 with the other blocks of the step, taken out

Attempt 4 was measured on its own branch, with the bias generator and the tail mirror of the release. Merged with the faster bias lines, the corner margins and the MODE input of the same step, the whole sign-off run (`signoff run signoff/pemcas.toml -j 6` at commit 4240527, core and CMFB extracted) gave the figures in the following table for the rows that the CMFB moves.

| Row | Slow mode | Fast mode |
|---|---|---|
| cm_shift at ss_cold, mean + 3 sigma | 16.5 mV | 9.4 mV |
| mismatch_yield at ss_hot | 0.9 | 0.95 |
| saturation_spread at ss_hot, mean - 3 sigma | 33.7 mV | 47.1 mV |
| cm_phase_margin, least over the corners | 71.3 deg (ff_cold) | 75.2 deg (ff_cold) |
| startup_state, largest over the corners | 9.0 mV (ff_cold, fast mode only) | |

The failing samples of mismatch_yield (16, 34, 11 and 5 in slow mode at ss_hot) have both NMOS cascodes 28 to 45 mV above vdss where the nominal run has 88.9 mV, so the output common mode of those samples sits up to 61 mV low. The spread comes from the CMFB, whose two doublet sets keep the linear range but give about a third of the release pairs' CM transconductance at balance (13 dB of CM loop gain against 22 dB), and whose narrow devices add their offset to the output common mode one for one. At ss, 85 C the output window is only about 54 mV wide beyond the margins (Pemcas architecture, section 4), so mismatch_yield, a binding row of the specification that the release met, was lost. Attempt 4 was therefore taken out again and the CMFB is the release's single set of plain pairs, drawn as in the release. cm_shift stands in signoff/pending.

## Result

No attempt so far meets cm_shift without costing a binding row. Attempt 4 shows that scaling the pairs with MODE by width holds the shift within 15 mV in both modes, and that the doublets must keep the release pairs' CM transconductance at balance, as the Pemcas architecture, section 12.2, asks, and must use devices large enough that their offset does not move the output common mode. Both mean more CMFB current, and a larger controlled share of the load to hold k, which the next attempt must budget (Pemcas architecture, section 12.10).

## Result of attempts 1 to 3

None of attempts 1 to 3 met the 15 mV budget at 3 sigma in both modes, so none was kept, and pemcas_cmfb stayed as drawn until attempt 4. The best is attempt 2, the 10:1 doublet, with a mean + 3 sigma of 31.4 mV in slow mode and 9.3 mV in fast mode (worst 27.8 and 8.6 mV) at ss_cold, against 79.8 and 45.1 mV for the present pairs. Every widened pair also cured the three samples per mode in which the present pairs miss 0.6 Vpp on the schematic, though attempt 1 lost another. The slow-mode budget needs either less static demand or more CM transconductance at balance, which with k fixed means more CMFB tail current. With the tail current and k kept, the integral of the transconductance sets how far the shift and the centre error can be traded.
