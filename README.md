# Pemcas

Pemcas is a fully differential telescopic cascode OTA on IHP SG13G2 sg13_lv devices. It runs from one supply of 1.08 to 1.32 V between -20 and 85 C and drives the gain-of-two switched-capacitor sampling stage of a sensor or audio front end. Gain comes from a single stage whose output resistance is near gm·ro², so the load capacitance alone compensates the loop. A static pin (MODE) selects a fast or a slow tail current.

Each NMOS cascode is regulated by a small folded-cascode booster that holds its source at the reference VDN, because the kit's NMOS devices reach gm/gds of only 15 to 35 where the stack lets them work. The PMOS side then sets the gain. Every bias margin follows the devices' saturation voltage plus 60 mV over temperature, and the output common mode is held at the centre of the output window.

This release meets every row of the specification over the five corners, both modes and the fixed-seed mismatch run, with the core and the CMFB amplifier drawn in Magic and simulated from their extracted layouts, except model_settling, which waits for the Verilog-A model. Every part not built yet stands in signoff/pending.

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
| IREF | input | 10 uA reference current into the pin |
| MODE | input | static CMOS level, high selects fast, a weak pull-down selects slow |
| VICM | output | preferred input common mode, for the reset switches of the summing nodes |

## 2 Results

Every figure below comes from one run, `signoff run signoff/pemcas.toml -j 6` at commit 3ab53cd, with pemcas_core and pemcas_cmfb simulated from their extracted layouts (capacitance only) and pemcas_tail and pemcas_bias from their schematics with the kit's wire-load capacitors. Typical is tt, 1.2 V, 27 C. The worst case is taken over tt, ss_cold (ss, 1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff, 1.32 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), both modes. Nothing is modelled yet. The results are summarised in the following table.

| Row | Limit | tt fast | tt slow | Worst, where | Status |
|---|---|---|---|---|---|
| function_tt, closed-loop gain | 1.98 to 2.01 V/V | 1.9973 | 1.9983 | | met |
| function, closed-loop gain | 1.98 to 2.01 V/V | | | 1.9953 and 1.9984 | met |
| saturation_tt | at least 50 mV | 59.9 | 61.1 | | met |
| dc_gain | at least 60 dB | 72.9 | 80.2 | 68.1, ss_hot fast | met |
| dm_phase_margin | at least 60 deg | 85.1 | 86.2 | 84.7, ff_cold fast | met |
| cm_phase_margin | at least 45 deg | 63.7 | 51.7 | 48.8, ff_cold slow | met |
| booster_phase_margin | at least 60 deg | 72.4 | 75.3 | 69.9, ff_cold fast | met |
| settling_fast | at most 50 ns | 22.5 | | 29.1, ss_hot | met |
| settling_slow | at most 200 ns | | 54.7 | 69.3, ss_hot | met |
| output_swing (ss_cold only) | at least 0.6 Vpp | | | 0.911, ss_cold fast | met |
| mismatch_yield (ss corners, 40 samples) | at least 0.95 | | | 0.975, ss_hot fast (see below) | met |
| power_fast | at most 0.8 mW | 0.634 | | | met |
| startup_time, 1 and 100 us ramps | at most 20 us | 6.3 | | 15.4, ss_cold 100 us ramp | met |
| startup_state | at most 10 mV | 0.7 | | 2.9, ff_cold | met |
| bias_startup (own row) | at most 20 us | 6.3 | | 15.4, ss_cold 100 us ramp | met |
| output_swing_mismatch (own row, ss_cold, 40 samples) | at least 0.95 | | | 1, both modes | met |
| model_settling | at most 15 % | | | model not built | pending |
| noise_fast (stretch, from .noise) | at most 12 nV/rtHz | 9.40 | | 11.16, ss_hot | met |
| gain_typical (stretch) | at least 66 dB | 72.9 | 80.2 | | met |
| offset_sigma (stretch, 40 samples) | none | 1.03 mV | | | measured |

In that run one mismatch sample of the gain bench (ss_cold fast, sample 34) found no operating point, so signoff reported mismatch_yield as not measured. The sample converges once every node has 1 Tohm to ground (ngspice's rshunt, 1 pA at 1 V against the megaohms of the outputs), which signoff/pemcas.toml now sets for every run. `.ci/run` on a clean clone of commit 22b7b06 with an empty HOME repeated the whole sign-off with it: every figure of the table came out the same, and mismatch_yield was 40 of 40 at ss_cold in both modes and at ss_hot slow, and 39 of 40 at ss_hot fast, where the least margin of any device in the one failing sample is 47.7 mV. That run took 994 s on 8 cores.

The noise figure is an estimate from .noise in the amplify state, because ngspice has no periodic noise analysis. The booster loops cross at 30 and 82 MHz at tt, slow and fast, against 20 and 52 MHz for the differential loop. Their crossover is about a fifth lower than on the schematic, because the extracted wiring on each booster output and cascode gate (18 and 25 fF) adds to the 30 fF compensation. The planted fault startup_disconnected, which removes the bias generator's start-up device, fails bias_startup at every corner in the same run. The crossing corners outside CI are recorded in doc/crossings.md, from the schematic at an earlier commit. The reasons for every pending row are in signoff/pending, and the design failures met on the way are in doc/notes/.

![Step response of the gain-of-two stage](doc/stage_tt.png)

The plot shows the differential output of the gain-of-two stage for the first step at tt, from `make stage` at commit 08b996d, with the core and the CMFB amplifier extracted.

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

Three commands cover normal work. The first runs the gain-of-two stage at typical in both modes and writes doc/stage_tt.png. The second builds the drawn blocks' GDS under build/gds. The third runs the tests as CI does: pytest, then the layouts, then `signoff run` on every configuration in signoff/, then the layout rules below, then prints signoff/pending.

```
make stage
make layout
make test
```

A further command measures two layout rules of the kit on the built GDS of pemcas_core and pemcas_cmfb under build/gds. The rules are LU.b, which keeps every part of N+ active outside NWell within 20 um of a substrate tie, and the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. It prints one `name = value` line for each rule and every violation with its layer and place in um, and it fails on a violation or on a file, cell or kit layer that it cannot read. `make test` runs it on both blocks.

```
make layout-rules
```

`.ci/run` installs what the project uses (make from Debian, numpy, pytest and matplotlib from PyPI), checks that ngspice, Magic, KLayout, the KLayout Python and signoff are on the machine, and then calls `make test`.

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

## 5 Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, Magic 8.3 with the kit's magicrc for the layouts, KLayout 0.30 for the layout pictures, the KLayout Python module in $PYTHON_EXE (/opt/eda/bin/python3) for the EXTBlock step of the layouts, the layout rules and their tests, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, and SIGNOFF FAIL means that something failed that is not on it.

## 6 Files

| Folder | Contents |
|---|---|
| circuits/ | the four blocks and the top level, hand-written SPICE |
| benches/ | the stage subcircuit and one ngspice deck for each bench |
| layout/ | the Magic script of each drawn block, the EXTBlock step and the layout plot script |
| pemcas/ | measurements in Python, run after the decks, and the layout rule script |
| tests/ | pytest cases, with the project's own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners, run by `make crossings` and never by CI |
| records/ | measured records outside the sign-off, run by `make mode-change` and never by CI |
| doc/ | the design review table, the notes on design failures and the generated plots |
