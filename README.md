# Pemcas

Pemcas is a fully differential telescopic cascode OTA on IHP SG13G2 sg13_lv devices. It runs from one supply of 1.08 to 1.32 V between -20 and 85 C and drives the gain-of-two switched-capacitor sampling stage of a sensor or audio front end. Gain comes from a single stage whose output resistance is near gm·ro², so the load capacitance alone compensates the loop. A static pin (MODE) selects a fast or a slow tail current.

This release is the first cut. All four blocks are transistors, wired into the top level and run in the gain-of-two stage. Corners, mismatch, layout, the Verilog-A model and the datasheet come next, and every figure not met yet stands in signoff/pending.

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

RESULTS_TABLE

## 3 Use

Two commands cover normal work. The first runs the gain-of-two stage at typical in both modes and writes doc/stage_tt.png. The second runs the tests as CI does: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending.

```
make stage
make test
```

`.ci/run` installs what the project uses (make from Debian, numpy, pytest and matplotlib from PyPI) and then calls `make test`.

## 4 Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, and SIGNOFF FAIL means that something failed that is not on it.

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | the four blocks and the top level, hand-written SPICE |
| benches/ | the stage subcircuit and one ngspice deck for each bench |
| pemcas/ | measurements in Python, run after the decks |
| tests/ | pytest cases, with the project's own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
