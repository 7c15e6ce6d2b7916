// Scenario bench of the real-number model: PD, field and pause times from plusargs, edges to a log.
`timescale 1ns/1fs

module wurren_hold_model_tb;

  localparam real CARRIER_HZ = 13.56e6;
  localparam real RINGING_HZ = 13.97e6;
  localparam real RINGING_SHARE = 0.10;
  localparam real RINGING_TAU_NS = 100.0;
  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 0.1;
  localparam real NEVER = 1e12;

  real   amplitude = 0.0;
  real   field_on = NEVER, field_off = NEVER, field_back = NEVER;
  real   pause_start = NEVER, pause_end = NEVER;
  real   pd_from = 0.0, pd_until = 0.0;
  real   stop_ns = 0.0, vctrl_start = -1.0, after_lock = NEVER, lock_margin = 20e3;
  string log_path;
  int    log_file;

  real  rfin = 0.0;
  logic pd = 1'b0;
  logic clkout, lockd, enable;

  wurren_hold_model dut (.RFIN(rfin), .PD(pd), .CLKOUT(clkout), .LOCKD(lockd), .ENABLE(enable));

  // SCENARIO
  initial begin
    if (!$value$plusargs("log=%s", log_path) || !$value$plusargs("stop_ns=%f", stop_ns)) begin
      $display("model bench: +log and +stop_ns are needed");
      $fatal(1);
    end
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("field_on_ns=%f", field_on));
    void'($value$plusargs("field_off_ns=%f", field_off));
    void'($value$plusargs("field_back_ns=%f", field_back));
    void'($value$plusargs("pause_start_ns=%f", pause_start));
    void'($value$plusargs("pause_end_ns=%f", pause_end));
    void'($value$plusargs("pd_from_ns=%f", pd_from));
    void'($value$plusargs("pd_until_ns=%f", pd_until));
    void'($value$plusargs("vctrl=%f", vctrl_start));
    void'($value$plusargs("finish_after_lock_from_ns=%f", after_lock));
    log_file = $fopen(log_path, "w");
    if (log_file == 0) begin
      $display("model bench: cannot write %s", log_path);
      $fatal(1);
    end
    if (vctrl_start >= 0.0) dut.preset_vctrl(vctrl_start);
    #(stop_ns);
    $fdisplay(log_file, "end %.6f 0", $realtime);
    $fclose(log_file);
    $finish;
  end

  // POWER-DOWN
  always #(STEP_NS) pd = $realtime >= pd_from && $realtime < pd_until;

  // CARRIER
  // The field starts at field_on, may leave at field_off and come back at field_back.
  // A pause starts at a falling zero crossing. At each pause edge the tank rings at 13.97 MHz,
  // starting in phase with the carrier.
  function automatic real ringing(input real now, input real onset, input real start);
    real age;
    if (now < onset) return 0.0;
    age = now - onset;
    return RINGING_SHARE * amplitude * $exp(-age / RINGING_TAU_NS)
         * $sin(2 * PI * (RINGING_HZ * age + CARRIER_HZ * (onset - start)) * 1e-9);
  endfunction

  function automatic real carrier(input real now);
    real start;
    if (now < field_on || (now >= field_off && now < field_back)) return 0.0;
    start = now >= field_back ? field_back : field_on;
    carrier = (now >= pause_start && now < pause_end) ? 0.0
            : amplitude * $sin(2 * PI * CARRIER_HZ * (now - start) * 1e-9);
    carrier = carrier + ringing(now, pause_start, start) + ringing(now, pause_end, start);
  endfunction

  always #(STEP_NS) rfin = carrier($realtime);

  // EVENT LOG
  always @(clkout) $fdisplay(log_file, "clkout %.6f %0d", $realtime, clkout);
  always @(lockd)  $fdisplay(log_file, "lockd %.6f %0d", $realtime, lockd);
  always @(enable) $fdisplay(log_file, "enable %.6f %0d", $realtime, enable);
  always @(dut.ref_clock) $fdisplay(log_file, "ref %.6f %0d", $realtime, dut.ref_clock);
  always @(dut.sense) $fdisplay(log_file, "sense %.6f %0d", $realtime, dut.sense);
  always #(100.0) $fdisplay(log_file, "vctrl %.6f %.9f %.9f", $realtime, dut.vctrl, dut.vc1);

  // EARLY FINISH
  always @(posedge lockd) if ($realtime > after_lock) begin
    #(lock_margin);
    $fdisplay(log_file, "end %.6f 0", $realtime);
    $fclose(log_file);
    $finish;
  end

endmodule
