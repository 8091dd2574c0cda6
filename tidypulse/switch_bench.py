"""Reset pair at its operating point: threshold, overdrive and on resistance.

A command bench of the sign-off tool. It takes the reset devices (the nfet_01v8 of
tp_dcblock whose gate is RS) from the corner's netlist, biases one copy with source and
body on VCM = VDD/3 and gate on VDD, and reads its threshold and on resistance.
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
{device}
.control
set num_threads=1
op
let ron = 1m / abs(i(vdrain))
let vth = @m.xswitch.msky130_fd_pr__nfet_01v8[vth]
let vov = v(gate) - v(source) - vth
echo "ron_ohm = $&ron"
echo "vth_mv = $&vth"
echo "vov_mv = $&vov"
.endc
.end
"""


def subcircuit(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name] or words[:2] == [".SUBCKT", name]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return
        elif inside:
            yield line


def main():
    folder = run_dir()
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    devices = [line for line in subcircuit(text, "tp_dcblock")
               if line[:1] in "xX" and "sky130_fd_pr__nfet_01v8 " in line and line.split()[2].upper() == "RS"]
    if len(devices) != 2:
        fail(f"{len(devices)} reset devices gated by RS in tp_dcblock, two expected")
    sizes = {re.sub(r"^\S+\s+(\S+\s+){4}", "", line) for line in devices}
    if len(sizes) != 1:
        fail("the two reset devices differ in size")

    device = "xswitch drain gate source source " + sizes.pop()
    (folder / "switch.sp").write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], device=device))
    result = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "switch.log").write_text(result.stdout + result.stderr)
    values = dict(re.findall(r"^(ron_ohm|vth_mv|vov_mv) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or len(values) != 3:
        fail("ngspice did not give the switch figures, see switch.log")
    figure("ron_ohm", float(values["ron_ohm"]))
    figure("vth_mv", float(values["vth_mv"]) * 1e3)
    figure("vov_mv", float(values["vov_mv"]) * 1e3)


if __name__ == "__main__":
    main()
