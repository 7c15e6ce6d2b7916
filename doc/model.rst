Real-number model
=================

The model (``model/wurren_hold_model.sv``) is SystemVerilog for the microcontroller's top-level simulation. It runs the product's own control logic (``rtl/wh_control.sv``) around real-number models of the analog blocks, on a 0.1 ns step, and every parameter comes from a block run at the corner that the bench simulates (``model/model_params.py``). No parameter is typed in from a design value.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Block
     - Model
     - Parameters from
   * - Limiter (REF)
     - High-pass coupling, comparator with a fixed window about an offset, delay
     - The hysteresis bench (window and offset), an ``.ac`` run of the first stage (coupling), a steady carrier at the run's amplitude (delay)
   * - SENSE
     - Peak follower of the carrier with attack and release, comparator whose window is the larger of a floor and a fraction of the envelope, switched by its own output, delay
     - The ringing bench at 12 mV (floor, envelope rise and decay) and 100 mV (window ratio), and the lag at the nearer of the two
   * - Charge pump
     - Currents locked and tracking, leakage, park level and resistance
     - The pump's DC runs at the locked VCTRL
   * - Loop filter
     - R, C1 and C2 integrated exactly between pump events
     - ``.ac`` of VCTRL with the idle pump and the VCO input: C2 at 10 MHz, R from the C1 branch at 1 MHz, C1 from the zero
   * - VCO
     - Tuning table every 50 mV, with the locked point and its slope
     - The VCO with its real load, one deck a point
   * - Lock detector
     - C_LD charged while ERR, discharged always, clamp, precharge, Schmitt thresholds
     - The lock detector's block run

SENSE
-----

SENSE's window follows the carrier's envelope, so a top-level simulation sees ENABLE fall within about 60 ns of a pause at every amplitude, as the macro gives it. With REF standing in for SENSE, as in the model before, ENABLE fell 0.9 to 1.2 us after the pause at 1 V with 500 ns ringing (``doc/recorded.rst``).

- The envelope is a peak follower of the carrier's magnitude. It charges towards the magnitude with the attack time constant while the magnitude is above it and decays with the release time constant otherwise.
- The window is the larger of the floor and the window ratio times the envelope, and the threshold sits at half the window above or below zero, opposite to the output. SENSE's own coupling (about 1 us) passes the carrier whole, so the comparator reads the carrier itself.
- The release is the ringing bench's decay to 1/e of the amplified reading at 12 mV. The attack is found so that the model's follower rises as far in two carrier periods as that reading does (a reading above 100%, an overshoot, is taken as 99%).
- The window ratio is the bench's at 100 mV, divided by the follower's settled envelope over the peak, so the model's window on a steady carrier equals the transistors'. The floor is the window at 12 mV.
- The delay is the measured lag of SENSE's edges behind the source's zero crossings, less the model's own threshold crossing, at 12 mV for carriers below about 35 mV and at 100 mV above.

The hold bench runs the model from the locked state after the transistors and prints its ENABLE delay beside theirs (``model_enable_delay_ns``, ``model_enable_difference_ns``).
