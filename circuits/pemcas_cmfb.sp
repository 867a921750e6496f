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
* 2 um fingers as in the pair tails, with which it shares one array
xmrt    cr     VBCM  VSS   VSS  sg13_lv_nmos  w=96u    l=2u    ng=48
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
* Four 22.35 um squares hold the area of one 44.7 um square, because the
* kit's Magic generator draws at most 30 um a side. Their longer edge adds
* 7 fF, 0.24 %.
xcrc1   ICM    VSS   cap_cmim  w=22.35u l=22.35u
xcrc2   ICM    VSS   cap_cmim  w=22.35u l=22.35u
xcrc3   ICM    VSS   cap_cmim  w=22.35u l=22.35u
xcrc4   ICM    VSS   cap_cmim  w=22.35u l=22.35u

* -----------------------------------------------------------------------------
* Difference pairs
* -----------------------------------------------------------------------------

* pair tails
* 37 to the reference's 24 in width, 19 uA fast and 5.2 uA slow each, the
* third of a side's load current that VCMFB controls over k. The count takes
* up what the narrow 0.4 mirror into ICM gives over. The array's common
* centroid is built of finger pairs about a drain, so the 37 fingers of 4 um
* are drawn as 74 of 2 um, with width and length unchanged.
xmta    sa     VBCM  VSS   VSS  sg13_lv_nmos  w=148u   l=2u    ng=74
xmtb    sb     VBCM  VSS   VSS  sg13_lv_nmos  w=148u   l=2u    ng=74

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

.ends pemcas_cmfb
