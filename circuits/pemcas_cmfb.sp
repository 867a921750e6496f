* =============================================================================
* pemcas_cmfb.sp  Differential-difference common-mode feedback amplifier
* =============================================================================

.subckt pemcas_cmfb VDD VSS OUTP OUTN VOCM ICM ICMF VCMFB

* The amplifier has two sets of difference pairs at one current density.
* The slow set runs from ICM in both modes, and the fast set from ICMF, which
* the tail block feeds only in fast mode, so the pairs keep one linear range
* while MODE scales the CMFB current by width.

* -----------------------------------------------------------------------------
* Tail reference, slow set
* -----------------------------------------------------------------------------

* A replica pair device on VOCM puts the reference tail at the pair tails'
* own Vds, which moves with VOCM - Vgs over the corners. A tenth of its
* current is turned round against ICM, and xmrfs follows the difference
* onto VBCM, so the replica carries ten times ICM.
* the pairs' 1.1 um fingers at their density at balance
xmrrs   rps    VOCM  crs   VSS  sg13_lv_nmos  w=15.4u  l=1u    ng=14
* four finger pairs of the tail array, against twelve in the pair tails
xmrts   crs    VBCM  VSS   VSS  sg13_lv_nmos  w=24u    l=2u    ng=8
xmrps   rps    rps   VDD   VDD  sg13_lv_pmos  w=32u    l=4u    ng=4
xmrqs   rns    rps   VDD   VDD  sg13_lv_pmos  w=8u     l=4u    ng=1
xmrns   rns    rns   VSS   VSS  sg13_lv_nmos  w=2.5u   l=4u    ng=1
xmrks   ICM    rns   VSS   VSS  sg13_lv_nmos  w=1u     l=4u    ng=1

* follower
* VBCM sits at the follower's low impedance, so the pair tails' kickback
* leaves the tail bias in place.
xmrfs   VDD    ICM   VBCM  VSS  sg13_lv_nmos  w=4u     l=1u    ng=1
xrrs1   VBCM   rs1   VSS   rppd  w=1u  l=60u  b=0
xrrs2   rs1    rs2   VSS   rppd  w=1u  l=60u  b=0
xrrs3   rs2    rs3   VSS   rppd  w=1u  l=60u  b=0
xrrs4   rs3    VSS   VSS   rppd  w=1u  l=60u  b=0

* 0.23 pF on ICM, the one high-impedance node of the loop
* The slow set's tails put a quarter of the fast set's gate area on VBCM,
* which moves the follower's pole up about four times, so this loop takes
* a far smaller capacitor than the fast one.
xcrs    ICM    VSS   cap_cmim  w=12.5u  l=12.5u

* -----------------------------------------------------------------------------
* Tail reference, fast set
* -----------------------------------------------------------------------------

* Without ICMF the loop settles with VBCMF near VSS, which leaves the fast
* set idle.
xmrrf   rpf    VOCM  crf   VSS  sg13_lv_nmos  w=20.3u  l=0.5u  ng=14
xmrtf   crf    VBCMF VSS   VSS  sg13_lv_nmos  w=72u    l=2u    ng=24
xmrpf   rpf    rpf   VDD   VDD  sg13_lv_pmos  w=32u    l=4u    ng=4
xmrqf   rnf    rpf   VDD   VDD  sg13_lv_pmos  w=8u     l=4u    ng=1
xmrnf   rnf    rnf   VSS   VSS  sg13_lv_nmos  w=2.5u   l=4u    ng=1
xmrkf   ICMF   rnf   VSS   VSS  sg13_lv_nmos  w=1u     l=4u    ng=1

* bleed
* About 5 % of the slow reference flows into ICMF in both modes, so that in
* slow mode the fast set idles near 0.1 uA a half tail. Left without
* current, its nodes rest on leakage, and the swing sweep does not converge
* at ss, -20 C.
xmrbf   ICMF   rps   VDD   VDD  sg13_lv_pmos  w=1u     l=40u   ng=1

* follower
xmrff   VDD    ICMF  VBCMF VSS  sg13_lv_nmos  w=4u     l=1u    ng=1
xrrf1   VBCMF  rf1   VSS   rppd  w=1u  l=60u  b=0
xrrf2   rf1    rf2   VSS   rppd  w=1u  l=60u  b=0
xrrf3   rf2    rf3   VSS   rppd  w=1u  l=60u  b=0
xrrf4   rf3    VSS   VSS   rppd  w=1u  l=60u  b=0

* 2.8 pF on ICMF for a 1 MHz crossover
* Four 21.5 um squares, because the kit's Magic generator draws at most
* 30 um a side.
xcrf1   ICMF   VSS   cap_cmim  w=21.5u  l=21.5u
xcrf2   ICMF   VSS   cap_cmim  w=21.5u  l=21.5u
xcrf3   ICMF   VSS   cap_cmim  w=21.5u  l=21.5u
xcrf4   ICMF   VSS   cap_cmim  w=21.5u  l=21.5u

* -----------------------------------------------------------------------------
* Difference pairs, slow set
* -----------------------------------------------------------------------------

* Each side is a 10:1 and 1:10 doublet on two half tails. The width ratio
* offsets the two sub-pairs by about nUt ln 10 either way, so their sum
* keeps its CM transconductance out to the swing ends. The ratio is set by
* finger count.

* half tails
* three finger pairs each, 3 to 4 against the replica where 37 to 24 would
* be exact; ICM in the tail block is trimmed by the difference
xmta1s  sa1    VBCM  VSS   VSS  sg13_lv_nmos  w=18u    l=2u    ng=6
xmta2s  sa2    VBCM  VSS   VSS  sg13_lv_nmos  w=18u    l=2u    ng=6
xmtb1s  sb1    VBCM  VSS   VSS  sg13_lv_nmos  w=18u    l=2u    ng=6
xmtb2s  sb2    VBCM  VSS   VSS  sg13_lv_nmos  w=18u    l=2u    ng=6

* OUTP against VOCM
* The slow set runs alone in slow mode, so its fingers are 1.1 um over 1 um
* rather than 0.55 over 0.5 at the same density, for half the offset that
* the narrow devices would add to the output common mode.
xma1ws  nout   OUTP  sa1   VSS  sg13_lv_nmos  w=11u    l=1u    ng=10
xma2ns  VCMFB  VOCM  sa1   VSS  sg13_lv_nmos  w=1.1u   l=1u    ng=1
xma1ns  nout   OUTP  sa2   VSS  sg13_lv_nmos  w=1.1u   l=1u    ng=1
xma2ws  VCMFB  VOCM  sa2   VSS  sg13_lv_nmos  w=11u    l=1u    ng=10

* OUTN against VOCM
xmb1ws  nout   OUTN  sb1   VSS  sg13_lv_nmos  w=11u    l=1u    ng=10
xmb2ns  VCMFB  VOCM  sb1   VSS  sg13_lv_nmos  w=1.1u   l=1u    ng=1
xmb1ns  nout   OUTN  sb2   VSS  sg13_lv_nmos  w=1.1u   l=1u    ng=1
xmb2ws  VCMFB  VOCM  sb2   VSS  sg13_lv_nmos  w=11u    l=1u    ng=10

* -----------------------------------------------------------------------------
* Difference pairs, fast set
* -----------------------------------------------------------------------------

* the slow set's doublets on 1.45 um fingers, 8 to 3 in current and width
* half tails
* nine finger pairs each, 9 to 12 against the replica
xmta1f  fa1    VBCMF VSS   VSS  sg13_lv_nmos  w=54u    l=2u    ng=18
xmta2f  fa2    VBCMF VSS   VSS  sg13_lv_nmos  w=54u    l=2u    ng=18
xmtb1f  fb1    VBCMF VSS   VSS  sg13_lv_nmos  w=54u    l=2u    ng=18
xmtb2f  fb2    VBCMF VSS   VSS  sg13_lv_nmos  w=54u    l=2u    ng=18

* OUTP against VOCM
xma1wf  nout   OUTP  fa1   VSS  sg13_lv_nmos  w=14.5u  l=0.5u  ng=10
xma2nf  VCMFB  VOCM  fa1   VSS  sg13_lv_nmos  w=1.45u  l=0.5u  ng=1
xma1nf  nout   OUTP  fa2   VSS  sg13_lv_nmos  w=1.45u  l=0.5u  ng=1
xma2wf  VCMFB  VOCM  fa2   VSS  sg13_lv_nmos  w=14.5u  l=0.5u  ng=10

* OUTN against VOCM
xmb1wf  nout   OUTN  fb1   VSS  sg13_lv_nmos  w=14.5u  l=0.5u  ng=10
xmb2nf  VCMFB  VOCM  fb1   VSS  sg13_lv_nmos  w=1.45u  l=0.5u  ng=1
xmb1nf  nout   OUTN  fb2   VSS  sg13_lv_nmos  w=1.45u  l=0.5u  ng=1
xmb2wf  VCMFB  VOCM  fb2   VSS  sg13_lv_nmos  w=14.5u  l=0.5u  ng=10

* -----------------------------------------------------------------------------
* Diodes
* -----------------------------------------------------------------------------

* VCMFB diode on the VOCM side
* eight of the load's 10 um fingers at the load's density, so k is 2
xmd     VCMFB  VCMFB VDD   VDD  sg13_lv_pmos  w=80u    l=1u    ng=8

* output-side diode
xmo     nout   nout  VDD   VDD  sg13_lv_pmos  w=80u    l=1u    ng=8

.ends pemcas_cmfb
