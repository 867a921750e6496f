* =============================================================================
* swing.sp  Differential output range at 55 dB of incremental gain
* =============================================================================

.include sc_stage.sp
.include ../circuits/pemcas.sp

.param fast = 1
.param vsrc = {vdd/2}

* supplies, reference and mode
vdda   vdda  0  {vdd}
iref   vdda  iref 10u
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
vmode  nmode 0  {fast * vdd}
rmode  nmode mode 1k

* amplify state, reset gates open
vrst   rst   0  0
vrstb  rstb  0  {vdd}
vsp    sp    0  {vsrc}
vsn    sn    0  {vsrc}

* The DC loop holds the summing nodes at VICM as in gain.sp. The shifts move
* apart by the swept control voltage, so the loop sets the differential output
* to it while the input common mode stays put.
.param shift = 0
.param side  = 1
vctl   ctl   0  0
lfbp   outp  nfbp 1g
lfbn   outn  nfbn 1g
eshp   nfbp  sumn vol='shift + side*v(ctl)/2'
eshn   nfbn  sump vol='shift - side*v(ctl)/2'

xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm
+      pemcas_stage



.control
set wr_singlescale
set wr_vecnames
op
let first_shift = v(xstage.xota.vocm) - v(vicm)
alterparam shift = $&first_shift
reset
op
let input_cm_error_mv = ((v(sump) + v(sumn))/2 - v(vicm)) * 1e3
print input_cm_error_mv

* each half of the range from the operating point outwards
option reltol=1e-6 vntol=1e-9
dc vctl 0 0.5 0.0025
wrdata swing_high.txt v(outp) v(outn) v(sump) v(sumn)
alterparam side = -1
reset
option reltol=1e-6 vntol=1e-9
dc vctl 0 0.5 0.0025
wrdata swing_low.txt v(outp) v(outn) v(sump) v(sumn)
quit
.endc

.end
