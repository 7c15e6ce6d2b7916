`timescale 1ns / 1ps
// Self-checking testbench of the control logic against a carrier and VCO with pauses.
module wh_control_tb;

  localparam real CK_HALF = 18.4366;   // 27.12 MHz
  localparam real REF_HALF = 36.8732;  // 13.56 MHz
  localparam real CARRIER_PERIOD = 2.0 * REF_HALF;

  logic CK = 1'b0, LOCKD = 1'b0, PD = 1'b0, REF = 1'b0;
  wire  CLKOUT, DN, ENABLE, ERR, PARK, RELOCK, UP;

  wh_control dut (.*);

  int   failures = 0;
  int   unknown_outputs = 0;
  bit   carrier_on = 1'b0;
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

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // CHECKERS
  realtime enable_fall = 0;
  always @(negedge ENABLE) enable_fall = $realtime;

  int pump_while_frozen = 0;
  always @(posedge UP or posedge DN) if (!ENABLE) pump_while_frozen++;

  // REF edges wait for a CK half cycle after the REF timer, so carrier_on changes between edges.
  task automatic wait_carrier_periods(input int periods);
    #(periods * CARRIER_PERIOD);
  endtask

  task automatic start_carrier_aligned;
    // REF rises 0.2 ns after CLKOUT, as a locked loop leaves it.
    @(posedge CLKOUT);
    #(REF_HALF - 0.2);
    carrier_on = 1'b1;
  endtask

  realtime pause_start, carrier_back;
  int      clock_edges;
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
    // REF is high; the next toggle would be its fall, the first missing edge.
    wait (REF == 1'b1);
    #(REF_HALF / 2);
    carrier_on = 1'b0;
    pause_start = $realtime + REF_HALF / 2;
    #(3000 - REF_HALF / 2);
    check(enable_fall > pause_start && enable_fall - pause_start < 40.0, "ENABLE falls within 40 ns of the pause");
    check(!RELOCK, "a 3 us pause does not raise RELOCK");
    carrier_on = 1'b1;
    carrier_back = $realtime;
    wait_carrier_periods(12);
    check(ENABLE, "ENABLE returns within 12 periods of the carrier");
    check(pump_while_frozen == 0, "no pumping while frozen");

    // FIELD GONE FOR 50 US, BACK AT 90 DEGREES
    wait (REF == 1'b1);
    #(REF_HALF / 2);
    carrier_on = 1'b0;
    #(50000);
    check(!ENABLE && RELOCK && PARK, "a long absence raises RELOCK and PARK");
    check(pump_while_frozen == 0, "no pumping during a long absence");
    LOCKD = 1'b0;                        // the lock detector is cleared by RELOCK
    #(REF_HALF / 2);
    carrier_on = 1'b1;
    wait_carrier_periods(3);
    check(ENABLE && !PARK, "the carrier is tracked again after a long absence");
    #(3000);
    check(!RELOCK, "RELOCK falls once ENABLE is high");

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
    #(200000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
