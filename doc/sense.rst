Pause sensing on a strong carrier
=================================

The pause sampler must see the carrier stop within a quarter period, at every amplitude from 10 mV to 1 V. REF cannot serve it above about 30 mV. The card's tank rings on in phase after the envelope drops, at 10% of the carrier, and REF's fixed 3 to 7 mV window is crossed by that ringing for 100 to 350 ns. We therefore add a second comparator, SENSE, whose window follows the carrier's envelope, and the sampler reads SENSE. The PFD and the no-carrier count keep reading REF, and REF keeps its fixed window, so the hysteresis row keeps its plain reading.

Design
------

SENSE is a block of its own, ``wh_sense``, placed beside the limiter and fed from RFIN through its own MIM coupling capacitor, so that it sees the carrier before any stage clips. It takes its bias by mirroring the limiter's bias diode on the limiter's line from ``wh_bias``, and has its own PD input.

- **Comparator.** A differential comparator compares the AC-coupled carrier against a threshold that its own output switches between +W/2 and -W/2 about the input's bias point. A gain stage of about two ahead of it keeps the ringing and the threshold below its clipping level up to 1 V, while the carrier itself may clip. As built, the comparator has three stages: a resistor-loaded LVT pair (32/2 um, 5 uA a side, 150 kohm), a second resistor-loaded stage at the same output level, and a PMOS mirror stage with its output stage. The gain from the input to the mirror's output is 150 to 300 at the carrier (.ac, nominal, tt, ss_cold and ff_hot).
- **Window.** W must lie between 0.25 A and 0.8 A of the true amplitude A at every corner and mismatch sample, from 12 mV to 1 V, and we aim at 0.3 A to 0.4 A. The lower bound keeps 0.1 A of ringing inside the window with margin, and the upper bound lets the carrier cross it with a factor of two to spare. Below about 15 mV a floor near REF's window (about 5 mV) takes over, and SENSE behaves as REF does. As built, the two readings add on the threshold node, the direct one through Cfb1 and the amplified one through a Cfb2 of about a sixth of its size, and a 50 mV offset in the amplified replica (Rdelta) gives the floor and lifts the small readings. Read at the input-referred trip points, where the coupled input crosses the threshold node, W/A is 0.33 to 0.53 from 12 mV to 1 V at tt, ss_cold and ff_hot (ringing bench, commit d18b6fd), above the aim at 50 to 100 mV, because Cfb2 was sized so that no mismatch sample at 20 mV flips SENSE late in a pause at tt.
- **Envelope.** A single follower or diode peak detector reads only about 0.2 A at 30 mV and 0.9 A at 1 V, because it charges through an exponential device. A is therefore read by two peak detectors, one on the coupled input and one behind a gain of eight of its own. The amplified reading reaches the threshold node through a capacitor about a sixth the size of the direct one's. It sets the window at small amplitudes and saturates above about 100 mV, where the direct reading takes over. Each has a replica that takes out its offset at zero signal. The envelope rises within two carrier periods and decays with a time constant of 1 to 3 us, so the window stays above the ringing through the start of a pause and has fallen well below the carrier by the pause's end (3 us). As built, the direct hold is discharged by a 0.6 uA sink and the amplified one by 0.14 uA, each also released to its replica through Rrel. The amplified reading reaches 94% or more within two periods at 12 to 100 mV, but the direct reading only 75% at 300 mV and 86% at 1 V, and the readings decay to 1/e in 0.17 to 0.92 us. A follower detector cannot meet both times at readings of a few nVt, and the attempts are recorded in the failures note.
- **Load modulation.** A card reply dips the envelope by up to about 60% for 590 ns at a time. The slow decay keeps the window near its unloaded value through a dip, so the loaded carrier still crosses it.
- **Offset.** Two offsets count. The mismatch between each detector and its replica and between the two threshold halves moves the window's ratio. The comparator's own offset does not shift both thresholds harmlessly, as this note first held: at 10 mV the coupled carrier is only about 7.5 mV peak and the half window about 1.5 mV, so an offset of a few mV puts both trip points outside the carrier's swing and SENSE stops (``doc/failures.rst``). Its budget is therefore about 1 mV sigma at the input. The pair, 64 um2 a side, gives most of the 0.96 mV sigma read at tt (30 DC samples); the resistor loads match to a fraction of a percent, and the mirror stage's few mV are divided by the two stages' gain ahead of it. The offset also sets SENSE's duty on a weak carrier (about 4.5% a mV at 10 mV), which must stay between 30% and 70% for the two sample streams, and how long SENSE holds its state in a pause after the ringing has died: the threshold and the input both relax to vb in about 1.3 us, so the held margin, a few mV at 20 mV, shrinks until it meets the offset.
- **Power-down.** PD turns every current off through switches at the rails, and discharges the detectors' hold nodes to their replica levels, so the block starts from a known state.
- **Budget.** 46.0 uA at tt, 42.4 uA at ss_cold and 49.6 uA at ff_hot with a 10 mV carrier (the comparator's two resistor-loaded stages take 15 uA of it), within the 450 uA row but above the 45 uA aimed at, a stretch row. SENSE on RFIN beside the limiter, as the top level wires them, raises the input-referred noise at REF's Schmitt input. The noise row's figures are for the limiter alone, since the noise deck leaves SENSE off RFIN.

Sampling
--------

The locked loop leaves REF's rising edges within about a nanosecond of CLKOUT's (0.3 to 0.8 ns ahead in the recorded reply run at tt), which are CK's rising edges, and CK's falling edges come a quarter carrier period later. SENSE does not switch on REF's edges. It follows them by the time the carrier takes to cross the window and by the comparator's delay, which grows as the overdrive falls. The table gives the lag of SENSE's rises behind REF's rise, and of its falls behind the moment half a period later, from the limiter-only lag bench (``make sense-lag``, schematic). Both are taken from REF's phase before the reply, because the loop follows REF's own lag in a dip only slowly. In a dip the window is still the unloaded one, so the lag grows, and the fall lags more than the rise.

.. list-table:: SENSE lag behind REF (ns), steady carrier and through a 50% dip (``make sense-lag``, 2026-12-24, commit d18b6fd, schematic)
   :header-rows: 1

   * - Carrier
     - tt
     - ss_cold
     - ff_hot
   * - 1 V
     - 12.5 to 14.0, dip 11.1 to 16.0
     - 14.3 to 16.2, dip 11.7 to 19.0
     - 10.9 to 12.2, dip 10.2 to 13.9
   * - 100 mV
     - 11.2 to 13.3, dip 10.4 to 16.3
     - 14.7 to 15.0, dip 12.0 to 18.9
     - 9.2 to 11.6, dip 8.5 to 14.5
   * - 20 mV
     - 11.5 to 14.6, dip 11.0 to 17.9
     - 13.2 to 15.4, dip 12.3 to 18.8
     - 11.1 to 13.7, dip 10.5 to 17.3
   * - 10 mV
     - 10.9 to 14.2, dip 10.3 to 19.4
     - 11.5 to 14.9, dip 10.8 to 19.9
     - 11.4 to 14.2, dip 10.8 to 20.2
   * - 5 mV
     - 10.7 to 13.9
     - 11.1 to 14.9
     - 11.7 to 14.5

With the three-stage comparator the lag spans 8.5 to 20.2 ns, where the single-stage comparator before it spanned 3 to 27 ns (``make sense-lag`` at commit 63f5f0f): the comparator's own delay, about 14 ns at 10 mV, now dominates the time the carrier takes to cross the window, so the lag moves less with amplitude and a dip. Every case counts 35 rises and 35 falls through the reply, where the earlier comparator missed one period in the 10 mV dip at ss_cold. The lag still comes within 1 ns of a CK falling edge (18.4 ns after the rising one) in the 10 mV dips, so neither CK edge alone is safe at every amplitude, and the logic registers SENSE once on each CK edge, in one flip-flop per edge, and every decision uses the registered samples. Two samples count as equal only when the last two of both streams are, and a pair is valid when either stream's pair differs.

The two streams lie 18.4 ns apart. When SENSE's rise and fall lag alike, one of them samples at least 9 ns from SENSE's edges at any lag. Taking each row's extremes with REF 0.7 ns ahead of CK's rise, the rising-edge stream keeps at least 7.8 ns at every amplitude and corner in the table (the 100 mV dip at ff_hot). The streams fail together only if SENSE stays high or low for less than half a CK period, which needs its rise and fall to lag apart by more than 18.4 ns (less than 10 ns apart in the table), or if SENSE misses a period, which no case of the table does. The tolerated depth of a reply still goes in the datasheet.

The specification's outline has the VCO's falling edges sample the carrier, twice per carrier period, and two equal samples drop ENABLE. The falling-edge samples are kept as the outline has them, and the rising-edge samples are added, so two equal falling-edge samples drop ENABLE only when the rising-edge samples agree. Every ENABLE row is still met, within 0.15 ns of its one-stream figure in the clean-clone CI runs at 59e42f9 and 0cd893a, because the pause's ENABLE fall is set by the falling-edge stream, as shown below.

- While LOCKD is high, two equal samples in a row (in both streams) drop ENABLE, and eight valid pairs in a row raise it.
- In a pause SENSE stops, both streams read constant, and ENABLE falls at the third CK falling edge after SENSE's last edge, as with one stream, because the rising-edge stream has its two equal samples half a CK period sooner.
- Ringing that stays inside the window leaves SENSE still, so it holds both streams constant, as before.
- SENSE is asynchronous to CK. Each sample is read by the decisions half a CK period or more after it was taken, and no other flip-flop samples SENSE.

REF's edges still clock the PFD and restart the no-carrier count.

Checks
------

- A ringing bench of ``wh_limiter`` and ``wh_sense`` on one carrier at 12, 20, 30, 50, 100, 300 and 1000 mV, with 100 ns and 500 ns ringing decays, counts SENSE edges later than a quarter carrier period after the first missing edge. SENSE is loaded by a flip-flop input and 20 fF. It runs at every corner in CI, and any case that still counts an edge is listed.
- The lag bench (``make sense-lag``, outside CI) prints the earliest and latest lag of SENSE's rises and falls behind REF's phase on a steady carrier and through a 50% reply, from 5 mV to 1 V, at tt, ss_cold and ff_hot.
- The logic bench sets SENSE's lag behind a locked REF from 0 to 36 ns, with rise and fall apart as in a dip, and checks that ENABLE rises and holds and falls two to three CK periods after SENSE's last edge in a pause. The planted fault ``sense_one_stream``, which leaves the rising-edge stream out, fails it.
- The start-up bench and the bias settling bench include ``wh_sense``.
- The hold bench's 100 mV rows (``enable_delay_100mv``, ``enable_ringing``) bind ENABLE's fall and the absence of early rises on the whole circuit.
- The 30 mV and 1 V whole-circuit cases with 500 ns ringing, the pause at a rising crossing and the card reply are recorded make targets.
