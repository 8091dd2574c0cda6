"""Table of the reset pair's threshold, overdrive and on resistance at every corner."""

import re
import subprocess
import sys
import tomllib

CORNER_LINE = re.compile(r"^switch (\S+): (.*)$", re.M)


def main():
    config = sys.argv[1]
    with open("signoff/tidypulse.limits.toml", "rb") as handle:
        corners = tomllib.load(handle)["corner"]

    rows = []
    for corner in corners:
        result = subprocess.run(["signoff", "sim", config, "switch", "--corner", corner["name"]],
                                capture_output=True, text=True)
        found = CORNER_LINE.search(result.stdout)
        if result.returncode != 0 or not found:
            print(result.stdout + result.stderr, file=sys.stderr)
            sys.exit(f"switch bench failed at {corner['name']}")
        values = dict(item.split("=") for item in found.group(2).split(", "))
        rows.append((corner, values))

    print("# Reset pair at its operating point\n")
    print("Made by `make switch-report`, which runs the switch bench (`tidypulse/switch_bench.py`)")
    print("through `signoff sim` at each corner on the netlist of tp_core that the configuration")
    print("simulates (the extracted layout). Each side of the pair is biased with its source and")
    print("body terminals as the netlist has them, VCM = VDD/3, gate on VDD and 1 mV across it.\n")
    print("| Corner | Process | VDD (V) | Temperature (C) | Threshold (mV) | Overdrive (mV) | On resistance (Ohm) |")
    print("|---|---|---|---|---|---|---|")
    for corner, values in rows:
        print(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | "
              f"{float(values['vth_mv']):.0f} | {float(values['vov_mv']):.0f} | {float(values['ron_ohm']):.1f} |")


if __name__ == "__main__":
    main()
