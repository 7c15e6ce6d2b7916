SENSE on a steady carrier: one rise in every carrier period, and its duty

* SUPPLY, BIAS AND POWER-DOWN
* IBIAS is 5 uA from VDD. The limiter and SENSE share the bias line as in the top level.
vdd vdd 0 {vdd}
iref vdd ibias 5u
vpd pd 0 0
xbias vdd 0 ibias pd vdd vdd vdd ibl wh_bias
cwire_ibl ibl 0 20f

* CARRIER
.param carrier_mv=10
vsrc src 0 sin(0 {carrier_mv*1e-3} 13.56e6 0)
rsrc src in 1k

* LIMITER, SENSE AND THEIR LOADS
xlim vdd 0 in ref pd ibl wh_limiter
xrefload ref 0 0 vdd vdd refload sky130_fd_sc_hd__buf_2
crefwire ref 0 20f
xsense vdd 0 in sense pd ibl wh_sense
xflop vdd sense vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtn_1
csensewire sense 0 20f

.control
set num_threads=1
option klu
save v(vdd) v(in) v(sense) v(xsense.ina) v(xsense.thr) v(xsense.o1) v(xsense.o2)
tran 0.5n 3.8u 0 0.5n
let vth = 0.5*v(vdd)[0]
let period = 1/13.56e6

* PERIODS
* Twenty carrier periods, each from a falling zero crossing of the source, so SENSE's rise,
* which follows the rising crossing by 3 to 27 ns, lies well inside its period. In each, the
* first and a second rise are searched for, then the fall and the rise after the first. The
* duty is the high time over the rise-to-rise time.
let count = 20
let tfirst = 29.5*period
let tsearch = tfirst + (count + 1)*period
let missed = 0
let low_pct = 999
let high_pct = -1
let k = 0
while k lt count
  let t0 = tfirst + k*period
  let t1 = t0 + period
  let tr = -1
  let tr2 = -1
  meas tran tr when v(sense)=$&vth rise=1 from=$&t0 to=$&t1
  meas tran tr2 when v(sense)=$&vth rise=2 from=$&t0 to=$&t1
  if (tr lt t0) or (tr2 gt t0)
    let missed = missed + 1
  end
  let duty = -1
  if tr gt t0
    let tf = -1
    let tn = -1
    let tfrom = tr + 1n
    meas tran tf when v(sense)=$&vth fall=1 from=$&tfrom to=$&tsearch
    meas tran tn when v(sense)=$&vth rise=1 from=$&tfrom to=$&tsearch
    if (tf gt tr) and (tn gt tf)
      let duty = 100*(tf - tr)/(tn - tr)
    end
  end
  if duty lt low_pct
    let low_pct = duty
  end
  if duty gt high_pct
    let high_pct = duty
  end
  let k = k + 1
end
if high_pct lt 0
  let high_pct = 999
end

* FIGURES
let in_peak_mv = -1
let tlast = tfirst + count*period
meas tran in_high max v(xsense.ina) from=$&tfirst to=$&tlast
meas tran in_low min v(xsense.ina) from=$&tfirst to=$&tlast
let in_peak_mv = 500*(in_high - in_low)
echo "coupled_peak_mv = $&in_peak_mv"
echo "sense_missed_periods = $&missed"
echo "sense_duty_min_pct = $&low_pct"
echo "sense_duty_max_pct = $&high_pct"
.endc
.end
