// Divider, phase-frequency detector and sampled pause detection of the WURREN-HOLD loop.
module wh_control (
  input  logic CK,      // VCO, 27.12 MHz
  input  logic LOCKD,   // lock detector, asynchronous
  input  logic PD,      // power-down, asynchronous
  input  logic REF,     // limited carrier, asynchronous
  output logic CLKOUT,  // 13.56 MHz, also the PFD feedback
  output logic DN,
  output logic ENABLE,
  output logic ERR,
  output logic PARK,
  output logic RELOCK,
  output logic UP
);

  localparam int QUIET_CYCLES = 16;     // CK cycles without a REF edge that mean no carrier
  localparam int PAIRS_TO_ENABLE = 8;
  localparam int FROZEN_CYCLES = 128;   // CK cycles of ENABLE low before RELOCK

  // DIVIDER
  always_ff @(posedge CK or posedge PD)
    if (PD) CLKOUT <= 1'b0;
    else    CLKOUT <= ~CLKOUT;

  // PHASE-FREQUENCY DETECTOR
  logic pfd_clear;
  assign pfd_clear = PD | ~ENABLE | (UP & DN);

  always_ff @(posedge REF or posedge pfd_clear)
    if (pfd_clear) UP <= 1'b0;
    else           UP <= 1'b1;

  always_ff @(posedge CLKOUT or posedge pfd_clear)
    if (pfd_clear) DN <= 1'b0;
    else           DN <= 1'b1;

  assign ERR = UP ^ DN;

  // REF EDGE DETECTION
  // A toggle on REF crosses into the CK domain, so an edge is seen even when REF is
  // faster than the sampling and no edge is lost to a short pulse.
  logic ref_toggle;
  logic toggle_meta, toggle_sync, toggle_seen;
  logic ref_edge;

  always_ff @(posedge REF or posedge PD)
    if (PD) ref_toggle <= 1'b0;
    else    ref_toggle <= ~ref_toggle;

  always_ff @(negedge CK or posedge PD)
    if (PD) {toggle_meta, toggle_sync, toggle_seen} <= 3'b000;
    else    {toggle_meta, toggle_sync, toggle_seen} <= {ref_toggle, toggle_meta, toggle_sync};

  assign ref_edge = toggle_sync ^ toggle_seen;

  // NO-CARRIER COUNT
  logic [4:0] quiet_count;
  logic       no_carrier;

  always_ff @(negedge CK or posedge PD)
    if (PD)               quiet_count <= 5'(QUIET_CYCLES);
    else if (ref_edge)    quiet_count <= '0;
    else if (!no_carrier) quiet_count <= quiet_count + 5'd1;

  assign no_carrier = quiet_count == 5'(QUIET_CYCLES);

  // LOCKD SYNCHRONISER
  logic lockd_meta, lockd_sync;

  always_ff @(negedge CK or posedge PD)
    if (PD) {lockd_meta, lockd_sync} <= 2'b00;
    else    {lockd_meta, lockd_sync} <= {LOCKD, lockd_meta};

  // PAUSE SAMPLER
  // REF is sampled on CK falling edges, a quarter carrier period from the locked REF edges.
  // The sample taken while CLKOUT is high opens a pair and the next one closes it.
  logic       last_sample;
  logic       samples_equal, pair_closes, pair_valid;
  logic [3:0] valid_pairs;

  assign samples_equal = REF == last_sample;
  assign pair_closes   = ~CLKOUT;
  assign pair_valid    = pair_closes & ~samples_equal;

  always_ff @(negedge CK or posedge PD)
    if (PD) last_sample <= 1'b0;
    else    last_sample <= REF;

  always_ff @(negedge CK or posedge PD)
    if (PD)                                     valid_pairs <= '0;
    else if (ENABLE)                            valid_pairs <= '0;
    else if (pair_closes && !pair_valid)        valid_pairs <= '0;
    else if (pair_valid && valid_pairs != 4'(PAIRS_TO_ENABLE)) valid_pairs <= valid_pairs + 4'd1;

  // ENABLE
  logic enable_next;

  always_comb
    if (no_carrier)                   enable_next = 1'b0;
    else if (!lockd_sync)             enable_next = 1'b1;
    else if (ENABLE)                  enable_next = ~samples_equal;
    else                              enable_next = pair_valid && valid_pairs == 4'(PAIRS_TO_ENABLE - 1);

  always_ff @(negedge CK or posedge PD)
    if (PD) ENABLE <= 1'b0;
    else    ENABLE <= enable_next;

  // RELOCK AND PARK
  // RELOCK is a level: it holds the lock detector cleared from power-down, and again after a
  // long freeze, until ENABLE rises, so LOCKD cannot rise on a frozen pump with no carrier.
  logic [6:0] frozen_count;
  logic       frozen_long;

  assign frozen_long = frozen_count == 7'(FROZEN_CYCLES - 1);

  always_ff @(negedge CK or posedge PD)
    if (PD)           frozen_count <= '0;
    else if (ENABLE)  frozen_count <= '0;
    else if (!frozen_long) frozen_count <= frozen_count + 7'd1;

  always_ff @(negedge CK or posedge PD)
    if (PD)                RELOCK <= 1'b1;
    else if (enable_next)  RELOCK <= 1'b0;
    else if (frozen_long)  RELOCK <= 1'b1;

  always_ff @(negedge CK or posedge PD)
    if (PD) PARK <= 1'b0;
    else    PARK <= frozen_long & no_carrier & ~ref_edge;

endmodule
