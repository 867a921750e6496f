* =============================================================================
* sc_stage.sp  Gain-of-two switched-capacitor stage around Pemcas
* =============================================================================

* The stage reaches the OTA pins through PINP/PINN and OTAP/OTAN, so that a
* deck can join them directly or open the loop there.

.subckt pemcas_stage VDD VSS SP SN RST RSTB IREF MODE PINP PINN SUMP SUMN
+ OTAP OTAN OUTP OUTN VICM

xota   VDD VSS PINP PINN OTAP OTAN IREF MODE VICM  pemcas

* sampling and feedback capacitors from one 0.5 pF unit, so the ratio is exact
xcsp1  SP    SUMP  cap_cmim  w=18.26u  l=18.26u
xcsp2  SP    SUMP  cap_cmim  w=18.26u  l=18.26u
xcsn1  SN    SUMN  cap_cmim  w=18.26u  l=18.26u
xcsn2  SN    SUMN  cap_cmim  w=18.26u  l=18.26u
xcfp   SUMP  OUTN  cap_cmim  w=18.26u  l=18.26u
xcfn   SUMN  OUTP  cap_cmim  w=18.26u  l=18.26u

* 1 pF loads
xclp   OUTP  VSS   cap_cmim  w=25.82u  l=25.82u
xcln   OUTN  VSS   cap_cmim  w=25.82u  l=25.82u

* reset gates
* PMOS-led, because at 1.08 V the NMOS half barely conducts near 0.6 V.
* Sized at ss, -20 C, where a clipping overload leaves 0.87 V across the
* outputs and 85 mV across the summing nodes, which must fall under 0.05 mV
* within the 100 ns reset.
xmrpn  SUMP  RST   VICM  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2
xmrpp  SUMP  RSTB  VICM  VDD  sg13_lv_pmos  w=32u  l=0.25u  ng=8
xmrnn  SUMN  RST   VICM  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2
xmrnp  SUMN  RSTB  VICM  VDD  sg13_lv_pmos  w=32u  l=0.25u  ng=8
xmron  OUTP  RST   OUTN  VSS  sg13_lv_nmos  w=32u  l=0.13u  ng=8
xmrop  OUTP  RSTB  OUTN  VDD  sg13_lv_pmos  w=64u  l=0.13u  ng=16

* wire loads
xcw1   SUMP  VSS  cparasitic  c=10f
xcw2   SUMN  VSS  cparasitic  c=10f
xcw3   OUTP  VSS  cparasitic  c=10f
xcw4   OUTN  VSS  cparasitic  c=10f
xcw5   VICM  VSS  cparasitic  c=10f
xcw6   SP    VSS  cparasitic  c=5f
xcw7   SN    VSS  cparasitic  c=5f

.ends pemcas_stage
