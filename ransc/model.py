"""The model bench: the real-number model (model/ransc.sv) fitted from block simulations
at the corner, then compared with the whole converter's transistors at 5 uA and at two
points off the fit, 1 and 15 uA at 1.08 V.

The fit never sees the whole converter: Cfly, Cres and the plate wiring are read from
the power core's netlist, with the kit's MIM measured at this corner; the clock
f(code, VIN), the dead time and the quiescent current Iq(VIN) come from the clock path
(benches/clock.sp: bias, ring, non-overlap generator and drivers with the switch gates as
load) at two supplies, and the code law from the ring-only deck at codes 0 and 7; the
bottom-plate parasitic and the switch resistance RSW(VIN) come from the core alone
(benches/core.sp) driven at the clock path's own period and dead time, at 2 and 10 uA and
at two supplies.
"""

import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

from ransc import measure
from ransc.bench import (ROOT, TOP, BenchError, command, compose, environment, load_figures, run_ngspice,
                         trim_code)
from ransc.trim import clock_figures, nominal, ring_frequency

MODEL = ROOT / "model"
PARAMS = ("CFLY", "CRES", "CLOAD", "CPT", "CPB", "RSW", "RV", "F0", "FA", "FV", "TDEAD", "IQ0", "IQV")
REF_VIN, REF_CODE = 1.2, 4      # F0, IQ0 and RSW are given at 1.2 V and code 4 (model/ransc.sv)
SECOND_VDD_STEP = 0.12          # the clock path's second supply, for the VIN laws
FIT_LOADS = (2e-6, 10e-6)       # A, the core alone's sink currents for the switch resistance
CORE_VDD_STEP = -0.12           # the core alone's second supply, toward the low end of the range
OFFFIT = ((1.08, 1e-6), (1.08, 15e-6))   # (V, A): whole-converter points the fit never sees
WORKERS = 3                             # ngspice runs side by side, one thread each


def run_model(folder, params, vin, iload, trim, ibias=50e-9):
    """The model at one condition, settled (model/probe.sv): a dict of vout_avg,
    ripple, iin_avg, efficiency and freq."""
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise BenchError(f"model parameters missing: {', '.join(missing)}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "probe.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp),
                            *(f"-Pprobe.{name}={float(params[name])!r}" for name in PARAMS),
                            str(MODEL / "ransc.sv"), str(MODEL / "probe.sv")], capture_output=True, text=True)
    # iverilog exits 0 on a -P value it cannot read and keeps the default: refuse its message
    if build.returncode or re.search(r"\berror\b", build.stdout + build.stderr, re.I):
        raise BenchError(f"iverilog failed on the model: {(build.stdout + build.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+vin={vin!r}", f"+iload={iload!r}", f"+trim={int(trim)}",
                           f"+ibias={ibias!r}"], capture_output=True, text=True, timeout=600)
    figures = dict((m.group(1), float(m.group(2))) for m in
                   re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M))
    need = ("vout_avg", "ripple", "iin_avg", "efficiency", "freq") + PARAMS
    if done.returncode or any(name not in figures for name in need):
        raise BenchError(f"the model did not run at VIN {vin} V, {iload * 1e6:g} uA, code {trim}: "
                         f"{(done.stdout + done.stderr).strip()[-300:]}")
    wrong = [name for name in PARAMS if not abs(figures[name] - params[name]) <= 1e-12 * abs(params[name])]
    if wrong:
        raise BenchError("iverilog did not take the model's parameters as given: "
                         + ", ".join(f"{name} {figures[name]!r} for {params[name]!r}" for name in wrong))
    return figures


def core_subckt(netlist):
    """The lines of ransc_power in a netlist file, comments dropped."""
    lines, inside = [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        line = line.split(";", 1)[0].strip()
        low = line.lower()
        if low.startswith(".subckt ransc_power "):
            inside = True
        elif inside and low.startswith(".ends"):
            return lines
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise BenchError(f"{netlist} holds no complete .subckt ransc_power")


def si(text):
    """A SPICE number with its scale suffix (u, n, p, f, ...)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not m:
        raise BenchError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def core_capacitors(netlist):
    """The core's MIM units and wiring capacitors: (mims, wires), with mims a list of
    (plus node, minus node, w, l) and wires of (node, node, farads); nodes in lower case."""
    mims, wires = [], []
    for line in core_subckt(netlist):
        words = line.split()
        if words[0][0] in "xX" and "cap_cmim" in (w.lower() for w in words):
            size = dict(w.lower().split("=", 1) for w in words if "=" in w)
            mims.append((words[1].lower(), words[2].lower(), si(size["w"]), si(size["l"])))
        elif words[0][0] in "cC" and len(words) >= 4:
            wires.append((words[1].lower(), words[2].lower(), si(words[3])))
    return mims, wires


def mim_farads(folder, header, sizes):
    """The kit's cap_cmim at this corner, one (w, l) at a time: the current of a 1 V/us
    ramp across it."""
    lines = ["* the kit's MIM capacitance at this corner (model bench)", f'.include "{header}"']
    for k, (w, l) in enumerate(sizes):
        lines += [f"V{k} n{k} 0 pwl(0 0 1u 1)", f"X{k} n{k} 0 cap_cmim w={w!r} l={l!r}"]
    lines += [".option num_threads=1", ".tran 10n 1u", ".control", "run"]
    for k in range(len(sizes)):
        lines += [f"meas tran i{k} avg i(v{k}) from=0.5u to=1u", f"let c{k} = -i{k}*1e-6", f"print c{k}"]
    lines += [".endc", ".end"]
    run_ngspice(folder, "mim", "\n".join(lines) + "\n")
    log = (pathlib.Path(folder) / "mim.log").read_text()
    out = {}
    for k, size in enumerate(sizes):
        m = re.search(rf"^c{k} = (\S+)", log, re.M)
        if not m:
            raise BenchError(f"the MIM deck printed no c{k}; see {folder}/mim.log")
        out[size] = float(m.group(1))
    return out


def read_core(folder, header, netlist):
    """CFLY (one branch, mean of the two), CRES and the plate parasitics CPT and CPB as
    the netlist draws them, in farads."""
    mims, wires = core_capacitors(netlist)
    farads = mim_farads(folder, header, sorted({(w, l) for _, _, w, l in mims}))
    fly, cres = {}, 0.0
    for plus, minus, w, l in mims:
        if {plus, minus} == {"vout", "vss"}:
            cres += farads[(w, l)]
        else:
            fly[(plus, minus)] = fly.get((plus, minus), 0.0) + farads[(w, l)]
    if len(fly) != 2:
        raise BenchError(f"expected two flying capacitors (top, bottom) in ransc_power, found {sorted(fly)}")
    tops = {top for top, _ in fly}
    bottoms = {bottom for _, bottom in fly}
    cpt = dict.fromkeys(tops, 0.0)
    cpb = dict.fromkeys(bottoms, 0.0)
    for a, b, c in wires:
        if (a, b) in fly or (b, a) in fly:
            fly[(a, b) if (a, b) in fly else (b, a)] += c
            continue
        for node in (a, b):                      # a plate's wiring to any other net counts as to ground
            if node in cpt:
                cpt[node] += c
            elif node in cpb:
                cpb[node] += c
        if {a, b} <= {"vout", "vss", "vin"} and "vout" in (a, b):
            cres += c
    return {"CFLY": float(np.mean(list(fly.values()))), "CRES": cres,
            "CPT": float(np.mean(list(cpt.values()))), "CPB": float(np.mean(list(cpb.values())))}


def deck_value(deck, pattern, what):
    m = re.search(pattern, pathlib.Path(deck).read_text(), re.M | re.I)
    if not m:
        raise BenchError(f"{deck} has no {what}")
    return si(m.group(1))


def with_params(text, **values):
    """The deck text with `.param NAME=...` set to the given values (the names must be there)."""
    for name, value in values.items():
        text, n = re.subn(rf"(?im)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value!r}", text)
        if n != 1:
            raise BenchError(f"the deck has no single .param {name}")
    return text


def clock_path(folder, header_text, netlist, code, vdd, temp, name, tstop=None):
    """The clock path at one supply: (VIN, f, dead time, Iq), Iq being the input current
    less the drivers' rail divider; `tstop` lengthens the run (a slow code settles later)."""
    folder = pathlib.Path(folder)
    header = folder / f"{name}.header.spice"
    header.write_text(nominal(header_text, vdd=vdd, temp=temp) + "\n")
    text = compose(f"clock path for the model, {vdd} V, code {code}", [header, netlist],
                   ROOT / "benches" / "clock.sp", code, wave=f"{name}.txt")
    run_ngspice(folder, name, with_params(text, tstop=tstop) if tstop else text)
    w = measure.read_wrdata(folder / f"{name}.txt")
    figures = clock_figures(w)
    t0, t1 = figures["window"]
    t = w["time"]
    vin = measure.mean_between(t, w["v(vin)"], t0, t1)
    iq = measure.mean_between(t, -w["i(vsrc)"] - w["i(vdiv)"], t0, t1)
    return vin, figures["freq"], figures["dead_time"], iq


def with_supply(header_text, vdd):
    """The header with its `.param vdd=` line set to vdd (the corner's libraries kept)."""
    text, n = re.subn(r"(?im)^\s*\.param\s+vdd\s*=.*$", f".param vdd={vdd!r}", header_text)
    if n != 1:
        raise BenchError(f"the header has {n} `.param vdd=` lines, not one")
    return text


def core_alone(folder, header, netlist, period, tdead, iload, name):
    """The core driven at the given period and dead time, sinking iload: means over settled
    whole periods of VIN, VOUT, the input current and the load current, and VOUT's ripple."""
    deck = ROOT / "benches" / "core.sp"
    text = compose(f"core alone for the model, {iload * 1e6:g} uA", [header, netlist], deck, REF_CODE,
                   wave=f"{name}.txt")
    # wrdata at 7 digits prints two close time points alike (seen at 10 uA, 1.08 V): 12 digits
    text, n = re.subn(r"(?im)^option numdgt=\d+$", "option numdgt=12", text)
    if n != 1:
        raise BenchError(f"{deck} has no single `option numdgt=` line")
    run_ngspice(folder, name, with_params(text, period=period, tdead=tdead, iload=iload))
    w = measure.read_wrdata(pathlib.Path(folder) / f"{name}.txt")
    t = w["time"]
    rises = measure.edges(t, w["v(p1)"], 0.5, rising=True)
    rises = rises[measure.settled_start(t, w["v(vout)"], rises):]
    t0, t1 = rises[0], rises[-1]
    out = {key: measure.mean_between(t, y, t0, t1) for key, y in
           (("vin", w["v(vin)"]), ("vout", w["v(vout)"]), ("iin", -w["i(vsrc)"]), ("iload", w["i(vsink)"]))}
    out["ripple"] = measure.ripple_pp(t, w["v(vout)"], rises)
    return out


def output_slope(folder, params, points, code):
    """The model's fall of mean VOUT per ampere between two core points (Ohm), each run at
    that point's VIN and load current."""
    (low, high) = points
    v_low = run_model(folder, params, low["vin"], low["iload"], code)["vout_avg"]
    v_high = run_model(folder, params, high["vin"], high["iload"], code)["vout_avg"]
    return (v_low - v_high) / (high["iload"] - low["iload"])


def fit_switch(folder, params, points, code):
    """RSW such that the model's output falls between the two loads as the core's does:
    the slope grows with RSW, so a secant search from 0 finds it."""
    (low, high) = points
    want = (low["vout"] - high["vout"]) / (high["iload"] - low["iload"])
    trial = lambda r: output_slope(folder, dict(params, RSW=r, RV=0.0), points, code) - want
    r_a, g_a = 0.0, trial(0.0)
    if g_a > 0:
        raise BenchError(f"the core's output falls by {want:.0f} Ohm between {low['iload'] * 1e6:.2f} and "
                         f"{high['iload'] * 1e6:.2f} uA, less than the model's with switches of no resistance "
                         f"({want + g_a:.0f} Ohm): the model misses a term")
    r_b = 5e3
    g_b = trial(r_b)
    for _ in range(12):
        if abs(g_b) < 0.5:
            return r_b
        if g_b == g_a:
            break
        r_a, g_a, r_b = r_b, g_b, max(0.0, r_b - g_b * (r_b - r_a) / (g_b - g_a))
        g_b = trial(r_b)
    if abs(g_b) < 0.5:
        return r_b
    raise BenchError(f"the switch resistance did not converge: {r_b:.0f} Ohm leaves {g_b:.1f} Ohm of slope")


def fit(folder, header, netlist, code, vdd, temp, log=print, pool=None):
    """The model's parameters from block simulations at this corner; the runs go side by side
    on `pool` (a thread pool) when one is given, the core's once the clock path has given its period."""
    if pool is None:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as own:
            return fit(folder, header, netlist, code, vdd, temp, log, own)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = pathlib.Path(header).read_text()
    clock1 = pool.submit(clock_path, folder, header_text, netlist, code, vdd, temp, "clock1")
    clock2 = pool.submit(clock_path, folder, header_text, netlist, code, vdd + SECOND_VDD_STEP, temp, "clock2")
    ring0 = pool.submit(ring_frequency, folder, nominal(header_text, vdd=vdd, temp=temp), netlist, 0, "ring0")
    ring7 = pool.submit(ring_frequency, folder, nominal(header_text, vdd=vdd, temp=temp), netlist, 7, "ring7")
    p = read_core(folder, header, netlist)
    cpb_drawn = p["CPB"]
    cload = deck_value(ROOT / "benches" / "load.sp", r"^CLOAD\s+vout\s+0\s+(\S+)", "CLOAD on vout")
    if cload != deck_value(ROOT / "benches" / "core.sp", r"^CLOAD\s+vout\s+0\s+(\S+)", "CLOAD on vout"):
        raise BenchError("benches/load.sp and benches/core.sp load VOUT with different capacitors")
    p["CLOAD"] = cload

    v1, f1, td, iq1 = clock1.result()
    # the core alone at two loads and two supplies, at the clock path's own period and dead time
    supplies = (vdd, vdd + CORE_VDD_STEP)
    core_jobs = {}
    for v in supplies:
        supply = folder.resolve() / f"core_{v:g}v.header.spice"
        supply.write_text(with_supply(header_text, v) + "\n")
        core_jobs[v] = [pool.submit(core_alone, folder, supply, netlist, 1.0 / f1, td, i, f"core_{v:g}v_{i * 1e6:g}ua")
                        for i in FIT_LOADS]
    v2, f2, _, iq2 = clock2.result()
    f_lo, f_hi = ring0.result(), ring7.result()
    p["FA"] = 7.0 * f_lo / (f_hi - f_lo)                     # f grows as (FA + code)
    slope = (f2 - f1) / (v2 - v1)                              # f linear in VIN between the two
    f_ref = f1 + slope * (REF_VIN - v1)
    p["FV"] = slope / f_ref
    p["F0"] = f_ref * (p["FA"] + REF_CODE) / (p["FA"] + code)
    p["TDEAD"] = td
    p["IQV"] = (iq2 - iq1) / (v2 - v1)
    p["IQ0"] = iq1 + p["IQV"] * (REF_VIN - v1)
    log(f"model fit: clock path {f1 / 1e6:.4f} MHz at {v1:.4f} V, {f2 / 1e6:.4f} MHz at {v2:.4f} V; "
        f"ring {f_lo / 1e6:.4f} (code 0), {f_hi / 1e6:.4f} MHz (code 7); dead time {td * 1e9:.1f} ns; "
        f"Iq {iq1 * 1e9:.1f} nA, {iq2 * 1e9:.1f} nA")

    cores = {v: [job.result() for job in jobs] for v, jobs in core_jobs.items()}
    # the core's own clock: f1 at every VIN, no quiescent current
    at_core = dict(p, F0=f1, FV=0.0, IQ0=0.0, IQV=0.0, RSW=0.0, RV=0.0)
    base = cores[vdd]

    def input_current(params):
        return sum(run_model(folder, params, c["vin"], c["iload"], REF_CODE)["iin_avg"] for c in base)

    def fit_cpb(params):
        # the input current is linear in CPB
        i_a, i_b = input_current(dict(params, CPB=0.0)), input_current(dict(params, CPB=2.0 * cpb_drawn))
        cpb = (sum(c["iin"] for c in base) - i_a) * 2.0 * cpb_drawn / (i_b - i_a)
        if cpb < 0:
            raise BenchError(f"the core's input current is below the model's with no bottom-plate parasitic "
                             f"({sum(c['iin'] for c in base) * 1e6:.4f} against {i_a * 1e6:.4f} uA, both loads): "
                             f"the model misses a term")
        return cpb

    # CPB hardly moves RSW, RSW a little CPB: one more round settles both
    at_core["CPB"] = fit_cpb(at_core)
    at_core["RSW"] = fit_switch(folder, at_core, base, REF_CODE)
    at_core["CPB"] = fit_cpb(at_core)
    r_base = fit_switch(folder, at_core, base, REF_CODE)
    r_second = fit_switch(folder, at_core, cores[supplies[1]], REF_CODE)
    v_base = float(np.mean([c["vin"] for c in base]))
    v_second = float(np.mean([c["vin"] for c in cores[supplies[1]]]))
    p["CPB"] = at_core["CPB"]
    slope = (r_second - r_base) / (v_second - v_base)             # RSW linear in VIN between the two
    p["RSW"] = r_base + slope * (REF_VIN - v_base)
    p["RV"] = slope / p["RSW"]
    at_core.update(RSW=p["RSW"], RV=p["RV"])
    residual = {}
    for v in supplies:
        for c in cores[v]:
            m = run_model(folder, at_core, c["vin"], c["iload"], REF_CODE)
            residual[(v, c["iload"])] = (m["vout_avg"] - c["vout"], m["ripple"] / c["ripple"])
    log(f"model fit: core alone at {f1 / 1e6:.4f} MHz, {td * 1e9:.1f} ns: switches {r_base:.0f} Ohm at "
        f"{v_base:.4f} V, {r_second:.0f} Ohm at {v_second:.4f} V; bottom plate drawn {cpb_drawn * 1e15:.1f} fF, "
        f"fitted {p['CPB'] * 1e15:.1f} fF; model minus core, VOUT and ripple ratio: "
        + ", ".join(f"{v:g} V {i * 1e6:.2f} uA {dv * 1e3:+.3f} mV {rr:.3f}" for (v, i), (dv, rr) in residual.items()))
    return p, cpb_drawn


def transistors(folder, header, netlist, code, iload=None):
    """The whole converter (benches/load.sp) at its own 5 uA, or at the sink current
    `iload` given: (VIN, load current measured, figures)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(f"whole converter for the model, trim code {code}", [header, netlist, TOP],
                   ROOT / "benches" / "load.sp", code)
    run_ngspice(folder, "load", with_params(text, iload=iload) if iload else text)
    figures = load_figures(measure.read_wrdata(pathlib.Path(folder) / "load.txt"))
    vin = 2.0 * figures["vout_v"] / figures["vout_ratio"]
    return vin, figures["iload_ua"] * 1e-6, figures


def model_bench():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    code = trim_code(env["SIGNOFF_PROCESS"])
    header_text = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # the whole converter's runs need nothing from the fit: they go first, the longest
        whole = pool.submit(transistors, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code)
        points = {}
        for v, i in OFFFIT:
            point = folder / f"offfit_{v:g}v_{i * 1e6:g}ua"
            point.mkdir(parents=True, exist_ok=True)
            header = point.resolve() / "header.spice"
            header.write_text(with_supply(header_text, v) + "\n")
            points[(v, i)] = (point, pool.submit(transistors, point, header, env["SIGNOFF_NETLIST"], code, i))
        p, cpb_drawn = fit(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code, float(env["SIGNOFF_VDD"]),
                           float(env["SIGNOFF_TEMP"]), pool=pool)
        (folder / "model_params.txt").write_text("".join(f"{name} = {p[name]!r}\n" for name in PARAMS))
        vin, iload, tr = whole.result()
        m = run_model(folder, p, vin, iload, code)
        offfit = []
        for (v, i), (point, job) in points.items():
            v_measured, i_measured, figures = job.result()
            at = run_model(point, p, v_measured, i_measured, code)
            offfit.append((v, i, v_measured, i_measured, at["vout_avg"], figures["vout_v"]))
    print(f"trim_code = {code}")
    print(f"vout_error_mv = {1e3 * abs(m['vout_avg'] - tr['vout_v']):.6g}")
    print(f"vout_offfit_error_mv = {max(1e3 * abs(mv - tv) for *_, mv, tv in offfit):.6g}")
    print(f"ripple_ratio = {m['ripple'] / (1e-3 * tr['ripple_mv']):.6g}")
    print(f"vout_model_v = {m['vout_avg']:.6g}")
    print(f"vout_transistor_v = {tr['vout_v']:.6g}")
    print(f"iload_ua = {iload * 1e6:.6g}")
    for v, i, v_measured, i_measured, mv, tv in offfit:
        name = f"offfit_{i * 1e6:g}ua"
        print(f"{name}_vin_v = {v_measured:.6g}")
        print(f"{name}_iload_ua = {i_measured * 1e6:.6g}")
        print(f"{name}_vout_model_v = {mv:.6g}")
        print(f"{name}_vout_transistor_v = {tv:.6g}")
    print(f"efficiency_model_pct = {100 * m['efficiency']:.6g}")
    print(f"efficiency_transistor_pct = {tr['efficiency_pct']:.6g}")
    print(f"ripple_model_mv = {1e3 * m['ripple']:.6g}")
    print(f"ripple_transistor_mv = {tr['ripple_mv']:.6g}")
    print(f"cfly_pf = {p['CFLY'] * 1e12:.6g}")
    print(f"cres_pf = {p['CRES'] * 1e12:.6g}")
    print(f"cpt_ff = {p['CPT'] * 1e15:.6g}")
    print(f"cpb_ff = {p['CPB'] * 1e15:.6g}")
    print(f"cpb_drawn_ff = {cpb_drawn * 1e15:.6g}")
    print(f"rsw_kohm = {p['RSW'] * 1e-3:.6g}")
    print(f"rv_per_v = {p['RV']:.6g}")
    print(f"f0_mhz = {p['F0'] * 1e-6:.6g}")
    print(f"fa = {p['FA']:.6g}")
    print(f"fv_per_v = {p['FV']:.6g}")
    print(f"tdead_ns = {p['TDEAD'] * 1e9:.6g}")
    print(f"iq0_na = {p['IQ0'] * 1e9:.6g}")
    print(f"iqv_na_per_v = {p['IQV'] * 1e9:.6g}")


def main(argv):
    if argv[1:] == []:
        model_bench()
    else:
        raise BenchError("usage: python3 -m ransc.model")


if __name__ == "__main__":
    command(main, sys.argv)
