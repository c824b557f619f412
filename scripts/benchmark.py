import argparse
import os
import sys
import time
from pathlib import Path

from lanexp import optimiser, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
# the budget of `lanexp size` without options
DEFAULT_POPULATION = 12
DEFAULT_GENERATIONS = 5


def main():
    parser = argparse.ArgumentParser(description="evaluations a minute of lanexp size on this machine")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--evaluations", type=int, default=0, help="first-generation size, twice the workers by default")
    arguments = parser.parse_args()
    if arguments.workers < 1 or arguments.evaluations < 0:
        parser.error("--workers must be 1 or more and --evaluations 0 or more")
    population = max(arguments.evaluations or 2 * arguments.workers, 2)

    base = sizing.load(ROOT / "cells" / "log_lowpass" / "sizing.toml")
    folder = spice.new_folder("benchmark", ROOT / spice.RUNS)
    start = time.monotonic()
    records, _ = optimiser.optimise(base, population, 1, 1, arguments.workers, folder, root=ROOT,
                                    report=lambda line: print(line, flush=True))
    minutes = (time.monotonic() - start) / 60
    failed = [record for record in records if "fc_per_ua" not in record]
    if len(failed) == len(records):
        print(f"benchmark.py: no evaluation was simulated, see {folder}", file=sys.stderr)
        return 1

    rate = len(records) / minutes
    budget = DEFAULT_POPULATION * DEFAULT_GENERATIONS
    print(f"cores {len(os.sched_getaffinity(0))}, workers {arguments.workers}, evaluations {len(records)} "
          f"({len(failed)} not simulated) in {minutes:.2f} min")
    print(f"evaluations a minute {rate:.2f}")
    print(f"default budget of {budget} evaluations, estimated wall time {budget / rate:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
