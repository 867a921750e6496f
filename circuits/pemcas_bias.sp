* =============================================================================
* pemcas_bias.sp  Cascode gates, input common mode and VOCM
* =============================================================================

.subckt pemcas_bias VDD VSS LEG VDN VCP VICM VOCM

* -----------------------------------------------------------------------------
* Self-biased PTAT core
* -----------------------------------------------------------------------------

* PMOS pair, 8 to 1
* Bulks stay on VDD, so the drop on xrcore is near kT/q*ln(8), 61 mV at 27 C.
* W/L of 60 keeps the unit in weak inversion at 2.2 uA, and its 240 um2 holds
* the pair offset near 0.15 mV, which every margin sees amplified 3 to 6 times.
xmcu     pairgate   pairgate   VDD        VDD  sg13_lv_pmos  w=120u  l=2u    ng=12
* eight units of xmcu
xmck     ptat       pairgate   pairsource VDD  sg13_lv_pmos  w=960u  l=2u    ng=96
* 26.8 kohm sets 2.2 uA
xrcore   VDD        pairsource VSS  rppd  w=1u  l=104u   b=0

* NMOS mirror
* Every PTAT leg copies this gate. Long 2 um fingers at gm/Id near 8 keep the
* leg current error near 0.3 %. L of 36 um keeps each leg's output conductance
* low enough that a drain 0.5 V off the diode moves its current by about 2 %.
xmcd     ptat       ptat       VSS        VSS  sg13_lv_nmos  w=8u    l=36u   ng=4
xmcm     pairgate   ptat       VSS        VSS  sg13_lv_nmos  w=8u    l=36u   ng=4

* dead detector
* The pull-up is the only current the detector draws once the core runs. A
* long device with its gate on VSS keeps it independent of LEG and the mode.
xmdup    dead       VSS        VDD        VDD  sg13_lv_pmos  w=0.15u l=80u   ng=1
* One finger of xmcd outweighs xmdup ten times at the operating point. While
* dead is high xmhold keeps the pair off, so leakage cannot trip it.
xmddn    dead       ptat       VSS        VSS  sg13_lv_nmos  w=2u    l=36u   ng=1

* dead starts high
* A fast ramp couples dead up with VDD before leakage can start the core.
xcdead   VDD        dead       cap_cmim  w=10u    l=10u

* hold-off
* While the core is dead this pull-up clamps the pair gate to VDD, so the
* leakage of xmck cannot start the loop and the core waits for the start-up.
* It acts on the pair gate and not on ptat, so it steals no current from a
* half-started core. The inverter trips near 60 % of VDD and lets
* go of the clamp while xmstart is still at full strength.
xminvp   alive      dead       VDD        VDD  sg13_lv_pmos  w=1u    l=0.5u  ng=1
xminvn   alive      dead       VSS        VSS  sg13_lv_nmos  w=0.15u l=4u    ng=1
* 1 um square holds the pair gate within a few mV of VDD
xmhold   pairgate   alive      VDD        VDD  sg13_lv_pmos  w=1u    l=1u    ng=1

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

* pulls the pair gate into the mirror gate while dead is high
* eight squares, many times stronger than xmhold
xmstart  pairgate   dead       ptat       VSS  sg13_lv_nmos  w=4u    l=0.5u  ng=1

* -----------------------------------------------------------------------------
* PTAT legs
* -----------------------------------------------------------------------------

* turn-round into a PMOS line for the tail and input-drain legs
* same fingers as xmcd
xmtn     ptatp      ptat       VSS        VSS  sg13_lv_nmos  w=8u    l=36u   ng=4
* W/L of 1 for gm/Id near 8, 256 um2 for 0.2 % leg error
xmtp     ptatp      ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1

* -----------------------------------------------------------------------------
* Tail and input-drain margins
* -----------------------------------------------------------------------------

* reference string
* Both legs of 2.2 uA flow through xrtail, one through xrdrain, so the tail
* sits 0.21 V and the input drain 0.42 V above VSS at 27 C, both PTAT.
xmsd     draingate  ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
* 96 um2 for 0.56 mV against xmfd, W/L of 6 for gm/Id near 24
xmrd     draingate  draingate  drainref   VSS  sg13_lv_nmos  w=24u   l=4u    ng=2
xrdrain1 drainref   draintap1  VSS  rppd  w=1u  l=93.4u  b=0
xrdrain2 draintap1  draintap2  VSS  rppd  w=1u  l=93.4u  b=0
xrdrain3 draintap2  draintap3  VSS  rppd  w=1u  l=93.4u  b=0
xrdrain4 draintap3  tailref    VSS  rppd  w=1u  l=93.4u  b=0
xmst     tailgate   ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
xmrt     tailgate   tailgate   tailref    VSS  sg13_lv_nmos  w=24u   l=4u    ng=2
xrtail1  tailref    tailtap    VSS  rppd  w=1u  l=93.4u  b=0
xrtail2  tailtap    VSS        VSS  rppd  w=1u  l=93.4u  b=0

* tail follower
* The replica currents land on tail and drain, not on the string. Each
* follower copies its reference node at the same current and absorbs them.
xmbt     tailshunt  ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
* twin of xmrt
xmft     tailshunt  tailgate   tail       VSS  sg13_lv_nmos  w=24u   l=4u    ng=2
* Short L for its higher threshold keeps tailshunt above tail by vdss of xmft
* plus 50 mV while xmht itself stays in moderate inversion.
xmht     tail       tailshunt  VSS        VSS  sg13_lv_nmos  w=1.5u  l=0.3u  ng=1
* 1.5 pF puts the follower crossover near 3 MHz with 50 degrees of margin
xcft     tailshunt  VSS  cap_cmim  w=31.6u  l=31.6u

* input-drain follower
xmbd     drainshunt ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
* twin of xmrd
xmfd     drainshunt draingate  VDN      VSS  sg13_lv_nmos  w=24u   l=4u    ng=2
* The shunt returns into tail, which lifts drainshunt clear of drain.
* short L as for xmht
xmhd     VDN      drainshunt tail       VSS  sg13_lv_nmos  w=0.5u  l=0.3u  ng=1
* 0.7 pF for 55 degrees
xcfd     drainshunt VSS  cap_cmim  w=21.6u  l=21.6u

* -----------------------------------------------------------------------------
* Load-drain margin
* -----------------------------------------------------------------------------

* reference
* 2.2 uA through xrload sets the load drain 0.23 V below VDD at 27 C
xrload1  VDD        loadtap1   VSS  rppd  w=1u  l=101.6u  b=0
xrload2  loadtap1   loadtap2   VSS  rppd  w=1u  l=101.6u  b=0
xrload3  loadtap2   loadtap3   VSS  rppd  w=1u  l=101.6u  b=0
xrload4  loadtap3   loadref    VSS  rppd  w=1u  l=101.6u  b=0
* 32 um2 for 0.67 mV against xmfl, weak inversion
xmrl     loadgate   loadgate   loadref    VDD  sg13_lv_pmos  w=16u   l=2u    ng=1
* same fingers as xmcd
xmsl     loadgate   ptat       VSS        VSS  sg13_lv_nmos  w=8u    l=36u   ng=4

* load follower
* half the current of xmrl in half its width
xmbl     loadshunt  ptat       VSS        VSS  sg13_lv_nmos  w=4u    l=36u   ng=2
xmfl     loadshunt  loadgate   load       VDD  sg13_lv_pmos  w=8u    l=2u    ng=1
* short L as for xmht
xmhl     load       loadshunt  VDD        VDD  sg13_lv_pmos  w=1.2u  l=0.3u  ng=1
* 0.7 pF for 65 degrees
xcfl     VDD        loadshunt  cap_cmim  w=21.6u  l=21.6u

* -----------------------------------------------------------------------------
* LEG mirror
* -----------------------------------------------------------------------------

* eight 1.25 uA units at gm/Id near 12, L of 3 um to hold the copy ratios
xmleg    LEG        LEG        VDD        VDD  sg13_lv_pmos  w=32u   l=3u    ng=8
* two units into an NMOS line for the replica sinks
xmln     leglift    LEG        VDD        VDD  sg13_lv_pmos  w=8u    l=3u    ng=2
* stacked diode lifts xmln to the Vds of xmleg
xmlnu    leglift    leglift    legn       VSS  sg13_lv_nmos  w=2u    l=1u    ng=1
* 0.5 uA fingers in weak inversion, so the sinks on tail keep saturation
xmlnd    legn       legn       VSS        VSS  sg13_lv_nmos  w=10u   l=4u    ng=5

* -----------------------------------------------------------------------------
* Replicas
* -----------------------------------------------------------------------------

* input device
* 22 units give 27.5 uA, the current of two 6 um input fingers
xmsi     vicmint    LEG        VDD        VDD  sg13_lv_pmos  w=88u   l=3u    ng=22
* Two fingers of the input device, 6 um2 for 1.6 mV. As a diode it works at
* 0.15 V more Vds than the core pair, which puts VICM about 9 mV low.
xmri     vicmint    vicmint    tail       VSS  sg13_lv_nmos  w=20u   l=0.5u  ng=4
* takes 24 uA of the replica current, so xmht carries only the rest
xmki     tail       legn       VSS        VSS  sg13_lv_nmos  w=96u   l=4u    ng=48
* Isolation from the 2 pF keeps the tail follower stable.
xrvicm   vicmint    VICM       VSS  rppd  w=1u  l=76.9u  b=0
* 2 pF against the reset switches
xcvicm   VICM       VSS  cap_cmim  w=36.5u  l=36.5u

* PMOS cascode
* four units give 5 uA of the 5.5 uA replica current into load
xmkp     load       LEG        VDD        VDD  sg13_lv_pmos  w=16u   l=3u    ng=4
* half a 15 um cascode finger at 5.5 uA, 3.75 um2 for 1.1 mV
xmrp     vcpint     vcpint     load       VDD  sg13_lv_pmos  w=12u   l=0.5u  ng=1
* eleven 0.5 uA fingers set the replica current
xmsp     sinklow    legn       VSS        VSS  sg13_lv_nmos  w=22u   l=4u    ng=11
* The gate on vicmint holds sinklow near the Vds of xmlnd.
xmspc    vcpint     vicmint    sinklow    VSS  sg13_lv_nmos  w=8u    l=0.5u  ng=1
* 50 kohm keeps the 1.5 pF of cascode gates off the load follower
xrvcp    vcpint     VCP        VSS  rppd  w=1u  l=192.3u  b=0

* -----------------------------------------------------------------------------
* VOCM divider
* -----------------------------------------------------------------------------

* halfway between the load-drain and input-drain levels, the centre of the
* output window, about 2 uA
xrocm1   load       ocmtop     VSS  rppd  w=1u  l=240u   b=0
xrocm2   ocmtop     VOCM       VSS  rppd  w=1u  l=240u   b=0
xrocm3   VOCM       ocmbottom  VSS  rppd  w=1u  l=240u   b=0
xrocm4   ocmbottom  VDN        VSS  rppd  w=1u  l=240u   b=0
* 1 pF
xcvocm   VOCM       VSS  cap_cmim  w=26u    l=26u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

xcw1     LEG        VSS  cparasitic  c=8f
xcw2     VDN        VSS  cparasitic  c=5f
xcw3     VCP        VSS  cparasitic  c=5f
xcw4     VICM       VSS  cparasitic  c=8f
xcw5     VOCM       VSS  cparasitic  c=5f
xcw6     pairgate   VSS  cparasitic  c=10f
xcw7     ptat       VSS  cparasitic  c=12f
xcw8     pairsource VSS  cparasitic  c=2f
xcw11    dead       VSS  cparasitic  c=3f
xcw44    alive      VSS  cparasitic  c=2f
xcw13    ptatp      VSS  cparasitic  c=8f
xcw14    draingate  VSS  cparasitic  c=3f
xcw15    drainref   VSS  cparasitic  c=2f
xcw16    draintap1  VSS  cparasitic  c=2f
xcw17    draintap2  VSS  cparasitic  c=2f
xcw18    draintap3  VSS  cparasitic  c=2f
xcw19    tailgate   VSS  cparasitic  c=3f
xcw20    tailref    VSS  cparasitic  c=2f
xcw21    tailtap    VSS  cparasitic  c=2f
xcw22    tailshunt  VSS  cparasitic  c=3f
xcw23    tail       VSS  cparasitic  c=6f
xcw24    drainshunt VSS  cparasitic  c=3f
xcw26    loadtap1   VSS  cparasitic  c=2f
xcw27    loadtap2   VSS  cparasitic  c=2f
xcw28    loadtap3   VSS  cparasitic  c=2f
xcw29    loadref    VSS  cparasitic  c=2f
xcw30    loadgate   VSS  cparasitic  c=3f
xcw33    loadshunt  VSS  cparasitic  c=3f
xcw34    load       VSS  cparasitic  c=4f
xcw35    leglift    VSS  cparasitic  c=2f
xcw36    legn       VSS  cparasitic  c=8f
xcw37    vicmint    VSS  cparasitic  c=4f
xcw40    vcpint     VSS  cparasitic  c=3f
xcw41    sinklow    VSS  cparasitic  c=2f
xcw42    ocmtop     VSS  cparasitic  c=2f
xcw43    ocmbottom  VSS  cparasitic  c=2f

.ends pemcas_bias
