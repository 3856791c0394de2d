# ------------------------------------------------------------------------------
# fvf.py : FVF loop margin with a Tian probe at S
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lazslew import netlist  # noqa: E402

SWITCH = ROOT / "benches" / "sample_switch.spice"

SHUNT_MODEL = "sg13_hv_pmos"
SHUNT_NETS  = {"drain": "s", "source": "vdd"}
PROBE_NET   = "fvf_shunt"

# followers and shunts whose headroom is printed
WINDOW_DEVICES = {
    "follower": [{"gate": "inp", "drain": "xp", "source": "s"}, {"gate": "inm", "drain": "xm", "source": "s"}],
    "shunt":    [{"gate": "gp", "drain": "s", "source": "vdd"}, {"gate": "gm", "drain": "s", "source": "vdd"}],
}
WINDOW_AT = {"follower": 0.4, "shunt": 1.6}     # V, input level where each is tightest, one a level

# Levels and differential inputs (inp - inm). At the ends of the range the
# pair stays inside it, so 0.4 V is the lower gate and 1.6 V the upper one.
LEVELS        = (0.4, 1.0, 1.6)
DIFFERENTIALS = (0.0, 0.1, -0.1, 0.3, -0.3)


class CutError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist cut
# ------------------------------------------------------------------------------

def probed(text, circuits=netlist.CIRCUITS):
    """(probed netlist, where the cut subcircuit sits below xcore, S net, shunt pieces) for the netlist's text."""
    whole = netlist.read(text + "\n" + netlist.completed(text, [netlist.CORE], circuits))
    reference = netlist.schematic_reference(SHUNT_MODEL, SHUNT_NETS, circuits)
    found = netlist.located(whole, SHUNT_MODEL, SHUNT_NETS, reference)
    holder = whole.subcircuits[found[0].subcircuit]

    # shunt drains onto their own net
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
    if any(PROBE_NET in one.nodes for one in holder.instances) or PROBE_NET in holder.ports:
        raise CutError(f"{holder.name} already has a net named {PROBE_NET}")

    # Tian probe between the shunts and the rest of S
    probe = [f"vfvfprobe {PROBE_NET} {net} dc 0 ac {{tian_v}}",
             f"ifvfprobe 0 {net} dc 0 ac {{tian_i}}"]
    text = netlist.edited(whole, changed, {holder.name: probe})
    path = ".".join(("xcore",) + found[0].path[:-1])
    return text, path, net, found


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


def deck(header, probed_path, level, differential, path, net, operating="", low_power=False):
    inp, inm = gates(level, differential)
    return f"""fvf loop gain at S
.include {header}
.include {probed_path}
.include {SWITCH}
.param tian_v=1 tian_i=0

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
{operating}ac dec 40 1k 10g
let probe_v = v({path}.{net})
let probe_i = i(v.{path}.vfvfprobe)
wrdata voltage_run.txt real(probe_v) imag(probe_v) real(probe_i) imag(probe_i)
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 1k 10g
let probe_v = v({path}.{net})
let probe_i = i(v.{path}.vfvfprobe)
wrdata current_run.txt real(probe_v) imag(probe_v) real(probe_i) imag(probe_i)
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
    """{kind: [device paths below xcore]} of the followers and shunts, held to the schematic's widths."""
    whole = netlist.read(text + "\n" + netlist.completed(text, [netlist.CORE], circuits))
    pieces = {}
    for kind, devices in WINDOW_DEVICES.items():
        pieces[kind] = []
        for labels in devices:
            reference = netlist.schematic_reference(SHUNT_MODEL, labels, circuits)
            for piece in netlist.located(whole, SHUNT_MODEL, labels, reference):
                pieces[kind].append(".".join(("xcore",) + piece.path))
    return pieces


def operating_lines(paths):
    """Drain-source voltage over its saturation value for each piece, echoed for window()."""
    lines = ["op"]
    for index, path in enumerate(paths):
        device = f"@n.{path}.n{SHUNT_MODEL}"
        lines.append(f"let window_{index} = {device}[vds] - {device}[vdss]")
        lines.append(f"echo window_piece {index} $&window_{index}")
    return "\n".join(lines) + "\n"


def window(log, count):
    read = {int(index): float(value) for index, value in re.findall(r"(?m)^window_piece (\d+) (\S+)", log)}
    if sorted(read) != list(range(count)):
        raise CutError(f"the operating point gave the window of {len(read)} of {count} pieces")
    return min(read.values())


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fvf.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "fvf.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / "fvf.log").write_text(log)
    if done.returncode != 0 or netlist.NGSPICE_ERROR.search(log):
        raise CutError(f"ngspice failed in {folder}, see fvf.log")
    return read_run(folder / "voltage_run.txt"), read_run(folder / "current_run.txt"), log


def main():
    parser = argparse.ArgumentParser(description="FVF loop margin with a Tian probe at S")
    parser.add_argument("--lp", action="store_true", help="hold lp high, low-power mode")
    low_power = parser.parse_args().lp

    header, netlist_path, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist_path and folder):
        raise CutError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)

    source = Path(netlist_path).read_text()
    text, path, net, found = probed(source)
    (folder / "probed.spice").write_text(text)
    print(f"fvf: cut {len(found)} shunt device{'s' * (len(found) != 1)} in {found[0].subcircuit}, "
          f"{netlist.width(found) * 1e6:.4g} um in all, from {net}")
    pieces = window_pieces(source)

    margins, windows = [], {}
    for level in LEVELS:
        for differential in DIFFERENTIALS:
            kind = next((kind for kind, at in WINDOW_AT.items() if at == level and differential == 0), None)
            operating = operating_lines(pieces[kind]) if kind else ""
            name = state_name(level, differential)
            *runs, log = simulate(folder / name, deck(header, folder / "probed.spice", level, differential,
                                                      path, net, operating, low_power))
            margin, crossing = phase_margin(*return_ratio(*runs))
            inp, inm = gates(level, differential)
            print(f"fvf: inp {inp:.2f} V, inm {inm:.2f} V: {margin:.2f} deg at {crossing / 1e6:.2f} MHz")
            margins.append((margin, inp, inm))
            if kind:
                windows[kind] = window(log, len(pieces[kind]))

    if sorted(windows) != sorted(WINDOW_AT):
        raise CutError(f"windows read for {' '.join(sorted(windows))} only")
    margin, inp, inm = min(margins)
    print(f"fvf: least margin with inp {inp:.2f} V and inm {inm:.2f} V")
    for kind, value in windows.items():
        print(f"fvf: {kind} drain-source voltage over saturation at in = {WINDOW_AT[kind]:.1f} V: {value:.3f} V")
    print(f"pm_deg = {margin:.3f}")
    print(f"window_v = {windows['follower']:.4f}")
    print(f"shunt_window_v = {windows['shunt']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CutError, netlist.NetlistError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"fvf: {error}", file=sys.stderr)
        sys.exit(1)
