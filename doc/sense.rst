Pause sensing on a strong carrier
=================================

The pause sampler must see the carrier stop within a quarter period, at every amplitude from 10 mV to 1 V. REF cannot serve it above about 30 mV. The card's tank rings on in phase after the envelope drops, at 10% of the carrier, and REF's fixed 3 to 7 mV window is crossed by that ringing for 100 to 350 ns. We therefore add a second comparator, SENSE, whose window follows the carrier's envelope, and the sampler reads SENSE. The PFD and the no-carrier count keep reading REF, and REF keeps its fixed window, so the hysteresis row keeps its plain reading.

Design
------

SENSE is a block of its own, ``wh_sense``, placed beside the limiter and fed from RFIN through its own MIM coupling capacitor, so that it sees the carrier before any stage clips. It takes its bias by mirroring the limiter's bias diode on the limiter's line from ``wh_bias``, and has its own PD input.

- **Comparator.** A differential comparator compares the AC-coupled carrier against a threshold that its own output switches between +W/2 and -W/2 about the input's bias point. A gain stage of about two ahead of it keeps the ringing and the threshold below its clipping level up to 1 V, while the carrier itself may clip.
- **Window.** W must lie between 0.25 A and 0.8 A of the true amplitude A at every corner and mismatch sample, from 12 mV to 1 V, and we aim at 0.3 A to 0.4 A. The lower bound keeps 0.1 A of ringing inside the window with margin, and the upper bound lets the carrier cross it with a factor of two to spare. Below about 15 mV a floor near REF's window (about 5 mV) takes over, and SENSE behaves as REF does. As built, the two readings add on the threshold node, the direct one through Cfb1 and the amplified one through a Cfb2 of about a tenth of its size, and a 50 mV offset in the amplified replica (Rdelta) gives the floor and lifts the small readings. Read at the input-referred trip points, where the coupled input crosses the threshold node, W/A is 0.30 to 0.39 from 20 mV to 1 V at tt, ss_cold and ff_hot, and 0.35 to 0.38 at 12 mV.
- **Envelope.** A single follower or diode peak detector reads only about 0.2 A at 30 mV and 0.9 A at 1 V, because it charges through an exponential device. A is therefore read by two peak detectors, one on the coupled input and one behind a gain of eight of its own. The amplified reading reaches the threshold node through a capacitor about a tenth the size of the direct one's. It sets the window at small amplitudes and saturates above about 100 mV, where the direct reading takes over. Each has a replica that takes out its offset at zero signal. The envelope rises within two carrier periods and decays with a time constant of 1 to 3 us, so the window stays above the ringing through the start of a pause and has fallen well below the carrier by the pause's end (3 us). As built, the direct hold is discharged by a 0.6 uA sink and the amplified one by 0.14 uA, each also released to its replica through Rrel. The amplified reading reaches 94% or more within two periods at 12 to 100 mV, but the direct reading only 75% at 300 mV and 86% at 1 V, and the readings decay to 1/e in 0.17 to 0.92 us. A follower detector cannot meet both times at readings of a few nVt, and the attempts are recorded in the failures note.
- **Load modulation.** A card reply dips the envelope by up to about 60% for 590 ns at a time. The slow decay keeps the window near its unloaded value through a dip, so the loaded carrier still crosses it.
- **Offset.** What moves the window's ratio is the mismatch between each detector and its replica and between the two threshold halves, not the comparator's own offset, which shifts both thresholds together. That mismatch must stay below about 0.5 mV sigma at the input, so that at 20 mV neither threshold comes within reach of the ringing's first lobe.
- **Power-down.** PD turns every current off through switches at the rails, and discharges the detectors' hold nodes to their replica levels, so the block starts from a known state.
- **Budget.** About 40 uA at tt and 44.5 uA at ff_hot with a 10 mV carrier, within the 450 uA row. The extra load on RFIN stays below 0.5 pF, so the noise row (REF's Schmitt input) is not moved.

Sampling
--------

The logic registers SENSE once on CK's falling edge, and every decision of the sampler uses registered samples. Two equal samples in a row drop ENABLE while LOCKD is high. REF's edges still clock the PFD and restart the no-carrier count.

Checks
------

- A ringing bench of ``wh_limiter`` and ``wh_sense`` on one carrier at 12, 20, 30, 50, 100, 300 and 1000 mV, with 100 ns and 500 ns ringing decays, counts SENSE edges later than a quarter carrier period after the first missing edge. SENSE is loaded by a flip-flop input and 20 fF. It runs at every corner in CI, and any case that still counts an edge is listed.
- The start-up bench and the bias settling bench include ``wh_sense``.
- The hold bench's 100 mV rows (``enable_delay_100mv``, ``enable_ringing``) bind ENABLE's fall and the absence of early rises on the whole circuit.
- The 30 mV and 1 V whole-circuit cases with 500 ns ringing, the pause at a rising crossing and the card reply are recorded make targets.
