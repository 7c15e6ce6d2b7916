Loop filter impedance with the VCO input on VCTRL

* SUPPLY, BIAS AND FILTER
Vdd vdd 0 {vdd}
Vpd pd 0 0
Iref vdd ibias 5u
Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias
Vcp ibcp vdd 0
Vld ibld vdd 0
Vlm ibl vdd 0
Xfilter vctrl 0 wh_loop_filter

* VCTRL LOADS
Xvco vdd 0 vctrl pd ibv ck wh_vco
Xck ck 0 0 vdd vdd ck_buf sky130_fd_sc_hd__buf_2
Cck ck 0 20f
* Three times the top level's wiring estimate, so the ratio keeps a margin for the drawn net.
Cwire vctrl 0 0.3p

* TEST CURRENT
* VCTRL sits at 0.9 V, near its locked value, through a resistor too large to matter above 1 kHz.
Itest 0 vctrl dc 0 ac 1
Vset set 0 0.9
Rset set vctrl 1e15

.control
set num_threads=1
let zero_hz = -1
let pole_hz = -1
ac dec 100 10 1g

* Re(Y) of the R-C1 branch reaches half of 1/R exactly at the zero,
* and Re(Z) falls to half of its low-frequency value exactly at the pole.
let zr = real(v(vctrl))
let yr = real(1/v(vctrl))
meas ac zr_low find zr at=1e3
meas ac yr_high find yr at=100e6
let zr_half = 0.5*zr_low
let yr_half = 0.5*yr_high
let c_hf = imag(1/v(vctrl))/(2*pi*frequency)
meas ac c2_total find c_hf at=100e6
meas ac zero_hz when yr=yr_half cross=1
meas ac pole_hz when zr=zr_half cross=1

let ratio = pole_hz/zero_hz - 1
if zero_hz <= 0 or pole_hz <= 0
  let ratio = -1
end
let r_kohm = 1e-3/yr_high
let zero_khz = zero_hz*1e-3
let pole_mhz = pole_hz*1e-6
echo "zero_khz = $&zero_khz"
echo "pole_mhz = $&pole_mhz"
let c2_total_pf = c2_total*1e12
echo "r_kohm = $&r_kohm"
echo "c2_total_pf = $&c2_total_pf"
echo "c1_c2_ratio = $&ratio"
.endc
.end
