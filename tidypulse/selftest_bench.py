"""Self-test bench: tp_selftest in Icarus through d_cosim steps the whole circuit through its windows."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

from tidypulse.bench import (CM_TOLERANCE, ROOT, command_bench, edges, fail, figure, load_run,
                             main_guard, run_deck, value_before)
from tidypulse.measure import MeasurementError

SOURCES = ["rtl/tp_selftest.sv", "benches/include/tp_selftest_cosim.sv"]
PEAK_TOLERANCE = 0.10
WINDOWS = 5
PERIOD = 10e-9
FIRST_TRIGGER = 5e-9
LENGTH = 32
READ_SPAN = 1e-9
FOLLOW_SPAN = 0.5e-9
FOLLOW_STEP = 5e-12
REVERSAL_LIMIT = 20e-12
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!$")

# window: name, TEST, SEL1, SEL0, RSTEN at the pins while the held value is read
PLAN = [
    ("zero", 1, 1, 0, 1),
    ("positive", 1, 0, 0, 1),
    ("negative", 1, 0, 1, 1),
    ("negative_open", 1, 0, 1, 0),
    ("dc", 1, 1, 1, 1),
]

FIXTURE = """.include {header}
.include {netlist}
.include benches/include/fixture.spice
"""

SEARCH = """tidypulse self-test, width code search
""" + FIXTURE + """
vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1
vrsten rstenbit 0 dc 1
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0

.include benches/include/codesearch.spice
.end
"""

PEAKS = ("positive", "negative", "negative_open")
CHECKS = [name for name, *_ in PLAN] + ["reset_pair"]

PINS = " ".join(f"v({node})" for node in (
    "trig", "outp", "outn", "atp", "atn", "xdut.vcm", "test", "sel1", "sel0", "rsten", "phclr",
    "strobebit", "donebit", "xdut.holdp", "xdut.holdn"))

SEQUENCE = """tidypulse self-test through the sequencer, code {code}
""" + FIXTURE + """.include benches/include/selftest_sequencer.spice

vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1

* d_cosim loses its Icarus ports in a second analysis, so the deck runs one
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
alter vw2 dc = {w2}
alter vw1 dc = {w1}
alter vw0 dc = {w0}
save {pins}
tran 10p {stop} 0 50p
wrdata selftest.txt {pins}
.endc
.end
"""


def verdicts(held, true, vcm):
    """Whether each window's held value lies in its range, all ranges taken from the same run.

    The zero and negative windows may stray from their true values by 10% of the true positive
    peak, the detector's accuracy at full scale. The reset pair passes its check when the negative
    peak held with RSTEN at 0 exceeds the one held with RSTEN at 1.
    """
    allowance = PEAK_TOLERANCE * true["positive"]
    inside = {
        "zero": abs(held["zero"]) <= allowance,
        "positive": abs(held["positive"] - true["positive"]) <= allowance,
        "negative": abs(held["negative"] - true["negative"]) <= allowance,
        "negative_open": abs(held["negative_open"] - true["negative_open"]) <= allowance,
        "dc": abs(held["dc"] - vcm) <= CM_TOLERANCE,
        "reset_pair": held["negative_open"] > held["negative"],
    }
    return {name: inside[name] for name in CHECKS}


def followed_peak(time, wave, span=FOLLOW_SPAN):
    """Largest mean of a waveform over any interval of the given span.

    The detector follows the 1 ns pulse but not the 0.3 ns spike at the RS close, so the true
    negative peak is taken after this mean.
    """
    if time[-1] - time[0] < span:
        raise MeasurementError(f"a record of {(time[-1] - time[0]) * 1e9:.3f} ns is shorter than the span")
    grid = np.arange(time[0], time[-1], FOLLOW_STEP)
    count = int(round(span / FOLLOW_STEP))
    kernel = np.ones(count) / count
    return float(np.max(np.convolve(np.interp(grid, time, wave), kernel, mode="valid")))


def compile_sequencer(folder):
    if shutil.which("iverilog") is None:
        fail("iverilog is not installed")
    command = ["iverilog", "-g2012", "-Wall", "-o", "tp_selftest.vvp", "-s", "tp_selftest_cosim",
               *(str(ROOT / source) for source in SOURCES)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "tp_selftest.vvp").is_file():
        fail("iverilog failed, see iverilog.log")


def search_code(folder, names):
    run_deck(folder, "search", SEARCH.format(**names))
    found = re.findall(r"^code = (\d+)\s*$", (folder / "search.log").read_text(), re.M)
    if len(found) != 1:
        fail("the code search printed no single code, see search.log")
    return int(found[0])


def run_sequence(folder, deck):
    """Run the d_cosim deck; the shim's time reversals are accepted up to REVERSAL_LIMIT, any other error fails."""
    (folder / "selftest.sp").write_text(deck)
    with open(folder / "selftest.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "selftest.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    # progress lines carry no newline, so a message can follow one on the same line
    text = (folder / "selftest.log").read_text().replace("Error:", "\nError:")
    reversal = 0.0
    for line in text.splitlines():
        line = line.strip()
        if not line.lower().startswith("error"):
            continue
        found = REVERSAL.match(line)
        if found is None:
            fail(f"ngspice failed on selftest.sp: {line}")
        reversal = max(reversal, float(found[1]) - float(found[2]))
    if result.returncode != 0:
        fail("ngspice failed on selftest.sp, see selftest.log")
    if reversal > REVERSAL_LIMIT:
        fail(f"the Icarus shim stepped back {reversal * 1e12:.1f} ps, more than {REVERSAL_LIMIT * 1e12:.0f} ps")
    return reversal


def falling(time, wave, count, name):
    found = edges(time, wave, 0.5 * float(np.max(wave)), rising=False)
    if len(found) != count:
        fail(f"{name} falls {len(found)} times, {count} expected")
    return found


def main():
    folder = command_bench()
    if not os.environ.get("SIGNOFF_VDD"):
        fail("SIGNOFF_VDD is not set")
    names = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    compile_sequencer(folder)
    code = search_code(folder, names)

    # the last strobe ends on the trigger after the fifth window
    stop = FIRST_TRIGGER + WINDOWS * LENGTH * PERIOD + 1e-9
    reversal = run_sequence(folder, SEQUENCE.format(code=code, w2=code >> 2 & 1, w1=code >> 1 & 1,
                                                    w0=code & 1, pins=PINS, stop=f"{stop * 1e9:.1f}n",
                                                    **names))
    figure("code", code)
    figure("reversal_ps", reversal * 1e12)
    evaluate(folder)


def evaluate(folder):
    time, diff, _, waves = load_run(folder / "selftest.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    held_wave = waves["v(atp)"] - waves["v(atn)"]

    strobes = falling(time, waves["v(strobebit)"], WINDOWS, "STROBE")
    clears = falling(time, waves["v(phclr)"], WINDOWS, "PHCLR")
    if np.max(waves["v(donebit)"]) < 0.5 or np.any(clears > strobes):
        fail("the sequencer did not clear, strobe and finish in order")

    held, true, spike = {}, {}, {}
    for (name, *levels), clear, strobe in zip(PLAN, clears, strobes):
        end = strobe - READ_SPAN
        pins = [value_before(time, waves[f"v({pin})"], end, READ_SPAN) > vdd / 2
                for pin in ("test", "sel1", "sel0", "rsten")]
        if pins != [bool(level) for level in levels]:
            fail(f"window {name}: TEST, SEL1, SEL0, RSTEN read {pins} at the strobe")
        held[name] = value_before(time, held_wave, end, READ_SPAN)
        if name in PEAKS:
            span = (time >= clear) & (time <= end)
            if name == "positive":
                true[name] = float(np.max(diff[span]))
            else:
                spike[name] = float(np.max(-diff[span]))
                true[name] = followed_peak(time[span], -diff[span])
        if name == "dc":
            vcm = value_before(time, waves["v(xdut.vcm)"], end, READ_SPAN)

    inside = verdicts(held, true, vcm)

    for name, *_ in PLAN:
        figure(f"held_{name}_mv", held[name] * 1e3)
        if name in PEAKS:
            figure(f"true_{name}_mv", true[name] * 1e3)
            figure(f"error_{name}_pct", (held[name] - true[name]) / true[name] * 100)
        if name in spike:
            figure(f"spike_{name}_mv", spike[name] * 1e3)
    figure("vcm_mv", vcm * 1e3)
    figure("errors", sum(not ok for ok in inside.values()))
    for name in CHECKS:
        if not inside[name]:
            print(f"note: check {name} failed", file=sys.stderr)


if __name__ == "__main__":
    main_guard(main)
