# Bias generator margins at the slow corners and at ff, 85 C

## Failure

The gain bench at the five corners (`signoff sim signoff/pemcas.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` at commit 9295190, core and CMFB extracted) gave the following margins of the bias generator's devices and levels, in mV above vdss.

| Item | ss_cold fast | ss_hot fast | ff_hot fast | ff_hot slow |
|---|---|---|---|---|
| tail level (xtail.xmts) | 57.7 | 55.2 | 59.4 | 58.9 |
| xbias.xmhs, follower sink | | | -28.0 | -14.2 |
| xbias.xmft, tail follower twin | | | 7.0 | -49.1 |
| xbias.xmlnd, LEG replica diode | | | 32.3 | -12.8 |
| xbias.xmrt, tail reference diode | | | 45.7 | 45.7 |

## Cause

The tail level sat 4.8 mV under its vdss + 60 mV target at ss_hot, a plain shortfall of the xrtail string.

At ff, 85 C the NMOS threshold is lowest, and a device in weak inversion at a few tenths of a uA a square has a Vgs of only 0.11 to 0.17 V, while its vdss never falls below about 0.13 V. Every diode at that density, and every device whose Vds is such a Vgs, is therefore short. xmhs sat at the Vgs of the shunt xmht, xmrt and xmlnd are diodes, and xmft had only the follower's and the shunt's Vgs less the tail level. Longer devices do not help, because the kit's halo implant gives shorter devices the higher threshold. At 0.1 uA a square and ff, 85 C, single-device runs give a diode margin of -16 mV at L = 1 um, -57 mV at 10 um and +60 mV at 0.25 um.

## Fixes

The results of the same command at commit c377c8b (core and CMFB extracted) are given in the following table, in mV above vdss.

| Item | ss_cold fast | ss_hot fast | ff_hot fast | ff_hot slow |
|---|---|---|---|---|
| tail level | 63.0 | 60.8 | 63.7 | 67.9 |
| input level (input pair) | 68.6 | 67.0 | 84.0 | 98.4 |
| load level (PMOS load) | 64.0 | 65.2 | 85.7 | 104.9 |
| xbias.xmft | | | 13.8 | 24.2 |
| xbias.xmlnd | | | 32.3 | -12.8 |
| xbias.xmrt | | | 57.7 | 57.7 |

The changes are these.
1. xrtail is 113.6 um a segment, so the tail level lies 60.8 mV above vdss at ss_hot and 63.0 mV at ss_cold in fast mode.
2. xmhs is gone. The tail follower works into 130 kohm of rppd (xrhs), which has no saturation to lose.
3. xmrt and xmft are 10 um by 2 um, about 1.5 times denser, which brings the diode to 57.7 mV.
4. The follower xmhf is 0.5 um by 0.25 um, whose halo threshold lifts xmft's drain.
5. The PMOS line of the mixed margin current (xmxq, xmst, xmbt, xmsd, xmso) runs at W/L of 4 (32 um by 8 um), so that xmbt keeps its margin under the higher tailshunt at ss, -20 C.
6. The load follower's level shift xmhg is 128 um wide (was 64 um). The sink xmbl sits at VDD less the Vsg of xmhl and xmhg, which are largest at ss, -20 C, and it was the least device in 24 of 40 mismatch samples there, which left saturation_spread at 49.56 mV in fast mode (`signoff sim signoff/pemcas.toml gain --corner ss_cold,ss_hot -j 2` at commit 7403add, core and CMFB extracted). It now keeps 79 mV nominal at ss_cold in fast mode, and xmfl, which gives up the same Vds, keeps 111 mV or more at every corner.

The VDN string was trimmed from 125 to 121.3 um a segment in two steps, once for the new PMOS line and once for the VDN follower of the bias-line note. The input level keeps the 67 to 69 mV in fast mode at the slow corners that the input pair needs under the boosters' offset. The OCM string went to 122.5 um with it.

## Margins under mismatch

The least saturation margin over 40 samples at the slow corners is given in the following table, in mV, as mean less 3 sigma, with the smallest sample in parentheses. mismatch_yield was 1 (40 of 40) at every point.

| Run | ss_cold fast | ss_cold slow | ss_hot fast | ss_hot slow |
|---|---|---|---|---|
| commit 7403add, core and CMFB extracted | 49.6 (50.3) | 58.3 (60.8) | 51.2 (53.1) | 58.6 (60.8) |
| commit c377c8b, core and CMFB extracted | 52.9 (54.4) | 58.3 (60.8) | | |
| commit c377c8b, every block schematic | | | 52.8 (53.9) | 58.3 (59.7) |
| commit 6592f07, every block schematic | 54.7 (55.3) | 57.6 (58.0) | 52.4 (52.9) | 58.9 (59.7) |

The runs are `signoff sim signoff/pemcas.toml gain --corner ss_cold,ss_hot -j 2`, `signoff sim signoff/pemcas.toml gain --corner ss_cold -j 1` and `signoff sim signoff/pemcas.toml gain --corner ss_hot --schematic -j 1`. The change from 7403add to c377c8b touches only the load follower, whose devices keep more than 190 mV at ss_hot. At ss_cold in fast mode the least device is now the tail (18 samples) or a core device, and at ss_hot the tail. The run at commit 6592f07 is `signoff sim signoff/pemcas.toml gain --corner ss_cold,ss_hot -j 2 --schematic`, and mismatch_yield stays 1 at all four points. In fast mode at ss_hot the least device is the tail (22 samples), xtail.xmskc (6 samples, with its larger drop on xrss) or a core device. xbias.xmft is the least device in at most 6 samples at any point.

## Attempts on xmft

The tail follower's drain node tailshunt sits at the follower's Vgs plus the shunt's Vgs. Both are NMOS thresholds, so tailshunt moves by about 0.5 V between ff, 85 C and ss, -20 C, while xmft needs it high at ff_hot and xmbt needs it low at ss_cold. Each attempt below is a scratch copy of the circuit on its way to commit c1873e4, with xmhs already replaced by xrhs and the named sizes, simulated with `signoff sim signoff/pemcas.toml gain --corner ss_cold,ff_hot,ss_hot --samples 0 -j 1 --schematic` (fast mode, mV above vdss).

| Attempt | xmhf | xmrt, xmft | PMOS line | xmft at ff_hot | xmbt at ss_cold |
|---|---|---|---|---|---|
| 1 | 1 um by 0.5 um | 12 um by 2 um | 16 um by 16 um | -37 | 125 |
| 2 | 0.5 um by 0.25 um | 12 um by 2 um | 16 um by 16 um | 12 | 45 |
| 3 | 0.5 um by 0.25 um | 8 um by 2 um | 32 um by 8 um | 3 | 119 |
| 4 | 0.3 um by 0.25 um | 8 um by 2 um | 32 um by 8 um | 26 | 79 |
| 5 | 0.2 um by 0.25 um | 10 um by 2 um | 32 um by 8 um | 49 | 47 |
| 6 | 0.15 um by 0.25 um | 10 um by 2 um | 32 um by 8 um | 46 | 33 |

No size clears both ends, and a follower as narrow as attempt 5 adds a large Vgs mismatch to tailshunt at ss_cold, where saturation_spread judges the margin. The design keeps attempt 3's follower with attempt 5's twins, which holds xmbt clear at the slow corners and leaves xmft at 13.8 mV (fast) and 24.2 mV (slow) at ff_hot. A fix needs a follower whose level shift does not carry two thresholds, for example a PMOS shunt that feeds tail from VDD against a fixed sink.

Attempts 7 to 11 take that route. The NMOS shunt xmht and its follower are removed, the sinks on legn (xmki) grow from 21 to 48 fingers so that they take more than the replica and xmft together in slow mode at ss_cold, and a PMOS xmpt on tailshunt feeds the rest of the current into tail from VDD. Each is a scratch copy of commit c7163e2, simulated with `signoff sim signoff/pemcas.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1 --schematic`, except attempt 11, which is commit 6592f07 run the same way. The figures are given in the following table, in mV above vdss, with xmft's lower mode at ff_hot and the tail level in fast mode at the slow corners.

| Attempt | Change | xmft at ff_hot | tail level, ss_cold fast | tail level, ss_hot fast | least other bias device |
|---|---|---|---|---|---|
| 7 | xmpt 8 um by 1 um, xmft's drain on tailshunt | 456 | 56.6 | 57.4 | none under 60 |
| 8 | xmft cascoded by xmfc, a twin of xmdr on vdnref, xmpt 32 um | 82.4 | 51.7 | 54.2 | xmfc 67.6, ss_hot fast |
| 9 | as 8, a third of the flat current on the string (xmtc), xrtail 110.2 um | 79.5 | 60.3 | 59.3 | xmfc 66.7, ss_hot fast |
| 10 | as 9, xmpt 64 um | 80.8 | 60.3 | 59.4 | xmbt 50.5, ff_hot slow |
| 11 | as 9, xmpt 44 um, xrtail 110.7 um | 79.2 | 60.9 | 60.1 | xmbt 67.6, ff_hot slow |

In attempt 7 xmft works at 0.36 to 0.75 V of Vds against the 0.2 to 0.32 V of its twin xmrt, and the shunt current, which MODE scales, moves that Vds, so the tail level fell by 6.4 mV in fast mode at ss_cold and its two modes drifted 5.4 to 8.9 mV apart. The cascode of attempt 8 holds xmft's drain at the VDN string level in both modes, which brings the modes back to 2.7 to 4.7 mV apart, but the level then fell more at -20 C than at 85 C. The flat current of attempt 9 falls with temperature and restores the lift at -20 C. xmpt's width sets tailshunt between xmfc's margin in fast mode at ss_hot and xmbt's in slow mode at ff_hot, which attempt 11 balances. Its tail level lies at vdss + 60.9 and 63.6 mV at ss_cold and vdss + 60.1 and 64.8 mV at ss_hot (fast, slow). The shunt xmpt draws 12.8 uA at tt and 17.9 uA at ff_hot in fast mode, and 1.9 and 3.7 uA in slow mode, in place of the 1.6 uA and 1.0 uA of the old follower xmhf.

## Other rows after the change

The settle and startup benches at ss_cold and ff_hot, and the bias_ramp bench at the same corners, were run at commit 6592f07 with the core and CMFB extracted (`signoff sim signoff/pemcas.toml settle startup --corner ss_cold,ff_hot --samples 0 -j 2` and `signoff sim signoff/pemcas.toml bias_ramp --corner ss_cold,ff_hot --samples 0 -j 2`). Their figures are given in the following table.

| Figure | ss_cold slow | ss_cold fast | ff_hot slow | ff_hot fast |
|---|---|---|---|---|
| settling to 0.1 %, 0.25 V step | 56.3 ns | 23.4 ns | 50.7 ns | 21.8 ns |
| settling to 0.1 %, 0.3 V step from reset | 56.9 ns | 23.7 ns | 50.9 ns | 21.9 ns |
| overload recovery error | 0.727 % | 0.870 % | 0.054 % | 0.0002 % |
| bias start-up, 1 us ramp | 8.15 us | | 3.41 us | |
| bias core start on the 1 ms ramp | 0.735 V | | 0.545 V | |

Every locked row of these benches that was met before is still met. The overload recovery error at ss_cold grew from 0.672 % (fast) and 0.702 % (slow), which the bias-line note traces to both changes.

## VBP reference cascode

xtail.xmprc, the replica of the core's PMOS cascode under the VBP reference load, was -25.4 mV in slow mode at ff_hot. Its drain sits under VBP by the drop of an IREF copy on xrss, and its Vds is the reference load's Vsg plus that drop less the load's Vds, which is smallest at ff, 85 C in slow mode. xrss was doubled to 616 um at commit c7163e2, a drop near 170 mV at ff_hot. xmprc now keeps 59.5 mV there, and the cascode xmskc under the drop keeps 76.7 mV at ss_hot in fast mode, its narrowest point (`signoff sim signoff/pemcas.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1 --schematic` at commit 6592f07). A longer xrss would take more from xmskc, which is already the least device in 6 of 40 mismatch samples at ss_hot in fast mode.

## Still short at ff, 85 C

The devices still under vdss + 50 mV at ff_hot are listed in the following table, in mV above vdss (`signoff sim signoff/pemcas.toml gain --corner ff_hot --samples 0 -j 1 --schematic` at commit 6592f07). Every other device of pemcas_tail and pemcas_bias keeps at least 58.2 mV at all five corners in both modes.

| Device | Block | ff_hot fast | ff_hot slow |
|---|---|---|---|
| xbias.xmlnd | LEG replica diode | 32.3 | -12.8 |
| xtail.xmref | IREF diode | 24.6 | 24.6 |
| xtail.xmfd | VBF diode | 63.5 | 15.0 |
| xcore.xbfm | booster fold mirror diode | 30.2 | -16.5 |
| xcore.xbsn1, xcore.xbsp1 | booster fold sinks | 43.3 | 3.2 |
| xcore.xbsn2, xcore.xbsp2 | booster fold sinks | 54.3 | 18.8 |
| xcmfb.xmrk | CMFB replica | 81.9 | 45.5 |

All of them are weak-inversion diodes at the density of the devices that they mirror, or devices that sit at such a diode's Vgs. A diode's density is fixed by its mirror, so the fix is a level shift between the diode's drain and its gate, or a shorter L for the diode and all its sinks. No level shift was run on these devices, and the shorter L for xbias.xmlnd is recorded under its attempts below. A level shift that carries no current of the mirror's own is a follower from the drain into a resistor that drives the gate line, and it puts a second pole into a loop whose first pole is the diode's drain. For xtail.xmref that loop drives the gates of the whole tail mirror (near 1,000 um2 of gate) from the IREF pin, whose bench capacitance is 0.5 pF, so a follower of a few uA would need a compensating capacitor of tens of pF on IREF (hand estimate, no run). A resistive divider from the drain to VSS steals current from the mirror input, 1 to 2 % for xmref with 2 Mohm and several percent for xmlnd in slow mode, where LEG carries about 1 uA. xbias.xmlnd could instead move, with every sink on legn, to a shorter L at the same density, where the halo implant raises the threshold, but the sinks' DIBL then moves the replica currents. The core and CMFB devices belong to the drawn blocks.

The core names are those of the schematic, because the extracted core numbers its devices.

## Attempts on xmlnd

Three attempts move xbias.xmlnd and every sink on legn (xmki, xmlqn, xmsp) to a shorter L at the same density, so that the halo implant raises their threshold. Each is a scratch copy of commit 978615b, simulated with `signoff sim signoff/pemcas.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --schematic`. The figures are given in the following table, in mV above vdss.

| Attempt | Fingers on legn | xmlnu | xmlnd at ff_hot, slow and fast | least other device |
|---|---|---|---|---|
| 1 | 1 um by 0.5 um | 2 um by 1 um | 15.3, 61.2 | load level 62.5, ss_cold fast |
| 2 | 0.5 um by 0.25 um | 2 um by 1 um | 64.2, 111.6 | xbias.xmln -61.5, ss_cold slow |
| 3 | 0.5 um by 0.25 um | 16 um by 1 um, eight fingers | 64.2, 111.7 | xbias.xmbt -59.9, ss_cold slow; xbias.xmlnu -2.6, ff_hot slow |

At 0.25 um the diode's Vgs at ss_cold rises by 0.11 V, which takes xmln, the LEG copy above the stacked diode, out of saturation. A wider stacked diode gives that back, but the short sinks then carry less than the diode at ss_cold, because the diode works at 0.40 V of Vds and xmki at 0.17 V. xmki's current falls under the replica's and xmft's together, so the tail shunt xmpt turns off and tailshunt rises to VDD. None of the three is kept, and xmlnd stays at -12.8 mV (slow) and 32.3 mV (fast) at ff_hot. Attempt 2's diode would serve with xmki widened to cover its lower current at ss_cold and xmln's drain lifted by a smaller Vgs, which was not run.
