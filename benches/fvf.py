# ------------------------------------------------------------------------------
# fvf.py : FVF loop margin with a Tian probe at S
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "lazslew_wta.spice"
CORE = ROOT / "circuits" / "lazslew_core.spice"
SWITCH = ROOT / "benches" / "sample_switch.spice"

# differential input of each state; 0 is balanced, the others let one side lead
STATES = {"balanced": 0.0, "inp_leading": 0.01, "inm_leading": -0.01}
COMMON_MODE = 1.0


class CutError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist cut
# ------------------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt, with continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def is_source_net(net):
    return re.fullmatch(r"(?i)(.*[._])?s", net) is not None


def shunts(ports, body):
    """The PMOS devices whose drain is on the S net and whose source is on the supply port."""
    supply = ports[0]
    cut = []
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() == "x" and words[5].lower() == "sg13_hv_pmos":
            drain, source = words[1], words[3]
            if is_source_net(drain) and source == supply:
                cut.append((line, drain))
    return cut


def find_cut(text):
    """(subcircuit, S net, shunt lines) of the one subcircuit that holds shunts on a net named S."""
    hits = [(name, ports, body, shunts(ports, body)) for name, (ports, body) in subcircuits(text).items()]
    hits = [hit for hit in hits if hit[3]]
    if len(hits) != 1:
        raise CutError(f"expected one subcircuit with shunts on a net named s, found {len(hits)}")
    name, ports, body, cut = hits[0]
    nets = {drain for _, drain in cut}
    if len(nets) != 1:
        raise CutError(f"shunt drains of {name} lie on more than one net: {sorted(nets)}")
    return name, nets.pop(), [line for line, _ in cut]


def probed_netlist(text, expected):
    name, net, lines = find_cut(text)
    if len(lines) != expected:
        raise CutError(f"the cut in {name} finds {len(lines)} shunts on {net}, the schematic has {expected}")

    # shunt drains onto their own net, probe between it and S
    out = []
    inside = None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        if inside == name and line in lines:
            words[1] = "fvf_shunt"
            line = " ".join(words)
        if inside == name and words and words[0].lower() == ".ends":
            out.append("vfvfprobe fvf_shunt " + net + " dc 0 ac {tian_v}")
            out.append("ifvfprobe 0 " + net + " dc 0 ac {tian_i}")
            inside = None
        out.append(line)
    return "\n".join(out), name, net, len(lines)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, differential, path, net):
    core = "\n".join(line for line in CORE.read_text().split("\n") if not line.lower().startswith(".include"))
    return f"""fvf loop gain at S
.include {header}
.include {netlist}
{core}
.include {SWITCH}
.param tian_v=1 tian_i=0

vdd    vdd   0      {{vdd}}
vref   vref  0      {{vdd}}
iref   vref  ibias  5u
vinp   inp   0      {COMMON_MODE + differential / 2}
vinm   inm   0      {COMMON_MODE - differential / 2}
xbias  vdd 0 ibias nbias             lazslew_bias
xcore  vdd 0 inp inm out nbias       lazslew_core
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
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


def instance_path(name):
    """Where the cut subcircuit sits below the deck's xcore."""
    if name == "lazslew_core":
        return "xcore"
    for line in CORE.read_text().split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1] == name:
            return "xcore." + words[0].lower()
    raise CutError(f"lazslew_core holds no instance of {name}")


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
# Run
# ------------------------------------------------------------------------------

def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fvf.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "fvf.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / "fvf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*error:)", done.stdout + done.stderr):
        raise CutError(f"ngspice failed in {folder}, see fvf.log")
    return read_run(folder / "voltage_run.txt"), read_run(folder / "current_run.txt")


def main():
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        raise CutError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)

    expected = len(find_cut(SCHEMATIC.read_text())[2])
    probed, name, net, count = probed_netlist(Path(netlist).read_text(), expected)
    (folder / "probed.spice").write_text(probed)
    path = instance_path(name)
    print(f"cut {count} shunts of {name} from {net}")

    worst = None
    for state, differential in STATES.items():
        runs = simulate(folder / state, deck(header, folder / "probed.spice", differential, path, net))
        margin, crossing = phase_margin(*return_ratio(*runs))
        print(f"{state}: {margin:.2f} deg at {crossing / 1e6:.2f} MHz")
        worst = margin if worst is None else min(worst, margin)
    print(f"pm_deg = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (CutError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"fvf: {error}", file=sys.stderr)
        sys.exit(1)
