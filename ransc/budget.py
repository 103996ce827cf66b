"""The no-load budget of RANSC, block by block, from one transient (design review R6).

    python3 -m ransc.budget [PROCESS]     (make budget; default tt, at 1.2 V, 27 C)

Runs benches/budget.sp at the process's trim code with the kit's typical
resistor and capacitor corners and prints each block's mean input current.
"""

import sys

from ransc.bench import ROOT, BenchError, command, compose, run_ngspice, trim_code
from ransc.trim import netlist_of, own_header

CELLS = ("ransc_bias", "ransc_ring", "ransc_nov", "ransc_drv", "ransc_power")
NAMES = ("-i_total*1e9", "i_bench_bias*1e9", "i_bias*1e9", "i_ring*1e9", "i_nov*1e9",
         "i_drv1*1e9", "i_drv2*1e9", "i_power*1e9", "vout_v")


def main(argv):
    process = argv[1] if len(argv) > 1 else "tt"
    folder = ROOT / "build" / "budget" / process
    folder.mkdir(parents=True, exist_ok=True)
    code = trim_code(process)
    header = folder / "header.spice"
    header.write_text(own_header(process) + "\n")
    run_ngspice(folder, "budget", compose(f"no-load budget, process {process}, trim code {code}",
                                          [header, netlist_of(folder, CELLS)], ROOT / "benches" / "budget.sp", code))
    log = (folder / "budget.log").read_text()
    lines = log.split("\nbudget,", 1)[-1].splitlines()[:len(NAMES) + 1]
    lines[0] = "budget," + lines[0]
    if [line.split(" = ")[0] for line in lines[1:]] != list(NAMES):
        raise BenchError(f"the budget lines are not all in {folder / 'budget.log'}")
    print("\n".join(lines))


if __name__ == "__main__":
    command(main, sys.argv)
