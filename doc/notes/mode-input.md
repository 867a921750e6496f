# MODE input

## Design

MODE passes through a Schmitt trigger and a break-before-make drive before it reaches the gate switch of the tail mirror's fast fingers. The weak pull-down xmpd still holds an open pin low. In the first release MODE drove the NMOS half of the switch (xmswn) directly, and one inverter drove the PMOS half and the off device (xmoff), so with MODE held near 0.5 VDD both xmswn and xmoff conducted and IREF drained to VSS.

The trigger is the usual six-device circuit. Its stacked input devices are 0.5 um long to keep the crowbar current small inside the band, and the feedback pair is weak (0.15 um wide, 2 um long for the PMOS and 0.3 um for the NMOS), which puts the thresholds near 0.55 and 0.44 of VDD. Two cross-coupled NOR gates then drive the switch. FAST rises only once SLOW, the gate of xmoff, is low, and SLOW rises only once FASTD, a delayed copy of the PMOS gate FASTB, shows both halves of the switch off.

## Figures

The row mode_level holds MODE at 0, 0.4, 0.5, 0.6 and 1 of VDD and back down, 2 us a level, on pemcas_tail with pemcas_bias, a copy of the core's input pair on TAIL and a sink on ICM, and then ramps MODE from 0 to VDD and back in 5 us each way. At each middle level it takes the tail current's distance from the nearer of the levels held at 0 and at VDD and the current through xmoff in percent of IREF, and the larger of the two is judged against 5 %. The ramps give the thresholds at which the fast fingers' gate crosses half of V(IREF). The results of `signoff sim signoff/pemcas.toml mode_level --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` at commit ccd1a72 (schematics) are given in the following table.

| Corner | Slow tail | Fast tail | mode_error_pct | Rising threshold | Falling threshold |
|---|---|---|---|---|---|
| tt | 63.0 uA | 230.7 uA | 0.0006 % | 55.2 % of VDD | 43.3 % of VDD |
| ss_cold | 55.1 uA | 202.3 uA | 0.0008 % | 57.8 % | 44.2 % |
| ss_hot | 63.5 uA | 231.5 uA | 0.0008 % | 55.7 % | 44.0 % |
| ff_cold | 63.2 uA | 232.2 uA | 0.0010 % | 54.3 % | 42.7 % |
| ff_hot | 75.0 uA | 261.8 uA | 0.0080 % | 53.7 % | 43.2 % |

The hysteresis is 10.5 to 13.7 % of VDD. At 0.5 VDD, inside the band, the tail keeps the mode that it had, slow on the way up and fast on the way down.

With MODE held at 0.5 of VDD from the start, the gain-of-two stage at tt settles in 22.5 ns in both runs, so the operating point comes up in fast mode, and the supply power is 0.639 mW against 0.634 mW with MODE at VDD. The 4 uW difference is the trigger's crowbar current inside the band. The command was `signoff sim signoff/pemcas.toml settle --corner tt --samples 0 -j 2 --at mode_fraction=0.5 --out build/mode_half` at commit ccd1a72, with the core and the CMFB amplifier extracted. The first release needed 540 ns there, with 69 uA of supply current at 0.6 V (Pemcas architecture, section 12.1).

## Planted fault

mode_no_hysteresis puts back the first release's plain inverter and the direct drive of the switch. It fails mode_level at every corner of the row, with 103 % at tt, 13.3 % at ss_cold and 109 % at ff_hot, because xmswn and xmoff conduct together at the middle levels (the same command at tt, ss_cold and ff_hot on a copy of commit ccd1a72 with the patch applied). A plain inverter in place of the trigger that still feeds the break-before-make drive is not caught. Its switching levels lie at 50.7 to 52.1 % of VDD over the five corners, and the gates behind it bring every held level to a rail, so the row reads 0.008 % at most (`signoff sim signoff/pemcas.toml mode_level --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1` on a copy of commit 567bcfa with the trigger's feedback devices removed and its stacks replaced by one inverter). That slip leaves no static level between the modes except within a fraction of a millivolt of the threshold, so it is not used as the fault.

## Failures on the way

The first version named the trigger's internal nodes nsp and nsn, and nsn was already the source of the level shift's cascode (xmsnc, xmsn). The shared node moved VBP from 0.80 to 1.06 V, and the operating point of the settle bench at tt in fast mode came up with the outputs at 47 mV and the tail at 38 mV. The nodes are now nhp and nhn, and the settle bench at every corner in both modes gives the first release's settle_ns, closed_gain and power_mw again (`signoff sim signoff/pemcas.toml settle --samples 0 -j 2` at commit e7cab5d, core and CMFB extracted).

With a 20 ns step limit the mode_level ramps stopped with a timestep too small near the falling threshold, trouble being reported at IREF, for two of the nine feedback sizes tried at the five corners, among them the size kept (at tt, ff_cold or ff_hot, on the working tree of commit 7b46dd5 with the sizes changed). The bench now limits the step to 2 ns, which ran three sizes, the two failing ones among them, at all five corners, for about 14 CPU seconds a run.
