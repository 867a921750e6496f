# Bias followers short of Vds at the margin levels

## Failure

With the margin levels moved to vdss + 60 mV, the tail and load followers of the bias generator lost saturation: the tail follower twin xmft fell to 21 mV in slow mode at ss_hot, its shunt xmht to 47 mV at tt, and the load follower's bias sink xmbl to 34 mV at ss_cold.

## Cause

In a flipped follower the twin's Vds is the shunt's Vgs minus the level it holds. The shunt itself sits at that same level, so it must be sparse for its own vdss, which makes its Vgs too small for the twin. A short-L shunt raises Vgs but its vdss rises with it.

## Fix

A source follower now sits between the follower output and the shunt gate (xmhf on the tail side, xmhg on the load side). It lifts the twin's drain by one Vgs, so the shunt can run long and sparse. The load follower's sinks moved to twice the width at L = 36 um. The least margin of every bias device over tt, ss_cold and ss_hot is 61.4 mV nominal (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
