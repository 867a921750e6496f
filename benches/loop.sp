* =============================================================================
* loop.sp  Differential, common-mode and booster loop gain by double injection
* =============================================================================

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

* The differential DC loop is closed on the network side of the break, by an
* inductor from each output to the opposite summing node in series with a
* shift that the operating points set, so the summing nodes sit at VICM.
lfbp   outp  nfbp 1g
lfbn   outn  nfbn 1g
vshp   nfbp  sumn 0
vshn   nfbn  sump 0

* =============================================================================
* OTA
* =============================================================================

* The four blocks are wired as in pemcas.sp except for the breaks at VCMFB
* and at the two cascode gates, which the top level joins inside.
xcore  vdda 0 sump sumn otap otan tail vdn vcp vcmfb_gate vbp vbb vbf
+      boostp boostn cascp cascn                               pemcas_core
xtail  vdda 0 iref mode tail leg vicm vcp vbp icm vbb vbf      pemcas_tail
xbias  vdda 0 leg vdn vcp vicm vocm                            pemcas_bias
xcmfb  vdda 0 otap otan vocm icm vcmfb                         pemcas_cmfb

* =============================================================================
* Stage network
* =============================================================================

* The devices of pemcas_stage in sc_stage.sp without its OTA, under the same
* names, so that one netlist carries both breaks. A test holds them equal.
xcsp1  sp    sump  cap_cmim  w=18.26u  l=18.26u
xcsp2  sp    sump  cap_cmim  w=18.26u  l=18.26u
xcsn1  sn    sumn  cap_cmim  w=18.26u  l=18.26u
xcsn2  sn    sumn  cap_cmim  w=18.26u  l=18.26u
xcfp   sump  outn  cap_cmim  w=18.26u  l=18.26u
xcfn   sumn  outp  cap_cmim  w=18.26u  l=18.26u

xclp   outp  0     cap_cmim  w=25.82u  l=25.82u
xcln   outn  0     cap_cmim  w=25.82u  l=25.82u

xmrpn  sump  rst   vicm  0     sg13_lv_nmos  w=8u   l=0.13u  ng=2
xmrpp  sump  rstb  vicm  vdda  sg13_lv_pmos  w=32u  l=0.25u  ng=8
xmrnn  sumn  rst   vicm  0     sg13_lv_nmos  w=8u   l=0.13u  ng=2
xmrnp  sumn  rstb  vicm  vdda  sg13_lv_pmos  w=32u  l=0.25u  ng=8
xmron  outp  rst   outn  0     sg13_lv_nmos  w=32u  l=0.13u  ng=8
xmrop  outp  rstb  outn  vdda  sg13_lv_pmos  w=64u  l=0.13u  ng=16

xcw1   sump  0  cparasitic  c=10f
xcw2   sumn  0  cparasitic  c=10f
xcw3   outp  0  cparasitic  c=10f
xcw4   outn  0  cparasitic  c=10f
xcw5   vicm  0  cparasitic  c=10f
xcw6   sp    0  cparasitic  c=5f
xcw7   sn    0  cparasitic  c=5f

* =============================================================================
* Breaks
* =============================================================================

* differential break, OTA outputs OTAP/OTAN against network OUTP/OUTN
* The meters read the current from each joint into the OTA (vda) and into
* the network (vdb). Both sides are driven in antiphase.
vdap   dmp   otap  0
vdbp   dmp   injp  0
vdvp   outp  injp  dc 0 ac 0
idip   0     dmp   dc 0 ac 0
vdan   dmn   otan  0
vdbn   dmn   injn  0
vdvn   outn  injn  dc 0 ac 0
idin   0     dmn   dc 0 ac 0

* common-mode break, CMFB output VCMFB against the core's load gates
vcma   cmj   vcmfb       0
vcmb   cmj   cmm         0
vcmv   vcmfb_gate  cmm   dc 0 ac 0
icmi   0     cmj         dc 0 ac 0

* booster breaks, booster outputs BOOSTP and BOOSTN against the cascode gates
* CASCP and CASCN, one side injected at a time with the other loop closed
vbpa   bpj   boostp      0
vbpb   bpj   bpm         0
vbpv   cascp bpm         dc 0 ac 0
ibpi   0     bpj         dc 0 ac 0
vbna   bnj   boostn      0
vbnb   bnj   bnm         0
vbnv   cascn bnm         dc 0 ac 0
ibni   0     bnj         dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* level shift from a first operating point
op
let shift = v(vocm) - v(vicm)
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

* Every sweep starts at 1 kHz, where the inductors of the DC loop no longer
* lift the booster loop phase (they add up to 6 degrees at 10 Hz) and every
* loop is still flat.

* differential voltage injection
alter vdvp acmag = 0.5
alter vdvn acmag = -0.5
ac dec 40 1k 10g
wrdata loop_dm_voltage.txt v(otap) v(otan) v(outp) v(outn)

* differential current injection
alter vdvp acmag = 0
alter vdvn acmag = 0
alter idip acmag = 0.5
alter idin acmag = -0.5
ac dec 40 1k 10g
wrdata loop_dm_current.txt i(vdap) i(vdan) i(vdbp) i(vdbn)

* common-mode voltage injection
alter idip acmag = 0
alter idin acmag = 0
alter vcmv acmag = 1
ac dec 40 1k 10g
wrdata loop_cm_voltage.txt v(vcmfb) v(vcmfb_gate)

* common-mode current injection
alter vcmv acmag = 0
alter icmi acmag = 1
ac dec 40 1k 10g
wrdata loop_cm_current.txt i(vcma) i(vcmb)

* INP booster voltage injection
alter icmi acmag = 0
alter vbpv acmag = 1
ac dec 40 1k 10g
wrdata loop_boostp_voltage.txt v(boostp) v(cascp)

* INP booster current injection
alter vbpv acmag = 0
alter ibpi acmag = 1
ac dec 40 1k 10g
wrdata loop_boostp_current.txt i(vbpa) i(vbpb)

* INN booster voltage injection
alter ibpi acmag = 0
alter vbnv acmag = 1
ac dec 40 1k 10g
wrdata loop_boostn_voltage.txt v(boostn) v(cascn)

* INN booster current injection
alter vbnv acmag = 0
alter ibni acmag = 1
ac dec 40 1k 10g
wrdata loop_boostn_current.txt i(vbna) i(vbnb)
quit
.endc

.end
