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

* The DC loop holds the summing nodes at VICM as in gain.sp. The two control
* voltages move the shifts apart, so the loop sets the differential output to
* their difference while the input common mode stays put.
vctlh  ctlh  0  0
vctll  ctll  0  0
lfbp   outp  nfbp 1g
lfbn   outn  nfbn 1g
vshp   nfbp  nshp 0
vshn   nfbn  nshn 0
eshp   nshp  sumn vol='(v(ctlh) - v(ctll))/2'
eshn   nshn  sump vol='(v(ctll) - v(ctlh))/2'

xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm
+      pemcas_stage



.control
set wr_singlescale
set wr_vecnames
op
let shift = v(xstage.xota.vocm) - v(vicm)
alter vshp dc = shift
alter vshn dc = shift

* The output common mode sits off VOCM by the CMFB's static error and moves
* with the input common mode, so the shift follows it for four more steps.
repeat 4
  op
  let shift = (v(outp) + v(outn))/2 - v(vicm)
  alter vshp dc = shift
  alter vshn dc = shift
end
op
let input_cm_error_mv = ((v(sump) + v(sumn))/2 - v(vicm)) * 1e3
print input_cm_error_mv

* each half of the range from the operating point outwards
* The first point of each sweep starts from an operating point solved at the
* configuration's coarser reltol, and some mismatch samples need more than
* the default 50 iterations to tighten it, so itl2 is raised.
option reltol=1e-6 vntol=1e-9 itl2=500
dc vctlh 0 0.8 0.005
wrdata swing_high.txt v(outp) v(outn) v(sump) v(sumn)
dc vctll 0 0.8 0.005
wrdata swing_low.txt v(outp) v(outn) v(sump) v(sumn)
quit
.endc

.end
