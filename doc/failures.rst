Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix taken. Figures are from schematic runs at the corner named.

Limiter
-------

- **A start state set by an input step flipped back.** The undershoot of the AC-coupled chain crossed the opposite threshold. The hysteresis bench now sets the state with an initial condition on the Schmitt's feedback node.
- **Offset from the stage after the comparator.** A plain inverter there tripped near 0.9 V while the replica sat at 0.73 V, which gave -1.1 mV at the input. That stage is now a copy of the replica.
- **Window off centre at ss_cold.** The replica's trip point was 0.54 V against VDD/2 of 0.81 V, about 1.3 mV of offset. The replica, comparator and following stage use LVT PMOS, so the trip sits within about 80 mV of VDD/2.
- **REF duty 46.5% at tt.** R2 and Cfb loaded the current-limited stage and slowed its rising edge by 1.4 ns. A separate driver for the feedback network brought the duty to about 49%.
- **A half-size replica copy did not trip at vm.** Halving current and W/L did not keep the current density, and the offset reached 2.6 mV at ff_hot. The copies now use identical fingers.
- **Window doubled by a loaded reference.** The Schmitt's divider returned to vm, a replica diode of about 20 kohm, and R2's current moved vm by about 15 mV with the output state. The window at the Schmitt input was near 61 mV instead of 32 mV and spread with corner, which read 8.6 mV at ff_hot against 7 mV. A second resistor from the complementary node now carries the opposite current into vm, and vm has a larger capacitor.
- **Multi-finger devices are not copies.** The comparator was drawn as nf=2 and nf=4 devices beside single-finger replicas, and the kit's fingered devices do not scale like copies. This left a 6 mV trip offset at the Schmitt input at ff_hot, none at tt, and REF duty of 43.5%. The comparator is now repeated instances of the replica.
- **Comparator resting at a rail.** Its output had to slew 0.6 to 0.85 V before the next stage tripped, which added 5 to 20 mV of overdrive beyond the window, most at ff_hot. A resistor to a replica of the next stage keeps the output within about 150 mV of that stage's trip.
- **New power-down leaks.** The comparator's power-down pull-up fed the new load resistor into its replica diode (22 uA at ff_hot), and the balance resistor drew 1.6 uA. Both paths now open through switches at a rail.
- **Offset from small matched devices.** A 0.42/1 nfet and a 2/0.5 LVT pfet in the replica and comparator gave 1.05 mV sigma at the input. Four times the area gives 0.44 mV at tt. At ff_hot the mirror pfets leave triode and the sigma is near 1 mV, and one of 20 samples there gives REF duty of 57.3% (no row binds duty under mismatch at ff_hot; it is recorded here as found).
- **Scratch decks without the sign-off start-up settings.** A deck run by hand without ``ngbehavior=hsa`` read a stage gain of 7 instead of 12 and a wrong trip point. Scratch decks now take the ``.spiceinit`` that ``signoff sim`` writes.
- **ngspice control pitfalls.** Vectors belong to each analysis's plot, and ``<`` and ``>`` inside ``let`` are read as redirection. Results are carried in ``set`` variables and comparisons use ``lt`` and ``gt``.

Pause sensing
-------------

- **Comparator slewing rail to rail.** The mirror-loaded first stage swung about 1.2 V at 2.5 uA a side, so SENSE changed 15 to 18 ns after the crossing, near the carrier's peaks. A resistor across the load's halves and a 10 uA tail limit the swing, and SENSE follows the crossing by 3 to 9 ns.
- **Second-stage offset at low first-stage gain.** With 50 kohm across the load (a gain near 7), the second stage referred about 2 mV to the input, and SENSE's duty at 12 mV was 58%. 150 kohm gives 52%.
- **Replica lifted by the window's charge.** The window capacitor was switched between the detector's hold node and a four-copy replica that can only source. At 1 V each edge's charge and the release current lifted the replica from 0.43 V to 0.67 V, and the window fell to 0.08 A. The replica is now eight copies with its own 2 pF.
- **Offsets at 20 mV under mismatch.** Two of five ff_hot samples, with a window of 0.30 A, toggled on the first ringing lobe. The comparator's offset, 0.84 um2 bleed devices and the fast release after the first toggle were the causes. Larger pair, follower, replica and bleed devices and a larger coupling capacitor give a window of 0.42 to 0.56 A at 20 mV, with no late edge in five samples at each corner.
- **SENSE floating in power-down.** The second stage's output floated with its sink off. A pfet now pulls it high, so SENSE is low in power-down.
- **Slow start from mismatched bias time constants.** After PD the coupled input's bias lagged the threshold node's, the direct reading went negative, and SENSE took 7.9 us to toggle on 10 mV at tt. Matching the two time constants brought it to 6.2 us.
- **Envelope too slow to rise and too fast to decay (open).** Each hold node's 0.5 uA follower bias discharged it at a fixed rate, so the envelope fell to 1/e in 0.11 to 0.62 us against the 1 to 3 us of the design note, and the direct reading reached only 75% (300 mV) and 86 to 88% (1 V) of its final value within two carrier periods. The decay does not show in the ringing cases, because SENSE's threshold node relaxes with its own 1.1 us time constant while SENSE is still.

  - Attempt 1: the amplified detector's sinks and replica at 0.14 uA a copy instead of 0.6 uA, with Rdelta four times longer to keep the floor. The amplified reading's decay went from 0.11-0.34 us to 0.25-0.72 us (tt), 0.29-0.94 us (ss_cold) and 0.22-0.54 us (ff_hot). Its rise, which had read 110 to 450% because the sink's droop left a ripple comparable to the reading, now reads 96 to 115%, except 88% at 12 mV (ss_cold). It is kept in the design, because it also cuts the supply by 4 uA. The sink's share of the release (0.14 uA through 1.5 Mohm is 0.2 V) is still large against readings of 20 to 400 mV.
  - Attempt 2: the direct follower's sink at 0.14 uA, with replica followers four times wider (w=80) on the same 0.6 uA sinks, so that the density matches and the replica still takes the window's charge (about 2 uA at 1 V). The 1 V decay went to 0.96 us (tt), 1.20 us (ss_cold) and 0.75 us (ff_hot), and the 300 mV decay to 0.57, 0.76 and 0.42 us. The 300 mV rise fell to 63, 66 and 62%, the 1 V rise stayed at 85 to 87%, and the 20 mV window rose to 0.50, 0.60 and 0.44, because the narrow sink does not scale exactly against the replica's and left 2 to 5 mV on the direct reading.
  - Attempt 3: Attempt 2 with the direct hold capacitor halved and Rrel doubled, for the same RC and a faster attack. The 300 mV rise was 68.5, 69.3 and 68.9% and the 1 V rise 80.3, 79.7 and 81.9% (tt, ss_cold, ff_hot), and the decays fell back to 0.28 to 0.54 us (300 mV) and 0.62 to 1.03 us (1 V). The doubled Rrel doubles the sink's part of the release, and Cfb1, which stays on h1 through the pause, is a larger part of the smaller hold.

  The cause is common to every follower detector. Near its final value the hold charges with a time constant C nVt / I, where I is the hold's release current at the reading r, and a release to 1/e in 1 us allows I of at most 0.63 r C / 1 us. The last part of the attack therefore takes about nVt / r times the release time. At 300 mV the direct reading is about 110 mV, three times nVt, so a 1 us release leaves about 0.3 us for the attack's tail against the 148 ns of two periods. Meeting both needs gain ahead of the charging device (a feedback peak detector), or a slow hold charged through an amplifier from a fast detector.
- **Window ratio wider than the note's aim.** The two detector readings add on the threshold node. The direct follower reads only about 0.1 A at 20 mV, while the amplified one runs into the rails above about 100 mV. The ringing bench first read W/A as thr 3 ns before SENSE's last edges, and gave 0.33 (ff_hot, 1 V) to 0.52 (ss_cold, 20 mV). Cfb2 was cut from 3.8 to 2.6 um against that figure (3.0 um gave up to 0.42 at 20 mV, 2.7 um up to 0.40 at ff_hot, 2.6 um 0.32 to 0.38).
- **Window read after the comparator's delay.** That figure over-read at small amplitudes. At 20 mV SENSE follows the crossing by about 7 ns, and thr follows the input through the comparator pair's gate capacitance with a gain of about 0.15, so thr read near SENSE's edge carried part of the input's swing. The bench now reads thr where the coupled input crosses it, the input-referred trip point, searching from 10 ns after the SENSE edge before, because the comparator's kickback crosses the input for a moment at each edge (a search without that start printed 0.001 at 12 mV, ff_hot). With that first search, the 2.6 um design gave 0.12 to 0.30, with 0.13 at 20 mV (tt), and the ringing at 20 mV was kept out only by the comparator's delay. Cfb2 at 3.8 um gave 0.26 to 0.39, and 4.0 um 0.30 to 0.42 at tt. The shape, low at 20 to 30 mV and high at 100 mV, comes from the amplified follower's deficit of about 60 mV at small readings, so Rdelta was lengthened from 28 to 40 squares, which lifts the amplified reading by 15 mV at every amplitude and counts most at 20 to 50 mV. With Cfb1 at 12.7 um and Cfb2 at 3.75 um W/A is 0.31 to 0.39 (tt), 0.31 to 0.37 (ss_cold) and 0.30 to 0.39 (ff_hot) from 20 mV to 1 V, and 0.299 to 0.348 at 20 mV over five mismatch samples (``signoff sim signoff/wurren_hold.toml ringing``, 2026-12-23). At the crossings it reads 0.26 (ss_cold, passives low) to 0.42 (ff_cold), because the floor lift and the holds' release are resistor drops that follow the resistor corner (with the passives low the ratio falls at 20 mV and at 1 V), and the followers' deficit, a few nVt, shrinks in the cold (ff_cold reads 0.42 at 100 and 300 mV). So the ratio stays open after three attempts (Cfb2 against the first figure, Cfb2 at the trip points, the floor lift with both capacitors), and the note's bound of 0.25 to 0.8 holds everywhere. A lift set by a current ratio, or a detector with gain ahead of its charging device, would narrow it.
- **ENABLE dropped by a card reply at 10 mV.** The recorded 50% reply at 10 mV (tt) dropped ENABLE three times, for about 1.1 us in each subcarrier cycle, while CLKOUT still ended within 0.062%. SENSE kept toggling. On the steady carrier it rose 12 ns and fell 48 ns after CLKOUT's rise, and the CK falling edges that sampled it came near 18 and 55 ns, so the margin was 6 to 7 ns. In every loaded half its fall came 58 to 61 ns after CLKOUT's rise, so the sample near 55 ns read high twice in a row. In a dip the window is still the unloaded one, so the comparator's overdrive falls and SENSE's fall lags REF's phase by up to 24 ns (tt) and 27 ns (ss_cold), against 12 ns on the steady carrier. Over 5 mV to 1 V and the dips the lag bench measures 3 to 27 ns, more than half a CK period, so no single CK edge stays clear of SENSE's edges. A lower floor (Rdelta back to 28 squares) still gave three drops. Which of SENSE's later changes had moved its steady lag since the earlier recorded set, which gave no drop, was not traced; with 6 to 7 ns of margin, any of them could have done it. Fixed in the logic, as the note on pause sensing describes: SENSE is registered once on each CK edge, and ENABLE falls only when both streams see equal samples. The same reply then gave no ENABLE fall. The pump now runs through the reply, and the loop follows REF's own lag, which grows by up to 5.7 ns in each loaded half (the limiter is slower at 5 mV), so CLKOUT's frequency swings by about 0.27% at the subcarrier rate and ended the reply 0.144% off.
- **Six direct replica copies failed a mismatch sample.** Two of the eight replica copies were removed to save 1.2 uA, and sample 2 at 20 mV then counted one late edge in both ringing cases. The replica keeps eight copies.
- **Supply over 45 uA at ff_hot.** The block drew 53.4 uA at ff_hot with a 10 mV carrier. About 5 uA of it was through current in the first output inverter, whose input o2 crosses mid-rail slowly, and about 5 uA was the amplified detector's sinks and replica. The inverter is now 1 um long and the amplified detector runs at a quarter of its current, which gives 44.5 uA at ff_hot, 40.4 uA at tt and 37.7 uA at ss_cold. A mid-rail divider of twice the resistance saved another 1.4 uA, but vb then settled so slowly that SENSE at ss_cold did not find eight good periods within the start-up bench's 180 edges.
- **Window read while SENSE switched.** The first ringing bench read the threshold node at the carrier's last peak, while the comparator was still switching, and printed windows near zero. It read 3 ns before SENSE's last edges after that, and reads at the trip points now.

VCO
---

- **Floor frequency spread 1.89:1 over corners.** The first ring used NMOS pairs whose swing was an LVT PMOS Vsg, and MIM load capacitors. PMOS pairs with NMOS diode loads and gate-capacitance loads brought the spread to 1.2:1.
- **Ring latched.** After the change to PMOS pairs the stages inverted and the twist made the loop's inversion even. The stages are now non-inverting with one twist.
- **CK duty 44.9% at ff_hot.** The converter output reaches only about 1.3 V and an inverter at mid-rail switched early. The first inverter has a low threshold, giving 48.3%.
- **Balanced start from the operating point.** With PD low from time zero the ring waited 0.4 to 0.6 us for numerical noise. PD now holds one ring node low, so every release of PD starts unbalanced, and whole-circuit runs set that node by an initial condition.
- **Start-up measures read early.** ``meas ... td=`` reports a crossing up to 2 ns before td when td falls inside the same edge. The searches start 2 ns ahead of the 50% crossing.

Charge pump, loop filter, bias and lock detector
------------------------------------------------

- **Pole read low in the filter bench.** The 1e12 ohm DC path added about 11 kohm to Re(Z) at the 10 Hz reference, so the ratio read 114 instead of 143. The path is now 1e15 ohm and the low reference is taken at 1 kHz.
- **Internal node shorted to a port.** The pump's node ``park`` was the same net as its port ``PARK``, because SPICE names are case-insensitive, and an inverter fought the driver. The node is now ``parking``.
- **Precharge too weak at ss_cold.** A standard-Vt transmission gate between C_LD and its precharge level barely conducted at 1.62 V and -40 C, and lock was declared after 0.87 us. A long LVT PMOS is used instead.
- **Power-down leakage from an LVT gate.** A short LVT device in the precharge path leaked up to 0.6 uA at ff_hot. LVT is kept on the long PMOS only.
- **Bias lines slow after PD.** An LVT isolation nfet cured the ss_cold stall, but every line still took 0.11 to 0.22 us to settle, against 0.1 us. The mirror gates were grounded during PD and recharged by IBIAS's 5 uA alone, and the pump pulled its line to VDD during PD, so its 2 pF of gates had to slew back. The gates now stay on the input diode through PD, each copy is switched off at its drain, the pump's pull-up is gone, and a small keeper holds the pump line near its level during PD. Every line settles within 0.057 us.
- **Park stalled and slow.** The park switches passed levels near VDD/2 and stalled VCTRL near 1.1 V at ss_cold. The divider measured 502 kohm per half at tt, and its quoted time constant left out the filter's 50 kohm, so parking took 170 to 259 us. VCTRL is now the divider's tap with its switches at the rails, at 2 x 151 kohm. It parks within 53 to 75 us and draws about 6 uA at 1.8 V while parked.
- **Replica buffer did not track high at ss_cold.** The buffer that holds the idle pump node at VCTRL stopped following above 0.96 V. LVT PMOS loads keep it within 35 mV from 0.4 V to VDD - 0.4 V.
- **UP/DN mismatch over 5% in sampling.** With 2/4 and 1/4 um units, 3 of 20 samples exceeded 5% at tt. Four times the unit area gives about 1.6% sigma.
- **LOCKD before the phase settled.** A whole-circuit run of 29 us at tt (PD released on a steady 10 mV carrier with VCTRL parked) raised LOCKD 12.4 us after the release with 3.5 ns of phase error left on the filter's R C1 tail. The detector charged C_LD by 1 uA under ERR against a 0.1 uA discharge, so it declared lock below about 9% ERR duty and lost it above the same duty. At LOCKD the pump steps from 4 to 1 uA, and holding the frequency on the same C1 voltage then needs four times the phase error, so the proportional term fell by 3 uA x R x 4.7% (about 7 mV) and CLKOUT ran +0.68% and then -1.24%. The phase error grew past 9%, and LOCKD fell at 14.7 us and rose again at 16.4 us (1.12% worst over ten periods; ss_cold and ff_hot did the same). The model did not show it, because its clamp held C_LD at the level reached with ERR held high (1.03 V at tt), where the transistors rest near the precharge level while tracking, so it declared lock 3 us later on a smaller error. The fix makes the criterion asymmetric: five more charge units add to C_LD under ERR only while the detector's state is unlocked, so lock is declared below 1.6% ERR duty (0.082 uA against 5.16 uA at tt) and lost above 8.6% (against 0.95 uA), 5.4 times higher. The kick at the step is then at most 3 uA x R x 1.6%, about 2.2 mV or 0.28% at tt. The discharge, and so the declare time after ERR stops (1.94 us at tt, 2.35 us at ss_cold, lock detector deck and model bench), is unchanged. The model now takes the tracking charge and an exponential clamp fitted at the start of the discharge and under 5% ERR pulses (59 mV an e-fold at tt), which gives 1.83 us for the 1.94 us declare time. With the old criterion put back into it (tracking charge equal to the locked one, tt block parameters), the model showed the fault as the transistors did: first lock 11.4 to 12.2 us, one fall, the last rise 16.0 to 16.7 us, 1.08 to 1.10% worst over ten periods. With the fix the model bench gives no fall and at most 0.113% (tt), 0.079% (ss_cold) and 0.121% (ff_hot) in the 20 us after the first lock, in every lock case, and lock times of 23.6, 46.5 and 31.2 us. On transistors the acquisition bench (whole circuit, tt) raised LOCKD 24.0 us after the release, with no fall in the 8 us after it and 0.140% worst over ten periods (+0.156% over the first 0.5 us after the step). The hold bench at ss_cold, which starts with C_LD precharged, still raised LOCKD at 2.88 us, before its pause, and met every row.

Logic flow
----------

- **Delay gates in the PFD reset loop.** The timer timed a falling Q of UP and DN launched by their clocks, which cannot happen with D tied high, and the flow added three delay cells to the clear path. That lengthened the reset pulse by about 1 ns at the fast corner. The SDC now cuts that arc, with its reason beside it.
- **PFD clear ended with the first flip-flop.** A dfrtp_1 drops Q two gates after RESET_B falls, but with its clock high the master latch resets through two series pfets about 0.3 ns later at ss_cold. A clear that ends on the first Q to fall can leave a master set, which sets Q again with no clock edge. A C-element (a kit majority gate fed back on itself) now holds the clear until both outputs are low, 0.8 ns past the masters at ss_cold on the gate netlist.
- **A keep attribute duplicated the reset gate.** Synthesis kept the named copy, which drove nothing, and reset the flip-flops from an unnamed copy. The C-element, the reset gate and the PFD flip-flops are now placed as kit cells by name, and Icarus runs a behavioural copy.
- **Data nets buffered as clocks.** With REF defined on its port, the clock tree spread through the sampler's logic, and the flow placed 31 clock buffers on a 29-flop block. REF is now defined on the clock pins of its two flip-flops, and the port carries an input delay against it.

Model
-----

- **Icarus 13 rejects array parameters.** The tuning table is generated as two functions indexed by point.
- **A pump deck read v(vdd) before any analysis.** ngspice stopped with an invalid right-hand side. The deck now writes the corner's VDD into its alter lines.
- **One 27-VCO tuning sweep ran past 3 minutes.** The table reuses the coarse grid of the locked-VCTRL search and adds one sweep 50 mV off it.
- **The model and hold benches stopped on the ringing deck.** The ringing deck gained a search for a second SENSE rise in each carrier period, which fails by design, and the signoff configuration let it fail, but the model's own run of the same deck kept its older list of expected failures and stopped at the first period, so every model and hold row went unmeasured in the CI run of 2026-12-24 (exit 2). The model now takes the same list, and a unit test compares it with the configuration's.

Whole circuit and benches
-------------------------

- **Frequency error from the time step.** The ring's frequency read 0.28% low with a 1 ns maximum step and 0.02% low with 0.2 ns, against 0.05 ns. The whole-circuit runs and the locked-VCTRL search share a 0.2 ns maximum step, so the error is the same in lock and in the pause.
- **A PD pulse at the start of the hold run upset the limiter.** The Schmitt's window at its input is about 32 mV, and a 3 ns PD pulse left REF toggling for about 300 ns. Those edges enabled the PFD before the carrier arrived, and DN then pumped 4 uA off the loop filter for 0.7 us. The whole-circuit runs now start with PD low, the logic held in its reset state and REF held low by initial conditions. A first attempt left REF high, and the REF flip-flop then saw a rising clock at time zero with the same result. The same hazard exists in the product after a release of PD, where the limiter settles for about 1.7 us. It is on the pending list.
- **Whole circuit and VCTRL search disagree at ss_cold.** The search ran the VCO alone after a PD pulse and found 1.1071 V for 27.12 MHz, and the whole circuit at that VCTRL ran 0.80% fast, so every ss_cold hold row missed. The cause was the bias isolation gate. It passes nbias (about 0.8 V) through a standard nfet whose Vgs sits below its 0.86 V threshold at ss_cold, with the pfet off, so every mirror recovered over about 1 us after a PD release and the search averaged inside that tail. The isolation nfet was made LVT (0.84/0.5), and the search now starts as the whole circuit does, from the operating point with PD low and the ring unbalanced. The search then gave 1.0980 V, and the whole circuit's first run at that VCTRL read 0.012% fast at ss_cold. The bias block was reworked after that (next section).
- **Ringing started in antiphase.** The hold bench's ringing at the pause edge turned the carrier back at the first missing edge, so the sampler saw two equal samples at once and ENABLE fell early. A tank left undriven rings on in phase. The carrier is now built of delayed SIN sources whose ringing continues the carrier's phase at each edge, and a test runs the sources in ngspice against the reference waveform.
- **Too few VCO edges in the coarse search.** A 0.3 us window holds only eight edges at 27 MHz, so every point read as stopped. The coarse runs now measure over 0.5 us and accept six edges.
- **A flip-flop flipped by the time step (ff_hot, 100 mV).** With REF still standing in for SENSE, the ff_hot hold at 100 mV raised RELOCK after 31 frozen pair periods instead of 64, so LOCKD fell in the pause and ENABLE rose early (1 early rise, return 3.2 periods). RTL and gate-level Icarus runs time RELOCK correctly. The transistor run, repeated with the flip-flop's inner nodes saved, showed the RELOCK flop (``dfstp_1``) go high at a CK edge with its D input at 0 V throughout: the solver took two 160 ps steps across the edge of the cell's inner clock, and its master latch settled on the wrong side within one step. The same flop replayed alone with the same clock and D waveforms held its state at 0.2, 0.05 and 0.01 ns steps, and the whole run repeated at a 0.1 ns maximum step or with trtol 1 (the truncation-error factor, 7 by default) gave no early rise and an ENABLE return of 8.2 periods. Every transient of the whole circuit and of the VCTRL search now runs with trtol 1; the step check records the ring's frequency error with it. It costs about a third more time points in the whole-circuit run, and the VCO sweeps of the search take about three times as long.
- **Search and whole circuit on different dies in mismatch.** Draws follow the devices' order in each deck, so the VCTRL search's lone VCO gets other devices than the whole circuit's. In five samples at tt the whole circuit ran -1.06% to +0.18% off 27.12 MHz at the search's VCTRL, so hold runs in mismatch started out of lock or stopped before the carrier. Every deck of the whole circuit places Xdut first, so its first run and the hold run draw the same devices (a check of 267 nodes at the operating point agreed to 0.1 uV). The first run is now repeated at a corrected VCTRL until the whole circuit's own VCO is within the search's 0.5 mV, which took one more first run in each sample (0.008% or better after it) and none at nominal.
- **Two runs of one bench collide.** Two ``signoff sim`` runs of the same bench share one run folder. A second, concurrent run gets its own with ``--out``.
- **Vectors of an earlier run read as empty.** A deck that measured after its second transient read the first run's plot. Levels are taken again after each run.
- **Asynchronous resets never fired in the RTL bench.** A variable initialised to 1 at time zero gives no edge, so the flip-flops stayed unknown. PD now rises after time zero.

SENSE offset at the smallest carrier
------------------------------------

At 10 mV the coupled carrier at SENSE's comparator is about 7 mV peak, and the comparator's own offset, about 3.95 mV sigma at its input (30 DC mismatch samples at tt, mostly the 1 um2 PMOS load mirror and the second stage), can put both trip points beyond the carrier's peak. The steady bench (``sense_steady``, 20 samples at tt, ss_cold and ff_hot) shows SENSE stuck or missing periods in 14 of 60 sample runs. The note on pause sensing wrongly held that this offset shifts both thresholds together and does not matter.

- Attempt 1: a resistor-loaded LVT preamplifier (48/2 pair, 200 kohm loads, gain about 12) ahead of the comparator and a larger coupling capacitor. The offset fell to about 1.1 mV sigma and no period was missed in any sample, but the threshold node follows the input by about half through the pair's gates, so W/A fell to 0.11 to 0.45, SENSE's start-up read 10.53 us at ss_cold (limit 10 us), one ff_hot sample kept 23.4% duty, and the lag at 1 V grew to 12 to 15 ns. It was not taken. The drag must be cut (the threshold's coupling kept off the pair's gates) before the offset fix can land.
- Attempt 2, taken: the comparator's own pair became a resistor-loaded first stage (150 kohm loads), so the threshold node sees no larger gate than before. With only the mirror comparator behind it, one ss_cold sample out of 60 never toggled: the first stage swung about 55 mV each way on the carrier, but the mirror stage behind it, set by 1/0.5 PMOS copies at about 1.25 uA, swung its output only 18 mV each way around a trip point that its own mismatch had moved further than that (read from the sample's waves with the run folder's start-up settings; a hand run without ``set ngbehavior=hsa`` drew other mismatch values and toggled). A second resistor-loaded stage (4/0.5 LVT at 2.5 uA a side, 300 kohm loads at the first stage's IR drop) now comes between them, so the mirror stage sees a few hundred mV and its offset no longer counts. The pair grew to 32/2 (0.96 mV sigma input-referred, 30 DC samples at tt) and Cc to 22 x 22 um, which keeps about 0.75 of the carrier at the input; the larger Cc lowered the amplified share of the window, so Cfb2 grew from 3.75 to 5.3 um a side, and the larger input node made its resistor shorter (690 um) so that it rises with thr after PD (start-up 6.2/7.9/4.2 us at tt, ss_cold and ff_hot with Cfb2 at 3.75 um, against 9.3/10.6/7.7 us with the old resistor; 6.7/8.2/5.2 us as built). The steady bench then found no missed period in 60 sample runs at 10 mV, with the duty 30.7 to 56.4% (an intermediate size).
- SENSE's duty on a steady 10 mV carrier sits near 46% at every corner even without mismatch. The comparator chain's delay is 16.5 ns for a rise and 13.7 ns for a fall at tt (from the coupled input crossing the threshold to SENSE), most of it in the output inverters, which see the second stage's output fall at its 5 uA sink current. Shorter first inverters (l = 0.5 um) won 0.7%; a higher inverter trip point and twice the sink current did not help, and the rest is not traced.
- In a pause the threshold node and the coupled input both relax to vb with a time constant of about 1.3 us, so the input-referred margin left at the held trip point, a few mV at 20 mV, falls below the comparator's offset in a sample whose offset has the wrong sign, and SENSE then flips once, about 2 us into the pause. At Cfb2 = 5 um one of five samples at tt did so at 1.99 us, inside the ringing bench's 2 us window; at 5.3 um (W/A about 0.43 at 20 mV) none did. The same sample still flips 1.3 to 1.7 us into the pause at three crossings (ff_cold, ff_hot_low, ss_cold with the passives low), so the fix is not complete and stays on the pending list. The margin depends on the offset's sign and size, so more samples may show it; a single flip in a pause does not raise ENABLE, which needs eight valid pairs in a row.

  - Attempt 1 was the Cfb2 step from 5 to 5.3 um above.
  - Attempt 2: the threshold node's resistor Rb twice as long (3000 um, about 2.6 us with the node's capacitance). The ringing bench at 20 mV over five mismatch samples at ss_cold with the passives low, where sample 1 had flipped 1.36 us into the pause (3.70 us, the carrier stopping at 2.34 us), counted no late edge in any sample. But SENSE's start-up bench at ss_cold found no steady toggling within 13 us of PD's release (limit 10 us): thr now rises from VSS after PD twice as slowly as the coupled input, so the two meet late (``signoff sim benches/crossings.toml ringing --corner ss_cold_passives_low --samples 5 --at only_mv=20`` and ``signoff sim benches/crossings.toml sense_startup --corner ss_cold``, 2026-12-24, on the tree of commit e0e9e56 with the one resistor changed, schematic). Not taken.
  - Attempt 3: Rb and Rba both twice as long (3000 and 1380 um), so that thr and the input again rise together after PD. No late edge in the five samples at ss_cold with the passives low, and again no steady toggling within 13 us of PD's release at ss_cold (same commands and tree). Not taken.
  - The three attempts show that the hold of the trip point through a pause and SENSE's start-up after PD are set by the same two RC time constants, which start-up bounds at about 1.3 us (8.2 us of the 10 us start-up at ss_cold as built). A longer hold needs a start-up path of its own, for example switches that tie thr and the input to vb for the first microseconds after PD, whose self-timed pulse would need its own bench at ss_cold. The row stays on the pending list with its best figure, the design as built.

Drawn core
----------

Figures are from the extracted layouts (``signoff run`` of each block's configuration) unless named.

- **Locked VCTRL pushed to the pump's limit at ss_cold.** The drawn ring adds 17 to 25 fF of wiring to each output node, about a tenth of its load, and the locked VCTRL rose from 1.094 V (schematic) to 1.270 V at ss_cold, beyond the pump's range of VDD - 0.4 V (1.22 V). Reordering the ring tracks so that neighbours are a stage apart in phase brought it to 1.214 V. The ring's gate capacitors then went from 4/5.6 to 4/5.0 um, which gives 1.097 V at ss_cold and 0.848 V at tt with the extracted ring, the schematic's old figures.
- **Signal tracks drawn on one line.** The VCO script's track spacing never advanced, so PD, IBV and CK were shorted. LVS reported it, and the spacing was fixed.
- **Guard rings abutted at different heights.** Tap contacts of two devices clashed (207 contact spacing errors). Devices now sit 0.5 um apart, which still merges their n-wells.
- **Supply plates near short-channel drains.** VDD and VSS metal 1 ran inside each guard ring, within 0.28 um of the drain strips of 0.15 um devices. The plates now end at the outer edge of the ring strap.
- **Via 1 enclosure.** Plain 0.26 um vias lack the extra 0.03 um of metal on one axis that Magic's rules ask for, also where the metal lies only inside the device's own cell. Metal pads are drawn in the top cell.
- **Decode wires ran out to the pump's edge and back.** The pump's PMOS and NMOS logic rows each had their own channel, so every shared net went out to a strap at the left edge (11,155 um2, decode nets of 40 to 50 fF). One shared channel, with the rows ordered so that only shared nets meet, gives 8,587 um2 and 10 to 27 fF.
- **Pump rows judged with the bias block in the bench.** With ``wh_bias`` not drawn, its presence in ``pump_dc.sp`` made the pump's own rows fail as not drawn. The pump's configuration uses ``pump_output.sp``, with an ideal 5 uA sink on IBCP and 40 nA standing in for the bias keeper when parked.
- **VCTRL over the VSS sheet.** The first filter layout had metal 3 under C2's empty corner too, so the VCTRL wire on metal 4 added about 9 fF to C2. The sheet now leaves that corner out, and VCTRL carries 34 fF of wiring.
- **83 units fill no rectangle.** The MIM generator's own array joins every top plate, so a spare unit would fail LVS by 1.2%. The units are placed one by one on a 12 x 7 grid, with C2 in the 84th place.
- **Metal 4 over metal 3 counted beside the MIM model.** Magic's extraction gives each 30 x 30 um unit 79 fF between its plates besides the device, so the extracted C1 reads about 7 pF (4.6%) above the schematic's and C2 about 35 fF above. The kit's MIM model already counts the plate area, so this is probably counted twice. It is left in, since it errs toward a larger C1, and the filter's rows allow for it.
- **Schematic faults no longer reach the rows.** Once the top level simulates the extracted blocks, a planted fault in a schematic alone changes no simulated netlist, so the narrow-diode and tenfold-C2 faults would not be caught by the rows they name. Both now change the schematic and the layout alike. One MIM unit stops at 30 x 30 um, so the tenfold C2 is four 27.2 um units below the C1 array.
- **The park bench named a node that the extracted filter does not have.** ``benches/park.sp`` set initial conditions on the midpoint of the zero resistor's two segments (``r12``), a node of the schematic alone; with the extracted filter in place ngspice stopped on the ``.ic`` line at every corner, and the clean-clone CI run of commit e0e9e56 failed on the park row alone. The initial conditions now name only VCTRL and C1, which both netlists have, and the operating point sets the midpoint between them.
- **The model read the extracted pump's losses as the filter's R.** The model took R as 1/Re(Y) of VCTRL at 100 MHz. With the drawn pump in place that conductance holds the pump's own losses at 100 MHz (9.5 uS at ss_cold), so R read 36.0 kohm against 54.5 kohm, and the model's phase margin at ss_cold fell from 75.4 to 64.4 deg. R now comes from the C1 branch at 1 MHz and C2 from 10 MHz, and a unit test with a lossy path at 100 MHz holds it to 0.5%.

Continuous integration
----------------------

- **The hold bench ran out of time in CI.** The CI run of commit 9796a1e took 6,488 s and failed on the specification check, and the part of its output that was kept names no figure of the hold bench among the commands whose figures it printed, while a clean-clone run of the same commit here had passed in 5,120 s. The hold transients of that run took 36 to 41 minutes against a limit of 50 minutes on the transient and 60 on the bench, both set from runs on a less loaded machine, so a machine about a quarter slower crosses them; the kept output does not say which limit ended the run. Fix: the limits are now guards against a hung run at about twice the longest run seen (90 minutes on the hold transient and 100 on the bench, 60 and 80 for the tracking runs, 15 for each of the model's lock cases), and the model bench runs its four lock cases side by side.
- **A locked start did not shorten the hold run.** To cut the 45 periods of carrier before the pause, a hold run was started with C_LD discharged (LOCKD high) and the logic in the state that a lock leaves once the carrier goes (RELOCK low, taken from a gate-level run through a short carrier burst), with 28 periods before the pause. ENABLE then rose through eight valid pairs 0.6 us after the carrier started, and the 1 uA pump pulled CLKOUT's phase onto REF's for the rest of the lead-in, with VCTRL 0.5 mV (tt) and 0.9 mV (ss_cold) below C1 at first; the start residual read 0.0294% at tt and 0.0463% at ss_cold against 0.03%, and the lock error 0.036% and 0.050% (``signoff sim`` of the hold bench at 10 mV, extracted core, runs not committed). From reset the pump runs at 4 uA until LOCKD rises, 2.5 to 2.9 us into the run, which is likely why the 45-period start meets the row; the reset start's phase pull-in was not read from its waves. The likely source of the phase step is the alignment, which puts the limited carrier's edges on the buffered CLKOUT while the PFD compares REF with the divider's own output ahead of the buffer; that was not checked. The locked start was not kept.
