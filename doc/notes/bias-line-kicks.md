# Bias lines that the signal kicks

## Failure

A clipping overload left the next sample 0.57 % off after a 100 ns reset at ss_cold, and the slowest tail after a 0.3 V step lined up with a kick on VCP. A bias line that a signal node couples into must shed its kick within 25 ns, a quarter of the reset phase. VDN was a bare string node with 2 pF, and VCP sat behind 50 kohm.

## Method

Each line's time constant is its small-signal resistance at the operating point times its capacitance. It was read as the -3 dB corner of the line's impedance, from an AC current injected into the line in a scratch copy of the gain deck at the amplify state, fast mode, with the core and the CMFB amplifier extracted. The operating points come from `signoff sim signoff/pemcas.toml gain --corner tt,ss_cold,ff_hot --at fast=1 --samples 0 -j 1`, run on a copy of commit 9295190 (before) and at commit c377c8b (after). The scratch deck is not committed.

## Results

The time constants before and after are given in the following table, with the line's low-frequency resistance after the change.

| Line | Drives | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | Resistance after, tt |
|---|---|---|---|---|---|---|---|---|
| VDN | booster inputs | 267 ns | 11.9 ns | 318 ns | 12.6 ns | 225 ns | 10.6 ns | 7.9 kohm |
| VCP | PMOS cascode gates | 31.8 ns | 14.2 ns | 33.6 ns | 15.0 ns | 30.0 ns | 13.4 ns | 26.9 kohm |
| VICM | reset switches, leg cascodes | 35.6 ns | 16.9 ns | 44.9 ns | 18.9 ns | 31.8 ns | 16.9 ns | 12.6 kohm |
| VOCM | CMFB pair gates | 106 ns | 106 ns | 126 ns | 126 ns | 90 ns | 90 ns | 95 kohm |
| VBP | fixed PMOS loads | 16.9 ns | 16.9 ns | 15.9 ns | 15.9 ns | 17.9 ns | 16.9 ns | 5.0 kohm |
| VCMFB | controlled PMOS loads | 0.4 ns | 0.4 ns | 0.4 ns | 0.4 ns | 0.4 ns | 0.4 ns | 0.23 kohm |
| VBB | booster tails | 3.0 ns | 2.8 ns | 2.8 ns | 2.8 ns | 3.0 ns | 3.0 ns | 4.2 kohm |
| VBF | booster fold sinks | 1.7 ns | 1.7 ns | 1.6 ns | 1.6 ns | 1.8 ns | 1.7 ns | 3.8 kohm |

## Fixes

VDN is driven by an NMOS source follower (xmdf) whose gate sits one Vgs above the string level, on a replica diode (xmdr) in series with the string. The follower runs at twice the replica's width into an rppd load of half the string's resistance, so both devices work at one density and the string ratio holds their currents in step at every corner. The follower draws 6.2 uA at tt. Its larger Vds lowers its Vgs through DIBL by 4 to 8 mV against the replica, which the string's 121.3 um segments take back, and the input pair keeps 67 to 69 mV above vdss at the slow corners in fast mode. The offset grows with the supply, so at ff_hot VDN ends 19.4 mV above its design level in the startup bench (15.9 mV in the release), just inside the 20 mV band of bias_start_us (`signoff sim signoff/pemcas.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` at commit c377c8b, and on a copy of commit 9295190 at ff_hot).

VCP and VICM keep their isolation resistors, at 20 kohm (was 50 kohm) and 8 kohm (was 20 kohm). A charge kick of 100 fC into the bias generator alone, with its gate loads as capacitors (VCP 1.5 pF), shows no ringing in either follower loop: the opposite-going part of the recovery is at most 1.2 mV on VCP and 3.8 mV on VICM after kicks of 63 to 64 mV and 39 to 45 mV, at tt, ss_cold and ff_hot (scratch deck from benches/bias_ramp.sp at commit c377c8b).

## Open

VOCM still takes 90 to 126 ns. It is the tap of the rppd divider between the load level and a second input-drain string, and its resistance comes from the string node at the bottom (127 kohm) in parallel with the upper arm. The CMFB pairs couple into it through their VOCM-side gates, and the kicks from OUTP and OUTN cancel for a differential step, so only a change of the output common mode kicks it. Whether that kick moves a sample by 0.01 % is for the overload run of the settle bench to show. If it does, the bottom of the divider can take its level from a buffered string as VDN does, once the divider's current of about 2 uA is counted in the follower's density.

No run of the VOCM kick was made with commit 6592f07, and VOCM keeps its 90 to 126 ns. That commit changes the tail follower, whose shunt is now a PMOS from VDD (design note 'Bias generator margins at the slow corners and at ff, 85 C'), and doubles the drop on xrss under VBP. The overload run of the settle bench then gives 0.870 % in fast mode and 0.727 % in slow mode at ss_cold, against 0.672 % and 0.702 % at commit 11c8fdf, and 0.054 % (slow) at ff_hot as before (`signoff sim signoff/pemcas.toml settle startup --corner ss_cold,ff_hot --samples 0 -j 2` at commit 6592f07, and `signoff sim signoff/pemcas.toml settle --corner ss_cold --samples 0 -j 2` on a copy of commit 11c8fdf, core and CMFB extracted). In fast mode at ss_cold each change alone gives 0.730 % (xrss) and 0.803 % (tail follower), on copies of commit 11c8fdf and of commit 6592f07 with the other change taken out. The VBP and tail follower time constants were not measured again. In the startup bench VDN now ends 12.9 mV above its design level at ff_hot (19.4 mV before), because the tail level there rose by 6 mV.
