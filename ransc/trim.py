"""The RANSC trim procedure and the clock bench.

One 3-bit bias trim code per process corner: the code whose clock lies
nearest the target at 1.2 V and 27 C on nominal devices, found by successive
approximation on the short bias + ring deck (benches/ring.sp) in four runs.
"""

import concurrent.futures
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

from ransc import measure
from ransc.bench import (CODES, ROOT, SEARCH_TEMP, SEARCH_VDD, BenchError, command, compose, fail_on_failed_rows,
                         outcome, own_header, revision, run_ngspice, trim_code)

# Trim target at 1.2 V, 27 C, placed in the window from the measured law: at each process's code
# the crossings run from 6% under it (1.32 V, 0 C) to 16.5% over it (ff, 70 C), and mismatch
# (a fast sample 10.5% over its corner) and the nearest-code step come on top of both ends
# (doc/clock.rst, doc/failures/75).
TARGET_HZ = 0.89e6
# the specification's three process corners, which CI runs, and the kit's two cross corners, whose codes a die
# of theirs would be trimmed to (make trim, make sweeps; not in CI)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIMITS = ROOT / "signoff" / "ransc.limits.toml"
WORKERS = 3          # ngspice runs side by side in make trim and make sweeps, one thread each
CELLS = ("ransc_bias", "ransc_ring", "ransc_uvlo", "ransc_nov", "ransc_drv", "ransc_duty")


def nominal(header, vdd=SEARCH_VDD, temp=SEARCH_TEMP):
    """The header with mismatch libraries replaced by nominal ones and the search
    conditions in place of the corner's supply and temperature."""
    out = []
    for line in header.splitlines():
        line = re.sub(r"(?i)(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", line)
        if re.match(r"(?i)\s*\.temp\b", line):
            line = f".temp {temp}"
        elif re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            line = f".param vdd={vdd}"
        out.append(line)
    return "\n".join(out)


def ring_frequency(folder, header_text, netlist, code, name):
    """Clock of the bias + ring deck at one code, in Hz."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.header.spice").write_text(header_text + "\n")
    run_ngspice(folder, name, compose(f"ring-only trim run, code {code}", [folder / f"{name}.header.spice", netlist],
                                      ROOT / "benches" / "ring.sp", code, wave=f"{name}.txt"))
    w = measure.read_wrdata(folder / f"{name}.txt")
    t, vin = w["time"], w["v(vin)"]
    rises = measure.edges(t, w["v(ck)"], float(vin[-1]) / 2, rising=True)
    return measure.frequency(rises[measure.settled_period_start(rises):])


def search(measure_at, target=TARGET_HZ):
    """Successive approximation over the 3-bit code, f rising with the code.
    measure_at(code) -> Hz. Returns (code, {code: Hz})."""
    seen = {}

    def f(code):
        if code not in seen:
            seen[code] = measure_at(code)
        return seen[code]

    code = 0
    for bit in (4, 2, 1):
        if f(code | bit) <= target:
            code |= bit
    # code is now the highest with f <= target, or 0 if even code 0 is above it
    candidates = [code] + ([code + 1] if code < 7 else [])
    best = min(candidates, key=lambda c: abs(f(c) - target))
    return best, seen


def check_monotonic(seen):
    codes = sorted(seen)
    for low, high in zip(codes, codes[1:]):
        if not seen[high] > seen[low]:
            raise BenchError(f"clock does not rise with the trim code: f({low}) = {seen[low]:.4g} Hz, "
                             f"f({high}) = {seen[high]:.4g} Hz")


def clock_figures(w):
    """Figures of the clock deck's waveform (gates named v(g1) ..., the drivers'
    output rail v(vo)), over whole periods once the clock has settled; "window"
    holds the first and last edge of those periods."""
    t = w["time"]
    vin = float(np.median(w["v(vin)"][t > t[-1] / 2]))
    vout = float(np.median(w["v(vo)"][t > t[-1] / 2]))
    rises = measure.edges(t, w["v(g1)"], vin / 2, rising=True)
    start = measure.settled_period_start(rises)
    figures = measure.clock_figures(t, w, "", vin, vout, rises[start:])
    figures["window"] = (rises[start], rises[-1])
    return figures


def clock_bench():
    env = {name: os.environ.get(name, "") for name in
           ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_CORNER", "SIGNOFF_VDD",
            "SIGNOFF_TEMP")}
    missing = [name for name, value in env.items() if not value]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    own = own_run(header, env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), folder)
    # every run takes the table's code; a corner's own run checks it by the search, which must pick the same
    code = trim_code(env["SIGNOFF_PROCESS"])

    def clock_deck():
        run_ngspice(folder, "clock", compose(f"clock bench, trim code {code}", [env["SIGNOFF_HEADER"], netlist],
                                             ROOT / "benches" / "clock.sp", code))

    if own:
        # the search, the untrimmed deck and the clock deck at the table's code are independent runs, so they run
        # side by side (one thread each): the corner's own run lasts about as long as its search
        searched = {}

        def search_at(c):
            searched[c] = ring_frequency(folder, nominal(header), netlist, c, f"search{c}")
            return searched[c]

        # where the corner's own conditions are the search's (tt: nominal devices, 1.2 V, 27 C), the untrimmed
        # deck is the search's deck at code 4 and is not run twice
        same = nominal(header).strip() == header.strip()
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            clock_job = pool.submit(clock_deck)
            search_job = pool.submit(checked_code, env["SIGNOFF_PROCESS"], search_at)
            untrimmed_job = None if same else pool.submit(ring_frequency, folder, header, netlist, 4, "untrimmed")
            search_job.result()   # refuses a search that picks another code than the table's
            clock_job.result()
            untrimmed = searched[4] if same else untrimmed_job.result()
    else:
        # a mismatch sample's or another supply's search would repeat, run for run, the one its corner's own run
        # makes (nominal devices, 1.2 V, 27 C), which checks the table: this run takes the table's code, and the
        # untrimmed clock is read where its row reads it, at the corner's own run
        print(f"search: none here, code {code} from {CODES.name} as checked at the corner's own run")
        clock_deck()
    figures = clock_figures(measure.read_wrdata(folder / "clock.txt"))
    print(f"trim_code = {code}")
    print(f"freq_mhz = {figures['freq'] / 1e6:.6g}")
    if own:
        print(f"freq_untrimmed_mhz = {untrimmed / 1e6:.6g}")
    print(f"nonoverlap_ns = {figures['dead_time'] * 1e9:.6g}")
    print(f"duty_pct = {figures['duty'] * 100:.4g}")
    print(f"phase_balance_pct = {figures['balance'] * 100:.4g}")


def corner_conditions(corner, limits=LIMITS):
    """(supply, temperature) of a corner of the locked limits, by its name."""
    try:
        corners = tomllib.loads(pathlib.Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners from {limits}: {error}")
    for entry in corners:
        if entry.get("name") == corner:
            try:
                return float(entry["vdd"]), float(entry["temp"])
            except (KeyError, TypeError, ValueError):
                raise BenchError(f"{limits}: corner {corner!r} gives no numeric vdd and temp")
    raise BenchError(f"{limits} has no corner {corner!r}")


def own_run(header, corner, vdd, temp, folder, limits=LIMITS):
    """True for a corner's own run (nominal devices at its own supply and temperature, in the run
    folder that signoff names after the corner), which searches the code and reads the untrimmed
    clock; False for a mismatch sample, a run at another supply or temperature (a row's `at` point),
    or an `at` point that falls on the corner's own supply and temperature (its folder is named
    after the point: the search there would repeat the corner's, run for run)."""
    if is_sample(header) or pathlib.Path(folder).name != corner:
        return False
    own_vdd, own_temp = corner_conditions(corner, limits)
    return abs(vdd - own_vdd) < 1e-9 and abs(temp - own_temp) < 1e-9


def is_sample(header):
    """A header of a mismatch sample: the kit's MOS libraries with mismatch."""
    return re.search(r"(?im)^\s*\.lib\s+\S+\s+\w+_mismatch\b", header) is not None


def checked_code(process, measure_at):
    """The search's code for the process, refused (before any figure is made)
    when it differs from the table that the other benches read."""
    code, seen = search(measure_at)
    check_monotonic(seen)
    for c in sorted(seen):
        print(f"search: code {c} -> {seen[c] / 1e6:.4f} MHz at {SEARCH_VDD} V, {SEARCH_TEMP} C, nominal devices")
    table = trim_code(process)
    if code != table:
        raise BenchError(f"the search picked code {code} for process {process}, but {CODES.name} holds {table}: "
                         "the other benches ran at another code; run `make trim`")
    return code


def netlist_of(folder, names=CELLS):
    path = pathlib.Path(folder) / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names))
    return path


def table(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist_of(folder)

    def process_code(process):
        code, seen = search(lambda c: ring_frequency(folder, own_header(process), netlist, c, f"{process}{c}"))
        check_monotonic(seen)
        print(f"{process}: code {code}, " + ", ".join(f"{c}: {seen[c] / 1e6:.4f}" for c in sorted(seen)) + " MHz",
              flush=True)
        return f"{process},{code},{seen[code] / 1e6:.4f}"

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(process_code, PROCESSES))
    CODES.write_text("\n".join([
        "# generated by `python3 -m ransc.trim --table` (make trim); do not edit, run it again.",
        f"# One trim code per process corner, picked at {SEARCH_VDD} V, {SEARCH_TEMP} C on nominal devices,",
        f"# nearest {TARGET_HZ / 1e6:g} MHz. The load, noload and startup benches run at these codes;",
        "# the clock bench fails when its own search picks another. sf and fs are the kit's cross corners,",
        "# which CI does not run: their codes are those a die of theirs is trimmed to.",
        "process,code,freq_mhz_at_search",
        *rows,
    ]) + "\n")


def sweep(folder):
    """Each process at its code over supply and temperature, as the lines of a table. A point whose
    deck failed (ngspice stopping all three ways, doc/failures/79) stays as a row that says why."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist_of(folder)
    points = [(p, vdd, temp) for p in PROCESSES for vdd in (1.08, 1.2, 1.32) for temp in (0, 27, 70)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for process, vdd, temp in points:
            # the point at the search's supply and temperature is the reference that the others compare with
            name = (f"sw_{process}_ref" if (vdd, temp) == (SEARCH_VDD, SEARCH_TEMP)
                    else f"sw_{process}_{vdd}_{temp}")
            jobs[process, vdd, temp] = pool.submit(ring_frequency, folder, own_header(process, vdd, temp), netlist,
                                                   trim_code(process), name)
        rows = []
        for process, vdd, temp in points:
            key = f"{process},{trim_code(process)},{vdd},{temp}"
            f, failure = outcome(jobs[process, vdd, temp])
            ref, ref_failure = outcome(jobs[process, SEARCH_VDD, SEARCH_TEMP])
            if failure:
                rows.append(f"{key},,,{failure}")
            elif ref_failure:
                rows.append(f"{key},{f / 1e6:.4f},,reference {ref_failure}")
            else:
                rows.append(f"{key},{f / 1e6:.4f},{100 * (f / ref - 1):+.1f},ran")
            print(rows[-1], flush=True)
    return ["process,code,vdd,temp,freq_mhz,change_pct,status", *rows]


def main(argv):
    if argv[1:] == []:
        clock_bench()
    elif argv[1:] == ["--table"]:
        table(ROOT / "build" / "trim")
    elif argv[1:2] == ["--sweep"] and len(argv) == 3:
        made_on = revision()
        rows = sweep(ROOT / "build" / "sweep")
        pathlib.Path(argv[2]).write_text(
            f"# generated by `python3 -m ransc.trim --sweep` (make sweeps) on commit {made_on}: ring-only deck, "
            "nominal devices\n" + "\n".join(rows) + "\n")
        fail_on_failed_rows(rows, argv[2])
    else:
        raise BenchError("usage: python3 -m ransc.trim [--table | --sweep OUT.csv]")


if __name__ == "__main__":
    command(main, sys.argv)
