"""The main job: the whole circuit at tt through the project's benches, and a plot of the pulse pair."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tidypulse.bench import load_run  # noqa: E402

BENCHES = ["pulse", "residual", "power", "function"]
PLOT = Path("doc/pulse_tt.png")


def simulate(config, bench):
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0"],
                            capture_output=True, text=True)
    return bench, result


def plot(config):
    name = Path(config).stem
    time, diff, triggers, waves = load_run(Path(f"build/signoff/{name}.sim.residual/spec/residual/tt/residual.txt"))
    start = triggers[-2] - 1e-9
    select = (time >= start) & (time <= start + 12e-9)
    shown = (time[select] - triggers[-2]) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(shown, waves["v(outp)"][select], label="OUTP")
    top.plot(shown, waves["v(outn)"][select], label="OUTN")
    top.plot(shown, waves["v(xdut.rs)"][select] * 0.2, label="RS (scaled by 0.2)", color="0.6")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(shown, diff[select] * 1e3, color="k")
    bottom.axvspan(9, 10, color="0.9")
    bottom.set_ylabel("OUTP - OUTN (mV)")
    bottom.set_xlabel("time after a trigger in the steady state (ns)")
    top.set_title("tidypulse at tt, tp_core extracted from its layout (residual bench)", fontsize=10)
    figure.tight_layout()
    PLOT.parent.mkdir(exist_ok=True)
    figure.savefig(PLOT, dpi=90)


def main():
    config = sys.argv[1]
    failed = False
    with ThreadPoolExecutor(len(BENCHES)) as pool:
        for bench, result in pool.map(lambda bench: simulate(config, bench), BENCHES):
            print(result.stdout.strip())
            if result.returncode != 0:
                print(result.stderr.strip(), file=sys.stderr)
                failed = True
    if failed:
        sys.exit(1)
    plot(config)
    print(f"plot: {PLOT}")


if __name__ == "__main__":
    main()
