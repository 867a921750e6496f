* =============================================================================
* startup.sp  Supply ramp from 0 V with the stage held in reset
* =============================================================================

.include sc_stage.sp
.include ../circuits/pemcas.sp

.param fast    = 1
.param ramp_us = 1
.param tramp   = {ramp_us * 1u}
* The run ends 25 us after the ramp, so a bias that never settles prints a
* start time above the 20 us limit.
.param tstop   = {tramp + 25u}

* supply and reference ramp together from 0 V
vdda   vdda  0  pwl(0 0 {tramp} {vdd})
iref   vdda  iref pwl(0 0 {tramp} 10u)
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
emode  nmode 0  vdda 0 {fast}
rmode  nmode mode 1k

* reset held, sources at half the supply
erst   nrst  0  vdda 0 1
rrst   nrst  rst  100
vrstb  nrstb 0  0
rrstb  nrstb rstb 100
esp    sp    0  vdda 0 0.5
esn    sn    0  vdda 0 0.5

xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm
+      pemcas_stage

.tran 5n {tstop} 0 80n uic

.control
set wr_singlescale
set wr_vecnames
set altshow

* The tail device's vdss comes with the nodes, so that each bias level is
* judged against its design level at this corner. A drawn core renumbers
* its devices, so the input pair's vdss is read from the listing at the end.
save v(vdda) v(outp) v(outn) v(xstage.xota.vocm) v(xstage.xota.tail) v(xstage.xota.vdn)
save @n.xstage.xota.xtail.xmts.nsg13_lv_nmos[vdss]
run
wrdata startup.txt v(vdda) v(outp) v(outn) v(xstage.xota.vocm) v(xstage.xota.tail) v(xstage.xota.vdn)
+ @n.xstage.xota.xtail.xmts.nsg13_lv_nmos[vdss]
show n : vdss > devices.txt
quit
.endc

.end
