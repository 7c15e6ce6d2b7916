Charge pump parking VCTRL from either rail through the real loop filter

* SUPPLY
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* TWO PARKED LOOPS
* Each has its own bias block, a pump with PARK high and PD low, the real loop filter with
* three times the top level's wiring estimate, and a VCO with its CK load. The VCO's gate
* is its only connection to VCTRL, so it is held in power-down: running, it would tie this
* 300 us run to 27 MHz time steps, and running it moved VCTRL by under 0.01 mV in 30 us at tt.
* Loop a starts with VCTRL and C1 at 0 V, loop b with both at VDD.
ibia vdd ibiasa 5u
xbiasa vdd 0 ibiasa lo ibcpa ibld ibv_a ibl wh_bias
xpumpa vdd 0 lo lo lo lo hi ibcpa vca wh_charge_pump
xfilta vca 0 wh_loop_filter
cwirea vca 0 0.3p
xvcoa vdd 0 vca hi ibv_a cka wh_vco
xcka cka 0 0 vdd vdd ckba sky130_fd_sc_hd__clkbuf_4
ccka cka 0 20f

ibib vdd ibiasb 5u
xbiasb vdd 0 ibiasb lo ibcpb ibld ibv_b ibl wh_bias
xpumpb vdd 0 lo lo lo lo hi ibcpb vcb wh_charge_pump
xfiltb vcb 0 wh_loop_filter
cwireb vcb 0 0.3p
xvcob vdd 0 vcb hi ibv_b ckb wh_vco
xckb ckb 0 0 vdd vdd ckbb sky130_fd_sc_hd__clkbuf_4
cckb ckb 0 20f

* The lock detector and limiter lines of both bias blocks end at VDD.
vld ibld vdd 0
vlm ibl vdd 0

.ic v(vca)=0 v(xfilta.c1)=0
.ic v(vcb)={vdd} v(xfiltb.c1)={vdd}

* FORCED COPY
* A third pump with its own bias has its output held by a source, for the park level,
* the park path's resistance and the leakage when it does not park.
ibic vdd ibiasc 5u
xbiasc vdd 0 ibiasc lo ibcpc ibld ibvc ibl wh_bias
vvc ibvc vdd 0
vpk park 0 {vdd}
xpumpc vdd 0 lo lo lo lo park ibcpc vforce wh_charge_pump
vforce vforce 0 0.9

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"

* PARK LEVEL AND RESISTANCE
* The current into vforce is the current that the park path delivers, positive while
* pulling up. The level is where it crosses zero; the resistance is the slope within
* 50 mV either side. It is the park path alone, from VCTRL to the level: the loop
* filter's 50 kohm is not in it.
dc vforce 0 $vs 0.005
let vsup = $vs
let iout = i(vforce)
let vlevel = -1
meas dc vlevel when iout=0 cross=1
let park_level_v = vlevel
let vm = park_level_v - 0.05
let vp = park_level_v + 0.05
meas dc i_m find iout at=$&vm
meas dc i_p find iout at=$&vp
let park_resistance_kohm = 1e-3*0.1/(i_m - i_p)
let i_low = iout[0]
let i_high = iout[length(iout)-1]
let r_low_kohm = 1e-3*park_level_v/i_low
let r_high_kohm = -1e-3*(vsup - park_level_v)/i_high
echo "park_level_v = $&park_level_v"
echo "park_resistance_kohm = $&park_resistance_kohm"
echo "park_from_rail_kohm_low = $&r_low_kohm"
echo "park_from_rail_kohm_high = $&r_high_kohm"
set level = "$&park_level_v"

* LEAKAGE WHEN NOT PARKING
* PARK low, PD, UP and DN low: all the pump's current into VCTRL from 0.4 V to VDD-0.4 V,
* the park path and the idle steering switches together.
alter vpk dc=0
let vtop = vsup - 0.4
set vt = "$&vtop"
dc vforce 0.4 $vt 0.01
let ina = i(vforce)*1e9
let idle_leak_na = vecmax(abs(ina))
echo "idle_leak_na = $&idle_leak_na"

* PARKING FROM EITHER RAIL
* Park time is the last time that VCTRL is more than 20 mV from the park level, the worse
* of the two starts.
save vca vcb
tran 20n 300u
let lvl = $level
let erra = abs(v(vca) - lvl)
let errb = abs(v(vcb) - lvl)
let ta = -1
let tb = -1
meas tran ta when erra=0.02 cross=LAST
meas tran tb when errb=0.02 cross=LAST
let park_time_low_us = 1e6*ta
let park_time_high_us = 1e6*tb
let park_time_us = park_time_low_us
if tb gt ta
  let park_time_us = park_time_high_us
end
if (ta lt 0) or (tb lt 0)
  let park_time_us = 999
end
meas tran va_end find v(vca) at=300u
meas tran vb_end find v(vcb) at=300u
let end_error_mv = 1e3*abs(va_end - lvl)
if abs(vb_end - lvl) gt abs(va_end - lvl)
  let end_error_mv = 1e3*abs(vb_end - lvl)
end
echo "park_time_low_us = $&park_time_low_us"
echo "park_time_high_us = $&park_time_high_us"
echo "park_time_us = $&park_time_us"
echo "park_end_error_mv = $&end_error_mv"
.endc
.end
