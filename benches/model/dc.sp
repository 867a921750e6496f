* =============================================================================
* dc.sp  Held-output DC transfer of the OTA for the model fit
* =============================================================================

.include header.spice
.include cells.spice
.include circuits/pemcas.sp

.param mode_fast = 1
.param hold_cm   = 0.6

* supplies, reference and mode
vdda   vdda  0     {vdd}
iref   vdda  iref  10u
rir    vdda  iref  1meg
cir    vdda  iref  0.5p
vmode  nmode 0     {mode_fast * vdd}
rmode  nmode mode  1k

xota   vdda 0 pinp pinn outp outn iref mode vicm  pemcas

* inputs about V(VICM), by vid
vid    nid   0     dc 0
bip    pinp  0     v = v(vicm) + v(nid)/2
bin    pinn  0     v = v(vicm) - v(nid)/2

* Outputs held about hold_cm, the free output common mode, by vsw. The CMFB
* amplifier then sees its own balance at every point of both sweeps.
vsw    nsw   0     dc 0
bhp    nhp   0     v = hold_cm + v(nsw)/2
bhn    nhn   0     v = hold_cm - v(nsw)/2
vhp    outp  nhp   0
vhn    outn  nhn   0

.control
set wr_singlescale
set wr_vecnames

* output current against the input, outputs at rest
dc vid -0.4 0.4 4m
let side = (i(vhp) - i(vhn))/2
wrdata dc_input.txt side

* output current against the output, at two inputs
dc vsw -1 1 10m
let side = (i(vhp) - i(vhn))/2
wrdata dc_output.txt side
alter vid dc = 1m
dc vsw -1 1 10m
let side = (i(vhp) - i(vhn))/2
wrdata dc_output_step.txt side
quit
.endc

.end
