* =============================================================================
* pemcas_tail.sp  Tail mirror with fast and slow legs on MODE
* =============================================================================

.subckt pemcas_tail VDD VSS IREF MODE TAIL LEG VBP VBCM VBB VBF

* -----------------------------------------------------------------------------
* Reference and mode control
* -----------------------------------------------------------------------------

* IREF diode
* 3.3 um fingers at 1 uA each for every NMOS mirror, so narrow-width effects
* cancel and the tail runs at 0.3 uA a square
xmref   IREF  IREF  VSS   VSS  sg13_lv_nmos  w=33u    l=1u    ng=10

* weak pull-down on MODE
* about 1 uA at 1.2 V, so a floating pin reads as slow
xmpd    MODE  VDD   VSS   VSS  sg13_lv_nmos  w=0.15u  l=10u   ng=1

* MODE inverter
xminvn  MODEB MODE  VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xminvp  MODEB MODE  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1

* fast gate switch
* the fast devices are switched at their gates, never in series with the tail
xmswn   IREF  MODE  NGF   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1
xmswp   IREF  MODEB NGF   VDD  sg13_lv_pmos  w=2u     l=0.13u ng=1
xmoff   NGF   MODEB VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1

* slow-only gate switch
xmsw2n  IREF  MODEB NGS   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1
xmsw2p  IREF  MODE  NGS   VDD  sg13_lv_pmos  w=2u     l=0.13u ng=1
xmoff2  NGS   MODE  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1

* -----------------------------------------------------------------------------
* Core tail
* -----------------------------------------------------------------------------

* slow part, 60 uA
xmts    TAIL  IREF  VSS   VSS  sg13_lv_nmos  w=198u   l=1u    ng=60
* fast part, 160 uA more
xmtf    TAIL  NGF   VSS   VSS  sg13_lv_nmos  w=528u   l=1u    ng=160

* -----------------------------------------------------------------------------
* Leg cascode bias
* -----------------------------------------------------------------------------

* The leg mirrors sit at about 0.21 V, as the core tail does, so that their
* ratios to the tail hold. The level is the drop of a fixed current on rppd.
xmbi    nbc   IREF  VSS   VSS  sg13_lv_nmos  w=16.5u  l=1u    ng=5
xmbm1   nbc   nbc   VDD   VDD  sg13_lv_pmos  w=14u    l=1u    ng=2
xmbm2   VBC   nbc   VDD   VDD  sg13_lv_pmos  w=14u    l=1u    ng=2
* replica of a leg cascode at its own density
xmbc    VBC   VBC   nbr   VSS  sg13_lv_nmos  w=5u     l=0.5u  ng=1
* 42 kohm at 5 uA
xrbc    nbr   VSS   VSS   rppd  w=1u  l=123u  b=0

* -----------------------------------------------------------------------------
* LEG, replica current for the bias generator
* -----------------------------------------------------------------------------

* 1/20 of the tail in both modes, slow and fast fingers in the tail's 3 to 8
xmls    nls   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmlf    nls   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmlc    LEG   VBC   nls   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=2

* -----------------------------------------------------------------------------
* VBP, fixed part of the PMOS loads
* -----------------------------------------------------------------------------

* 1/20 of the tail, 3/20 of one side's fixed load current
xmps    nps   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmpf    nps   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmpc    VBP   VBC   nps   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=2

* The reference load works at the core load's own Vds of about 0.23 V,
* under a cascode replica whose gate is set one fixed drop below VDD.
* 11 uA in fingers near the load's 10 um, for 73 uA in each fixed load
xmpr    npr   VBP   VDD   VDD  sg13_lv_pmos  w=48u    l=1u    ng=5
xmprc   VBP   VBPC  npr   VDD  sg13_lv_pmos  w=30u    l=0.5u  ng=2

* cascode gate bias
* The replica diode carries the reference current of either mode, so its Vsg
* follows xmprc. A slow-only leg tops the resistor current up to 9 uA, so the
* drop is 0.23 V in fast mode and 0.19 V in slow mode. The smaller slow drop
* leaves xmprc its margin when the load Vsg falls by 50 mV, at the price of
* about 1.4 % on the fixed loads.
xmbpc   VBPC  VBPC  nbpr  VDD  sg13_lv_pmos  w=30u    l=0.5u  ng=2
xmbpcc  VBPC  VBC   nbps  VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=2
xmbps   nbps  IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmbpf   nbps  NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmbptc  nbpr  VBC   nbpt  VSS  sg13_lv_nmos  w=6u     l=0.5u  ng=1
xmbpt   nbpt  NGS   VSS   VSS  sg13_lv_nmos  w=19.8u  l=1u    ng=6
* 21 kohm at 11 uA
xrbp    VDD   nbpr  VSS   rppd  w=1u  l=80u  b=0

* -----------------------------------------------------------------------------
* VBCM, tail bias of the common-mode amplifier
* -----------------------------------------------------------------------------

* 1/20 of the tail, turned round by a PMOS mirror into an NMOS diode
xmcs    ncs   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmcf    ncs   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmcc    ncd   VBC   ncs   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=2
xmcm1   ncd   ncd   VDD   VDD  sg13_lv_pmos  w=27u    l=1u    ng=2
xmcm2   ncx   ncd   VDD   VDD  sg13_lv_pmos  w=27u    l=1u    ng=2
* stacked diode lifts the mirror output to the Vds of its reference
xmcx    ncx   ncx   VBCM  VSS  sg13_lv_nmos  w=11u    l=1u    ng=2
* 4 um fingers as in the CMFB tails
xmcd    VBCM  VBCM  VSS   VSS  sg13_lv_nmos  w=44u    l=4u    ng=11

* -----------------------------------------------------------------------------
* VBB and VBF, booster tails and fold sinks
* -----------------------------------------------------------------------------

* 11 uA fast and 3 uA slow into a PMOS diode of three of the booster tail's
* four 12 um fingers, so each booster tail carries 14.7 uA fast
xmvs    nbs   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmvf    nbs   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmvc    VBB   VBC   nbs   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=2
xmvb    VBB   VBB   VDD   VDD  sg13_lv_pmos  w=36u    l=0.5u  ng=3

* copy of the VBB diode into an NMOS diode of two of the sinks' four 6 um
* fingers, so each fold sink carries 22 uA fast
xmfp    nfc   VBB   VDD   VDD  sg13_lv_pmos  w=36u    l=0.5u  ng=3
* stacked diode holds xmfp near the Vsd of the booster tails
xmfx    nfc   nfc   VBF   VSS  sg13_lv_nmos  w=4u     l=0.5u  ng=1
xmfd    VBF   VBF   VSS   VSS  sg13_lv_nmos  w=12u    l=0.5u  ng=2

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
xcw1    IREF  VSS  cparasitic  c=8f
xcw2    NGF   VSS  cparasitic  c=8f
xcw3    MODE  VSS  cparasitic  c=3f
xcw4    MODEB VSS  cparasitic  c=2f
xcw5    TAIL  VSS  cparasitic  c=5f
xcw6    LEG   VSS  cparasitic  c=5f
xcw7    VBP   VSS  cparasitic  c=8f
xcw8    VBCM  VSS  cparasitic  c=5f
xcw9    VBC   VSS  cparasitic  c=3f
xcw11   nbc   VSS  cparasitic  c=2f
xcw12   nbr   VSS  cparasitic  c=2f
xcw14   nls   VSS  cparasitic  c=2f
xcw15   nps   VSS  cparasitic  c=2f
xcw17   ncs   VSS  cparasitic  c=2f
xcw18   ncd   VSS  cparasitic  c=2f
xcw19   ncx   VSS  cparasitic  c=2f
xcw20   NGS   VSS  cparasitic  c=4f
xcw21   VBPC  VSS  cparasitic  c=2f
xcw22   nbpr  VSS  cparasitic  c=2f
xcw23   npr   VSS  cparasitic  c=2f
xcw24   nbps  VSS  cparasitic  c=2f
xcw25   nbpt  VSS  cparasitic  c=2f
xcw26   VBB   VSS  cparasitic  c=5f
xcw27   VBF   VSS  cparasitic  c=5f
xcw28   nbs   VSS  cparasitic  c=2f
xcw29   nfc   VSS  cparasitic  c=2f

.ends pemcas_tail
