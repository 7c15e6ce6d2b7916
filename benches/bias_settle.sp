Bias lines settling after power-down, each loaded by its real block

* SUPPLY, BIAS AND POWER-DOWN
* IBIAS is 5 uA from VDD. PD falls at 1 us through a logic cell and goes to every block.
.param tpd=1u
vdd vdd 0 {vdd}
iref vdd ibias 5u
vpdn pdn 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd})
xpd pdn 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd 0 ibias pd ibcp_b ibld_b ibv_b ibl_b wh_bias

* LINE AMMETERS
* Each zero-volt source sits between a bias output and its block, with the block on its
* positive node, so its current is the current that the bias sinks from that line.
vibcp ibcp ibcp_b 0
vibld ibld ibld_b 0
vibv ibv ibv_b 0
vibl ibl ibl_b 0

* CHARGE PUMP, UP and DN low, tracking, not parked, OUT held near its locked value
vlo lo 0 0
xpump vdd 0 lo lo lo pd lo ibcp out wh_charge_pump
vout out 0 0.9

* LOCK DETECTOR, ERR and RELOCK low
xld vdd 0 lo lo pd ibld lockd wh_lock_detector
cld lockd 0 5f

* VCO at its locked control voltage through the filter resistance, with its CK load
vctl vsrc 0 0.9
rctl vsrc vctrl 50k
cctl vctrl 0 0.6p
xvco vdd 0 vctrl pd ibv ck wh_vco
xck ck 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_4
cck ck 0 20f

* LIMITER AND SENSE on one line, with a 10 mV carrier through 1 kohm, and their loads
bsrc src 0 v = {0.01*sin(2*pi*13.56e6*time)}
rsrc src in 1k
xlim vdd 0 in ref pd ibl wh_limiter
xref ref 0 0 vdd vdd refb sky130_fd_sc_hd__buf_2
cref ref 0 20f
xsense vdd 0 in sense pd ibl wh_sense
xflop vdd sense vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtn_1
csense sense 0 20f
cibl ibl 0 20f

.control
set num_threads=1
* The output step is 1/740 of a carrier period, so that the linearised currents below
* hold a whole number of steps in each period.
let period = 1/13.56e6
let tstep = period/740
tran $&tstep 4u 0 0.2n
let tpd = 1u

* SETTLED
* A line has settled once its current, averaged over one carrier period centred on each
* instant, stays within 1% of its final current, the mean over 3.5 to 4 us. The average
* removes the kicks of the limiter's and VCO's own switching (13.56 and 27.12 MHz), which
* repeat every carrier period and are no part of the bias settling. The settling time is
* the last centre time out of that 1% band, less PD's release at 1 us.
meas tran ifin_cp avg i(vibcp) from=3.5u to=4u
meas tran ifin_ld avg i(vibld) from=3.5u to=4u
meas tran ifin_v avg i(vibv) from=3.5u to=4u
meas tran ifin_l avg i(vibl) from=3.5u to=4u
meas tran ipd_cp max i(vibcp) from=0.5u to=0.99u
meas tran ipd_ld max i(vibld) from=0.5u to=0.99u
meas tran ipd_v max i(vibv) from=0.5u to=0.99u
meas tran ipd_l max i(vibl) from=0.5u to=0.99u
* The figures are carried as variables, since linearize makes a new plot.
set f0 = "$&ifin_cp"
set f1 = "$&ifin_ld"
set f2 = "$&ifin_v"
set f3 = "$&ifin_l"
let v0 = 1e9*ipd_cp
let v1 = 1e9*ipd_ld
let v2 = 1e9*ipd_v
let v3 = 1e9*ipd_l
echo "ibcp_pd_na = $&v0"
echo "ibld_pd_na = $&v1"
echo "ibv_pd_na = $&v2"
echo "ibl_pd_na = $&v3"
let icp = i(vibcp)
let ild = i(vibld)
let iv = i(vibv)
let il = i(vibl)
linearize icp ild iv il
let tpd = 1u
let tstep = 1/(740*13.56e6)
let fin = vector(4)
let fin[0] = $f0
let fin[1] = $f1
let fin[2] = $f2
let fin[3] = $f3
let n = length(time)
let tc = time[370,n-371]
let settle = vector(4)
let k = 0
foreach line icp ild iv il
  let q = integ($line)
  let iavg = (q[740,n-1] - q[0,n-741])/(740*tstep)
  let err = abs(iavg/fin[k] - 1)
  let late = (err gt 0.01)*(tc gt tpd)
  let settle[k] = 1e6*(vecmax(late*tc) - tpd)
  let k = k + 1
end

* FIGURES
let fin_ua = 1e6*fin
let v0 = fin_ua[0]
let v1 = fin_ua[1]
let v2 = fin_ua[2]
let v3 = fin_ua[3]
echo "ibcp_final_ua = $&v0"
echo "ibld_final_ua = $&v1"
echo "ibv_final_ua = $&v2"
echo "ibl_final_ua = $&v3"
let v0 = settle[0]
let v1 = settle[1]
let v2 = settle[2]
let v3 = settle[3]
echo "ibcp_settle_us = $&v0"
echo "ibld_settle_us = $&v1"
echo "ibv_settle_us = $&v2"
echo "ibl_settle_us = $&v3"
let bias_settle_us = vecmax(settle)
echo "bias_settle_us = $&bias_settle_us"
.endc
.end
