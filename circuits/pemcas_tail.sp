* =============================================================================
* pemcas_tail.sp  Tail mirror with fast and slow legs on MODE
* =============================================================================

.subckt pemcas_tail VDD VSS IREF MODE TAIL LEG VICM VCP VBP ICM VBB VBF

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

* MODE Schmitt trigger
* Long input devices keep the crowbar current small while MODE sits inside
* the band. The weak feedback pair puts the thresholds near 0.55 and 0.44
* of VDD, so no static level of MODE leaves the drive between the modes.
xmhp1   nhp   MODE  VDD   VDD  sg13_lv_pmos  w=1u     l=0.5u  ng=1
xmhp2   MODEB MODE  nhp   VDD  sg13_lv_pmos  w=1u     l=0.5u  ng=1
xmhn2   MODEB MODE  nhn   VSS  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1
xmhn1   nhn   MODE  VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.5u  ng=1
xmhfp   VSS   MODEB nhp   VDD  sg13_lv_pmos  w=0.15u l=2u ng=1
xmhfn   VDD   MODEB nhn   VSS  sg13_lv_nmos  w=0.15u l=0.3u ng=1

* MODE inverter
xminvn  MODES MODEB VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xminvp  MODES MODEB VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1

* break-before-make drive
* FAST rises only once SLOW is low, and SLOW only once FASTD, the delayed
* copy of FASTB, shows both switch devices off.
xmfap1  nfa   MODEB VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
xmfap2  FAST  SLOW  nfa   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
xmfan1  FAST  MODEB VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmfan2  FAST  SLOW  VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmfbn   FASTB FAST  VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmfbp   FASTB FAST  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
xmfdn   FASTD FASTB VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmfdp   FASTD FASTB VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
xmsbp1  nsb   MODES VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
xmsbp2  SLOW  FASTD nsb   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
xmsbn1  SLOW  MODES VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmsbn2  SLOW  FASTD VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1

* fast gate switch
* the fast devices are switched at their gates, never in series with the tail
xmswn   IREF  FAST  NGF   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1
xmswp   IREF  FASTB NGF   VDD  sg13_lv_pmos  w=2u     l=0.13u ng=1
xmoff   NGF   SLOW  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1

* wire loads of the mode logic
xcw40   MODES VSS  cparasitic  c=2f
xcw41   FAST  VSS  cparasitic  c=2f
xcw42   FASTB VSS  cparasitic  c=2f
xcw43   FASTD VSS  cparasitic  c=1f
xcw44   SLOW  VSS  cparasitic  c=2f
xcw45   nhp   VSS  cparasitic  c=1f
xcw46   nhn   VSS  cparasitic  c=1f
xcw47   nfa   VSS  cparasitic  c=1f
xcw48   nsb   VSS  cparasitic  c=1f

* -----------------------------------------------------------------------------
* Core tail
* -----------------------------------------------------------------------------

* slow part, 60 uA
xmts    TAIL  IREF  VSS   VSS  sg13_lv_nmos  w=198u   l=1u    ng=60
* fast part, 160 uA more
xmtf    TAIL  NGF   VSS   VSS  sg13_lv_nmos  w=528u   l=1u    ng=160

* -----------------------------------------------------------------------------
* Leg cascodes
* -----------------------------------------------------------------------------

* Every leg cascode runs at the input pair's density with its gate on VICM,
* so its source sits at the core tail's own Vds in both modes and at every
* corner, and the leg ratios to the tail hold.

* LEG itself feeds VICM, so its cascode takes a fixed level instead, the
* drop of an IREF copy on rppd. A loop through VICM could rest at zero.
xmbi    nbc   IREF  VSS   VSS  sg13_lv_nmos  w=16.5u  l=1u    ng=5
xmbm1   nbc   nbc   VDD   VDD  sg13_lv_pmos  w=14u    l=1u    ng=2
xmbm2   VBC   nbc   VDD   VDD  sg13_lv_pmos  w=14u    l=1u    ng=2
* replica of the LEG cascode at its own density
xmbc    VBC   VBC   nbr   VSS  sg13_lv_nmos  w=3u     l=0.5u  ng=1
* 36 kohm at 5 uA
xrbc    nbr   VSS   VSS   rppd  w=1u  l=138u  b=0

* -----------------------------------------------------------------------------
* LEG, replica current for the bias generator
* -----------------------------------------------------------------------------

* 1/20 of the tail in both modes, slow and fast fingers in the tail's 3 to 8
xmls    nls   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmlf    nls   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmlc    LEG   VBC   nls   VSS  sg13_lv_nmos  w=7u     l=0.5u  ng=2

* -----------------------------------------------------------------------------
* VBP, fixed part of the PMOS loads
* -----------------------------------------------------------------------------

* 1/20 of the tail, 3/20 of one side's fixed load current
xmps    nps   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmpf    nps   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmpc    vbpx  VICM   nps   VSS  sg13_lv_nmos  w=7u     l=0.5u  ng=2

* The reference load works at the core load's own Vds, under a replica of
* the core's PMOS cascode on VCP at the same density.
* 11 uA in fingers near the load's 10 um, for 73 uA in each fixed load
xmpr    npr   VBP   VDD   VDD  sg13_lv_pmos  w=48u    l=1u    ng=5
xmprc   vbpx  VCP   npr   VDD  sg13_lv_pmos  w=24u    l=0.5u  ng=2

* level shift
* The cascode's drain sits 160 mV under VBP, because the load's Vsg is
* smallest in slow mode at ff, 85 C, and a plain diode connection would
* leave the cascode in triode there and at ss, 85 C. 1 uA from IREF in both
* modes flows through xrss and leaves again by xmsk, so the reference
* current is not changed. More drop would take xmskc's margin at ss, 85 C.
xmsnc   nss   VICM  nsn   VSS  sg13_lv_nmos  w=3u     l=0.5u  ng=1
xmsn    nsn   IREF  VSS   VSS  sg13_lv_nmos  w=3.3u   l=1u    ng=1
xmsdp   nss   nss   VDD   VDD  sg13_lv_pmos  w=4u     l=2u    ng=1
xmsp    VBP   nss   VDD   VDD  sg13_lv_pmos  w=4u     l=2u    ng=1
xrss    VBP   vbpx  VSS   rppd  w=1u  l=616u  b=0
xmskc   vbpx  VICM  nsk   VSS  sg13_lv_nmos  w=3u     l=0.5u  ng=1
xmsk    nsk   IREF  VSS   VSS  sg13_lv_nmos  w=3.3u   l=1u    ng=1

* -----------------------------------------------------------------------------
* ICM, tail reference of the common-mode amplifier
* -----------------------------------------------------------------------------

* 1/20 of the tail, turned round into 1.1 uA fast and 0.3 uA slow, which
* the CMFB amplifier balances its tail reference against
xmcs    ncs   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmcf    ncs   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmcc    ncd   VICM  ncs   VSS  sg13_lv_nmos  w=7u     l=0.5u  ng=2
xmcm1   ncd   ncd   VDD   VDD  sg13_lv_pmos  w=110u   l=2u    ng=10
xmcm2   ICM   ncd   VDD   VDD  sg13_lv_pmos  w=11u    l=2u    ng=1

* -----------------------------------------------------------------------------
* VBB and VBF, booster tails and fold sinks
* -----------------------------------------------------------------------------

* 11 uA fast and 3 uA slow into a PMOS diode of three of the booster tail's
* four 12 um fingers, so each booster tail carries 14.7 uA fast
xmvs    nbs   IREF  VSS   VSS  sg13_lv_nmos  w=9.9u   l=1u    ng=3
xmvf    nbs   NGF   VSS   VSS  sg13_lv_nmos  w=26.4u  l=1u    ng=8
xmvc    VBB   VICM   nbs   VSS  sg13_lv_nmos  w=7u     l=0.5u  ng=2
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
xcw8    ICM   VSS  cparasitic  c=5f
xcw18   ncd   VSS  cparasitic  c=2f
xcw14   nls   VSS  cparasitic  c=2f
xcw15   nps   VSS  cparasitic  c=2f
xcw17   ncs   VSS  cparasitic  c=2f
xcw23   npr   VSS  cparasitic  c=2f
xcw26   VBB   VSS  cparasitic  c=5f
xcw27   VBF   VSS  cparasitic  c=5f
xcw28   nbs   VSS  cparasitic  c=2f
xcw29   nfc   VSS  cparasitic  c=2f
xcw30   vbpx  VSS  cparasitic  c=3f
xcw31   nss   VSS  cparasitic  c=2f
xcw32   nsk   VSS  cparasitic  c=1f
xcw33   nsn   VSS  cparasitic  c=1f
xcw34   VBC   VSS  cparasitic  c=3f
xcw35   nbc   VSS  cparasitic  c=2f
xcw36   nbr   VSS  cparasitic  c=2f

.ends pemcas_tail
