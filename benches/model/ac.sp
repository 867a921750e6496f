* =============================================================================
* ac.sp  Open-loop small-signal figures of the OTA for the model fit
* =============================================================================

.include header.spice
.include cells.spice
.include circuits/pemcas.sp

.param mode_fast = 1

* supplies, reference and mode
vdda   vdda  0     {vdd}
iref   vdda  nref  10u
rir    vdda  nref  1meg
cir    vdda  nref  0.5p
vpin   nref  iref  0
vmode  nmode 0     {mode_fast * vdd}
rmode  nmode mode  1k

xota   vdda 0 pinp pinn outp outn iref mode vicm  pemcas

* The differential DC loop is closed by an inductor from each output to the
* opposite input, in series with a shift of V(VICM) minus the output common
* mode that the first operating points set. Every AC figure is taken from the
* voltages at the pins, so what the inductors still pass does not bias it.
lfbp   outp  nfbp  1g
lfbn   outn  nfbn  1g
vshp   nfbp  xn    0
vshn   nfbn  xp    0
cxp    xp    0     1p
cxn    xn    0     1p

* test signals
vacp   xp    pinp  dc 0 ac 0
vacn   xn    pinn  dc 0 ac 0
iinp   0     outp  dc 0 ac 0
iinn   0     outn  dc 0 ac 0
iicm   0     vicm  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point with the summing nodes at VICM
op
let shift = (v(outp) + v(outn))/2 - v(vicm)
alter vshp dc = shift
alter vshn dc = shift
repeat 4
  op
  let shift = (v(outp) + v(outn))/2 - v(vicm)
  alter vshp dc = shift
  alter vshn dc = shift
end
op
let vocm_v        = (v(outp) + v(outn))/2
let vod_v         = v(outp) - v(outn)
let vicm_v        = v(vicm)
let input_cm_v    = (v(pinp) + v(pinn))/2
let iref_pin_a    = i(vpin)
let iref_v        = v(iref)
let mode_pin_a    = -i(vmode)
let mode_v        = v(mode)
let supply_a      = -i(vdda)
print vocm_v vod_v vicm_v input_cm_v iref_pin_a iref_v mode_pin_a mode_v supply_a

* differential voltage at the inputs
alter vacp ac = 0.5
alter vacn ac = -0.5
ac dec 20 1k 10g
let vid  = v(pinp) - v(pinn)
let vod  = v(outp) - v(outn)
let iin  = i(vacp)
let vin  = v(pinp)
wrdata ac_input.txt vid vod iin vin
alter vacp ac = 0
alter vacn ac = 0

* differential current into the outputs
alter iinp ac = 0.5
alter iinn ac = -0.5
ac dec 20 1k 10g
let vid  = v(pinp) - v(pinn)
let vod  = v(outp) - v(outn)
wrdata ac_output.txt vid vod
alter iinp ac = 0
alter iinn ac = 0

* common-mode current into the outputs
alter iinp ac = 0.5
alter iinn ac = 0.5
ac dec 20 1k 10g
let vcm  = (v(outp) + v(outn))/2
wrdata ac_common.txt vcm
alter iinp ac = 0
alter iinn ac = 0

* current into VICM
alter iicm ac = 1
ac dec 20 1k 10g
let vicm_ac = v(vicm)
wrdata ac_vicm.txt vicm_ac
quit
.endc

.end
