* =============================================================================
* settle_steps.sp  Gain-of-two stage settling against step size
* =============================================================================

.include sc_stage.sp
.include ../circuits/pemcas.sp

.param fast    = 1
.param tamp    = {fast > 0.5 ? 400n : 1.6u}
.param treset  = 100n
.param tgap    = 5n
.param vsrc    = {vdd/2}
.param mode_fraction = {fast}

* source step a side in each cycle, 0.1 to 0.9 V differential at the output
.param side1   = 25m
.param side2   = 50m
.param side3   = 75m
.param side4   = 100m
.param side5   = 125m
.param side6   = 150m
.param side7   = 175m
.param side8   = 200m
.param side9   = 225m

* cycle k starts its reset at (k - 1) period and its amplify phase at edge k
.param period  = {treset + tgap + tamp + 2n}
.param edge1   = {0*period + treset + tgap}
.param edge2   = {1*period + treset + tgap}
.param edge3   = {2*period + treset + tgap}
.param edge4   = {3*period + treset + tgap}
.param edge5   = {4*period + treset + tgap}
.param edge6   = {5*period + treset + tgap}
.param edge7   = {6*period + treset + tgap}
.param edge8   = {7*period + treset + tgap}
.param edge9   = {8*period + treset + tgap}
.param tstop   = {9*period - 2n}

* supplies, reference and mode
vdda   vdda  0  {vdd}
vddc   vddc  0  {vdd}
iref   vdda  iref 10u
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
vmode  nmode 0  {mode_fraction * vdd}
rmode  nmode mode 1k

* reset clocks through 100 ohm, 0.2 ns edges, 100 ns at the start of each cycle
vrst   nrst  0  pulse({vdd} 0 {treset} 0.2n 0.2n {period - treset - 0.4n} {period})
vrstb  nrstb 0  pulse(0 {vdd} {treset} 0.2n 0.2n {period - treset - 0.4n} {period})
rrst   nrst  rst  100
rrstb  nrstb rstb 100

* source, 500 ohm and 1 ns edges, back to vsrc 5 ns into each reset
vsp    nsp   0  pwl(0 {vsrc}
+ {edge1} {vsrc} {edge1 + 1n} {vsrc+side1}
+ {1*period + tgap} {vsrc+side1} {1*period + tgap + 1n} {vsrc}
+ {edge2} {vsrc} {edge2 + 1n} {vsrc+side2}
+ {2*period + tgap} {vsrc+side2} {2*period + tgap + 1n} {vsrc}
+ {edge3} {vsrc} {edge3 + 1n} {vsrc+side3}
+ {3*period + tgap} {vsrc+side3} {3*period + tgap + 1n} {vsrc}
+ {edge4} {vsrc} {edge4 + 1n} {vsrc+side4}
+ {4*period + tgap} {vsrc+side4} {4*period + tgap + 1n} {vsrc}
+ {edge5} {vsrc} {edge5 + 1n} {vsrc+side5}
+ {5*period + tgap} {vsrc+side5} {5*period + tgap + 1n} {vsrc}
+ {edge6} {vsrc} {edge6 + 1n} {vsrc+side6}
+ {6*period + tgap} {vsrc+side6} {6*period + tgap + 1n} {vsrc}
+ {edge7} {vsrc} {edge7 + 1n} {vsrc+side7}
+ {7*period + tgap} {vsrc+side7} {7*period + tgap + 1n} {vsrc}
+ {edge8} {vsrc} {edge8 + 1n} {vsrc+side8}
+ {8*period + tgap} {vsrc+side8} {8*period + tgap + 1n} {vsrc}
+ {edge9} {vsrc} {edge9 + 1n} {vsrc+side9})
vsn    nsn   0  pwl(0 {vsrc}
+ {edge1} {vsrc} {edge1 + 1n} {vsrc-side1}
+ {1*period + tgap} {vsrc-side1} {1*period + tgap + 1n} {vsrc}
+ {edge2} {vsrc} {edge2 + 1n} {vsrc-side2}
+ {2*period + tgap} {vsrc-side2} {2*period + tgap + 1n} {vsrc}
+ {edge3} {vsrc} {edge3 + 1n} {vsrc-side3}
+ {3*period + tgap} {vsrc-side3} {3*period + tgap + 1n} {vsrc}
+ {edge4} {vsrc} {edge4 + 1n} {vsrc-side4}
+ {4*period + tgap} {vsrc-side4} {4*period + tgap + 1n} {vsrc}
+ {edge5} {vsrc} {edge5 + 1n} {vsrc-side5}
+ {5*period + tgap} {vsrc-side5} {5*period + tgap + 1n} {vsrc}
+ {edge6} {vsrc} {edge6 + 1n} {vsrc-side6}
+ {6*period + tgap} {vsrc-side6} {6*period + tgap + 1n} {vsrc}
+ {edge7} {vsrc} {edge7 + 1n} {vsrc-side7}
+ {7*period + tgap} {vsrc-side7} {7*period + tgap + 1n} {vsrc}
+ {edge8} {vsrc} {edge8 + 1n} {vsrc-side8}
+ {8*period + tgap} {vsrc-side8} {8*period + tgap + 1n} {vsrc}
+ {edge9} {vsrc} {edge9 + 1n} {vsrc-side9})
rsp    nsp   sp   500
rsn    nsn   sn   500

xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm
+      pemcas_stage

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 0.1n {tstop} 0 0.25n

* timing and steps for the post script
.meas tran period_s     param='period'
.meas tran first_edge_s param='edge1'
.meas tran amplify_s    param='tamp'
.meas tran fast_mode    param={fast}
.meas tran step1_v     param='4*side1'
.meas tran step2_v     param='4*side2'
.meas tran step3_v     param='4*side3'
.meas tran step4_v     param='4*side4'
.meas tran step5_v     param='4*side5'
.meas tran step6_v     param='4*side6'
.meas tran step7_v     param='4*side7'
.meas tran step8_v     param='4*side8'
.meas tran step9_v     param='4*side9'

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
run
wrdata settle_steps.txt v(outp) v(outn)
quit
.endc

.end
