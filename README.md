# WURREN-HOLD

WURREN-HOLD is a 13.56 MHz carrier clock-recovery macro in SKY130 for a microcontroller with an ISO/IEC 14443 Type A contactless interface. It recovers the reader's carrier clock with no crystal and no local reference, and keeps it within 0.6% through the 3 us pauses of 100% ASK. It is a charge-pump PLL whose VCO runs at 27.12 MHz and is halved for the output. Both edges of the VCO sample a comparator (SENSE) whose window follows the carrier's envelope, so a missing carrier edge is seen within a quarter period and the tank's ringing after the carrier stops is not taken for carrier. SENSE follows the carrier by 8.5 to 20.2 ns over amplitude, corner and a card reply's dips, and one of the two sample streams, 18.4 ns apart, always lies clear of its edges. Two equal samples in a row in both streams drop ENABLE, which holds the phase-frequency detector in reset and freezes the pump, and eight valid sample pairs in a row raise it again.

```
 RFIN ─1k─┬─▶ wh_limiter ──REF────▶┌────────── wh_control (sky130_fd_sc_hd) ───────────┐
          └─▶ wh_sense ────SENSE──▶│ PFD on REF, held in reset while ENABLE=0 ─▶ UP, DN│
          ┌──────── CK 27.12 MHz ─▶│ divide by 2 ─▶ CLKOUT                             │─▶ CLKOUT, ENABLE
          │                        │ SENSE sampled on both CK edges, no-carrier count  │
          │                        │ RELOCK and PARK after a long freeze               │
          │                        └─────┬──────UP,DN,PARK─────┬──ERR, RELOCK──────────┘
          │                              ▼                     ▼
        wh_vco ◀─ VCTRL ─ wh_loop_filter ◀─ wh_charge_pump    wh_lock_detector ─▶ LOCKD
  IBIAS ─▶ wh_bias ─▶ pump, lock detector, VCO floor, limiter and SENSE    PD ─▶ every block
```

## Results

Every figure below is from the schematic (no block is drawn yet), from the `signoff run signoff/wurren_hold.toml` of the clean-clone CI run on 2026-12-24 (commit 06393bc; see Run times), which ended SIGNOFF PASS; the same figures came from the runs on commit d18b6fd that preceded it. The limits are the specification's; rows marked project row are the project's own. Figures are at 10 mV unless the row names another amplitude. Rows at tt alone are bound at tt only; where a row has several samples the range is given. Items not met, and items not built, are listed in `signoff/pending`. The model rows come from the model bench (block parameters from transistor runs at that corner, then the real-number model); the logic and flow rows have no corner.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Pause error, 10 mV, last ten periods | at most 0.6 % | 0.02122 | 0.01552 | 0.02069 | schematic |
| Pause error at typical, 10 mV (stretch) | at most 0.34 % | 0.02122 |  |  | schematic |
| Pause error, 8 mV (stretch) | at most 0.6 % | 0.02053 |  |  | schematic |
| ENABLE delay after the first missing edge, 10 mV | at most 150 ns | 62.75 | 63.72 | 60.91 | schematic |
| ENABLE delay, 100 mV | at most 150 ns | 61.29 | 61.62 | 60.58 | schematic |
| ENABLE early rises, 10 mV and 100 mV | at most 0 rises | 0 | 0 | 0 | schematic |
| ENABLE return after the carrier, 10 mV | at most 12 periods | 8.196 | 8.206 | 8.171 | schematic |
| Locked start residual | at most 0.03 % | 0.005393 | 0.004383 | 0.005881 | schematic |
| Lock error before the pause, typical | at most 0.1 % | 0.000285 |  |  | schematic |
| Lock error before the pause | at most 0.1 % | 0.000285 | 0.004035 | 0.004098 | schematic |
| Largest period deviation | at most 5 % | 1.127 | 0.7284 | 1.142 | schematic |
| Limiter hysteresis | 3 to 7 mV | 4.758 | 4.28 | 5.753 | schematic |
| Limiter hysteresis, 20 mismatch samples | 3 to 7 mV | 4.647 to 4.979 |  |  | schematic |
| Limiter noise, 1 to 100 MHz, source included | at most 250 uVrms | 120.5 | 98.41 | 146.5 | schematic, .noise |
| Limiter start-up after PD | at most 10 us | 1.664 | 1.96 | 1.295 | schematic |
| VCO start-up after PD, lowest VCTRL | at most 2 us | 0.02101 | 0.02705 | 0.02101 | schematic |
| Loop filter C1/C2 with VCO input and wiring | at least 100 | 164.6 | 170.3 | 158 | schematic, .ac |
| Supply current while tracking | at most 450 uA | 287.5 |  |  | schematic |
| Lock time, field-on to LOCKD (model) | at most 100 us | 23.6 | 46.51 | 31.2 | model |
| Phase margin, 1 uA and 4 uA (model) | at least 50 deg | 74.63 | 75.44 | 74.85 | model |
| Model against transistors, end of pause | at most 0.2 % | 0.004115 | 0.003654 | 0.007604 | model and schematic |
| Model's ENABLE delay against the transistors', 100 mV (project row) | at most 10 ns | 0.1351 | 0.1785 | 0.7454 | model and schematic |
| LOCKD falls in the 20 us after lock, each lock case (model, project row) | at most 0 falls | 0 | 0 | 0 | model |
| Worst ten-period CLKOUT error after lock (model, project row) | at most 0.6 % | 0.1131 | 0.0785 | 0.1212 | model |
| Logic bench failures | at most 0 failures | 0 |  |  | Icarus, RTL |
| Unknown outputs after reset | at most 0 outputs | 0 |  |  | Icarus, RTL |
| Logic setup slack, slow corner, 5% derate | at least 0 ns | 7.471 |  |  | routed logic |
| Logic hold slack, fast corner, 5% derate | at least 0 ns | 0.167 |  |  | routed logic |
| Logic routing, DRC and antenna violations | at most 0 violations | 0 |  |  | routed logic |
| Pull-in from 20 mV either side (project row) | at most 0.25 % | 0.0847 | 0.07046 | 0.135 | schematic |
| PFD refires without a clock edge (project row) | at most 0 pulses | 0 | 0 | 0 | gate netlist on transistors |
| Shortest PFD clear (project row) | at least 0.45 ns | 0.6587 | 1.105 | 0.476 | gate netlist on transistors |
| Bias line settling after PD (project row) | at most 0.1 us | 0.05587 | 0.05497 | 0.05736 | schematic |
| VCTRL to its park level from either rail (project row) | at most 100 us | 63.98 | 74.94 | 52.78 | schematic |
| Supply current in power-down, 10 mV carrier (project row) | at most 10 uA | 5.873 | 4.924 | 8.002 | schematic |
| Late SENSE edges, 12 mV to 1 V, 100 and 500 ns ringing (project row) | at most 0 edges | 0 | 0 | 0 | schematic |
| Ringing cases with SENSE missing a carrier period (project row) | at most 0 cases | 0 | 0 | 0 | schematic |
| Late SENSE edges at 20 mV, 5 mismatch samples (project row) | at most 0 edges | 0 |  |  | schematic |
| SENSE periods without one rise, 10 mV, 20 mismatch samples (project row) | at most 0 periods | 0 | 0 | 0 | schematic |
| SENSE duty, 10 mV, 20 mismatch samples (project row) | 30 to 70 % | 32.05 to 55.12 | 32.11 to 55.15 | 31.51 to 55.81 | schematic |
| SENSE periods without one rise, 8 mV, 20 samples (project row, stretch) | at most 0 periods | 0 |  |  | schematic |
| SENSE duty, 8 mV, 20 samples (project row, stretch) | 30 to 70 % | 27.66 to 57.78 (missed) |  |  | schematic |
| SENSE start-up after PD, 10 mV (project row) | at most 10 us | 6.682 | 8.158 | 5.205 | schematic |
| SENSE supply current (project row, stretch) | at most 45 uA | 46.05 (missed) | 42.43 | 49.64 (missed) | schematic |

Every locked row and every project row is met at tt, ss_cold and ff_hot. Two stretch rows are missed: SENSE's duty at 8 mV falls to 27.7% in one of 20 samples, and SENSE draws 46 and 49.6 uA at tt and ff_hot against the 45 uA aimed at, since its comparator now has two resistor-loaded stages ahead of the mirror stage. The whole circuit locks to a 10 mV carrier, drops ENABLE 61 to 64 ns after the first missing edge at 10 mV and 100 mV, holds CLKOUT within 0.022% through the pause at every corner and raises ENABLE again 8.2 periods after the carrier returns. SENSE toggles once in every period of a steady 10 mV carrier in all 60 mismatch sample runs (0.96 mV sigma of comparator offset at the input, 30 DC samples at tt). The macro draws 287.5 uA while tracking at tt against 450 uA, and 4.9 to 8.0 uA in power-down, nearly all of it the park divider, which holds VCTRL at its park level through PD so that the lock time stays within its row. Three design targets of SENSE stay open on the pending list (the window ratio, the envelope's rise and decay times, and how long SENSE holds its state in a pause against its offset). The cases run outside CI (500 ns ringing at 30 mV and 1 V, a pause at a rising crossing, a card reply, the crossings of the operating ranges, the hold over mismatch, the acquisition from PD) are in `doc/recorded.rst`. The VCO's jitter is not estimated yet, and no block is drawn, so no figure comes from an extracted layout.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| RFIN | analog input | carrier from the antenna through 1 kohm, 10 mV peak and up, AC-coupled inside |
| IBIAS | current input | 5 uA from VDD into an NMOS diode |
| PD | digital input | power-down, active high: every bias current off, VCTRL parked by a divider that draws 5 to 8 uA, LOCKD, ENABLE and CLKOUT low |
| CLKOUT | digital output | continuous 13.56 MHz clock |
| LOCKD | digital output | high while the loop is judged locked |
| ENABLE | digital output | low while the pump is frozen (a pause, or no carrier) |

## Blocks

| Cell | File | Function |
|---|---|---|
| `wh_bias` | `ip/wh_bias.spice` | Mirrors IBIAS to the pump, lock detector, VCO floor and limiter. The mirror gates stay on the input diode through PD and each copy is switched off at its drain, so every line settles within 0.1 us of PD's release |
| `wh_limiter` | `ip/wh_limiter.spice` | 2 pF input coupling, two gain stages set by capacitor ratios, Schmitt whose window is a resistor and capacitor ratio about a replica-held reference |
| `wh_sense` | `ip/wh_sense.spice` | Pause comparator on the unclipped carrier: a window switched by its own output, set by the sum of two follower peak detectors (one behind a gain of eight), each against its replica, with a floor; two resistor-loaded stages ahead of a mirror stage hold its offset near 1 mV sigma at the input, so it toggles on a 10 mV carrier in every mismatch sample (see `doc/sense.rst`) |
| `wh_charge_pump` | `ip/wh_charge_pump.spice` | 1 uA, plus 3 uA by auxiliary switches while LOCKD is low, current steering with a replica node held at VCTRL, park divider tapped at VCTRL with its switches at the rails |
| `wh_loop_filter` | `ip/wh_loop_filter.spice` | 50 kohm res_high_po, C1 = 151 pF and C2 = 0.6 pF cap_mim_m3_1 |
| `wh_vco` | `ip/wh_vco.spice` | Degenerated V-I converter with a floor current, three differential current-steering stages, full-swing converter |
| `wh_lock_detector` | `ip/wh_lock_detector.spice` | 1 pF integrated by ERR against a 0.1 uA discharge, Schmitt output; while LOCKD is low five more charge units run under ERR, so lock is declared below about 1.6% ERR duty and lost above 8.6% |
| `wh_control` | `rtl/wh_control.sv` | Divider, PFD whose clear a C-element holds until both flip-flops are low, SENSE sampler registered once on each CK edge, no-carrier count, RELOCK and PARK, synthesised to sky130_fd_sc_hd |
| `wurren_hold` | `ip/wurren_hold.spice` | Top level with estimated wire loads (none on VCTRL, whose wiring the drawn blocks carry) and a clock buffer on CLKOUT |

The charge pump, loop filter and VCO are drawn by Magic Tcl scripts from the kit's device generators (`layout/`), each signed off in its own configuration with DRC, LVS, extraction and rows on the block alone, and every bench of the whole circuit simulates their extracted netlists. `doc/layout.rst` describes the three layouts, with plots. The other blocks are not drawn yet.

The Makefile synthesises `rtl/wh_control.sv` with Yosys and converts the gate netlist to a SPICE subcircuit of kit cells (`scripts/verilog_to_spice.py`), which every whole-circuit bench simulates at transistor level. The generated netlist is built, never committed.

## Running

The project needs ngspice 45, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK in `$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, which judges every figure against the specification. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make          # the hold bench at typical, printing its figures
make layout   # the drawn blocks' GDS in build/layout
make test     # the unit tests, then signoff run on every configuration in signoff/, the whole circuit last
make plots    # the layout plots in doc/ (KLayout's Python module, as in $PYTHON_EXE)
```

`.ci/run` installs what it needs, builds everything from source, runs `make test` and prints `signoff/pending`.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| `hold` | command, `benches/hold_bench.py` | The model's block runs (VCTRL for 27.12 MHz with the VCO's real load, pump, filter, lock detector, limiter window and delay), then the whole circuit from the locked loop-filter state with the carrier aligned to CLKOUT, 45 periods of carrier, the 3 us pause with 10% ringing in phase at both edges, and 1 us after, then the model from the same state |
| `tracking` | command, `benches/tracking_bench.py` | Whole circuit from 20 mV above and below the locked VCTRL with LOCKD low, 3 us, the two runs side by side: supply current and the frequency error at the end |
| `model` | command, `model/model_bench.py` | Block runs at the corner (SENSE's window, envelope and lag from the ringing deck at 12 mV and 100 mV among them), then the real-number model's lock time (both orders of PD and field-on, field late, and after a long absence), LOCKD's falls and the worst ten-period CLKOUT error in the 20 us after lock, and the loop's phase margin at both pump currents |
| `pd_current` | command, `benches/pd_current_bench.py` | Whole circuit with PD high and a 10 mV carrier, IBIAS and the output loads on supplies of their own: the supply current in power-down |
| `limiter_hysteresis` | deck | Two slow amplitude ramps, one from each output state, then REF's duty and delay at 10 mV |
| `limiter_noise` | deck | `.noise` at the Schmitt input from 1 to 100 MHz, source included, with the poly resistors' share |
| `startup` | deck | Limiter and VCO after PD falls, fed from `wh_bias` |
| `bias_settle` | deck | Each bias line loaded by its real block after PD falls |
| `park` | deck | VCTRL parked through the real loop filter from either rail |
| `loop_filter` | deck | `.ac` of the filter with the VCO input and 0.3 pF of wiring |
| `pfd_reset` | deck | The gate netlist alone, REF from 1 ns before to 1 ns after CLKOUT: shortest PFD clear and refires |
| `ringing` | deck | `wh_limiter` and `wh_sense` on one carrier at 12, 20, 30, 50, 100, 300 and 1000 mV, the carrier stopped at a falling zero crossing with in-phase ringing of 10% decaying in 100 ns and 500 ns: SENSE edges later than a quarter period, missed carrier periods, window ratio at the input-referred trip points and envelope times; the 20 mV case over five mismatch samples |
| `sense_steady` | deck | `wh_limiter` and `wh_sense` fed from `wh_bias` on a steady 10 mV (and 8 mV, stretch) carrier over 20 mismatch samples at every corner: periods without exactly one SENSE rise, lowest and highest duty |
| `sense_startup` | deck | `wh_sense` fed from `wh_bias` after PD falls with a 10 mV carrier: time to steady toggling, supply current |
| `logic` | command | Icarus testbench of `rtl/wh_control.sv` with its reset test |
| `flow` | command, `benches/flow_bench.py` | The logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners with a 5% derate |
| `pump_output` | deck, `signoff/wh_charge_pump.toml` | The drawn pump alone on an ideal 5 uA bias line: tracking current and UP/DN mismatch at OUT = 0.9 V |
| `filter_ac` | deck, `signoff/wh_loop_filter.toml` | `.ac` of the drawn filter alone: C1, C2 and the zero resistor |
| `vco_tune` | deck, `signoff/wh_vco.toml` | The drawn VCO on an ideal 5 uA floor with a clkbuf_4 on CK: VCTRL at 27.12 MHz and the gain there |

The carrier of every whole-circuit run is a chain of delayed SIN sources (`scripts/carrier.py`), and every whole-circuit transient and the VCTRL search use KLU, a 0.2 ns maximum step and trtol 1 (`scripts/loop_bench.py`; the step check is in `doc/recorded.rst`). Block characterisation decks used while designing are kept beside the benches: `benches/pump_dc.sp`, `benches/lock_detector.sp` and `benches/vco_step.sp`.

### Runs outside CI

`benches/crossings.toml` includes the sign-off configuration and adds the crossings of the operating ranges as corners, with the step check of the ring (`benches/vco_step.sp`). These make targets write to `build/recorded/`, and `doc/recorded.rst` keeps their figures:

```
make -k recorded    # whole circuit: 30 mV and 1 V with 500 ns ringing, pause at a rising crossing, card reply
make -k crossings   # each block's shortest benches at the crossings
make hold-mismatch  # the whole circuit at 10 mV in five mismatch samples at tt, each from its own locked VCTRL
make acquisition    # the whole circuit from PD's release to 8 us after LOCKD's first rise, tt and ss_cold
make sense-lag      # SENSE's lag behind REF from 5 mV to 1 V, steady and through a 50% reply
```

## Run times

- The clean-clone CI run of 2026-12-24 (`git clone` of main at commit 06393bc, `.ci/run` with an empty HOME, eight cores, nothing else running) exited 0 after 67 minutes (4,038 s) and used 426 minutes of CPU (423 user, 3 system, from the shell's `times`). `signoff run` ended with the line SIGNOFF PASS: the 40 specification items took 52 minutes and the four planted faults, all caught, 14 minutes. This is above the budget of 45 minutes and 200 CPU minutes, and on two cores it would take well over three hours, beyond CI's hard limit of 120 minutes. The run before it that passed (commit 0cd893a) took 52 minutes and 332 CPU minutes; the SENSE steady rows now run 20 mismatch samples at each of three corners, and the planted pump fault reruns the model bench at three corners.
- What dominates: the seven hold runs (their folders were last written 35 minutes after the run began), most of it the 7.7 us whole-circuit transient; then the three tracking benches, the PFD reset bench, the model benches and the 80 SENSE steady-carrier sample runs. These are times with eight benches side by side; a hold run at tt alone on an idle machine took 23 minutes before the second sample stream.
- The VCTRL search and the model's tuning table run one VCO a deck (`doc/recorded.rst`, time step and solver). The whole-circuit transients keep trtol 1, which a kit flip-flop needs at a CK edge (`doc/failures.rst`).
- The lever left is the logic, whose 1,199 transistors (95 kit cells, 27 flip-flops) dominate every whole-circuit time point: fewer flip-flops, or one counter shared by the no-carrier and freeze counts, would shorten every hold and tracking run. A shorter lead-in does not fit, because LOCKD rises only 0.7 us before the pause at ss_cold.
