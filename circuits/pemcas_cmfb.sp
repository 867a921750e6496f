* =============================================================================
* pemcas_cmfb.sp  Differential-difference common-mode feedback amplifier
* =============================================================================

.subckt pemcas_cmfb VDD VSS OUTP OUTN VOCM VBCM VCMFB

* pair tails
* 31 of the VBCM diode's 4 um fingers against its 11, 31 uA fast and 8.5 uA
* slow. Two fingers fewer than the ratio of three take up, at tt, the pair
* source sitting 65 mV above the diode and the VCMFB diode's own Vds error.
* L of 4 um, because the pair's source moves from 0.2 to 0.41 V over the
* corners while the diode sits near 0.26 V
xmta    sa     VBCM  VSS   VSS  sg13_lv_nmos  w=124u   l=4u    ng=31
xmtb    sb     VBCM  VSS   VSS  sg13_lv_nmos  w=124u   l=4u    ng=31

* difference pairs, OUTP and OUTN each against VOCM
* moderate inversion (gm/Id near 14) keeps the CM loop below the VCMFB pole
* and the pair's source above 0.15 V at ss, -20 C
* two 3 um fingers each, so that each pair shares one centroid in the layout
xma1    nout   OUTP  sa    VSS  sg13_lv_nmos  w=6u     l=0.5u  ng=2
xma2    VCMFB  VOCM  sa    VSS  sg13_lv_nmos  w=6u     l=0.5u  ng=2
xmb1    nout   OUTN  sb    VSS  sg13_lv_nmos  w=6u     l=0.5u  ng=2
xmb2    VCMFB  VOCM  sb    VSS  sg13_lv_nmos  w=6u     l=0.5u  ng=2

* VCMFB diode on the VOCM side
* nine of the load's 10.4 um fingers at the load's density, so k is 10/9
xmd     VCMFB  VCMFB VDD   VDD  sg13_lv_pmos  w=93.6u  l=1u    ng=9

* output-side diode
xmo     nout   nout  VDD   VDD  sg13_lv_pmos  w=93.6u  l=1u    ng=9

.ends pemcas_cmfb
