#!/usr/bin/env python3
# Divider sensitivity curves, ECL against E2CL

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import schematic  # noqa: E402
import sweep  # noqa: E402

SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
BENCHES = {"ecl": "sweep_div2_ecl", "e2cl": "sweep_div2_e2cl"}
CORNERS = ("tt", "slow")

# curve: least dividing amplitude at each rate, searched from 1 to 800 mVppd (400 mV on each
# clock pin, the largest clock of the datasheets) in 8 halvings of the ratio, about 2.6 % apart
CURVE_GHZ = (2, 3, 4, 5, 7, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 70, 80, 90, 100)
LEAST_MVPPD = 1
MOST_MVPPD = 800
CURVE_STEPS = 8

# the bench's verdicts at its sensitivity and fmax are run again over four times the counted periods
LONG_COUNT = 64

# the rate of best sensitivity must lie within this factor of twice the self-oscillation frequency
AGREEMENT = 1.25

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(q_n) v(clk) v(clk_n) i(vsup)
alter @vclk[sin] = [ $&middle {volts:.6g} {hz:.6g} 0 0 0 ]
alter @vclkn[sin] = [ $&middle {volts:.6g} {hz:.6g} 0 0 180 ]
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata point.txt v(q) v(q_n) v(clk) v(clk_n) i(vsup)
.endc"""


class PlotError(Exception):
    """A run or a figure that the report can't use."""


# one point on a deck that signoff wrote
def point_deck(text, rate_ghz, amplitude_mvppd, count):
    """The signoff run's deck with its control block replaced by a single point."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise PlotError("the signoff deck has no single control block")
    hz = rate_ghz * 1e9
    control = CONTROL.format(volts=amplitude_mvppd / 4000, hz=hz, step=1 / hz / 100,
                             stop=(sweep.SETTLE_CYCLES + count + 0.5) / hz)
    return "\n".join(lines[:starts[0]] + control.splitlines() + lines[ends[0] + 1:]) + "\n"


def run_point(source, folder, rate_ghz, amplitude_mvppd, count=sweep.COUNT_CYCLES):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / SPICEINIT, folder / ".spiceinit")
    (folder / "point.sp").write_text(point_deck((source / "run.sp").read_text(), rate_ghz, amplitude_mvppd, count))
    env = dict(os.environ, PDK="ihp-sg13g2")
    process = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    if process.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise PlotError(f"ngspice failed in {folder} (exit {process.returncode}); see ngspice.log")
    try:
        return sweep.point_result(sweep.read_wave(folder / "point.txt"), rate_ghz, amplitude_mvppd, count=count)
    except sweep.SweepError as error:
        raise PlotError(f"{folder}: {error}") from None


def curve_point(source, folder, rate_ghz):
    runs = []

    def test(amplitude):
        runs.append(amplitude)
        return run_point(source, folder / f"step{len(runs):02d}", rate_ghz, amplitude)["divides"]

    try:
        return sweep.least_amplitude(test, LEAST_MVPPD, MOST_MVPPD, CURVE_STEPS)
    except sweep.SweepError as error:
        raise PlotError(f"{folder}: {error}") from None


def long_checks(source, folder, figures):
    """The bench's verdicts next to its sensitivity and fmax, run again over LONG_COUNT periods."""
    missing = [name for name in ("sens_mvppd_20g", "fmax_ghz") if name not in figures]
    if missing:
        raise PlotError(f"the bench printed no {', '.join(missing)}")
    sensitivity, top = figures["sens_mvppd_20g"], figures["fmax_ghz"]
    amplitudes = sorted(sweep.SENSITIVITY_MVPPD + (sweep.AMPLITUDE_MVPPD,))
    rates = list(sweep.RATES_GHZ)
    checks = [(sweep.SENSITIVITY_GHZ, sensitivity, True)]
    if amplitudes.index(sensitivity) > 0:
        checks.append((sweep.SENSITIVITY_GHZ, amplitudes[amplitudes.index(sensitivity) - 1], False))
    if top:
        checks.append((top, sweep.AMPLITUDE_MVPPD, True))
        if rates.index(top) + 1 < len(rates):
            checks.append((rates[rates.index(top) + 1], sweep.AMPLITUDE_MVPPD, False))
    found = []
    for rate, amplitude, expected in checks:
        result = run_point(source, folder / f"long_{rate:g}ghz_{amplitude:g}mv", rate, amplitude, LONG_COUNT)
        found.append({"rate_ghz": rate, "amplitude_mvppd": amplitude, "bench": expected,
                      "long": result["divides"], "agrees": result["divides"] == expected})
    return found


# figures
def corner_supply():
    data = tomllib.loads((ROOT / "signoff" / "lutra.limits.toml").read_text())
    return {corner["name"]: corner["vdd"] for corner in data["corner"] if corner["name"] in CORNERS}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git gives no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if changed else "")


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    styles = {"ecl": ("tab:blue", "o"), "e2cl": ("tab:red", "s")}
    for axis, corner in zip(axes, CORNERS):
        for divider, (colour, marker) in styles.items():
            item = results[divider][corner]
            rates = [rate for rate in CURVE_GHZ if item["curve"][str(rate)] is not None]
            axis.plot(rates, [item["curve"][str(rate)] for rate in rates], color=colour, marker=marker,
                      markersize=3, label=f"lutra_div2_{divider}")
            axis.axvline(2 * item["figures"]["sof_ghz"], color=colour, linestyle=":", linewidth=1)
        axis.axhline(sweep.AMPLITUDE_MVPPD, color="grey", linestyle="--", linewidth=0.8)
        axis.set_yscale("log")
        axis.set_xlabel("input frequency (GHz)")
        axis.set_title(corner)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("least input amplitude (mVppd)")
    axes[0].legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def summary_lines(results, made_by):
    lines = [made_by, ""]
    lines.append("divider  corner  fmax GHz  sof GHz  sens@20 mVppd  divides  supply mA  power mW  GHz/mW")
    for divider in BENCHES:
        for corner in CORNERS:
            item = results[divider][corner]
            values = item["figures"]
            lines.append(f"{divider:7s}  {corner:6s}  {values['fmax_ghz']:8g}  {values['sof_ghz']:7.2f}  "
                         f"{values['sens_mvppd_20g']:13g}  {values['divides']:7g}  {values['supply_ma']:9.3f}  "
                         f"{item['power_mw']:8.2f}  {item['ghz_per_mw']:6.2f}")
    lines += ["", "self-oscillation against the rate of best sensitivity"]
    for divider in BENCHES:
        for corner in CORNERS:
            item = results[divider][corner]
            lines.append(f"{divider:7s}  {corner:6s}  2 x sof {2 * item['figures']['sof_ghz']:6.2f} GHz, "
                         f"best rate {item['best_ghz']:6.2f} GHz, ratio {item['ratio']:.3f}")
    lines += ["", "least amplitude (mVppd) against input frequency, - where 800 mVppd does not divide"]
    lines.append("GHz      " + "  ".join(f"{divider}/{corner:4s}" for divider in BENCHES for corner in CORNERS))
    for rate in CURVE_GHZ:
        cells = []
        for divider in BENCHES:
            for corner in CORNERS:
                value = results[divider][corner]["curve"][str(rate)]
                cells.append(f"{'-' if value is None else f'{value:.1f}':>9s}")
        lines.append(f"{rate:<7g}  " + "  ".join(cells))
    lines += ["", "bench verdicts run again over 64 counted periods"]
    for divider in BENCHES:
        for corner in CORNERS:
            for check in results[divider][corner]["long"]:
                lines.append(f"{divider:7s}  {corner:6s}  {check['rate_ghz']:5g} GHz  {check['amplitude_mvppd']:5g} mVppd  "
                             f"bench {'divides' if check['bench'] else 'fails'}, long run "
                             f"{'divides' if check['long'] else 'fails'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sensitivity curves and figures of both dividers on the schematics.")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--png", default=str(ROOT / "build" / "sweep" / "sensitivity.png"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()

    try:
        made_by = f"Made by benches/sweep/plot.py at commit {commit()} on the schematics."
        print(made_by, flush=True)
        figures, folders = schematic.run(out, jobs=args.jobs)
        supplies = corner_supply()

        # sensitivity curves, one bisection per divider, corner and rate
        tasks = [(divider, corner, rate) for divider in BENCHES for corner in CORNERS for rate in CURVE_GHZ]
        print(f"curves: {len(tasks)} searches of up to {CURVE_STEPS + 2} runs", flush=True)

        def search(task):
            divider, corner, rate = task
            source = folders[BENCHES[divider]][corner]
            found = curve_point(source, out / "curve" / divider / corner / f"{rate:g}ghz", rate)
            print(f"  {divider} {corner} {rate:g} GHz: "
                  f"{'above 800' if found is None else f'{found:.1f}'} mVppd", flush=True)
            return task, found

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            curves = dict(pool.map(search, tasks))

        tasks = [(divider, corner) for divider in BENCHES for corner in CORNERS]
        print("long checks", flush=True)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            longs = dict(zip(tasks, pool.map(lambda task: long_checks(
                folders[BENCHES[task[0]]][task[1]], out / "long" / task[0] / task[1],
                figures[BENCHES[task[0]]][task[1]]), tasks)))

        results = {}
        for divider in BENCHES:
            for corner in CORNERS:
                values = figures[BENCHES[divider]][corner]
                curve = {str(rate): curves[(divider, corner, rate)] for rate in CURVE_GHZ}
                best = sweep.best_rate({rate: curves[(divider, corner, rate)] for rate in CURVE_GHZ})
                power = supplies[corner] * values["supply_ma"]
                results.setdefault(divider, {})[corner] = {
                    "figures": values, "vdd": supplies[corner], "power_mw": power,
                    "ghz_per_mw": values["fmax_ghz"] / power, "curve": curve, "best_ghz": best,
                    "ratio": best / (2 * values["sof_ghz"]), "long": longs[(divider, corner)]}
    except (schematic.SchematicError, sweep.SweepError, PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    lines = summary_lines(results, made_by)
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    (out / "results.json").write_text(json.dumps({"made_by": made_by, "results": results}, indent=1))
    plot(results, args.png)
    print("\n".join(lines))
    print(f"wrote {out / 'summary.txt'}, {out / 'results.json'} and {args.png}")

    # the second method must agree with the self-oscillation run to within AGREEMENT
    off = [f"{divider} {corner}" for divider in BENCHES for corner in CORNERS
           if not 1 / AGREEMENT <= results[divider][corner]["ratio"] <= AGREEMENT]
    disagree = [f"{divider} {corner}" for divider in BENCHES for corner in CORNERS
                if not all(check["agrees"] for check in results[divider][corner]["long"])]
    if off or disagree:
        print(f"error: best rate off twice the self-oscillation at {', '.join(off) or 'none'}; "
              f"long runs disagree at {', '.join(disagree) or 'none'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
