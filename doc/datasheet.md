# Pemcas datasheet

Fully differential telescopic cascode OTA with gain-boosted NMOS cascodes, IHP SG13G2, sg13_lv devices.

## 1 Description

Pemcas is a fully differential telescopic cascode OTA that drives the gain-of-two switched-capacitor sampling stage of a sensor or audio front end. It runs from one supply of 1.08 to 1.32 V between -20 and 85 C and gives at least 68 dB of differential DC gain at every corner from a single stage. The output resistance is near gm·ro², so the load capacitance alone compensates the loop and no second pole is needed.

Each NMOS cascode is regulated by a small folded-cascode booster that holds its source at the reference VDN, because the kit's NMOS devices reach a gm/gds of only 15 to 35 in the headroom that the stack leaves them. The PMOS side then sets the gain. Every bias margin follows the devices' saturation voltage plus 60 mV over temperature, and the output common mode is held at the centre of the output window by a common-mode feedback amplifier with a replica tail reference. A static pin (MODE) selects a fast tail current for 50 ns settling or a slow one for 200 ns settling at lower power. A Verilog-A model, fitted from the transistors at each corner, comes with the IP for system simulation (section 9).

## 2 Block diagram

The top level pemcas contains four blocks, each one SPICE subcircuit in its own file.

```
   IREF  MODE                                                  VDD
    |     |                                                     |
 +--v-----v-------+  TAIL                      +----------------+----------+
 |  pemcas_tail   |--------------------------->|        pemcas_core        |
 |  IREF mirror,  |  VBP (fixed load part) --->|  PMOS loads   <-----------+--- VCMFB ---+
 |  fast and slow |  VBB, VBF (boosters) ----->|  PMOS cascodes <- VCP     |             |
 |  legs on MODE  |  ICM ----------------+     |  NMOS cascodes <- boosters|             |
 +----------------+  LEG --+             |     |  boosters hold the input  |             |
                           |             |     |  drains at VDN            |             |
                  +--------v---------+   |     |  NMOS input pair          |-OUTP, OUTN--+
                  |   pemcas_bias    |   |     +-----^---------------------+             |
                  |  self-biased     |   |           | INP, INN                          |
                  |  margin levels,  |   |     +-----+-------------------------+         |
                  |  VDN, VCP, VICM, |   +---->|        pemcas_cmfb            |<--------+
                  |  VOCM, start-up  |-VOCM--->|  NMOS pairs against VOCM,     |
                  +---------+--------+         |  replica tail reference       |
                            +--> VDN, VCP,     +-------------------------------+
                                 VICM (pin)
```

## 3 Pins

The pins of the top level are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | supply | ground |
| INP, INN | input | summing nodes of the switched-capacitor stage |
| OUTP, OUTN | output | differential output |
| IREF | input | reference current from the source of section 4 (10 uA with 1 Mohm to VDD) |
| MODE | input | static CMOS level, high selects fast, a weak pull-down selects slow when the pin floats |
| VICM | output | preferred input common mode, for the reset switches of the summing nodes |

## 4 Operating conditions

The conditions under which the characteristics of section 5 hold are given in the following table.

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -20 to 85 C, 27 C typical |
| Reference current IREF | an ideal 10 uA source in parallel with 1 Mohm and 0.5 pF, all from VDD to the pin, so the pin receives somewhat more than 10 uA. Section 5 holds for this source. With 10.0 uA into the pin, the common-mode phase margin at ff_cold in slow mode fails the specification's 45 degrees. |
| MODE | static, tied to VDD or VSS through 1 kohm |
| Load on each output | 1 pF cap_cmim to VSS, plus the 0.5 pF feedback capacitor and the reset switches of the application circuit |
| Input common mode | VICM, applied by the reset switches of the summing nodes |
| Output common mode | VOCM, set inside at the centre of the output window |

The typical corner tt is the typical process at 1.2 V and 27 C. The four other corners are ss_cold (ss, 1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff, 1.32 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), with the resistors, capacitors and bipolars of the matching wcs or bcs corner.

## 5 Electrical characteristics

The following table gives every row of the specification, of the locked limits and of the project's own sign-off configuration. Every figure comes from `signoff run signoff/pemcas.toml -j 8` at commit 63410dc, with pemcas_core and pemcas_cmfb simulated from their extracted layouts (capacitance only) and pemcas_tail and pemcas_bias from their schematics with the kit's wire-load capacitors. The model rows compare the Verilog-A model, fitted at each corner from block runs of those netlists, with the same transistors (section 9). The worst case is taken over the five corners and both modes, and a row set at named corners is worst over those alone. Every row of the specification is met. Three rows of the project's own are not, and stand in signoff/pending.

| Row | Limit | Typical, fast | Typical, slow | Worst case | Source |
|---|---|---|---|---|---|
| function_tt, closed-loop gain at tt | 1.98 to 2.01 V/V | 1.998 | 1.999 | 1.998, tt fast | extracted |
| function, closed-loop gain | 1.98 to 2.01 V/V | 1.998 | 1.999 | 1.996, ss_hot fast | extracted |
| saturation_tt, least margin above vdss at tt | at least 50 mV | 65.3 mV | 68.5 mV | 65.3 mV, tt fast | extracted |
| dc_gain, differential DC gain | at least 60 dB | 72.9 dB | 80.1 dB | 68.1 dB, ss_hot fast | extracted |
| dm_phase_margin, differential loop | at least 60 deg | 85.2 deg | 86.2 deg | 84.7 deg, ff_cold fast | extracted |
| cm_phase_margin, common-mode loop | at least 45 deg | 65.9 deg | 50.0 deg | 45.6 deg, ff_cold slow | extracted |
| booster_phase_margin, least of the two boosters | at least 60 deg | 72.4 deg | 75.3 deg | 69.9 deg, ff_cold fast | extracted |
| settling_fast, to 0.1 % after a 0.25 V step | at most 50 ns | 22.9 ns | – | 29.7 ns, ss_hot | extracted |
| settling_slow, to 0.1 % after a 0.25 V step | at most 200 ns | – | 55.9 ns | 70.4 ns, ss_hot | extracted |
| output_swing, above 55 dB, at ss_cold | at least 0.6 Vpp | – | – | 0.894 Vpp, ss_cold fast | extracted |
| mismatch_yield, 56 dB and 50 mV margin, 40 samples at ss_cold and ss_hot | at least 0.95 | – | – | 1 at both corners in both modes | extracted core and CMFB |
| power_fast, at tt | at most 0.8 mW | 0.659 mW | – | 0.659 mW, tt | extracted |
| startup_time, 1 and 100 us supply ramps | at most 20 us | 3.9 us | – | 8.1 us, ss_cold 1 us ramp | extracted |
| startup_state, output common-mode error | at most 10 mV | 1.7 mV | – | 3.6 mV, ff_cold | extracted |
| model_settling, model against transistors, fast mode | at most 15 % | 7.0 % | – | 8.0 %, ff_hot | model against extracted |
| bias_startup (own row), TAIL and VDN at their levels | at most 20 us | 3.9 us | – | 8.1 us, ss_cold 1 us ramp | extracted |
| startup_supply (own row), supply at which the bias core has started, 1 ms ramp | at most 0.95 V | 0.517 V | – | 0.735 V, ss_cold | schematic |
| startup_mismatch (own row), 40 samples at ss_cold, 100 us ramp | at most 20 us | – | – | 0 us in every sample | extracted |
| output_swing_mismatch (own row), 40 samples at ss_cold | at least 0.95 | – | – | 1, both modes | extracted |
| saturation_every_corner (own row), nominal | at least 50 mV | 65.3 mV | 68.5 mV | -16.5 mV, ff_hot slow (not met) | extracted |
| saturation_spread (own row), mean less 3 sigma of 40 samples | at least 50 mV | – | – | 51.2 mV, ss_hot fast | extracted |
| cm_shift (own row), output CM move within 0.6 Vpp, mean + 3 sigma of 40 samples at ss_cold | at most 15 mV | – | – | 72.3 mV slow, 43.0 mV fast (not met) | extracted |
| model_fast_settling (own row), settling of the model, fast mode | at most 50 ns | 24.5 ns | – | 30.2 ns, ss_hot | model |
| settling_full_swing_fast (own row), 0.3 V step | at most 50 ns | 23.1 ns | – | 32.9 ns, ss_hot | extracted |
| settling_full_swing_slow (own row), 0.3 V step | at most 200 ns | – | 56.3 ns | 72.9 ns, ss_hot | extracted |
| overload_recovery (own row), sample after a clipping overload | at most 0.1 % | 0.0001 % | 0.001 % | 4.07 %, ff_cold slow (not met) | extracted |
| mode_level (own row), MODE held at 0.4, 0.5 and 0.6 of VDD | at most 5 % | 0.0003 % | – | 0.008 %, ff_hot | schematic |
| noise_fast (stretch), at 1 MHz, estimated from .noise | at most 12 nV/rtHz | 9.39 nV/rtHz | – | 11.18 nV/rtHz, ss_hot | extracted |
| gain_typical (stretch), at tt | at least 66 dB | 72.9 dB | 80.1 dB | 72.9 dB, tt fast | extracted |
| offset_sigma (stretch), untrimmed, 40 samples at tt | none | 1.04 mV | – | 1.04 mV, tt fast | extracted |

The supply power in fast mode is largest at ff_hot, 0.843 mW at 1.32 V and 85 C, against 0.659 mW at tt. The specification sets the power row at tt alone, and the 0.8 mW design target at ff_hot is not met. The slow-mode power is 0.245 mW at tt. The specification sets mismatch_yield on schematic transistors, while the run drew its samples on the same netlists as every other row, with the core and the CMFB amplifier extracted, and the schematics alone were not run again for this release. On the 100 us ramp the bias and the output common mode have settled before the supply reaches 90 %, so the start-up time there is 0 and the typical figure is that of the 1 us ramp.

Settling against the size of the step at the slow corners is given in doc/settle_steps.md and in the following curve, from `make settle-steps` at commit ea320b5 with the core and the CMFB amplifier extracted, before the bias-line and margin changes of this release. Steps up to 0.4 V settle within twice the settling limits at ss_cold in both modes and at ss_hot in slow mode, and not at ss_hot in fast mode (160 ns). Steps of 0.5 V and more take 230 to 950 ns, because the output common mode droops while the CMFB pairs are driven out of their range.

![Settling against step size](settle_steps.png)

## 6 Typical curves

The curves below come from `make datasheet` at commit 2c16530, which runs `signoff sim signoff/pemcas.toml settle gain loop swing startup noise model --corner tt --samples 0 -j 2 --out build/datasheet/tt` and `signoff sim signoff/pemcas.toml swing --corner ss_cold --samples 0 -j 2 --out build/datasheet/ss_cold`, and draws them with pemcas/datasheet.py. Both runs simulate the core and the CMFB amplifier from their extracted layouts and the tail and bias blocks from their schematics. Each figure names its run, commit and corner in small text at the bottom. The curves show the previous release's circuit and were not drawn again for this one, whose figures in section 5 differ from them by a few percent (for example 22.9 against 22.5 ns of fast settling at tt).

![Step response](step_response.png)

The step response of the gain-of-two stage at tt is shown for both modes and both signs of the 0.25 V differential output step, with the error from the final value on the right. The stage settles to 0.1 % in 22.5 ns in fast mode and 54.7 ns in slow mode.

![Open-loop gain](open_loop_gain.png)

The open-loop differential gain of the OTA in the amplify state at tt is 72.9 dB in fast mode and 80.2 dB in slow mode. The gain bench sweeps only 1 Hz to 1 kHz, where the phase has fallen by 1.3 and 8.3 degrees, so the response around crossover is given by the loop gains below.

![Differential loop gain](loop_dm.png)

The differential loop gain in the gain-of-two stage at tt, found by double injection at the OTA outputs, crosses unity at 51.6 MHz in fast mode and 19.9 MHz in slow mode with 85.1 and 86.2 degrees of phase margin.

![Common-mode loop gain](loop_cm.png)

The common-mode loop gain at tt, found by double injection at VCMFB, crosses unity at 16.3 MHz in fast mode and 7.2 MHz in slow mode with 63.7 and 51.7 degrees of phase margin.

![Booster loop gains](loop_booster.png)

The loop gains of the two NMOS cascode boosters at tt, found by double injection at the cascode gates with the other booster closed, cross unity at 81.6 MHz in fast mode and 30.1 MHz in slow mode with at least 72.4 degrees of phase margin. The two sides lie on top of each other.

![Gain against output](gain_output.png)

The incremental differential gain is plotted against the differential output at the nominal output common mode, at tt and at ss_cold, where the specification sets the swing row. The gain stays above 55 dB over 0.911 Vpp at ss_cold and 0.992 Vpp at tt in fast mode, and over 1.014 and 1.086 Vpp in slow mode.

![Start-up](startup.png)

The supply, the output common mode and VOCM are shown at tt under supply ramps of 1 us and 100 us from 0 V, with the stage held in reset in fast mode. On the 1 us ramp the outputs sit near VDD until the bias comes up, and the output common mode comes within 10 mV of VOCM 6.3 us after the supply reaches 90 %. On the 100 us ramp it follows VOCM before the ramp ends.

![Input-referred noise](noise.png)

The input-referred noise density in the amplify state at tt in fast mode, estimated from .noise, is 9.40 nV/rtHz at 1 MHz. The white floor is 7.7 nV/rtHz, and the flicker noise equals it near 500 kHz.

## 7 Application circuit

Pemcas is characterised in the gain-of-two switched-capacitor stage of the testbench. Its parts are listed in the following table.

| Part | Value | Device |
|---|---|---|
| sampling capacitor, each side | 1 pF, from SP or SN to the summing node | two 0.5 pF cap_cmim units, 18.26 by 18.26 um |
| feedback capacitor, each side | 0.5 pF, from the summing node to the opposite output | one cap_cmim unit, 18.26 by 18.26 um |
| load, each output | 1 pF to VSS | cap_cmim, 25.82 by 25.82 um |
| summing-node reset, each side | transmission gate to VICM | sg13_lv_pmos 32 by 0.25 um, 8 fingers, with sg13_lv_nmos 8 by 0.13 um, 2 fingers |
| output reset | transmission gate from OUTP to OUTN | sg13_lv_pmos 64 by 0.13 um, 16 fingers, with sg13_lv_nmos 32 by 0.13 um, 8 fingers |
| wire loads | 10 fF on each summing node, output and VICM, 5 fF on SP and SN | kit wire-load capacitors |

The gain is set by the ratio of the sampling to the feedback capacitor, and both are made from one 0.5 pF unit, so the ratio is exact. The reset gates are PMOS-led, because at 1.08 V the NMOS half barely conducts near 0.6 V.

The timing and the source of the settle testbench are given in the following table.

| Signal | Value |
|---|---|
| RST, RSTB | complementary, 100 ns reset, 0.2 ns edges, driven through 100 ohm |
| gap from the end of reset to the source edge | 5 ns |
| amplify phase | 400 ns in fast mode, 1.6 us in slow mode |
| source on SP and SN | half the supply, stepped by 62.5 mV per side in opposite directions with 1 ns edges, through 500 ohm each |
| differential output step | 0.25 V, once of each sign |

During reset the summing nodes are held at VICM and the outputs are shorted together. After the reset gates open, the source step on the sampling capacitors appears at the output multiplied by two.

## 8 MODE use and recovery

MODE is a static pin. Driven to VDD, through 1 kohm or less, it selects the fast currents, and driven to VSS or left open it selects the slow ones, since a weak pull-down of about 0.5 Mohm holds an open pin low. The two modes are compared in the following table, from the settle bench of the sign-off run of section 5 at commit 63410dc.

| Mode | MODE | Settling to 0.1 % at tt | Worst settling | Power at tt |
|---|---|---|---|---|
| fast | VDD | 22.9 ns | 29.7 ns, ss_hot | 0.659 mW |
| slow | VSS or open | 55.9 ns | 70.4 ns, ss_hot | 0.245 mW |

MODE passes through a Schmitt trigger and a break-before-make drive of the tail mirror's gate switch, so that every static level of MODE gives one of the two modes and no level drains IREF. Its thresholds over the five corners are given in the following table, from `signoff sim signoff/pemcas.toml mode_level --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` at commit ccd1a72 (schematics). Inside the band the OTA keeps the mode that it had.

| Threshold | Least | Greatest |
|---|---|---|
| MODE rising, fast mode selected | 53.7 % of VDD (ff_hot) | 57.8 % of VDD (ss_cold) |
| MODE falling, slow mode selected | 42.7 % of VDD (ff_cold) | 44.2 % of VDD (ss_cold) |
| hysteresis | 10.5 % of VDD | 13.7 % of VDD |

A change of MODE moves the tail, the booster legs, LEG and the fixed loads, each at its own speed, and the bias generator follows LEG. `make mode-change` runs the gain-of-two stage with 100 ns resets and 400 ns amplify phases, changes MODE with a 1 ns edge 200 ns into an amplify phase, and keeps clocking for 24 more cycles, at tt, ss_cold and ss_hot in both directions. The results of `signoff sim records/pemcas_records.toml mode_change --corner CORNER --samples 0 -j 2 --out build/mode_change/CORNER` at commit 746d6ca, with the core and the CMFB amplifier extracted, are given in the following table, and doc/mode_change.md holds the whole record. That record comes from the previous release, before the Schmitt trigger, the bias-line and the margin changes, was not run again, and does not hold for this one.

| Corner | Change | Error of the cut phase | Error of the next phase | Recovery from the edge | TAIL within 1 mV |
|---|---|---|---|---|---|
| tt | slow to fast | -0.19 % | -0.011 % | 0.707 us | 1.72 us |
| tt | fast to slow | +0.55 % | -0.005 % | 0.707 us | 2.23 us |
| ss_cold | slow to fast | -4.2 % | -0.0003 % | 0.707 us | 1.72 us |
| ss_cold | fast to slow | +0.52 % | -0.054 % | 0.707 us | 2.23 us |
| ss_hot | slow to fast | -12.9 % | +0.036 % | 0.707 us | 2.23 us |
| ss_hot | fast to slow | +0.59 % | -0.014 % | 0.707 us | 2.74 us |

The recovery is longer than one reset phase. In that record the amplify phase in which MODE changes is wrong by up to 12.9 %, at the slow corners the output common mode swings from about 0.26 to 0.97 V during it, TAIL takes up to 2.7 us to come within 1 mV of its final level, and once the change has settled the outputs and the bias nodes agree within 4 uV with a run that started in the new mode. On this release a change from slow to fast can also spoil the first amplify phase after the next reset (by more than 0.1 % at ss_hot), so the cut sample and the next one are discarded. A change during a reset phase or a pause was not run.

## 9 Model

The Verilog-A model pemcas_ota (model/pemcas_ota.va) has the pins of the top level and one parameter set for each mode. The level of MODE selects between the sets through ½(1 + tanh((V(MODE) − VDD/2)/20 mV)), so a change of MODE moves every parameter at once and smoothly. The model uses only ddt and continuous functions, and OpenVAF compiles it at build time (`make model`, which writes build/model/pemcas_ota.osdi).

Each side of the model obeys the following equations, where vid is V(INP) − V(INN), V is the side's output voltage and Vcm the mean of the two outputs.

```
i    = isr · tanh(gm · vid / (2 · isr))                 input pair, slew limited
i2   = i / (1 + s · tau2)                               second pole
ecm  = (Vcm − vocm) / (1 + s · taucm)                   CM error, lagged
±i2  = cout · dV/dt + (V − vocm)/rout + gcm · ecm + iclip(V)
iclip = gclip · vclip · (exp((V − vhi)/vclip) − exp((vlo − V)/vclip))
gclip = 2 · gm / 10^(55/20) − 2 / rout
```

The DC gain is gm·rout, and at vhi or vlo the clip conductance brings the gain to 55 dB, which is how the specification defines the swing. Each input has cin to VSS, VICM is a source of vicm behind rvicm, IREF and MODE load their pins with riref and rmode, and the supply draws idd once VDD is above 0.9 V.

The model bench (`python3 -m pemcas.model_bench`, bench model of signoff/pemcas.toml) fits every parameter at the corner that it is given, from short runs of the transistors with pemcas_core and pemcas_cmfb extracted. The runs and the parameters that they give are listed in the following table, with the values of the fast and slow sets at tt.

| Parameter | Meaning | Fitted from | tt fast | tt slow |
|---|---|---|---|---|
| gm | differential transconductance | open-loop gain over output impedance at 1 kHz | 2.078 mS | 0.765 mS |
| rout | output resistance of one side | output impedance, differential current into the outputs, at 1 kHz | 2.12 Mohm | 13.4 Mohm |
| cout | output capacitance of one side | output admittance, 3 to 100 MHz | 379 fF | 348 fF |
| tau2 | second pole | phase of gm(f) up to 45 degrees of lag | 0.224 ns (711 MHz) | 0.438 ns (364 MHz) |
| cin | input capacitance of one side | input admittance, 3 to 100 MHz | 355 fF | 285 fF |
| isr | slew current of one side | held-output DC sweep of vid from -0.4 to 0.4 V, tanh fit | 124.8 uA | 33.8 uA |
| vhi, vlo | output levels where the gain is 55 dB | held-output DC sweep of the output, gain curve fit | 0.937, 0.417 V | 0.955, 0.402 V |
| vclip | softness of the clip | the same fit | 23.1 mV | 16.8 mV |
| gcm, taucm | CM loop transconductance and pole | CM output impedance, CM current into the outputs | 340 uS, 9.8 ns | 124 uS, 20.5 ns |
| vocm | output common mode at rest | operating point | 0.677 V | 0.678 V |
| vicm | VICM at rest | operating point | 0.524 V | 0.466 V |
| idd | supply current less IREF | operating point | 517 uA | 183 uA |

The output impedance is found by injecting a differential current into the outputs and removing the part that reaches the inputs through the loop that holds the DC point, so no run relies on that loop being open. The outputs of the DC sweeps are held at the free output common mode, so the CMFB amplifier stays at its own balance. The sweep moves both outputs apart, which sees both swing limits together, so the model's limits are set symmetric about vocm and give the same differential gain curve.

The bench then runs the gain-of-two stage of section 7 twice, with the transistors and with the fitted model, in fast mode, and compares the settling times. The results of `make model-cards` at commit 8fb9ec4, which runs `signoff sim signoff/pemcas.toml model --samples 0 -j 3 --out build/model_cards`, are given in the following table. The transistor figures are those of the extracted core and CMFB, and they equal the settle bench's fast-mode figures of section 5.

| Corner | Model, settling to 0.1 % | Transistors, settling to 0.1 % | settle_error_pct, limit 15 % |
|---|---|---|---|
| tt | 24.0 ns | 22.5 ns | 6.8 % |
| ss_cold | 24.9 ns | 23.5 ns | 5.9 % |
| ss_hot | 29.6 ns | 29.1 ns | 1.6 % |
| ff_cold | 19.7 ns | 18.4 ns | 7.0 % |
| ff_hot | 23.6 ns | 21.9 ns | 7.6 % |

The model settles 0.5 to 1.7 ns later than the transistors at every corner. At tt the fitted tanh gives 1 to 2 % less current than the held-output sweep of the transistors at the 60 to 80 mV that the step first puts across the inputs. The transistors also show a slow tail near 0.002 % of the step after 40 ns, far inside the 0.1 % band, which the model does not have.

![Model and transistors](model_step.png)

The fast-mode step at tt is shown on the transistors and on the model fitted at tt, from the model bench run of `make datasheet` (section 6).

The row model_fast_settling holds the model's settling to the specification's 50 ns, so a fault that slows the fast mode moves a figure of the model. The planted fault mode_phase_swapped, which drives the gate switch of the tail's fast fingers from the wrong phase of MODE, leaves fast mode with the slow currents, and the fitted model then settles in 47.5 to 71.9 ns over the five corners, past 50 ns at four of them and within 7.5 % of the patched transistors (`signoff sim signoff/pemcas.toml model --samples 0 -j 5` on a copy of commit 53f0df8 with the patch applied).

### 9.1 Use

A deck loads the compiled model with `osdi build/model/pemcas_ota.osdi` in its .spiceinit, or `pre_osdi` in its .control section, and includes one card of model/cards, which `make model-cards` writes for each of the five corners. Each card holds the model line pemcas_ota_fit and a subcircuit pemcas with the pins of the top level, so a deck that instantiates pemcas runs on the model unchanged. The card and the kit's corner of the switches and capacitors around it must be the same corner.

### 9.2 Linearity on the model

Records too long for CI use the model. `make linearity` fits the model at tt and at ss_cold as the model bench does and runs the gain-of-two stage on it for 305 clock cycles in fast mode, with a 100 ns reset and a 200 ns amplify phase: 256 cycles of a coherent sine (13 periods, 0.6 Vpp differential at the output, the specification's swing) and 49 cycles of an amplitude sweep up to 1.2 Vpp, past the model's swing limits. Each output sample is the mean of the last 10 ns of its amplify phase. The results of `signoff sim records/pemcas_linearity.toml linearity --corner CORNER --samples 0 -j 1 --out build/linearity/CORNER` at commit 038f7b7 are given in the following table, and doc/linearity.md, which the target writes, holds the same figures.

| Corner | THD, 0.6 Vpp sine | SFDR, 0.6 Vpp sine | Largest deviation from a line, within 0.6 Vpp | Largest deviation from a line, within 1.2 Vpp |
|---|---|---|---|---|
| tt | -105.7 dB | 106.3 dB | 0.0025 mV | 2.09 mV |
| ss_cold | -85.4 dB | 85.5 dB | 0.029 mV | 6.28 mV |

These are figures of the model, whose only nonlinearities are the tanh input stage and the output clip fitted to the transistors' gain curve. The transistors' distortion from charge injection of the reset switches is in the record, because the switches are the kit's devices, but the distortion of the transistors' own output stage is only as good as the fitted gain curve, and no transistor run of the same length was made.

## 10 Layout

The core and the CMFB amplifier are drawn in Magic from the kit's device generators and simulated from their extracted layouts, while the tail mirror and the bias generator are schematic with the kit's wire-load capacitors. In the core the input pair is twenty 3.5 um fingers in one palindromic row with dummies on TAIL at both ends, and the loads are interdigitated about one centroid. In the CMFB amplifier the pair tails and the replica tail share one array about one centroid, and the difference pairs are interdigitated with a dummy at each end.

![Layout of pemcas_core](pemcas_core_layout.png)

![Layout of pemcas_cmfb](pemcas_cmfb_layout.png)

The pictures come from `make plot`, with wells, implants and labels hidden. The results of `signoff run signoff/pemcas_core.toml -j 2` and `signoff run signoff/pemcas_cmfb.toml -j 2` at commit 3ab53cd and of `make layout-rules` are given in the following table.

| Check | pemcas_core | pemcas_cmfb |
|---|---|---|
| DRC, the kit's KLayout decks | no violation | no violation |
| LVS | match | match |
| area | 14,234 um2, 110.9 by 128.4 um | 8,475.3 um2, 73.1 by 115.9 um |
| supply current, fast mode | 317.4 to 324.5 uA at rest | 54.6 to 56.7 uA at balance |
| LU.b and wide-metal spacing, `make layout-rules` | no violation | no violation |

## 11 Limitations

The noise figures are estimates from .noise at the operating point of the amplify state, because ngspice has no periodic noise analysis and its devices make no noise in a transient run. The kT/C noise that the reset phase leaves on the capacitors is not part of the figure.

The offset is untrimmed, since the OTA has no trim, and is given as the sigma of 40 mismatch samples at tt in fast mode.

The CMFB difference pairs are plain pairs in moderate inversion and were not widened into the ratioed multi-tanh pairs that the design plan calls for. They lose transconductance towards the swing ends, so the static demand of the CMFB under mismatch moves the output common mode there. At ss_cold the largest shift within the specification's 0.6 Vpp is 9.3 mV in fast mode and 3.9 mV in slow mode at nominal, and over the 40 mismatch samples of output_swing_mismatch it is 13.8 mV on average, 38.5 mV at worst and 40.1 mV at mean + 3 sigma in fast mode, and 21.7, 61.6 and 71.5 mV in slow mode, against the plan's budget of 15 mV at 3 sigma (`signoff sim signoff/pemcas.toml swing --corner ss_cold -j 7` at commit 9fee39a, extracted). Every extracted sample still reaches 0.6 Vpp, but on the schematics, whose mismatch draws differ, three samples in each mode miss it, so the margin of the swing under mismatch is small. Three attempts at widening the pairs, in doc/notes/dda-range-attempts.md, reached the budget in fast mode only.

The model carries no noise, offset or mismatch, no supply rejection, and neither the start-up of the bias nor the transient after a change of MODE, in which it moves to the other parameter set at once. Its swing limits are symmetric about vocm, which gives the differential gain curve of the transistors but not a common-mode excursion near a rail. It was compared with the transistors in fast mode at every corner (section 9) and in slow mode at tt and ss_hot, where it settled in 58.5 and 71.9 ns against 54.7 and 69.3 ns, 6.9 and 3.7 % (`signoff sim signoff/pemcas.toml model --corner tt,ss_hot --at fast=0 --samples 0 -j 2` at commit 038f7b7).
