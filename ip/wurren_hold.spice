* WURREN-HOLD top level

.subckt wurren_hold VDD VSS RFIN IBIAS PD CLKOUT LOCKD ENABLE

* BIAS
Xbias VDD VSS IBIAS PD ibcp ibld ibv ibl wh_bias

* CARRIER PATH
Xlimiter VDD VSS RFIN ref PD ibl wh_limiter
* SENSE's window follows the carrier's envelope, so ringing after the carrier stops does not
* toggle it at any amplitude. It mirrors the limiter's bias diode on ibl.
Xsense VDD VSS RFIN sense PD ibl wh_sense

* LOOP
Xpump VDD VSS up dn LOCKD PD park ibcp vctrl wh_charge_pump
Xfilter vctrl VSS wh_loop_filter
Xvco VDD VSS vctrl PD ibv ck_vco wh_vco
Xckbuf ck_vco VSS VSS VDD VDD ck sky130_fd_sc_hd__clkbuf_4
Xlock VDD VSS err relock PD ibld LOCKD wh_lock_detector

* LOGIC
* REF clocks the PFD and restarts the no-carrier count; SENSE feeds the pause sampler.
Xcontrol VDD VSS ck LOCKD PD ref sense clkdiv dn ENABLE err park relock up wh_control

* CLOCK OUTPUT
* The divider's flip-flop also clocks the PFD's DN, so the microcontroller's clock load is kept
* off the loop's feedback by a buffer.
Xclkout clkdiv VSS VSS VDD VDD CLKOUT sky130_fd_sc_hd__clkbuf_2

* WIRE LOADS
* Estimates for a compact core: about 0.2 fF/um of metal 2 or 3. VCTRL has none, because the
* extracted pump, filter and VCO carry about 86 fF of their own wiring on it, and the link
* between them, not drawn yet, is short when the three blocks abut.
Cw_ref ref VSS 20f
Cw_sense sense VSS 20f
Cw_ck_vco ck_vco VSS 20f
Cw_ck ck VSS 40f
Cw_up up VSS 10f
Cw_dn dn VSS 10f
Cw_err err VSS 10f
Cw_relock relock VSS 10f
Cw_park park VSS 10f
Cw_lockd LOCKD VSS 15f
Cw_clkdiv clkdiv VSS 10f
Cw_ibcp ibcp VSS 20f
Cw_ibld ibld VSS 20f
Cw_ibv ibv VSS 20f
Cw_ibl ibl VSS 20f

.ends wurren_hold
