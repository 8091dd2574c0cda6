"""Model bench: block runs give the model its parameters, then the model and the whole circuit
give the residual with the reset pair on and off.

Runs as a command bench of the sign-off tool at one corner, with the corner's model header and
the cells' netlists in SIGNOFF_HEADER and SIGNOFF_NETLIST and a run folder in SIGNOFF_DIR.
"""

import os
import re

import numpy as np
from scipy.optimize import least_squares

from tidypulse import model
from tidypulse.bench import (PEAK_ROW, ROOT, command_bench, edges, fail, figure, load_run,
                             main_guard, run_deck)
from tidypulse.measure import find_pulses, residual, trigger_times
from tidypulse.waveform import read_wrdata

PERIOD = 10e-9
FIRST = 5e-9
TRIGGERS = 8
# levels of PU and PD against VCM, one of each per copy of the core; the steps are fine where the
# current bends: PU as its mirror runs out of headroom, PD as its sink does and as the junctions
# of the clamps, whose body is VCM, start to conduct
PU_LEVELS = (-0.3, -0.15, 0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.0, 1.1, 1.2, 1.275, 1.35)
PD_LEVELS = (0.3, 0.15, 0.0, -0.15, -0.25, -0.325, -0.4, -0.45, -0.5, -0.525, -0.55, -0.575, -0.6, -0.65)
RELEASE_PROBE = 9e-9
LEVEL_STEP = 5e-3

CIRCUIT = """tidypulse whole circuit for the model, reset pair {mode}
.include {header}
.include {netlist}
.include benches/include/fixture.spice
.option reltol=1e-4

vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1
vrsten rstenbit 0 dc {rsten}
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0
{search}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
{code}
save v(trig) v(outp) v(outn)
tran 10p 86n 0 40p
wrdata {name}.txt v(trig) v(outp) v(outn)
.endc
.end
"""

# the pulse path at the code: the trigger generator and switch control drive the drawn core with
# its T held low, so that its outputs show the release alone; copies of the drawn core with the
# shaper outputs held at VCM plus a level give the shaper's current against its output level.
# The copies take T, NB and PB through ideal followers of the pulse path's own, because the
# pulse kicks the bias lines by about 100 mV and a copy must see them as the core does.
PULSE = """tidypulse model block run: pulse path and release at code {code}
.include {header}
.include {netlist}
.include probe.spice
.include benches/include/loads.spice
.option reltol=1e-4

vsupply vsrc 0 {{vdd}}
rsupply vsrc vdd 1
vtrig tsrc 0 pulse(0 {{vdd}} 5n 100p 100p 4.9n 10n)
rtrig tsrc trig 50
ven en 0 {{vdd}}
vrsten rsten 0 {{vdd}}
vw2 w2 0 {w2}
vw1 w1 0 {w1}
vw0 w0 0 {w0}

xbias en nb pb vref ref ref vdd 0 tp_bias
xvcm vref vcm pb en vcm vdd 0 tp_vcmbuf
xtrig trig w0 w1 w2 en nb pb t edge vdd 0 tp_trigen
xswitch edge t en rsten nb pb rs rsb clamp clampb vdd 0 tp_swctl
vmixer vmixer 0 {{vdd}}
xload outp outn vmixer 0 mixquad

* the core that shows the release has a bias of its own, so that the pulse path's bias lines
* carry one shaper as in the whole circuit
xbiasr en nbr pbr vrefr refr refr vdd 0 tp_bias
xcore 0 clamp clampb rs rsb en nbr pbr vcm outp outn vdd 0 tp_core

* the test mux and detector on its outputs, off as in mission mode
vtest test 0 0
xmux outp outn vcm test 0 0 pt dp dn holdp holdn atp atn vdd 0 tp_tmux
xhold dp dn test 0 0 0 nbr pt vcm holdp holdn vdd 0 tp_peakhold
xloadatp atp 0 testload
xloadatn atn 0 testload

* T loaded by a second drawn core with its pair and clamps open, and the top level's wire estimates
xcoret t 0 vdd 0 vdd en nb pb vcm outpt outnt vdd 0 tp_core
xloadt outpt outnt vmixer 0 mixquad
epu pu_ref 0 vcm 0 1
cwt t 0 20f
cwedge edge 0 10f
cwrs rs 0 25f
cwrsb rsb 0 25f
cwclamp clamp 0 15f
cwclampb clampb 0 15f
cwnb nb 0 40f
cwpb pb 0 40f
cwvcm vcm 0 60f
cwoutp outp 0 30f
cwoutn outn 0 30f

{copies}

* every latch in the state that EN leaves, as in the bench fixture
.ic v(xtrig.q)=0 v(xtrig.q_b)={{vdd}} v(xswitch.armb)=0 v(xswitch.kb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(trig) v(t) v(rs) v(clamp) v(outp) v(outn) v(vcm) {currents}
tran 10p 25n 0 20p
wrdata pulse.txt v(trig) v(t) v(rs) v(clamp) v(outp) v(outn) v(vcm) {currents}
.endc
.end
"""

COPY = """rsupply{k} vsrc vdd{k} 1
et{k} t{k} 0 t 0 1
enb{k} nb{k} 0 nb 0 1
epb{k} pb{k} 0 pb 0 1
evcm{k} vcm{k} 0 vcm 0 1
xcore{k} t{k} 0 vdd{k} 0 vdd{k} en nb{k} pb{k} vcm{k} outp{k} outn{k} vdd{k} 0 pu{k} pd{k} tp_core_probe
vpu{k} pu{k} pu_ref dc {up}
vpd{k} pd{k} pu_ref dc {down}"""

# small-signal view of the drawn core's DC block with the shaper at rest, driven differentially
# so that VCM carries no signal current: into the outputs in three switch states, then into PU
# and PD, which alone tells the shaper node's capacitance from the load's
FILTER = """tidypulse model block run: DC block admittance
.include {header}
.include {netlist}
.include probe.spice
.include benches/include/loads.spice

vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias en nb pb vref ref ref vdd 0 tp_bias
xvcm vref vcm pb en vcm vdd 0 tp_vcmbuf
vrs rs 0 0
vrsb rsb 0 {{vdd}}
vclamp clamp 0 {{vdd}}
vclampb clampb 0 0
xcore 0 clamp clampb rs rsb en nb pb vcm outp outn vdd 0 pu pd tp_core_probe
vmixer vmixer 0 {{vdd}}
xload outp outn vmixer 0 mixquad

* the outputs' other loads in the whole circuit: the test mux and detector, off as in mission
* mode, and the top level's wire estimates
vtest test 0 0
xmux outp outn vcm test 0 0 pt dp dn holdp holdn atp atn vdd 0 tp_tmux
xhold dp dn test 0 0 0 nb pt vcm holdp holdn vdd 0 tp_peakhold
xloadatp atp 0 testload
xloadatn atn 0 testload
cwoutp outp 0 30f
cwoutn outn 0 30f
cwpt pt 0 20f
cwvcm vcm 0 60f

ip 0 outp dc 0 ac 0.5
in 0 outn dc 0 ac 0.5 180
inodep 0 pu dc 0 ac 0.5
inoden 0 pd dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
alter @inodep[acmag] = 0
alter @inoden[acmag] = 0
ac dec 10 10k 3g
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata clamped.txt zr zi
alter vclamp dc = 0
alter vclampb dc = {supply}
ac dec 10 10k 3g
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata open.txt zr zi
alter @ip[acmag] = 0
alter @in[acmag] = 0
alter @inodep[acmag] = 0.5
alter @inoden[acmag] = 0.5
ac dec 10 10k 3g
let zr = real(v(pu) - v(pd))
let zi = imag(v(pu) - v(pd))
wrdata node.txt zr zi
alter @inodep[acmag] = 0
alter @inoden[acmag] = 0
alter @ip[acmag] = 0.5
alter @in[acmag] = 0.5
alter vclamp dc = {supply}
alter vclampb dc = 0
alter vrs dc = {supply}
alter vrsb dc = 0
ac dec 10 10k 3g
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata reset.txt zr zi
.endc
.end
"""


def supply():
    if not os.environ.get("SIGNOFF_VDD"):
        fail("SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"])


def env():
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}


def bits(code):
    return code >> 2 & 1, code >> 1 & 1, code & 1


def circuit(folder, name, rsten, code=None):
    """The whole circuit over 8 triggers; without a code, the width code search runs first."""
    if code is None:
        search = ".include benches/include/codesearch.spice"
        setting = ""
    else:
        search = ""
        setting = "\n".join(f"alter vw{bit} dc = {value}" for bit, value in zip((2, 1, 0), bits(code)))
    run_deck(folder, name, CIRCUIT.format(mode="on" if rsten else "off", rsten=rsten, search=search,
                                          code=setting, name=name, **env()))
    time, diff, triggers, _ = load_run(folder / f"{name}.txt")
    if len(triggers) < TRIGGERS:
        fail(f"{name}: {len(triggers)} triggers, {TRIGGERS} expected")
    triggers = triggers[:TRIGGERS]
    find_pulses(time, diff, triggers, PEAK_ROW)
    worst, _ = residual(time, diff, triggers)
    if code is None:
        found = re.findall(r"^code = (\d+)", (folder / f"{name}.log").read_text(), re.M)
        if len(found) != 1:
            fail(f"{name}: the code search printed no code")
        code = int(found[0])
    return worst, code


def crossing(time, wave, level, rising, after):
    found = edges(time, wave, level, rising)
    found = found[found > after]
    if len(found) == 0:
        fail(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    return float(found[0])


def probe_core(folder):
    """The drawn core's netlist with its shaper outputs PU and PD brought out as ports."""
    lines, inside = [], False
    for line in open(os.environ["SIGNOFF_NETLIST"]).read().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "tp_core":
            inside = True
            line = line.replace(words[1], "tp_core_probe", 1)
            lines.append(line)
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                # the header may run on over continuation lines, so the ports go on one of their own
                header = next(index for index, text in enumerate(lines)
                              if text.split()[:1] and text.split()[0].lower() == ".subckt")
                end = header + 1
                while end < len(lines) and lines[end].startswith("+"):
                    end += 1
                lines.insert(end, "+ PU PD")
                lines.append(".ends tp_core_probe")
                break
            lines.append(line)
    if not lines or not lines[-1].startswith(".ends"):
        fail("no tp_core subcircuit in the netlist")
    (folder / "probe.spice").write_text("\n".join(lines) + "\n")


def pulse_path(folder, code, simulate=True):
    """Shaper current table, switch timing and the release's output step, from the pulse path."""
    w2, w1, w0 = bits(code)
    vdd = supply()
    if simulate:
        probe_core(folder)
        copies = "\n".join(COPY.format(k=k, up=up, down=down)
                            for k, (up, down) in enumerate(zip(PU_LEVELS, PD_LEVELS)))
        names = " ".join(f"i(vpu{k}) i(vpd{k})" for k in range(len(PU_LEVELS)))
        deck = PULSE.format(code=code, w2=w2 * vdd, w1=w1 * vdd, w0=w0 * vdd, copies=copies,
                            currents=names, **env())
        run_deck(folder, "pulse", deck)
    waves = read_wrdata(folder / "pulse.txt")
    time = waves["time"]
    triggers = trigger_times(time, waves["v(trig)"])
    if len(triggers) < 2:
        fail("pulse path: fewer than two triggers")
    trigger = float(triggers[1])
    half = 0.5 * vdd

    # switch events of the second period
    timing = model.Timing(
        clamp_open=crossing(time, waves["v(clamp)"], half, False, trigger) - trigger,
        close=crossing(time, waves["v(rs)"], half, True, trigger) - trigger,
        clamp_close=crossing(time, waves["v(clamp)"], half, True, trigger + 1e-9) - trigger,
        release=crossing(time, waves["v(rs)"], half, False, trigger) - trigger)

    # shaper current of the second period against its output level
    grid = np.arange(0.0, PERIOD, 10e-12)
    tables = {}
    for side, prefix, levels in (("p", "i(vpu", PU_LEVELS), ("n", "i(vpd", PD_LEVELS)):
        rows = [np.interp(trigger + grid, time, waves[f"{prefix}{k})"]) for k in range(len(levels))]
        order = np.argsort(levels)
        tables[side] = model.Shaper(grid, np.array(levels)[order], np.array(rows)[order], LEVEL_STEP)

    # output steps of the drawn core without a pulse, at the start of the residual window
    probe = trigger + RELEASE_PROBE
    steps = {side: float(np.interp(probe, time, waves[f"v(out{side})"] - waves["v(vcm)"]))
             for side in ("p", "n")}

    # slope of the triangle at mid swing, the bank's I/C
    t_wave = waves["v(t)"]
    select = (time > trigger) & (time < trigger + 3e-9)
    top = float(np.max(t_wave[select]))
    rise = crossing(time, t_wave, 0.5 * top, True, trigger)
    slope = float(np.interp(rise, time[1:], np.diff(t_wave) / np.diff(time)))
    return tables, timing, steps, slope, top


def fit_filter(folder, simulate=True):
    """Lumped DC block of one side from its differential admittance in three switch states."""
    if simulate:
        probe_core(folder)
        run_deck(folder, "filter", FILTER.format(supply=supply(), **env()))
    states = {}
    for name in ("clamped", "open", "reset", "node"):
        data = np.loadtxt(folder / f"{name}.txt")
        if data.ndim != 2 or data.shape[1] < 3:
            fail(f"filter: {name}.txt is not a table of frequency, real and imaginary parts")
        frequency = data[:, 0]
        states[name] = (2 * np.pi * frequency, data[:, 1] + 1j * data[:, 2])

    def predicted(values):
        r, c, c_out, c_pu, g_rest, r_clamp, r_on = np.exp(values)
        out = []
        for name, (omega, _) in states.items():
            if name == "node":
                out.append(1 / model.side_admittance(omega, 1 / g_rest, c, c_pu, 1 / r, c_out))
                continue
            g_pu = g_rest + (1 / r_clamp if name in ("clamped", "reset") else 0.0)
            g_out = 1 / r_on if name == "reset" else 0.0
            out.append(1 / model.side_admittance(omega, r, c, c_out, g_pu, c_pu, g_out))
        return out

    def error(values):
        terms = []
        for z_model, (_, z_run) in zip(predicted(values), states.values()):
            relative = (z_model - z_run) / np.abs(z_run)
            terms += [relative.real, relative.imag]
        return np.concatenate(terms)

    start = np.log([700.0, 6e-12, 0.4e-12, 0.4e-12, 5e-5, 30.0, 30.0])
    result = least_squares(error, start, x_scale=1.0)
    if not result.success:
        fail(f"filter fit failed: {result.message}")
    r, c, c_out, c_pu, g_rest, r_clamp, r_on = np.exp(result.x)
    worst = float(np.max(np.abs(error(result.x))))
    return model.Filter(r, c, c_out, c_pu, g_rest, r_clamp, r_on), worst


STAGES = (("noise_buffer", "slope_buffer"), ("noise_reset", "slope_reset"), ("noise_pu", "slope_pu"),
          ("noise_pd", "slope_pd"), ("noise_dcblock", "slope_diff"))


def stage_noise(folder):
    """Output noise and slope of each stage, from the stages of the jitter bench's deck."""
    lines = (ROOT / "benches" / "jitter.sp").read_text().splitlines()[1:]
    names = [name for pair in STAGES for name in pair]
    echoes = [f'echo "{name} = ${name}"' for name in names]
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    deck = "\n".join(["tidypulse model block run: stage noise", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[:end] + echoes + lines[end:])
    run_deck(folder, "noise", deck + "\n")
    text = (folder / "noise.log").read_text()
    values = {}
    for name in names + ["jitter_ramp_ps"]:
        found = re.findall(rf"^{name} = (\S+)", text, re.M)
        if len(found) != 1:
            fail(f"noise: {name} was not printed once, see noise.log")
        values[name] = float(found[0])
    noises = [values[noise] for noise, _ in STAGES] + [values["jitter_ramp_ps"] * 1e-12]
    slopes = [values[slope] for _, slope in STAGES] + [1.0]
    return noises, slopes


def model_burst(tables, filt, timing, charges, reset):
    """OUTP - OUTN of the model over the circuit's burst, with the triggers at the same times."""
    outputs = {}
    for side in ("p", "n"):
        time, _, output, _ = model.side_run(tables[side], filt, PERIOD, TRIGGERS + 1, reset=reset,
                                            timing=timing, charge=charges[side])
        outputs[side] = output
    triggers = np.arange(TRIGGERS + 1) * PERIOD
    return time, outputs["p"] - outputs["n"], triggers


def main():
    folder = command_bench()

    # width code search on the whole circuit, as every bench of the width does
    circuit_on, code = circuit(folder, "circuit_on", 1)

    # block runs
    tables, timing, steps, slope, t_top = pulse_path(folder, code)
    filt, fit_error = fit_filter(folder)
    noises, slopes = stage_noise(folder)

    # release charge of each side that leaves the block run's step at the window's start
    charges = {}
    for side in ("p", "n"):
        time, _, output, _ = model.side_run(tables[side], filt, PERIOD, 2, reset=True, timing=timing,
                                            charge=1e-15, idle=True)
        unit = np.interp(PERIOD + RELEASE_PROBE, time, output)
        charges[side] = steps[side] / unit * 1e-15

    # the model against the whole circuit
    time, diff, triggers = model_burst(tables, filt, timing, charges, reset=True)
    model_on, _ = residual(time, diff, triggers[:TRIGGERS])
    circuit_off, _ = circuit(folder, "circuit_off", 0, code)
    time_off, diff_off, _ = model_burst(tables, filt, timing, charges, reset=False)
    model_off, _ = residual(time_off, diff_off, triggers[:TRIGGERS])

    # steady state of a long burst with the pair held open, which the circuit reaches only after
    # microseconds because the shaper outputs rest on their weak rest devices
    steady = {}
    for side in ("p", "n"):
        state = model.steady_state(tables[side], filt, PERIOD)
        phase_time, _, output, _ = model.side_run(tables[side], filt, PERIOD, 1, start=state)
        steady[side] = output
    window_select = phase_time >= RELEASE_PROBE
    steady_off = float(np.max(np.abs(steady["p"] - steady["n"])[window_select]))

    # envelope and line of the periodic waveform in mission mode
    period_select = (time >= (TRIGGERS - 1) * PERIOD) & (time < TRIGGERS * PERIOD)
    phase = time[period_select] - (TRIGGERS - 1) * PERIOD
    wave = diff[period_select]
    np.savetxt(folder / "model_period.txt", np.column_stack([phase, wave]), header="time outp_minus_outn")
    train = model.line(phase, wave, PERIOD)
    window = model.line(phase, wave, PERIOD, RELEASE_PROBE, PERIOD)
    peak = float(np.max(wave))
    width = model.width_at_half(phase, wave)
    current_p = max(tables["p"].current(t, 0.0) for t in tables["p"].time)
    current_n = -min(tables["n"].current(t, 0.0) for t in tables["n"].time)

    # closed forms beside the integrated model: charge left at the release, the release's
    # differential step, and the tail that a plain first-order high pass would leave
    charge = np.trapezoid([tables["p"].current(t, 0.0) for t in tables["p"].time], tables["p"].time)
    left = model.reset_left(charge / (filt.c + filt.c_pu), timing.release - timing.clamp_close,
                            filt.r_on, filt.r_clamp, filt.c)
    step = model.release_step(charges["p"], charges["n"], filt.c + filt.c_out, filt.c + filt.c_out)
    area = float(np.trapezoid(np.clip(wave, 0.0, None), phase))
    plain = model.periodic_tail(RELEASE_PROBE - phase[int(np.argmax(wave))], area, filt.r * filt.c, PERIOD)

    figure("code", code)
    figure("residual_error_mv", max(abs(model_on - circuit_on), abs(model_off - circuit_off)) * 1e3)
    figure("residual_on_model_mv", model_on * 1e3)
    figure("residual_on_circuit_mv", circuit_on * 1e3)
    figure("residual_off_model_mv", model_off * 1e3)
    figure("residual_off_circuit_mv", circuit_off * 1e3)
    figure("residual_off_steady_model_mv", steady_off * 1e3)
    figure("reset_left_uv", left * 1e6)
    figure("release_step_uv", step * 1e6)
    figure("first_order_off_tail_mv", plain * 1e3)
    figure("line_rejection_db", model.rejection_db(window, train))
    figure("train_line_mv", train * 1e3)
    figure("window_line_mv", window * 1e3)
    figure("amplitude_mv", peak * 1e3)
    figure("amplitude_ir_mv", model.amplitude(current_p + current_n, filt.r) * 1e3)
    figure("width_ns", width * 1e9)
    figure("jitter_ps", model.jitter(noises, slopes) * 1e12)
    figure("ramp_slope_v_per_ns", slope * 1e-9)
    figure("ramp_time_ns", model.ramp_time(t_top, slope) * 1e9)
    figure("filter_r_ohm", filt.r)
    figure("filter_c_pf", filt.c * 1e12)
    figure("output_c_pf", filt.c_out * 1e12)
    figure("shaper_c_pf", filt.c_pu * 1e12)
    figure("rest_r_kohm", 1e-3 / filt.g_rest)
    figure("clamp_r_ohm", filt.r_clamp)
    figure("pair_r_ohm", filt.r_on)
    figure("filter_fit_error_pct", fit_error * 100)
    figure("pulse_current_p_ua", current_p * 1e6)
    figure("pulse_current_n_ua", current_n * 1e6)
    figure("clamp_open_ns", timing.clamp_open * 1e9)
    figure("rs_close_ns", timing.close * 1e9)
    figure("clamp_close_ns", timing.clamp_close * 1e9)
    figure("rs_release_ns", timing.release * 1e9)
    figure("release_charge_p_fc", charges["p"] * 1e15)
    figure("release_charge_n_fc", charges["n"] * 1e15)


if __name__ == "__main__":
    main_guard(main)
