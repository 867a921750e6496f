# Pemcas

Pemcas is a fully differential telescopic cascode OTA on IHP SG13G2 sg13_lv devices. It runs from one supply of 1.08 to 1.32 V between -20 and 85 C and drives the gain-of-two switched-capacitor sampling stage of a sensor or audio front end. Gain comes from a single stage whose output resistance is near gm·ro², so the load capacitance alone compensates the loop. A static pin (MODE) selects a fast or a slow tail current.

This release is the first cut. All four blocks are transistors, wired into the top level and run in the gain-of-two stage, and the core is drawn. Corners, mismatch, the CMFB layout, the Verilog-A model and the datasheet come next, and every figure not met yet stands in signoff/pending.

## 1 Block diagram

The top level pemcas contains four blocks, each one SPICE subcircuit in its own file.

```
   IREF  MODE                                              VDD
    |     |                                                 |
 +--v-----v-------+  TAIL                      +------------+-----------+
 |  pemcas_tail   |--------------------------->|      pemcas_core       |
 |  IREF mirror,  |  VBP (fixed load part) --->|  PMOS loads  <---------+---- VCMFB ----+
 |  fast and slow |  VBCM ---------------+     |  PMOS cascodes <- VCP  |               |
 |  legs on MODE  |  LEG --+             |     |  NMOS cascodes <- VCN  |               |
 +----------------+        |             |     |  NMOS input pair       |--OUTP, OUTN---+
                  +--------v---------+   |     +-----^------------------+               |
                  |   pemcas_bias    |   |           | INP, INN                         |
                  |  self-biased     |   |     +-----+-------------------------+        |
                  |  PTAT margins,   |   +---->|        pemcas_cmfb            |<-------+
                  |  replicas on LEG |-VOCM--->|  two NMOS pairs against VOCM  |
                  +---------+--------+         +-------------------------------+
                            +--> VCN, VCP, VICM (pin)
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

Every figure below comes from one run, `signoff run signoff/pemcas.toml` at commit 8967556, on the schematic of all four blocks with the kit's wire-load capacitors. Typical is tt, 1.2 V, 27 C. The worst case is taken over tt, ss_cold (ss, 1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff, 1.32 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), both modes. Nothing is extracted or modelled yet. The results are summarised in the following table.

| Row | Limit | tt fast | tt slow | Worst, where | Status |
|---|---|---|---|---|---|
| function_tt, closed-loop gain | 1.98 to 2.01 V/V | 1.9832 | 1.9859 | | met |
| function, closed-loop gain | 1.98 to 2.01 V/V | | | 1.855, ss_hot fast | pending |
| saturation_tt | at least 50 mV | 60.3 | 55.8 | | met |
| dc_gain | at least 60 dB | 53.8 | 54.9 | 39.5, ss_hot fast | pending |
| dm_phase_margin | at least 60 deg | 60.9 | 71.9 | 58.0, ff_hot fast | pending |
| cm_phase_margin | at least 45 deg | 76.7 | 68.9 | 65.1, ff_cold slow | met |
| settling_fast | at most 50 ns | 17.6 | | 342, ss_hot | pending |
| settling_slow | at most 200 ns | | 39.4 | 188, ss_hot | met |
| output_swing (ss_cold only) | at least 0.6 Vpp | | | 0, ss_cold fast; 0.583 slow | pending |
| mismatch_yield (ss corners, 40 samples) | at least 0.95 | | | 0, ss_cold fast; 0.975 ss_cold slow | pending |
| power_fast | at most 0.8 mW | 0.533 | | | met |
| startup_time, 1 and 100 us ramps | at most 20 us | 4.7 | | never within 10 mV, four corners | pending |
| startup_state | at most 10 mV | 1.9 | | 18.8, ss_hot | pending |
| bias_startup (own row) | at most 20 us | 3.5 | | 14.2, ss_cold 100 us ramp | met |
| model_settling | at most 15 % | | | model not built | pending |
| noise_fast (stretch, from .noise) | at most 12 nV/rtHz | 8.49 | | 9.95, ss_hot | met |
| gain_typical (stretch) | at least 66 dB | 53.8 | 54.9 | | missed |
| offset_sigma (stretch, 40 samples) | none | 0.94 mV | | | measured |

The noise figure is an estimate from .noise in the amplify state, because ngspice has no periodic noise analysis. The planted fault startup_disconnected, which removes the bias generator's start-up device, fails bias_startup at every corner in the same run. The reasons for every pending row are in signoff/pending and in doc/notes/.

![Step response of the gain-of-two stage](doc/stage_tt.png)

The plot shows the differential output of the gain-of-two stage for the first step at tt, from `make stage` at commit 8967556 (schematic).

The core is now drawn by layout/pemcas_core.tcl from the kit's Magic generators, 110.9 by 128.4 um or 14,234 um2, and the models configuration simulates its extraction with capacitance only. `signoff run signoff/pemcas_core.toml` finds no DRC violation, matches its 33 devices and 17 ports in LVS, and catches the planted fault core_wrong_drain, which straps one drain strip of the input pair to the wrong side, in LVS. Its own rows hold the core's current at rest in fast mode (319 to 326 uA against 340 uA) and its area (against 17,000 um2). The extracted core and its schematic compare at tt as follows, from `signoff sim signoff/pemcas.toml gain loop settle --corner tt --samples 0`, with and without `--schematic`.

| Figure | Extracted, fast | Schematic, fast | Extracted, slow | Schematic, slow |
|---|---|---|---|---|
| gain_db | 72.84 | 72.84 | 80.14 | 80.14 |
| sat_margin_mv | 64.7 | 64.7 | 66.0 | 66.0 |
| dm_pm_deg | 85.1 | 85.0 | 86.2 | 86.3 |
| boost_pm_deg | 72.4 | 69.6 | 75.3 | 73.4 |
| boost_ugf_mhz | 81.9 | 103.4 | 30.3 | 38.7 |
| settle_ns | 22.2 | 21.4 | 53.7 | 51.3 |

The wiring on each booster output and cascode gate, about 18 and 25 fF, adds to the 30 fF compensation capacitor, so each booster crosses over about a fifth lower than in the schematic and gains phase margin. The design note Core layout from the kit's device generators gives the failures met while drawing it.

![Layout of the core](doc/pemcas_core_layout.png)

The picture comes from `make plot`, which draws the built GDS with layout/plot_layout.py.

## 3 Use

Two commands cover normal work. The first runs the gain-of-two stage at typical in both modes and writes doc/stage_tt.png. The second runs the tests as CI does: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending.

```
make stage
make test
```

The drawn blocks are built from their Magic scripts in layout/ into build/gds, which `make test` does before it runs signoff. `make plot` draws the pictures of the layouts in doc/ from the built GDS.

```
make layout
make plot
```

A further command measures two layout rules of the kit on the built GDS of pemcas_core and pemcas_cmfb under build/gds. The rules are LU.b, which keeps every part of N+ active outside NWell within 20 um of a substrate tie, and the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. It prints one `name = value` line for each rule and every violation with its layer and place in um, and it fails on a violation or on a file, cell or kit layer that it cannot read. The core measures clean. The CMFB amplifier is not drawn yet, so the command fails for now, and it is not part of `make test`.

```
make layout-rules
```

`.ci/run` installs what the project uses (make from Debian, numpy, pytest and matplotlib from PyPI) and then calls `make test`.

A third command runs the crossing corners, which CI never runs.

```
make crossings
```

It runs the gain, settle and startup benches once at each corner that crossings/pemcas_crossings.toml adds to the sign-off configuration, two cores at a time, and writes doc/crossings.md with each corner, bench, row, value and result and the commit that made them. The corners are the fast process at 85 C and 1.08 V, the skewed processes sf and fs at -20 C and 85 C at 1.08 V, where the stack has the least headroom, and the slow and fast processes with the passives of the opposite corner at both temperature ends. These three benches are the shortest that show each block failing. The gain bench lists every device's saturation margin and the margin levels of the bias generator, the settle bench runs the whole stage with its CMFB loop, and the startup bench is the only one that starts the bias generator.

## 4 Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Magic with the kit's device generators for the layouts, KLayout for their pictures, Python 3.11 with numpy, the KLayout Python module in $PYTHON_EXE (/opt/eda/bin/python3) for the layout rules and their tests, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, and SIGNOFF FAIL means that something failed that is not on it.

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | the four blocks and the top level, hand-written SPICE |
| benches/ | the stage subcircuit and one ngspice deck for each bench |
| layout/ | the Magic scripts of the drawn blocks and the layout plot script |
| pemcas/ | measurements in Python, run after the decks, and the layout rule script |
| tests/ | pytest cases, with the project's own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the crossing corners, run by `make crossings` and never by CI |
| doc/ | the design review table and the notes on design failures |
