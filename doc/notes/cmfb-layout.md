# CMFB layout from the kit's device generators

The CMFB amplifier is drawn by layout/pemcas_cmfb.tcl from the Magic generators sg13_lv_nmos and sg13_lv_pmos, one generated device a row with its guard ring. The failures below were met on the way to a clean DRC and an LVS match. The core will be drawn the same way.

## Guard ring too close to the gates

With the bottom gate contacts left out (botc 0), the kit's deck found pSD.i and pSD.j errors, a pSD edge less than 0.30 um from a gate, on both device types. The generator places its guard ring as close as the missing contact row allows, which is too close for IHP's implant rules. Every row therefore keeps both gate contact rows, and the source and drain strips reach their nets through Via2 onto Metal3 tracks laid over the fingers, since the bottom gate pads leave no room for strips to leave the diffusion on Metal2.

## Metal2 pads below the minimum area

The generator puts Via1 and a Metal2 pad on every gate contact. On the 0.5 um pair fingers a pad is 0.28 by 0.29 um, 0.081 um2 against 0.144 um2 (M2.d). The script grows every pad that carries no stub to 0.15 um2, outward from the device.

## Rings left untied

The first extraction had all NMOS bodies on an untied substrate and the PMOS bodies on a floating well. The script had taken the guard ring's centre line from the selection box of the generated cell, which reaches 0.46 um beyond it, so the Via2 meant for the ring's Metal2 landed beside it. The ring is now found from the placement corner, which is the ring's lower left centre line, and the cell's centre.

## Old layouts coming back

A `load` of a cell whose .mag is still in the folder reads the old drawing, and new devices were placed on top of it. Magic also ends with exit status 0 after a Tcl error, and a broken script once left the previous GDS in place, which then passed LVS. The script now starts in an emptied build/mag/pemcas_cmfb, and `make layout` removes the GDS before Magic runs and fails when none is written.

## Dummies on a signal net

Every row is one shared diffusion, and a dummy finger at each end shares its strip with the last active finger. Both devices of a family have odd finger counts (31 tail fingers, 9 diode fingers), so some row ends are drains, and the dummies there sit on sa, sb, nout or VCMFB with drain, gate and source tied, which LVS drops. Magic gives such a dummy nearly the whole net's junction area (as near 23 pm2 and ps near 0.17 mm on sa), so the extracted netlist carries some tens of fF more on those nets than the drawing has. The gain bench's post then found 175 devices instead of the 83 of the schematics. It now counts the devices in the cells that the run simulated and passes over the shorted dummies.

Odd counts also rule out an exact common centroid. The tails reach one in x and miss by 1/31 of the row pitch in y, and the diodes miss by 1/9 of a finger pitch along their row.

## Slow settling at ss_hot after the pairs were split

With the CMFB extracted, settling_slow missed its 200 ns at ss_hot with 236.6 ns, where the schematic had given 188.1 ns. Taking the extracted wiring capacitors or the dummies out of the netlist moved the figure by less than 7 ns, so the cause lay in the devices. The common centroid needs each pair device as two 3 um fingers in place of one 6 um finger. With ng=2 in the schematic as well, the output common mode in reset at ss_hot in slow mode falls by 0.74 mV to 0.6397 V, as in the extracted run, and the schematic settles in 226 ns. At ss, 85 C the NMOS cascode is already in triode and the stage creeps towards its final value, so this small shift moves the last crossing of the 0.1 % band by a fifth.

The schematic now gives the drawn fingers (ng=2), and settling_slow fails at ss_hot. It is not listed as pending, because the row was met before. The remedy in view is the gain-boosted core of the architecture, since the creep comes from the core's low gain at that corner.

## Area alone is no row

A configuration of kind analog with only the area row stopped with "no binding row is measured by a bench". The block configuration therefore also runs benches/cmfb.sp, the CMFB at balance under the tail and bias blocks, and holds its supply current to the power budget.
