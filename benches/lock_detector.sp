Lock detector delay after RELOCK, its duty criteria for lock and loss, and hold-off with 20% ERR activity

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Iref vdd ibias 5u
Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias
Vcp ibcp vdd 0
Vvc ibv vdd 0
Vlm ibl vdd 0

* STIMULUS THROUGH KIT BUFFERS
* PD falls at 1 us and RELOCK pulses at 6 to 7 us with ERR low. ERR then runs at 13.56 MHz
* in four stretches: 5% from 12 us with LOCKD high, 20% from 20 us, 2.5% from 32 us and
* 1% from 40 us. RELOCK pulses again at the start of the last three, so the 2.5% and 1%
* stretches start from the precharge as an acquisition does.
Vpd_src pd_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Vrl_src relock_src 0 pwl(0 0 6u 0 6.0001u {vdd} 7u {vdd} 7.0001u 0
+ 26u 0 26.0001u {vdd} 27u {vdd} 27.0001u 0 32u 0 32.0001u {vdd} 33u {vdd} 33.0001u 0
+ 40u 0 40.0001u {vdd} 41u {vdd} 41.0001u 0)
Verr5 err_src e5 pulse(0 {vdd} 12u 100p 100p 3.6875n 73.75n 108)
Verr20 e5 e20 pulse(0 {vdd} 20u 100p 100p 14.75n 73.75n 162)
Verr2p5 e20 e2p5 pulse(0 {vdd} 32u 100p 100p 1.84375n 73.75n 108)
Verr1 e2p5 0 pulse(0 {vdd} 40u 100p 100p 0.7375n 73.75n 108)
Xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xbrl relock_src 0 0 vdd vdd relock sky130_fd_sc_hd__buf_2
Xber err_src 0 0 vdd vdd err sky130_fd_sc_hd__buf_2
Cpd pd 0 20f
Crl relock 0 20f
Cerr err 0 20f

* DETECTOR AND ITS LOAD
* LOCKD drives one logic input and the pump decode, estimated as a buffer and 25 fF.
Xdut vdut 0 err relock pd ibld lockd wh_lock_detector
Xload lockd 0 0 vdd vdd lockd_buf sky130_fd_sc_hd__buf_2
Clockd lockd 0 25f

.control
set num_threads=1
save v(lockd) v(xdut.cld) v(xdut.vpre) v(xdut.vgr) v(vdd) i(vdut) v(err) v(relock)
tran 1n 48u 0 0.5n

let vhalf = 0.5*v(vdd)[0]
let pd_delay_us = -1
let lock_delay_us = -1
let unlock_us = -1
let lock_at_1pct_us = -1

meas tran t_pdlock when v(lockd)=$&vhalf rise=1 td=1.05u
meas tran t_lock when v(lockd)=$&vhalf rise=1 td=7.05u
meas tran t_unlock when v(lockd)=$&vhalf fall=1 td=12u
meas tran t_lock_1pct when v(lockd)=$&vhalf rise=1 td=41.05u
meas tran lockd_min_locked min v(lockd) from=11.2u to=11.9u
meas tran lockd_min_5pct min v(lockd) from=12u to=20u
meas tran lockd_max_20pct max v(lockd) from=27.1u to=32u
meas tran lockd_max_2p5pct max v(lockd) from=33.1u to=40u
meas tran idd_locked avg i(vdut) from=9u to=11.9u
meas tran idd_pd avg i(vdut) from=0.2u to=0.9u
meas tran idd_tracking avg i(vdut) from=28u to=32u
meas tran vpre_v find v(xdut.vpre) at=5u
meas tran vth_up_v find v(xdut.vgr) at=5u
meas tran cld_tracking_v avg v(xdut.cld) from=28u to=32u

let pd_delay_us = (t_pdlock - 1u)*1e6
let lock_delay_us = (t_lock - 7u)*1e6
let unlock_us = (t_unlock - 20u)*1e6
let lock_at_1pct_us = (t_lock_1pct - 41u)*1e6
* Each flag is 1 where the detector does what its criterion asks.
let locked_ok = 0
if lockd_min_locked > vhalf
  let locked_ok = 1
end
let held_at_5pct = 0
if lockd_min_5pct > vhalf
  let held_at_5pct = 1
end
let lockd_high_at_20pct = 0
if lockd_max_20pct > vhalf
  let lockd_high_at_20pct = 1
end
let lockd_high_at_2p5pct = 0
if lockd_max_2p5pct > vhalf
  let lockd_high_at_2p5pct = 1
end
let idd_locked_ua = -idd_locked*1e6
let idd_pd_ua = -idd_pd*1e6
let idd_tracking_ua = -idd_tracking*1e6
echo "pd_delay_us = $&pd_delay_us"
echo "lock_delay_us = $&lock_delay_us"
echo "lockd_held_while_locked = $&locked_ok"
echo "lockd_held_at_5pct = $&held_at_5pct"
echo "unlock_us = $&unlock_us"
echo "lockd_high_at_20pct = $&lockd_high_at_20pct"
echo "lockd_high_at_2p5pct = $&lockd_high_at_2p5pct"
echo "lock_at_1pct_us = $&lock_at_1pct_us"
echo "idd_locked_ua = $&idd_locked_ua"
echo "idd_tracking_ua = $&idd_tracking_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
