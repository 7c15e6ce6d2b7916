// Divider, phase-frequency detector and sampled pause detection of the WURREN-HOLD loop.
module wh_control (
  input  logic CK,      // VCO, 27.12 MHz
  input  logic LOCKD,   // lock detector, asynchronous
  input  logic PD,      // power-down, asynchronous
  input  logic REF,     // limited carrier, asynchronous
  input  logic SENSE,   // pause comparator, asynchronous
  output logic CLKOUT,  // 13.56 MHz, also the PFD feedback
  output logic DN,
  output logic ENABLE,
  output logic ERR,
  output logic PARK,
  output logic RELOCK,
  output logic UP
);

  localparam int QUIET_PAIRS = 8;       // pair periods without a REF edge that mean no carrier
  localparam int EDGE_WINDOW = 3;       // pair periods in which a second REF edge confirms the carrier
  localparam int PAIRS_TO_ENABLE = 8;
  localparam int FROZEN_PAIRS = 64;     // pair periods of ENABLE low before RELOCK, 127 or 128 CK cycles

  // DIVIDER
  always_ff @(posedge CK or posedge PD)
    if (PD) CLKOUT <= 1'b0;
    else    CLKOUT <= ~CLKOUT;

  // PHASE-FREQUENCY DETECTOR
  // The clear is held by a C-element until both flip-flops read low, so its width is set by
  // the slower flip-flop and not by the first to clear. A majority gate with its output fed
  // back to one input is the C-element. The C-element, the reset gate and the two flip-flops
  // are kit cells in the gate netlist, because synthesis would break up the loop and the
  // flow would time it away, and the reset-width bench probes them by name.
  logic pfd_hold, pfd_reset_n;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__maj3_1  pfd_hold_gate  (.A(UP), .B(DN), .C(pfd_hold), .X(pfd_hold));
  sky130_fd_sc_hd__nor3b_1 pfd_reset_gate (.A(PD), .B(pfd_hold), .C_N(ENABLE), .Y(pfd_reset_n));
  sky130_fd_sc_hd__dfrtp_1 pfd_up_flop    (.CLK(REF), .D(1'b1), .RESET_B(pfd_reset_n), .Q(UP));
  sky130_fd_sc_hd__dfrtp_1 pfd_down_flop  (.CLK(CLKOUT), .D(1'b1), .RESET_B(pfd_reset_n), .Q(DN));
`else
  assign pfd_hold    = (UP & DN) | (pfd_hold & (UP | DN));
  assign pfd_reset_n = ~(PD | pfd_hold | ~ENABLE);

  always_ff @(posedge REF or negedge pfd_reset_n)
    if (!pfd_reset_n) UP <= 1'b0;
    else              UP <= 1'b1;

  always_ff @(posedge CLKOUT or negedge pfd_reset_n)
    if (!pfd_reset_n) DN <= 1'b0;
    else              DN <= 1'b1;
`endif

  assign ERR = UP ^ DN;

  // PAIR PERIODS
  // A pair is the sample taken while CLKOUT is high and the next one. Registered, it closes
  // one CK cycle later, when CLKOUT is high again. The counts below advance once a pair.
  logic pair_closes;
  assign pair_closes = CLKOUT;

  // REF EDGE DETECTION
  // A toggle on REF crosses into the CK domain, so an edge is seen even when REF is
  // faster than the sampling and no edge is lost to a short pulse.
  logic ref_toggle, toggle_sync, toggle_seen;
  logic ref_edge;

  always_ff @(posedge REF or posedge PD)
    if (PD) ref_toggle <= 1'b0;
    else    ref_toggle <= ~ref_toggle;

  always_ff @(negedge CK or posedge PD)
    if (PD) {toggle_sync, toggle_seen} <= 2'b00;
    else    {toggle_sync, toggle_seen} <= {ref_toggle, toggle_sync};

  assign ref_edge = toggle_sync ^ toggle_seen;

  // NO-CARRIER COUNT
  // Counts pair periods since the last REF edge, and QUIET_PAIRS of them (15 or 16 CK cycles)
  // mean no carrier. A lone edge after that only opens a window of EDGE_WINDOW pair periods,
  // and the carrier counts as back when a second edge falls inside it, so one spurious edge
  // never enables the pump.
  localparam logic [3:0] QUIET = 4'(QUIET_PAIRS);
  localparam logic [3:0] LONE_EDGE_END = 4'(QUIET_PAIRS + EDGE_WINDOW);

  logic [3:0] quiet_count, quiet_next;
  logic       no_carrier, no_carrier_next;

  always_comb
    if (ref_edge)                          quiet_next = quiet_count == QUIET ? QUIET + 4'd1 : 4'd0;
    else if (!pair_closes)                 quiet_next = quiet_count;
    else if (quiet_count == LONE_EDGE_END) quiet_next = QUIET;
    else if (quiet_count == QUIET)         quiet_next = QUIET;
    else                                   quiet_next = quiet_count + 4'd1;

  always_ff @(negedge CK or posedge PD)
    if (PD) quiet_count <= QUIET;
    else    quiet_count <= quiet_next;

  assign no_carrier      = quiet_count >= QUIET;
  assign no_carrier_next = quiet_next >= QUIET;

  // LOCKD SYNCHRONISER
  logic lockd_sync;

  always_ff @(negedge CK or posedge PD)
    if (PD) lockd_sync <= 1'b0;
    else    lockd_sync <= LOCKD;

  // PAUSE SAMPLER
  // SENSE follows REF's edges by 3 ns on a 1 V carrier to 27 ns in a card reply's dip at
  // 10 mV, a spread wider than half a CK period, so no one CK edge stays clear of its edges.
  // SENSE is therefore registered once on each CK edge, in one flip-flop per edge, and
  // every decision reads the registered samples. The falling-edge samples come a quarter
  // carrier period after the locked REF rises and the rising-edge samples at them, so one
  // of the two streams keeps clear of SENSE's edges as long as SENSE stays high and low for
  // more than half a CK period each. Two samples count as equal only when both streams'
  // last two are, so the carrier counts as present while either stream alternates.
  logic       sample, last_sample, rise_sample, last_rise_sample;
  logic       samples_equal, pair_valid;
  logic [2:0] valid_pairs;

  always_ff @(negedge CK or posedge PD)
    if (PD) {sample, last_sample} <= 2'b00;
    else    {sample, last_sample} <= {SENSE, sample};

  always_ff @(posedge CK or posedge PD)
    if (PD) {rise_sample, last_rise_sample} <= 2'b00;
    else    {rise_sample, last_rise_sample} <= {SENSE, rise_sample};

  assign samples_equal = sample == last_sample && rise_sample == last_rise_sample;
  assign pair_valid    = pair_closes & ~samples_equal;

  always_ff @(negedge CK or posedge PD)
    if (PD)                                 valid_pairs <= '0;
    else if (ENABLE)                        valid_pairs <= '0;
    else if (pair_closes && !pair_valid)    valid_pairs <= '0;
    else if (pair_valid && valid_pairs != 3'(PAIRS_TO_ENABLE - 1)) valid_pairs <= valid_pairs + 3'd1;

  // ENABLE
  logic enable_next;

  always_comb
    if (no_carrier)       enable_next = 1'b0;
    else if (!lockd_sync) enable_next = 1'b1;
    else if (ENABLE)      enable_next = ~samples_equal;
    else                  enable_next = pair_valid && valid_pairs == 3'(PAIRS_TO_ENABLE - 1);

  always_ff @(negedge CK or posedge PD)
    if (PD) ENABLE <= 1'b0;
    else    ENABLE <= enable_next;

  // RELOCK AND PARK
  // The freeze is counted in pair periods, one bit fewer than in CK cycles. RELOCK is a
  // level: it holds the lock detector cleared from power-down, and again after a long
  // freeze, until ENABLE rises, so LOCKD cannot rise on a frozen pump with no carrier.
  logic [5:0] frozen_count;
  logic       frozen_long;

  assign frozen_long = frozen_count == 6'(FROZEN_PAIRS - 1) && pair_closes;

  always_ff @(negedge CK or posedge PD)
    if (PD)                                 frozen_count <= '0;
    else if (ENABLE)                        frozen_count <= '0;
    else if (pair_closes && frozen_count != 6'(FROZEN_PAIRS - 1)) frozen_count <= frozen_count + 6'd1;

  always_ff @(negedge CK or posedge PD)
    if (PD)                RELOCK <= 1'b1;
    else if (enable_next)  RELOCK <= 1'b0;
    else if (frozen_long)  RELOCK <= 1'b1;

  // PARK follows the no-carrier state, so it too ignores a lone REF edge.
  always_ff @(negedge CK or posedge PD)
    if (PD)               PARK <= 1'b0;
    else if (!no_carrier_next) PARK <= 1'b0;
    else if (frozen_long) PARK <= 1'b1;

endmodule
