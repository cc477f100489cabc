"""Datasheet curves from the typical-corner runs of the last whole sign-off run; writes the PNG files beside this script."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
DEFAULT_RUNS = HERE.parent / "build" / "signoff" / "smivref" / "spec"


def run_folder(runs, bench, pattern):
    found = sorted((runs / bench).glob(pattern))
    if not found:
        sys.exit(f"plots: no run of bench {bench} matches {pattern} under {runs}; run 'make test' first")
    return found


def table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        sys.exit(f"plots: {path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def figure(name, xlabel, ylabel, note):
    plt.xlabel(xlabel)
    plt.ylabel(ylabel)
    plt.grid(True, alpha=0.3)
    plt.figtext(0.99, 0.01, note, ha="right", va="bottom", fontsize=7)
    plt.tight_layout()
    plt.savefig(HERE / name, dpi=90)
    plt.close()


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: plots.py [spec folder of a signoff run]")
    runs = Path(sys.argv[1]) if len(sys.argv) == 2 else DEFAULT_RUNS
    plt.figure(figsize=(5, 3.2))
    temps, (vref,) = table(run_folder(runs, "tempco", "typical*")[0] / "sweep.txt", 1)
    plt.plot(temps, vref * 1e3)
    figure("vref_temperature.png", "temperature (C)", "VREF (mV)",
           "schematic, tempco bench, typical corner, 3.0 V, trimmed at 37 C")

    plt.figure(figsize=(5, 3.2))
    for folder in run_folder(runs, "line", "typical_temp_*"):
        vbat, (vref,) = table(folder / "sweep.txt", 1)
        plt.plot(vbat, vref * 1e3, label=folder.name.split("_")[-1] + " C")
    plt.legend()
    figure("vref_supply.png", "VBAT (V)", "VREF (mV)", "schematic, line bench, typical corner, trimmed at 37 C")

    plt.figure(figsize=(5, 3.2))
    time, (vbat, vref, ready, done) = table(run_folder(runs, "startup", "typical")[0] / "startup.txt", 4)
    for trace, label in ((vbat, "VBAT"), (vref, "VREF"), (ready, "READY"), (done, "DONE")):
        plt.plot(time * 1e3, trace, label=label)
    plt.legend(fontsize=7)
    figure("startup.png", "time (ms)", "V", "schematic, startup bench, typical corner")


if __name__ == "__main__":
    main()
