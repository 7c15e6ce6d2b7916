// Real-number model of the WURREN-HOLD macro around its own control logic.
`timescale 1ns/1fs

module wh_limiter_model #(
  parameter real HYSTERESIS = 5e-3,     // input-referred, V
  parameter real OFFSET = 0.0,          // V
  parameter real TAU_NS = 100.0,        // AC coupling
  parameter real DELAY_NS = 1.0,
  parameter real STEP_NS = 0.1
) (
  input  real  IN,
  input  logic PD,
  output logic OUT
);

  real  coupled = 0.0;
  real  last_input = 0.0;
  real  previous, level, share;
  logic state = 1'b0;

  initial OUT = 1'b0;

  // AC COUPLING
  // y[n] = a (y[n-1] + x[n] - x[n-1]) is the exact high-pass response to a step each sample.
  always #(STEP_NS) begin
    previous = coupled;
    coupled = $exp(-STEP_NS / TAU_NS) * (coupled + IN - last_input);
    last_input = IN;

    // COMPARATOR WITH HYSTERESIS
    if (PD) begin
      coupled = 0.0;
      state = 1'b0;
      OUT <= 1'b0;
    end else begin
      level = state ? OFFSET - HYSTERESIS / 2 : OFFSET + HYSTERESIS / 2;
      if (state ? coupled < level : coupled > level) begin
        share = (level - previous) / (coupled - previous);
        state = ~state;
        // The crossing lies inside the last step, so the delay is counted from it.
        OUT <= #(DELAY_NS > (1.0 - share) * STEP_NS ? DELAY_NS - (1.0 - share) * STEP_NS : 0.0) state;
      end
    end
  end

endmodule



module wh_sense_model #(
  parameter real RATIO = 0.35,          // window over the envelope
  parameter real FLOOR = 4e-3,          // smallest window, V
  parameter real ATTACK_NS = 50.0,
  parameter real RELEASE_NS = 500.0,
  parameter real DELAY_NS = 5.0,
  parameter real STEP_NS = 0.1
) (
  input  real  IN,
  input  logic PD,
  output logic OUT
);

  // SENSE's own coupling (about 1 us) passes the carrier whole, so the comparator sees IN itself.
  real  envelope = 0.0;
  real  previous = 0.0;
  real  magnitude, window, level, share;
  logic state = 1'b0;

  initial OUT = 1'b0;

  always #(STEP_NS) begin
    if (PD) begin
      envelope = 0.0;
      state = 1'b0;
      OUT <= 1'b0;
    end else begin
      // PEAK FOLLOWER
      magnitude = IN < 0.0 ? -IN : IN;
      if (magnitude > envelope) envelope = envelope + (magnitude - envelope) * (1.0 - $exp(-STEP_NS / ATTACK_NS));
      else envelope = envelope * $exp(-STEP_NS / RELEASE_NS);

      // WINDOW SWITCHED BY THE OUTPUT
      window = RATIO * envelope > FLOOR ? RATIO * envelope : FLOOR;
      level = state ? -window / 2 : window / 2;
      if (state ? IN < level : IN > level) begin
        share = (level - previous) / (IN - previous);
        state = ~state;
        OUT <= #(DELAY_NS > (1.0 - share) * STEP_NS ? DELAY_NS - (1.0 - share) * STEP_NS : 0.0) state;
      end
    end
    previous = IN;
  end

endmodule

module wurren_hold_model (
  input  real  RFIN,      // carrier at the pin, V
  input  logic PD,
  output logic CLKOUT,
  output logic LOCKD,
  output logic ENABLE
);

  `include "wurren_hold_params.svh"

  localparam real STEP_NS = 0.1;

  logic ref_clock, sense, ck, up, dn, err, relock, park;

  // LIMITER
  wh_limiter_model #(
    .HYSTERESIS(LIMITER_HYSTERESIS), .OFFSET(LIMITER_OFFSET), .TAU_NS(LIMITER_TAU_NS),
    .DELAY_NS(LIMITER_DELAY_NS), .STEP_NS(STEP_NS)
  ) limiter (.IN(RFIN), .PD(PD), .OUT(ref_clock));

  // SENSE
  wh_sense_model #(
    .RATIO(SENSE_RATIO), .FLOOR(SENSE_FLOOR), .ATTACK_NS(SENSE_ATTACK_NS), .RELEASE_NS(SENSE_RELEASE_NS),
    .DELAY_NS(SENSE_DELAY_NS), .STEP_NS(STEP_NS)
  ) pause_sense (.IN(RFIN), .PD(PD), .OUT(sense));

  // CONTROL LOGIC
  wh_control control (
    .CK(ck), .LOCKD(LOCKD), .PD(PD), .REF(ref_clock), .SENSE(sense), .CLKOUT(CLKOUT), .DN(dn),
    .ENABLE(ENABLE), .ERR(err), .PARK(park), .RELOCK(relock), .UP(up)
  );

  // CHARGE PUMP
  // The pump sources Iup while UP and sinks Idn while DN, both larger while LOCKD is low.
  // During PD or PARK the divider pulls VCTRL to PARK_V through PARK_R instead.
  real pump_current = 0.0;                  // A into VCTRL, held since filter_time
  real filter_time = 0.0;                   // ns

  function automatic real pump(input real volts);
    real source, sink;
    if (PD || park) return (PARK_V - volts) / PARK_R;
    source = up ? (LOCKD ? UP_LOCKED : UP_TRACKING) : 0.0;
    sink   = dn ? (LOCKD ? DOWN_LOCKED : DOWN_TRACKING) : 0.0;
    // The pump's sources run out of headroom near the rails.
    if (volts > VDD - 0.1) source = 0.0;
    if (volts < 0.1) sink = 0.0;
    return source - sink - LEAKAGE;
  endfunction

  // LOOP FILTER
  // With Q = C1 VC1 + C2 VCTRL and D = VCTRL - VC1, a constant current I gives
  //   dQ/dt = I,   dD/dt = I / C2 - D / (R Cs),   Cs = C1 C2 / (C1 + C2),
  // which is integrated exactly between events.
  localparam real SERIES_C = FILTER_C1 * FILTER_C2 / (FILTER_C1 + FILTER_C2);
  localparam real FILTER_TAU = FILTER_R * SERIES_C;

  real vctrl = PARK_V;
  real vc1 = PARK_V;
  real charge = (FILTER_C1 + FILTER_C2) * PARK_V;
  real difference = 0.0;

  task automatic preset_vctrl(input real volts);
    vctrl = volts;
    vc1 = volts;
    charge = (FILTER_C1 + FILTER_C2) * volts;
    difference = 0.0;
    filter_time = $realtime;
    pump_current = pump(vctrl);
  endtask

  task automatic advance_filter;
    real span, settled;
    span = ($realtime - filter_time) * 1e-9;
    if (span > 0.0) begin
      settled = pump_current * FILTER_R * FILTER_C1 / (FILTER_C1 + FILTER_C2);
      charge = charge + pump_current * span;
      difference = settled + (difference - settled) * $exp(-span / FILTER_TAU);
      vc1 = (charge - FILTER_C2 * difference) / (FILTER_C1 + FILTER_C2);
      vctrl = vc1 + difference;
    end
    filter_time = $realtime;
    pump_current = pump(vctrl);
  endtask

  always @(up or dn or LOCKD or PD or park) advance_filter();
  always #(STEP_NS) advance_filter();

  // VCO
  // Frequency from the tuning table measured on transistors, flat beyond its ends.
  // CK rises at phase 1/2 and falls at phase 1; each edge is placed inside its step.
  real phase = 0.0;
  real frequency, next_phase;
  int  segment = 0;

  function automatic real vco_hz(input real volts);
    if (volts <= tuning_volts(0)) return tuning_hz(0);
    if (volts >= tuning_volts(TUNING_POINTS - 1)) return tuning_hz(TUNING_POINTS - 1);
    while (segment > 0 && volts < tuning_volts(segment)) segment--;
    while (segment < TUNING_POINTS - 2 && volts >= tuning_volts(segment + 1)) segment++;
    return tuning_hz(segment) + (tuning_hz(segment + 1) - tuning_hz(segment))
         * (volts - tuning_volts(segment)) / (tuning_volts(segment + 1) - tuning_volts(segment));
  endfunction

  initial ck = 1'b0;

  always #(STEP_NS) begin
    if (PD) begin
      phase = 0.0;
      ck <= 1'b0;
    end else begin
      frequency = vco_hz(vctrl) * 1e-9;     // cycles per ns
      next_phase = phase + frequency * STEP_NS;
      if (phase < 0.5 && next_phase >= 0.5) ck <= #((0.5 - phase) / frequency) 1'b1;
      if (next_phase >= 1.0) begin
        ck <= #((1.0 - phase) / frequency) 1'b0;
        next_phase = next_phase - 1.0;
      end
      phase = next_phase;
    end
  end

  // LOCK DETECTOR
  // C_LD charges while ERR and always discharges by LOCK_DISCHARGE. The charge is
  // LOCK_CHARGE_TRACKING until lock is declared and LOCK_CHARGE after, so lock needs an ERR duty
  // below LOCK_DISCHARGE / LOCK_CHARGE_TRACKING and is lost only above LOCK_DISCHARGE / LOCK_CHARGE.
  // The clamp sinks LOCK_CLAMP_CURRENT at LOCK_CLAMP_V, e-fold per LOCK_CLAMP_SLOPE_V, so C_LD rests
  // near the precharge level while tracking. PD or RELOCK precharges it. The Schmitt output
  // declares lock below LOCK_THRESHOLD_V and drops it above UNLOCK_THRESHOLD_V.
  real  cld = LOCK_PRECHARGE_V;
  real  cld_current = 0.0;
  real  cld_time = 0.0;
  logic below_threshold = 1'b0;

  task automatic advance_lock;
    real span;
    span = ($realtime - cld_time) * 1e-9;
    if (span > 0.0) cld = cld + cld_current * span / LOCK_C;
    if (cld < 0.0) cld = 0.0;
    if (PD || relock) cld = LOCK_PRECHARGE_V;
    cld_time = $realtime;
    if (cld < LOCK_THRESHOLD_V) below_threshold = 1'b1;
    else if (cld > UNLOCK_THRESHOLD_V) below_threshold = 1'b0;
    cld_current = (err ? (below_threshold ? LOCK_CHARGE : LOCK_CHARGE_TRACKING) : 0.0) - LOCK_DISCHARGE
                - LOCK_CLAMP_CURRENT * $exp((cld - LOCK_CLAMP_V) / LOCK_CLAMP_SLOPE_V);
  endtask

  always @(err or relock or PD) advance_lock();
  always #(STEP_NS) advance_lock();

  assign LOCKD = below_threshold & ~PD & ~relock;

endmodule
