* =============================================================================
* loop_runs.sp  Two-pole loop for the double-injection sign check
* =============================================================================

.param gm0=1m rp=10k cp=10f gm1=1m ro=20k co=3p cl=200f r1=10k r2=10k cin=50f

* driver with an internal pole
g0   p 0 x 0 {gm0}
rp   p 0 {rp}
cpp  p 0 {cp}
g1   0 a p 0 {gm1}
ro   a 0 {ro}
co   a 0 {co}

* break with both injections
* vma and vmb read the currents leaving n into the driver and the load sides
vma  n a 0
vmb  n m 0
vinj b m dc 0 ac 1
iinj 0 n dc 0 ac 0

* feedback load
cl   b 0 {cl}
r1   b x {r1}
r2   x 0 {r2}
cin  x 0 {cin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e10
wrdata loop_voltage_run.txt v(a) v(b)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1e3 1e10
wrdata loop_current_run.txt i(vma) i(vmb)
.endc
.end
