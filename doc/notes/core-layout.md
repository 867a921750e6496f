# Core layout from the kit's device generators

The core is drawn by layout/pemcas_core.tcl from the Magic generators sg13_lv_nmos, sg13_lv_pmos and cap_cmim. The main stack is one column, centred, with a booster column on each side and Metal4 trunks in the channels between them. The failures below were met on the way to a clean DRC and an LVS match, and the last two on the way to simulating the extracted core.

## Input pair without a shared centroid

An interdigitated row whose ends sit on TAIL holds the pair's fingers in twos around each drain. With fourteen fingers a side there are seven twos a side, and no row or pair of rows of seven twos puts both devices on one centroid. Sixteen fingers would be 4.375 um each, whose half width is off the 5 nm grid. Eight fingers of 8.75 um gave a centroid but moved the margin levels, because the input replica in pemcas_bias keeps 3.5 um fingers. The tail margin rose and the input margin fell by about 11 mV at tt. The pair now has twenty fingers of 3.5 um in one palindromic row, W and L unchanged, and the tail and input margins at tt are within 6 mV of those with fourteen fingers.

## Cascode pairs with no node in common

The NMOS cascodes share neither drain nor source, and neither do the PMOS cascodes, so their fingers cannot share a diffusion. Each pair is drawn as two rows of two diffusions, crossed so that both devices share the centroid, and the diffusions of a row share the ring between them.

## Dummies on signal nets

Magic's flat extraction gives a device whose source and drain are one net the whole diffusion area of that net once more. A dummy on an input drain would have added some tens of fF to the cascode-source node in simulation that the drawing does not have. Dummies therefore sit only where a row ends on VDD, VSS or TAIL, and the script refuses any other. The cascode rows, the fold cascodes and the booster input pairs have none. The TAIL dummies of the input row still carry about 21 pm2 and 0.17 mm of extra junction in the extracted netlist, on a common-mode node.

## Booster columns drawn on top of each other

Magic refuses to place a generated cell on top of an equal one, and the second booster's rows came out of the same generator calls as the first's. The selection then returned the wrong box and the rows stacked up far above the others. Each column is now generated apart from the others and then moved into place.

## Trunks drawn at one point

The first extraction had 114 nets against 31, with every ring off its supply. The reach of each trunk was kept in a nested dict that Tcl's `dict lappend` does not support, so each trunk was drawn around its last track only. The reach is now an array keyed by channel and net.

## Via2 lost to the grid

Some strips stayed open although their Via2 was in the .mag. A via box drawn around an off-grid centre came out 0.195 um tall after snapping, and Magic's output rule, a 0.19 um cut with a 5 nm border, fits no cut in it. The via procedure now snaps the centre before it draws the box.

## Metal3 notch at a trunk

The kit's deck found M3.b, 0.065 um between the booster's dinn input track and a main dinn track where both meet the trunk. The script now fills the gap between two Metal3 lines of one net that come closer than 0.21 um, and still stops on two different nets.

## Wiring capacitance of the main path

The first extraction put 58 fF on each input drain, 93 fF on each output and 126 fF on each load drain, against the 4 to 8 fF of the former wire loads. Most of it was coupling between neighbouring strips, which the generator covers with Metal2 along their whole length, and the VSS track running over the fingers between the main-path tracks. The strips now stay on Metal1 and reach their tracks through Via1 and Via2 stacks, the supply reaches each ring from the row ends, and the tracks of the two sides mirror each other about the middle of the row. The figures fell to 44, 51 and 72 fF, equal between the sides within 1 fF.

## Area alone is no row

A configuration of kind analog with only the area row stopped with "no binding row is measured by a bench". The block configuration therefore runs benches/core.sp, the core at rest under the other three blocks, and holds its supply current.

## Device names of the extracted core

With the core extracted, the gain bench's post counted 360 devices against 122, and the startup deck stopped on "no such vector @n.xstage.xota.xcore.xmin1.nsg13_lv_nmos[vdss]", since the extracted netlist has one device a finger under new names. The posts now count the devices in the cells that the run simulated, pass over shorted dummies, and find a schematic device's fingers by its gate, drain and source nets. The startup deck reads the input pair's vdss from a listing at the end of the run in place of a saved vector.

## One output coupled into one input

The extracted core coupled OUTN into INP by 0.427 fF against 0.004 fF from OUTP into INN (`make net-pairs` at commit 70907da). The input pair's gate tracks run above its row, INP uppermost, and the lowest track of the NMOS cascode row above them was OUTN, because a row with an even number of middle nets put its supply track in the middle. Every row that carries both sides of the path now has its supply track at both edges, which shields the path tracks from the gate tracks of the row below. `make net-pairs` at commit f31ea9c gives 0.083 fF against 0.004 fF, and the paired nets of the core are given in the following table (extracted wiring capacitance, in fF).

| Nets | Total, first | Total, second | To VSS, first | To VSS, second | Between |
|---|---|---|---|---|---|
| OUTP, OUTN | 52.00 | 52.58 | 7.92 | 7.95 | 1.09 |
| INP, INN | 24.77 | 23.64 | 12.60 | 11.40 | 7.98 |
| dinp, dinn | 43.94 | 43.38 | 12.00 | 11.23 | 0.76 |
| BOOSTP, BOOSTN | 18.26 | 18.50 | 6.44 | 6.58 | 0.00 |
| CASCP, CASCN | 25.06 | 24.88 | 15.45 | 15.28 | 1.92 |

The remaining 0.08 fF and the 1.2 fF difference between INP and INN to VSS come from the trunk channels, which were not changed. The settle bench at tt (`signoff sim signoff/pemcas.toml settle --corner tt -j 2` at f31ea9c) gives 22.5 ns and 54.7 ns, as before, and a closed gain of 1.998 and 1.999.
