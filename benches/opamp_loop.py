#!/usr/bin/env python3
"""agc_amp loop gain in its PI network at the locked common mode"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench  # noqa: E402

CELL = "agc_amp"
OPEN_CELL = "agc_amp_open"
BREAK = "vctl_pi"
# locked vctl, 0.949 to 0.964 V over the three corners
VCTL_LOCKED = 0.96
VCTL_TOLERANCE = 0.005
FIGURES = ("pm_deg", "ugf_khz", "dc_gain_db", "vrep_below_vdd_v", "vctl_op_v")

DECK = """* opamp_loop
.include {header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
{open_cell}

* supply, mid-rail and reference
Vdd vdd 0 {{vdd}}
Vmid vmid 0 {{vdd/2}}
Vref vref_amp 0 {{vdd/2 + 0.05}}

* Bias from bias_cgm, and vrep from peak_det's own replica, so the inputs sit at the common mode
* that the locked circuit reaches at this corner. Q is held at vmid and vdet is not used, because
* the error inputs are tied to vrep to balance them.
Xbias ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd 0 bias_cgm
XMS ib_servo ib_servo 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdet vmid vref_amp vmid vdet vrep ib_det vdd 0 peak_det

* agc_amp with its PI network on its own node, error inputs balanced, reset switch off
Xamp vrep vrep vctl bias_ok ib_amp vdd 0 {brk} s sref {open_cell_name}

* vtoi as the load, enabled, on the bias's own reference current
Xvtoi vctl bias_ok ib_lo ib_c vdd 0 vtoi
Xgmc_diode ib_c ib_c 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop break between the op-amp output and the PI network
Vinj {brk} vctl dc 0 ac 1

* Hold vctl at its locked value for the operating point only. The inductor opens the servo above a
* few hertz because Ci leaves the summing node without DC feedback. The servo senses the PI side of
* the break, so that its own path stays out of the returned signal at the lowest frequencies, and
* its output stays within the supplies, because the operating point otherwise found a false
* solution with s far above the supply at slow_cold and fast_hot.
Eservo fb 0 vol = 'min(max(v(sref) + 100*(v({brk}) - {vctl_locked}), 0), v(vdd))'
Lservo fb s 1T
* Start s near sref and both sides of the break at the locked vctl. With the reset switch across Ci,
* gmin stepping otherwise ends at a false point with s far above the supply.
.nodeset v(s)={{vdd - 0.48}} v(vctl)={vctl_locked} v({brk})={vctl_locked}

.control
set num_threads=1
save v(vctl) v({brk}) v(s) v(vrep) v(sref) v(vdd)
op
let vrep_below_vdd_v = v(vdd) - v(vrep)
let vctl_op_v = v(vctl)
echo "vrep_below_vdd_v = $&vrep_below_vdd_v"
echo "vctl_op_v = $&vctl_op_v"

ac dec 40 10 100meg
let gain = -v(vctl)/v({brk})
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
meas ac dc_gain_db find gain_db at=100
if ugf_hz > 0
  let pm_deg = 180 + phase_ugf
  let ugf_khz = ugf_hz/1e3
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end
"""


class Element:
    """One netlist line, split into its name, nets, model and parameters."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        kind = self.name[0].lower()
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            self.nets, self.model = plain[:-1], plain[-1]
            self.rest = [self.model] + [word for word in words[1:] if "=" in word]
        elif kind in "crl":
            self.nets, self.model, self.rest = words[1:3], None, words[3:]
        else:
            raise bench.BenchError(f"{CELL}: no rule for the element {self.name}")

    def text(self):
        return " ".join([self.name] + self.nets + self.rest)


def read_subckts(path):
    """Subcircuits of a netlist by name, as (ports, element lines)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip() if not raw.lstrip().startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = ([word for word in words[2:] if "=" not in word], [])
            subckts[words[1].lower()] = current
        elif key == ".ends":
            current = None
        elif current is not None and not key.startswith("."):
            current[1].append(line)
    return subckts


def flatten(subckts, name, mapping, prefix):
    """Elements of one subcircuit with its own subcircuits expanded, nets named as the extraction names them."""
    elements = []
    for line in subckts[name][1]:
        element = Element(line)
        element.nets = [mapping.get(net, prefix + net) for net in element.nets]
        if element.model and element.model.lower() in subckts:
            model = element.model.lower()
            inner = dict(zip(subckts[model][0], element.nets))
            elements += flatten(subckts, model, inner, f"{prefix}{element.name.lower()}_")
            continue
        if prefix:
            element.name = f"{element.name[0]}{prefix}{element.name.lower()}"
        elements.append(element)
    return elements


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except ValueError as error:
        raise bench.BenchError(f"{CELL}: unreadable capacitance {text}") from error


def is_resistor(element):
    return element.model is not None and "res_high_po" in element.model.lower()


def only(elements, test, what):
    found = [element for element in elements if test(element)]
    if len(found) != 1:
        names = ", ".join(element.name for element in found) or "none"
        raise bench.BenchError(f"{CELL}: expected exactly one {what} on vctl, found {names}")
    return found[0]


def rz_nodes(elements, first):
    """Nets inside the Rz string, walked from its unit at vctl to m."""
    nodes, previous = [], first
    node = next(net for net in first.nets[:2] if net != "vctl")
    while node != "m":
        following = [element for element in elements
                     if is_resistor(element) and element is not previous and node in element.nets[:2]]
        if len(following) != 1 or len(nodes) > 50:
            raise bench.BenchError(f"{CELL}: the Rz string from vctl does not run unbranched to m (at {node})")
        nodes.append(node)
        previous = following[0]
        node = next(net for net in previous.nets[:2] if net != node)
    return nodes


def open_loop(netlist):
    """agc_amp with its PI network's connections to vctl moved onto their own node."""
    subckts = read_subckts(netlist)
    if CELL not in subckts:
        raise bench.BenchError(f"{netlist} holds no subcircuit {CELL}")
    ports = subckts[CELL][0]
    elements = flatten(subckts, CELL, {port: port for port in ports}, "")
    nets = {net for element in elements for net in element.nets}
    missing = [net for net in ("vctl", "s", "m", "sref") if net not in nets]
    if missing:
        raise bench.BenchError(f"{CELL}: no net {', '.join(missing)} in its netlist")

    # find the Rz string's end and CR1, the PI network's own devices on vctl
    resistor = only(elements, lambda element: is_resistor(element) and "vctl" in element.nets[:2], "Rz unit")
    ripple = only(elements, lambda element: element.model and "cap_mim" in element.model.lower()
                  and set(element.nets[:2]) == {"vctl", "s"}, "MIM to s (CR1)")
    network = {"s", "m", *rz_nodes(elements, resistor)}

    # Move the wiring capacitance between vctl and the PI network with them, because it lies in
    # parallel with CR1 and Rz. Left on vctl, 47 fF to s closes the loop around the op-amp past the
    # break and caps the measured gain near 49 dB. Every other capacitance of vctl stays as its load.
    couplings = [element for element in elements if element.name[0].lower() == "c"
                 and "vctl" in element.nets and set(element.nets) & network]
    for element in [resistor, ripple] + couplings:
        element.nets = [BREAK if net == "vctl" else net for net in element.nets]
    moved = sum(farads(element.rest[0]) for element in couplings)
    print(f"opamp_loop: moved {resistor.name}, {ripple.name} and {len(couplings)} wiring capacitors "
          f"({moved * 1e15:.1f} fF) from vctl to {BREAK}")

    body = "\n".join(element.text() for element in elements)
    return f".subckt {OPEN_CELL} {' '.join(ports)} {BREAK} s sref\n{body}\n.ends {OPEN_CELL}"


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    environment = bench.Environment.from_signoff()
    text = DECK.format(header=environment.header, temp=environment.temp, vdd=environment.vdd,
                       netlist=environment.netlist, open_cell=open_loop(environment.netlist),
                       open_cell_name=OPEN_CELL, brk=BREAK, vctl_locked=VCTL_LOCKED)
    folder = bench.run_deck_only(environment, "opamp_loop", text)
    figures = read_figures(folder / "opamp_loop.log")

    # refuse a run whose servo missed the locked vctl or whose loop never crossed unity
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise bench.BenchError(f"no {', '.join(missing)} in {folder / 'opamp_loop.log'}")
    if abs(figures["vctl_op_v"] - VCTL_LOCKED) > VCTL_TOLERANCE:
        raise bench.BenchError(f"vctl settled at {figures['vctl_op_v']:.4f} V, not at {VCTL_LOCKED} V")
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.run_command(main, "opamp_loop")
