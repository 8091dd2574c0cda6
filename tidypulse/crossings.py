"""Crossing runs: each block's shortest benches once at every crossing corner, outside CI.

Writes doc/crossings.md from the tables and logs that `signoff sim` leaves for each
crossing in build/crossings; with --report it rewrites the page from those of the last run
without running again.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
BENCHES = ["biasstb", "vcmstb", "pulse", "function", "supplystep", "residual", "peakhold",
           "peakhold_mission"]
BLOCKS = {
    "biasstb": "tp_bias",
    "vcmstb": "tp_vcmbuf",
    "pulse": "tp_trigen, tp_core",
    "function": "tp_trigen, tp_swctl, tp_core",
    "supplystep": "tp_core",
    "residual": "tp_swctl, tp_core",
    "peakhold": "tp_tmux, tp_peakhold",
    "peakhold_mission": "tp_tmux, tp_peakhold",
}
OUT = Path("build/crossings")
NOMINAL = ["residual_mv", "rs_release_ns", "width_min_ns"]
DOC = Path("doc/crossings.md")


def corners():
    return [corner for corner in tomllib.loads(CONFIG.read_text())["corner"]]


def run(corner):
    folder = OUT / corner["name"]
    command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", corner["name"],
               "--samples", "0", "-j", "8", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{corner['name']}.log").write_text(result.stdout + result.stderr)
    return read(corner)


def read(corner):
    """The table and the residual bench's nominal figures that one crossing's run left."""
    folder = OUT / corner["name"]
    table = folder / "spec" / "table.md"
    log = OUT / f"{corner['name']}.log"
    if not table.is_file() or not log.is_file():
        return None, None
    rows = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    # the residual and release rows are judged over mismatch samples, so a nominal run
    # prints them only in the log
    found = re.search(r"^residual \S+: (.*)$", log.read_text(), re.MULTILINE)
    if not found:
        return rows, None
    figures = dict(item.split("=", 1) for item in found.group(1).split(", ") if "=" in item)
    if not all(name in figures for name in NOMINAL):
        return rows, None
    return rows, {name: float(figures[name]) for name in NOMINAL}


def describe(corner):
    passives = corner.get("res", "typical")
    return (f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, "
            f"passives {passives}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    sections = []
    again = "--report" in sys.argv[1:]
    for corner in corners():
        rows, nominal = read(corner) if again else run(corner)
        lines = [f"## {corner['name']} ({describe(corner)})", ""]
        if rows is None:
            lines.append(f"The run gave no table; see `{OUT}/{corner['name']}.log`.")
        else:
            if nominal is None:
                lines += ["The residual bench printed no residual, release or width.", ""]
            else:
                lines += [f"Residual bench, nominal sample: residual {nominal['residual_mv']:.4g} mV "
                          f"(limit 3 mV), RS released {nominal['rs_release_ns']:.3g} ns after the "
                          f"trigger (the residual window starts at 9 ns), narrowest pulse "
                          f"{nominal['width_min_ns']:.3g} ns (limits 0.8 ns to 1.2 ns).", ""]
            lines += ["| Row | Limit | Value | Unit | Status |", "|---|---|---|---|---|"]
            for row in rows:
                cells = [cell.strip() for cell in row.strip("|").split("|")]
                about, limit, worst, unit, _, _, _, status = cells
                lines.append(f"| {about} | {limit} | {worst} | {unit} | {status} |")
        sections.append("\n".join(lines))
        print(f"{corner['name']}: done", file=sys.stderr)

    benches = ", ".join(f"{bench} ({BLOCKS[bench]})" for bench in BENCHES)
    header = ("# Crossings\n\n"
              "Each block's shortest benches were run once, with tp_core extracted from its layout and "
              "the other blocks from their schematics, at the crossings of "
              "the specification's ranges that the five corners do not reach. The table of each "
              "crossing is the one that `signoff sim benches/crossings.toml` wrote, made by "
              f"`make crossings` (`python3 -m tidypulse.crossings`). Benches and the blocks they "
              f"exercise: {benches}. The residual bench's figures above each table are those of its nominal "
              "sample, with no mismatch. "
              "The crossings of ff devices with high passives at 1.98 V are also judged in "
              "`signoff/tidypulse_crossings.toml` at every sign-off run: at 85 C by its residual "
              "and narrowest-width rows over 20 mismatch samples, and at -20 C by its row of the "
              "peak held from mission mode (peakhold_mission).\n")
    DOC.write_text(header + "\n" + "\n\n".join(sections) + "\n")


if __name__ == "__main__":
    main()
