"""The no-load current of RANSC block by block, from one transient."""

import sys

from ransc.bench import ROOT, BenchError, command, outside_run

NAMES = ("-i_total*1e9", "i_bench_bias*1e9", "i_bias*1e9", "i_ring*1e9", "i_nov*1e9", "i_uvlo*1e9",
         "i_drv1*1e9", "i_drv2*1e9", "i_power*1e9", "i_duty*1e9",
         "i_hold*1e9", "vout_v")


def main(argv):
    process = argv[1] if len(argv) > 1 else "tt"
    core = argv[2] if len(argv) > 2 else None
    folder = ROOT / "build" / "budget" / process
    outside_run(folder, "budget", ROOT / "benches" / "budget.sp", process, core=core, top=False)
    log = (folder / "budget.log").read_text()
    lines = log.split("\nbudget,", 1)[-1].splitlines()[:len(NAMES) + 1]
    lines[0] = "budget," + lines[0]
    if [line.split(" = ")[0] for line in lines[1:]] != list(NAMES):
        raise BenchError(f"the budget lines are not all in {folder / 'budget.log'}")
    print(f"power core: {core or 'schematic'}")
    print("\n".join(lines))


if __name__ == "__main__":
    command(main, sys.argv)
