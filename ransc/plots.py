"""The datasheet's curves (make plots): doc/load.png from doc/model_load.csv, doc/clock.png
from doc/clock_sweep.csv and doc/model_clock.csv, and doc/startup.png from a start-up run
at the slow corner on the extracted core, made here. Each figure names its run."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ransc import measure  # noqa: E402
from ransc.bench import ROOT, BenchError, command, outside_run, revision  # noqa: E402

DOC = ROOT / "doc"
DPI = 90


def read_csv(path):
    """(first comment line, rows as dicts) of a generated table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no {path}: run the make target that writes it")
    lines = path.read_text().splitlines()
    notes = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not notes or not rows:
        raise BenchError(f"{path} has no generator line or no rows")
    return notes[0].lstrip("# "), rows


def finish(fig, title, note, name):
    """Title, a footnote naming the run, and doc/NAME.png."""
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.005, note, fontsize=6.5, va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(DOC / f"{name}.png", dpi=DPI)
    plt.close(fig)


def load_plot():
    made, rows = read_csv(DOC / "model_load.csv")
    model = [r for r in rows if r["source"] == "model"]
    trans = [r for r in rows if r["source"] == "transistors"]
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.3))
    for ax, key, label in zip(axes, ("vout_v", "efficiency_pct", "ripple_mv"),
                              ("mean VOUT (V)", "efficiency (%)", "ripple p-p (mV)")):
        ax.plot([float(r["iload_ua"]) for r in model], [float(r[key]) for r in model], "-", label="model")
        ax.plot([float(r["iload_ua"]) for r in trans], [float(r[key]) for r in trans], "o", label="transistors")
        ax.set_xscale("log")
        ax.set_xlabel("load current (uA)")
        ax.set_ylabel(label)
        ax.grid(True, which="both", lw=0.3)
    axes[0].legend(fontsize=8)
    finish(fig, "RANSC at tt, 1.2 V, 27 C, power core extracted", f"Data: doc/model_load.csv, {made}", "load")


def clock_plot():
    sweep_made, sweep = read_csv(DOC / "clock_sweep.csv")
    made, rows = read_csv(DOC / "model_clock.csv")
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.3), sharey=True)
    for ax, process in zip(axes, ("ss", "tt", "ff")):
        mine = [r for r in sweep if r["process"] == process]
        if not mine:
            raise BenchError(f"doc/clock_sweep.csv has no rows for process {process}")
        if any(r.get("status") != "ran" for r in mine):
            raise BenchError(f"doc/clock_sweep.csv has a point of process {process} that did not run: run make sweeps")
        for temp, mark in (("0", "v-"), ("27", "o-"), ("70", "^-")):
            pts = [r for r in mine if r["temp"] == temp]
            ax.plot([float(r["vdd"]) for r in pts], [float(r["freq_mhz"]) for r in pts], mark, ms=4,
                    label=f"{temp} C")
        if process == "tt":
            code = mine[0]["code"]
            m = [r for r in rows if r["source"] == "model" and r["code"] == code]
            ax.plot([float(r["vdd"]) for r in m], [float(r["freq_mhz"]) for r in m], "k--", lw=1,
                    label=f"model, code {code}")
        ax.axhspan(0.8, 1.2, color="0.9", zorder=0)
        ax.set_title(f"{process}, trim code {mine[0]['code']}", fontsize=9)
        ax.set_xlabel("VIN (V)")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("clock (MHz)")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    finish(fig, "Clock over supply and temperature at each process's trim code (shaded: 0.8-1.2 MHz)",
           f"Transistors: doc/clock_sweep.csv, {sweep_made}. Model: doc/model_clock.csv, {made}", "clock")


def startup_plot(core):
    folder = ROOT / "build" / "plots" / "startup_slow"
    code = outside_run(folder, "startup", ROOT / "benches" / "startup.sp", "ss", vdd=1.08, temp=0, cap="bcs",
                       res="wcs", core=core)
    w = measure.read_wrdata(folder / "startup.txt")
    t = w["time"] * 1e6
    fig, ax = plt.subplots(figsize=(7, 3.3))
    ax.plot(t, w["v(vin)"], lw=1, label="VIN")
    ax.plot(t, w["v(vout)"], lw=1, label="VOUT")
    ax.plot(t, w["v(xdut.xpwr.cba)"], lw=0.4, alpha=0.6, label="CB, branch A")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="center right")
    finish(fig, f"Start-up at slow (ss, 1.08 V, 0 C, MIM bcs), 5 uA + 10 pF, trim code {code}",
           f"make plots (benches/startup.sp outside signoff, power core extracted) on commit {revision()}", "startup")


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: python3 -m ransc.plots EXTRACTED_CORE.spice")
    load_plot()
    clock_plot()
    startup_plot(pathlib.Path(argv[1]).resolve())
    for name in ("load", "clock", "startup"):
        size = (DOC / f"{name}.png").stat().st_size
        print(f"doc/{name}.png: {size // 1024} kB")


if __name__ == "__main__":
    command(main, sys.argv)
