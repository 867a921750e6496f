# Pemcas

Pemcas is a fully differential telescopic cascode OTA on IHP SG13G2 sg13_lv devices. It runs from one supply of 1.08 to 1.32 V between -20 and 85 C and drives the gain-of-two switched-capacitor sampling stage of a sensor or audio front end. Gain comes from a single stage whose output resistance is near gm·ro², so the load capacitance alone compensates the loop. A static pin (MODE) selects a fast or a slow tail current.

Each NMOS cascode is regulated by a small folded-cascode booster that holds its source at the reference VDN, because the kit's NMOS devices reach gm/gds of only 15 to 35 where the stack lets them work. The PMOS side then sets the gain. Every bias margin follows the devices' saturation voltage plus 60 mV over temperature, and the output common mode is held at the centre of the output window.

This release closes every row of the specification over the five corners, both modes and the fixed-seed mismatch run on the schematic, except model_settling, which waits for the Verilog-A model. The CMFB amplifier is drawn and simulated from its extracted layout, the core is being drawn, and every part not built yet stands in signoff/pending.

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

Every figure below comes from one run, `signoff run signoff/pemcas.toml` at commit bdefe28, on the schematic of all four blocks with the kit's wire-load capacitors. Typical is tt, 1.2 V, 27 C. The worst case is taken over tt, ss_cold (ss, 1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff, 1.32 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), both modes. Nothing is extracted or modelled yet. The results are summarised in the following table.

| Row | Limit | tt fast | tt slow | Worst, where | Status |
|---|---|---|---|---|---|
| function_tt, closed-loop gain | 1.98 to 2.01 V/V | 1.9982 | 1.9992 | | met |
| function, closed-loop gain | 1.98 to 2.01 V/V | | | 1.9962 and 1.9995 | met |
| saturation_tt | at least 50 mV | 60.5 | 61.4 | | met |
| dc_gain | at least 60 dB | 72.9 | 80.2 | 68.1, ss_hot fast | met |
| dm_phase_margin | at least 60 deg | 85.1 | 86.3 | 84.6, ff_cold fast | met |
| cm_phase_margin | at least 45 deg | 66.7 | 55.5 | 52.8, ff_cold slow | met |
| booster_phase_margin | at least 60 deg | 69.9 | 73.6 | 66.9, ff_cold fast | met |
| settling_fast | at most 50 ns | 21.6 | | 28.2, ss_hot | met |
| settling_slow | at most 200 ns | | 52.3 | 66.1, ss_hot | met |
| output_swing (ss_cold only) | at least 0.6 Vpp | | | 0.892, ss_cold fast | met |
| mismatch_yield (ss corners, 40 samples) | at least 0.95 | | | 1 at both corners, both modes | met |
| power_fast | at most 0.8 mW | 0.636 | | | met |
| startup_time, 1 and 100 us ramps | at most 20 us | 6.4 | | 15.4, ss_cold 100 us ramp | met |
| startup_state | at most 10 mV | 2.4 | | 4.3, ff_cold | met |
| bias_startup (own row) | at most 20 us | 6.4 | | 15.4, ss_cold 100 us ramp | met |
| output_swing_mismatch (own row, ss_cold, 40 samples) | at least 0.95 | | | 1, both modes | met |
| model_settling | at most 15 % | | | model not built | pending |
| noise_fast (stretch, from .noise) | at most 12 nV/rtHz | 9.13 | | 10.85, ss_hot | met |
| gain_typical (stretch) | at least 66 dB | 72.9 | 80.2 | | met |
| offset_sigma (stretch, 40 samples) | none | 0.90 mV | | | measured |

The noise figure is an estimate from .noise in the amplify state, because ngspice has no periodic noise analysis. The booster loops cross at 37 and 100 MHz at tt, slow and fast, against 21 and 55 MHz for the differential loop. At both slow corners the tail, input-pair and load margin levels sit 61 to 67 mV above their devices' vdss in fast mode, and the least margin of any device over 40 mismatch samples is 52.8 mV. The planted fault startup_disconnected, which removes the bias generator's start-up device, fails bias_startup at every corner in the same run. The crossing corners outside CI are recorded in doc/crossings.md. The reasons for every pending row are in signoff/pending, and the design failures met on the way are in doc/notes/.

![Step response of the gain-of-two stage](doc/stage_tt.png)

The plot shows the differential output of the gain-of-two stage for the first step at tt, from `make stage` at commit 8d4c471 (schematic).

## 3 Layout

The CMFB amplifier is drawn by layout/pemcas_cmfb.tcl, a Magic script that places the kit's sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim generators and wires them with Metal2 stubs, Metal3 tracks and Metal4 trunks. Each transistor row is one generated device in its own guard ring. The tails xmta and xmtb and the replica tail xmrt share one array of nine rows, whose finger pairs meet one centroid in x and y, and the difference pairs are interdigitated about one centroid in the order xma1, xmb1, xmb2, xma2, xma2, xmb2, xmb1, xma1 with a dummy at each end. The diodes xmd and xmo are interleaved in pairs of fingers, and the mirror devices sit in one row (xmrp, xmrq) or in neighbouring rows (xmrn, xmrk). The four 60 um rppd stand in their own ring beside the upper rows, and the 3 pF capacitor is four MIM units above the tail array. Magic writes the rppd without EXTBlock, so `make layout` adds it with layout/add_extblock.py. The drawn block has no wire-load capacitors, and signoff/pemcas.toml simulates it from its layout with capacitance-only extraction. signoff/pemcas_cmfb.toml judges it alone, and the design note on the CMFB layout lists what failed or changed on the way.

The results of `signoff run signoff/pemcas_cmfb.toml -j 2` at commit d17bdaf are given in the following table. The current row comes from benches/cmfb.sp on the extracted layout at tt, ss_hot and ff_cold.

| Check | Result | Limit |
|---|---|---|
| DRC, the kit's KLayout decks | no violation | none |
| LVS | 23 devices and 7 ports match | match |
| area | 8,475.3 um2, 73.1 by 115.9 um | at most 9,000 um2 |
| supply current at balance, fast mode | 54.9 to 57.0 uA, highest at ss_hot | at most 80 uA |

`make layout-rules` finds no LU.b or wide-metal violation in pemcas_cmfb. The benches below ran at tt at the same commit, `signoff sim signoff/pemcas.toml gain settle loop startup --corner tt --samples 0 -j 2`, with the extracted CMFB and, with `--schematic`, with its schematic. Slow is fast=0, and ocm_error_mv is from the 1 us supply ramp.

| Figure | Mode | Extracted CMFB | Schematic CMFB |
|---|---|---|---|
| gain_db | fast | 72.883 | 72.883 |
| gain_db | slow | 80.178 | 80.178 |
| sat_margin_mv | fast | 65.662 | 65.662 |
| sat_margin_mv | slow | 66.612 | 66.612 |
| cm_pm_deg | fast | 64.531 | 66.635 |
| cm_pm_deg | slow | 52.336 | 55.633 |
| settle_ns | fast | 21.629 | 21.555 |
| settle_ns | slow | 52.247 | 52.045 |
| closed_gain | fast | 1.9982 | 1.9982 |
| closed_gain | slow | 1.9992 | 1.9992 |
| ocm_error_mv | both ramps | 2.6113 | 2.6113 |

The extracted wiring and the dummies' junctions cost the common-mode loop 2 to 3 degrees of phase margin and leave the DC figures unchanged. Over the five corners of the loop bench (`signoff sim signoff/pemcas.toml loop --samples 0 -j 2`), cm_pm_deg is least at ff_cold in slow mode, 49.48 deg extracted against 52.86 deg on the schematic and 45 deg allowed. The whole run of signoff/pemcas.toml over all corners has not been repeated since the CMFB was redrawn.

![Layout of pemcas_cmfb](doc/pemcas_cmfb_layout.png)

The picture comes from `make plot`, which runs layout/plot_layout.py on the built GDS with wells, implants and labels hidden. The nine tail rows under the MIM units are at the bottom, the difference pairs and the replica's NMOS rows above them and the PMOS rows at the top, with the rppd column on the right and the trunks on the left.

## 4 Use

Three commands cover normal work. The first runs the gain-of-two stage at typical in both modes and writes doc/stage_tt.png. The second builds the drawn blocks' GDS under build/gds. The third runs the tests as CI does: pytest, then the layouts, then `signoff run` on every configuration in signoff/, then prints signoff/pending.

```
make stage
make layout
make test
```

A further command measures two layout rules of the kit on the built GDS of pemcas_core and pemcas_cmfb under build/gds. The rules are LU.b, which keeps every part of N+ active outside NWell within 20 um of a substrate tie, and the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. It prints one `name = value` line for each rule and every violation with its layer and place in um, and it fails on a violation or on a file, cell or kit layer that it cannot read. The core is not drawn yet, so it fails for now, and it is not part of `make test`.

```
make layout-rules
```

`.ci/run` installs what the project uses (make from Debian, numpy, pytest and matplotlib from PyPI) and then calls `make test`.

Another command runs the crossing corners, which CI never runs.

```
make crossings
```

It runs the gain, settle and startup benches once at each corner that crossings/pemcas_crossings.toml adds to the sign-off configuration, two cores at a time, and writes doc/crossings.md with each corner, bench, row, value and result and the commit that made them. The corners are the fast process at 85 C and 1.08 V, the skewed processes sf and fs at -20 C and 85 C at 1.08 V, where the stack has the least headroom, and the slow and fast processes with the passives of the opposite corner at both temperature ends. These three benches are the shortest that show each block failing. The gain bench lists every device's saturation margin and the margin levels of the bias generator, the settle bench runs the whole stage with its CMFB loop, and the startup bench is the only one that starts the bias generator.

## 5 Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, Magic 8.3 with the kit's magicrc for the layouts, KLayout 0.30 for the layout picture, the KLayout Python module in $PYTHON_EXE (/opt/eda/bin/python3) for the EXTBlock step of the layouts, the layout rules and their tests, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, and SIGNOFF FAIL means that something failed that is not on it.

## 6 Files

| Folder | Contents |
|---|---|
| circuits/ | the four blocks and the top level, hand-written SPICE |
| benches/ | the stage subcircuit and one ngspice deck for each bench |
| layout/ | the Magic script of each drawn block and the layout plot script |
| pemcas/ | measurements in Python, run after the decks, and the layout rule script |
| tests/ | pytest cases, with the project's own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners, run by `make crossings` and never by CI |
| doc/ | the design review table, the notes on design failures and the generated plots |
