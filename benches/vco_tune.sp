VCO tuning curve

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vload vddl 0 {vdd}
vctl vctrl 0 dc 0.9 ac 1
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
ibv ibv 0 pwl(0 0 20n 0 20.1n 5u)

* DEVICE UNDER TEST AND CK LOAD
xdut vdd 0 vctrl pd ibv ck wh_vco
xload ck 0 0 vddl vddl ckb sky130_fd_sc_hd__clkbuf_4
cwire ck 0 20f

.control
set num_threads=1
let ftarget = 27.12e6
set fprev = 0
set vprev = 0
set vlock = -1

* COARSE SWEEP
* Each point starts from power-down and times 8 CK periods after 0.5 us.
foreach mv 0 300 450 600 750 900 1050 1200 1350 1500
  let vnow = $mv/1000
  alter vctl dc = $&vnow
  tran 0.1n 1.5u 0 0.2n
  let th = 0.5*v(vdd)[0]
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ck)=$&th rise=1 td=0.5u
  meas tran t2 when v(ck)=$&th rise=9 td=0.5u
  let f = 0
  if (t1 > 0) and (t2 > t1)
    let f = 8/(t2 - t1)
  end
  let fmhz = f/1e6
  echo "f_mhz_at_mv_$mv = $&fmhz"
  if $mv = 0
    echo "fmin_mhz = $&fmhz"
  end
  if ($fprev < ftarget) and (f >= ftarget)
    let vl = $vprev + (vnow - $vprev)*(ftarget - $fprev)/(f - $fprev)
    set vlock = "$&vl"
  end
  set fprev = "$&f"
  set vprev = "$&vnow"
  destroy
end
echo "vctrl_coarse_v = $vlock"

* GAIN AND LOCK POINT
* Two points 20 mV either side of the coarse crossing give the gain, and a
* last run at the interpolated voltage gives duty and current. The frequency
* settles within 0.2 us of PD falling. A 0.2 ns step still biases it by about
* 0.02%, so these runs take 0.05 ns, which holds 8 periods to 0.001%.
set flow = 0
set fhigh = 0
foreach step -1 1 0
  let vnow = $vlock + $step*0.02
  if $step = 0
    let vnow = $vlock - 0.02 + 0.04*(ftarget - $flow)/($fhigh - $flow)
  end
  alter vctl dc = $&vnow
  tran 0.05n 0.8u 0 0.05n
  let th = 0.5*v(vdd)[0]
  let t1 = -1
  let t2 = -1
  let tf = -1
  let iavg = 0
  meas tran t1 when v(ck)=$&th rise=1 td=0.3u
  meas tran t2 when v(ck)=$&th rise=9 td=0.3u
  meas tran tf when v(ck)=$&th fall=1 td=0.3u
  if tf < t1
    meas tran tf when v(ck)=$&th fall=2 td=0.3u
  end
  meas tran iavg avg i(vdd) from=$&t1 to=$&t2
  let f = 0
  let duty = 0
  if (t1 > 0) and (t2 > t1) and (tf > t1)
    let f = 8/(t2 - t1)
    let duty = 100*(tf - t1)*f
  end
  if $step = -1
    set flow = "$&f"
  end
  if $step = 1
    set fhigh = "$&f"
    let kvco = (f - $flow)/0.04/1e6
    echo "kvco_mhz_per_v = $&kvco"
  end
  if $step = 0
    set vfinal = "$&vnow"
    let fmhz = f/1e6
    let idd = -1e6*iavg
    echo "vctrl_lock_v = $&vnow"
    echo "f_lock_mhz = $&fmhz"
    echo "duty_pct = $&duty"
    echo "idd_ua = $&idd"
  end
  destroy
end

* INPUT CAPACITANCE
* Small-signal, at the lock point with PD low and the ring at its balanced
* operating point; the V-I converter sees the same bias as when running.
alter @vpd[pwl] = [ 0 0 1e-6 0 ]
alter @ibv[pwl] = [ 0 5e-6 1e-6 5e-6 ]
alter vctl dc = $vfinal
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(vctl)))/(2*pi*1e6)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
