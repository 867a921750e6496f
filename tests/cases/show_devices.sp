* =============================================================================
* show_devices.sp  Saturation figures of a small IHP SG13G2 cell
* =============================================================================

* Run with PDK=ihp-sg13g2 beside the kit's .spiceinit, which loads the PSP model
.lib cornerMOSlv.lib mos_tt

.subckt cell vdd out in vbp
xmn  out  in   0    0    sg13_lv_nmos  w=4u  l=0.5u
xmp  out  vbp  vdd  vdd  sg13_lv_pmos  w=8u  l=0.5u
.ends cell

vdd  vdd  0  1.2
vin  in   0  0.35
vref inr  0  0.34
vbp  vbp  0  0.7
xdut vdd out in vbp cell
xref vdd ref inr vbp cell

.control
set num_threads=1
op
set altshow
show n : vsat vds vdss > show_devices.txt
.endc
.end
