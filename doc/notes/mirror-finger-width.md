# Mirror ratios off by narrow-width effect and Vds

## Failure

In the first tail mirror the CMFB tails carried 47 uA against 37 uA planned, and the output common mode sat 45 mV above VOCM at tt.

## Cause

Two effects added up. Legs drawn as one 2.73 um finger beside a reference of 5 um fingers carried 21% less current per um, from the narrow-width shift of the threshold. The PMOS mirror that turns the VBCM leg round had its output 0.4 V further from its rail than its diode, which adds about 12% at L = 1 um.

## Fix

Every NMOS mirror device in the tail block uses 1 um fingers at 1 uA each, and every PMOS load and its references use the core load's 10.4 um fingers. The legs run under cascodes at the tail's Vds, the VBP reference under a cascode replica at the load's Vds, and the VBCM mirror output is lifted by a stacked diode. The output common-mode error at tt fell to about 3 mV in the sizing run.
