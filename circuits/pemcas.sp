* =============================================================================
* pemcas.sp  Pemcas OTA top level
* =============================================================================

.subckt pemcas VDD VSS INP INN OUTP OUTN IREF MODE VICM

xcore  VDD VSS INP INN OUTP OUTN TAIL VCN VCP VCMFB VBP  pemcas_core
xtail  VDD VSS IREF MODE TAIL LEG VBP VBCM               pemcas_tail
xbias  VDD VSS LEG VCN VCP VICM VOCM                     pemcas_bias
xcmfb  VDD VSS OUTP OUTN VOCM VBCM VCMFB                 pemcas_cmfb

.ends pemcas
