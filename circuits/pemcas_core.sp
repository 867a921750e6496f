* =============================================================================
* pemcas_core.sp  Telescopic core with boosted NMOS cascodes
* =============================================================================

* The booster outputs BOOSTP and BOOSTN and the cascode gates CASCP and CASCN
* are separate ports that the top level joins, so that the loop bench can open
* each booster loop at its cascode gate.

.subckt pemcas_core VDD VSS INP INN OUTP OUTN TAIL VDN VCP VCMFB VBP VBB VBF
+ BOOSTP BOOSTN CASCP CASCN

* -----------------------------------------------------------------------------
* Main stack
* -----------------------------------------------------------------------------

* input pair
* 0.8 uA a square at 110 uA, gm/Id near 16 at ss, 85 C; L of 0.5 um keeps the
* gate capacitance, and so the feedback factor, in budget
* Twenty fingers of 3.5 um rather than fourteen of 5 um. An interdigitated
* row that ends on TAIL holds the fingers in twos, and only an even number of
* twos a side lets both sides share the centroid; 3.5 um is also the finger
* of the input replica in pemcas_bias, which sets the margin levels.
xmin1  dinp  INP    TAIL  VSS  sg13_lv_nmos  w=70u   l=0.5u  ng=20
xmin2  dinn  INN    TAIL  VSS  sg13_lv_nmos  w=70u   l=0.5u  ng=20

* NMOS cascodes, gates from the boosters
* 0.4 uA a square; L of 0.5 um keeps the cascode-source pole near 1 GHz
xmcn1  OUTN  CASCP  dinp  VSS  sg13_lv_nmos  w=140u  l=0.5u  ng=14
xmcn2  OUTP  CASCN  dinn  VSS  sg13_lv_nmos  w=140u  l=0.5u  ng=14

* PMOS cascodes
* 0.23 uA a square, for the lowest vdss that keeps the source pole high
xmcp1  OUTN  VCP    dlp   VDD  sg13_lv_pmos  w=240u  l=0.5u  ng=24
xmcp2  OUTP  VCP    dln   VDD  sg13_lv_pmos  w=240u  l=0.5u  ng=24

* PMOS loads, two thirds fixed on VBP
* 0.23 uA a square in 10 um fingers at L of 1 um, for gm/gds above 60
xmlf1  dlp   VBP    VDD   VDD  sg13_lv_pmos  w=320u  l=1u    ng=32
xmlf2  dln   VBP    VDD   VDD  sg13_lv_pmos  w=320u  l=1u    ng=32

* PMOS loads, one third on VCMFB
xmlc1  dlp   VCMFB  VDD   VDD  sg13_lv_pmos  w=160u  l=1u    ng=16
xmlc2  dln   VCMFB  VDD   VDD  sg13_lv_pmos  w=160u  l=1u    ng=16

* -----------------------------------------------------------------------------
* Booster on the INP side
* -----------------------------------------------------------------------------

* A rising input drain turns xbip1 down, which lifts its fold branch current
* into BOOSTP against the mirror, so the cascode gate falls.

* tail, 16 uA fast
xbtp   bsp   VBB    VDD   VDD  sg13_lv_pmos  w=48u   l=0.5u  ng=4
* inputs in weak inversion, 8 uA each
xbip1  fip1  dinp   bsp   VDD  sg13_lv_pmos  w=32u   l=0.5u  ng=4
xbip2  fip2  VDN    bsp   VDD  sg13_lv_pmos  w=32u   l=0.5u  ng=4
* fold sinks, 23 uA each
xbsp1  fip1  VBF    VSS   VSS  sg13_lv_nmos  w=24u   l=0.5u  ng=4
xbsp2  fip2  VBF    VSS   VSS  sg13_lv_nmos  w=24u   l=0.5u  ng=4
* fold cascodes, short for a fold pole above 1 GHz
xbcp1  BOOSTP vbfc  fip1  VSS  sg13_lv_nmos  w=8u    l=0.25u ng=2
xbcp2  mirp  vbfc   fip2  VSS  sg13_lv_nmos  w=8u    l=0.25u ng=2
* mirror, diode on the VDN side
xbmp1  BOOSTP mirp  VDD   VDD  sg13_lv_pmos  w=8u    l=0.5u  ng=2
xbmp2  mirp  mirp   VDD   VDD  sg13_lv_pmos  w=8u    l=0.5u  ng=2

* -----------------------------------------------------------------------------
* Booster on the INN side
* -----------------------------------------------------------------------------

xbtn   bsn   VBB    VDD   VDD  sg13_lv_pmos  w=48u   l=0.5u  ng=4
xbin1  fin1  dinn   bsn   VDD  sg13_lv_pmos  w=32u   l=0.5u  ng=4
xbin2  fin2  VDN    bsn   VDD  sg13_lv_pmos  w=32u   l=0.5u  ng=4
xbsn1  fin1  VBF    VSS   VSS  sg13_lv_nmos  w=24u   l=0.5u  ng=4
xbsn2  fin2  VBF    VSS   VSS  sg13_lv_nmos  w=24u   l=0.5u  ng=4
xbcn1  BOOSTN vbfc  fin1  VSS  sg13_lv_nmos  w=8u    l=0.25u ng=2
xbcn2  mirn  vbfc   fin2  VSS  sg13_lv_nmos  w=8u    l=0.25u ng=2
xbmn1  BOOSTN mirn  VDD   VDD  sg13_lv_pmos  w=8u    l=0.5u  ng=2
xbmn2  mirn  mirn   VDD   VDD  sg13_lv_pmos  w=8u    l=0.5u  ng=2

* -----------------------------------------------------------------------------
* Booster compensation and fold cascode bias
* -----------------------------------------------------------------------------

* 30 fF on each booster output brings its crossover near 100 MHz, between
* the closed main loop and the cascode-source pole
xccp   BOOSTP VSS  cap_cmim  w=4.47u  l=4.47u
xccn   BOOSTN VSS  cap_cmim  w=4.47u  l=4.47u

* Replicas of a fold cascode and a fold sink, stacked at their own
* densities, hold each fold node at the sinks' Vgs in both modes.
xbfs   vbfc  VBB    VDD   VDD  sg13_lv_pmos  w=12u   l=0.5u  ng=1
xbfd   vbfc  vbfc   vbfm  VSS  sg13_lv_nmos  w=2u    l=0.25u ng=1
xbfm   vbfm  vbfm   VSS   VSS  sg13_lv_nmos  w=8u    l=0.5u  ng=1

.ends pemcas_core
