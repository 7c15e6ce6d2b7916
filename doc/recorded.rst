Runs outside CI
===============

These runs are too long for CI, or only needed once before the corners are closed. Each was run once, on the schematic unless its section names the drawn core's extracted netlists, and the figures below are copied from the outputs that the make targets write to ``build/recorded/``. Failures are kept as run.

Crossings of the operating ranges
---------------------------------

``make -k crossings`` runs each block's short benches at five extra corners of ``benches/crossings.toml``: the crossings of process, supply and temperature that the three sign-off corners leave out, and the passives' corner against the transistors'. The hysteresis rows also ran their 20 mismatch samples at each of these corners. Every locked row and every project row of these benches was met at every crossing. The SENSE rows and the bias settling row were run again at the crossings after the comparator became three stages (``signoff sim benches/crossings.toml ringing sense_startup bias_settle sense_steady --corner CORNER``, 2026-12-24, commit d18b6fd, schematic; the mismatch rows ran their samples at each crossing). SENSE toggles once in every period of a steady 10 mV carrier in all 100 sample runs, with the duty between 31.1% and 57.8%. Two rows are missed at crossings. SENSE's late-edge row at 20 mV, bound at tt only, counts one edge in mismatch sample 1 at ff_cold, ff_hot_low and ss_cold with the passives low, with 100 ns and 500 ns ringing alike: SENSE flips once 1.3 to 1.7 us into the pause, after the ringing has died, because the held threshold and the input both relax to vb and this sample's comparator offset has the sign that meets the shrinking margin (the same sample flipped at 1.99 us at tt with a smaller Cfb2; ``doc/failures.rst``, and ``sense_pause_hold`` in ``signoff/pending``). The stretch row ``sense_supply`` (45 uA) is missed at ff_cold, ff_hot_low and ff_hot with the passives high (up to 48.5 uA). SENSE's window ratio lies between 0.31 and 0.59, inside the note's bound of 0.25 to 0.8 but above the aimed 0.3 to 0.4 at every crossing, and at 8 mV (stretch) the lowest duty falls to 25.9 to 28.0% in one sample at each crossing. The PFD rows were run again on the gate netlist of the two-stream sampler (``signoff sim benches/crossings.toml pfd_reset --corner CORNER``, 2026-12-23, commit 63f5f0f) and gave the same figures to the digits shown. The other rows are from the earlier crossings run, whose blocks have not changed since.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot (ss, 1.62 V, 85 C)
     - ff_cold (ff, 1.98 V, -40 C)
     - ff_hot_low (ff, 1.62 V, 85 C)
     - ss_cold, passives low
     - ff_hot, passives high
   * - Hysteresis, mV (3 to 7)
     - 4.47
     - 5.27
     - 4.61
     - 4.57
     - 5.46
   * - Hysteresis over 20 samples, mV
     - 4.39 to 4.65
     - 5.09 to 5.49
     - 4.50 to 4.79
     - 4.50 to 4.72
     - 5.28 to 5.65
   * - Limiter noise, uVrms (250)
     - 131
     - 115
     - 145
     - 115
     - 128
   * - Limiter start-up, us (10)
     - 2.04
     - 1.22
     - 1.44
     - 1.22
     - 2.04
   * - VCO start-up, us (2)
     - 0.022
     - 0.020
     - 0.018
     - 0.027
     - 0.021
   * - C1/C2 (100)
     - 171
     - 158
     - 158
     - 158
     - 170
   * - PFD clear, ns (0.45), refires
     - 1.03, 0
     - 0.47, 0
     - 0.64, 0
     - 1.11, 0
     - 0.48, 0
   * - Bias settling, us (0.1)
     - 0.060
     - 0.085
     - 0.058
     - 0.055
     - 0.057
   * - Park time, us (100)
     - 79.8
     - 49.5
     - 50.0
     - 44.6
     - 88.9
   * - SENSE late edges, 12 mV to 1 V, 100 and 500 ns ringing (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SENSE late edges at 20 mV over 5 mismatch samples (0)
     - 0
     - 1
     - 1
     - 1
     - 0
   * - SENSE W/A at the trip points, 20 mV to 1 V (aim 0.3 to 0.4)
     - 0.31 to 0.46
     - 0.36 to 0.59
     - 0.31 to 0.50
     - 0.32 to 0.52
     - 0.34 to 0.51
   * - SENSE periods without one rise, 10 mV, 20 samples (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SENSE duty, 10 mV, 20 samples, % (30 to 70)
     - 31.8 to 55.7
     - 32.9 to 56.1
     - 31.1 to 56.0
     - 32.6 to 57.8
     - 33.1 to 55.3
   * - SENSE start-up, us (10)
     - 8.45
     - 5.21
     - 5.28
     - 5.13
     - 8.68
   * - SENSE supply, uA (45, stretch)
     - 43.8
     - 48.5
     - 46.2
     - 43.6
     - 48.4

Whole circuit: strong carriers, a rising crossing and a card reply
------------------------------------------------------------------

``make -k recorded`` runs the hold bench on the whole circuit (schematic, SENSE driving the pause sampler) with the settings of each case, at the corners named, and writes ``build/recorded/CASE_AMPLITUDEmv_CORNER.txt``. These runs print transistor figures only, since the model's testbench knows the standard pause alone, so each ends with ``model_agreement`` not measured and make reports the target as failed; the rows below are read from the figures that the run printed. Each was run once, on 2026-12-23, with ``make -k -j7`` on the named targets from the tree of commit 63f5f0f (the two-stream sampler; SENSE as built, trtol 1 in every whole-circuit transient). The set before it, with the falling-edge sampler alone (commit 2797232), met every row it printed as well, and gave the three ENABLE falls of the reply at 10 mV recorded below.

- ``ring500``: the standard pause with in-phase ringing of 10% and a 500 ns decay at both edges, at 30 mV and 1 V.
- ``rising``: the pause starts at a rising zero crossing of a 10 mV carrier, with the standard 100 ns ringing.
- ``reply50``: in place of the pause, a card reply over the same window: 847.5 kHz load modulation of 50% depth, at 10 mV and 100 mV.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - ENABLE delay, ns (150)
     - Early rises (0)
     - Pause error, % (0.6)
     - ENABLE return, periods (12)
     - Lock error, % (0.1)
     - Period deviation, % (5)
   * - 500 ns ringing, 30 mV
     - tt
     - 60.3
     - 0
     - 0.0184
     - 8.16
     - 0.0011
     - 1.14
   * - 500 ns ringing, 30 mV
     - ss_cold
     - 61.5
     - 0
     - 0.0124
     - 8.18
     - 0.00003
     - 0.78
   * - 500 ns ringing, 30 mV
     - ff_hot
     - 59.0
     - 0
     - 0.0178
     - 8.14
     - 0.0040
     - 1.15
   * - 500 ns ringing, 1 V
     - tt
     - 57.9
     - 0
     - 0.0008
     - 8.11
     - 0.0071
     - 0.08
   * - 500 ns ringing, 1 V
     - ss_cold
     - 59.5
     - 0
     - 0.0015
     - 8.13
     - 0.0048
     - 0.09
   * - 500 ns ringing, 1 V
     - ff_hot
     - 56.3
     - 0
     - 0.0031
     - 8.08
     - 0.0098
     - 0.12
   * - rising crossing, 10 mV
     - tt
     - 62.7
     - 0
     - 0.0058
     - 7.68
     - 0.0012
     - 0.15
   * - rising crossing, 10 mV
     - ss_cold
     - 63.7
     - 0
     - 0.0064
     - 7.69
     - 0.0023
     - 0.07
   * - rising crossing, 10 mV
     - ff_hot
     - 60.8
     - 0
     - 0.0022
     - 7.65
     - 0.0037
     - 0.08

The card-reply runs print what a reply can upset: ENABLE falls during the reply, the CLKOUT frequency error over its last ten carrier periods, and the largest period deviation from 1 us before it to its end.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - ENABLE falls
     - Frequency error at the end, %
     - Period deviation, %
   * - 50% reply, 10 mV
     - tt
     - 0
     - 0.144
     - 0.40
   * - 50% reply, 100 mV
     - tt
     - 0
     - 0.017
     - 0.20
   * - 50% reply, 10 mV, three-stage SENSE (commit d18b6fd, 2026-12-24)
     - tt
     - 0
     - 0.144
     - 0.38
   * - 50% reply, 100 mV, three-stage SENSE (commit d18b6fd, 2026-12-24)
     - tt
     - 0
     - 0.018
     - 0.19
   * - 50% reply, 10 mV, falling-edge samples alone (commit 2797232)
     - tt
     - 3
     - 0.062
     - 0.40

With the two-stream sampler ENABLE stays high through the reply at 10 mV and at 100 mV. With the falling-edge samples alone ENABLE fell three times at 10 mV, once in each subcarrier cycle, for about 1.1 us each, because SENSE's fall came 58 to 61 ns after CLKOUT's rise in each loaded half, past the CK falling edge near 55 ns (see the failure note on the reply at 10 mV and the note on pause sensing). Now that the pump runs through the reply, the loop follows REF's own lag, which grows by up to 5.7 ns in each loaded half because the limiter is slower at 5 mV. CLKOUT's frequency, averaged over 0.3 us, then swings between -0.27% and +0.17% at the subcarrier rate, and ended the reply 0.144% off at 10 mV. The reply was recorded at tt only. With the single-stage comparator the lag bench's 50% dip at 10 mV missed one SENSE period at ss_cold, where ENABLE would fall once; with the three-stage comparator every dip of the lag bench keeps every period at tt, ss_cold and ff_hot (``doc/sense.rst``), and the two reply runs were repeated on it (``make build/recorded/reply50_10mv_tt.txt build/recorded/reply50_100mv_tt.txt``, commit d18b6fd) with the rows above. Like the others, these runs print transistor figures only, so make reports them as failed.

Every case meets every row it prints, and no early ENABLE rise is counted. With 1 V and 500 ns ringing REF goes on toggling for about 2 us after the carrier stops, while SENSE stops at once, and ENABLE falls within 60 ns at every corner. With REF standing in for SENSE, the same case had ENABLE falling after 1153 ns at tt and 938 ns at ss_cold, with an early rise (an earlier run, before SENSE was connected).

Time step and solver
--------------------

``benches/vco_step.sp`` runs the VCO with its bias and CK load at 0.95 V of VCTRL, once at a 0.05 ns step and then at the 0.2 ns maximum step of every whole-circuit run: with the sparse solver, with KLU, and with KLU and trtol 1, the settings that every whole-circuit run and the VCTRL search now use (see the failure note on a flip-flop flipped by the time step). The ring reads slow at 0.2 ns by the amounts below, in percent against the 0.05 ns step, from ``signoff sim benches/crossings.toml vco_step --corner CORNER`` on 2026-12-23. The tt and ss_cold figures differ from an earlier run of the same deck by up to 0.02%, so the columns agree within that. The search and the whole circuit share the step, the solver and trtol, so the error is common to both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sparse, 0.2 ns
     - KLU, 0.2 ns
     - KLU and trtol 1, 0.2 ns
   * - tt
     - -0.023
     - -0.022
     - -0.021
   * - ss_cold
     - -0.001
     - -0.003
     - -0.001
   * - ff_hot
     - -0.030
     - -0.023
     - -0.026
   * - ss_hot
     - -0.009
     - -0.009
     - -0.009
   * - ff_cold
     - -0.034
     - -0.034
     - -0.037
   * - ff_hot_low
     - -0.021
     - -0.016
     - -0.012
   * - ss_cold, passives low
     - -0.008
     - -0.008
     - -0.008
   * - ff_hot, passives high
     - -0.031
     - -0.032
     - -0.027

The VCTRL search and the model's tuning table run one VCO a deck. With fifteen VCOs in one deck every VCO's edge sets the time step for all of them, and the coarse sweep took 3.4 minutes at tt against 37 s for fifteen decks of one. The one-VCO decks read 0.005% higher at 0.3 V and 0.012 to 0.023% lower from 0.8 V up than the fifteen-VCO deck of the clean-clone CI run (tt, same step, solver and trtol; a script run against that run's waves), which is within the scatter between runs of the table above. One VCO a deck is also how ``benches/vco_step.sp`` reads the step error.

Hold over mismatch
------------------

``make hold-mismatch`` runs the whole circuit at 10 mV in five mismatch samples at tt, each from a VCTRL corrected on its own die (the first run is repeated at it). The first attempt, on 2026-12-24 at commit d18b6fd beside the reply, lag, crossing and acquisition runs on the same eight cores, stopped in all five samples at the bench's 60-minute limit and gave no figure. It was run again on 2026-12-24 at commit 32a8f6d (schematic, before the core was drawn) beside only the two acquisition runs, and took 47 minutes. Every row of the hold bench was met in every sample:

.. list-table::
   :header-rows: 1

   * - Sample
     - First-run VCO offset (%)
     - LOCKD rise (us)
     - Start residual (%)
     - Pause error (%)
     - Worst period step (%)
     - ENABLE delay (ns)
     - ENABLE early rises
     - Model difference (%)
   * - 1
     - 0.819
     - 2.564
     - 0.0048
     - 0.0188
     - 1.139
     - 62.09
     - 0
     - 0.0010
   * - 2
     - 1.725
     - 2.387
     - 0.0169
     - 0.0336
     - 1.137
     - 62.85
     - 0
     - 0.0152
   * - 3
     - -2.239
     - 2.430
     - 0.0099
     - 0.0285
     - 1.134
     - 62.53
     - 0
     - 0.0125
   * - 4
     - -0.536
     - 2.522
     - 0.0019
     - 0.0127
     - 1.088
     - 62.16
     - 0
     - 0.0018
   * - 5
     - 0.190
     - 2.373
     - 0.0039
     - 0.0197
     - 1.150
     - 62.43
     - 0
     - 0.0031

Each sample's whole-circuit VCO ran up to 2.2% off at the search's VCTRL, and one corrected first run brought it within the search's tolerance (two first runs in each sample). The nominal run of the same target gave a pause error of 0.0212% and ENABLE at 62.7 ns. On every die ENABLE was high when the pause began (the bench stops otherwise), so SENSE's offset did not drop it on the steady carrier, as it did on two dies before the comparator was replaced.

Acquisition from power-down
---------------------------

``make acquisition`` releases PD with a steady 10 mV carrier and VCTRL parked, and runs the whole circuit until 8 us after LOCKD's first rise (``benches/acquisition_bench.py``). It ran on 2026-12-25 at commit ccc2743, a clean clone, with the drawn pump, filter and VCO extracted and the other blocks as schematics (extracted core). Times are from PD's release. The two corners ran side by side, and beside the clean-clone CI run for their first 90 minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - ENABLE's first rise (us)
     - LOCKD's first rise (us)
     - LOCKD falls after it
     - Worst ten-period CLKOUT error after it (%, limit 0.6)
     - Wall time, one core each
   * - tt
     - 1.300
     - 22.38
     - 0
     - 0.215
     - 2 h 7 min
   * - ss_cold
     - 1.602
     - 56.44
     - 0
     - 0.041
     - 3 h 55 min

At tt, read from the run's waves: ENABLE rose once and stayed high. CLKOUT ran 5.3% fast from the parked VCTRL, came within 0.2% 3 us after the release (-0.18%) and settled on the filter's R C1 tail to -0.015% just before LOCKD rose, with VCTRL approaching C1 (0.844 V against 0.850 V). At LOCKD's rise the pump stepped from 4 to 1 uA and CLKOUT ran at most +0.215% over ten periods, back within 0.02% 2.5 us after the rise, and between -0.037% and -0.029% from 4.5 us after it to the end of the run, while the lock detector's C_LD kept falling and LOCKD stayed high. The run before SENSE's comparator was replaced (the lock detector's working branch at 50110d9, schematic core, 2026-12-24) gave 1.29 us, 24.04 us, no fall and 0.140%.

At ss_cold, read from the run's waves: ENABLE rose once and stayed high. The parked VCTRL (0.80 V, VDD/2) left CLKOUT 26% slow; the pump slewed it through the locked frequency to +0.58% 15 to 18 us after the release, and the R C1 tail brought it to +0.03% at 42 us and +0.01% at 51 us, with C1 rising from 0.80 to 1.100 V, the locked VCTRL of the same corner's block runs (1.1014 V). At LOCKD's rise CLKOUT moved to -0.041% over ten periods, and from 3 us after it stayed between -0.004% and +0.019% to the end of the run; LOCKD stayed high. When LOCKD rose CLKOUT was 0.01% fast, where at tt it was 0.015% slow, and the step is smaller and of the other sign. LOCKD's 56.4 us is within the specification's 100 us lock time; the model's lock-time row at ss_cold (field-on to LOCKD) reads 51.6 us.

