# Output common-mode error over the corners

## Failure

At tt the output common mode in reset sits 1.9 mV from VOCM, but 14.1 to 18.8 mV at ss_cold, ss_hot, ff_cold and ff_hot, against 10 mV allowed (startup_state). The first version of the CMFB tail was 17 % low at ss_cold and 13 % high at ff_cold, and the error was 25 to 32 mV.

## Cause

The difference pairs share a tail whose source follows VOCM minus their Vgs, from 0.2 V at ss_cold to 0.41 V at ff_cold, while the VBCM diode sits near 0.26 V. The VCMFB diode works at its Vsg of about 0.42 V against 0.23 V for the controlled loads. The pair turns the resulting current error into a common-mode error through only 0.2 mS.

## Fix

Partial. The CMFB tails and their diode moved to L = 4 um, the pair to 6 um by 0.5 um so its source stays higher at ss_cold, and the tail count was trimmed from 33 to 31 fingers to centre tt. The corner spread stays, and startup_state and startup_time are pending. The remedy is a VCMFB diode and a CMFB tail reference that work at the Vds of the devices they bias, as the plan's section on static demand asks.
