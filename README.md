# WURREN-HOLD

WURREN-HOLD is a 13.56 MHz carrier clock-recovery macro in SKY130 for a microcontroller with an ISO/IEC 14443 Type A contactless interface. It recovers the reader's carrier clock with no crystal and no local reference, and keeps it within 0.6% through the 3 us pauses of 100% ASK. It is a charge-pump PLL whose VCO runs at 27.12 MHz and is halved for the output. The VCO's falling edges sample the carrier a quarter period away from the locked reference edges, through a comparator (SENSE) whose window follows the carrier's envelope, so a missing carrier edge is seen within a quarter period and the tank's ringing after the carrier stops is not taken for carrier. Two equal samples in a row drop ENABLE, which holds the phase-frequency detector in reset and freezes the pump, and eight valid sample pairs in a row raise it again.

```
 RFIN ─1k─┬─▶ wh_limiter ──REF────▶┌────────── wh_control (sky130_fd_sc_hd) ───────────┐
          └─▶ wh_sense ────SENSE──▶│ PFD on REF, held in reset while ENABLE=0 ─▶ UP, DN│
          ┌──────── CK 27.12 MHz ─▶│ divide by 2 ─▶ CLKOUT                             │─▶ CLKOUT, ENABLE
          │                        │ SENSE sampled on CK falling, no-carrier count     │
          │                        │ RELOCK and PARK after a long freeze               │
          │                        └─────┬──────UP,DN,PARK─────┬──ERR, RELOCK──────────┘
          │                              ▼                     ▼
        wh_vco ◀─ VCTRL ─ wh_loop_filter ◀─ wh_charge_pump    wh_lock_detector ─▶ LOCKD
  IBIAS ─▶ wh_bias ─▶ pump, lock detector, VCO floor, limiter and SENSE    PD ─▶ every block
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names the `signoff` run that made it. The limits are the specification's. Items not met, and items not built, are listed in `signoff/pending`.

The hold, tracking and block figures below come from `signoff sim signoff/wurren_hold.toml BENCH` at each corner, which runs the same benches as `signoff run`. The model figures come from the model bench's runs at each corner (block parameters from transistor runs at that corner, then the real-number model). The logic and flow figures have no corner. A figure marked (miss) is on the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Pause error, 10 mV, last ten periods | at most 0.6% | 0.011% | 0.916% (miss) | 0.006% | schematic |
| Pause error at typical (stretch) | at most 0.34% | 0.011% | | | schematic |
| Pause error, 8 mV (stretch) | at most 0.6% | 0.010% | | | schematic |
| ENABLE delay after the first missing edge, 10 mV | at most 150 ns | 63.2 ns | 821 ns (miss) | 65.6 ns | schematic |
| ENABLE delay, 100 mV (stretch) | at most 150 ns | 62.0 ns | 1036 ns | 61.4 ns | schematic |
| ENABLE early rises, 10 mV and 100 mV | 0 | 0, 0 | 1, 1 (miss) | 0, 0 | schematic |
| ENABLE return after the carrier | at most 12 periods | 7.70 | 1.88 | 7.73 | schematic |
| Locked start residual | at most 0.03% | 0.00003% | 0.918% (miss) | 0.004% | schematic |
| Lock error before the pause | at most 0.1% | 0.0009% | 0.024% | 0.010% | schematic |
| Largest period deviation | at most 5% | 1.13% | 23.7% (miss) | 1.27% | schematic |
| Model against transistors, end of pause | at most 0.2% | 0.004% | 0.867% (miss) | 0.003% | model and schematic |
| Limiter hysteresis | 3 to 7 mV | 5.75 mV | 4.57 mV | 8.63 mV (miss) | schematic |
| Limiter hysteresis, 20 mismatch samples | 3 to 7 mV | 5.31 to 6.71 mV | | | schematic |
| Limiter noise, 1 to 100 MHz, source included | at most 250 uVrms | 125 uVrms | 99 uVrms | 156 uVrms | schematic, .noise |
| Limiter start-up after PD | at most 10 us | 1.66 us | 1.74 us | none (miss) | schematic |
| VCO start-up after PD, lowest VCTRL | at most 2 us | 0.029 us | 0.035 us | 0.030 us | schematic |
| Loop filter C1/C2 with VCO input and wiring | at least 100 | 165 | 170 | 158 | schematic |
| Supply current while tracking | at most 450 uA | 227 uA | | | schematic |
| Pull-in from 20 mV either side (project row) | at most 0.25% | 0.106% | 0.38% (miss) | 0.117% | schematic |
| Lock time, field-on to LOCKD | at most 100 us | 17.5 us | 38.8 us | 25.5 us | model |
| Phase margin, 1 uA and 4 uA | at least 50 deg | 73.6 deg | 72.1 deg | 74.6 deg | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus, RTL |
| Logic setup and hold slack, slow and fast, 5% derate | at least 0 ns | 6.33 ns, 0.124 ns | | | routed logic |
| Logic routing, DRC and antenna violations | 0 | 0 | | | routed logic |

At tt and ff_hot the whole circuit locks to a 10 mV carrier, freezes within 66 ns of the first missing edge, holds CLKOUT within 0.011% through the pause and tracks again within eight periods. At ss_cold the VCTRL search and the whole circuit disagree (see `doc/failures.rst`), so the hold run starts far from lock and every hold row misses there. The VCO's jitter is not estimated yet, and no block is drawn, so no figure comes from an extracted layout.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| RFIN | analog input | carrier from the antenna through 1 kohm, 10 mV peak and up, AC-coupled inside |
| IBIAS | current input | 5 uA from VDD into an NMOS diode |
| PD | digital input | power-down, active high: currents off, VCTRL parked, LOCKD, ENABLE and CLKOUT low |
| CLKOUT | digital output | continuous 13.56 MHz clock |
| LOCKD | digital output | high while the loop is judged locked |
| ENABLE | digital output | low while the pump is frozen (a pause, or no carrier) |

## Blocks

| Cell | File | Function |
|---|---|---|
| `wh_bias` | `ip/wh_bias.spice` | Mirrors IBIAS to the pump, lock detector, VCO floor and limiter. The mirror gates stay on the input diode through PD and each copy is switched off at its drain, so every line settles within 0.1 us of PD's release |
| `wh_limiter` | `ip/wh_limiter.spice` | 2 pF input coupling, two gain stages set by capacitor ratios, Schmitt whose window is a resistor and capacitor ratio about a replica-held reference |
| `wh_sense` | `ip/wh_sense.spice` | Pause comparator on the unclipped carrier: a window switched by its own output, set by the larger of two follower peak detectors (one behind a gain of eight), each against its replica, with a floor near 5 mV; see `doc/sense.rst` |
| `wh_charge_pump` | `ip/wh_charge_pump.spice` | 1 uA, plus 3 uA by auxiliary switches while LOCKD is low, current steering with a replica node held at VCTRL, park divider tapped at VCTRL with its switches at the rails |
| `wh_loop_filter` | `ip/wh_loop_filter.spice` | 50 kohm res_high_po, C1 = 151 pF and C2 = 0.6 pF cap_mim_m3_1 |
| `wh_vco` | `ip/wh_vco.spice` | Degenerated V-I converter with a floor current, three differential current-steering stages, full-swing converter |
| `wh_lock_detector` | `ip/wh_lock_detector.spice` | 1 pF integrated by ERR against a 0.1 uA discharge, Schmitt output |
| `wh_control` | `rtl/wh_control.sv` | Divider, PFD whose clear a C-element holds until both flip-flops are low, SENSE sampler registered once on CK falling, no-carrier count, RELOCK and PARK, synthesised to sky130_fd_sc_hd |
| `wurren_hold` | `ip/wurren_hold.spice` | Top level with estimated wire loads and a clock buffer on CLKOUT |

The Makefile synthesises `rtl/wh_control.sv` with Yosys and converts the gate netlist to a SPICE subcircuit of kit cells (`scripts/verilog_to_spice.py`), which every whole-circuit bench simulates at transistor level. The generated netlist is built, never committed.

## Running

The project needs ngspice 45, Yosys, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK in `$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, which judges every figure against the specification. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make          # the hold bench at typical, printing its figures
make test     # the unit tests, then signoff run signoff/wurren_hold.toml whole
```

`.ci/run` installs what it needs, builds everything from source, runs `make test` and prints `signoff/pending`.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| `hold` | command, `benches/hold_bench.py` | The model's block runs (VCTRL for 27.12 MHz with the VCO's real load, pump, filter, lock detector, limiter window and delay), then the whole circuit from the locked loop-filter state with the carrier aligned to CLKOUT, 45 periods of carrier, the 3 us pause with 10% ringing in phase at both edges, and 1 us after, then the model from the same state |
| `tracking` | command, `benches/tracking_bench.py` | Whole circuit from 20 mV above and below the locked VCTRL with LOCKD low, 3 us, the two runs side by side: supply current and the frequency error at the end |
| `model` | command, `model/model_bench.py` | Block runs at the corner, then the real-number model's lock time (both orders of PD and field-on, and after a long absence) and the loop's phase margin at both pump currents |
| `limiter_hysteresis` | deck | Two slow amplitude ramps, one from each output state, then REF's duty and delay at 10 mV |
| `limiter_noise` | deck | `.noise` at the Schmitt input from 1 to 100 MHz, source included, with the poly resistors' share |
| `startup` | deck | Limiter and VCO after PD falls, fed from `wh_bias` |
| `bias_settle` | deck | Each bias line loaded by its real block after PD falls |
| `park` | deck | VCTRL parked through the real loop filter from either rail |
| `loop_filter` | deck | `.ac` of the filter with the VCO input and 0.3 pF of wiring |
| `pfd_reset` | deck | The gate netlist alone, REF from 1 ns before to 1 ns after CLKOUT: shortest PFD clear and refires |
| `ringing` | deck | `wh_limiter` and `wh_sense` on one carrier at 12, 20, 30, 50, 100, 300 and 1000 mV, the carrier stopped at a falling zero crossing with in-phase ringing of 10% decaying in 100 ns and 500 ns: SENSE edges later than a quarter period, missed carrier periods, window ratio and envelope times; the 20 mV case over five mismatch samples |
| `sense_startup` | deck | `wh_sense` fed from `wh_bias` after PD falls with a 10 mV carrier: time to steady toggling, supply current |
| `logic` | command | Icarus testbench of `rtl/wh_control.sv` with its reset test |
| `flow` | command, `benches/flow_bench.py` | The logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners with a 5% derate |

The carrier of every whole-circuit run is a chain of delayed SIN sources (`scripts/carrier.py`), and every whole-circuit transient and the VCTRL search use KLU, a 0.2 ns maximum step and trtol 1 (`scripts/loop_bench.py`; the step check is in `doc/recorded.rst`). Block characterisation decks used while designing are kept beside the benches: `benches/vco_tune.sp`, `benches/pump_dc.sp`, `benches/lock_detector.sp` and `benches/vco_step.sp`.

### Runs outside CI

`benches/crossings.toml` includes the sign-off configuration and adds the crossings of the operating ranges as corners, with the step check of the ring (`benches/vco_step.sp`). These make targets write to `build/recorded/`, and `doc/recorded.rst` keeps their figures:

```
make -k recorded    # whole circuit: 30 mV and 1 V with 500 ns ringing, pause at a rising crossing, card reply
make -k crossings   # each block's shortest benches at the crossings
```

## Run times

- The hold bench at tt took 27.0 minutes of one core when run alone (the locked-VCTRL search, the short first run and the 7.7 us main run), before the model's block runs and the model's own hold run were added to it. In a run of all seven hold points on eight cores the whole bench took 39.7 minutes at tt, of which the main transient took 33 minutes and the model's block runs 3.6. The main transient takes 61,455 time points of 1,482 transistors at a 0.2 ns maximum step. The logic holds 1,256 of those transistors, with 29 flip-flops clocked at 27 MHz, and dominates the time (the logic alone takes 3 minutes for 2 us).
- The tracking bench took 26 minutes at tt for its two 3 us runs.
- The clean-clone CI run (`.ci/run` with an empty HOME, eight cores) took 85 minutes and ended SIGNOFF OPEN, with every miss on the pending list and all three planted faults caught. The specification rows took 72 minutes of it and the faults 13. That is above the 30-minute aim, because seven hold points and six tracking runs of the whole circuit are each 13 to 40 minutes long.
