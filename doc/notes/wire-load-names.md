# Wire-load names taken twice

## Failure

After the MODE input and the CMFB's fast current path were both added to pemcas_tail, every deck that included the tail stopped with "device already exists" on c.xstage.xota.xtail.xcw40.c1, and the whole sign-off run gave no value (`signoff run signoff/pemcas.toml -j 6` at commit d44e904).

## Cause

Both changes numbered their new wire-load capacitors from xcw40, the first free number when each was written, and the merge kept both sets.

## Fix

The fast path's wire loads are xcw50 to xcw52. A check over every circuit file for repeated instance names found no other.
