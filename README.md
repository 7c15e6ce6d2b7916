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

Every figure below is from the `signoff run signoff/wurren_hold.toml` of the clean-clone CI run on 2026-12-25 (commit ccc2743; see Run times), which ended SIGNOFF PASS; the clean-clone CI run of commit 8edb238, whose benches differ only in their time-outs and in running the model's lock cases side by side, gave the same figure in every row to the digits shown. The run before ccc2743, of commit e0e9e56, gave the same figures to the digits shown in every other row but failed on the park row, whose bench did not run on the extracted filter (`doc/failures.rst`). In the run of ccc2743 every bench that holds the charge pump, the loop filter or the VCO simulates them from their layouts, extracted by Magic with their wiring capacitance (source: extracted core); the bias block, limiter, SENSE and lock detector are schematics, and the logic is its gate netlist on kit cells at transistor level. Signoff prints these rows as "met on the schematic", since part of each netlist is still a schematic. Rows whose benches hold none of the drawn blocks say schematic. The last column gives the figures of the last CI run on the schematic core (commit 06393bc), where extraction moved them, and "same" where it did not at the digits shown. The limits are the specification's; rows marked project row are the project's own. Figures are at 10 mV unless the row names another amplitude. Rows at tt alone are bound at tt only; where a row has several samples the range is given. Items not met, and items not built, are listed in `signoff/pending`. The model rows come from the model bench (block parameters from transistor runs at that corner, then the real-number model); the logic and flow rows have no corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Schematic, 06393bc (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|---|
| Pause error, 10 mV, last ten periods | at most 0.6 % | 0.02056 | 0.01501 | 0.02096 | extracted core | 0.02122 / 0.01552 / 0.02069 |
| Pause error at typical, 10 mV (stretch) | at most 0.34 % | 0.02056 |  |  | extracted core | 0.02122 |
| Pause error, 8 mV (stretch) | at most 0.6 % | 0.02065 |  |  | extracted core | 0.02053 |
| ENABLE delay after the first missing edge, 10 mV | at most 150 ns | 62.77 | 64.43 | 60.78 | extracted core | 62.75 / 63.72 / 60.91 |
| ENABLE delay, 100 mV | at most 150 ns | 61.32 | 62.36 | 60.44 | extracted core | 61.29 / 61.62 / 60.58 |
| ENABLE early rises, 10 mV and 100 mV | at most 0 rises | 0 | 0 | 0 | extracted core | same |
| ENABLE return after the carrier, 10 mV | at most 12 periods | 8.196 | 8.216 | 8.169 | extracted core | 8.196 / 8.206 / 8.171 |
| Locked start residual | at most 0.03 % | 0.01499 | 0.02154 | 0.009391 | extracted core | 0.005393 / 0.004383 / 0.005881 |
| Lock error before the pause, typical | at most 0.1 % | 0.007269 |  |  | extracted core | 0.000285 |
| Lock error before the pause | at most 0.1 % | 0.007269 | 0.0135 | 0.002272 | extracted core | 0.000285 / 0.004035 / 0.004098 |
| Largest period deviation | at most 5 % | 1.055 | 0.6966 | 1.015 | extracted core | 1.127 / 0.7284 / 1.142 |
| Limiter hysteresis | 3 to 7 mV | 4.758 | 4.28 | 5.753 | schematic | same |
| Limiter hysteresis, 20 mismatch samples | 3 to 7 mV | 4.647 to 4.979 |  |  | schematic | same |
| Limiter noise, 1 to 100 MHz, source included | at most 250 uVrms | 120.5 | 98.41 | 146.5 | schematic, .noise, limiter alone with SENSE off RFIN (SENSE on RFIN raises it) | same |
| Limiter start-up after PD | at most 10 us | 1.664 | 1.96 | 1.295 | schematic | same |
| VCO start-up after PD, lowest VCTRL | at most 2 us | 0.0308 | 0.03869 | 0.02569 | extracted core | 0.02101 / 0.02705 / 0.02101 |
| Loop filter C1/C2 with VCO input and wiring | at least 100 | 166.6 | 172.3 | 160.2 | extracted core, .ac | 164.6 / 170.3 / 158 |
| Supply current while tracking | at most 450 uA | 292.8 |  |  | extracted core | 287.5 |
| Lock time, field-on to LOCKD (model) | at most 100 us | 25.73 | 51.6 | 32.58 | model, block runs on the extracted core | 23.6 / 46.51 / 31.2 |
| Phase margin, 1 uA and 4 uA (model) | at least 50 deg | 73.8 | 76.64 | 74.7 | model, block runs on the extracted core | 74.63 / 75.44 / 74.85 |
| Model against transistors, end of pause | at most 0.2 % | 0.006335 | 0.005147 | 0.008852 | model and extracted core | 0.004115 / 0.003654 / 0.007604 |
| Model's ENABLE delay against the transistors', 100 mV (project row) | at most 10 ns | 0.07367 | 0.9422 | 0.8714 | model and extracted core | 0.1351 / 0.1785 / 0.7454 |
| LOCKD falls in the 20 us after lock, each lock case (model, project row) | at most 0 falls | 0 | 0 | 0 | model, block runs on the extracted core | same |
| Worst ten-period CLKOUT error after lock (model, project row) | at most 0.6 % | 0.1243 | 0.0889 | 0.1262 | model, block runs on the extracted core | 0.1131 / 0.0785 / 0.1212 |
| Logic bench failures | at most 0 failures | 0 |  |  | Icarus, RTL | same |
| Unknown outputs after reset | at most 0 outputs | 0 |  |  | Icarus, RTL | same |
| Logic setup slack, slow corner, 5% derate | at least 0 ns | 7.471 |  |  | routed logic | same |
| Logic hold slack, fast corner, 5% derate | at least 0 ns | 0.167 |  |  | routed logic | same |
| Logic routing, DRC and antenna violations | at most 0 violations | 0 |  |  | routed logic | same |
| Pull-in from 20 mV either side (project row) | at most 0.25 % | 0.08594 | 0.07071 | 0.1188 | extracted core | 0.0847 / 0.07046 / 0.135 |
| PFD refires without a clock edge (project row) | at most 0 pulses | 0 | 0 | 0 | gate netlist on transistors | same |
| Shortest PFD clear (project row) | at least 0.45 ns | 0.6587 | 1.105 | 0.476 | gate netlist on transistors | same |
| Bias line settling after PD (project row) | at most 0.1 us | 0.05557 | 0.05527 | 0.05816 | extracted core | 0.05587 / 0.05497 / 0.05736 |
| VCTRL to its park level from either rail (project row) | at most 100 us | 66.95 | 78.05 | 55.56 | extracted core | 63.98 / 74.94 / 52.78 |
| Supply current in power-down, 10 mV carrier (project row) | at most 10 uA | 5.873 | 4.924 | 8.004 | extracted core | 5.873 / 4.924 / 8.002 |
| Late SENSE edges, 12 mV to 1 V, 100 and 500 ns ringing (project row) | at most 0 edges | 0 | 0 | 0 | schematic | same |
| Ringing cases with SENSE missing a carrier period (project row) | at most 0 cases | 0 | 0 | 0 | schematic | same |
| Late SENSE edges at 20 mV, 5 mismatch samples (project row) | at most 0 edges | 0 |  |  | schematic | same |
| SENSE periods without one rise, 10 mV, 20 mismatch samples (project row) | at most 0 periods | 0 | 0 | 0 | schematic | same |
| SENSE duty, 10 mV, 20 mismatch samples (project row) | 30 to 70 % | 32.05 to 55.12 | 32.11 to 55.15 | 31.51 to 55.81 | schematic | same |
| SENSE periods without one rise, 8 mV, 20 samples (project row, stretch) | at most 0 periods | 0 |  |  | schematic | same |
| SENSE duty, 8 mV, 20 samples (project row, stretch) | 30 to 70 % | 27.66 to 57.78 (missed) |  |  | schematic | same |
| SENSE start-up after PD, 10 mV (project row) | at most 10 us | 6.682 | 8.158 | 5.205 | schematic | same |
| SENSE supply current (project row, stretch) | at most 45 uA | 46.05 (missed) | 42.43 | 49.64 (missed) | schematic | same |

Every locked row and every project row is met at tt, ss_cold and ff_hot with the extracted core. Two stretch rows are missed: SENSE's duty at 8 mV falls to 27.7% in one of 20 samples, and SENSE draws 46 and 49.6 uA at tt and ff_hot against the 45 uA aimed at, since its comparator has two resistor-loaded stages ahead of the mirror stage. The whole circuit locks to a 10 mV carrier, drops ENABLE 60 to 65 ns after the first missing edge at 10 mV and 100 mV, holds CLKOUT within 0.021% through the pause at every corner and raises ENABLE again 8.2 periods after the carrier returns. That pause error holds for the hold bench's start, a locked loop-filter state with the carrier aligned. A pause soon after LOCKD's rise, while C1 still settles on the R C1 tail, leaves a larger error, still within the 0.6% row. From PD's release on a steady 10 mV carrier with VCTRL parked, the whole circuit on the extracted core raised LOCKD once, 22.4 us (tt) and 56.4 us (ss_cold) after the release, and CLKOUT stayed within 0.215% and 0.041% over any ten periods after it (`make acquisition`, commit ccc2743, `doc/recorded.rst`). SENSE toggles once in every period of a steady 10 mV carrier in all 60 mismatch sample runs (0.96 mV sigma of comparator offset at the input, 30 DC samples at tt). The macro draws 292.8 uA while tracking at tt against 450 uA, and 4.9 to 8.0 uA in power-down, nearly all of it the park divider, which holds VCTRL at its park level through PD. The lock time holds from a parked VCTRL, which PD brings to its park level within the park row's time.

Extraction moved the locked start residual most, from 0.004 to 0.006% to 0.009 to 0.022% (0.0215% at ss_cold against 0.03%), and the lock error before the pause from 0.0003 to 0.004% to 0.002 to 0.0135%. LOCKD rises 2.88 us into the ss_cold hold run, 0.7 us before the pause, so the pump's step from 4 to 1 uA is still settling in the last microsecond before it, where VCTRL stands 0.15 to 0.55 mV off C1 (read from the waves of `signoff sim signoff/wurren_hold.toml hold --corner ss_cold`, 2026-12-24, commit e0e9e56, extracted core); why the extracted pump leaves more of that step than the schematic one was not traced. The extracted C1, about 7 pF above the schematic's (`doc/failures.rst`), lengthens the model's lock time by 1.4 to 5.1 us and the park time by 3 us; the extracted ring starts about 10 ns later after PD, and the tracking current rises by 5 uA. With the extracted ring the locked VCTRL at ss_cold is 1.1014 V (the same run's block runs), inside the pump's output range, which ends at VDD - 0.4 V (1.22 V at 1.62 V).

Three design targets of SENSE stay open on the pending list (the window ratio, the envelope's rise and decay times, and how long SENSE holds its state in a pause against its offset), each with three recorded attempts in `doc/failures.rst`. The cases run outside CI (500 ns ringing at 30 mV and 1 V, a pause at a rising crossing, a card reply, the crossings of the operating ranges, the hold over mismatch, the acquisition from PD) are in `doc/recorded.rst`, each naming whether it ran on the schematic or the extracted core. The VCO's jitter is not estimated yet. The bias block, limiter, SENSE and lock detector are not drawn, so their own rows are schematic figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| RFIN | analog input | carrier from the antenna through 1 kohm, 10 mV peak and up, AC-coupled inside |
| IBIAS | current input | 5 uA from VDD into an NMOS diode |
| PD | digital input | power-down, active high: every bias current off, VCTRL parked by a divider that draws 5 to 8 uA, LOCKD, ENABLE and CLKOUT low. PD must be high while VDD ramps, because it is the only reset of the logic and the lock detector. With PD tied low through a supply ramp, LOCKD can rise on a clock far from 13.56 MHz |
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

- The clean-clone CI run of 2026-12-25 (`git clone` of main at commit 8edb238, `.ci/run` with an empty HOME and CI=true, eight cores, nothing else running) exited 0 after 66 minutes (3,971 s) and used 434 minutes of CPU (431 user, 3 system, from `/usr/bin/time -v`). `signoff run signoff/wurren_hold.toml` ended with the line SIGNOFF PASS: the 40 specification items took 53 minutes (3,193 s) and the four planted faults, all caught, 11 minutes (643 s); the three drawn blocks' configurations took under two minutes together. Every row's figure at every corner and sample range equals the ccc2743 run's to the digits shown in Results (read from the run's figures and run folders). That run, with two acquisition runs beside it, took 84 minutes and 457 CPU minutes; a clean-clone run of commit 9796a1e here took 85 minutes and 550 CPU minutes, and the CI run of that commit on its own machine took 6,488 s and failed with no hold figure printed, most likely on the hold bench's time-outs (`doc/failures.rst`). The time-outs are now guards against a hung run at about twice the longest run seen, and the model bench runs its lock cases side by side.
- This is above the budget of 45 minutes and 200 CPU minutes, and on two cores it would take over three and a half hours (434 CPU minutes over two), beyond CI's hard limit of 120 minutes. It is recorded here and not met.
- What dominates: the seven hold runs, 34.7 to 36.8 minutes each in this run (about 6.5 minutes of block runs, VCTRL search and the first run that corrects it, then 28.4 to 30.5 minutes of the 7.7 us whole-circuit transient, from the run folders' file times), one core each, about 250 of the 434 CPU minutes; then the three tracking benches (two 3 us whole-circuit runs each), the PFD reset bench, the model benches and the 80 SENSE steady-carrier sample runs.
- The VCTRL search and the model's tuning table run one VCO a deck (`doc/recorded.rst`, time step and solver). The whole-circuit transients keep trtol 1, which a kit flip-flop needs at a CK edge (`doc/failures.rst`).
- The lever left is the logic, whose 1,199 transistors (95 kit cells, 27 flip-flops) dominate every whole-circuit deck. ngspice's own account (`rusage all`) of the hold bench's first-run deck cut to 300 ns at tt, run on 2026-12-25 on the extracted core with other runs beside it, gave 115 s in all: 57 s expanding subcircuits and parameters, 16 s parsing, 21 s for the operating point and 36 s for the transient (9,208 iterations at 2,099 time points). The same deck with the logic replaced by fixed levels took 8.6 s in all, 5.6 s of it transient (6,769 iterations at 1,842 points), so the logic costs about 85% of each transient and nearly all of each deck's set-up. Fewer flip-flops, or one counter shared by the no-carrier and freeze counts, would shorten every hold and tracking run; area-oriented ABC scripts gave no smaller netlist (107 and 108 cells against 95). A hold run started in the locked state, which would have cut the lead-in from 45 to 28 periods, missed the start residual row (0.0294% at tt, 0.0463% at ss_cold against 0.03%) and was not kept (`doc/failures.rst`).

