"""Each bench's longest run in a sign-off, against the bench's time-out (CI prints it).

A run's folder is written by signoff: its command line first (command.log.cmd for a command
bench, run.log.cmd for a deck), then the bench's decks, waveforms and output as they come. A run's wall time is taken as the span
from the first file written to the last. The runs are the rows' (OUT/spec/BENCH/RUN) and
the planted faults' reruns (OUT/faults/FAULT/run/spec/BENCH/RUN). A folder without its
command line, or a bench of the configuration with no run at all, fails the table.

    python3 -m ransc.runtimes CONFIG.toml OUT
"""

import pathlib
import sys
import tomllib

from ransc.bench import BenchError, command


def timeouts(config):
    """{bench: minutes} of a configuration's benches."""
    try:
        data = tomllib.loads(pathlib.Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the benches of {config}: {error}")
    out = {}
    for bench in data.get("bench", []):
        if "name" not in bench or not isinstance(bench.get("minutes"), (int, float)):
            raise BenchError(f"{config}: a bench without a name or a time-out in minutes: {bench}")
        out[bench["name"]] = float(bench["minutes"])
    if not out:
        raise BenchError(f"{config} has no [[bench]]")
    return out


def run_seconds(folder):
    """Wall time of one run, from the first file in its folder to the last."""
    folder = pathlib.Path(folder)
    if not any((folder / name).is_file() for name in ("command.log.cmd", "run.log.cmd")):
        raise BenchError(f"{folder} holds no command.log.cmd or run.log.cmd: not a run of signoff")
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    return max(times) - min(times)


def longest(config, out):
    """[(bench, run, seconds, time-out in s, runs)] for every bench of the configuration, over the
    rows' runs and the faults' reruns under a sign-off's output folder."""
    out = pathlib.Path(out)
    rows = []
    for bench, minutes in timeouts(config).items():
        folders = sorted(p for p in [*(out / "spec" / bench).glob("*"), *out.glob(f"faults/*/run/spec/{bench}/*")]
                         if p.is_dir())
        if not folders:
            raise BenchError(f"no run of bench {bench} under {out}")
        seconds = {str(folder.relative_to(out)): run_seconds(folder) for folder in folders}
        worst = max(seconds, key=seconds.get)
        rows.append((bench, worst, seconds[worst], 60.0 * minutes, len(folders)))
    return rows


def main(argv):
    if len(argv) != 3:
        raise BenchError("usage: python3 -m ransc.runtimes CONFIG.toml OUT")
    print("bench, runs, longest run, its wall time (min), time-out (min), share of the time-out")
    for bench, run, seconds, limit, count in longest(argv[1], argv[2]):
        flag = "" if seconds <= limit / 2 else "  OVER HALF OF ITS TIME-OUT"
        print(f"{bench}, {count}, {run}, {seconds / 60:.1f}, {limit / 60:g}, {100 * seconds / limit:.0f} %{flag}")


if __name__ == "__main__":
    command(main, sys.argv)
