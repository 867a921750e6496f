* =============================================================================
* bias_ramp.sp  Bias generator alone on a slow supply ramp
* =============================================================================

.param fast    = 1
.param ramp_us = 1000
.param tramp   = {ramp_us * 1u}
.param tstop   = {tramp + 20u}

* supply and reference ramp together from 0 V
vdda   vdda  0  pwl(0 0 {tramp} {vdd})
iref   vdda  iref pwl(0 0 {tramp} 10u)
rir    vdda  iref 1meg
cir    vdda  iref 0.5p

* -----------------------------------------------------------------------------
* LEG sink, sized as the tail mirror's LEG leg
* -----------------------------------------------------------------------------

xmref  iref  iref  0     0  sg13_lv_nmos  w=33u    l=1u    ng=10
xmls   nls   iref  0     0  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmlf   nls   ngf   0     0  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmlc   leg   vbc   nls   0  sg13_lv_nmos  w=7u     l=0.5u  ng=2

* The fast fingers follow the IREF gate, or sit at 0 V in slow mode.
egf    ngf   0  iref 0 {fast}

* LEG cascode level, an IREF copy on rppd
xmbi   nbc   iref  0     0     sg13_lv_nmos  w=16.5u  l=1u    ng=5
xmbm1  nbc   nbc   vdda  vdda  sg13_lv_pmos  w=14u    l=1u    ng=2
xmbm2  vbc   nbc   vdda  vdda  sg13_lv_pmos  w=14u    l=1u    ng=2
xmbc   vbc   vbc   nbr   0     sg13_lv_nmos  w=3u     l=0.5u  ng=1
xrbc   nbr   0     0     rppd  w=1u  l=138u  b=0

* -----------------------------------------------------------------------------
* Bias generator and the gates it drives
* -----------------------------------------------------------------------------

xbias  vdda 0 leg vdn vcp vicm vocm  pemcas_bias

* gate loads of the core, tail mirror and CMFB amplifier
cvdn   vdn   0  0.1p
cvcp   vcp   0  1.5p
cvicm  vicm  0  0.3p
cvocm  vocm  0  0.1p

* A coarse step serves, because the figures are read as supply levels.
.tran 0.2u {tstop} 0 0.5u uic

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(xbias.alive) v(xbias.pairsource) v(vdn) v(vcp) v(vicm) v(vocm) v(xbias.tail)
run
wrdata bias_ramp.txt v(vdda) v(xbias.alive) v(xbias.pairsource) v(vdn) v(vcp) v(vicm) v(vocm)
+ v(xbias.tail)
quit
.endc

.end
