# Pemcas

Pemcas is a fully differential telescopic cascode OTA on IHP SG13G2 sg13_lv devices. It runs from one supply of 1.08 to 1.32 V between -20 and 85 C and drives the gain-of-two switched-capacitor sampling stage of a sensor or audio front end. Gain comes from a single stage whose output resistance is near gm·ro², so the load capacitance alone compensates the loop. A static pin (MODE) selects a fast or a slow tail current.

Each NMOS cascode is regulated by a small folded-cascode booster that holds its source at the reference VDN, because the kit's NMOS devices reach gm/gds of only 15 to 35 where the stack lets them work. The PMOS side then sets the gain. Every bias margin follows the devices' saturation voltage plus 60 mV over temperature, and the output common mode is held at the centre of the output window.

This release meets every row of the specification over the five corners, both modes and the fixed-seed mismatch run, with the core and the CMFB amplifier drawn in Magic and simulated from their extracted layouts, and the Verilog-A model fitted at each corner settles within 8.0 % of the transistors. MODE passes through a Schmitt trigger, so that every static level gives one of the two modes, and the bias generator starts by 0.74 V of a slow supply ramp. The datasheet is doc/datasheet.md. What is still open stands in signoff/pending.

## 1 Block diagram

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

The top-level ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | input | summing nodes of the switched-capacitor stage |
| OUTP, OUTN | output | differential output |
| IREF | input | reference current from the source of section 4 of the datasheet (10 uA with 1 Mohm to VDD) |
| MODE | input | static CMOS level, high selects fast, a weak pull-down selects slow |
| VICM | output | preferred input common mode, for the reset switches of the summing nodes |

## 2 Results

Every figure below comes from one run, `signoff run signoff/pemcas.toml -j 8` at commit 63410dc, with pemcas_core and pemcas_cmfb simulated from their extracted layouts (capacitance only) and pemcas_tail and pemcas_bias from their schematics with the kit's wire-load capacitors. The model rows compare the Verilog-A model, fitted at each corner from block runs of the same netlists, with those transistors. Typical is tt, 1.2 V, 27 C. The worst case is taken over tt, ss_cold (ss, 1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff, 1.32 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), both modes. The results are summarised in the following table.

| Row | Limit | tt fast | tt slow | Worst, where | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, closed-loop gain | 1.98 to 2.01 V/V | 1.998 | 1.999 | | extracted | met |
| function, closed-loop gain | 1.98 to 2.01 V/V | | | 1.996, ss_hot fast | extracted | met |
| saturation_tt | at least 50 mV | 65.3 | 68.5 | | extracted | met |
| dc_gain | at least 60 dB | 72.9 | 80.1 | 68.1, ss_hot fast | extracted | met |
| dm_phase_margin | at least 60 deg | 85.2 | 86.2 | 84.7, ff_cold fast | extracted | met |
| cm_phase_margin | at least 45 deg | 65.9 | 50.0 | 45.6, ff_cold slow | extracted | met |
| booster_phase_margin | at least 60 deg | 72.4 | 75.3 | 69.9, ff_cold fast | extracted | met |
| settling_fast | at most 50 ns | 22.9 | | 29.7, ss_hot | extracted | met |
| settling_slow | at most 200 ns | | 55.9 | 70.4, ss_hot | extracted | met |
| output_swing (ss_cold only) | at least 0.6 Vpp | | | 0.894, ss_cold fast | extracted | met |
| mismatch_yield (ss corners, 40 samples) | at least 0.95 | | | 1 at both corners, both modes | extracted core and CMFB | met |
| power_fast | at most 0.8 mW | 0.659 | | | extracted | met |
| startup_time, 1 and 100 us ramps | at most 20 us | 3.9 | | 8.1, ss_cold 1 us ramp | extracted | met |
| startup_state | at most 10 mV | 1.7 | | 3.6, ff_cold | extracted | met |
| model_settling, fast mode | at most 15 % | 7.0 | | 8.0, ff_hot | model against extracted | met |
| bias_startup (own row) | at most 20 us | 3.9 | | 8.1, ss_cold 1 us ramp | extracted | met |
| startup_supply (own row), bias core started on a 1 ms ramp | at most 0.95 V | 0.517 | | 0.735, ss_cold | schematic bias generator | met |
| startup_mismatch (own row), 40 samples at ss_cold, 100 us ramp | at most 20 us | | | 0 in every sample | extracted | met |
| output_swing_mismatch (own row, ss_cold, 40 samples) | at least 0.95 | | | 1, both modes | extracted | met |
| saturation_every_corner (own row) | at least 50 mV | 65.3 | 68.5 | -16.5, ff_hot slow | extracted | pending |
| saturation_spread (own row), mean less 3 sigma, 40 samples | at least 50 mV | | | 51.2, ss_hot fast | extracted | met |
| cm_shift (own row), mean + 3 sigma, 40 samples at ss_cold | at most 15 mV | | | 72.3, slow; 43.0, fast | extracted | pending |
| model_fast_settling (own row) | at most 50 ns | 24.5 | | 30.2, ss_hot | model | met |
| settling_full_swing_fast (own row), 0.3 V step | at most 50 ns | 23.1 | | 32.9, ss_hot | extracted | met |
| settling_full_swing_slow (own row), 0.3 V step | at most 200 ns | | 56.3 | 72.9, ss_hot | extracted | met |
| overload_recovery (own row) | at most 0.1 % | 0.0001 | 0.001 | 4.07, ff_cold slow | extracted | pending |
| mode_level (own row), MODE at 0.4, 0.5 and 0.6 VDD | at most 5 % | 0.0003 | | 0.008, ff_hot | schematic tail and bias | met |
| noise_fast (stretch, from .noise) | at most 12 nV/rtHz | 9.39 | | 11.18, ss_hot | extracted | met |
| gain_typical (stretch) | at least 66 dB | 72.9 | 80.1 | | extracted | met |
| offset_sigma (stretch, 40 samples) | none | 1.04 mV | | | extracted | measured |

Three rows of the project's own stand in signoff/pending with their reasons. saturation_every_corner is met at four corners with at least 60.1 mV and missed at ff_hot, where weak-inversion diodes (the IREF diode, the LEG replica diode, the VBF diode and the core's booster fold mirror) and the fold sinks that sit at their Vgs fall under vdss + 50 mV. cm_shift is missed because the CMFB is still the release's single set of plain pairs, after the doublet sets of the fourth attempt cost mismatch_yield at ss_hot. overload_recovery is met at nine of ten points and missed at ff_cold in slow mode, where the booster that the overload drives to the rail has not recovered by the end of the 100 ns reset. The design target of 55 degrees of CM phase margin is not met either (45.6 degrees at ff_cold in slow mode), so its row is not written yet. Fast-mode power is largest at ff_hot, 0.843 mW, above the 0.8 mW design target that the specification sets only at tt. The noise figure is an estimate from .noise in the amplify state, because ngspice has no periodic noise analysis.

A change of MODE while the stage runs spoils the amplify phase that it cuts. On this release a change from slow to fast can also spoil the first amplify phase after the next reset (by more than 0.1 % at ss_hot), so the cut sample and the next one are discarded. The table in section 8 of the datasheet and the record in doc/mode_change.md are those of the previous release and do not hold for this one.

The model bench fits the model from block runs at the corner, runs the gain-of-two stage on the model and on the transistors in fast mode, and prints both settling times. At tt the model settles in 24.5 ns against 22.9 ns, and at ss_hot in 30.2 ns against 29.7 ns. The fit, the model's equations and the cards for every corner are described in section 9 of the datasheet.

Three planted circuit faults are run by the same sign-off. mode_no_hysteresis puts the first release's plain MODE inverter and its direct drive of the gate switch back in place of the Schmitt trigger, so that MODE held near half the supply drains IREF, and fails mode_level (103 % at tt, design note on the MODE input). startup_disconnected removes the bias generator's start-up device and fails bias_startup at every corner. mode_phase_swapped drives the gate switch of the tail's fast fingers from the wrong phase of MODE, so fast mode keeps the slow currents, and the model fitted at the corner then misses model_fast_settling at four of the five corners: 58.5 ns at tt, 60.3 at ss_cold, 71.9 at ss_hot and 55.1 at ff_hot, with 47.5 ns at ff_cold, while the model still agrees with the patched transistors within 7.5 % (`signoff sim signoff/pemcas.toml model --samples 0 -j 5` on a copy of commit 53f0df8 with the patch applied). Halving the fast part of the tail alone was tried first and rejected as a fault, because it breaks the balance between the tail and the fixed loads, which sends the outputs to 0.93 V and fails every row of the stage, so the model bench would only have measured a broken OTA (`signoff sim signoff/pemcas.toml settle --corner ss_hot --at fast=1` on a copy of commit 4931382 with xmtf at 80 fingers: closed gain 1.739, settling 249 ns). The crossing corners outside CI are recorded in doc/crossings.md (`make crossings`'s benches at commit 0ab3bb2, each corner on one core): 94 of 99 results pass, and the five misses are saturation_every_corner at ff_hot_low, sf_hot, fs_hot and ff_hot_wcs, where the same weak-inversion diodes as at ff_hot fall short (1.5 mV at fs_hot in slow mode, on the core's booster fold mirror), and overload_recovery at ff_cold_wcs in slow mode (2.67 %). The table gives the least saturation margin and its device at each crossing corner. The reasons for every pending row are in signoff/pending, and the design failures met on the way are in doc/notes/.

`signoff run --release` was tried once on each configuration of the previous release, on a clean clone of commit e5c9537 with 8 cores, and gave SIGNOFF PASS on all three. It was not run on this one, whose pending list holds three rows of the project's own and the parts named in section 2.

![Step response of the gain-of-two stage](doc/stage_tt.png)

The plot shows the differential output of the gain-of-two stage for the first step at tt, from `make stage` on a fresh clone of commit b3954e8, with the core and the CMFB amplifier extracted.

## 3 Layout

The core and the CMFB amplifier are drawn by one Magic script each, layout/pemcas_core.tcl and layout/pemcas_cmfb.tcl, which place the kit's sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim generators from a table of rows and wire them with Metal2 stubs, Metal3 tracks and Metal4 trunks. `make layout` builds both into build/gds and adds the EXTBlock layer that Magic leaves off the rppd (layout/add_extblock.py). Every port is labelled on metal in the top cell. The drawn blocks have no wire-load capacitors, and signoff/pemcas.toml simulates both from their layouts with capacitance-only extraction, while pemcas_tail and pemcas_bias stay schematic with their wire loads.

In the core the main stack is one column, centred, with a booster column on each side. The input pair is twenty 3.5 um fingers in one palindromic row with dummies on TAIL at both ends, the loads xmlf and xmlc are interdigitated about one centroid, and each pair of cascodes is drawn as two crossed rows, because the two devices share no node. In the CMFB amplifier the pair tails and the replica tail share one array of finger pairs about one centroid, the difference pairs are interdigitated in the order xma1, xmb1, xmb2, xma2, xma2, xmb2, xmb1, xma1 with a dummy at each end, and the two PMOS diodes are interleaved. The design notes on the core layout and on the CMFB layout list what failed or changed on the way.

Each drawn block is judged alone by a configuration of kind analog. The results of `signoff run signoff/pemcas_core.toml -j 2` and `signoff run signoff/pemcas_cmfb.toml -j 2` at commit 3ab53cd are given in the following table. The current rows come from the blocks' own short benches (benches/core.sp and benches/cmfb.sp) on the extracted layouts at tt, ss_hot and ff_cold.

| Check | pemcas_core | pemcas_cmfb |
|---|---|---|
| DRC, the kit's KLayout decks | no violation | no violation |
| LVS | match | match |
| area | 14,234 um2, 110.9 by 128.4 um (at most 17,000) | 8,475.3 um2, 73.1 by 115.9 um (at most 9,000) |
| supply current, fast mode | 317.4 to 324.5 uA at rest (at most 340) | 54.6 to 56.7 uA at balance (at most 80) |
| planted fault core_wrong_drain | caught by LVS | |
| `make layout-rules`, LU.b and wide-metal spacing | no violation | no violation |

The planted fault core_wrong_drain is a patch to the core's script that straps one drain strip of the input pair to the other side's drain, and LVS catches it.

![Layout of pemcas_core](doc/pemcas_core_layout.png)

![Layout of pemcas_cmfb](doc/pemcas_cmfb_layout.png)

The pictures come from `make plot`, which runs layout/plot_layout.py on the built GDS with wells, implants and labels hidden. In the core the input and cascode rows are at the bottom of the centre column and the PMOS rows above them, with a booster column on each side. In the CMFB amplifier the tail array under the MIM units is at the bottom, the difference pairs and the replica's NMOS rows above it and the PMOS rows at the top, with the rppd column on the right.

## 4 Use

Four commands cover normal work. The first runs the gain-of-two stage at typical in both modes and writes doc/stage_tt.png. The second compiles the Verilog-A model with OpenVAF into build/model/pemcas_ota.osdi, which every simulation of the sign-off loads. The third builds the drawn blocks' GDS under build/gds. The fourth runs the tests as CI does: pytest, then the model and the layouts, then `signoff run` on every configuration in signoff/, then the layout rules below, then prints signoff/pending.

```
make stage
make model
make layout
make test
```

A further command measures two layout rules of the kit on the built GDS of pemcas_core and pemcas_cmfb under build/gds. The rules are LU.b, which keeps every part of N+ active outside NWell within 20 um of a substrate tie, and the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. It prints one `name = value` line for each rule and every violation with its layer and place in um, and it fails on a violation or on a file, cell or kit layer that it cannot read. `make test` runs it on both blocks.

```
make layout-rules
```

`.ci/run` installs what the project uses (make from Debian, numpy, scipy, pytest and matplotlib from PyPI), checks that ngspice, OpenVAF, Magic, KLayout, the KLayout Python and signoff are on the machine, and then calls `make test`.

Another command draws the typical curves of the Pemcas datasheet.

```
make datasheet
```

It builds the layouts and their pictures, runs the settle, gain, loop, swing, startup, noise and model benches at tt and the swing bench at ss_cold with `signoff sim` under build/datasheet, two cores at a time, and then writes the curves into doc/ with pemcas/datasheet.py. Each picture names the command, the commit and the corner of its run. The target takes about 5 minutes.

Two commands use the model for what is too long for CI, and neither runs in CI.

```
make model-cards
make linearity
```

The first runs the model bench at the five corners and writes one card of fitted parameters for each into model/cards, for decks that run the stage on the model. The second fits the model at tt and ss_cold as the model bench does, runs 305 clock cycles of the gain-of-two stage on it, a coherent sine of 0.6 Vpp and an amplitude sweep up to 1.2 Vpp, and writes the THD, the SFDR and the deviations from a straight line into doc/linearity.md with its command and commit.

Another command runs the crossing corners, which CI never runs.

```
make crossings
```

It runs the gain, settle and startup benches once at each corner that crossings/pemcas_crossings.toml adds to the sign-off configuration, two cores at a time unless CROSSINGS_OPTIONS says otherwise, and writes doc/crossings.md with each corner, bench, row, value and result and the commit that made them. The corners are the fast process at 85 C and 1.08 V, the skewed processes sf and fs at -20 C and 85 C at 1.08 V, where the stack has the least headroom, and the slow and fast processes with the passives of the opposite corner at both temperature ends. These three benches are the shortest that show each block failing. The gain bench lists every device's saturation margin and the margin levels of the bias generator, the settle bench runs the whole stage with its CMFB loop, and the startup bench is the only one that starts the bias generator.

A last command measures how the gain-of-two stage recovers when MODE changes while it runs, which CI never runs either.

```
make mode-change
```

It runs the mode_change bench of records/pemcas_records.toml at tt, ss_cold and ss_hot, starting in each mode, two cores at a time, and writes doc/mode_change.md with the recovery time, the error of the first phase after the change, the phases lost and the settling times of the bias nodes, and the commit that made them. The configuration includes the sign-off configuration and adds only stretch rows, so it gates nothing, and `make signoff` never reads it.

Settling against the size of the step is recorded by a further command outside CI.

```
make settle-steps
```

It runs the settle_steps bench of records/pemcas_records.toml at ss_cold and ss_hot in both modes, two cores at a time. Each run resets the stage before each of nine steps from 0.1 to 0.9 V differential at the output, and pemcas/settle_steps.py writes doc/settle_steps.md and doc/settle_steps.png with the settling times, the command and the commit. The target takes about 20 minutes.

## 5 Tools

The project needs ngspice 45 with the kit's OSDI models, OpenVAF for the Verilog-A model, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy and scipy, Magic 8.3 with the kit's magicrc for the layouts, KLayout 0.30 for the layout pictures, the KLayout Python module in $PYTHON_EXE (/opt/eda/bin/python3) for the EXTBlock step of the layouts, the layout rules and their tests, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, and SIGNOFF FAIL means that something failed that is not on it.

## 6 Files

| Folder | Contents |
|---|---|
| circuits/ | the four blocks and the top level, hand-written SPICE |
| benches/ | the stage subcircuit and one ngspice deck for each bench, and in benches/model/ the characterisation decks of the model bench |
| model/ | the Verilog-A model pemcas_ota and, in model/cards, its fitted parameters at each corner, generated by `make model-cards` |
| layout/ | the Magic script of each drawn block, the EXTBlock step and the layout plot script |
| pemcas/ | measurements in Python, run after the decks, and the layout rule script |
| tests/ | pytest cases, with the project's own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners, run by `make crossings` and never by CI |
| records/ | configurations of the records outside the sign-off, run by `make linearity`, `make mode-change` and `make settle-steps` and never by CI |
| doc/ | the datasheet, the design review table, the notes on design failures, the generated plots and the records |
