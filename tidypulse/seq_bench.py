"""Self-checking Icarus bench of tp_selftest: failures against the reference and unknown outputs in reset."""

import re
import shutil
import subprocess

from tidypulse.bench import ROOT, fail, figure, run_dir

SOURCES = ["rtl/tp_selftest.sv", "tests/rtl/tp_selftest_pins.sv", "tests/rtl/tp_selftest_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
END = "sequence checked to the end"


def run(folder, name, command):
    """Run one Icarus step with its output kept in the run folder; any error fails the bench."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        fail(f"{command[0]} failed, see {name}.log")
    return text


def main():
    folder = run_dir()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    run(folder, "compile", ["iverilog", "-g2012", "-Wall", "-o", "seq.vvp", "-s", "tp_selftest_tb",
                            *(str(ROOT / source) for source in SOURCES)])
    text = run(folder, "seq", ["vvp", "-n", "seq.vvp"])
    if END not in text:
        fail("the bench stopped before the end of its sequence, see seq.log")

    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            fail(f"no single line '{name} = N' in seq.log")
        figure(name, int(found[0]))


if __name__ == "__main__":
    main()
