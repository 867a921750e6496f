* =============================================================================
* rc_tables.sp  wrdata tables of an RC low-pass
* =============================================================================

v1  a  0  dc 0 ac 1 pulse(0 1 2n 1n 1n 10n 40n)
r1  a  b  1k
c1  b  0  1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1e6 1e10
let gain_db = db(v(b))
wrdata rc_ac.txt v(A) gain_db v(b)
tran 0.5n 8n
wrdata rc_tran.txt v(a) v(b)
.endc
.end
