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
* third of a side's load current that VCMFB controls over k. Each tail is
* split into two halves of 37 fingers of 2 um, one under each sub-pair.
xmta1   sa1    VBCM  VSS   VSS  sg13_lv_nmos  w=74u    l=2u    ng=37
xmta2   sa2    VBCM  VSS   VSS  sg13_lv_nmos  w=74u    l=2u    ng=37
xmtb1   sb1    VBCM  VSS   VSS  sg13_lv_nmos  w=74u    l=2u    ng=37
xmtb2   sb2    VBCM  VSS   VSS  sg13_lv_nmos  w=74u    l=2u    ng=37

* OUTP and OUTN each against VOCM, as a 10:1 and 1:10 doublet
* The width ratio offsets the two sub-pairs by about nUt ln 10 either way,
* so their sum keeps its CM transconductance out to the swing ends. Every
* finger is 2 um, so the ratio is set by finger count.
xma1w   nout   OUTP  sa1   VSS  sg13_lv_nmos  w=20u     l=0.5u  ng=10
xma2n   VCMFB  VOCM  sa1   VSS  sg13_lv_nmos  w=2u      l=0.5u  ng=1
xma1n   nout   OUTP  sa2   VSS  sg13_lv_nmos  w=2u      l=0.5u  ng=1
xma2w   VCMFB  VOCM  sa2   VSS  sg13_lv_nmos  w=20u     l=0.5u  ng=10
xmb1w   nout   OUTN  sb1   VSS  sg13_lv_nmos  w=20u     l=0.5u  ng=10
xmb2n   VCMFB  VOCM  sb1   VSS  sg13_lv_nmos  w=2u      l=0.5u  ng=1
xmb1n   nout   OUTN  sb2   VSS  sg13_lv_nmos  w=2u      l=0.5u  ng=1
xmb2w   VCMFB  VOCM  sb2   VSS  sg13_lv_nmos  w=20u     l=0.5u  ng=10

* -----------------------------------------------------------------------------
* Diodes
* -----------------------------------------------------------------------------

* VCMFB diode on the VOCM side
* eight of the load's 10 um fingers at the load's density, so k is 2
xmd     VCMFB  VCMFB VDD   VDD  sg13_lv_pmos  w=80u    l=1u    ng=8

* output-side diode
xmo     nout   nout  VDD   VDD  sg13_lv_pmos  w=80u    l=1u    ng=8

.ends pemcas_cmfb
