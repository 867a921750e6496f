# Model bench log with split figure lines

## Failure

In the planted fault mode_phase_swapped the model bench at ss_cold stopped with "ac_slow/run.log prints no supply_a", so signoff could not judge model_fast_settling at that corner and counted the fault as not caught (signoff run signoff/pemcas.toml -j 5, commit 6709903). Every other corner and the clean run gave all their figures.

## Cause

The bench sent ngspice's standard output and its messages into one file. ngspice writes the messages (gmin stepping notes, the kit's vmax warnings) unbuffered and the printed figures buffered, so a note landed inside the line "supply_a = ...", and the reader found no such line.

## Fix

Each run of the bench now writes its standard output to run.log and its messages to run.err, and both are searched for errors. The figures are read from run.log alone.
