* =============================================================================
* run_cells.spice  Cells of a run, with an extracted core and its dummies
* =============================================================================

.subckt pemcas_core VDD VSS INP INN OUTP OUTN TAIL VDN VCP VCMFB VBP VBB VBF BOOSTP BOOSTN CASCP CASCN
X0 dinp INP TAIL VSS sg13_lv_nmos ad=1.6625p pd=9.13u as=1.6625p ps=9.13u w=8.75u l=0.5u pre_layout=0
X1 TAIL INN dinn VSS sg13_lv_nmos ad=1.6625p pd=9.13u as=1.6625p ps=9.13u w=8.75u l=0.5u pre_layout=0
X2 TAIL TAIL TAIL VSS sg13_lv_nmos ad=2.975p pd=18.18u as=29.1687p ps=0.20218m w=8.75u l=0.5u pre_layout=0
X3 dinp INP TAIL VSS sg13_lv_nmos ad=1.6625p pd=9.13u as=1.6625p ps=9.13u w=8.75u l=0.5u pre_layout=0
X4 dlp VCMFB VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.5u pre_layout=0
X6 BOOSTP VSS cap_cmim l=4.47u w=4.47u
Cw0 dinp OUTN 1.78e-14
.ends pemcas_core

.subckt pemcas_tail VDD VSS IREF MODE TAIL LEG VICM VCP VBP ICM VBB VBF
xmts    TAIL   nts   VSS   VSS  sg13_lv_nmos  w=10u  l=1u    ng=10
xrbc    nbr    VSS   VSS   rppd  w=1u  l=123u  b=0
.ends pemcas_tail

.subckt pemcas_bias VDD VSS LEG VDN VCP VICM VOCM
xmhold  LEG    VSS   VSS   VSS  sg13_lv_nmos  w=1u   l=1u    ng=1
.ends pemcas_bias

.subckt pemcas_cmfb VDD VSS OUTP OUTN VOCM ICM VCMFB
xmta    sa     VBCM  VSS   VSS  sg13_lv_nmos  w=4u   l=4u    ng=1
.ends pemcas_cmfb
