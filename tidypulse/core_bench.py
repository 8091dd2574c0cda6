"""Bench of tp_core alone: its control inputs replay the whole circuit's timing at the corner.

T, RS, RSB, CLAMP and CLAMPB come from piecewise-linear sources through 100 ohm, repeating
the period that benches/core_timing.json holds for the corner. tp_bias and tp_vcmbuf bias
the core and hold VCM, and the outputs drive the mixer quad.
"""

import json
import os
from pathlib import Path

from tidypulse.bench import (PEAK_ROW, ROOT, command_bench, fail, figure, load_run, main_guard,
                             run_deck)
from tidypulse.measure import find_pulses, residual

TIMING = Path("benches/core_timing.json")
FIRST = 5e-9
TRIGGERS = 8
STOP = 86e-9
EDGE = 50e-12
SIGNALS = ["t", "rs", "rsb", "clamp", "clampb"]
SCHEMATICS = ROOT / "build" / "netlist"

DECK = """tp_core alone at {corner}, controls at the whole circuit's timing
.include {header}
.include {netlist}
.include {bias}
.include {vcmbuf}
.include benches/include/loads.spice
.option reltol=1e-4

vsupply vsrc 0 {{vdd}}
rsupply vsrc vdd 1
een ensrc 0 vdd 0 1
ren ensrc en 500

xbias en nb pb vref ref ref vdd 0 tp_bias
xvcm vref vcm pb en vcm vdd 0 tp_vcmbuf
xcore t clamp clampb rs rsb en nb pb vcm outp outn vdd 0 tp_core
xload outp outn vdd 0 mixquad

* the trigger that the timing counts from, for the measurement only
vtrig trig 0 pulse(0 {{vdd}} {first}n 100p 100p 4.9n 10n)

{sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(trig) v(outp) v(outn)
tran 10p {stop}n 0 40p
wrdata core.txt v(trig) v(outp) v(outn)
.endc
.end
"""


def schematic(cell):
    """Netlist of a block that the core's configuration does not list, as xschem wrote it."""
    path = SCHEMATICS / f"{cell}.spice"
    if not path.is_file():
        fail(f"{path} is missing: run make netlists")
    return path


def pwl(points, period):
    """The period's points repeated for every trigger, from the reference's half-swing crossing."""
    words = ["0", f"{points[0][1]:.5f}"]
    last = 0.0
    for index in range(TRIGGERS + 1):
        offset = FIRST + EDGE + index * period
        for time, value in points:
            moment = offset + time
            if moment <= last or moment > STOP:
                continue
            words += [f"{moment * 1e9:.4f}n", f"{value:.5f}"]
            last = moment
    lines = [" ".join(words[start:start + 12]) for start in range(0, len(words), 12)]
    return "\n+ ".join(lines)


def main():
    folder = command_bench()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    timing = json.loads(TIMING.read_text())
    if corner not in timing:
        fail(f"no timing for corner {corner!r} in {TIMING}")
    period = timing["period_ns"] * 1e-9
    signals = timing[corner]["signals"]

    sources = []
    for name in SIGNALS:
        sources.append(f"v{name} {name}src 0 pwl({pwl(signals[name], period)})")
        sources.append(f"r{name} {name}src {name} 100")
    deck = DECK.format(corner=corner, header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], bias=schematic("tp_bias"),
                       vcmbuf=schematic("tp_vcmbuf"), first=FIRST * 1e9,
                       stop=STOP * 1e9, sources="\n".join(sources))
    run_deck(folder, "core", deck)

    time, diff, triggers, _ = load_run(folder / "core.txt")
    triggers = triggers[:TRIGGERS]
    find_pulses(time, diff, triggers, PEAK_ROW)
    worst, windows = residual(time, diff, triggers)
    figure("code", timing[corner]["code"])
    figure("residual_mv", worst * 1e3)
    for index, value in enumerate(windows, start=1):
        figure(f"window{index}_mv", value * 1e3)


if __name__ == "__main__":
    main_guard(main)
