PFD reset width of the control logic's gate netlist with REF near CLKOUT

* SUPPLIES
Vdd vdd 0 {vdd}

* STIMULUS THROUGH KIT CELLS
* CK runs at 27.12 MHz from its first rise at tfirst. REF rises once a CLKOUT period, at
* -1, -0.2, 0, +0.2 and +1 ns from CLKOUT's rise in turn. tshift moves every REF edge by the
* difference between CLKOUT's delay and REF's buffer, found by the first short run.
.param per=73.746n tfirst=30n tr=100p tshift=0
Vck ck_src 0 pulse(0 {vdd} {tfirst} {tr} {tr} {per/4-tr} {per/2})
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0)
Vlockd lockd_src 0 0
Vref ref_src 0 pwl(0 0
+ {tfirst+0*per+tshift-1.0n} 0 {tfirst+0*per+tshift-1.0n+tr} {vdd}
+ {tfirst+0*per+tshift-1.0n+per/2} {vdd} {tfirst+0*per+tshift-1.0n+per/2+tr} 0
+ {tfirst+1*per+tshift-0.2n} 0 {tfirst+1*per+tshift-0.2n+tr} {vdd}
+ {tfirst+1*per+tshift-0.2n+per/2} {vdd} {tfirst+1*per+tshift-0.2n+per/2+tr} 0
+ {tfirst+2*per+tshift+0.0n} 0 {tfirst+2*per+tshift+0.0n+tr} {vdd}
+ {tfirst+2*per+tshift+0.0n+per/2} {vdd} {tfirst+2*per+tshift+0.0n+per/2+tr} 0
+ {tfirst+3*per+tshift+0.2n} 0 {tfirst+3*per+tshift+0.2n+tr} {vdd}
+ {tfirst+3*per+tshift+0.2n+per/2} {vdd} {tfirst+3*per+tshift+0.2n+per/2+tr} 0
+ {tfirst+4*per+tshift+1.0n} 0 {tfirst+4*per+tshift+1.0n+tr} {vdd}
+ {tfirst+4*per+tshift+1.0n+per/2} {vdd} {tfirst+4*per+tshift+1.0n+per/2+tr} 0
+ {tfirst+5*per+tshift-1.0n} 0 {tfirst+5*per+tshift-1.0n+tr} {vdd}
+ {tfirst+5*per+tshift-1.0n+per/2} {vdd} {tfirst+5*per+tshift-1.0n+per/2+tr} 0
+ {tfirst+6*per+tshift-0.2n} 0 {tfirst+6*per+tshift-0.2n+tr} {vdd}
+ {tfirst+6*per+tshift-0.2n+per/2} {vdd} {tfirst+6*per+tshift-0.2n+per/2+tr} 0
+ {tfirst+7*per+tshift+0.0n} 0 {tfirst+7*per+tshift+0.0n+tr} {vdd}
+ {tfirst+7*per+tshift+0.0n+per/2} {vdd} {tfirst+7*per+tshift+0.0n+per/2+tr} 0
+ {tfirst+8*per+tshift+0.2n} 0 {tfirst+8*per+tshift+0.2n+tr} {vdd}
+ {tfirst+8*per+tshift+0.2n+per/2} {vdd} {tfirst+8*per+tshift+0.2n+per/2+tr} 0
+ {tfirst+9*per+tshift+1.0n} 0 {tfirst+9*per+tshift+1.0n+tr} {vdd}
+ {tfirst+9*per+tshift+1.0n+per/2} {vdd} {tfirst+9*per+tshift+1.0n+per/2+tr} 0
+ {tfirst+10*per+tshift-1.0n} 0 {tfirst+10*per+tshift-1.0n+tr} {vdd}
+ {tfirst+10*per+tshift-1.0n+per/2} {vdd} {tfirst+10*per+tshift-1.0n+per/2+tr} 0
+ {tfirst+11*per+tshift-0.2n} 0 {tfirst+11*per+tshift-0.2n+tr} {vdd}
+ {tfirst+11*per+tshift-0.2n+per/2} {vdd} {tfirst+11*per+tshift-0.2n+per/2+tr} 0
+ {tfirst+12*per+tshift+0.0n} 0 {tfirst+12*per+tshift+0.0n+tr} {vdd}
+ {tfirst+12*per+tshift+0.0n+per/2} {vdd} {tfirst+12*per+tshift+0.0n+per/2+tr} 0
+ {tfirst+13*per+tshift+0.2n} 0 {tfirst+13*per+tshift+0.2n+tr} {vdd}
+ {tfirst+13*per+tshift+0.2n+per/2} {vdd} {tfirst+13*per+tshift+0.2n+per/2+tr} 0
+ {tfirst+14*per+tshift+1.0n} 0 {tfirst+14*per+tshift+1.0n+tr} {vdd}
+ {tfirst+14*per+tshift+1.0n+per/2} {vdd} {tfirst+14*per+tshift+1.0n+per/2+tr} 0
+ {tfirst+15*per+tshift-1.0n} 0 {tfirst+15*per+tshift-1.0n+tr} {vdd}
+ {tfirst+15*per+tshift-1.0n+per/2} {vdd} {tfirst+15*per+tshift-1.0n+per/2+tr} 0)
Xbck ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
Xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xblk lockd_src 0 0 vdd vdd lockd sky130_fd_sc_hd__buf_2
Xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Cck ck 0 40f
Cpd pd 0 20f
Clk lockd 0 15f
Cref ref 0 20f

* LOGIC AND ITS LOADS
* SENSE is tied to REF here, since the PFD under test reads REF alone.
Xdut vdd 0 ck lockd pd ref ref clkout dn enable err park relock up wh_control
Xlclkout clkout 0 0 vdd vdd clkout_load sky130_fd_sc_hd__buf_2
Xldn dn 0 0 vdd vdd dn_load sky130_fd_sc_hd__buf_2
Xlenable enable 0 0 vdd vdd enable_load sky130_fd_sc_hd__buf_2
Xlerr err 0 0 vdd vdd err_load sky130_fd_sc_hd__buf_2
Xlpark park 0 0 vdd vdd park_load sky130_fd_sc_hd__buf_2
Xlrelock relock 0 0 vdd vdd relock_load sky130_fd_sc_hd__buf_2
Xlup up 0 0 vdd vdd up_load sky130_fd_sc_hd__buf_2
Cclkout clkout 0 20f
Cdn dn 0 15f
Cenable enable 0 20f
Cerr err 0 15f
Cpark park 0 15f
Crelock relock 0 15f
Cup up 0 15f

.control
set num_threads=1
save v(vdd) v(ref) v(clkout) v(up) v(dn) v(enable) v(xdut.pfd_reset_n)
+ v(xdut.xpfd_up_flop.a_543_47#) v(xdut.xpfd_down_flop.a_543_47#)

* CALIBRATION
* The first REF edge is placed 1 ns before CLKOUT's first rise.
tran 0.02n 45n 0 0.05n
let vsup = v(vdd)[0]
let vh = 0.5*vsup
let t_clk = -1
let t_ref = -1
meas tran t_clk when v(clkout)=$&vh rise=1
meas tran t_ref when v(ref)=$&vh rise=1
if (t_clk lt 0) or (t_ref lt 0)
  echo "calibration found no CLKOUT or REF edge"
  let shift = 1
else
  let shift = t_clk - t_ref - 1n
end
alterparam tshift = $&shift
reset

* SIXTEEN CLKOUT PERIODS
* Vectors belong to each analysis's plot, so the levels are taken again.
tran 0.02n 1210n 0 0.05n
let vsup = v(vdd)[0]
let vh = 0.5*vsup
let t_clk = -1
meas tran t_clk when v(clkout)=$&vh rise=1
let period = 73.746n
let offsets = vector(5)
let offsets[0] = -1n
let offsets[1] = -0.2n
let offsets[2] = 0
let offsets[3] = 0.2n
let offsets[4] = 1n

* Every clear from the fourth period on, once ENABLE is high: its width, both flip-flops
* low at its end, and no UP or DN left high between the clear and the next edges.
* A dfrtp_1 drops Q two gates after RESET_B, but its master latch (node a_543_47#, high
* when reset) is pulled up through two series pfets while the clock is high, and a
* master still set at the clear's end sets Q again. So the clear's end is judged on the
* masters, and the margin is the time from the later master's reset to the clear's end.
let width_min = 1
let bad_clears = 0
let refires = 0
let offset_error = 0
let clears = 0
let margin_min = 1
let width_max = 0
let j = 3
while j le 15
  let t_edge = t_clk + j*period
  let t_from = t_edge - 3n
  let t_quiet = t_edge + 8n
  let t_next = t_edge + period - 3n
  let slot = j - 5*floor(j/5)
  let t_ref = -1
  meas tran t_ref when v(ref)=$&vh rise=1 from=$&t_from
  let t_clk_j = -1
  meas tran t_clk_j when v(clkout)=$&vh rise=1 from=$&t_from
  let error = abs(t_ref - t_clk_j - offsets[slot])
  if error gt offset_error
    let offset_error = error
  end
  let t_start = -1
  let t_end = -1
  meas tran t_start when v(xdut.pfd_reset_n)=$&vh fall=1 from=$&t_from
  meas tran t_end when v(xdut.pfd_reset_n)=$&vh rise=1 from=$&t_from
  if (t_start gt 0) and (t_end gt t_start) and (t_end lt t_quiet)
    let up_end = vsup
    let dn_end = vsup
    meas tran up_end find v(up) at=$&t_end
    meas tran dn_end find v(dn) at=$&t_end
    let up_master_end = 0
    let dn_master_end = 0
    meas tran up_master_end find v(xdut.xpfd_up_flop.a_543_47#) at=$&t_end
    meas tran dn_master_end find v(xdut.xpfd_down_flop.a_543_47#) at=$&t_end
    if (up_end gt 0.2*vsup) or (dn_end gt 0.2*vsup) or (up_master_end lt 0.8*vsup) or (dn_master_end lt 0.8*vsup)
      let bad_clears = bad_clears + 1
    end
    let t_up_master = t_end
    let t_dn_master = t_end
    meas tran t_up_master when v(xdut.xpfd_up_flop.a_543_47#)=$&vh rise=1 from=$&t_start
    meas tran t_dn_master when v(xdut.xpfd_down_flop.a_543_47#)=$&vh rise=1 from=$&t_start
    let margin = t_end - t_up_master
    if t_end - t_dn_master lt margin
      let margin = t_end - t_dn_master
    end
    if margin lt margin_min
      let margin_min = margin
    end
    let width = t_end - t_start
    let clears = clears + 1
    if width lt width_min
      let width_min = width
    end
    if width gt width_max
      let width_max = width
    end
  else
    let bad_clears = bad_clears + 1
  end
  let up_max = vsup
  let dn_max = vsup
  meas tran up_max max v(up) from=$&t_quiet to=$&t_next
  meas tran dn_max max v(dn) from=$&t_quiet to=$&t_next
  if up_max gt vh
    let refires = refires + 1
  end
  if dn_max gt vh
    let refires = refires + 1
  end
  let j = j + 1
end

let pfd_reset_min_ns = 1e9*width_min
if bad_clears gt 0
  let pfd_reset_min_ns = 0
end
let pfd_reset_max_ns = 1e9*width_max
let pfd_master_margin_ns = 1e9*margin_min
let ref_offset_error_ns = 1e9*offset_error
echo "pfd_reset_min_ns = $&pfd_reset_min_ns"
echo "pfd_refires = $&refires"
echo "pfd_reset_max_ns = $&pfd_reset_max_ns"
echo "pfd_master_margin_ns = $&pfd_master_margin_ns"
echo "pfd_clears = $&clears"
echo "pfd_bad_clears = $&bad_clears"
echo "ref_offset_error_ns = $&ref_offset_error_ns"
.endc
.end
