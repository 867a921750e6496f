* =============================================================================
* core.sp  Core at rest in reset, biased by the other three blocks
* =============================================================================

.include ../circuits/pemcas_tail.sp
.include ../circuits/pemcas_bias.sp
.include ../circuits/pemcas_cmfb.sp
.include ../circuits/pemcas_core.sp

.param fast  = 1
.param tramp = 1u
.param tstop = 30u
.param tavg  = 2u

* supplies and reference ramp together from 0 V, the core on its own source
vdda   vdda  0  pwl(0 0 {tramp} {vdd})
vddc   vddc  0  pwl(0 0 {tramp} {vdd})
iref   vdda  iref pwl(0 0 {tramp} 10u)
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
emode  nmode 0  vdda 0 {fast}
rmode  nmode mode 1k

* blocks wired as in pemcas.sp, each booster output on its cascode gate
xcore  vddc 0 inp inn outp outn tail vdn vcp vcmfb vbp vbb vbf
+      boostp boostn boostp boostn                             pemcas_core
xtail  vdda 0 iref mode tail leg vicm vcp vbp icm vbb vbf      pemcas_tail
xbias  vdda 0 leg vdn vcp vicm vocm                            pemcas_bias
xcmfb  vdda 0 outp outn vocm icm vcmfb                         pemcas_cmfb

* reset state of the stage: summing nodes on VICM, outputs shorted, 1 pF loads
rinp   inp   vicm  1k
rinn   inn   vicm  1k
rout   outp  outn  1k
clp    outp  0     1p
cln    outn  0     1p

.tran 5n {tstop} 0 50n uic

* current and input drains at the end of the run
.meas tran supply_avg   avg i(vddc)                 from={tstop-tavg} to={tstop}
.meas tran idd_ua       param='-supply_avg*1e6'
.meas tran vdn_avg      avg v(vdn)                  from={tstop-tavg} to={tstop}
.meas tran dinp_avg     avg v(xcore.dinp)           from={tstop-tavg} to={tstop}
.meas tran dinn_avg     avg v(xcore.dinn)           from={tstop-tavg} to={tstop}
.meas tran drain_error_mv param='(max(abs(dinp_avg-vdn_avg), abs(dinn_avg-vdn_avg)))*1e3'

.end
