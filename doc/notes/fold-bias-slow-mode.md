# Booster fold nodes collapse in slow mode

## Failure

The booster fold sinks went into triode in slow mode (-10.9 mV at ss_hot), while fast mode kept them near 90 mV.

## Cause

The fold-cascode gate was a replica Vgs over a resistor fed from VBB. VBB follows MODE, so the resistor drop fell from 0.14 V to 0.04 V in slow mode and the fold nodes with it.

## Fix

The fold-cascode gate is now a replica of a fold cascode stacked on a replica of a fold sink, both at their own densities and fed from VBB, so each fold node sits at the sinks' own Vgs in both modes. The fold sinks keep more than 60 mV at tt and at both slow corners in both modes (signoff run signoff/pemcas.toml, commit 8d4c471, schematic).
