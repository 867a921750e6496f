* =============================================================================
* loop_bench.sp  Behavioural OTA behind the breaks of loop.sp
* =============================================================================

.param g0=1m rp=2k cp=0.53p g1=1m ro=1meg co=0.2p
.param gf=0.5m gc=0.15m rd=5k cd=0.1p cg=1p
.param cs=1.5p cf=0.5p cl=1p rsum=1e12
.param bgm=0.2m bro=200k bco=30f bcg=100f bgs=1m brx=10k bcxp=0.7p bcxn=0.25p

* differential path, two transconductors and an internal pole per side
g0p    0     mp    sump  sumn  {g0}
g0n    0     mn    sumn  sump  {g0}
rmp    mp    0     {rp}
cmp    mp    0     {cp}
rmn    mn    0     {rp}
cmn    mn    0     {cp}
g1p    0     otap  mp    0     {g1}
g1n    0     otan  mn    0     {g1}
rop    otap  0     {ro}
cop    otap  0     {co}
ron    otan  0     {ro}
con    otan  0     {co}

* common-mode control on the load gates, and the CMFB amplifier
gfp    otap  0     vcmfb_gate  0  {gf}
gfn    otan  0     vcmfb_gate  0  {gf}
cgate  vcmfb_gate  0  {cg}
gcp    0     vcmfb otap  0     {gc/2}
gcn    0     vcmfb otan  0     {gc/2}
rdio   vcmfb 0     {rd}
cdio   vcmfb 0     {cd}

* stage network
csp    sump  0     {cs}
csn    sumn  0     {cs}
rsp    sump  0     {rsum}
rsn    sumn  0     {rsum}
cfp    sump  outn  {cf}
cfn    sumn  outp  {cf}
clp    outp  0     {cl}
cln    outn  0     {cl}

* boosters, each a transconductor on its sense node with an output pole,
* and a cascode that the gate drives into that node
gbp    boostp 0    dp    0     {bgm}
rbp    boostp 0    {bro}
cbp    boostp 0    {bco}
cgp    cascp  0    {bcg}
gsp    0     dp    cascp dp    {bgs}
rxp    dp    0     {brx}
cxp    dp    0     {bcxp}
gbn    boostn 0    dn    0     {bgm}
rbn    boostn 0    {bro}
cbn    boostn 0    {bco}
cgn    cascn  0    {bcg}
gsn    0     dn    cascn dn    {bgs}
rxn    dn    0     {brx}
cxn    dn    0     {bcxn}

* breaks as in loop.sp
vdap   dmp   otap  0
vdbp   dmp   injp  0
vdvp   outp  injp  dc 0 ac 0
idip   0     dmp   dc 0 ac 0
vdan   dmn   otan  0
vdbn   dmn   injn  0
vdvn   outn  injn  dc 0 ac 0
idin   0     dmn   dc 0 ac 0

vcma   cmj   vcmfb       0
vcmb   cmj   cmm         0
vcmv   vcmfb_gate  cmm   dc 0 ac 0
icmi   0     cmj         dc 0 ac 0

vbpa   bpj   boostp      0
vbpb   bpj   bpm         0
vbpv   cascp bpm         dc 0 ac 0
ibpi   0     bpj         dc 0 ac 0
vbna   bnj   boostn      0
vbnb   bnj   bnm         0
vbnv   cascn bnm         dc 0 ac 0
ibni   0     bnj         dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vdvp acmag = 0.5
alter vdvn acmag = -0.5
ac dec 40 1k 10g
wrdata loop_dm_voltage.txt v(otap) v(otan) v(outp) v(outn)

alter vdvp acmag = 0
alter vdvn acmag = 0
alter idip acmag = 0.5
alter idin acmag = -0.5
ac dec 40 1k 10g
wrdata loop_dm_current.txt i(vdap) i(vdan) i(vdbp) i(vdbn)

alter idip acmag = 0
alter idin acmag = 0
alter vcmv acmag = 1
ac dec 40 1k 10g
wrdata loop_cm_voltage.txt v(vcmfb) v(vcmfb_gate)

alter vcmv acmag = 0
alter icmi acmag = 1
ac dec 40 1k 10g
wrdata loop_cm_current.txt i(vcma) i(vcmb)

alter icmi acmag = 0
alter vbpv acmag = 1
ac dec 40 1k 10g
wrdata loop_boostp_voltage.txt v(boostp) v(cascp)

alter vbpv acmag = 0
alter ibpi acmag = 1
ac dec 40 1k 10g
wrdata loop_boostp_current.txt i(vbpa) i(vbpb)

alter ibpi acmag = 0
alter vbnv acmag = 1
ac dec 40 1k 10g
wrdata loop_boostn_voltage.txt v(boostn) v(cascn)

alter vbnv acmag = 0
alter ibni acmag = 1
ac dec 40 1k 10g
wrdata loop_boostn_current.txt i(vbna) i(vbnb)
quit
.endc

.end
