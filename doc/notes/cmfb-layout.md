# CMFB layout from the kit's device generators

The CMFB amplifier is drawn by layout/pemcas_cmfb.tcl from the Magic generators sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. Each transistor row is one generated device with its guard ring, and Metal3 tracks over the fingers carry every source and drain to Metal4 trunks left of the rows. The first drawing was made for the CMFB with a VBCM input, and the block was redrawn when the replica tail reference, its four rppd and its 3 pF capacitor came in. The sections below give what failed or had to change on the way to a clean DRC, an LVS match and the project's own layout rules.

## Floorplan

| Place | Devices |
|---|---|
| bottom, nine rows | tail array of xmta, xmtb and xmrt, with the MIM units on Metal5 and TopMetal1 above it |
| above the tails | difference pairs, then xmrr, xmrf, xmrn and xmrk one row each |
| top, in NWell | xmrq with xmrp, then the diodes xmd and xmo |
| right of the upper rows | the rppd chain in its own ring |
| left | fourteen Metal4 trunks with the port labels |

The drawing is 73.1 by 115.9 um, 8,475 um2.

## Guard ring too close to the gates

With the bottom gate contacts left out (botc 0), the kit's deck found pSD.i and pSD.j errors, a pSD edge less than 0.30 um from a gate, on both device types. The generator places its guard ring as close as the missing contact row allows, which is too close for IHP's implant rules. Every row therefore keeps both gate contact rows, and the source and drain strips reach their nets through Via2 onto Metal3 tracks laid over the fingers, since the bottom gate pads leave no room for strips to leave the diffusion on Metal2.

## Metal2 pads below the minimum area

The generator puts Via1 and a Metal2 pad on every gate contact. On 0.5 um fingers a pad is 0.28 by 0.29 um, 0.081 um2 against 0.144 um2 (M2.d). The script grows every pad that carries no stub to 0.15 um2, outward from the device.

## Rings left untied

The first extraction had all NMOS bodies on an untied substrate and the PMOS bodies on a floating well. The script had taken the guard ring's centre line from the selection box of the generated cell, which reaches 0.46 um beyond it, so the Via2 meant for the ring's Metal2 landed beside it. The ring is now found from the placement corner, which is the ring's lower left centre line, and the cell's centre. The rppd ring follows the same rule.

## Old layouts coming back

A `load` of a cell whose .mag is still in the folder reads the old drawing, and new devices were placed on top of it. Magic also ends with exit status 0 after a Tcl error, and a broken script once left the previous GDS in place, which then passed LVS. The script now starts in an emptied build/mag/pemcas_cmfb, and `make layout` removes the GDS before Magic runs and fails when none is written.

## Odd finger counts in the tail array

Every row is one shared diffusion, so two neighbouring fingers of different devices must share a source strip, and each device's fingers come in pairs about a drain. The schematic gave each pair tail 37 fingers of 4 um, and an odd count leaves one drain at a row end. The tails are therefore drawn as 74 fingers of 2 um and the replica tail xmrt as 48, with width and length unchanged, so that all three share one finger width and the 37 to 24 ratio holds without a narrow-width error between them. The 98 finger pairs stand in a 9 by 11 array whose middle unit is a dummy. Three units of xmta round the middle are mirrored by three of xmtb, and every other unit is mirrored by one of its own device, so all three tails meet the middle exactly in x and y.

## Dummies on a signal net

A dummy finger at each row end shares its strip with the last active finger and takes that strip's net on its drain, gate and source, which LVS drops. The tail, diode and mirror rows end on their supply. The pair row, in the order xma1, xmb1, xmb2, xma2, xma2, xmb2, xmb1, xma1, ends on sa, the tail of the OUTP pair, and the mirror row ends on rn beside xmrq. Magic gives such a dummy nearly the whole net's junction area (as near 28 pm2 and ps near 0.21 mm on sa), so the extracted netlist carries some tens of fF more on sa and rn than the drawing has. The gain bench's post counts the devices in the cells that the run simulated and passes over these shorted dummies.

## Coupling between the pair tails

The first extraction of the redrawn block put 75 fF between sa and sb, whose tracks lay side by side in every tail row, and 63 fF from the replica tail cr to sa against 8 fF to sb. The tracks of a row now run in the order of a fixed list with cr between sa and sb, and every other row turns the order round above the supply. The couplings from cr to sa and sb became 64 and 69 fF, sa and sb no longer couple, and their totals to other nets are 152 and 145 fF.

## MIM units and their straps

The kit's Magic generator draws a cap_cmim of at most 30 um a side, so the 44.7 um square of the schematic became four 22.35 um squares of the same area, and the schematic lists the four units. Their longer edge adds 7 fF. The generator joins the units of each column but not the columns, whose Metal5 plates stay 0.6 um apart and whose TopMetal1 plates stay 2.2 um apart. A Metal5 strap along the bottom overlaps both bottom plates and runs to the VSS trunk, since a separate strap beside 23 um wide plates would need 0.6 um of space (M5.f). A TopMetal1 strap above the top tabs joins the top plates and runs to the ICM trunk through TopVia1 and Via4. It keeps 1.65 um from the plates, because through the tabs it is one net with them and a narrower gap is a notch under TM1.b.

## rppd without EXTBlock

Magic writes its rppd cell without EXTBlock (111/0), and Magic's own GDS reader only recognises an rppd body where PolyRes, EXTBlock, SalBlock and pSD overlap. The resistors would read back as plain poly. `make layout` therefore runs layout/add_extblock.py after Magic, which draws EXTBlock 0.18 um round each body and its contact heads (Rppd.d) and closes the gaps between neighbouring bodies (EXTB.b).

## Area alone is no row

A configuration of kind analog with only the area row stopped with "no binding row is measured by a bench". The block configuration therefore also runs benches/cmfb.sp, the CMFB at balance under the tail and bias blocks, and holds its supply current to the power budget.

## Extracted against schematic

The benches gain, settle, loop and startup ran at tt with `signoff sim signoff/pemcas.toml gain settle loop startup --corner tt --samples 0 -j 2`, once with the CMFB extracted and once with `--schematic`. The schematic has no wire loads. The figures are given below, where slow is fast=0 and the start-up rows are the 1 us ramp.

| Figure | Mode | Extracted | Schematic |
|---|---|---|---|
| gain_db | slow | 80.178 | 80.178 |
| gain_db | fast | 72.883 | 72.883 |
| sat_margin_mv | slow | 66.612 | 66.612 |
| sat_margin_mv | fast | 65.662 | 65.662 |
| cm_pm_deg | slow | 52.336 | 55.633 |
| cm_pm_deg | fast | 64.531 | 66.635 |
| settle_ns | slow | 52.247 | 52.045 |
| settle_ns | fast | 21.629 | 21.555 |
| closed_gain | slow | 1.9992 | 1.9992 |
| closed_gain | fast | 1.9982 | 1.9982 |
| ocm_error_mv | 1 us ramp | 2.6113 | 2.6113 |

The DC figures agree to the last digit, because extraction adds capacitance only. The common-mode loop loses 3.3 degrees in slow mode and 2.1 degrees in fast mode to the extracted wiring and the dummies' junctions. The loop bench over its five corners, `signoff sim signoff/pemcas.toml loop --samples 0 -j 2`, finds the least cm_pm_deg at ff_cold in slow mode, 49.48 deg extracted against 52.86 deg on the schematic, where 45 deg is allowed.

## Redraw for the two pair sets, taken out

The CMFB of the fourth widening attempt (design note on widening the CMFB difference pairs) was drawn by a rewritten layout/pemcas_cmfb.tcl at commits c547b9d to 660ae77: doublet rows over Metal3 channels, a tail array of an even row count for each set with one dummy on each half tail, and two reference loops. It passed DRC and LVS and brought the coupling between the half tails from 10.7 fF to between 0.4 and 7.2 fF, but it took 14,870 um2 against the block's 9,000 um2 row. When the circuit was taken out the script went back to the release drawing, whose pair tails still differ by 24 % to VSS with both end dummies on sa (`make net-pairs`). Balancing the tails of the present drawing stands in signoff/pending.
