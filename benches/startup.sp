Limiter and VCO start-up after power-down

* PD falls at 1 us through a logic cell, to the bias block, the limiter and the VCO.
* The bias block is fed 5 uA from VDD, and its limiter and VCO lines feed those blocks;
* its pump and lock-detector lines end at VDD. It has a supply of its own, so that vdd
* and vvco still measure the limiter and the VCO alone.
.param tpd=1u
vdd vdd 0 {vdd}
vpdn pdn 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd})
xpd pdn 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
vbias vddb 0 {vdd}
iref vddb ibias 5u
xbias vddb 0 ibias pd ibcp ibld ibv ibl wh_bias
vcp ibcp vddb 0
vld ibld vddb 0
bsrc src 0 v = {0.01*sin(2*pi*13.56e6*time)}
rsrc src in 1k
xlim vdd 0 in out pd ibl wh_limiter
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2
cwire out 0 20f


* VCO

* SUPPLY
vload vddl 0 {vdd}

* VCTRL at its lowest, through the loop filter resistance
vctl vsrc 0 0
rctl vsrc vctrl 50k
cctl vctrl 0 0.6p

* DEVICE UNDER TEST AND CK LOAD
vvco vddv 0 {vdd}
xvco vddv 0 vctrl pd ibv ck wh_vco
xloadv ck 0 0 vddl vddl ckb sky130_fd_sc_hd__clkbuf_4
cwirev ck 0 20f


.control
set num_threads=1
tran 0.1n 12u 0 0.2n
let vsup = v(vdd)[0]

* LIMITER
let vth = 0.5*v(vdd)[0]
let tpd = 1u
let period = 1/13.56e6
meas tran out_in_pd max v(out) from=0.2u to=0.99u
meas tran idd_pd avg i(vdd) from=0.5u to=0.99u
meas tran idd_run avg i(vdd) from=10u to=11.475u
let idd_pd_ua = -1e6*idd_pd
let idd_ua = -1e6*idd_run
echo "out_in_pd_v = $&out_in_pd"
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_ua = $&idd_ua"

* FIRST OF EIGHT GOOD CYCLES IN A ROW
* A cycle is good when its period is within 5% of the carrier's and its duty within 45 to 55%.
let settle_us = 999
let good = 0
let first = 0
let k = 1
while k le 120
  let ta = -1
  let tb = -1
  let tf = -1
  meas tran ta when v(out)=$&vth rise=$&k from=$&tpd
  let kn = k + 1
  meas tran tb when v(out)=$&vth rise=$&kn from=$&tpd
  if (ta gt 0) and (tb gt ta)
    meas tran tf when v(out)=$&vth fall=1 from=$&ta
  end
  if (ta lt 0) or (tb lt 0) or (tf lt ta)
    break
  end
  let ok = (abs(tb - ta - period) lt 0.05*period) and ((tf - ta) gt 0.45*(tb - ta)) and ((tf - ta) lt 0.55*(tb - ta))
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
echo "limiter_settle_us = $&settle_us"

* VCO
* Start-up is timed from PD's 50% fall at the blocks.
let vmid = 0.5*vsup
let tpdv = 1u
meas tran tpdv when v(pd)=$&vmid fall=1

* POWER-DOWN STATE
let idd_pd = 0
let ck_pd = 0
meas tran idd_pd avg i(vvco) from=0.5u to=0.99u
meas tran ck_pd max v(ck) from=0.5u to=0.99u
let vco_idd_pd_na = -1e9*idd_pd
echo "vco_idd_pd_na = $&vco_idd_pd_na"
echo "ck_pd_v = $&ck_pd"

* FULL-SWING CYCLES
* A cycle is good when its 50% rise is followed by a 90% crossing before
* the next 50% fall, and that fall by a 10% crossing before the next rise.
* Start-up ends at the 90% crossing of the first cycle after the last bad one.
* Cycles are checked up to 3.8 us, so every measure below has an edge to find.
* The 10% and 90% searches start 2 ns ahead of the 50% crossing, because
* meas misreports a crossing when td falls inside the same edge.
let vlo = 0.1*vsup
let vmid = 0.5*vsup
let vhi = 0.9*vsup
let tgood = -1
let ncycles = 0
let k = 1
let running = 1
while running > 0
  let tr = -1
  meas tran tr when v(ck)=$&vmid rise=$&k td=$&tpdv
  if (tr < 0) or (tr > 3.8u)
    let running = 0
  else
    let tf = -1
    let tr2 = -1
    let thi = -1
    let tlo = -1
    let tra = tr + 2n
    let trb = tr - 2n
    meas tran tf when v(ck)=$&vmid fall=1 td=$&tra
    let tfa = tf + 2n
    let tfb = tf - 2n
    meas tran tr2 when v(ck)=$&vmid rise=1 td=$&tfa
    meas tran thi when v(ck)=$&vhi rise=1 td=$&trb
    meas tran tlo when v(ck)=$&vlo fall=1 td=$&tfb
    if (thi > trb) and (thi < tf) and (tlo > tfb) and (tlo < tr2)
      if tgood < 0
        let tgood = thi
      end
      let ncycles = ncycles + 1
    else
      let tgood = -1
      let ncycles = 0
    end
  end
  let k = k + 1
end
let vco_start_us = -1
if (tgood > 0) and (ncycles >= 10)
  let vco_start_us = (tgood - tpdv)*1e6
end
echo "good_cycles = $&ncycles"
echo "vco_start_us = $&vco_start_us"
.endc
.end
