* =============================================================================
* settle.sp  Gain-of-two stage step response, both signs
* =============================================================================

.include sc_stage.sp
.include ../circuits/pemcas.sp

.param fast    = 1
.param tamp    = {fast > 0.5 ? 400n : 1.6u}
.param treset  = 100n
.param tgap    = 5n
.param vstep   = 62.5m
.param vsrc    = {vdd/2}

* phase times
.param tedge1  = {treset + tgap}
.param tend1   = {tedge1 + tamp}
.param trst2   = {tend1 + 2n}
.param tedge2  = {trst2 + treset + tgap}
.param tend2   = {tedge2 + tamp}

* supplies, reference and mode
vdda   vdda  0  {vdd}
vddc   vddc  0  {vdd}
iref   vdda  iref 10u
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
vmode  nmode 0  {fast * vdd}
rmode  nmode mode 1k

* reset clocks through 100 ohm, 0.2 ns edges
vrst   nrst  0  pwl(0 {vdd} {treset} {vdd} {treset+0.2n} 0 {trst2} 0 {trst2+0.2n} {vdd}
+                 {trst2+treset} {vdd} {trst2+treset+0.2n} 0)
vrstb  nrstb 0  pwl(0 0 {treset} 0 {treset+0.2n} {vdd} {trst2} {vdd} {trst2+0.2n} 0
+                 {trst2+treset} 0 {trst2+treset+0.2n} {vdd})
rrst   nrst  rst  100
rrstb  nrstb rstb 100

* source, 500 ohm and 1 ns edges, +62.5 mV per side then -62.5 mV
vsp    nsp   0  pwl(0 {vsrc} {tedge1} {vsrc} {tedge1+1n} {vsrc+vstep} {trst2+tgap} {vsrc+vstep}
+                 {trst2+tgap+1n} {vsrc} {tedge2} {vsrc} {tedge2+1n} {vsrc-vstep})
vsn    nsn   0  pwl(0 {vsrc} {tedge1} {vsrc} {tedge1+1n} {vsrc-vstep} {trst2+tgap} {vsrc-vstep}
+                 {trst2+tgap+1n} {vsrc} {tedge2} {vsrc} {tedge2+1n} {vsrc+vstep})
rsp    nsp   sp   500
rsn    nsn   sn   500

xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm
+      pemcas_stage

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 0.1n {tend2} 0 0.25n

* timing for the post script
.meas tran edge_first_s  param='tedge1'
.meas tran end_first_s   param='tend1'
.meas tran edge_second_s param='tedge2'
.meas tran end_second_s  param='tend2'
.meas tran step_in_v     param='2*vstep'

* supply power over both phases
.meas tran supply_avg avg i(vdda) from={tedge1} to={tend2}
.meas tran power_mw   param='-supply_avg*vdd*1e3'

* residue of the reset, just before the first edge
.meas tran residue_p find v(outp) at={tedge1-1n}
.meas tran residue_n find v(outn) at={tedge1-1n}
.meas tran reset_residue_mv param='abs(residue_p-residue_n)*1e3'

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(outp) v(outn)
quit
.endc

.end
