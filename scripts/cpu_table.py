#!/usr/bin/env python3
"""CPU minutes of each bench of a sign-off run, from the time that ngspice reports at the end of every run."""
import argparse
import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.eE+-]+)\s*$")

# Allotments of the plan's CPU table, in CPU minutes
BUDGET = {"startup": 12, "step": 20, "dc": 20, "load": 12, "iq": 5, "offset": 3, "dnl": 20}


def run_seconds(log):
    """The last time line of one run's log. A run without one has no figure and is an error."""
    seconds = None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = TIME_LINE.match(line.strip())
        if match:
            seconds = float(match.group(1))
    if seconds is None:
        raise ValueError(f"{log}: no 'Total elapsed time' line")
    return seconds


def bench_minutes(spec_folder, benches):
    """Runs and CPU minutes per bench, from SPEC/BENCH/RUN/run.log."""
    table = {}
    for bench in benches:
        logs = sorted(Path(spec_folder, bench).glob("*/run.log"))
        if not logs:
            raise ValueError(f"{spec_folder}/{bench}: no runs")
        table[bench] = (len(logs), sum(run_seconds(log) for log in logs) / 60)
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="the run's spec folder, such as build/signoff/lovdropreg/spec")
    parser.add_argument("benches", nargs="*", default=list(BUDGET))
    parser.add_argument("--no-plan", action="store_true", help="leave the plan column empty, for a configuration whose plan line is not per bench")
    args = parser.parse_args()
    budgets = {} if args.no_plan else BUDGET
    try:
        table = bench_minutes(args.spec_folder, args.benches)
    except (OSError, ValueError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1

    print("| Bench | Runs | CPU minutes | Plan |")
    print("|---|---|---|---|")
    for bench, (runs, minutes) in table.items():
        budget = budgets.get(bench)
        print(f"| {bench} | {runs} | {minutes:.1f} | {budget if budget is not None else ''} |")
    total = sum(minutes for _, minutes in table.values())
    print(f"| total | {sum(runs for runs, _ in table.values())} | {total:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
