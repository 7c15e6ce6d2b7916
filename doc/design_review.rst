Design review
=============

The plan was read against the specification before any circuit was drawn, by reviewers who had no part in it. Each finding below was worked as a concrete case. The plan was then fixed, and no limit of the specification was eased. The last column names what covers the case in this tree now, or says why nothing does yet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR1
     - A hold run that starts with C1 charged but the VCO at a random phase shows the pull-in relaxing through R C1 (7.5 us), 0.3% to 0.66%, instead of the hold.
     - high
     - The hold bench finds the 27.12 MHz VCTRL with the VCO's real load to 0.5 mV, charges C1 and C2 to it, and starts the carrier so that its limited rising edges meet CLKOUT's rising edges (a first short run gives the free-running edges and the limiter's delay).
     - Row ``start_locked`` in every hold run.
   * - DR2
     - ENABLE's normal return fell inside the window counted as early, and the delay was timed from the wrong edge.
     - high
     - The first missing edge is the falling zero crossing where the envelope drops. Early rises are counted from ENABLE's fall to four carrier periods after the return.
     - Rows ``enable_delay`` and ``enable_ringing``; the measurement's own tests.
   * - DR3
     - With a valid pair only 1 then 0, a small pause error left ENABLE low for about 16 us.
     - high
     - A pair is valid when its samples differ in either order. REF and CK duty budgets are 50 +/- 5%.
     - Row ``enable_return``; the logic bench. Limiter duty is printed by ``limiter_hysteresis``.
   * - DR4
     - With the field gone longer than a pause, LOCKD stayed high and the loop never tracked again.
     - high
     - ENABLE low for 128 CK cycles raises RELOCK. REF quiet for 16 CK cycles holds the PFD whatever LOCKD is.
     - Logic bench: field off for 50 us, then back at 90 degrees. Model bench case ``field_return``: lock time after 200 us without the field.
   * - DR5
     - Hysteresis set by plain inverter gain spread 2.9:1 over corners against a 2.33:1 window.
     - high
     - Gain set by capacitor ratios, the Schmitt window by a resistor and capacitor ratio, each stage biased on its own.
     - Rows ``hysteresis`` and ``hysteresis_mismatch``.
   * - DR6
     - Reading the first full toggle gives hysteresis plus twice the offset.
     - medium
     - Two ramps, one from each output state. Hysteresis is the sum of the first-transition amplitudes, offset half their difference.
     - Bench ``limiter_hysteresis``.
   * - DR7
     - The whole-circuit run was estimated at 33 to 50 minutes.
     - high
     - Aligned start, TSTEP 0.5 ns with TMAX 1 ns, the run timed and CI budgeted from it.
     - CPU time of the hold run in the README.
   * - DR8
     - PD released before the field let the PFD pump VCTRL to 0.25 V, and lock then took 106 us.
     - medium
     - No-carrier hold, and a 1 pF lock capacitor precharged just above the Schmitt threshold.
     - Logic bench (no pumping without carrier). Row ``lock_time`` waits for the model.
   * - DR9
     - C2 with wiring and the VCO input gave C1/C2 near 100, and a bench that does not subtract one reads 101.
     - medium
     - C2 drawn at 0.6 pF, the figure is pole over zero less one.
     - Row ``filter_ratio``.
   * - DR10
     - At 100 mV the ringing keeps REF toggling for 100 to 200 ns after the pause starts.
     - medium
     - Bound at 10 mV; printed at 100 mV as a stretch row.
     - Stretch row ``enable_delay_100mv`` and row ``enable_ringing`` at 100 mV.
   * - DR11
     - The margin with the worst VCO gain, the tracking current and the PFD delay came close to 50 degrees.
     - low
     - VCO gain held to 45 MHz/V; the model includes the half-period delay.
     - Row ``phase_margin`` waits for the model.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - SR1
     - PD falls with no field. The frozen pump gives ERR = 0, so LOCKD rises after about 5 us with no carrier, and a single RELOCK pulse only delays that.
     - high
     - RELOCK is a level. It is high from PD reset, and again after 128 frozen cycles, until ENABLE rises.
     - Logic bench checks RELOCK high after reset with no carrier, and its fall once ENABLE rises. Model bench case ``field_late``: lock time with the field 20 us after PD.
   * - SR2
     - With UP and DN unconnected every transistor row still passes, because the hold run starts at the locked VCTRL.
     - high
     - The tracking bench starts 20 mV above and below the locked VCTRL at every corner and bounds the frequency error at its end.
     - Row ``pull_in`` of the project's configuration.
   * - SR3
     - A 100 mV carrier's ringing keeps the limiter toggling past 150 ns, and the specification binds the delay at every amplitude.
     - high
     - No envelope-following threshold is built. With the ratio-set Schmitt window, ENABLE fell 62 ns after the first missing edge at 100 mV at tt and 61 ns at ff_hot, so the case did not show there. ss_cold and carriers up to 1 V are not shown.
     - Stretch row ``enable_delay_100mv`` prints the figure at every corner, and row ``enable_ringing`` runs at 100 mV. The open part is on the pending list.
   * - SR4
     - A long absence leaves VCTRL floating on C1, and leakage can walk it to a rail, from where lock takes over 100 us.
     - medium
     - The logic raises PARK once no carrier has been seen and ENABLE has been low for 128 CK cycles, and drops it on the next REF edge. The pump parks VCTRL as in power-down.
     - Logic bench checks PARK after a long absence and its release. The lock-time run after a long absence waits for the model.

Review of the first whole circuit
---------------------------------

The first whole circuit on transistors was read as at a design review, and its ss_cold misses were traced by simulation at that corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - RW1
     - At ss_cold the bias isolation gate passed nbias (about 0.8 V) below its nfet's threshold with its pfet off, so the mirrors recovered over about 1 us after PD. The VCTRL search averaged inside that tail and set VCTRL 9 mV high, and the whole circuit ran 0.79% fast.
     - high
     - LVT isolation nfet (0.84/0.5). The search starts as the whole circuit does, from the operating point with PD low and the ring unbalanced.
     - Row ``bias_settle`` at every corner; the hold rows at ss_cold.
   * - RW2
     - At ss_cold the PFD's clear ended when UP's flip-flop cleared, before DN's had, and DN fired again with no CLKOUT edge.
     - high
     - The clear is held by a C-element (a kit majority gate fed back on itself) until both flip-flops read low. The C-element, the reset gate and the two flip-flops are kit cells kept by name through synthesis and the flow.
     - Rows ``pfd_refires`` and ``pfd_reset_width`` on the gate netlist at every corner; the hold rows at ss_cold.
   * - RW3
     - The bench's ringing started in antiphase with the carrier. With ringing in phase, 10% of a strong carrier toggles REF's fixed window for 120 to 1100 ns.
     - high
     - Ringing continues in phase in the hold bench, the model's testbench and their tests. The 100 mV ENABLE row binds at every corner. The envelope-following comparator ``wh_sense`` (see the note on pause sensing) drives the logic's SENSE input, and REF keeps its fixed window for the PFD.
     - Rows ``enable_delay_100mv`` and ``enable_ringing`` on the whole circuit, rows ``ringing_edges`` and ``ringing_edges_mismatch`` on the limiter and SENSE, at every corner. The 30 mV and 1 V cases with 500 ns ringing are recorded runs.
   * - RW4
     - REF reached seven flip-flops through the sample comparison with no register between.
     - medium
     - SENSE is registered once on each CK edge, in one flip-flop per edge, and every decision uses the registered samples. One edge alone was first taken, and the two streams came later, because SENSE's lag behind REF spans more than half a CK period (see the note on pause sensing).
     - Logic bench cases that sweep SENSE across CK's falling edge and set SENSE's lag behind REF from 0 to 36 ns, with its rise and fall apart; planted fault ``sense_one_stream``.
   * - RW5
     - The model took limiter hysteresis and offset, the coupling time constant, pump leakage and park resistance as constants.
     - medium
     - The model bench measures limiter hysteresis and offset, the coupling time constant (an ``.ac`` run of the limiter's first stage), pump leakage and the park path's resistance at each corner, with the VCO curve and gain from the corrected search.
     - Model bench; row ``park_time`` at every corner.
   * - RW6
     - The window was 8.6 mV at ff_hot and REF's duty 43.5%, because the comparator needed 20 to 40 mV of overdrive.
     - medium
     - A balance resistor keeps the Schmitt's reference still, the comparator is repeated copies of its replica and rests near its trip.
     - Rows ``hysteresis``, ``hysteresis_mismatch`` and ``limiter_startup``; ``ref_duty_pct`` printed by the hysteresis bench.

Minor points of that review:

- The start-up bench fed the limiter and the VCO from ideal current steps. It now takes them from ``wh_bias``.
- The bias lines between blocks had no wire-load estimate. Each now has 20 fF in the top level.
- CLKOUT came off the divider flip-flop that also clocks DN. A kit clock buffer now drives the CLKOUT port.
- A single spurious REF edge during a long absence cleared the no-carrier state. A lone edge now only opens a window, and a second edge inside it is needed, as a logic bench case shows.
- The park divider drew about 1.6 uA through power-down. See row ``park_time`` and the pump's comments for the divider as built.
- Sizing comments that did not match the devices (the degeneration resistor, the park divider) now give measured values.

Review of the strong-carrier change
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - PC1
     - Between 15 and 40 mV a rectifier scaled for 1 V gives too small a window, and REF follows 500 ns ringing for about 340 ns.
     - high
     - The note on pause sensing asks for k between 0.3 and 0.4 from 12 mV to 1 V on the envelope path before any clipping.
     - Row ``ringing_edges`` at 12 to 1000 mV with 100 ns and 500 ns decays at every corner, where the bench also prints W/A at the input-referred trip points (0.33 to 0.53 from 12 mV to 1 V with the three-stage comparator). The 30 mV and 1 V whole-circuit cases with 500 ns ringing are recorded runs.
   * - PC2
     - Seven long holds and six tracking runs exceed 200 CPU minutes.
     - medium
     - KLU and a carrier of delayed SIN sources in every transient, the two tracking runs side by side, a leaner logic. The VCTRL search and the tuning table run one VCO a deck. Not met: trtol 1 was needed for correct flip-flop behaviour in the whole-circuit runs, and the clean-clone CI run took 52 minutes and 332 CPU minutes, most of it in the seven holds (56 and 366 in the run before the second sample stream added two flip-flops to the logic, on an earlier machine).
     - CI and CPU times in the README.
   * - PC3
     - Without PARK, leakage walks VCTRL to a rail during a long absence.
     - medium
     - PARK after a long absence, as built. The model takes the measured leakage and park resistance.
     - Logic bench PARK case; the model's lock time after a long absence.
   * - PC4
     - A deep card reply stops SENSE and freezes the pump for each loaded phase.
     - medium
     - The note on pause sensing keeps the window near k times the unloaded amplitude through a dip.
     - Card-reply cases at 50% depth, 10 mV and 100 mV, as recorded runs of the whole circuit at tt, in which SENSE keeps toggling and ENABLE does not fall (with the two-stream sampler; the falling-edge stream alone dropped it three times at 10 mV). The lag bench's 50% dip at 10 mV misses one SENSE period at ss_cold, so the tolerated depth is left for the datasheet.
   * - PC5
     - A window that follows the envelope inside REF's own Schmitt breaks the hysteresis row's reading.
     - medium
     - REF keeps its fixed window, and SENSE is a second comparator.
     - Row ``hysteresis`` on REF.

Review of the pause-sensing note
--------------------------------

The note on pause sensing was read against the specification by a reviewer who had no part in it, with hand calculations and a small model of the detector. The note was then fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - SC1
     - A single follower or diode peak detector reads 0.18 A at 30 mV and 0.94 A at 1 V. Scaled for 1 V, the window at 50 mV is 5.7 to 7.5 mV against 5 mV of ringing, which then toggles SENSE for 147 to 284 ns with a 500 ns decay. Scaled for 50 mV, the threshold at 1 V lies beyond the clipped carrier.
     - high
     - The window is bound on the true amplitude, 0.25 A to 0.8 A. A is read by two detectors, one on the coupled input and one behind a gain of eight, whose readings add on the threshold node.
     - Row ``ringing_edges`` at 30 and 50 mV (and the other amplitudes) at every corner and at the crossings.
   * - SC2
     - The offset budget sat on the comparator, whose offset shifts both thresholds together. What moves the ratio is the detector against its replica, and a 3 mV offset there at 20 mV lets the first ringing lobe add one SENSE edge.
     - low
     - The budget is on the detector, its replica and the two threshold halves.
     - Row ``ringing_edges_mismatch``: the ringing bench at 20 mV over five mismatch samples at tt.
   * - SC3
     - ``wh_sense`` had no PD input, no start-up state and no start-up bench.
     - medium
     - PD switches at the rails, the hold nodes discharged to their replica levels, and the block added to the start-up and bias settling benches.
     - Rows ``sense_startup`` and ``bias_settle`` at every corner.
   * - SC4
     - The ringing bench named only ``wh_limiter``, so it would not have held the circuit under review.
     - low
     - The ringing bench, the start-up bench and the block table name ``wh_sense``, and SENSE is loaded by a flip-flop input and 20 fF.
     - Row ``ringing_edges``; ``wh_sense`` is in the cell lists of the ringing, start-up and whole-circuit benches.

Review of the two-stream sampler
--------------------------------

The change from one sample stream on CK's falling edge to one on each CK edge (see the note on pause sensing) was read against the specification and the plan by a reviewer who had no part in it, with scratch testbenches of the RTL in Icarus. No high-severity fault was found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - SS1
     - If SENSE stays high or low for less than half a CK period, all four samples of a carrier period read the same, and both streams see equal samples on a carrier that is present. A rise lag of 3 ns with a fall lag of 25 ns, and REF 3.2 ns ahead of CK's rise, dropped ENABLE on a steady carrier. The measured split is at most 16.7 ns, and REF runs 0.3 to 0.8 ns ahead.
     - low
     - The condition is stated in the note and the RTL comment. The claim that one stream keeps 9 ns at any lag holds only for equal lags, and is replaced by the margin at the measured extremes (at least 7 ns).
     - Logic bench case at the widest measured split (rise 10.4, fall 27.0 ns); the lag bench (``make sense-lag``).
   * - SS2
     - The specification's outline and the plan have the falling edges alone sample SENSE, and two equal samples drop ENABLE.
     - medium
     - Kept as a recorded departure. The falling-edge samples stay as the outline has them, and the rising-edge samples are added because no single CK edge keeps clear of SENSE's 3 to 27 ns lag. The ENABLE rows bind the result.
     - Rows ``enable_delay``, ``enable_delay_100mv``, ``enable_ringing`` and ``enable_return``; the recorded reply runs.

Minor points of that review:

- The falling-edge samples come a quarter period after REF's rises only, because REF's falls move with its duty. The lag bench takes SENSE's falls from half a period after REF's rise, so the table holds that.
- The falling-edge stream alone keeps 5 ns at 10 mV at ff_hot, not 6 to 7 ns. The note gives 5 to 7.5 ns.
- The reviewer checked with Icarus that ENABLE falls at the third CK falling edge after SENSE's last edge at equal lags from 0 to 37 ns and 13 split lags, with pauses at both crossings, that a lone SENSE pulse of 2 to 40 ns gives at most two valid pairs, that PD at 41 CK phases resets every sampler register, and that each sample is read only half a CK period or more after it is taken. The gate netlist, the flow and metastability were not part of that check.

Review of the corners landing
-----------------------------

The landing that closed the corners on the schematic was read as at a design review, with review runs on a copy: the hold at ss_cold and at 8 mV, and the ringing deck with mismatch at the smallest carriers. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - RV1
     - At 10 mV, in two of ten mismatch samples, SENSE never toggled at any corner: its comparator's small PMOS load mirror and second stage referred 2 to 3.5 mV sigma to the input against a window of about +/-1.2 mV. On the whole circuit, ENABLE then fell on a steady carrier before any pause. The review's hold samples 3 and 4 started off frequency, because the VCTRL search drew its own VCO's mismatch.
     - high
     - The comparator's pair is now resistor-loaded (32/2 LVT, 150 kohm), a second resistor-loaded stage follows, and the mirror stage comes last, where its offset no longer counts: 0.96 mV sigma at the input (30 DC samples at tt). Cc grew so that about 0.75 of the carrier reaches the comparator. The hold's mismatch samples start from a VCTRL corrected on the same die (the first run is repeated at it). The steps and the attempt that was not taken are in ``doc/failures.rst``.
     - Project rows ``sense_periods_mismatch``, ``sense_duty_low_mismatch`` and ``sense_duty_high_mismatch`` (20 samples at 10 mV, every corner), and their 8 mV stretch rows; ``make hold-mismatch`` (five samples at tt, whole circuit), whose one run so far stopped at the bench's time limit and stays open in ``signoff/pending`` (``doc/recorded.rst``).
   * - RV2
     - The model tied SENSE to REF's fixed window, so at 1 V with 500 ns ringing the model's ENABLE came about 1 us late.
     - medium
     - ``wh_sense_model`` follows the envelope (peak follower with attack and release, window max(floor, ratio times envelope), delay), with every parameter from the ringing bench at the corner (``doc/model.rst``).
     - Project row ``model_enable_agreement``: the model's ENABLE delay against the transistors' at 100 mV with ringing, every corner.
   * - RV3
     - The hold figures did not count the gaps at a window's ends, and their tests passed with the lock error forced to 0 and the pause window moved. Repeated column names merged.
     - medium
     - The end gaps count in the mean frequency and the period deviation; repeated names are rejected.
     - The measurement's own tests, which fail the three mutants (lock error 0, moved window, stopped clock).
   * - RV4
     - SENSE's start-up bench took its bias from an ideal step, and the bias settling bench left SENSE off the limiter's line.
     - medium
     - Both benches feed the limiter and SENSE from ``wh_bias`` on one line.
     - Rows ``sense_startup`` and ``bias_settle`` at every corner; the crossing runs in ``doc/recorded.rst``.
   * - RV5
     - In power-down the park divider draws 5 to 7 uA, while the README said every current was off.
     - low
     - Parking stays in power-down, because from a rail the lock would take longer than the lock-time row allows; the current is printed and stated.
     - Project row ``pd_current`` (at most 10 uA) at every corner; the README.
   * - RV6
     - The C2 fault patch's comment gave the wrong value, and the pump fault could be caught by the model's range check instead of the phase margin.
     - low
     - The comment is corrected; the pump fault is now narrow bias-line diodes, which lower the phase margin below 50 degrees at tt without tripping the range check.
     - The faults stage of ``signoff run``.
   * - RV7
     - From power-down with a steady 10 mV carrier, LOCKD rose while the phase was still settling, the pump's current step kicked CLKOUT by +0.68% and -1.24%, and LOCKD fell and rose again.
     - medium
     - While unlocked, the lock detector adds five charge units under ERR, so lock needs an ERR duty below about 1.6% and is lost above 8.6%; the model's lock detector follows it.
     - Project rows ``lockd_steady`` and ``locked_error`` on the model at every corner; ``make acquisition`` (whole circuit from PD's release, extracted core, commit ccc2743): LOCKD rose once, 22.4 us (tt) and 56.4 us (ss_cold) after the release, did not fall, and CLKOUT kept within 0.215% (tt) and 0.041% (ss_cold) over any ten periods after it (``doc/recorded.rst``).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - RV8
     - With PD tied low through a VDD ramp, LOCKD rose on a clock far from 13.56 MHz.
     - medium
     - The README requires PD high while VDD ramps.
     - No bench ramps VDD.
