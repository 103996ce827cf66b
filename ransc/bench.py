"""The whole-converter benches (load, noload, startup), run by signoff as
`python3 -m ransc.bench BENCH` at the trim code of the corner's process.

The code comes from benches/trim_codes.csv, the table that the clock bench
checks, so the part is measured as it would be trimmed. No figure is printed
from a run that failed or never settled.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from ransc import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = ROOT / "benches" / "trim_codes.csv"
TOP = ROOT / "cells" / "ransc.spice"


class BenchError(Exception):
    """A bench could not run or its waveform gave no figure."""


def trim_entry(process, table=CODES):
    """(code, clock in MHz at the search or None) picked for a process corner (tt,
    ss, ff, ...), from the generated table of the trim procedure."""
    if not table.is_file():
        raise BenchError(f"no trim table {table}: run `make trim`")
    entries = {}
    for number, line in enumerate(table.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line or line.startswith("process"):
            continue
        parts = [part.strip() for part in line.split(",")]
        if len(parts) < 2 or not parts[1].isdigit() or not 0 <= int(parts[1]) <= 7:
            raise BenchError(f"{table}:{number}: not 'process,code[,...]' with a code 0-7: {line!r}")
        try:
            freq = float(parts[2]) if len(parts) > 2 else None
        except ValueError:
            raise BenchError(f"{table}:{number}: the clock at the search is not a number: {parts[2]!r}")
        entries[parts[0]] = (int(parts[1]), freq)
    if process not in entries:
        raise BenchError(f"{table} has no trim code for process {process!r} (has {sorted(entries)})")
    return entries[process]


def trim_code(process, table=CODES):
    """The trim code picked for a process corner."""
    return trim_entry(process, table)[0]


# The trim search's own conditions: only there may the whole converter's clock be held
# to the table's (1.2 V, 27 C, nominal devices; ransc/trim.py).
SEARCH_VDD, SEARCH_TEMP = 1.2, 27


def clock_vs_table(process, freq_mhz, vdd, temp, table=CODES):
    """The whole converter's clock against the trim table's figure for its code, in
    percent, at the search's supply and temperature; None elsewhere. A top cell that
    wires the trim pins to the bias in another order runs at another code and shows
    here (the clock bench wires the bias cell itself)."""
    if abs(vdd - SEARCH_VDD) > 1e-9 or abs(temp - SEARCH_TEMP) > 1e-9:
        return None
    _, at_search = trim_entry(process, table)
    if at_search is None:
        raise BenchError(f"{table} gives no clock at the search for process {process!r}: run `make trim`")
    return 100.0 * (freq_mhz / at_search - 1.0)


def environment():
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in need}


def deck_body(path):
    """The deck less its title line, .end and its default trim code, so that it
    can follow the header and take the code given here."""
    lines = pathlib.Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:]
                     if line.strip().lower() != ".end" and not line.lower().startswith(".param trim_code"))


KIT = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
KIT_SPICEINIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
# Lines of an ngspice log that make its results worthless.
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                           r"^undefined parameter|unable to open input file|too (few|many) parameters for subcircuit|"
                           r"unknown model type", re.I)


def ngspice_environment(folder):
    """signoff hands its runs a start-up file that loads the kit's OSDI models; a run
    outside signoff gets the kit's own one in its folder."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        if not KIT_SPICEINIT.is_file():
            raise BenchError(f"no ngspice start-up file of the kit at {KIT_SPICEINIT}: is PDK_ROOT set?")
        (pathlib.Path(folder) / ".spiceinit").write_text(KIT_SPICEINIT.read_text())
        env.update(SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    return env


def run_ngspice(folder, name, text):
    """Write NAME.sp into the folder, run ngspice in batch there, fail on any error. A run
    whose time step collapsed is run again with trapezoidal integration and, if that stops
    too, once more with gear integration and a 1 ns maximum step; each stopped run's log is
    kept beside the deck (NAME.gear.log, NAME.trap.log), which ends as the last run's
    (doc/failures/79). The bench's output stays its figures alone, which signoff reads. A
    run that stops all three ways fails."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for kept, variant in (("gear", trapezoidal), ("trap", finer_step), (None, None)):
        done, bad = ngspice_once(folder, deck, log, text)
        if not (done.returncode or bad) or variant is None or \
                not any(TIMESTEP_TOO_SMALL.search(line) for line in bad):
            break
        try:
            again = variant(text)
        except BenchError as why:
            bad.append(f"not run again: {why}")
            break
        log.replace(folder / f"{name}.{kept}.log")
        text = again
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}): {bad[:2]}; see {log}")


TIMESTEP_TOO_SMALL = re.compile(r"timestep too small", re.I)


def ngspice_once(folder, deck, log, text):
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=ngspice_environment(folder))
    return done, [line.strip() for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]


def trapezoidal(text):
    """The deck with trapezoidal integration: an option line just before its .end, which
    overrides the method of every option line above it."""
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise BenchError("a deck to run again must end with .end")
    return "\n".join(lines[:-1] + [".option method=trap", lines[-1]]) + "\n"


def finer_step(text):
    """The deck back on gear integration (an option line before its .end, as `trapezoidal`
    puts one) with a maximum time step of 1 ns on its one .tran line."""
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise BenchError("a deck to run again must end with .end")
    tran = [k for k, line in enumerate(lines) if re.match(r"(?i)\s*\.tran\s", line)]
    if len(tran) != 1 or not re.fullmatch(r"(?i)\s*\.tran\s+\S+\s+\S+\s*", lines[tran[0]]):
        raise BenchError("a deck to run with a finer step must have one `.tran STEP STOP` line")
    lines[tran[0]] = lines[tran[0]].rstrip() + " 0 1n"
    return "\n".join(lines[:-1] + [".option method=gear", lines[-1]]) + "\n"


def compose(title, includes, deck, code, wave=None):
    """A runnable deck: title, the included files (header, cells), the deck's body
    at the given trim code, and .end. `wave` renames the waveform file the deck writes."""
    body = deck_body(deck)
    if wave:
        body = body.replace(f"{pathlib.Path(deck).stem}.txt", wave)
    return "\n".join([f"* {title} (composed by ransc)", *(f'.include "{path}"' for path in includes),
                      body, f".param trim_code={code}", ".end"])


def outcome(job):
    """A finished run's result and None, or None and why it failed as one CSV field: for the
    records that keep a failed run as a row that says so."""
    try:
        return job.result(), None
    except (BenchError, measure.MeasureError, OSError) as error:
        return None, f"failed: {error}".replace(",", ";")


def fail_on_failed_rows(rows, out):
    """Once a record is written, fail if any of its runs failed: the file keeps them, the command does not pass."""
    if any(",failed: " in row for row in rows):
        raise BenchError(f"some runs failed: see {out}")


def revision():
    """The commit a generated table is made on, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "model", "ransc"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot name the commit this is made on: {error}")
    return head + (" with uncommitted changes to cells, benches, model or ransc" if dirty else "")


def command(main, argv):
    """Run a command-line entry point; any failure exits 1 with its reason."""
    try:
        main(argv)
    except (BenchError, measure.MeasureError) as error:
        print(f"{pathlib.Path(argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)


def steady(w):
    """Whole clock periods of the steady state: phase-1 rising edges at half the
    input, from the first window where the output mean has settled."""
    t = w["time"]
    vin = float(np.median(w["v(vin)"][t > t[-1] / 2]))
    rises = measure.edges(t, w["v(xdut.g1)"], vin / 2, rising=True)
    start = measure.settled_start(t, w["v(vout)"], rises)
    return rises[start:]


GATE_PREFIX = "xdut."


def load_figures(w):
    t, periods = w["time"], steady(w)
    t0, t1 = periods[0], periods[-1]
    vin = measure.mean_between(t, w["v(vin)"], t0, t1)
    vout = measure.mean_between(t, w["v(vout)"], t0, t1)
    iload = measure.mean_between(t, w["i(vsink)"], t0, t1)
    keep = t >= t0
    p2_rises = measure.edges(t[keep], w["v(xdut.g2)"][keep], vin / 2, rising=True)
    clock = measure.clock_figures(t, w, GATE_PREFIX, vin, vout, periods)
    return {
        "vout_v": vout,
        "vout_ratio": vout / (vin / 2),
        "efficiency_pct": measure.efficiency(t, w["v(vin)"], -w["i(vsrc)"], w["v(vout)"], w["i(vsink)"], t0, t1),
        "ripple_mv": 1e3 * measure.ripple_pp(t, w["v(vout)"], periods),
        # the input pin's ripple behind the bench's 10 Ohm, with the top cell's decoupling
        "vin_ripple_mv": 1e3 * measure.ripple_pp(t, w["v(vin)"], periods),
        "freq_mhz": 1e-6 * clock["freq"],
        "iload_ua": 1e6 * iload,
        "phase_charge_ratio": measure.phase_charge_ratio(t, -w["i(vsrc)"], periods, p2_rises),
        "nonoverlap_ns": 1e9 * clock["dead_time"],
        # the non-overlap generator's starving sources sit on the IBIAS pin: what its edges leave there and on VN
        "ibias_ripple_mv": 1e3 * measure.ripple_pp(t, w["v(ibias)"], periods),
        "vn_ripple_mv": 1e3 * measure.ripple_pp(t, w["v(xdut.vn)"], periods),
    }


def noload_figures(w):
    t, periods = w["time"], steady(w)
    return {"iin_ua": 1e6 * measure.mean_between(t, -w["i(vsrc)"], periods[0], periods[-1])}


def deck_param(deck, name):
    """A number set by `.param NAME=...` in a deck (SPICE suffixes n, u, m read), so that
    a figure is timed from what the deck itself drives."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.findall(rf"^\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)(meg|[fpnumk])?\b", 
                       pathlib.Path(deck).read_text(), re.I | re.M)
    if len(found) != 1:
        raise BenchError(f"{deck} sets .param {name} {len(found)} times, not once")
    number, suffix = found[0]
    return float(number) * scale.get(suffix.lower(), 1.0)


def startup_figures(w, ramp_end=0.0):
    """Start-up figures; t90 is timed from ramp_end (s), the start of the record for
    the 5 us ramp. On a slow ramp the output may stay above 90% before the ramp ends:
    t90 is then negative."""
    t, periods = w["time"], steady(w)
    final = measure.mean_between(t, w["v(vout)"], periods[0], periods[-1])
    cb_min, ct_over = [], []
    for branch in "ab":
        low, over = measure.stress(t, w[f"v(xdut.xpwr.cb{branch})"], w[f"v(xdut.ct{branch})"], w["v(vin)"])
        cb_min.append(low)
        ct_over.append(over)
    return {
        "t90_us": 1e6 * (measure.t90(t, w["v(vout)"], 0.0, final) - ramp_end),
        "vout_final_v": final,
        "cb_min_v": min(cb_min),
        "ct_over_vin_v": max(ct_over),
        "phase_overlap_ns": 1e9 * measure.phase_overlap(t, w, GATE_PREFIX, w["v(vin)"], w["v(vout)"], keepers=True),
    }


def deck_times(deck, names):
    """The named `.param` times of a deck, in seconds."""
    return {name: deck_param(deck, name) for name in names}


def settled_before_stop(end, back, times, how):
    """A record that ends before the deck's full length (`tstop`), at `end`, must show the
    output back (from `back` on) for at least `tabove`; both decks that may stop early share it."""
    if end < times["tstop"] * (1 - 1e-9) and end - back < times["tabove"]:
        raise measure.MeasureError(
            f"the record stops at {end:.4e} s, {1e6 * (end - back):.3g} us after the output {how}: one "
            f"that stops before its full length must show it there for {1e6 * times['tabove']:.3g} us")


SLOW_DECK = ROOT / "benches" / "startup_slow.sp"
SLOW_TIMES = ("tramp", "tstop", "tabove")


def startup_slow_figures(w, times=None):
    """The start-up figures from the slow ramp, t90 timed from the end of the ramp, and
    the input's peak current. The deck runs for the t90 row's whole range and the settling
    windows after it, unless it stopped early with the output settled: a record shorter
    than its full length must show the output above 90% of its final value for `tabove`."""
    times = times or deck_times(SLOW_DECK, SLOW_TIMES)
    figures = startup_figures(w, times["tramp"])
    settled_before_stop(w["time"][-1], times["tramp"] + 1e-6 * figures["t90_us"], times, "came above 90%")
    figures["iin_peak_ua"] = 1e6 * float(np.max(-w["i(vsrc)"]))
    return figures


FALL_DECK = ROOT / "benches" / "fall.sp"
FALL_TIMES = ("tfall", "tdown", "thold", "tup", "tstop", "tabove")
FALL_VECTORS = ("v(vin)", "v(vout)", "v(xdut.g1)", "v(xdut.hold)", "v(xdut.xuvlo.det)",
                *(f"v(xdut.xpwr.cb{branch})" for branch in "ab"), *(f"v(xdut.ct{branch})" for branch in "ab"))


def fall_times(deck=FALL_DECK):
    """The falling-input deck's times (s): the fall's start, the fall, the hold at its low
    level, the return, the record's full length and how long the output must have stayed
    back above 90% in a record that stops early."""
    return deck_times(deck, FALL_TIMES)


def fall_figures(w, times=None):
    """The converter settled at the supply, the input taken down to its low level and
    back. The output's settled mean before the fall is the reference; recovery is the
    time from the end of the input's return until the output stays above 90% of it
    (negative when it is back before the input is), the last upward crossing after the
    input starts its return. Overlap once VIN first passes 0.4 V (and the gap: the shortest
    dead time there, or minus the overlap) and the plates over the whole record; the lockout's thresholds are the input where HOLD rises through half
    of it in the fall and where its comparator (det) does in the return. A record may
    stop before its full length only once the output has stayed back for `tabove`."""
    times = times or fall_times()
    missing = [name for name in FALL_VECTORS if name not in w]
    if missing:
        raise measure.MeasureError(f"the record has no {', '.join(missing)}")
    t, vin, vout = w["time"], w["v(vin)"], w["v(vout)"]
    fall = times["tfall"]
    back = fall + times["tdown"] + times["thold"]
    returned = back + times["tup"]
    if t[-1] <= returned:
        raise measure.MeasureError(f"the record ends at {t[-1]:.4e} s, before the input's return ends at "
                                   f"{returned:.4e} s")
    rises = measure.edges(t, w["v(xdut.g1)"], float(np.interp(fall, t, vin)) / 2, rising=True)
    before = rises[rises <= fall]
    start = measure.settled_start(t, vout, before)
    final = measure.mean_between(t, vout, before[start], before[-1])
    recovered = back + measure.t90(t, vout, back, final)
    settled_before_stop(t[-1], recovered, times, "came back above 90%")
    cb_min, ct_over = [], []
    for branch in "ab":
        low, over = measure.stress(t, w[f"v(xdut.xpwr.cb{branch})"], w[f"v(xdut.ct{branch})"], vin)
        cb_min.append(low)
        ct_over.append(over)
    return {
        "recovery_us": 1e6 * (recovered - returned),
        "vout_before_v": final,
        "cb_min_v": min(cb_min),
        "ct_over_vin_v": max(ct_over),
        "phase_overlap_ns": 1e9 * measure.phase_overlap(t, w, GATE_PREFIX, vin, vout, keepers=True),
        "phase_gap_ns": 1e9 * measure.phase_gap(t, w, GATE_PREFIX, vin, vout, keepers=True),
        "uvlo_fall_v": measure.input_at_half_swing(t, w["v(xdut.hold)"], vin, fall, back, rising=True),
        "uvlo_rise_v": measure.input_at_half_swing(t, w["v(xdut.xuvlo.det)"], vin, back, t[-1], rising=True),
        "vin_low_v": float(np.min(vin[t >= fall])),
    }


def ibias_open_figures(w):
    """The converter with its bias pin open: the phases must stay exclusive and
    the input draw no more than leakage and the bias legs."""
    t = w["time"]
    t0 = t[-1] - 20e-6
    return {
        "phase_overlap_ns": 1e9 * measure.phase_overlap(t, w, GATE_PREFIX, w["v(vin)"], w["v(vout)"], keepers=True),
        "iin_ua": 1e6 * measure.mean_between(t, -w["i(vsrc)"], t0, t[-1]),
        "vout_v": measure.mean_between(t, w["v(vout)"], t0, t[-1]),
    }


FIGURES = {"load": load_figures, "noload": noload_figures, "startup": startup_figures,
           "startup_slow": startup_slow_figures, "fall": fall_figures}
OUTSIDE = {"ibias_open": ibias_open_figures}
CELLS = ("ransc_bias", "ransc_ring", "ransc_uvlo", "ransc_nov", "ransc_drv", "ransc_power", "ransc_duty", "ransc_hold")


def own_header(process, vdd=SEARCH_VDD, temp=SEARCH_TEMP, cap="typ", res="typ"):
    """A header for runs outside signoff (the table, the sweep, the crossings):
    the process's MOS corner with the given resistor and capacitor corners."""
    kit = os.path.expandvars(KIT)
    return "\n".join([
        f'.lib "{kit}/cornerMOSlv.lib" mos_{process}',
        f'.lib "{kit}/cornerRES.lib" res_{res}',
        f'.lib "{kit}/cornerCAP.lib" cap_{cap}',
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def outside_files(folder, process, vdd=1.2, temp=27, cap="typ", res="typ", cells=CELLS, core=None):
    """For runs outside signoff (make targets): a header of the kit's corner libraries
    and one netlist of the project's cells, the power core from `core` when given (e.g.
    its extracted netlist). Returns (header, netlist)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(own_header(process, vdd, temp, cap=cap, res=res) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join([*((ROOT / "cells" / f"{c}.spice").read_text() for c in cells
                                    if not (core and c == "ransc_power")),
                                  *([pathlib.Path(core).read_text()] if core else [])]))
    return header, netlist


def outside_run(folder, name, deck, process, vdd=1.2, temp=27, cap="typ", cells=CELLS, core=None, top=True,
                res="typ"):
    """Run a deck outside signoff (outside_files) with the top cell, at the process's
    trim code. Returns the code."""
    header, netlist = outside_files(folder, process, vdd, temp, cap, res, cells, core)
    code = trim_code(process)
    run_ngspice(folder, name, compose(f"{name}, process {process}, {vdd} V, {temp} C, MIM {cap}, resistors {res}, "
                                      f"trim code {code}",
                                      [header, netlist] + ([TOP] if top else []), deck, code))
    return code


# corner: (process, vdd, temp, cap, res), as the locked corners, for runs outside signoff
CORNERS = {"tt": ("tt", 1.2, 27, "typ", "typ"), "slow": ("ss", 1.08, 0, "bcs", "wcs"),
           "fast": ("ff", 1.32, 70, "wcs", "bcs")}


def outside(argv):
    """python3 -m ransc.bench --outside NAME [CORNER [CORE]]: a deck of OUTSIDE at a corner
    of CORNERS (tt when none), the power core from CORE when given (its extracted netlist)."""
    if len(argv) not in (3, 4, 5) or argv[2] not in OUTSIDE or (len(argv) > 3 and argv[3] not in CORNERS):
        raise BenchError(f"usage: python3 -m ransc.bench --outside {{{','.join(OUTSIDE)}}} "
                         f"[{{{','.join(CORNERS)}}} [EXTRACTED_CORE.spice]]")
    name, corner = argv[2], (argv[3] if len(argv) > 3 else "tt")
    core = argv[4] if len(argv) > 4 else None
    process, vdd, temp, cap, res = CORNERS[corner]
    folder = ROOT / "build" / name / corner
    code = outside_run(folder, name, ROOT / "benches" / f"{name}.sp", process, vdd, temp, cap, core=core, res=res)
    figures = OUTSIDE[name](measure.read_wrdata(folder / f"{name}.txt"))
    print(f"{name}: corner {corner} (process {process}, {vdd} V, {temp} C, MIM {cap}, resistors {res}), "
          f"trim code {code}, power core {'extracted' if core else 'schematic'}, commit {revision()}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(argv):
    if argv[1:2] == ["--outside"]:
        return outside(argv)
    if len(argv) != 2 or argv[1] not in FIGURES:
        raise BenchError(f"usage: python3 -m ransc.bench {{{','.join(FIGURES)}}} | --outside NAME [PROCESS]")
    name = argv[1]
    env = environment()
    code = trim_code(env["SIGNOFF_PROCESS"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    deck = ROOT / "benches" / f"{name}.sp"
    run_ngspice(folder, name, compose(f"{name} bench, process {env['SIGNOFF_PROCESS']}, trim code {code}",
                                      [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], TOP], deck, code))
    figures = FIGURES[name](measure.read_wrdata(folder / f"{name}.txt"))
    if name == "load":
        error = clock_vs_table(env["SIGNOFF_PROCESS"], figures["freq_mhz"], float(env["SIGNOFF_VDD"]),
                               float(env["SIGNOFF_TEMP"]))
        if error is not None:
            figures["clock_vs_table_pct"] = error
    print(f"trim_code = {code}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    command(main, sys.argv)
