Loop filter alone: C1, C2 and the zero resistor from its admittance at VCTRL

* FILTER
Xfilter vctrl 0 wh_loop_filter

* TEST CURRENT
* VCTRL rests at mid-supply through a resistor too large to matter above 10 Hz.
Itest 0 vctrl dc 0 ac 1
Vmid mid 0 {vdd/2}
Rset mid vctrl 1e15

.control
set num_threads=1
ac dec 20 10 1g

* C2 from the admittance at 100 MHz, where the R-C1 branch adds under 0.01% of it.
* C1 at 100 Hz, where R delays its charge by under 0.01%, less C2.
* The branch alone is R in series with C1, so its real impedance is R at any frequency.
let y = 1/v(vctrl)
let c_seen = imag(y)/(2*pi*frequency)
meas ac c2 find c_seen at=100e6
meas ac c_low find c_seen at=100
let branch_z = 1/(y - j(2*pi*frequency*c2))
let branch_r = real(branch_z)
meas ac r_zero find branch_r at=1e6

let c1_pf = (c_low - c2)*1e12
let c2_pf = c2*1e12
let r_kohm = r_zero*1e-3
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r_kohm = $&r_kohm"
.endc
.end
