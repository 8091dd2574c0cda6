"""Reset pair at its operating point: threshold, overdrive and on resistance of each side.

A command bench of the sign-off tool. It takes the devices gated by RS between OUTP (or
OUTN) and VCM from the corner's netlist of tp_core, schematic or extracted, keeps their
terminals as the netlist has them, and biases each side with VCM = VDD/3 on its source,
the gate on VDD and 1 mV across it.
"""

import os
import re
import subprocess

from tidypulse.bench import fail, figure, run_dir

DECK = """reset pair at VCM
.include {header}
.param vcm={{vdd/3}}
vgate gate 0 {{vdd}}
vsource source 0 {{vcm}}
vdrain drain 0 {{vcm + 1m}}
{devices}
.control
set num_threads=1
op
let ron = 1m / abs(i(vdrain))
let vth = @m.xswitch0.msky130_fd_pr__nfet_01v8[vth]
let vov = v(gate) - v(source) - vth
echo "ron_ohm = $&ron"
echo "vth_mv = $&vth"
echo "vov_mv = $&vov"
.endc
.end
"""
FIGURES = re.compile(r"^(ron_ohm|vth_mv|vov_mv) = (\S+)$", re.M)


def device_lines(text):
    """Every instance line of the netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line[:1] in "xX"]


def side(devices, output):
    """Devices of one side: nfet_01v8 gated by RS with OUTP or OUTN on one end and VCM on the other."""
    found = []
    for words in devices:
        if len(words) < 6 or words[5] != "sky130_fd_pr__nfet_01v8":
            continue
        drain, gate, source, body = (word.upper() for word in words[1:5])
        if gate == "RS" and {drain, source} == {output, "VCM"}:
            found.append(words)
    return found


def simulate(folder, name, devices):
    nodes = {"OUTP": "drain", "OUTN": "drain", "RS": "gate", "VCM": "source", "VSS": "0"}
    lines = []
    for index, words in enumerate(devices):
        terminals = []
        for node in words[1:5]:
            if node.upper() not in nodes:
                fail(f"a reset device has a terminal on {node}, which the bench cannot bias")
            terminals.append(nodes[node.upper()])
        lines.append(" ".join([f"xswitch{index}", *terminals, *words[5:]]))
    (folder / f"{name}.sp").write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                                   devices="\n".join(lines)))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {key: float(value) for key, value in FIGURES.findall(result.stdout)}
    if result.returncode != 0 or len(values) != 3:
        fail(f"ngspice did not give the switch figures, see {name}.log")
    return values


def main():
    folder = run_dir()
    devices = device_lines(open(os.environ["SIGNOFF_NETLIST"]).read())
    sides = {output: side(devices, output) for output in ("OUTP", "OUTN")}
    if not all(sides.values()):
        fail("no reset device gated by RS between OUTP or OUTN and VCM")

    positive = simulate(folder, "switch_p", sides["OUTP"])
    negative = simulate(folder, "switch_n", sides["OUTN"])
    figure("ron_ohm", max(positive["ron_ohm"], negative["ron_ohm"]))
    figure("vth_mv", max(positive["vth_mv"], negative["vth_mv"]) * 1e3)
    figure("vov_mv", min(positive["vov_mv"], negative["vov_mv"]) * 1e3)
    mismatch = abs(positive["ron_ohm"] - negative["ron_ohm"]) / min(positive["ron_ohm"], negative["ron_ohm"])
    figure("ron_mismatch_pct", mismatch * 100)


if __name__ == "__main__":
    main()
