* =============================================================================
* pemcas_cmfb.sp  Differential-difference common-mode feedback amplifier
* =============================================================================

.subckt pemcas_cmfb VDD VSS OUTP OUTN VOCM ICM VCMFB

* -----------------------------------------------------------------------------
* Tail reference
* -----------------------------------------------------------------------------

* A replica pair device on VOCM puts the reference tail at the pair tails'
* own Vds, which moves with VOCM - Vgs over the corners. Its current is
* copied into ICM against the tail block's leg, and xmrv turns the
* difference into VBCM, so the replica carries exactly the leg current.
xmrr    rp     VOCM  cr    VSS  sg13_lv_nmos  w=11.25u l=0.5u  ng=3
xmrt    cr     VBCM  VSS   VSS  sg13_lv_nmos  w=96u    l=2u    ng=24
xmrp    rp     rp    VDD   VDD  sg13_lv_pmos  w=32u    l=4u    ng=4
xmrq    ICM    rp    VDD   VDD  sg13_lv_pmos  w=32u    l=4u    ng=4
* ICM sits one Vsg under VDD, as the mirror diode does, so both mirrors
* keep their Vds. 200 kohm loads VBCM, which sits too low for a diode.
xmrv    VBCM   ICM   VDD   VDD  sg13_lv_pmos  w=8u     l=2u    ng=1
xrrd1   VBCM   rd1   VSS   rppd  w=1u  l=192u  b=0
xrrd2   rd1    rd2   VSS   rppd  w=1u  l=192u  b=0
xrrd3   rd2    rd3   VSS   rppd  w=1u  l=192u  b=0
xrrd4   rd3    VSS   VSS   rppd  w=1u  l=192u  b=0
* Miller capacitor, dominant pole on ICM
xcrm    VDD    ICM   cap_cmim  w=12u    l=12u

* -----------------------------------------------------------------------------
* Difference pairs
* -----------------------------------------------------------------------------

* pair tails
* 39 of the reference's 4 um fingers against its 24, 17.9 uA fast and
* 4.9 uA slow each, the third of a side's load current that VCMFB controls
* over k
xmta    sa     VBCM  VSS   VSS  sg13_lv_nmos  w=156u   l=2u    ng=39
xmtb    sb     VBCM  VSS   VSS  sg13_lv_nmos  w=156u   l=2u    ng=39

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
