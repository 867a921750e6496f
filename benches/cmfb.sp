* =============================================================================
* cmfb.sp  CMFB amplifier at balance, biased by the tail and bias blocks
* =============================================================================

.include ../circuits/pemcas_tail.sp
.include ../circuits/pemcas_bias.sp
.include ../circuits/pemcas_cmfb.sp

.param fast    = 1
.param tramp   = 1u
.param tstop   = 30u
.param tavg    = 2u

* supplies and reference ramp together from 0 V, the CMFB on its own source
vdda   vdda  0  pwl(0 0 {tramp} {vdd})
vddc   vddc  0  pwl(0 0 {tramp} {vdd})
iref   vdda  iref pwl(0 0 {tramp} 10u)
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
emode  nmode 0  vdda 0 {fast}
rmode  nmode mode 1k

xtail  vdda 0 iref mode tail leg vicm vcp vbp icm vbb vbf  pemcas_tail
xbias  vdda 0 leg vdn vcp vicm vocm                        pemcas_bias

* Both outputs are tied to VOCM through 1 kohm, which holds the DDA at balance.
* VCMFB drives only the core's load gates, which draw no DC current, so it is
* left unloaded in this DC bench.
routp  vocm  outp  1k
routn  vocm  outn  1k
xcmfb  vddc 0 outp outn vocm icm vcmfb                     pemcas_cmfb

.tran 5n {tstop} 0 50n uic

* current and balance at the end of the run
.meas tran supply_avg avg i(vddc)          from={tstop-tavg} to={tstop}
.meas tran idd_ua     param='-supply_avg*1e6'
.meas tran vcmfb_avg  avg v(vcmfb)         from={tstop-tavg} to={tstop}
.meas tran nout_avg   avg v(xcmfb.nout)    from={tstop-tavg} to={tstop}
.meas tran vsg_mv     param='(vdd-vcmfb_avg)*1e3'
.meas tran balance_mv param='(vcmfb_avg-nout_avg)*1e3'

.end
