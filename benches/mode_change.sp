* =============================================================================
* mode_change.sp  MODE change while the gain-of-two stage runs
* =============================================================================

.include sc_stage.sp
.include ../circuits/pemcas.sp

.param start_fast = 1
.param cycles_before = 8
.param cycles_after  = 24
.param treset  = 100n
.param tgap    = 5n
.param tamp    = 400n
.param tclear  = 2n
.param tmode_edge = 1n
.param vstep   = 62.5m
.param vsrc    = {vdd/2}

* cycle times
* Each cycle is a reset, the source edge tgap later and one amplify phase.
* The source steps up in even cycles and down in odd ones, and returns to
* vsrc tgap into the next reset, as in the settle bench.
.param tcycle  = {treset + tgap + tamp + tclear}
.param cycles  = {cycles_before+1+cycles_after}
.param tedge0  = {treset + tgap}
.param tmode   = {cycles_before * tcycle + tedge0 + tamp/2}
.param tstop   = {cycles * tcycle - tclear}

* supplies, reference and mode
vdda   vdda  0  {vdd}
vddc   vddc  0  {vdd}
iref   vdda  iref 10u
rir    vdda  iref 1meg
cir    vdda  iref 0.5p
vmode  nmode 0  pwl(0 {start_fast * vdd} {tmode} {start_fast * vdd}
+                 {tmode + tmode_edge} {(1 - start_fast) * vdd})
rmode  nmode mode 1k

* reset clocks through 100 ohm, 0.2 ns edges
vrst   nrst  0  pulse({vdd} 0 {treset} 0.2n 0.2n {tcycle - treset - 0.2n} {tcycle})
vrstb  nrstb 0  pulse(0 {vdd} {treset} 0.2n 0.2n {tcycle - treset - 0.2n} {tcycle})
rrst   nrst  rst  100
rrstb  nrstb rstb 100

* source, 500 ohm and 1 ns edges
* Two pulse trains in series, one for the rising cycles and one for the
* falling cycles, each back at vsrc tgap into the following reset.
.param tstep   = {tcycle - treset - 1n}
vspu   nspu  0    pulse({vsrc} {vsrc + vstep} {tedge0} 1n 1n {tstep} {2 * tcycle})
vspd   nsp   nspu pulse(0 {-vstep} {tedge0 + tcycle} 1n 1n {tstep} {2 * tcycle})
vsnu   nsnu  0    pulse({vsrc} {vsrc - vstep} {tedge0} 1n 1n {tstep} {2 * tcycle})
vsnd   nsn   nsnu pulse(0 {vstep} {tedge0 + tcycle} 1n 1n {tstep} {2 * tcycle})
rsp    nsp   sp   500
rsn    nsn   sn   500

xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm
+      pemcas_stage

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.tran 0.1n {tstop} 0 0.25n

* timing for the post script
.meas tran start_fast_mode param='start_fast'
.meas tran mode_edge_s     param='tmode'
.meas tran first_edge_s    param='tedge0'
.meas tran cycle_s         param='tcycle'
.meas tran amplify_s       param='tamp'
.meas tran cycle_count     param='cycles'

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vicm) v(xstage.xota.tail) v(xstage.xota.vdn) v(xstage.xota.vcmfb)
+ v(xstage.xota.vocm)
run
rusage time
wrdata mode_change.txt v(outp) v(outn) v(vicm) v(xstage.xota.tail) v(xstage.xota.vdn)
+ v(xstage.xota.vcmfb) v(xstage.xota.vocm)
quit
.endc

.end
