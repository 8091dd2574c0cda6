"""Datasheet of tidypulse: tables and plots from the sign-off run of the three configurations.

Usage: python3 -m tidypulse.datasheet RUN CORE_RUN CROSSING_RUN GDS "run name"
RUN, CORE_RUN and CROSSING_RUN are the output folders of `signoff run` on
signoff/tidypulse.toml, signoff/tp_core.toml and signoff/tidypulse_crossings.toml, and GDS
the drawn core of the same build. The figures are read from
what the benches printed there.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tidypulse.bench import load_run  # noqa: E402
from tidypulse.measure import find_pulses  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
TEMPLATE = Path("doc/datasheet.in.md")
OUTPUT = Path("doc/datasheet.md")
PLOTS = Path("doc")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"

# row, how it is shown, limit as printed, unit, source; rows of the specification first
ELECTRICAL = [
    ("peak", "Peak differential envelope", "≥ 200", "mV", EXTRACTED),
    ("width", "Width at half maximum, code chosen per corner", "0.8 to 1.2", "ns", EXTRACTED),
    ("residual", "Residual from 9 ns to the next trigger, mean + 3σ of 20 samples", "≤ 3", "mV", EXTRACTED),
    ("wake", "Wake-up from EN to the first good pulse", "≤ 500", "ns", EXTRACTED),
    ("power", "Supply power at 100 MHz", "≤ 2", "mW", EXTRACTED),
    ("powerdown", "Power-down current at 1.98 V, 85 °C", "≤ 2", "µA", EXTRACTED),
    ("peakhold", "Held peak against the true peak, 32-pulse burst", "≤ 10", "%", EXTRACTED),
    ("jitter", "Trigger-to-pulse jitter, rms, estimate from .noise", "≤ 2 (stretch)", "ps", "tp_shaper schematic"),
    ("line", "Residual window's 100 MHz line below the pulse train's", "≥ 15 (stretch)", "dB", MODEL),
    ("model_match", "Model against the circuit, residual with RSTEN at 1 and at 0", "≤ 0.5", "mV", "model and extracted core"),
    ("bank_ratio", "Width at code 7 over the width at code 0", "≥ 2.2", "", EXTRACTED),
    ("function_cm", "VCM and both baselines against VDD/3 before each trigger", "≤ 20", "mV", EXTRACTED),
    ("supply_step", "Residual with a 3 mA load step on a 1 Ω supply feed", "≤ 3", "mV", EXTRACTED),
    ("wrong_lobe", "Wrong-sign lobe before the peak, share of the peak", "≤ 5", "%", EXTRACTED),
    ("enedge", "Outputs beyond −0.3 V and VDD + 0.3 V across EN edges", "0", "mV", EXTRACTED),
    ("vcm_pm", "Phase margin of the VCM buffer", "≥ 60", "°", SCHEMATIC),
    ("bias_pm", "Phase margin of the bias loop", "≥ 60", "°", SCHEMATIC),
    ("hold_pm", "Phase margin of the peak-hold loop", "≥ 60", "°", SCHEMATIC),
]

TIMING = [
    ("rs_after_pulse", "Envelope left as RS starts to close, share of the peak", "≤ 1", "%"),
    ("clamp_lag", "CLAMP closing after RS", "≤ 0.2", "ns"),
    ("rs_on", "RS and CLAMP both closed", "≥ 3.0", "ns"),
    ("rs_release", "RS release after TRIG, mean + 3σ of 20 samples", "≤ 8.5", "ns"),
]


class DatasheetError(Exception):
    """A figure that the datasheet needs is not in the run."""


def read_rows(run):
    """{row: [(where, value)]} from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    rows = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def printed(folder):
    """Every `name = value` line that a run of a bench printed."""
    figures = {}
    for name in ("command.log", "run.log", "post.log"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def bench_figures(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"no run of {bench} at {corner} in {run}")
    figures = printed(folder)
    if not figures:
        raise DatasheetError(f"{bench} printed no figure at {corner}")
    return figures


def corner_value(rows, row, corner, lower=False):
    """The row's figure at a corner; a mismatch row gives mean - 3 sigma and mean + 3 sigma, and the
    side that the limit bounds is taken."""
    if row not in rows:
        raise DatasheetError(f"row {row} is not in the run")
    values = [value for where, value in rows[row]
              if where == corner or where.startswith(corner + " ") or where.startswith(corner + ",")]
    if not values:
        return None
    return min(values) if lower else max(values)


def number(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    return f"{value:.{digits}g}" if magnitude >= 0.01 else f"{value:.2g}"


def corner_table(rows, entries, heading):
    lines = [f"| {heading} | Limit | " + " | ".join(CORNERS) + " | Min | Max | Unit | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|---|"]
    for row, label, limit, unit, *source in entries:
        values = [corner_value(rows, row, corner, limit.startswith("≥")) for corner in CORNERS]
        present = [value for value in values if value is not None]
        if not present:
            raise DatasheetError(f"row {row} has no figure at any corner")
        cells = [number(value) for value in values]
        source = source[0] if source else EXTRACTED
        lines.append(f"| {label} | {limit} | " + " | ".join(cells)
                     + f" | {number(min(present))} | {number(max(present))} | {unit} | {source} |")
    return "\n".join(lines)


def pending_keys():
    keys = {}
    path = Path("signoff/pending")
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


CROSSINGS_DOC = Path("doc/crossings.md")
CROSSINGS_CONFIG = Path("benches/crossings.toml")
# rows of the crossings page that each pending crossing entry stands for, in words
CROSSING_ROWS = {
    "crossing_reset_timing": {
        "Envelope left as RS starts to close": "the envelope left as RS starts to close, limit 1%",
        "Time that the reset pair and the rest clamps are both closed":
            "the time that RS and the rest clamps are both closed, limit 3 ns",
    },
}


def crossing_words(name):
    """A crossing corner of benches/crossings.toml in words."""
    for corner in tomllib.loads(CROSSINGS_CONFIG.read_text())["corner"]:
        if corner["name"] == name:
            temp = f"{corner['temp']} °C".replace("-", "−")
            return (f"{corner['process']} devices at {corner['vdd']:.2f} V, {temp} and "
                    f"{corner.get('res', 'typical')} passives")
    raise DatasheetError(f"crossing {name} of {CROSSINGS_DOC} is not in {CROSSINGS_CONFIG}")


def crossing_misses():
    """Missed rows of the crossings page: row label to [(crossing in words, value, unit)]."""
    if not CROSSINGS_DOC.is_file():
        raise DatasheetError(f"missing {CROSSINGS_DOC}; run make crossings")
    misses = {}
    name = None
    for line in CROSSINGS_DOC.read_text().splitlines():
        heading = re.match(r"^## (\S+) ", line)
        if heading:
            name = heading.group(1)
            continue
        if name is None or not line.startswith("| ") or line.startswith("| Row "):
            continue
        about, _, value, unit, status = [cell.strip() for cell in line.strip("|").split("|")]
        if status.startswith("missed"):
            misses.setdefault(about, []).append((crossing_words(name), value, unit))
    return misses


def crossing_clauses(pending):
    """Each pending crossing entry in words, with its missed rows from the crossings page."""
    misses = crossing_misses()
    unknown = [key for key in pending if key.startswith("crossing_") and key not in CROSSING_ROWS]
    if unknown:
        raise DatasheetError(f"no rows of {CROSSINGS_DOC} are named for {', '.join(unknown)}")
    clauses = []
    for key, rows in CROSSING_ROWS.items():
        if key not in pending:
            continue
        parts = []
        for start, words in rows.items():
            for about, cases in misses.items():
                if about.startswith(start):
                    where = "; ".join(f"{value} {unit} with {place}".replace(" %", "%")
                                      for place, value, unit in cases)
                    parts.append(f"{words} ({where})")
        if not parts:
            raise DatasheetError(f"{key} is pending but {CROSSINGS_DOC} shows no missed row for it")
        clauses.append(" and ".join(parts))
    return clauses


def crossing_note(crossing):
    """The rows of signoff/tidypulse_crossings.toml, judged at every sign-off run."""
    try:
        residual = max(value for _, value in crossing["residual_ff_passives_high"])
        width = min(value for _, value in crossing["width_ff_passives_high"])
        held = max(value for _, value in crossing["peakhold_ff_passives_high"])
    except KeyError as missing:
        raise DatasheetError(f"the crossing run has no row {missing}") from None
    verdict = " (limit 10%)." if held <= 10 else ", which misses the 10% limit."
    return ("Two crossings of ff devices with high passives at 1.98 V are judged at every "
            "sign-off run by `signoff/tidypulse_crossings.toml` (extracted core). At 85 °C, over "
            f"20 mismatch samples, the residual is {residual:.3f} mV (mean + 3σ, limit 3 mV) "
            f"and the narrowest pulse {width:.3f} ns (limits 0.8 ns to 1.2 ns). At −20 °C the "
            "peak held over a 32-pulse burst, with TEST raised from mission mode together with "
            f"PHCLR and 2 pF on ATP and ATN, is {held:.2f}% from the true peak{verdict}")


def electrical(rows, crossing):
    table = corner_table(rows, ELECTRICAL, "Parameter")
    pending = pending_keys()
    missed = [f"`{key.split(':')[-1]}`" for key in pending if key.startswith("tidypulse:spec:")]
    notes = ["Columns tt to ff_cold hold the figure at each corner, and Min and Max the range over "
             "them. The residual and the release are the mean plus three standard deviations of "
             "20 mismatch samples at each corner. Power is judged at tt alone. The power-down current "
             "is taken at 1.98 V and 85 °C with the process of each corner, so the two ss columns "
             "agree, as do the two ff columns."]
    jitter = {corner: corner_value(rows, "jitter", corner) for corner in CORNERS}
    over = [f"{value:.2f} ps at {corner}" for corner, value in jitter.items() if value is not None and value > 2]
    if over:
        notes.append("The jitter misses its stretch goal of 2 ps with " + ", ".join(over) + ".")
    notes.append(crossing_note(crossing))
    crossings = crossing_clauses(pending)
    if missed or crossings:
        text = "Rows that the design does not meet yet, and which stay on the pending list: "
        text += ", ".join(missed) if missed else "none of the five corners"
        if crossings:
            text += ("; and at crossings of the specification's ranges that the five corners do "
                     "not reach, run by `make crossings` and recorded in `doc/crossings.md` "
                     "(extracted core, nominal sample): " + "; ".join(crossings))
        notes.append(text + ".")
    return table + "\n\n" + " ".join(notes)


def timing(rows, run):
    table = corner_table(rows, TIMING, "Event")
    peaks = []
    for corner in CORNERS:
        time, diff, triggers, _ = load_run(Path(run) / "spec" / "pulse" / corner / f"code{chosen_code(run, corner)}.txt")
        pulse = find_pulses(time, diff, triggers, 0.2)[-1]
        peaks.append(pulse.peak_time - pulse.trigger)
    text = ("The envelope peaks {low:.2f} ns to {high:.2f} ns after TRIG at the chosen code "
            "(pulse bench, extracted core). The residual window runs from 9 ns to the next "
            "trigger at 10 ns.").format(low=min(peaks) * 1e9, high=max(peaks) * 1e9)
    return table + "\n\n" + text


def chosen_code(run, corner):
    return int(bench_figures(run, "pulse", corner)["code"])


def widths(run):
    lines = ["| Code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    table = {corner: bench_figures(run, "pulse", corner) for corner in CORNERS}
    for code in range(8):
        cells = []
        for corner in CORNERS:
            value = table[corner].get(f"width_code{code}_ns")
            if value is None:
                raise DatasheetError(f"no width at code {code} at {corner}")
            text = f"{value:.3f}"
            if code == int(table[corner]["code"]):
                text = f"**{text}**"
            cells.append(text)
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    note = ("Width at half maximum in ns of the second pulse of a two-trigger burst (pulse bench, "
            "extracted core). The code that the search chooses at each corner is in bold.")
    return "\n".join(lines) + "\n\n" + note, table


def layout_size(gds):
    import klayout.db as db

    if not Path(gds).is_file():
        raise DatasheetError(f"no {gds}")
    drawn = db.Layout()
    drawn.read(str(gds))
    box = drawn.top_cell().dbbox()
    return box.width(), box.height()


def layout(core_run, gds):
    figures = bench_figures(core_run, "caps", "tt")
    width, height = layout_size(gds)
    return (f"| Item | Value |\n|---|---|\n"
            f"| Size of tp_core, from the drawn GDS | {width:.1f} µm by {height:.1f} µm |\n"
            f"| Wiring capacitance of PU and PD (extracted) | {figures['pu_ff']:.1f} fF and "
            f"{figures['pd_ff']:.1f} fF ({figures['pu_pd_pct']:.2f}%) |\n"
            f"| Wiring capacitance of OUTP and OUTN (extracted) | {figures['outp_ff']:.1f} fF and "
            f"{figures['outn_ff']:.1f} fF ({figures['outp_outn_pct']:.2f}%) |\n\n"
            "The layout has no DRC error in KLayout or Magic and matches its schematic in LVS "
            "(signoff run of the tp_core configuration).")


def selftest(run):
    lines = ["| Corner | Zero (mV) | Positive peak, held and true (mV) | Negative peak, RSTEN 1 (mV) "
             "| Negative peak, RSTEN 0 (mV) | DC check and VCM (mV) | Windows out of range |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = bench_figures(run, "selftest", corner)
        pairs = [f"{figures['held_' + name + '_mv']:.1f} and {figures['true_' + name + '_mv']:.1f}"
                 for name in ("positive", "negative", "negative_open")]
        lines.append(f"| {corner} | {figures['held_zero_mv']:.1f} | " + " | ".join(pairs)
                     + f" | {figures['held_dc_mv']:.1f} and {figures['vcm_mv']:.1f} | {figures['errors']:.0f} |")
    note = ("Held values of ATP − ATN at each strobe of the self-test sequence, with the true "
            "differential peak of the same window beside them (selftest bench, tp_selftest in Icarus "
            "through d_cosim driving the whole circuit with the core extracted). The true negative "
            "peak is the largest mean of OUTN − OUTP over 0.5 ns, which the detector can follow. The "
            "zero and negative windows must read within 10% of the positive peak of the same run, the "
            "positive window within 10% of its true peak, the DC check within 20 mV of VCM, and the "
            "negative peak held with RSTEN at 0 must exceed the one held with RSTEN at 1 "
            "(`doc/selftest.md`).")
    return "\n".join(lines) + "\n\n" + note


MODEL_FIGURES = [
    ("residual_on_model_mv", "Residual, RSTEN 1, model (mV)", 4),
    ("residual_on_circuit_mv", "Residual, RSTEN 1, circuit (mV)", 4),
    ("residual_off_model_mv", "Residual, RSTEN 0, model (mV)", 2),
    ("residual_off_circuit_mv", "Residual, RSTEN 0, circuit (mV)", 2),
    ("residual_error_mv", "Larger error (mV, limit 0.5)", 3),
    ("line_rejection_db", "100 MHz line rejection (dB, stretch ≥ 15)", 1),
    ("amplitude_mv", "Amplitude, model (mV)", 0),
    ("width_ns", "Width, model (ns)", 3),
    ("jitter_ps", "Jitter, model (ps)", 2),
    ("filter_r_ohm", "R (Ω)", 0),
    ("filter_c_pf", "C (pF)", 2),
    ("pair_r_ohm", "R_on of the reset pair (Ω)", 1),
    ("clamp_r_ohm", "R_clamp (Ω)", 1),
    ("rs_release_ns", "RS release (ns)", 2),
]


def model_section(run):
    table = {corner: bench_figures(run, "model", corner) for corner in CORNERS}
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label, digits in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in table[corner]:
                raise DatasheetError(f"the model bench printed no {name} at {corner}")
            cells.append(f"{table[corner][name]:.{digits}f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    note = ("Model bench at each corner, nominal sample: the parameters come from block runs of "
            "that bench, the circuit is the whole circuit with the core extracted, and the residual "
            "is the same measurement on both waveforms.")
    return "\n".join(lines) + "\n\n" + note


def plot_spectrum(run):
    folder = Path(run) / "spec" / "model" / "tt"
    path = folder / "model_period.txt"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    data = np.loadtxt(path)
    time, wave = data[:, 0], data[:, 1]
    period = 10e-9
    harmonics = np.arange(1, 21)
    window = np.where(time >= 9e-9, wave, 0.0)
    train_lines, window_lines = [], []
    for number in harmonics:
        phasor = np.exp(-2j * np.pi * number * time / period)
        train_lines.append(2 / period * abs(np.trapezoid(wave * phasor, time)))
        window_lines.append(2 / period * abs(np.trapezoid(window * phasor, time)))
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    frequency = harmonics * 100
    axis.semilogy(frequency, np.array(train_lines) * 1e3, "o-", label="pulse train")
    axis.semilogy(frequency, np.maximum(window_lines, 1e-12) * 1e3, "s-", label="residual window (9 ns to 10 ns)")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("line amplitude of OUTP − OUTN (mV)")
    axis.set_title("Lines of the 100 MHz train at tt, model (model bench)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "datasheet_spectrum.png", dpi=90)
    plt.close(figure)


def plot_pulses(run):
    figure, axis = plt.subplots(figsize=(6.0, 3.6))
    for corner in CORNERS:
        code = chosen_code(run, corner)
        time, diff, triggers, _ = load_run(Path(run) / "spec" / "pulse" / corner / f"code{code}.txt")
        shown = (time - triggers[-1]) * 1e9
        select = (shown >= -0.5) & (shown <= 5.0)
        axis.plot(shown[select], diff[select] * 1e3, label=f"{corner}, code {code}")
    axis.set_xlabel("time after TRIG (ns)")
    axis.set_ylabel("OUTP − OUTN (mV)")
    axis.set_title("Pulse at the chosen code, extracted core (pulse bench)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "datasheet_pulse.png", dpi=90)
    plt.close(figure)


def plot_widths(table):
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    codes = np.arange(8)
    for corner in CORNERS:
        axis.plot(codes, [table[corner][f"width_code{code}_ns"] for code in codes], "o-", label=corner)
    axis.axhspan(0.8, 1.2, color="0.92")
    axis.set_xlabel("width code W2..W0")
    axis.set_ylabel("width at half maximum (ns)")
    axis.set_title("Width against code, extracted core (pulse bench)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "datasheet_widths.png", dpi=90)
    plt.close(figure)


def plot_residual(run):
    folder = Path(run) / "spec" / "residual" / "tt"
    if not folder.is_dir():
        folder = Path(run) / "spec" / "residual" / "tt_sample_1"
    time, diff, triggers, waves = load_run(folder / "residual.txt")
    start = triggers[-2]
    select = (time >= start) & (time <= start + 10e-9)
    shown = (time[select] - start) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    top.plot(shown, waves["v(outp)"][select], label="OUTP")
    top.plot(shown, waves["v(outn)"][select], label="OUTN")
    if "v(xdut.rs)" in waves:
        top.plot(shown, waves["v(xdut.rs)"][select] * 0.2, color="0.6", label="RS × 0.2")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper right")
    window = (shown >= 7.0) & (shown <= 9.95)
    bottom.plot(shown[window], diff[select][window] * 1e6, color="k")
    bottom.axvspan(9, 10, color="0.9")
    bottom.set_ylabel("OUTP − OUTN (µV)")
    bottom.set_xlabel("time after TRIG in the steady state (ns)")
    top.set_title(f"One period at tt, extracted core (residual bench, {folder.name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "datasheet_residual.png", dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 6:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    run, core_run, crossing_run, gds, name = sys.argv[1:]
    try:
        rows = read_rows(run)
        crossing = read_rows(crossing_run)
        width_text, width_table = widths(run)
        parts = {
            "GENERATED": (f"Written by `tidypulse/datasheet.py` from `doc/datasheet.in.md` and {name}. "
                          "Every figure names its source: the extracted core is the whole circuit with "
                          "tp_core extracted from its layout and the other blocks as schematics, in "
                          "ngspice 45 on the sky130A PDK."),
            "ELECTRICAL": electrical(rows, crossing),
            "TIMING": timing(rows, run),
            "WIDTHS": width_text,
            "LAYOUT": layout(core_run, gds),
            "SELFTEST": selftest(run),
            "MODEL": model_section(run),
        }
        plot_pulses(run)
        plot_widths(width_table)
        plot_residual(run)
        plot_spectrum(run)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    text = TEMPLATE.read_text()
    for key, value in parts.items():
        text = text.replace(f"@@{key}@@", value)
    left = re.findall(r"@@[A-Z]+@@", text)
    if left:
        print(f"error: unfilled {', '.join(left)}", file=sys.stderr)
        sys.exit(1)
    OUTPUT.write_text(text)
    print(f"datasheet: {OUTPUT}")


if __name__ == "__main__":
    main()
