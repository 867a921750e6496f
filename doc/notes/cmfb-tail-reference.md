# CMFB tail reference and its kickback

## Failure

The CMFB pair tails, mirrored from a diode in the tail block, carried 1.54 to 1.84 times their reference over the corners and modes, and the output common mode sat up to 20 mV from VOCM. A replica reference with a high-impedance VBCM then let the stage's output common mode swing from 0.55 to 0.9 V in every step of the settle bench.

## Cause

The pair tails work at the pair's source, VOCM minus the pair's Vgs, which moves from 0.16 V at ss, -20 C to 0.45 V at ff, 85 C, while a diode reference sits at its own Vgs. In the replica loop the tails' gate-drain capacitance coupled each output step onto VBCM, whose loop then slewed from rail to rail.

## Fix

pemcas_cmfb carries its own reference: a replica pair device on VOCM over a replica tail, whose current a PMOS and NMOS mirror turn round at a tenth against ICM from the tail block. A follower drives VBCM from that node, so VBCM is low-impedance and the kickback leaves it in place, and 3 pF on ICM makes the loop single-pole. The common-mode error in the amplify state is -2.9 to 3.3 mV at tt, ss_cold and ss_hot in both modes, startup_state is at most 4.1 mV over the corners, and the stage settles in 17.6 to 28.4 ns fast (signoff run signoff/pemcas.toml, commit 8d4c471, schematic). The tail count of 37 takes up the 30 % that the narrow 0.4 mirror into ICM gives over.
