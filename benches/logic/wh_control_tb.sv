`timescale 1ns / 1ps
// Self-checking testbench of the control logic against a carrier and VCO with pauses.
module wh_control_tb;

  localparam real CK_HALF = 18.4366;   // 27.12 MHz
  localparam real REF_HALF = 36.8732;  // 13.56 MHz
  localparam real RING_HALF = 35.7910; // 13.97 MHz tank ringing
  localparam real CARRIER_PERIOD = 2.0 * REF_HALF;
  localparam real CK_PERIOD = 2.0 * CK_HALF;

  logic CK = 1'b0, LOCKD = 1'b0, PD = 1'b0, REF = 1'b0, SENSE = 1'b0;
  wire  CLKOUT, DN, ENABLE, ERR, PARK, RELOCK, UP;

  wh_control dut (.*);

  int   failures = 0;
  int   unknown_outputs = 0;
  bit   carrier_on = 1'b0;
  bit   sense_follows = 1'b1;          // SENSE is a copy of REF unless a case drives it
  bit   sense_lagged = 1'b0;           // SENSE follows REF's rises and falls by these delays
  real  rise_delay = 0.0, fall_delay = 0.0;
  real  ck_half = CK_HALF;

  always #(ck_half) CK = ~CK;

  // The carrier toggles REF every half period while it is on, and holds REF during a pause.
  initial begin
    @(negedge PD);
    forever begin
      #(REF_HALF);
      if (carrier_on) REF = ~REF;
    end
  end

  always @(REF) if (sense_follows) SENSE = REF;
  always @(REF) if (sense_lagged) SENSE <= #(REF ? rise_delay : fall_delay) REF;

  realtime last_ck_rise = 0;
  always @(posedge CK) last_ck_rise = $realtime;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // CHECKERS
  realtime enable_fall = 0, enable_rise = 0;
  int      enable_rises = 0;
  always @(negedge ENABLE) enable_fall = $realtime;
  always @(posedge ENABLE) begin
    enable_rise = $realtime;
    enable_rises++;
  end

  int pump_while_frozen = 0;
  always @(posedge UP or posedge DN) if (!ENABLE) pump_while_frozen++;

  realtime sense_toggle = 0;
  logic    sense_level;
  always @(SENSE) if (!sense_follows) sense_toggle = $realtime;

  int pump_pulses = 0;
  always @(posedge UP or posedge DN) pump_pulses++;

  // REF edges wait for a CK half cycle after the REF timer, so carrier_on changes between edges.
  task automatic wait_carrier_periods(input int periods);
    #(periods * CARRIER_PERIOD);
  endtask

  task automatic start_carrier_aligned;
    // REF's timer runs from PD's first release and keeps its phase to CK throughout, so the
    // carrier starts on REF's first timed edge after CLKOUT falls.
    @(posedge CLKOUT);
    #(REF_HALF - 0.2);
    carrier_on = 1'b1;
  endtask

  // Stops the carrier so that the next falling edge of REF, at the returned time, is missing.
  task automatic stop_carrier_before_fall(output realtime first_missing);
    wait (REF == 1'b1);
    #(REF_HALF / 2);
    carrier_on = 1'b0;
    first_missing = $realtime + REF_HALF / 2;
  endtask

  realtime pause_start, carrier_back;
  realtime first_edge, last_edge;

  initial begin
    // RESET
    // PD rises after time zero, so the asynchronous resets see an edge.
    #1 PD = 1'b1;
    #100;
    PD = 1'b0;
    #5;
    begin : unknown
      logic [6:0] outputs;
      outputs = {CLKOUT, DN, ENABLE, ERR, PARK, RELOCK, UP};
      for (int bit_index = 0; bit_index < 7; bit_index++)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown_outputs++;
    end
    check(!ENABLE && RELOCK && !UP && !DN && !PARK, "outputs after power-down");

    // DIVIDER
    @(posedge CLKOUT) first_edge = $realtime;
    repeat (10) @(posedge CLKOUT);
    last_edge = $realtime;
    check((last_edge - first_edge) > 10 * 4 * CK_HALF - 0.1 && (last_edge - first_edge) < 10 * 4 * CK_HALF + 0.1,
          "CLKOUT is CK halved");

    // NO CARRIER AFTER POWER-DOWN
    #(6000);
    check(!ENABLE && RELOCK, "no carrier keeps ENABLE low and RELOCK high");
    check(PARK, "a long absence of carrier parks VCTRL");
    check(pump_while_frozen == 0, "no pumping without carrier");

    // ACQUISITION WITH LOCKD LOW
    start_carrier_aligned();
    wait_carrier_periods(3);
    check(ENABLE, "carrier with LOCKD low raises ENABLE within three periods");
    check(!PARK && !RELOCK, "carrier releases PARK and RELOCK");
    #(2000);
    LOCKD = 1'b1;
    #(2000);
    check(ENABLE, "ENABLE stays high on a locked carrier");

    // PAUSE
    // Two equal samples, then one register: ENABLE falls a CK period and a half after
    // the first missing edge.
    stop_carrier_before_fall(pause_start);
    #(3000 - REF_HALF);
    check(enable_fall > pause_start && enable_fall - pause_start < 60.0, "ENABLE falls within 60 ns of the pause");
    check(!RELOCK, "a 3 us pause does not raise RELOCK");
    carrier_on = 1'b1;
    carrier_back = $realtime;
    wait_carrier_periods(12);
    check(ENABLE, "ENABLE returns within 12 periods of the carrier");
    check(pump_while_frozen == 0, "no pumping while frozen");

    // SENSE PHASE ACROSS THE CK FALLING EDGE
    // REF stays locked while SENSE toggles at a set offset from every CK falling edge, then
    // stops. Whichever side of the edge the sample lands, the samples alternate, so ENABLE
    // rises after eight valid pairs and holds. It falls one register after the second equal
    // sample: on the third CK falling edge after SENSE's last toggle, or the fourth when that
    // toggle coincides with a falling edge.
    begin : sweep
      real     offsets[7];
      realtime previous_fall, settled, delay;
      offsets = '{-1.0, -0.2, -0.01, 0.0, 0.01, 0.2, 1.0};
      foreach (offsets[index]) begin
        sense_follows = 1'b0;
        sense_level = SENSE;
        @(negedge CK) previous_fall = $realtime;
        for (int cycle = 0; cycle < 40; cycle++) begin
          // The toggle is due one measured CK period plus the offset after this edge.
          @(negedge CK);
          sense_level = ~sense_level;
          SENSE <= #($realtime - previous_fall + offsets[index]) sense_level;
          previous_fall = $realtime;
          if (cycle == 20) settled = $realtime;
        end
        #(2 * CK_PERIOD);
        check(ENABLE && enable_fall < settled,
              $sformatf("ENABLE rises and holds while SENSE toggles %.2f ns from CK falling", offsets[index]));
        #(4 * CK_PERIOD);
        delay = enable_fall - sense_toggle;
        check(delay > 2 * CK_PERIOD - 0.005 && delay < 3 * CK_PERIOD + 0.005,
              $sformatf("ENABLE falls %.2f ns after SENSE stops %.2f ns from CK falling", delay, offsets[index]));
        sense_follows = 1'b1;
        SENSE = REF;
        wait_carrier_periods(12);
        check(ENABLE, $sformatf("ENABLE returns after SENSE follows REF again (offset %.2f ns)", offsets[index]));
      end
    end

    // SENSE LAG BEHIND REF
    // In the circuit SENSE follows REF's edges by 3 ns on a 1 V carrier to 27 ns in a card
    // reply's dip at 10 mV, and in a dip its fall lags more than its rise. The lags below are
    // taken from where a locked loop leaves REF's edges, 0.2 ns before CK rises, so 18.64 ns
    // puts SENSE's edges on CK's falling edges; this bench's REF edges come elsewhere, and
    // SENSE's delay behind them is worked out from CK. At every lag ENABLE rises and holds on
    // the carrier, and falls two to three CK periods after SENSE's last edge in a pause. The
    // skewed cases hold one stream's samples equal: SENSE high across two falling edges (rise
    // 14.64, fall 22.64 ns, as in the dip) or across two rising edges (rise 0, fall 0.6 ns),
    // and only the other stream keeps ENABLE high. The last case is the widest split measured
    // in a dip (10 mV, ss_cold).
    begin : lag
      real     rise_lags[13], fall_lags[13], rise_lag, fall_lag;
      realtime settled, delay, ref_from_ck;
      @(posedge REF) ref_from_ck = $realtime - last_ck_rise;
      rise_lags = '{0.0, 3.0, 9.4, 18.0, 18.64, 18.7, 25.0, 27.0, 30.0, 36.0, 14.64, 0.0, 10.4};
      fall_lags = '{0.0, 3.0, 9.4, 18.0, 18.64, 18.7, 25.0, 27.0, 30.0, 36.0, 22.64, 0.6, 27.0};
      foreach (rise_lags[index]) begin
        rise_lag = rise_lags[index];
        fall_lag = fall_lags[index];
        rise_delay = rise_lag - 0.2 - ref_from_ck;
        fall_delay = fall_lag - 0.2 - ref_from_ck;
        if (rise_delay < 0) rise_delay += CK_PERIOD;
        if (fall_delay < 0) fall_delay += CK_PERIOD;
        sense_follows = 1'b0;
        sense_lagged = 1'b1;
        wait_carrier_periods(12);
        settled = $realtime;
        wait_carrier_periods(40);
        check(ENABLE && enable_fall < settled,
              $sformatf("ENABLE rises and holds with SENSE %.2f/%.2f ns behind REF", rise_lag, fall_lag));
        stop_carrier_before_fall(pause_start);
        #(500);
        delay = enable_fall - sense_toggle;
        check(!ENABLE && delay > 2 * CK_PERIOD - 0.005 && delay < 3 * CK_PERIOD + 0.005,
              $sformatf("ENABLE falls %.2f ns after SENSE's last edge %.2f/%.2f ns behind REF", delay, rise_lag, fall_lag));
        carrier_on = 1'b1;
        wait_carrier_periods(12);
        check(ENABLE, $sformatf("ENABLE returns with SENSE %.2f/%.2f ns behind REF", rise_lag, fall_lag));
        sense_lagged = 1'b0;
        #(40);
        sense_follows = 1'b1;
        SENSE = REF;
        wait_carrier_periods(12);
      end
    end

    // PAUSE WITH IN-PHASE RINGING
    // The tank rings on at 13.97 MHz after the envelope drops. SENSE's window follows the
    // envelope, so it toggles twice more, and REF's fixed window six times. ENABLE falls on
    // SENSE's samples and does not rise again before the carrier returns.
    begin : ringing
      int      rises_before;
      realtime sense_last;
      stop_carrier_before_fall(pause_start);
      sense_follows = 1'b0;
      #(REF_HALF / 2);
      for (int edge_index = 0; edge_index < 6; edge_index++) begin
        REF = ~REF;
        if (edge_index < 2) begin
          SENSE = REF;
          sense_last = $realtime;
        end
        #(RING_HALF);
      end
      check(!ENABLE && enable_fall - sense_last > 2 * CK_PERIOD - 1.0 && enable_fall - sense_last < 3 * CK_PERIOD + 1.0,
            $sformatf("ENABLE falls %.1f ns after SENSE's last ringing edge", enable_fall - sense_last));
      rises_before = enable_rises;
      #(3000 - 6 * RING_HALF);
      check(enable_rises == rises_before, "no early ENABLE rise after ringing");
      sense_follows = 1'b1;
      SENSE = REF;
      carrier_on = 1'b1;
      wait_carrier_periods(12);
      check(ENABLE, "ENABLE returns after a pause with ringing");
    end

    // BURSTS INSIDE A PAUSE
    // Two bursts of at most five valid pairs, with equal samples between them, must not add
    // up to the eight in a row that raise ENABLE.
    begin : bursts
      int rises_before;
      stop_carrier_before_fall(pause_start);
      #(500);
      check(!ENABLE, "ENABLE low before the bursts");
      rises_before = enable_rises;
      repeat (2) begin
        carrier_on = 1'b1;
        wait_carrier_periods(5);
        carrier_on = 1'b0;
        #(12 * CK_PERIOD);
      end
      #(3000 - 500 - 2 * (5 * CARRIER_PERIOD + 12 * CK_PERIOD));
      check(enable_rises == rises_before, "no early ENABLE rise on bursts inside a pause");
      carrier_on = 1'b1;
      wait_carrier_periods(12);
      check(ENABLE, "ENABLE returns after a pause with bursts");
      check(pump_while_frozen == 0, "no pumping while frozen");
    end

    // FIELD GONE FOR 50 US, A LONE REF EDGE, BACK AT 90 DEGREES
    // One spurious REF pulse in a long absence is no carrier: ENABLE stays low, the pump
    // stays off and VCTRL stays parked.
    wait (REF == 1'b1);
    #(REF_HALF / 2);
    carrier_on = 1'b0;
    #(10000);
    check(!ENABLE && RELOCK && PARK, "a long absence raises RELOCK and PARK");
    LOCKD = 1'b0;                        // the lock detector is cleared by RELOCK
    #(15000);
    begin : lone_edge
      int rises_before, pulses_before;
      rises_before = enable_rises;
      pulses_before = pump_pulses;
      REF = ~REF;
      #(20);
      REF = ~REF;
      #(2000);
      check(enable_rises == rises_before && pump_pulses == pulses_before, "a lone REF edge enables no pumping");
      check(PARK && RELOCK, "a lone REF edge keeps PARK and RELOCK");
    end
    #(23000);
    check(pump_while_frozen == 0, "no pumping during a long absence");
    #(REF_HALF / 2);
    carrier_on = 1'b1;
    wait_carrier_periods(3);
    check(ENABLE && !PARK, "the carrier is tracked again after a long absence");
    #(3000);
    check(!RELOCK, "RELOCK falls once ENABLE is high");

    // POWER-DOWN WHILE RUNNING
    // PD comes at an arbitrary moment while tracking, and the field goes with it. Every
    // register resets, and after PD no carrier means no pumping.
    begin : power_down
      int rises_before, pulses_before;
      #(7.3);
      PD = 1'b1;
      carrier_on = 1'b0;
      LOCKD = 1'b0;
      #(200);
      check(!UP && !DN && !CLKOUT && !ENABLE && RELOCK && !PARK, "every output reset while PD is high");
      rises_before = enable_rises;
      pulses_before = pump_pulses;
      PD = 1'b0;
      #(2000);
      check(enable_rises == rises_before && pump_pulses == pulses_before && RELOCK && !PARK,
            "no carrier after PD keeps the pump off");
      start_carrier_aligned();
      wait_carrier_periods(3);
      check(ENABLE, "carrier after PD raises ENABLE with LOCKD low");
    end

    // PHASE DETECTOR SENSE
    begin : sense
      int up_first = 0, dn_first = 0;
      repeat (20) begin
        @(posedge UP or posedge DN);
        if (UP && !DN) up_first++;
        else if (DN && !UP) dn_first++;
      end
      check(up_first > 0 || dn_first > 0, "the PFD pulses while tracking");
    end

    // SLOW VCO: CK 5% low, REF leads, UP must win
    ck_half = CK_HALF * 1.05;
    begin : slow
      realtime up_time, moment;
      up_time = 0;
      #(500);
      repeat (20) begin
        @(posedge UP) moment = $realtime;
        @(negedge UP) up_time += $realtime - moment;
      end
      check(up_time > 20 * 1.0, "a slow VCO gives wide UP pulses");
    end
    ck_half = CK_HALF;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(400000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
