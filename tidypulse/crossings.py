"""Crossing runs: each block's shortest benches once at every crossing corner, outside CI.

Writes doc/crossings.md from the tables that `signoff sim` leaves for each crossing.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
BENCHES = ["biasstb", "vcmstb", "pulse", "function", "supplystep", "residual", "peakhold"]
BLOCKS = {
    "biasstb": "tp_bias",
    "vcmstb": "tp_vcmbuf",
    "pulse": "tp_trigen, tp_core",
    "function": "tp_trigen, tp_swctl, tp_core",
    "supplystep": "tp_core",
    "residual": "tp_swctl, tp_core",
    "peakhold": "tp_tmux, tp_peakhold",
}
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")


def corners():
    return [corner for corner in tomllib.loads(CONFIG.read_text())["corner"]]


def run(corner):
    folder = OUT / corner["name"]
    command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", corner["name"],
               "--samples", "0", "-j", "8", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{corner['name']}.log").write_text(result.stdout + result.stderr)
    table = folder / "spec" / "table.md"
    if not table.is_file():
        return None, None
    rows = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    # the residual row is judged over mismatch samples, so a nominal run prints it only in the log
    found = re.search(r"^residual \S+: .*?residual_mv=([-\d.e+]+)", result.stdout, re.MULTILINE)
    return rows, found.group(1) if found else None


def describe(corner):
    passives = corner.get("res", "typical")
    return (f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, "
            f"passives {passives}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    sections = []
    for corner in corners():
        rows, nominal = run(corner)
        lines = [f"## {corner['name']} ({describe(corner)})", ""]
        if rows is None:
            lines.append(f"The run gave no table; see `{OUT}/{corner['name']}.log`.")
        else:
            if nominal is None:
                lines += ["The residual bench printed no residual.", ""]
            else:
                lines += [f"Residual of the nominal sample: {float(nominal):.4g} mV (limit 3 mV).", ""]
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
              f"exercise: {benches}. The residual row is taken on the nominal sample, with no mismatch.\n")
    DOC.write_text(header + "\n" + "\n\n".join(sections) + "\n")


if __name__ == "__main__":
    main()
