# Bias start-up at ss, -20 C with a slow ramp

## Failure

With a 100 us supply ramp at ss_cold the bias reached its design levels 15.4 us after the supply passed 90 %, against 20 us for startup_time and bias_startup, while every other corner and the 1 us ramps took at most 10.3 us. On a 1 ms ramp the core started only at 1.051 V of supply at ss_cold, against 0.47 to 0.57 V at the other corners (`signoff sim signoff/pemcas.toml bias_ramp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit 35a1817, schematic).

## Cause

The detector's inverter lets go of the hold-off clamp only when VDD exceeds the dead node by about one PMOS threshold. During the hold-off, xmstart, the PTAT mirror and xmddn form a loop that lets the dead node fall only until xmddn matches the pull-up xmdup, so the dead node rests at one NMOS Vgs of xmstart plus one of xmcd at a few nA, near 0.57 V at ss, -20 C. The clamp therefore released near 1.05 V. The core itself needs far less. With the clamp removed, the same run starts it at 0.577 V.

## Attempts

The first two attempts were made on the 100 us ramp of the startup bench, circuits as at commit 8d4c471, and reverted.

1. xmddn four times wider. The dead node rests lower and the clamp releases at 0.84 V on the 1 ms ramp, but the detector then counts a PTAT current of about 1 % as alive. On the 100 us ramp the clamp lets go at 0.55 V while xmstart is already off, the core creeps up from a few nA through the 10 pF of its mirror gates, and start_us grows to 16.8 us (28.7 us with the release of this step).
2. No clamp, and xmstart pulling the pair gate to VSS. Leakage of the PTAT pair then held the dead node low and the core never started at any corner.
3. xminvn lengthened from 4 to 20 um. The release moves to 0.978 V on the 1 ms ramp, about 70 mV for a fivefold weaker NMOS.

## Fix

The inverter trips at a smaller Vsg and the dead node rests lower. xminvp is 8 um by 0.25 um and xminvn 0.15 um by 40 um, about 8,000 times apart in W/L, and xmstart is four times wider (16 um), which lowers the resting level by the Vgs that the width buys. The detector's threshold current (xmddn against xmdup) is unchanged, so the clamp lets go while the dead node still rests and xmstart still conducts.

The results at commit 8118c69 (schematic) are given in the following table.

| Run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| core start on the 1 ms ramp (bias_ramp), V | 0.517 | 0.735 | 0.568 | 0.474 | 0.545 |
| core start on the 100 us ramp (bias_ramp), V | 0.605 | 0.890 | 0.570 | 0.642 | 0.547 |
| start_us on the 100 us ramp (startup), us | 0 | 0 | 0 | | |

The startup figures come from `signoff sim signoff/pemcas.toml startup --corner ss_cold --at ramp_us=100 --samples 0 -j 1` and the same at tt and ss_hot. A start time of 0 means that the levels were within their bands before the supply reached 90 %.

With the start-up device removed (tests/faults/startup_disconnected.patch on a copy of commit 634b601), bias_startup still fails at tt on both ramps (40.1 and 50 us). On the 1 ms ramp of bias_ramp the core then starts from leakage at tt, ss_hot and ff_hot, but it did so before this change as well (copy of commit c1873e4 with the same device removed), so the clamp is no weaker than before.
