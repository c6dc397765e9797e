#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py: logic bench, cocotb cases and the Icarus reset test
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import run_cases  # noqa: E402
from model import cosim  # noqa: E402


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # A case that fails is listed and counted, a run that cannot start stops the bench
    try:
        passed, log = cosim.reset_test(workdir / "reset")
        fail_lines = [line for line in log.splitlines() if line.startswith("FAIL")]
        outcomes = {"reset": (passed, "; ".join(fail_lines[:3]) or ("" if passed else "no PASS line"))}
        outcomes.update(run_cases.run(workdir / "cocotb"))
    except cosim.CosimError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2

    failed = [(name, message) for name, (passed, message) in outcomes.items() if not passed]
    for name, message in failed:
        print(f"failed case {name}: {message}")
    print(f"cases = {len(outcomes)}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
