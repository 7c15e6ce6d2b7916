Lock detector delay after RELOCK and hold-off with 20% ERR activity

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Iref vdd ibias 5u
Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias
Vcp ibcp vdd 0
Vvc ibv vdd 0
Vlm ibl vdd 0

* STIMULUS THROUGH KIT BUFFERS
* PD falls at 1 us and RELOCK pulses at 6 to 7 us with ERR low. From 12 us on ERR runs at
* 13.56 MHz with 20% duty, first from the locked state and then after a second RELOCK
* at 24 to 25 us.
Vpd_src pd_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Vrl_src relock_src 0 pwl(0 0 6u 0 6.0001u {vdd} 7u {vdd} 7.0001u 0 24u 0 24.0001u {vdd} 25u {vdd} 25.0001u 0)
Verr_src err_src 0 pulse(0 {vdd} 12u 100p 100p 14.65n 73.75n)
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
tran 1n 36u 0 2n

let vhalf = 0.5*v(vdd)[0]
let pd_delay_us = -1
let lock_delay_us = -1
let unlock_us = -1
let lockd_high_at_20pct = -1

meas tran t_pdlock when v(lockd)=$&vhalf rise=1 td=1.05u
meas tran t_lock when v(lockd)=$&vhalf rise=1 td=7.05u
meas tran t_unlock when v(lockd)=$&vhalf fall=1 td=12u
meas tran lockd_max max v(lockd) from=25.1u to=36u
meas tran lockd_min_locked min v(lockd) from=11.2u to=11.9u
meas tran idd_locked avg i(vdut) from=9u to=11.9u
meas tran idd_pd avg i(vdut) from=0.2u to=0.9u
meas tran idd_tracking avg i(vdut) from=30u to=36u
meas tran vpre_v find v(xdut.vpre) at=5u
meas tran vth_up_v find v(xdut.vgr) at=5u
meas tran cld_tracking_v avg v(xdut.cld) from=30u to=36u

let pd_delay_us = (t_pdlock - 1u)*1e6
let lock_delay_us = (t_lock - 7u)*1e6
let unlock_us = (t_unlock - 12u)*1e6
let lockd_high_at_20pct = 0
if lockd_max > vhalf
  let lockd_high_at_20pct = 1
end
let locked_ok = 0
if lockd_min_locked > vhalf
  let locked_ok = 1
end
let idd_locked_ua = -idd_locked*1e6
let idd_pd_ua = -idd_pd*1e6
let idd_tracking_ua = -idd_tracking*1e6
echo "pd_delay_us = $&pd_delay_us"
echo "lock_delay_us = $&lock_delay_us"
echo "unlock_us = $&unlock_us"
echo "lockd_high_at_20pct = $&lockd_high_at_20pct"
echo "lockd_held_while_locked = $&locked_ok"
echo "idd_locked_ua = $&idd_locked_ua"
echo "idd_tracking_ua = $&idd_tracking_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
