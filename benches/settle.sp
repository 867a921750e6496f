* =============================================================================
* settle.sp  Gain-of-two stage steps, full swing and overload recovery
* =============================================================================

.include sc_stage.sp
.include ../circuits/pemcas.sp

.param fast    = 1
.param tamp    = {fast > 0.5 ? 400n : 1.6u}
.param treset  = 100n
.param tgap    = 5n
.param vstep   = 62.5m
.param vsrc    = {vdd/2}

* full-swing step, clipping overload and the normal step after it
.param extended = 1
.param vfull   = 75m
.param vover   = 0.3
.param tover   = {tamp/4}
.param mode_fraction = {fast}

* phase times
.param tedge1  = {treset + tgap}
.param tend1   = {tedge1 + tamp}
.param trst2   = {tend1 + 2n}
.param tedge2  = {trst2 + treset + tgap}
.param tend2   = {tedge2 + tamp}
.param trst3   = {tend2 + 2n}
.param tedge3  = {trst3 + treset + tgap}
.param tend3   = {tedge3 + tamp}
.param trst4   = {tend3 + 2n}
.param tedge4  = {trst4 + treset + tgap}
.param tend4   = {tedge4 + tover}
.param trst5   = {tend4 + 2n}
.param tedge5  = {trst5 + treset + tgap}
.param tend5   = {tedge5 + tamp}
.param tstop   = {extended > 0.5 ? tend5 : tend2}

* supplies, reference and mode
vdda   vdda  0  {vdd}
vddc   vddc  0  {vdd}
iref   vdda  iref 10u
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
vmode  nmode 0  {mode_fraction * vdd}
rmode  nmode mode 1k

* reset clocks through 100 ohm, 0.2 ns edges
vrst   nrst  0  pwl(0 {vdd} {treset} {vdd} {treset+0.2n} 0 {trst2} 0 {trst2+0.2n} {vdd}
+                 {trst2+treset} {vdd} {trst2+treset+0.2n} 0
+                 {trst3} 0 {trst3+0.2n} {vdd} {trst3+treset} {vdd} {trst3+treset+0.2n} 0
+                 {trst4} 0 {trst4+0.2n} {vdd} {trst4+treset} {vdd} {trst4+treset+0.2n} 0
+                 {trst5} 0 {trst5+0.2n} {vdd} {trst5+treset} {vdd} {trst5+treset+0.2n} 0)
vrstb  nrstb 0  pwl(0 0 {treset} 0 {treset+0.2n} {vdd} {trst2} {vdd} {trst2+0.2n} 0
+                 {trst2+treset} 0 {trst2+treset+0.2n} {vdd}
+                 {trst3} {vdd} {trst3+0.2n} 0 {trst3+treset} 0 {trst3+treset+0.2n} {vdd}
+                 {trst4} {vdd} {trst4+0.2n} 0 {trst4+treset} 0 {trst4+treset+0.2n} {vdd}
+                 {trst5} {vdd} {trst5+0.2n} 0 {trst5+treset} 0 {trst5+treset+0.2n} {vdd})
rrst   nrst  rst  100
rrstb  nrstb rstb 100

* source, 500 ohm and 1 ns edges, +62.5 mV per side then -62.5 mV, then the
* full-swing step, the overload and a normal step again, all positive
vsp    nsp   0  pwl(0 {vsrc} {tedge1} {vsrc} {tedge1+1n} {vsrc+vstep} {trst2+tgap} {vsrc+vstep}
+                 {trst2+tgap+1n} {vsrc} {tedge2} {vsrc} {tedge2+1n} {vsrc-vstep}
+                 {trst3+tgap} {vsrc-vstep} {trst3+tgap+1n} {vsrc} {tedge3} {vsrc} {tedge3+1n} {vsrc+vfull}
+                 {trst4+tgap} {vsrc+vfull} {trst4+tgap+1n} {vsrc} {tedge4} {vsrc} {tedge4+1n} {vsrc+vover}
+                 {trst5+tgap} {vsrc+vover} {trst5+tgap+1n} {vsrc} {tedge5} {vsrc} {tedge5+1n} {vsrc+vstep})
vsn    nsn   0  pwl(0 {vsrc} {tedge1} {vsrc} {tedge1+1n} {vsrc-vstep} {trst2+tgap} {vsrc-vstep}
+                 {trst2+tgap+1n} {vsrc} {tedge2} {vsrc} {tedge2+1n} {vsrc+vstep}
+                 {trst3+tgap} {vsrc+vstep} {trst3+tgap+1n} {vsrc} {tedge3} {vsrc} {tedge3+1n} {vsrc-vfull}
+                 {trst4+tgap} {vsrc-vfull} {trst4+tgap+1n} {vsrc} {tedge4} {vsrc} {tedge4+1n} {vsrc-vover}
+                 {trst5+tgap} {vsrc-vover} {trst5+tgap+1n} {vsrc} {tedge5} {vsrc} {tedge5+1n} {vsrc-vstep})
rsp    nsp   sp   500
rsn    nsn   sn   500

xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm
+      pemcas_stage

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 0.1n {tstop} 0 0.25n

* timing for the post script
.meas tran edge_first_s  param='tedge1'
.meas tran end_first_s   param='tend1'
.meas tran edge_second_s param='tedge2'
.meas tran end_second_s  param='tend2'
.meas tran step_in_v     param='2*vstep'
.meas tran edge_full_s   param='extended > 0.5 ? tedge3 : 0'
.meas tran end_full_s    param='extended > 0.5 ? tend3 : 0'
.meas tran step_full_v   param='2*vfull'
.meas tran edge_after_s  param='extended > 0.5 ? tedge5 : 0'
.meas tran end_after_s   param='extended > 0.5 ? tend5 : 0'
.meas tran overload_s    param={tover}
.meas tran mode_level_vdd param={mode_fraction}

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
save v(outp) v(outn) i(vdda)
run
wrdata settle.txt v(outp) v(outn)
quit
.endc

.end
