limiter hysteresis, offset and duty

* CARRIER
* amplitude ramps from zero at tramp by slope; the output state is set by an initial condition
.param freq=13.56e6
.param tramp=1u
.param slope=500
.param carrier=0
.param state=0
vdd vdd 0 {vdd}
vpd pd 0 0
ibl ibl 0 5u
bsrc src 0 v = {(carrier + slope*max(time - tramp, 0))*sin(2*pi*freq*time)}
rsrc src in 1k
.ic v(xdut.fb)={state*vdd}

* LIMITER AND LOAD
xdut vdd 0 in out pd ibl wh_limiter
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2
cwire out 0 20f

.control
set num_threads=1

* FROM THE LOW STATE
alterparam state=0
reset
tran 0.5n 19u 0 0.5n
let vth = 0.5*v(vdd)[0]
let vs = v(vdd)[0]
set vsupply = "$&vs"
meas tran state_low find v(out) at=0.99u
let trise = 1
meas tran trise when v(out)=$&vth rise=1 from=0.99u
let up_mv = 1000*500*(trise - 1u)
set state_low = "$&state_low"
set up_mv = "$&up_mv"

* FROM THE HIGH STATE
alterparam state=1
reset
tran 0.5n 19u 0 0.5n
let vth = 0.5*v(vdd)[0]
meas tran state_high find v(out) at=0.99u
let tfall = 1
meas tran tfall when v(out)=$&vth fall=1 from=0.99u
let down_mv = 1000*500*(tfall - 1u)
set state_high = "$&state_high"
set down_mv = "$&down_mv"

* Both states must hold until the ramp starts, else the amplitudes are void.
let held = ($state_low lt 0.1*$vsupply) and ($state_high gt 0.9*$vsupply)
let hysteresis_mv = held ? $up_mv + $down_mv : 999
let offset_mv = held ? 0.5*($up_mv - $down_mv) : 999
echo "up_mv = $up_mv"
echo "down_mv = $down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* DUTY AND DELAY AT 10 MV
alterparam state=0
alterparam slope=0
alterparam carrier=0.01
reset
tran 0.5n 4u 0 0.5n
let vth = 0.5*v(vdd)[0]
let duty_mean = -1
meas tran duty_mean avg v(out) from=2.5u to=3.975u
let ref_duty_pct = 100*duty_mean/v(vdd)[0]
let tcross = 1
let tout = 1
meas tran tcross when v(src)=0 rise=1 from=3u
meas tran tout when v(out)=$&vth rise=1 from=$&tcross
let delay_ns = 1e9*(tout - tcross)
echo "ref_duty_pct = $&ref_duty_pct"
echo "delay_ns = $&delay_ns"
.endc
.end
