SENSE start-up after power-down and its supply current

* PD falls at 1 us through a logic cell. IBIAS is 5 uA from VDD, and wh_bias feeds the limiter and
* SENSE on one line, as in the top level. wh_sense has a supply of its own, so its current is read
* apart from the limiter's.
.param tpd=1u
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vpdn pdn 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd})
xpd pdn 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
iref vdd ibias 5u
xbias vdd 0 ibias pd vdd vdd vdd ibl wh_bias
cwire_ibl ibl 0 20f
vsrc src 0 sin(0 0.01 13.56e6 0)
rsrc src in 1k
xlim vdd 0 in ref pd ibl wh_limiter
xrefload ref 0 0 vdd vdd refload sky130_fd_sc_hd__buf_2
crefwire ref 0 20f
xsense vdds 0 in sense pd ibl wh_sense
xflop vdd sense vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtn_1
csensewire sense 0 20f

.control
set num_threads=1
option klu
save v(vdd) v(sense) v(in) i(vdds)
tran 0.5n 14u 0 0.5n
let vth = 0.5*v(vdd)[0]
let tpd = 1u
let period = 1/13.56e6

* SUPPLY CURRENT
let idd_pd = 0
let idd_run = 0
meas tran idd_pd avg i(vdds) from=0.5u to=0.99u
meas tran idd_run avg i(vdds) from=12u to=13.475u
let sense_idd_pd_na = -1e9*idd_pd
let sense_idd_ua = -1e6*idd_run
echo "sense_idd_pd_na = $&sense_idd_pd_na"
echo "sense_idd_ua = $&sense_idd_ua"
let sense_pd_max = -1
meas tran sense_pd_max max v(sense) from=0.5u to=0.99u
echo "sense_in_pd_v = $&sense_pd_max"

* FIRST OF EIGHT GOOD CYCLES IN A ROW
* A cycle is good when its period is within 5% of the carrier's and its duty within 30 to 70%.
* The fall is searched from 2 ns after the rise, because meas can report the rise's own edge.
let settle_us = 999
let good = 0
let first = 0
let k = 1
while k le 180
  let ta = -1
  let tb = -1
  let tf = -1
  meas tran ta when v(sense)=$&vth rise=$&k from=$&tpd
  let kn = k + 1
  meas tran tb when v(sense)=$&vth rise=$&kn from=$&tpd
  if (ta gt 0) and (tb gt ta)
    let tsearch = ta + 2n
    meas tran tf when v(sense)=$&vth fall=1 from=$&tsearch
  end
  if (ta lt 0) or (tb lt 0) or (tf lt ta)
    break
  end
  let ok = (abs(tb - ta - period) lt 0.05*period) and ((tf - ta) gt 0.3*(tb - ta)) and ((tf - ta) lt 0.7*(tb - ta))
  if ok
    if good eq 0
      let first = ta
    end
    let good = good + 1
  else
    let good = 0
  end
  if good ge 8
    let settle_us = 1e6*(first - tpd)
    break
  end
  let k = k + 1
end
echo "sense_settle_us = $&settle_us"
.endc
.end
