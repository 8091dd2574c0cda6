"""Pulse bench: width code search, peak and width at the chosen code, wake-up from power-down.

Runs as a command bench of the sign-off tool, which gives the corner's model header and
the cells' netlists in SIGNOFF_HEADER and SIGNOFF_NETLIST and a run folder in SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from tidypulse.bench import (CM_TOLERANCE, PEAK_ROW, command_bench, fail, figure, load_run,
                             main_guard, run_deck, value_before)
from tidypulse.measure import find_pulses, scan

WIDTH_TARGET = 1.0e-9
WIDTH_LIMITS = (0.8e-9, 1.2e-9)
EN_RISE = 20e-9
WAKE_STOP = 620e-9

DECK = """tidypulse pulse bench, code {code}
.include {header}
.include {netlist}
.include benches/include/fixture.spice

vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 {enable}
vrsten rstenbit 0 dc 1
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
alter vw2 dc = {w2}
alter vw1 dc = {w1}
alter vw0 dc = {w0}
save v(trig) v(outp) v(outn) v(xdut.vcm) v(en) v(vdd)
tran 10p {stop} 0 {step}
wrdata {name}.txt v(trig) v(outp) v(outn) v(xdut.vcm) v(en) v(vdd)
.endc
.end
"""


def simulate(folder, name, code, enable="dc 1", stop=24.5e-9, step="20p"):
    deck = DECK.format(code=code, header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], enable=enable,
                       w2=code >> 2 & 1, w1=code >> 1 & 1, w0=code & 1,
                       stop=f"{stop * 1e9:.1f}n", step=step, name=name)
    run_deck(folder, name, deck)
    return load_run(folder / f"{name}.txt")


class Search:
    """Three-step binary search for the largest code not wider than 1.0 ns, then the nearer of it and the next."""

    def __init__(self, folder):
        self.folder = folder
        self.pulses = {}

    def last_pulse(self, code):
        if code not in self.pulses:
            time, diff, triggers, _ = simulate(self.folder, f"code{code}", code)
            self.pulses[code] = find_pulses(time, diff, triggers, PEAK_ROW)[-1]
        return self.pulses[code]

    def run(self):
        code = 0
        for bit in (4, 2, 1):
            if self.last_pulse(code + bit).width <= WIDTH_TARGET:
                code += bit
        if code < 7:
            here = abs(self.last_pulse(code).width - WIDTH_TARGET)
            if abs(self.last_pulse(code + 1).width - WIDTH_TARGET) < here:
                code += 1
        return code


def wake(folder, code):
    """Time from EN to the first trigger from which every pulse is good and the common mode is settled."""
    enable = f"pwl(0 0 {EN_RISE * 1e9:.1f}n 0 {EN_RISE * 1e9 + 0.1:.1f}n 1)"
    time, diff, triggers, waves = simulate(folder, "wake", code, enable, WAKE_STOP, "50p")
    en_edge = _rising(time, waves["v(en)"])
    after = triggers[triggers > en_edge]
    _, pulses = scan(time, diff, after, PEAK_ROW)

    good = []
    for trigger, pulse in zip(after, pulses):
        target = value_before(time, waves["v(vdd)"], trigger) / 3
        settled = all(abs(value_before(time, waves[name], trigger) - target) <= CM_TOLERANCE
                      for name in ("v(xdut.vcm)", "v(outp)", "v(outn)"))
        meets = (pulse is not None and pulse.peak >= PEAK_ROW
                 and WIDTH_LIMITS[0] <= pulse.width <= WIDTH_LIMITS[1])
        good.append(settled and meets)
    if not good or not good[-1]:
        # no settled pulse in the run: the wake-up is at least the run's length after EN, and
        # that lower bound is printed so that peak and width are still judged
        span = WAKE_STOP - en_edge
        print(f"note: no good pulse with the common mode settled within {span * 1e9:.0f} ns of EN; "
              "wake_ns is that lower bound", file=sys.stderr)
        return span
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return after[first] - en_edge


def _rising(time, wave):
    level = 0.5 * (np.min(wave) + np.max(wave))
    index = np.nonzero((wave[:-1] <= level) & (wave[1:] > level))[0]
    if len(index) != 1:
        fail(f"EN has {len(index)} rising edges, one expected")
    i = index[0]
    return time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])


def main():
    folder = command_bench()
    search = Search(folder)
    code = search.run()
    pulse = search.last_pulse(code)
    figure("code", code)
    figure("peak_mv", pulse.peak * 1e3)
    figure("width_ns", pulse.width * 1e9)
    if code > 0:
        figure("width_below_ns", search.last_pulse(code - 1).width * 1e9)
    if code < 7:
        figure("width_above_ns", search.last_pulse(code + 1).width * 1e9)
    figure("bank_ratio", search.last_pulse(7).width / search.last_pulse(0).width)
    for each in range(8):
        figure(f"width_code{each}_ns", search.last_pulse(each).width * 1e9)
    figure("wake_ns", wake(folder, code) * 1e9)


if __name__ == "__main__":
    main_guard(main)
