"""Wiring capacitance of PU, PD, OUTP and OUTN in the extracted tp_core, and each pair's mismatch.

Runs as a command bench of the sign-off tool, which gives the extracted netlist in
SIGNOFF_NETLIST. Only the capacitors that extraction adds are summed; the drawn devices
are the schematic's and are matched by LVS.
"""

import os

from tidypulse.bench import fail, figure, main_guard

PAIRS = (("PU", "PD"), ("OUTP", "OUTN"))
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def value(text):
    text = text.lower()
    for suffix, scale in SCALE.items():
        if text.endswith(suffix):
            return float(text[:-1]) * scale
    return float(text)


def core_lines(text):
    """Lines of the tp_core subcircuit alone, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, lines = False, []
    for words in (line.split() for line in joined if line.strip()):
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tp_core"
        elif head == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    return lines


def wiring(lines):
    """Total extracted capacitance on each net, to every other net."""
    total = {}
    for words in lines:
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        try:
            farads = value(words[3])
        except ValueError:
            fail(f"unreadable capacitor line: {' '.join(words)}")
        for node in words[1:3]:
            total[node.upper()] = total.get(node.upper(), 0.0) + farads
    return total


def main():
    lines = core_lines(open(os.environ["SIGNOFF_NETLIST"]).read())
    if not lines:
        fail("no tp_core subcircuit in the netlist")
    total = wiring(lines)
    for name in (net for pair in PAIRS for net in pair):
        if name not in total:
            fail(f"no extracted capacitance on {name}: the netlist is not the extracted core")
        figure(f"{name.lower()}_ff", total[name] * 1e15)
    for first, second in PAIRS:
        spread = abs(total[first] - total[second]) / min(total[first], total[second])
        figure(f"{first.lower()}_{second.lower()}_pct", spread * 100)


if __name__ == "__main__":
    main_guard(main)
