* =============================================================================
* gain.sp  Open-loop gain and saturation margins in the amplify state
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

* The differential DC loop is closed by an inductor from each output to the
* opposite summing node, in series with a shift of V(VICM) - V(VOCM) that the
* first operating points set, so the summing nodes sit at VICM as in the stage.
lfbp   outp  nfbp 1g
lfbn   outn  nfbn 1g
vshp   nfbp  sumn 0
vshn   nfbn  sump 0

* differential test signal in series with the OTA inputs
vacp   sump  pinp dc 0 ac 0.5
vacn   sumn  pinn dc 0 ac -0.5

xstage vdda 0 sp sn rst rstb iref mode pinp pinn sump sumn outp outn outp outn vicm
+      pemcas_stage

.control
set wr_singlescale
set wr_vecnames
set altshow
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
let input_cm_error_mv = ((v(pinp) + v(pinn))/2 - v(vicm)) * 1e3
let offset_mv = (v(outp) - v(outn)) * 1e3
print input_cm_error_mv offset_mv
show n : vsat vds vdss ids > devices.txt
ac dec 10 1 1e3
let gain = (v(outp) - v(outn)) / (v(pinp) - v(pinn))
wrdata gain.txt gain
quit
.endc

.end
