# NMOS gm*ro ceiling limits the gain

## Failure

The first sizing study at tt, 1.2 V, 27 C gave 51 dB of differential gain with the input pair at 0.5 um and the NMOS cascodes at 1 um, against the 60 dB of the specification.

## Cause

The sg13_lv_nmos output conductance is far higher than the PMOS one. At a drain-source voltage of 0.24 V and gm/Id near 16, gm/gds of a single device is 18 at L = 0.5 um, 22 at 1 um, 27 at 2 um and 32 at 4 um, while sg13_lv_pmos reaches 55 at 1 um. The NMOS side of the telescopic core then sets the output resistance (324 kohm against 2.5 Mohm on the PMOS side at tt), and the gain cannot exceed gm*ro of the input pair times that of the NMOS cascode, about 56 to 57 dB at tt, and less at ss, 85 C.

The device figures come from DC sweeps of single devices with ngspice and the kit's PSP models at tt, 27 C. The split of output resistance comes from the operating point of the whole OTA in a sizing run with ideal bias sources.

## Fix

Partial in the first cut, where the NMOS cascode was lengthened to 3 um and gave 53.8 dB at tt (signoff run signoff/pemcas.toml, commit 8967556, schematic). Each NMOS cascode is now regulated by a folded-cascode booster inside pemcas_core, with the cascode back at L = 0.5 um. The PMOS side then sets the gain, and dc_gain is 67.9 dB at worst (ss_hot fast) and 72.9 dB at tt fast (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
