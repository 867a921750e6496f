# Low-frequency Miller capacitance of the input pair

## Failure

With the input pair at 96 um by 1 um, the gain-of-two stage settled to a closed-loop gain of 1.977 at tt, outside the 1.98 to 2.01 of the function rows, although the OTA gain at that output was 490 and the gate capacitance of each input device 0.47 pF.

## Cause

At low frequency the NMOS cascode is loaded by the PMOS side's megaohms, so its source impedance is about Rp/(gm*ro) and the input drain swings about 18 times the input. The gate-drain overlap of 42 fF is multiplied accordingly, and the AC input capacitance measured in the amplify state was 1.31 pF per side. The feedback factor fell to 0.17, and the static error of the stage doubled.

## Fix

The input pair went back to 48 um by 0.5 um, which halves the overlap and quarters the gate area. With the NMOS cascode at 3 um the closed-loop gain came to 1.983 at tt in a sizing run with ideal bias sources, and to 1.9832 fast and 1.9859 slow with the real bias generator (signoff run signoff/pemcas.toml, commit 8967556, tt, schematic).
