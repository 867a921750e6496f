# Diodes in weak inversion below their own margin

## Failure

At ss, 85 C several diode-connected devices of the bias generator and the CMFB reference read under 50 mV of saturation margin, although each works as it should: the LEG sink diode at 4 um fingers (3.5 mV), the tail reference diode at 0.12 uA a square (43 mV), and the NMOS diode of the CMFB reference loop in slow mode, which failed 13 of 40 mismatch samples at ss_hot.

## Cause

A diode's Vds is its own Vgs. In deep weak inversion at ss, 85 C the long sg13_lv_nmos devices need only 0.14 to 0.2 V of Vgs, while PSP's vdss never falls below about 0.12 V there, so Vds - vdss stays under 50 mV whatever the width. sat_margin_mv counts every device, diodes too.

## Fix

Each diode runs dense enough that its Vgs clears vdss by 60 mV: the LEG sink line uses 2 um by 1 um fingers at 0.55 uA, the tail reference pair 12 um by 2 um at 2.9 uA, and the CMFB reference diode 2.5 um by 4 um. Where a node must sit lower than any diode allows (VBCM in slow mode, 0.14 V at ss_hot), it is loaded by rppd instead. The least margin over tt, ss_cold and ss_hot in both modes is then 65.7 mV nominal, and mismatch_yield is 1 at both slow corners (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
