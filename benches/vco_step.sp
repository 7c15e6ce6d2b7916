VCO frequency against time step and solver

* BIAS AND VCO
* Started as in the whole circuit: PD low from the operating point and the ring unbalanced.
vdd vdd 0 {vdd}
vpd pd 0 0
ibias vdd ibias 5u
xbias vdd 0 ibias pd open_cp open_ld ibv open_lim wh_bias
vctl vctrl 0 0.95
xdut vdd 0 vctrl pd ibv ck wh_vco
xload ck 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_4
cwire ck 0 20f
cload ckb 0 85f
.ic v(xdut.outn1)=0

.control
set num_threads=1
set reference = 0

* REFERENCE STEP, THEN THE WHOLE-CIRCUIT STEP WITH EACH SOLVER
* Run 1 is a 0.05 ns step, runs 2 and 3 the 0.2 ns step with the sparse solver and with KLU,
* run 4 KLU with trtol 1 as in every whole-circuit run and the VCTRL search.
* KLU comes last because the sparse solver is not taken back within one session.
foreach run 1 2 3 4
  if $run = 1
    tran 0.05n 1.3u 0 0.05n
  end
  if $run = 2
    set label = sparse
    tran 0.5n 1.3u 0 0.2n
  end
  if $run = 3
    set label = klu
    option klu
    tran 0.5n 1.3u 0 0.2n
  end
  if $run = 4
    set label = klu_trtol1
    option trtol=1
    tran 0.5n 1.3u 0 0.2n
  end
  let th = 0.5*v(vdd)[0]
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ck)=$&th rise=1 td=0.3u
  meas tran t2 when v(ck)=$&th rise=20 td=0.3u
  if (t1 le 0) or (t2 le t1)
    echo "step check: run $run found no steady oscillation"
    quit 1
  end
  let f = 19/(t2 - t1)
  let fmhz = f/1e6
  if $run = 1
    set reference = "$&f"
    echo "f_reference_mhz = $&fmhz"
  else
    let error = 100*(f/$reference - 1)
    echo "step_error_{$label}_pct = $&error"
  end
  destroy
end
.endc
.end
