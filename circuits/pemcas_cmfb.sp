* =============================================================================
* pemcas_cmfb.sp  Differential-difference common-mode feedback amplifier
* =============================================================================

.subckt pemcas_cmfb VDD VSS OUTP OUTN VOCM ICM VCMFB

* -----------------------------------------------------------------------------
* Tail reference
* -----------------------------------------------------------------------------

* A replica pair device on VOCM puts the reference tail at the pair tails'
* own Vds, which moves with VOCM - Vgs over the corners. A tenth of its
* current is turned round against ICM, and xmrf follows the difference
* onto VBCM, so the replica carries ten times ICM.
xmrr    rp     VOCM  cr    VSS  sg13_lv_nmos  w=11.25u l=0.5u  ng=3
xmrt    cr     VBCM  VSS   VSS  sg13_lv_nmos  w=96u    l=2u    ng=24
xmrp    rp     rp    VDD   VDD  sg13_lv_pmos  w=32u    l=4u    ng=4
xmrq    rn     rp    VDD   VDD  sg13_lv_pmos  w=8u     l=4u    ng=1
xmrn    rn     rn    VSS   VSS  sg13_lv_nmos  w=2.5u   l=4u    ng=1
xmrk    ICM    rn    VSS   VSS  sg13_lv_nmos  w=1u     l=4u    ng=1

* follower
* VBCM sits at the follower's low impedance, so the pair tails' kickback
* leaves the tail bias in place.
xmrf    VDD    ICM   VBCM  VSS  sg13_lv_nmos  w=4u     l=1u    ng=1
xrrd1   VBCM   rd1   VSS   rppd  w=1u  l=60u  b=0
xrrd2   rd1    rd2   VSS   rppd  w=1u  l=60u  b=0
xrrd3   rd2    rd3   VSS   rppd  w=1u  l=60u  b=0
xrrd4   rd3    VSS   VSS   rppd  w=1u  l=60u  b=0

* 3 pF on ICM, the one high-impedance node of the loop, for a 1 MHz crossover
xcrc    ICM    VSS   cap_cmim  w=44.7u  l=44.7u

* -----------------------------------------------------------------------------
* Difference pairs
* -----------------------------------------------------------------------------

* pair tails
* 37 of the reference's 4 um fingers against its 24, 19 uA fast and 5.2 uA
* slow each, the third of a side's load current that VCMFB controls over k.
* The count takes up what the narrow 0.4 mirror into ICM gives over.
xmta    sa     VBCM  VSS   VSS  sg13_lv_nmos  w=148u   l=2u    ng=37
xmtb    sb     VBCM  VSS   VSS  sg13_lv_nmos  w=148u   l=2u    ng=37

* OUTP and OUTN each against VOCM
* at the replica's density
xma1    nout   OUTP  sa    VSS  sg13_lv_nmos  w=9u     l=0.5u  ng=2
xma2    VCMFB  VOCM  sa    VSS  sg13_lv_nmos  w=9u     l=0.5u  ng=2
xmb1    nout   OUTN  sb    VSS  sg13_lv_nmos  w=9u     l=0.5u  ng=2
xmb2    VCMFB  VOCM  sb    VSS  sg13_lv_nmos  w=9u     l=0.5u  ng=2

* -----------------------------------------------------------------------------
* Diodes
* -----------------------------------------------------------------------------

* VCMFB diode on the VOCM side
* eight of the load's 10 um fingers at the load's density, so k is 2
xmd     VCMFB  VCMFB VDD   VDD  sg13_lv_pmos  w=80u    l=1u    ng=8

* output-side diode
xmo     nout   nout  VDD   VDD  sg13_lv_pmos  w=80u    l=1u    ng=8

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

xcw1    sa     VSS  cparasitic  c=2f
xcw2    sb     VSS  cparasitic  c=2f
xcw3    nout   VSS  cparasitic  c=3f
xcw4    VCMFB  VSS  cparasitic  c=5f
xcw5    VOCM   VSS  cparasitic  c=4f
xcw6    VBCM   VSS  cparasitic  c=3f
xcw7    OUTP   VSS  cparasitic  c=3f
xcw8    OUTN   VSS  cparasitic  c=3f
xcw9    rp     VSS  cparasitic  c=2f
xcw10   cr     VSS  cparasitic  c=1f
xcw11   ICM    VSS  cparasitic  c=3f
xcw12   rd1    VSS  cparasitic  c=1f
xcw13   rd2    VSS  cparasitic  c=1f
xcw14   rd3    VSS  cparasitic  c=1f

.ends pemcas_cmfb
