SENSE edges in the tank's ringing after the carrier stops

* CARRIER AND RINGING
* The carrier starts at tstart and stops at the falling zero crossing tp after whole periods. The
* second source cancels it from tp, and the third is the ringing that continues its fall. Every
* source starts at zero phase, so none holds a level before its delay.
.param amp=0.1 tau=100n
.param fc=13.56e6 fr=13.97e6 tstart=20n periods=31
.param tp={tstart + (periods + 0.5)/fc}

vcar src cut sin(0 {amp} {fc} {tstart})
vcut cut ring sin(0 {amp} {fc} {tp})
vring ring 0 sin(0 {-0.1*amp} {fr} {tp} {1/tau})
rsrc src in 1k

* SUPPLY AND BIAS LINE
vdd vdd 0 {vdd}
vpd pd 0 0
ibl ibl 0 5u

* A non-zero only_mv runs that amplitude alone, for mismatch samples.
.param only_mv=0
vonly only 0 {only_mv}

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
save v(only) v(in) v(sense) v(xsense.ina) v(xsense.thr) v(xsense.h1) v(xsense.hr1) v(xsense.h2) v(xsense.hr2) v(xsense.hr2f) i(vdd)

let period = 1/13.56e6
let worst = 0
let missed = 0
let failures = 0
let worst_low = 99
let worst_high = 0
op
let only_v = v(only)
set only = "$&only_v"

foreach mv 12 20 30 50 100 300 1000
  if ($only gt 0) and ($only ne $mv)
    continue
  end
  foreach tns 100 500
    let ampv = $mv*1e-3
    let tauv = $tns*1e-9
    alterparam amp = $&ampv
    alterparam tau = $&tauv
    reset
    tran 0.5n 4.5u 0 0.5n
    let vth = 0.5*v(vdd)[0]
    let tp = 20n + 31.5*period
    let tlate = tp + period/4
    let tend = tp + 2u

    * LATE EDGES
    * Each edge after tlate is found in turn, and the search stops at the first that is missing.
    let late = 0
    let k = 1
    while k le 200
      let tx = -1
      meas tran tx when v(sense)=$&vth cross=$&k from=$&tlate to=$&tend
      if tx lt tlate
        break
      end
      let late = late + 1
      let k = k + 1
    end
    echo "late_edges_{$mv}mv_{$tns}ns = $&late"
    if late gt worst
      let worst = late
    end

    * STEADY CARRIER
    * Each of the twenty carrier periods before tp, taken from a falling zero crossing of the
    * carrier, must hold exactly one SENSE rise, so a missed period and a double toggle in
    * another cannot cancel.
    let tfirst = tp - 20*period
    let bad = 0
    let k = 0
    while k lt 20
      let t0 = tfirst + k*period
      let t1 = t0 + period
      let tx = -1
      let tx2 = -1
      meas tran tx when v(sense)=$&vth rise=1 from=$&t0 to=$&t1
      meas tran tx2 when v(sense)=$&vth rise=2 from=$&t0 to=$&t1
      if (tx lt t0) or (tx2 gt t0)
        let bad = bad + 1
      end
      let k = k + 1
    end
    echo "carrier_bad_periods_{$mv}mv_{$tns}ns = $&bad"
    if bad gt 0
      let missed = missed + 1
    end

    * WINDOW
    * The comparator trips where the coupled input crosses thr, and thr sits at the upper trip point
    * while the input rises towards it and at the lower one while it falls. thr at the first crossing
    * each way after the SENSE edge before is therefore the input-referred trip point, with the drag
    * from the pair's gate capacitance. Read after SENSE has switched, thr carries more of that drag,
    * and the comparator's kickback crosses the input for a moment at each edge, so the search starts
    * 10 ns after the edge before.
    let margin = v(xsense.ina) - v(xsense.thr)
    let trise = -1
    let tfall = -1
    meas tran trise when v(sense)=$&vth rise=last from=$&tfirst to=$&tp
    meas tran tfall when v(sense)=$&vth fall=last from=$&tfirst to=$&tp

    * LAG
    * SENSE's last rise and fall behind the source's rising and falling zero crossings, for the model.
    let rise_lag_ns = -1
    let fall_lag_ns = -1
    if (trise gt tfirst) and (tfall gt tfirst)
      let x = trise - 20n
      let rise_lag_ns = 1e9*(x - period*floor(x/period))
      let x = tfall - 20n - period/2
      let fall_lag_ns = 1e9*(x - period*floor(x/period))
    end
    echo "rise_lag_ns_{$mv}mv_{$tns}ns = $&rise_lag_ns"
    echo "fall_lag_ns_{$mv}mv_{$tns}ns = $&fall_lag_ns"
    let tfall_before = -1
    let trise_before = -1
    meas tran tfall_before when v(sense)=$&vth fall=last from=$&tfirst to=$&trise
    meas tran trise_before when v(sense)=$&vth rise=last from=$&tfirst to=$&tfall
    let from_up = tfall_before + 10n
    let from_down = trise_before + 10n
    let tup = -1
    let tdown = -1
    meas tran tup when margin=0 rise=1 from=$&from_up to=$&trise
    meas tran tdown when margin=0 fall=1 from=$&from_down to=$&tfall
    let ratio = -1
    let window_mv = -1
    if (tup gt from_up) and (tdown gt from_down)
      let tstop = tp - period
      let thr_up = -99
      let thr_down = 99
      let in_high = -99
      let in_low = 99
      meas tran thr_up find v(xsense.thr) at=$&tup
      meas tran thr_down find v(xsense.thr) at=$&tdown
      meas tran in_high max v(xsense.ina) from=$&tstop to=$&tp
      meas tran in_low min v(xsense.ina) from=$&tstop to=$&tp
      let ratio = 2*(thr_up - thr_down)/(in_high - in_low)
      let window_mv = ratio*$mv
    end
    if ratio lt 0
      let failures = failures + 1
    end
    echo "window_ratio_{$mv}mv_{$tns}ns = $&ratio"
    echo "window_mv_{$mv}mv_{$tns}ns = $&window_mv"
    if ratio lt worst_low
      let worst_low = ratio
    end
    if ratio gt worst_high
      let worst_high = ratio
    end

    * ENVELOPE
    let env1 = -1
    let env2 = -1
    let ref1 = -1
    let ref2 = -1
    meas tran env1 find v(xsense.h1) at=$&tp
    meas tran ref1 find v(xsense.hr1) at=$&tp
    meas tran env2 find v(xsense.h2) at=$&tp
    meas tran ref2 find v(xsense.hr2f) at=$&tp
    let d1_mv = 1000*(env1 - ref1)
    let d2_mv = 1000*(env2 - ref2)
    echo "direct_reading_{$mv}mv_{$tns}ns = $&d1_mv"
    echo "amplified_reading_{$mv}mv_{$tns}ns = $&d2_mv"

    * Rise over the first two carrier periods, and the time to 1/e in the pause, of the reading
    * that sets most of the window there. The amplified reading is taken against the replica itself
    * here, without the floor's offset.
    let trise2 = 20n + 2*period
    let early = -1
    let early_ref = -1
    let tp_ref = -1
    let tdecay = -1
    if $mv gt 200
      meas tran early find v(xsense.h1) at=$&trise2
      meas tran early_ref find v(xsense.hr1) at=$&trise2
      let tp_ref = ref1
      let target = ref1 + (env1 - ref1)/exp(1)
      meas tran tdecay when v(xsense.h1)=$&target fall=1 from=$&tp
      let rise_pct = 100*(early - early_ref)/(env1 - tp_ref)
    else
      meas tran early find v(xsense.h2) at=$&trise2
      meas tran early_ref find v(xsense.hr2) at=$&trise2
      meas tran tp_ref find v(xsense.hr2) at=$&tp
      let target = tp_ref + (env2 - tp_ref)/exp(1)
      meas tran tdecay when v(xsense.h2)=$&target fall=1 from=$&tp
      let rise_pct = 100*(early - early_ref)/(env2 - tp_ref)
    end
    let decay_us = -1
    if tdecay gt tp
      let decay_us = 1e6*(tdecay - tp)
    else
      let failures = failures + 1
    end
    echo "envelope_rise_pct_{$mv}mv_{$tns}ns = $&rise_pct"
    echo "envelope_decay_us_{$mv}mv_{$tns}ns = $&decay_us"

    let idd = 0
    meas tran idd avg i(vdd) from=$&tfirst to=$&tp
    let idd_ua = -1e6*idd
    echo "idd_carrier_ua_{$mv}mv_{$tns}ns = $&idd_ua"
  end
end

echo "late_edges = $&worst"
echo "missed_carrier = $&missed"
echo "window_ratio_min = $&worst_low"
echo "window_ratio_max = $&worst_high"
echo "meas_failures = $&failures"
.endc
.end
