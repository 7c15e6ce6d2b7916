Runs outside CI
===============

These runs are too long for CI, or only needed once before the corners are closed. Each was run once on the schematic, and the figures below are copied from the outputs that the make targets write to ``build/recorded/``. Failures are kept as run.

Crossings of the operating ranges
---------------------------------

``make -k crossings`` runs each block's short benches at five extra corners of ``benches/crossings.toml``: the crossings of process, supply and temperature that the three sign-off corners leave out, and the passives' corner against the transistors'. The hysteresis rows also ran their 20 mismatch samples at each of these corners. Every row of these benches was met at every crossing.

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
     - 0.051
     - 0.058
     - 0.054
     - 0.058
   * - Park time, us (100)
     - 79.8
     - 49.5
     - 50.0
     - 44.6
     - 88.9

Time step and solver
--------------------

``benches/vco_step.sp`` runs the VCO with its bias and CK load at 0.95 V of VCTRL, once at a 0.05 ns step and then at the 0.2 ns maximum step of every whole-circuit run, with the sparse solver and with KLU. The ring reads slow at 0.2 ns by the amounts below, in percent against the 0.05 ns step. The search and the whole circuit share the step and the solver, so the error is common to both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sparse, 0.2 ns
     - KLU, 0.2 ns
   * - tt
     - -0.010
     - -0.002
   * - ss_cold
     - -0.001
     - -0.001
   * - ff_hot
     - -0.034
     - -0.028
   * - ss_hot
     - -0.009
     - -0.009
   * - ff_cold
     - -0.034
     - -0.034
   * - ff_hot_low
     - -0.021
     - -0.016
   * - ss_cold, passives low
     - -0.008
     - -0.008
   * - ff_hot, passives high
     - -0.031
     - -0.032
