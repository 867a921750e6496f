* =============================================================================
* run_cells.spice  Cells of a run, with an extracted CMFB and its dummies
* =============================================================================

.subckt pemcas_cmfb VDD VSS OUTP OUTN VOCM ICM VCMFB
X0 sa VBCM VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u
+ w=4u l=4u pre_layout=0
X1 sa sa sa VSS sg13_lv_nmos ad=1.36p pd=8.68u as=23.2341p ps=0.17101m w=4u l=4u pre_layout=0
X2 nout OUTP sa VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X3 VCMFB VCMFB VDD VDD sg13_lv_pmos ad=1.976p pd=10.78u as=1.976p ps=10.78u w=10.4u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=4u pre_layout=0
Cw0 OUTN OUTP 1.33123e-15
.ends pemcas_cmfb

.subckt pemcas_core VDD VSS INP INN OUTP OUTN TAIL VDN VCP VCMFB VBP VBB VBF
+ BOOSTP BOOSTN CASCP CASCN
xmin1   n1     INP   TAIL  VSS  sg13_lv_nmos  w=10u  l=0.5u  ng=2
.ends pemcas_core

.subckt pemcas_tail VDD VSS IREF MODE TAIL LEG VICM VCP VBP ICM VBB VBF
xmref   IREF   IREF  VSS   VSS  sg13_lv_nmos  w=10u  l=1u    ng=10
xrbc    nbr    VSS   VSS   rppd  w=1u  l=123u  b=0
.ends pemcas_tail

.subckt pemcas_bias VDD VSS LEG VDN VCP VICM VOCM
xmhold  LEG    VSS   VSS   VSS  sg13_lv_nmos  w=1u   l=1u    ng=1
.ends pemcas_bias
