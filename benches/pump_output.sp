Charge pump output current against output voltage, on an ideal bias line

* SUPPLIES AND BIAS
* The bias block's pump line is an ideal 5 uA sink here, so the figures belong to the pump alone.
Vdd vdd 0 {vdd}
Icp ibcp 0 5u
Vlow pd 0 0

* PUMP UNDER TEST
Vup up 0 0
Vdn dn 0 0
Vlock lockd 0 0
Vpark park 0 0
Xpump vdd 0 up dn lockd pd park ibcp out wh_charge_pump
Vout out 0 0.9

* PARKED COPY
* A second pump held in power-down shows the park voltage and the current that the divider
* costs. Its line sink is the bias block's 40 nA keeper, and its output sees 1 pF of wiring.
Vpd2 vddpd 0 {vdd}
Vhigh pdon 0 {vdd}
Ikeep ibcp2 0 40n
Xpark vddpd 0 0 0 0 pdon 0 ibcp2 outpd wh_charge_pump
Cpark outpd 0 1p

.control
set num_threads=1

op
let vsupply = v(vdd)
let vtop = vsupply - 0.4
let park_v = v(outpd)
let pd_ua = -i(vpd2)*1e6
let idd_ua = -i(vdd)*1e6
echo "park_v = $&park_v"
echo "pd_ua = $&pd_ua"
echo "idd_ua = $&idd_ua"
set vsup = $&vsupply
set vtop = $&vtop

* Each case sweeps OUT from 0.4 V to VDD-0.4 V. The current into Vout is the current that
* the pump delivers, positive while sourcing. A case whose measure fails prints -1.
set up_ua = -1
set dn_ua = -1
set up_track_ua = -1
set dn_track_ua = -1
set dev_up = -1
set dev_dn = -1
set dev_up_track = -1
set dev_dn_track = -1
set leak_na = -1
set leak_worst_na = -1

* UP, locked
alter vup dc=$vsup
alter vdn dc=0
alter vlock dc=$vsup
dc vout 0.4 $vtop 0.01
let iua = i(vout)*1e6
meas dc i09_up find iua at=0.9
if i09_up > 0
  set up_ua = $&i09_up
  let dev = vecmax(abs(iua/i09_up - 1))*100
  set dev_up = $&dev
end

* DN, locked
alter vup dc=0
alter vdn dc=$vsup
dc vout 0.4 $vtop 0.01
let iua = -i(vout)*1e6
meas dc i09_dn find iua at=0.9
if i09_dn > 0
  set dn_ua = $&i09_dn
  let dev = vecmax(abs(iua/i09_dn - 1))*100
  set dev_dn = $&dev
end

* UP, tracking
alter vup dc=$vsup
alter vdn dc=0
alter vlock dc=0
dc vout 0.4 $vtop 0.01
let iua = i(vout)*1e6
meas dc i09_up_track find iua at=0.9
if i09_up_track > 0
  set up_track_ua = $&i09_up_track
  let dev = vecmax(abs(iua/i09_up_track - 1))*100
  set dev_up_track = $&dev
end

* DN, tracking
alter vup dc=0
alter vdn dc=$vsup
dc vout 0.4 $vtop 0.01
let iua = -i(vout)*1e6
meas dc i09_dn_track find iua at=0.9
if i09_dn_track > 0
  set dn_track_ua = $&i09_dn_track
  let dev = vecmax(abs(iua/i09_dn_track - 1))*100
  set dev_dn_track = $&dev
end

* Both off
alter vup dc=0
alter vdn dc=0
alter vlock dc=$vsup
dc vout 0.4 $vtop 0.01
let ina = i(vout)*1e9
meas dc i09_leak find ina at=0.9
set leak_na = $&i09_leak
let worst = vecmax(abs(ina))
set leak_worst_na = $&worst

* FIGURES
let up = $up_ua
let dn = $dn_ua
let upt = $up_track_ua
let dnt = $dn_track_ua
let mismatch_pct = -1
let mismatch_track_pct = -1
if up > 0 and dn > 0
  let mismatch_pct = 200*(up - dn)/(up + dn)
end
if upt > 0 and dnt > 0
  let mismatch_track_pct = 200*(upt - dnt)/(upt + dnt)
end
let devs = vector(4)
let devs[0] = $dev_up
let devs[1] = $dev_dn
let devs[2] = $dev_up_track
let devs[3] = $dev_dn_track
let deviation_pct = vecmax(devs)
if vecmin(devs) < 0
  let deviation_pct = -1
end
echo "up_ua = $up_ua"
echo "dn_ua = $dn_ua"
echo "up_track_ua = $up_track_ua"
echo "dn_track_ua = $dn_track_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_track_pct = $&mismatch_track_pct"
echo "deviation_up_pct = $dev_up"
echo "deviation_dn_pct = $dev_dn"
echo "deviation_up_track_pct = $dev_up_track"
echo "deviation_dn_track_pct = $dev_dn_track"
echo "deviation_pct = $&deviation_pct"
echo "leak_na = $leak_na"
echo "leak_worst_na = $leak_worst_na"
.endc
.end
