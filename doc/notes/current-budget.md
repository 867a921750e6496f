# Current budget of the bias generator's revision

The supply current in fast mode comes from the settle bench's power, at tt (1.2 V, 27 C) and at ff_hot (1.32 V, 85 C), with the core and the CMFB amplifier extracted. The release figures are from `signoff sim signoff/pemcas.toml settle --corner tt,ff_hot --at fast=1 --samples 0 -j 2` on a copy of commit 9295190, and the revised ones from `signoff sim signoff/pemcas.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` at commit 7403add. Each line between them is the drain current of the named devices at the gain bench's operating point (`signoff sim signoff/pemcas.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` at the same two commits). The budget is given in the following table.

| Line | tt | ff_hot |
|---|---|---|
| release, measured | 528.6 uA (0.634 mW) | 608.9 uA (0.804 mW) |
| VDN follower xmdf, added | +6.2 uA | +7.7 uA |
| tail follower into xrhs, in place of the sink xmhs | +0.4 uA | -0.4 uA |
| margin PMOS line at W/L of 4, five branches | +0.3 uA | +0.3 uA |
| other blocks, by difference (levels moved by a few mV) | +2.4 uA | +1.9 uA |
| revision, measured | 537.9 uA (0.645 mW) | 618.4 uA (0.816 mW) |

No cut was made in this revision. The start-up changes draw nothing once the core runs, and the lower VCP and VICM isolation resistors carry no DC current.

The bias generator alone draws 84.3 uA at tt and 101.0 uA at ff_hot (77.4 and 93.5 uA in the release), counted as the current of every device and resistor that it connects to VDD. Its growth of 16.7 uA from tt to ff_hot lies in the PTAT-scaled lines (the mixed margin current and the strings that it feeds) and in the LEG replicas, which follow the tail.

The specification's row power_fast at tt (0.8 mW) keeps 0.155 mW of room. At ff_hot the design target of 0.8 mW is missed by 0.016 mW before the other changes of revision 4 (the widened CMFB amplifier, the MODE input and the power-down mode), which were not part of these runs. Candidates for a cut in the bias generator are the second input-drain string that sets the bottom of the VOCM divider (xmso, 3.0 uA at tt and 3.7 uA at ff_hot), which could take its level from the VDN follower once the divider's current is accounted for, and the VDN follower itself, which could run at the string's own current with a smaller capacitor on VDN.

The tail follower's PMOS shunt xmpt of commit 6592f07 (design note 'Bias generator margins at the slow corners and at ff, 85 C', attempts on xmft) adds to this budget, because the sinks on legn that it works against scale with MODE while xmft's current does not. At the gain bench's operating point it draws 12.8 uA at tt and 17.9 uA at ff_hot in fast mode, in place of the 1.7 and 1.0 uA of the old follower xmhf, so the fast-mode supply grows by about 11 uA at tt and 17 uA at ff_hot. The settle bench measures 0.659 mW at tt and 0.843 mW at ff_hot in fast mode (`signoff sim signoff/pemcas.toml settle --corner tt --at fast=1 --samples 0 -j 1` and `signoff sim signoff/pemcas.toml settle startup --corner ss_cold,ff_hot --samples 0 -j 2` at commit 6592f07, core and CMFB extracted), so power_fast at tt keeps 0.141 mW of room and the ff_hot design target is missed by 0.043 mW (`signoff sim signoff/pemcas.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1 --schematic` at commit 6592f07 and at commit c377c8b). A shunt that works against a sink of fixed current would save most of it, but a fixed sink needs a low-density NMOS diode, which falls under its own vdss at ff, 85 C as xbias.xmlnd does.
