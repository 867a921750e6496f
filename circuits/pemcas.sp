* =============================================================================
* pemcas.sp  Pemcas OTA top level
* =============================================================================

.subckt pemcas VDD VSS INP INN OUTP OUTN IREF MODE VICM

* each booster output joins its cascode gate here
xcore  VDD VSS INP INN OUTP OUTN TAIL VDN VCP VCMFB VBP VBB VBF
+      BOOSTP BOOSTN BOOSTP BOOSTN                         pemcas_core
xtail  VDD VSS IREF MODE TAIL LEG VICM VCP VBP ICM VBB VBF  pemcas_tail
xbias  VDD VSS LEG VDN VCP VICM VOCM                     pemcas_bias
xcmfb  VDD VSS OUTP OUTN VOCM ICM VCMFB                  pemcas_cmfb

.ends pemcas
