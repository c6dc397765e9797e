#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_cases.py: runs the ustrel_ctrl cocotb cases in Icarus
# ----------------------------------------------------------------------------

import argparse
import importlib
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402

MODULE = "ctrl_cases"
JOBS = 2


def case_names():
    """Case names in the order the module defines them."""
    folder = str(Path(__file__).resolve().parent)
    added = folder not in sys.path
    if added:
        sys.path.insert(0, folder)
    try:
        module = importlib.import_module(MODULE)
    finally:
        if added:
            sys.path.remove(folder)
    return list(module.CASES)


def run(workdir, cases=None, jobs=JOBS, env=None):
    """Run the cases split over jobs simulators, name -> (passed, message)."""
    workdir = Path(workdir).resolve()
    cosim.build(workdir)
    cases = cases or case_names()
    groups = [cases[index::jobs] for index in range(jobs) if cases[index::jobs]]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        futures = [pool.submit(cosim.simulate, MODULE, workdir, group, env, f"cases{index}")
                   for index, group in enumerate(groups)]
        outcomes = {}
        for future in futures:
            outcomes.update(future.result())
    missing = [name for name in cases if name not in outcomes]
    for name in missing:
        outcomes[name] = (False, "case did not run")
    return outcomes


def main():
    parser = argparse.ArgumentParser(description="Run the ustrel_ctrl cocotb cases.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--case", action="append", dest="cases")
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args()
    outcomes = run(arguments.workdir, arguments.cases, arguments.jobs)
    for name, (passed, message) in outcomes.items():
        print(f"{'pass' if passed else 'FAIL'} {name} {message}".rstrip())
    return 0 if all(passed for passed, _ in outcomes.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
