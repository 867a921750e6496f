* =============================================================================
* noise.sp  Input-referred noise density in the amplify state
* =============================================================================

* ngspice devices make no noise in a transient run, so the noise of the
* amplify state is estimated here by .noise at its operating point.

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
* opposite summing node, in series with a shift that the operating points set,
* so the summing nodes sit at VICM as in the stage.
lfbp   outp  nfbp 1g
lfbn   outn  nfbn 1g
vshp   nfbp  sumn 0
vshn   nfbn  sump 0

* noise input in series with the OTA's INP pin
* inoise is then the density at the OTA input that gives the output noise
vnin   sump  pinp dc 0 ac 1

xstage vdda 0 sp sn rst rstb iref mode pinp sumn sump sumn outp outn outp outn vicm
+      pemcas_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* level shift from a first operating point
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

noise v(outp,outn) vnin dec 20 1k 1g
* the spectrum is the plot made just before the integrated noise
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
quit
.endc

.end
