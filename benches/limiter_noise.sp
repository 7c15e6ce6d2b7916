limiter input-referred noise

* KLU gives wrong .noise results in ngspice 45, so the sparse solver is used.
.option sparse
vdd vdd 0 {vdd}
vpd pd 0 0
ibl ibl 0 5u
vsrc src 0 dc 0 ac 1
rsrc src in 1k
xdut vdd 0 in out pd ibl wh_limiter
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2
cwire out 0 20f
.nodeset v(xdut.fb)=0

.control
set num_threads=1
op
let fb_state = v(xdut.fb)
let window_mv = 1000*(v(xdut.vm) - v(xdut.n))
echo "fb_state_v = $&fb_state"
echo "window_low_mv = $&window_mv"

* GAIN TO THE SCHMITT INPUT
ac dec 20 1e6 1e8
let gain = mag(v(xdut.n))
meas ac gain_13m56 find gain at=13.56e6

* NOISE, 1 TO 100 MHZ
noise v(xdut.n) vsrc dec 20 1e6 1e8 1
let noise_uvrms = -1
let output_uvrms = -1
let noise_uvrms = 1e6*inoise_total
let output_uvrms = 1e6*onoise_total
echo "noise_uvrms = $&noise_uvrms"
echo "output_uvrms = $&output_uvrms"

* POLY RESISTOR SHARE
* The kit's poly resistors can lose their noise in ngspice, so their thermal part at n is
* summed here. A resistor missing from the list voids the run, and a silent one reads 0.
let poly_sq = onoise_total_r.xdut.xrp1.x0.rbody_thermal^2 + onoise_total_r.xdut.xrf1.x0.rbody_thermal^2
let poly_sq = poly_sq + onoise_total_r.xdut.xrp2.x0.rbody_thermal^2 + onoise_total_r.xdut.xrf2.x0.rbody_thermal^2
let poly_sq = poly_sq + onoise_total_r.xdut.xrb3.x0.rbody_thermal^2 + onoise_total_r.xdut.xr2.x0.rbody_thermal^2
let poly_sq = poly_sq + onoise_total_r.xdut.xr2b.x0.rbody_thermal^2 + onoise_total_r.xdut.xrl.x0.rbody_thermal^2
let poly_output_uvrms = 1e6*sqrt(poly_sq)
let source_output_uvrms = 1e6*onoise_total_rsrc
echo "poly_output_uvrms = $&poly_output_uvrms"
echo "source_output_uvrms = $&source_output_uvrms"
.endc
.end
