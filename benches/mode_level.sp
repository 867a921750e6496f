* =============================================================================
* mode_level.sp  Tail current with MODE held at middle levels
* =============================================================================

.include ../circuits/pemcas_tail.sp
.include ../circuits/pemcas_bias.sp

.param thold   = 2u
.param tedge   = 100n
.param tramp   = 5u
.param tlevels = {9 * thold}
.param tstop   = {tlevels + 2 * tramp}

* MODE levels as fractions of VDD, up through the band and back down
.param level0 = 0
.param level1 = 0.4
.param level2 = 0.5
.param level3 = 0.6
.param level4 = 1
.param level5 = 0.6
.param level6 = 0.5
.param level7 = 0.4
.param level8 = 0

* supply and reference
vdda   vdda  0  {vdd}
iref   vdda  iref 10u
rir    vdda  iref 1meg
cir    vdda  iref 0.5p

* MODE through 1 kohm, each level held for thold after a tedge ramp, then a
* slow ramp up and down for the trigger's thresholds
vmode  nmode 0  pwl(0 {level0*vdd}
+ {1*thold} {level0*vdd} {1*thold+tedge} {level1*vdd}
+ {2*thold} {level1*vdd} {2*thold+tedge} {level2*vdd}
+ {3*thold} {level2*vdd} {3*thold+tedge} {level3*vdd}
+ {4*thold} {level3*vdd} {4*thold+tedge} {level4*vdd}
+ {5*thold} {level4*vdd} {5*thold+tedge} {level5*vdd}
+ {6*thold} {level5*vdd} {6*thold+tedge} {level6*vdd}
+ {7*thold} {level6*vdd} {7*thold+tedge} {level7*vdd}
+ {8*thold} {level7*vdd} {8*thold+tedge} {level8*vdd}
+ {tlevels} {level8*vdd} {tlevels+tramp} {vdd} {tlevels+2*tramp} 0)
rmode  nmode mode 1k

xtail  vdda 0 iref mode tail leg vicm vcp vbp icm vbb vbf  pemcas_tail
xbias  vdda 0 leg vdn vcp vicm vocm                        pemcas_bias

* input pair of the core on TAIL, gates at VICM, current read in vpair
vpair  vdda  npair 0
xmin1  npair vicm  tail  0  sg13_lv_nmos  w=70u  l=0.5u  ng=20
xmin2  npair vicm  tail  0  sg13_lv_nmos  w=70u  l=0.5u  ng=20

* CMFB tail reference on ICM, the sink that the CMFB loop balances
xmicm  icm   icm   0     0  sg13_lv_nmos  w=1u   l=4u    ng=1

* The 2 ns step limit lets ngspice follow the trigger's snap on the ramps,
* which stopped with a timestep too small at 20 ns.
.tran 1n {tstop} 0 2n

.meas tran hold_s  param='thold'
.meas tran ramp_s  param='tramp'
.meas tran iref_a  param='10u'
.meas tran vdd_v   param='vdd'

.control
set wr_singlescale
set wr_vecnames
save v(mode) v(xtail.ngf) v(iref) i(vpair) @n.xtail.xmoff.nsg13_lv_nmos[ids]
run
wrdata mode_level.txt v(mode) v(xtail.ngf) v(iref) i(vpair) @n.xtail.xmoff.nsg13_lv_nmos[ids]
quit
.endc

.end
