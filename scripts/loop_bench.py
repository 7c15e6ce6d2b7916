import math
import os
import re
import subprocess
from pathlib import Path

from waveform import MeasureError, crossings, read_wrdata, column

ROOT = Path(__file__).resolve().parent.parent
VCO_HZ = 27.12e6
CARRIER_HZ = VCO_HZ / 2
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


class Corner:
    """What signoff tells a command bench through its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.name = environ.get("SIGNOFF_CORNER", "unnamed")
            self.carrier_mv = float(environ.get("SIGNOFF_CARRIER_MV", "10"))
        except KeyError as missing:
            raise BenchError(f"signoff did not set {missing}") from None
        except ValueError as error:
            raise BenchError(f"unreadable corner setting: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def includes(self):
        """Models, the blocks' cells, the kit cells that the benches add, and the top level."""
        extra = self.folder / "kit_cells.spice"
        if not extra.exists():
            extra.write_text(kit_subckts(BENCH_KIT_CELLS, self.netlist.read_text(), KIT_CELLS.read_text()))
        return [f'.include "{path}"' for path in (self.header, self.netlist, extra, ROOT / "ip" / "wurren_hold.spice")]

    def preamble(self, title):
        return "\n".join([title, *self.includes(), f".param vdd={self.vdd}", "Vdd vdd 0 {vdd}"])


# KIT CELLS
# The top level's clock buffer and the benches' output loads are kit cells that no listed block
# uses, so their subcircuits are copied from the PDK into the run folder.
BENCH_KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_2"]


def kit_subckts(names, present, kit_text):
    defined = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", present)}
    blocks = []
    for name in names:
        if name.lower() in defined:
            continue
        found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", kit_text)
        if not found:
            raise BenchError(f"{name} is not in the kit's SPICE")
        blocks.append(found.group(0))
    return "* Kit cells copied from the PDK at run time\n" + "\n".join(blocks) + "\n"


# NGSPICE
def expected_failure(line, may_fail):
    """A failed measure that the deck's own search expects, such as an edge past the last one."""
    found = re.match(r"\s*Error: measure\s+(\S+)\s", line)
    return bool(found) and found.group(1) in may_fail


def run_ngspice(deck_text, folder, name, minutes, may_fail=()):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log.write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.match(r"\s*(Error|ERROR|.*[Tt]imestep too small|.*singular matrix)", line)
                and not expected_failure(line, may_fail)]
    if done.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice failed ({problems[0] if problems else 'exit ' + str(done.returncode)}); see {log}")
    return log


def run_waves(deck_text, folder, name, minutes):
    """Run a deck that writes NAME.txt by wrdata, and read those waves."""
    run_ngspice(deck_text, folder, name, minutes)
    return read_wrdata(folder / f"{name}.txt")


# The ring's frequency reads 0.28% low at a 1 ns step and 0.02% low at 0.2 ns, against 0.05 ns.
# Every whole-circuit run and the VCTRL search share the 0.2 ns step, so the error is the same in both.
STEP, MAX_STEP = "0.5n", "0.2n"
# KLU gives the same ring frequency as the sparse solver and is faster on these decks. It breaks
# .noise, so only transient decks use it. With the default truncation-error factor (trtol 7) the
# solver stepped 160 ps at a time across a clock edge and flipped a kit flip-flop's master latch
# with its D input steady (doc/failures.rst); trtol 1 makes it resolve the edges.
TRANSIENT_OPTIONS = ["option klu", "option trtol=1"]
SAVED = ["clkout", "enable", "lockd", "xdut.vctrl", "xdut.xfilter.c1", "xdut.ref", "xdut.up", "xdut.dn", "xdut.err", "xdut.relock",
         "xdut.park", "xdut.xlock.cld", "xdut.sense"]


# LOGIC RESET STATE
# A PD pulse at the start of a whole-circuit run upsets the limiter's Schmitt, whose spurious REF
# edges then enable the PFD before the carrier arrives. So the run starts with PD low and every
# node of the logic held, during the operating point, at its value after a power-down reset.
def logic_reset_deck(corner):
    return "\n".join([
        "* Control logic held in power-down",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f"Vdd vdd 0 {corner.vdd}",
        f"Vpd pd 0 {corner.vdd}",
        "Vck ck 0 0",
        "Vref ref 0 0",
        "Vlockd lockd 0 0",
        "Xdut.xcontrol vdd 0 ck lockd pd ref ref clkout dn enable err park relock up wh_control",
        ".control",
        "op",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata logic_reset.txt all",
        ".endc",
        ".end",
    ]) + "\n"


def logic_reset_state(corner):
    run_ngspice(logic_reset_deck(corner), corner.folder, "logic_reset", minutes=5)
    return reset_nodes((corner.folder / "logic_reset.txt").read_text())


def reset_nodes(text, prefix="xdut.xcontrol."):
    """Node voltages of the logic from an operating point written by wrdata, for .ic."""
    lines = text.split("\n")
    if len(lines) < 2:
        raise MeasureError("the logic's operating point wrote nothing")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or not names:
        raise MeasureError("the logic's operating point is garbled")
    state = {}
    for name, value in zip(names, values):
        if name.startswith(prefix) and "body" not in name and "#branch" not in name:
            try:
                state[name] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable value {value!r} for {name}") from None
    if len(state) < 10:
        raise MeasureError(f"only {len(state)} logic nodes in the operating point")
    return state


def ic_lines(state, per_line=8):
    items = [f"v({name})={volts:.4f}" for name, volts in sorted(state.items())]
    return [".ic " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


def whole_circuit(corner, vlock, rf_source, stop, logic_state, extra=(), extra_saved=(), title="* Whole circuit",
                  waves="waves"):
    """The top level with its bias, carrier through 1 kohm and output loads, C1 and C2 charged to vlock.

    The logic starts in its reset state and the ring starts unbalanced, both by initial conditions.
    """
    saved = [*SAVED, *extra_saved]
    lines = [corner.preamble(title)]
    lines += [
        "Ibias vdd ibias 5u",
        "Vpd pd 0 0",
        rf_source,
        "Rsource source rfin 1k",
        "Xdut vdd 0 rfin ibias pd clkout lockd enable wurren_hold",
        *output_loads(["clkout", "lockd", "enable"]),
        *extra,
        # REF starts low, as the logic's reset state assumes, so the REF flip-flop sees no edge at
        # time zero: the limiter's Schmitt is set through its feedback node.
        f".ic v(xdut.xfilter.c1)={vlock:.6f} v(xdut.vctrl)={vlock:.6f} v(xdut.xvco.outn1)=0 v(xdut.xlimiter.fb)=0",
        *ic_lines(logic_state),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(f"v({node})" for node in saved) + " i(vdd)",
        *TRANSIENT_OPTIONS,
        f"tran {STEP} {stop * 1e9:.1f}n 0 {MAX_STEP}",
        f"wrdata {waves}.txt " + " ".join(f"v({node})" for node in saved) + " i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def output_loads(nodes):
    """A sky130_fd_sc_hd__buf_2 input and 20 fF of wire on each digital output."""
    lines = []
    for node in nodes:
        lines.append(f"Xload_{node} {node} 0 0 vdd vdd load_{node} sky130_fd_sc_hd__buf_2")
        lines.append(f"Cwire_{node} {node} 0 20f")
    return lines


# LOCKED VCTRL
def vco_sweep_deck(corner, voltages, stop_ns, waves="vco_sweep"):
    lines = [corner.preamble("* VCO frequency against VCTRL, with its real load")]
    # Started as the whole circuit starts: PD low from the operating point and the ring unbalanced.
    lines.append("Vpd pd 0 0")
    for index, volts in enumerate(voltages):
        lines += [
            f"Xbias{index} vdd 0 ibias{index} pd open_cp{index} open_ld{index} ibv{index} open_lim{index} wh_bias",
            f"Ibias{index} vdd ibias{index} 5u",
            f"Vc{index} vc{index} 0 {volts:.6f}",
            f"Xvco{index} vdd 0 vc{index} pd ibv{index} ck_vco{index} wh_vco",
            f"Cw{index} ck_vco{index} 0 20f",
            f"Xbuf{index} ck_vco{index} 0 0 vdd vdd ck{index} sky130_fd_sc_hd__clkbuf_4",
            f"Cl{index} ck{index} 0 40f",
            # The clock buffer drives the logic's flip-flops in the top level; 25 clock pins here.
            f"Cpins{index} ck{index} 0 45f",
        ]
    saved = " ".join(f"v(ck{index})" for index in range(len(voltages)))
    lines += [
        ".ic " + " ".join(f"v(xvco{index}.outn1)=0" for index in range(len(voltages))),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        *TRANSIENT_OPTIONS,
        f"tran {STEP} {stop_ns}n 0 {MAX_STEP}",
        f"wrdata {waves}.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_frequency(time, values, vdd, settle=0.2e-6):
    """Mean frequency after settle, or None where the VCO gives fewer than six edges."""
    edges = [edge for edge in crossings(time, values, vdd / 2, rising=True) if edge >= settle]
    if len(edges) < 6:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0])


def sweep(corner, voltages, name, stop_ns):
    """Frequency at each VCTRL, one VCO a deck, each leaving its waves in NAME_INDEX.txt.

    In one deck the VCOs' unrelated edges set every time step for all of them, and fifteen VCOs
    took five times as long as fifteen decks of one.
    """
    frequencies = []
    for index, volts in enumerate(voltages):
        run = f"{name}_{index}"
        waves = run_waves(vco_sweep_deck(corner, [volts], stop_ns, run), corner.folder, run, minutes=10)
        frequencies.append(settled_frequency(column(waves, "time"), column(waves, "ck0"), corner.vdd))
    return frequencies


def bracket_root_of_sweep(voltages, frequencies, target):
    """As bracket_root, over the points that oscillate (None where a VCO did not)."""
    pairs = [(volts, frequency) for volts, frequency in zip(voltages, frequencies) if frequency is not None]
    if len(pairs) < 2:
        raise MeasureError("fewer than two VCTRL points oscillate")
    return bracket_root(*zip(*pairs), target)


def bracket_root(voltages, frequencies, target):
    """VCTRL where the frequency meets the target, by linear interpolation between neighbours."""
    pairs = sorted(zip(voltages, frequencies))
    for (v_low, f_low), (v_high, f_high) in zip(pairs, pairs[1:]):
        if (f_low - target) * (f_high - target) <= 0 and f_high != f_low:
            return v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low), (f_high - f_low) / (v_high - v_low)
    raise MeasureError(f"{target / 1e6:.3f} MHz is not reached between {pairs[0][0]:.3f} V and {pairs[-1][0]:.3f} V "
                       f"({min(frequencies) / 1e6:.2f} to {max(frequencies) / 1e6:.2f} MHz)")


def find_locked_vctrl(corner, tolerance=0.5e-3):
    """VCTRL that gives 27.12 MHz with the VCO's real load, and the gain there in Hz/V."""
    coarse = [0.3 + 0.1 * step for step in range(int(round((corner.vdd - 0.3) / 0.1)))]
    frequencies = sweep(corner, coarse, "vco_coarse", stop_ns=700)
    estimate, gain = bracket_root_of_sweep(coarse, frequencies, VCO_HZ)
    for attempt in range(4):
        fine = [estimate + offset for offset in (-5e-3, 0.0, 5e-3)]
        frequencies = sweep(corner, fine, f"vco_fine{attempt}", stop_ns=1000)
        if None in frequencies:
            raise MeasureError(f"the VCO stops near {estimate:.3f} V")
        estimate_next, gain = bracket_root(fine, frequencies, VCO_HZ) if (
            min(frequencies) <= VCO_HZ <= max(frequencies)) else (estimate + (VCO_HZ - frequencies[1]) / gain, gain)
        residual = abs(frequencies[1] - VCO_HZ) / gain
        if residual <= tolerance:
            return estimate, gain, frequencies[1]
        estimate = estimate_next
    raise BenchError(f"VCTRL search did not settle within {tolerance * 1e3:.1f} mV")
