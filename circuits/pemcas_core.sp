* =============================================================================
* pemcas_core.sp  Telescopic cascode core of the Pemcas OTA
* =============================================================================

.subckt pemcas_core VDD VSS INP INN OUTP OUTN TAIL VCN VCP VCMFB VBP

* input pair
* L of 0.5 um, because the gate-drain overlap sees a Miller gain near 18 at
* low frequency, so a longer and wider pair loses more feedback factor than
* its own gm*ro gains
* W of 48 um puts 110 uA in moderate inversion (gm/Id near 16)
xmin1  dnl  INP  TAIL  VSS  sg13_lv_nmos  w=48u   l=0.5u  ng=8
xmin2  dnr  INN  TAIL  VSS  sg13_lv_nmos  w=48u   l=0.5u  ng=8

* NMOS cascodes
* L of 3 um for gm*ro near 32, which sets the gain of this side
xmcn1  OUTN VCN  dnl   VSS  sg13_lv_nmos  w=288u  l=3u    ng=24
xmcn2  OUTP VCN  dnr   VSS  sg13_lv_nmos  w=288u  l=3u    ng=24

* PMOS cascodes
* short L keeps the PMOS cascode pole near 0.6 GHz
xmcp1  OUTN VCP  dpl   VDD  sg13_lv_pmos  w=150u  l=0.5u  ng=10
xmcp2  OUTP VCP  dpr   VDD  sg13_lv_pmos  w=150u  l=0.5u  ng=10

* PMOS loads, two thirds fixed on VBP
* unit of 104 um by 1 um in 10.4 um fingers, gm/Id near 17 so vdss stays near 130 mV
xmlf1a dpl  VBP  VDD   VDD  sg13_lv_pmos  w=104u  l=1u    ng=10
xmlf1b dpl  VBP  VDD   VDD  sg13_lv_pmos  w=104u  l=1u    ng=10
xmlf2a dpr  VBP  VDD   VDD  sg13_lv_pmos  w=104u  l=1u    ng=10
xmlf2b dpr  VBP  VDD   VDD  sg13_lv_pmos  w=104u  l=1u    ng=10

* PMOS loads, one third on VCMFB
xmlc1  dpl  VCMFB VDD  VDD  sg13_lv_pmos  w=104u  l=1u    ng=10
xmlc2  dpr  VCMFB VDD  VDD  sg13_lv_pmos  w=104u  l=1u    ng=10

* wire loads
xcw1   INP   VSS  cparasitic  c=5f
xcw2   INN   VSS  cparasitic  c=5f
xcw3   OUTP  VSS  cparasitic  c=6f
xcw4   OUTN  VSS  cparasitic  c=6f
xcw5   TAIL  VSS  cparasitic  c=3f
xcw6   dnl   VSS  cparasitic  c=2f
xcw7   dnr   VSS  cparasitic  c=2f
xcw8   dpl   VSS  cparasitic  c=3f
xcw9   dpr   VSS  cparasitic  c=3f
xcw10  VCN   VSS  cparasitic  c=4f
xcw11  VCP   VSS  cparasitic  c=4f
xcw12  VBP   VSS  cparasitic  c=5f
xcw13  VCMFB VSS  cparasitic  c=4f

.ends pemcas_core
