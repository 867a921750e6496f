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
* half-started core. The inverter's PMOS has about 8,000 times the W/L of
* its 40 um NMOS, so it lets go of the clamp once VDD clears the resting
* dead node by less than a PMOS threshold (near 0.73 V at ss, -20 C), while
* xmstart is still at full strength.
xminvp   alive      dead       VDD        VDD  sg13_lv_pmos  w=8u    l=0.25u ng=1
xminvn   alive      dead       VSS        VSS  sg13_lv_nmos  w=0.15u l=40u   ng=1
* 1 um square holds the pair gate within a few mV of VDD
xmhold   pairgate   alive      VDD        VDD  sg13_lv_pmos  w=1u    l=1u    ng=1

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

* pulls the pair gate into the mirror gate while dead is high
* 32 squares, many times stronger than xmhold. Its width also sets how low
* the dead node rests during the hold-off, and with it the release supply.
xmstart  pairgate   dead       ptat       VSS  sg13_lv_nmos  w=16u   l=0.5u  ng=1

* -----------------------------------------------------------------------------
* PTAT legs
* -----------------------------------------------------------------------------

* turn-round into a PMOS line for the tail and input-drain legs
* same fingers as xmcd
xmtn     ptatp      ptat       VSS        VSS  sg13_lv_nmos  w=8u    l=36u   ng=4
* W/L of 1 for gm/Id near 8, 256 um2 for 0.2 % leg error
xmtp     ptatp      ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1

* -----------------------------------------------------------------------------
* Temperature-flat current
* -----------------------------------------------------------------------------

* The Vgs of xmga at the PTAT current falls by about 0.5 mV/K, and xmgc
* copies it onto xrflat. Mixed with the PTAT current, it lets every margin
* level follow vdss + 60 mV from -20 to 85 C, where a pure PTAT drop would
* be short at one end.
xmgb     flaty      ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
xmga     flaty      flatx      VSS        VSS  sg13_lv_nmos  w=8u    l=2u    ng=1
xmgc     flatp      flaty      flatx      VSS  sg13_lv_nmos  w=8u    l=2u    ng=1
xrflat1  flatx      flattap1   VSS  rppd  w=1u  l=346u  b=0
xrflat2  flattap1   flattap2   VSS  rppd  w=1u  l=346u  b=0
xrflat3  flattap2   flattap3   VSS  rppd  w=1u  l=346u  b=0
xrflat4  flattap3   VSS        VSS  rppd  w=1u  l=346u  b=0
xmgd     flatp      flatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
* 0.5 pF makes flaty the dominant pole of the two-device loop
xcgf     flaty      VSS  cap_cmim  w=18.3u  l=18.3u

* -----------------------------------------------------------------------------
* Mixed margin current
* -----------------------------------------------------------------------------

* PTAT and flat parts summed in one NMOS diode, then turned round into a
* PMOS line for the levels above VSS. The PMOS line runs at W/L of 4, so
* that xmbt keeps its vdss + 50 mV under tailshunt at ss, -20 C.
xmxp     mixn       ptatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
xmxf     mixn       flatp      VDD        VDD  sg13_lv_pmos  w=16u   l=16u   ng=1
xmxd     mixn       mixn       VSS        VSS  sg13_lv_nmos  w=16u   l=36u   ng=8
xmxn     mixp       mixn       VSS        VSS  sg13_lv_nmos  w=16u   l=36u   ng=8
xmxq     mixp       mixp       VDD        VDD  sg13_lv_pmos  w=32u   l=8u    ng=2

* -----------------------------------------------------------------------------
* Tail margin
* -----------------------------------------------------------------------------

* reference
xmst     tailgate   mixp       VDD        VDD  sg13_lv_pmos  w=32u   l=8u    ng=2
* 1.2 uA a square holds the diode's Vgs above its vdss + 60 mV at ff, 85 C
xmrt     tailgate   tailgate   tailref    VSS  sg13_lv_nmos  w=10u   l=2u    ng=2
* A third of the flat current lands on the string alone. Its fall with
* temperature lifts the level at -20 C against 85 C, which the twins no
* longer do now that xmft works at a fixed Vds.
xmtc     tailref    flatp      VDD        VDD  sg13_lv_pmos  w=5u    l=16u   ng=1
xrtail1  tailref    tailtap    VSS  rppd  w=1u  l=110.7u  b=0
xrtail2  tailtap    VSS        VSS  rppd  w=1u  l=110.7u  b=0

* follower
* The VICM replica current lands on tail, not on the string. xmft copies
* tailref at the reference current, the sinks on legn take more than the
* replica and xmft together, and the PMOS shunt xmpt feeds the rest from
* VDD. No NMOS threshold sits between tail and tailshunt, so xmft keeps
* its margin at ff, 85 C and xmbt keeps its own at ss, -20 C.
xmbt     tailshunt  mixp       VDD        VDD  sg13_lv_pmos  w=32u   l=8u    ng=2
* twin of xmrt
xmft     tailcasc   tailgate   tail       VSS  sg13_lv_nmos  w=10u   l=2u    ng=2
* twin of xmdr, which holds xmft's drain at the VDN string level in both
* modes, so the shunt current that MODE scales does not move the level
xmfc     tailshunt  vdnref     tailcasc   VSS  sg13_lv_nmos  w=4u    l=2u    ng=1
* 44 um sets tailshunt between xmfc's margin at ss, 85 C, fast mode and
* xmbt's at ff, 85 C, slow mode
xmpt     tail       tailshunt  VDD        VDD  sg13_lv_pmos  w=44u   l=1u    ng=11
* 1.5 pF makes tailshunt the dominant pole of the shunt loop
xcft     tailshunt  VSS  cap_cmim  w=31.6u  l=31.6u

* -----------------------------------------------------------------------------
* Input-drain margin, VDN
* -----------------------------------------------------------------------------

* string level, lifted by the Vgs of a replica of the follower
xmsd     vdnref     mixp       VDD        VDD  sg13_lv_pmos  w=32u   l=8u    ng=2
* 1.8 uA a square at ff, 85 C holds the diode's Vgs above its vdss + 50 mV
xmdr     vdnref     vdnref     vdnstring  VSS  sg13_lv_nmos  w=4u    l=2u    ng=1
xrdrain1 vdnstring  draintap1  VSS  rppd  w=1u  l=121.3u  b=0
xrdrain2 draintap1  draintap2  VSS  rppd  w=1u  l=121.3u  b=0
xrdrain3 draintap2  draintap3  VSS  rppd  w=1u  l=121.3u  b=0
xrdrain4 draintap3  VSS        VSS  rppd  w=1u  l=121.3u  b=0

* follower
* The string alone sheds a kick from the booster inputs in 0.27 us. The
* follower runs at twice the replica's width into half the string's
* resistance, so both work at one density and VDN equals the string level
* at every corner, and its 6 kohm clears a kick within 25 ns.
xmdf     VDD        vdnref     VDN        VSS  sg13_lv_nmos  w=8u    l=2u    ng=2
xrdf1    VDN        dftap      VSS  rppd  w=1u  l=121.3u  b=0
xrdf2    dftap      VSS        VSS  rppd  w=1u  l=121.3u  b=0
* 2 pF keeps the booster inputs' coupling small
xcvdn    VDN        VSS  cap_cmim  w=36.5u  l=36.5u

* -----------------------------------------------------------------------------
* Load-drain margin
* -----------------------------------------------------------------------------

* reference
xrload1  VDD        loadtap1   VSS  rppd  w=1u  l=119.7u  b=0
xrload2  loadtap1   loadref    VSS  rppd  w=1u  l=119.7u  b=0
xmrl     loadgate   loadgate   loadref    VDD  sg13_lv_pmos  w=64u   l=2u    ng=4
xmsl     loadgate   mixn       VSS        VSS  sg13_lv_nmos  w=16u   l=36u   ng=8

* follower
xmbl     loadshunt  mixn       VSS        VSS  sg13_lv_nmos  w=16u   l=36u   ng=8
* twin of xmrl
xmfl     loadshunt  loadgate   load       VDD  sg13_lv_pmos  w=64u   l=2u    ng=4
* as in the tail follower, one follower Vsg between loadshunt and the gate
* 128 um keeps that Vsg small, so xmbl keeps its margin under mismatch at
* ss, -20 C
xmhg     VSS        loadshunt  loadsg     VDD  sg13_lv_pmos  w=128u  l=0.5u  ng=8
xmhq     loadsg     legq       VDD        VDD  sg13_lv_pmos  w=40u   l=1u    ng=2
xmhl     load       loadsg     VDD        VDD  sg13_lv_pmos  w=64u   l=1u    ng=4
* 0.7 pF for 65 degrees
xcfl     VDD        loadshunt  cap_cmim  w=21.6u  l=21.6u

* -----------------------------------------------------------------------------
* LEG mirror
* -----------------------------------------------------------------------------

* eight 1.4 uA units at gm/Id near 12, L of 3 um to hold the copy ratios
xmleg    LEG        LEG        VDD        VDD  sg13_lv_pmos  w=32u   l=3u    ng=8
* two units into an NMOS line for the replica sinks
xmln     leglift    LEG        VDD        VDD  sg13_lv_pmos  w=8u    l=3u    ng=2
* stacked diode lifts xmln to the Vds of xmleg
xmlnu    leglift    leglift    legn       VSS  sg13_lv_nmos  w=2u    l=1u    ng=1
* 0.55 uA fingers of 2 um by 1 um keep the diode above its vdss + 60 mV
* and the sinks on tail below the core tail's density
xmlnd    legn       legn       VSS        VSS  sg13_lv_nmos  w=10u   l=1u    ng=5

* -----------------------------------------------------------------------------
* Replicas
* -----------------------------------------------------------------------------

* input device
* eight units, 11 uA
xmsi     vicmint    LEG        VDD        VDD  sg13_lv_pmos  w=32u   l=3u    ng=8
* at the input pair's density
xmri     vicmint    vicmint    tail       VSS  sg13_lv_nmos  w=7u  l=0.5u  ng=2
* The sink must exceed the replica and xmft together at ss, -20 C in slow
* mode, where it runs 0.9 times the replica alone.
xmki     tail       legn       VSS        VSS  sg13_lv_nmos  w=96u  l=1u    ng=48
* 8 kohm isolates the 2 pF from the tail follower, which keeps it stable
xrvicm   vicmint    VICM       VSS  rppd  w=1u  l=30.8u  b=0
* 2 pF against the reset switches
xcvicm   VICM       VSS  cap_cmim  w=36.5u  l=36.5u

* PMOS cascode
* A PMOS line at a twentieth of the load's density sources the replica
* current into load, so its devices keep their margin under the load level.
xmlqn    legq       legn       VSS        VSS  sg13_lv_nmos  w=4u    l=1u    ng=2
xmlq     legq       legq       VDD        VDD  sg13_lv_pmos  w=40u   l=1u    ng=2
xmkp     load       legq       VDD        VDD  sg13_lv_pmos  w=200u  l=1u    ng=10
* at the PMOS cascode's density
xmrp     vcpint     vcpint     load       VDD  sg13_lv_pmos  w=12u   l=0.5u  ng=2
* ten 0.55 uA fingers set the replica current
xmsp     vcpint     legn       VSS        VSS  sg13_lv_nmos  w=20u   l=1u    ng=10
* 20 kohm keeps the cascode gates off the load follower, and with them sheds
* a kick within 25 ns
xrvcp    vcpint     VCP        VSS  rppd  w=1u  l=76.9u  b=0

* -----------------------------------------------------------------------------
* VOCM
* -----------------------------------------------------------------------------

* A second input-drain string feeds a divider from the load-drain level.
* Where both ends sit at one level no current flows in the divider, so
* VOCM is a fixed blend of the two levels. It sits 10 mV under their
* midpoint, the centre of the output window once the PMOS cascode's larger
* vdss and the input drains' offset from their levels are counted.
xmso     ocmref     mixp       VDD        VDD  sg13_lv_pmos  w=32u   l=8u    ng=2
xrocm5   ocmref     ocmtap1    VSS  rppd  w=1u  l=122.5u  b=0
xrocm6   ocmtap1    ocmtap2    VSS  rppd  w=1u  l=122.5u  b=0
xrocm7   ocmtap2    ocmtap3    VSS  rppd  w=1u  l=122.5u  b=0
xrocm8   ocmtap3    VSS        VSS  rppd  w=1u  l=122.5u  b=0
xrocm1   load       ocmtop     VSS  rppd  w=1u  l=400.8u  b=0
xrocm2   ocmtop     VOCM       VSS  rppd  w=1u  l=400.8u  b=0
xrocm3   VOCM       ocmbottom  VSS  rppd  w=1u  l=100u  b=0
xrocm4   ocmbottom  ocmref     VSS  rppd  w=1u  l=100u  b=0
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
xcw9     flatp      VSS  cparasitic  c=4f
xcw10    mixn       VSS  cparasitic  c=6f
xcw11    dead       VSS  cparasitic  c=3f
xcw12    mixp       VSS  cparasitic  c=6f
xcw13    ptatp      VSS  cparasitic  c=8f
xcw14    flaty      VSS  cparasitic  c=2f
xcw15    flatx      VSS  cparasitic  c=2f
xcw16    draintap1  VSS  cparasitic  c=2f
xcw17    draintap2  VSS  cparasitic  c=2f
xcw18    draintap3  VSS  cparasitic  c=2f
xcw19    tailgate   VSS  cparasitic  c=3f
xcw20    tailref    VSS  cparasitic  c=2f
xcw21    tailtap    VSS  cparasitic  c=2f
xcw22    tailshunt  VSS  cparasitic  c=3f
xcw23    tail       VSS  cparasitic  c=6f
xcw24    flattap1   VSS  cparasitic  c=2f
xcw25    flattap2   VSS  cparasitic  c=2f
xcw26    loadtap1   VSS  cparasitic  c=2f
xcw27    flattap3   VSS  cparasitic  c=2f
xcw28    ocmref     VSS  cparasitic  c=2f
xcw29    loadref    VSS  cparasitic  c=2f
xcw30    loadgate   VSS  cparasitic  c=3f
xcw31    ocmtap1    VSS  cparasitic  c=2f
xcw32    ocmtap2    VSS  cparasitic  c=2f
xcw33    loadshunt  VSS  cparasitic  c=3f
xcw34    load       VSS  cparasitic  c=4f
xcw35    leglift    VSS  cparasitic  c=2f
xcw36    legn       VSS  cparasitic  c=8f
xcw37    vicmint    VSS  cparasitic  c=4f
xcw38    ocmtap3    VSS  cparasitic  c=2f
xcw39    alive      VSS  cparasitic  c=2f
xcw40    vcpint     VSS  cparasitic  c=3f
xcw42    ocmtop     VSS  cparasitic  c=2f
xcw43    ocmbottom  VSS  cparasitic  c=2f
xcw44    legq       VSS  cparasitic  c=3f
xcw45    tailcasc   VSS  cparasitic  c=2f
xcw46    loadsg     VSS  cparasitic  c=2f
xcw47    vdnref     VSS  cparasitic  c=3f
xcw48    vdnstring  VSS  cparasitic  c=2f
xcw49    dftap      VSS  cparasitic  c=2f

.ends pemcas_bias
