# ------------------------------------------------------------------------------
# fvf.py : FVF loop margins, Tian probes at S and sink gates
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lazslew import netlist  # noqa: E402

SWITCH = ROOT / "benches" / "sample_switch.spice"

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"

SHUNT_NETS = {"drain": "s", "source": "vdd"}
PROBE_NET  = "fvf_shunt"

# Each X sink hangs its gate, and those of its mirrors, on a line a fixed
# shift above X. The inner loop runs from that line through the sink, X and
# the shift resistor back to the line.
SINK_LINES = {"p": "yp", "m": "ym"}
GATES_NET  = "fvf_gates_{side}"

# devices whose headroom is printed, and the input levels of the balanced
# states where each is read
WINDOW_DEVICES = {
    "follower": (PMOS, [{"gate": "inp", "drain": "xp", "source": "s"},
                        {"gate": "inm", "drain": "xm", "source": "s"}]),
    "shunt":    (PMOS, [{"gate": "gp", "drain": "s", "source": "vdd"},
                        {"gate": "gm", "drain": "s", "source": "vdd"}]),
    "sink":     (NMOS, [{"gate": "yp", "drain": "xp", "source": "vss"},
                        {"gate": "ym", "drain": "xm", "source": "vss"}]),
}
WINDOW_AT = {"follower": (0.4,), "shunt": (1.6,), "sink": (0.4, 1.0, 1.6)}     # V

# Levels and differential inputs (inp - inm). At the ends of the range the
# pair stays inside it, so 0.4 V is the lower gate and 1.6 V the upper one.
LEVELS        = (0.4, 1.0, 1.6)
DIFFERENTIALS = (0.0, 0.1, -0.1, 0.3, -0.3)

# The sink lines are opened at balance, where both X sinks carry their least
# current. With a differential input the winning line cannot be opened alone:
# the cross-coupled sinks of the losing side then leave the opened circuit
# with a pole in the right half plane, and the losing line carries many times
# the current and is never the one that binds.
INNER_DIFFERENTIALS = (0.0,)


class CutError(RuntimeError):
    pass


@dataclass
class Loop:
    name: str       # net where the loop is opened, as the report names it
    path: str       # instance path of the cut subcircuit, from xcore
    net: str        # probe side on the loop input, measured
    probe: str      # voltage source of the probe
    voltage: str    # injection parameters
    current: str
    found: list     # pieces moved onto the probe


# ------------------------------------------------------------------------------
# Netlist cut
# ------------------------------------------------------------------------------

def whole_netlist(text, circuits):
    return netlist.read(text + "\n" + netlist.completed(text, [netlist.CORE], circuits))


def shunt_cut(whole, circuits):
    """({line: text}, probe lines, loop) that open S between the shunts and the rest of S."""
    reference = netlist.schematic_reference(PMOS, SHUNT_NETS, circuits)
    found = netlist.located(whole, PMOS, SHUNT_NETS, reference)
    holder = whole.subcircuits[found[0].subcircuit]

    changed, nets = {}, set()
    for piece in found:
        ends = [position for position in (1, 3) if netlist.named(piece.instance.nodes[position - 1], "s")]
        if len(ends) != 1:
            raise CutError(f"{piece.instance.name} in {holder.name} has no single drain or source on s")
        nets.add(piece.instance.nodes[ends[0] - 1])
        changed[piece.instance.index] = netlist.renode(whole.lines[piece.instance.index], ends[0], PROBE_NET)
    if len(nets) != 1:
        raise CutError(f"shunt drains of {holder.name} lie on more than one net: {' '.join(sorted(nets))}")
    net = nets.pop()
    free(holder, PROBE_NET)

    probe = [f"vfvfprobe {PROBE_NET} {net} dc 0 ac {{tian_v}}",
             f"ifvfprobe 0 {net} dc 0 ac {{tian_i}}"]
    return changed, probe, Loop("S", path_of(found), net, "vfvfprobe", "tian_v", "tian_i", found)


def gate_cut(whole, side, circuits):
    """({line: text}, probe lines, loop) that open one sink line between its drivers and the gates on it."""
    line = SINK_LINES[side]
    labels = {"gate": line}
    reference = netlist.schematic_reference(NMOS, labels, circuits)
    found = netlist.located(whole, NMOS, labels, reference)
    holder = whole.subcircuits[found[0].subcircuit]

    nets = {piece.instance.nodes[1] for piece in found}
    if len(nets) != 1:
        raise CutError(f"gates on {line} in {holder.name} lie on more than one net: {' '.join(sorted(nets))}")
    net = nets.pop()
    gates = GATES_NET.format(side=side)
    free(holder, gates)

    # The gates are the loop input here, so the source's plus side is the line.
    changed = {piece.instance.index: netlist.renode(whole.lines[piece.instance.index], 2, gates) for piece in found}
    probe = [f"vfvfprobe_{side} {net} {gates} dc 0 ac {{tian_v_{side}}}",
             f"ifvfprobe_{side} 0 {gates} dc 0 ac {{tian_i_{side}}}"]
    return changed, probe, Loop(line, path_of(found), gates, f"vfvfprobe_{side}", f"tian_v_{side}", f"tian_i_{side}",
                                found)


def free(holder, net):
    if any(net in one.nodes for one in holder.instances) or net in holder.ports:
        raise CutError(f"{holder.name} already has a net named {net}")


def path_of(found):
    return ".".join(("xcore",) + found[0].path[:-1])


def probed(text, circuits=netlist.CIRCUITS):
    """(probed netlist, loops) for the netlist's text, the loop at S first, then the sink lines."""
    whole = whole_netlist(text, circuits)
    cuts = [shunt_cut(whole, circuits)] + [gate_cut(whole, side, circuits) for side in SINK_LINES]

    changed, added = {}, {}
    for lines, probe, loop in cuts:
        if set(lines) & set(changed):
            raise CutError(f"{loop.name} cuts a device that another probe already cuts")
        changed.update(lines)
        added.setdefault(loop.found[0].subcircuit, []).extend(probe)
    return netlist.edited(whole, changed, added), [loop for _, _, loop in cuts]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def gates(level, differential):
    """(inp, inm) of a state, kept inside 0.4 to 1.6 V at the ends of the range."""
    spread = abs(differential)
    if level <= min(LEVELS):
        low, high = level, level + spread
    elif level >= max(LEVELS):
        low, high = level - spread, level
    else:
        low, high = level - spread / 2, level + spread / 2
    return (high, low) if differential >= 0 else (low, high)


def state_name(level, differential):
    return f"in{level:.1f}_d{differential:+.1f}".replace(".", "p").replace("+", "plus").replace("-", "minus")


def record(loop, kind):
    return f"{loop.name.lower()}_{kind}_run.txt"


def loop_runs(loop):
    """Control lines of the two injections of one probe, each with the other held off."""
    lines = []
    for on, off, kind in ((loop.voltage, loop.current, "voltage"), (loop.current, loop.voltage, "current")):
        lines += [f"alterparam {on}=1", f"alterparam {off}=0", "reset", "ac dec 40 1k 10g",
                  f"let probe_v = v({loop.path}.{loop.net})",
                  f"let probe_i = i(v.{loop.path}.{loop.probe})",
                  f"wrdata {record(loop, kind)} real(probe_v) imag(probe_v) real(probe_i) imag(probe_i)"]
    return "\n".join(lines + [f"alterparam {loop.current}=0"])


def deck(header, probed_path, level, differential, loops, opened, operating="", low_power=False):
    """Deck of one state with every probe of the netlist in place and the opened ones injected in turn."""
    inp, inm = gates(level, differential)
    parameters = " ".join(f"{name}=0" for loop in loops for name in (loop.voltage, loop.current))
    runs = "\n".join(loop_runs(loop) for loop in opened)
    return f"""fvf loop gain at S and at the sink lines
.include {header}
.include {probed_path}
.include {SWITCH}
.param {parameters}

vdd    vdd   0      {{vdd}}
vref   vref  0      {{vdd}}
vlp    lp    0      {"{vdd}" if low_power else "0"}
iref   vref  ibias  5u
vinp   inp   0      {inp:.4f}
vinm   inm   0      {inm:.4f}
xbias  vdd 0 ibias 0 lp nbias        lazslew_bias
xcore  vdd 0 inp inm out nbias 0     lazslew_core
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
{operating}{runs}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def read_run(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 5 or len(data) < 10:
        raise CutError(f"{path} holds {data.shape} values, not an AC sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def return_ratio(voltage_run, current_run):
    """Middlebrook's combination of the two injections, as Tian's probe gives them."""
    frequency, voltage, _ = voltage_run
    _, _, current = current_run
    voltage_ratio = -(voltage + 1) / voltage
    current_ratio = -current / (1 + current)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise CutError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the probe is not in the loop")
    if loop[0].real < 0:
        raise CutError(f"return ratio is {loop[0].real:.3g} at {frequency[0]:.3g} Hz, so the opened circuit is "
                       f"unstable and no margin can be read there")
    crossings = np.where((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise CutError("loop gain never falls to 1 within the sweep")
    margins = []
    for index in crossings:
        share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossing_frequency = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        margins.append((180 + crossing_phase, crossing_frequency))
    return min(margins)


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

def window_pieces(text, circuits=netlist.CIRCUITS):
    """{kind: (model, [device paths below xcore])}, each device held to the schematic's width."""
    whole = whole_netlist(text, circuits)
    pieces = {}
    for kind, (model, devices) in WINDOW_DEVICES.items():
        paths = []
        for labels in devices:
            reference = netlist.schematic_reference(model, labels, circuits)
            for piece in netlist.located(whole, model, labels, reference):
                paths.append(".".join(("xcore",) + piece.path))
        pieces[kind] = (model, paths)
    return pieces


def operating_lines(pieces):
    """Drain-source voltage over its saturation value for each piece ({kind: (model, paths)}), echoed for window()."""
    lines = ["op"]
    for kind, (model, paths) in pieces.items():
        for index, path in enumerate(paths):
            device = f"@n.{path}.n{model}"
            lines.append(f"let window_{kind}_{index} = {device}[vds] - {device}[vdss]")
            lines.append(f"echo window_piece {kind} {index} $&window_{kind}_{index}")
    return "\n".join(lines) + "\n"


def window(log, kind, count):
    read = {int(index): float(value) for index, value in re.findall(rf"(?m)^window_piece {kind} (\d+) (\S+)", log)}
    if sorted(read) != list(range(count)):
        raise CutError(f"the operating point gave the {kind} window of {len(read)} of {count} pieces")
    return min(read.values())


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def simulate(folder, text, loops):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fvf.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "fvf.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / "fvf.log").write_text(log)
    if done.returncode != 0 or netlist.NGSPICE_ERROR.search(log):
        raise CutError(f"ngspice failed in {folder}, see fvf.log")
    margins = {}
    for loop in loops:
        runs = (read_run(folder / record(loop, "voltage")), read_run(folder / record(loop, "current")))
        margins[loop.name] = phase_margin(*return_ratio(*runs))
    return margins, log


def main():
    parser = argparse.ArgumentParser(description="FVF loop margins with Tian probes at S and at the sink gate lines")
    parser.add_argument("--lp", action="store_true", help="hold lp high, low-power mode")
    low_power = parser.parse_args().lp

    header, netlist_path, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist_path and folder):
        raise CutError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)

    source = Path(netlist_path).read_text()
    text, loops = probed(source)
    (folder / "probed.spice").write_text(text)
    for loop in loops:
        what = "from S" if loop.name == "S" else f"from their gate line {loop.name}"
        print(f"fvf: cut {len(loop.found)} device{'s' * (len(loop.found) != 1)} in {loop.found[0].subcircuit} "
              f"{what}, {netlist.width(loop.found) * 1e6:.4g} um in all")
    pieces = window_pieces(source)

    margins, windows = [], {kind: [] for kind in WINDOW_AT}
    for level in LEVELS:
        for differential in DIFFERENTIALS:
            read = [kind for kind, levels in WINDOW_AT.items() if level in levels and differential == 0]
            operating = operating_lines({kind: pieces[kind] for kind in read}) if read else ""
            opened = loops if differential in INNER_DIFFERENTIALS else loops[:1]
            name = state_name(level, differential)
            found, log = simulate(folder / name, deck(header, folder / "probed.spice", level, differential, loops,
                                                     opened, operating, low_power), opened)
            inp, inm = gates(level, differential)
            for where, (margin, crossing) in found.items():
                print(f"fvf: inp {inp:.2f} V, inm {inm:.2f} V, at {where}: {margin:.2f} deg at {crossing / 1e6:.2f} MHz")
                margins.append((margin, inp, inm, where))
            for kind in read:
                windows[kind].append(window(log, kind, len(pieces[kind][1])))

    missing = [kind for kind, levels in WINDOW_AT.items() if len(windows[kind]) != len(levels)]
    if missing:
        raise CutError(f"no window read for {' '.join(missing)}")
    margin, inp, inm, where = min(margins)
    print(f"fvf: least margin at {where} with inp {inp:.2f} V and inm {inm:.2f} V")
    for kind, levels in WINDOW_AT.items():
        at = " ".join(f"{level:.1f}" for level in levels)
        print(f"fvf: {kind} drain-source voltage over saturation at in = {at} V: {min(windows[kind]):.3f} V")
    print(f"pm_deg = {margin:.3f}")
    print(f"window_v = {min(windows['follower']):.4f}")
    print(f"shunt_window_v = {min(windows['shunt']):.4f}")
    print(f"sink_window_v = {min(windows['sink']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CutError, netlist.NetlistError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"fvf: {error}", file=sys.stderr)
        sys.exit(1)
