# ----------------------------------------------------------------------------
# cosim.py: ustrel_ctrl in Icarus driving the loop model through cocotb
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "cocotb"
TOP = "ustrel_ctrl"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in (
    "ustrel_gain_schedule",
    "ustrel_accumulator",
    "ustrel_modulator",
    "ustrel_fb_counter",
    "ustrel_band_search",
    "ustrel_lock_detect",
    "ustrel_duty_search",
    "ustrel_registers",
    "ustrel_sequencer",
    "ustrel_ctrl",
)]


class CosimError(RuntimeError):
    """The co-simulation could not be built or run, or gave no result."""


# ---------------------------------------------------------------- build and run
def _require_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"Icarus Verilog not found on PATH: {tool}")


def _runner():
    _require_icarus()
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CosimError(f"cocotb is not installed: {error}") from None
    return get_runner("icarus")


def build(workdir, always=True):
    """Compile ustrel_ctrl for cocotb into workdir/build and return the runner and folder.

    With always false an up-to-date build is kept, so runs side by side can share it.
    """
    for source in RTL:
        if not source.is_file():
            raise CosimError(f"missing source {source}")
    build_dir = Path(workdir).resolve() / "build"
    runner = _runner()
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, always=always,
                     timescale=("1ns", "1ps"), log_file=build_dir.parent / "build.log")
    except Exception as error:
        raise CosimError(f"Icarus build of {TOP} failed: {error}") from None
    if not (build_dir / "sim.vvp").is_file():
        raise CosimError(f"Icarus build of {TOP} left no sim.vvp in {build_dir}")
    return runner, build_dir


def results(xml_path):
    """Outcome of every case in a cocotb results file, name -> (passed, message)."""
    try:
        tree = ElementTree.parse(xml_path)
    except (OSError, ElementTree.ParseError) as error:
        raise CosimError(f"no readable results in {xml_path}: {error}") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise CosimError(f"{xml_path} holds a case without a name")
        problems = [*case.iter("failure"), *case.iter("error")]
        skipped = any(True for _ in case.iter("skipped"))
        message = "; ".join(problem.get("message") or problem.text or "failed" for problem in problems)
        outcomes[name] = (not problems and not skipped, message or ("skipped" if skipped else ""))
    if not outcomes:
        raise CosimError(f"{xml_path} lists no cases")
    return outcomes


def simulate(module, workdir, cases=None, env=None, name="run"):
    """Run a cocotb module from tests/cocotb against the design built in workdir."""
    runner, build_dir = build(workdir, always=False)
    run_dir = Path(workdir).resolve() / name
    run_dir.mkdir(parents=True, exist_ok=True)
    xml_path = run_dir / "results.xml"
    xml_path.unlink(missing_ok=True)
    # The runner hands this process's sys.path to the simulator as PYTHONPATH
    saved_path = list(sys.path)
    sys.path.extend(str(path) for path in (ROOT, BENCH_DIR) if str(path) not in sys.path)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=BENCH_DIR,
                    testcase=cases, extra_env=dict(env or {}), results_xml=str(xml_path),
                    log_file=run_dir / "sim.log", timescale=("1ns", "1ps"))
    except SystemExit:
        # Under pytest the runner exits when a case fails. The results file
        # still tells a failed case from a run that never started.
        pass
    except Exception as error:
        raise CosimError(f"cocotb run of {module} failed to run: {error}") from None
    finally:
        sys.path[:] = saved_path
    return results(xml_path)


# ---------------------------------------------------------------- reset test
def reset_test(workdir, sources=None):
    """Icarus run of tests/rtl/tb_reset.sv, returns (passed, log)."""
    sources = [Path(source) for source in (sources or RTL)] + [ROOT / "tests" / "rtl" / "tb_reset.sv"]
    for source in sources:
        if not source.is_file():
            raise CosimError(f"missing source {source}")
    _require_icarus()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    binary = workdir / "tb_reset.vvp"
    binary.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "tb_reset",
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0 or not binary.is_file():
        raise CosimError(f"iverilog failed on tb_reset:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise CosimError(f"vvp exited with {ran.returncode} on tb_reset:\n{log}")
    lines = [line.strip() for line in log.splitlines()]
    passed = "PASS reset" in lines and not any(line.startswith("FAIL") for line in lines)
    return passed, log


# ---------------------------------------------------------------- lock time
def lock_time(fit_path, ref_hz, workdir):
    """Seconds from reset release to locked, the RTL in Icarus driving the model."""
    fit_path = Path(fit_path).resolve()
    if not fit_path.is_file():
        raise CosimError(f"no fit at {fit_path}")
    ref_hz = float(ref_hz)
    if not 1e6 <= ref_hz <= 10e9:
        raise CosimError(f"reference {ref_hz} Hz is not a usable clock")
    workdir = Path(workdir).resolve()
    result_path = workdir / "lock_time.json"
    result_path.unlink(missing_ok=True)
    build(workdir)
    outcomes = simulate("ctrl_lock_time", workdir, name="lock_time", env={
        "USTREL_FIT": str(fit_path), "USTREL_REF_HZ": repr(ref_hz), "USTREL_RESULT": str(result_path)})
    passed, message = outcomes.get("lock_time", (False, "case did not run"))
    if not passed:
        raise CosimError(f"lock-time run failed: {message}")
    try:
        seconds = float(json.loads(result_path.read_text())["lock_time_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CosimError(f"lock-time run left no result: {error}") from None
    if not 0 < seconds < 1e-3:
        raise CosimError(f"lock time {seconds} s is not plausible")
    return seconds
