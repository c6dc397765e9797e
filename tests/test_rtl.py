# ----------------------------------------------------------------------------
# test_rtl.py: Icarus runs of the integral-path testbenches
# ----------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "rtl"
RTL = [ROOT / "rtl" / name for name in (
    "ustrel_gain_schedule.sv",
    "ustrel_accumulator.sv",
    "ustrel_modulator.sv",
    "ustrel_integral.sv",
)]

BENCHES = [
    ("tb_clamp", "clamp"),
    ("tb_modulator_mean", "modulator_mean"),
    ("tb_hold_load", "hold_load"),
    ("tb_latency", "latency"),
]


# ---------------------------------------------------------------- helpers
def require_icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"Icarus Verilog not found on PATH: {', '.join(missing)}")


def compile_design(top, sources, folder):
    require_icarus()
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise FileNotFoundError(f"missing source {source}")
    binary = pathlib.Path(folder) / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", top,
         *[str(source) for source in sources]],
        capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise RuntimeError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return binary


def verdict(log, name):
    """Raise unless the log holds the line 'PASS name' and no FAIL line."""
    lines = [line.strip() for line in log.splitlines()]
    failures = [line for line in lines if line.startswith("FAIL")]
    if failures:
        raise AssertionError(f"{name}:\n" + "\n".join(failures))
    if f"PASS {name}" not in lines:
        raise AssertionError(f"{name}: no PASS line in the log:\n{log}")


def run_bench(top, name, folder):
    binary = compile_design(top, [*RTL, BENCH_DIR / f"{top}.sv"], folder)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode} on {top}:\n{log}")
    verdict(log, name)
    return log


# ---------------------------------------------------------------- testbenches
@pytest.mark.parametrize("top, name", BENCHES)
def test_bench(top, name, tmp_path):
    run_bench(top, name, tmp_path)


def test_cosim_top_compiles_alone(tmp_path):
    compile_design("ustrel_integral", RTL, tmp_path)


# ---------------------------------------------------------------- verdict parser
def test_verdict_accepts_pass():
    verdict("acc 512 mean 0.5\nPASS clamp\n", "clamp")


@pytest.mark.parametrize("log", [
    "FAIL acc 15361 above 15360\nPASS clamp\n",
    "PASS clamp\nFAIL late failure\n",
    "",
    "PASS hold_load\n",
    "PASS clamped\n",
    "\x00\x17garbled",
])
def test_verdict_rejects(log):
    with pytest.raises(AssertionError):
        verdict(log, "clamp")


# ---------------------------------------------------------------- broken inputs
def test_missing_bench_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_bench("tb_nonexistent", "nonexistent", tmp_path)


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "tb_broken.sv"
    broken.write_text("module tb_broken; initial begin $display(\"PASS broken\") end\n")
    with pytest.raises(RuntimeError):
        compile_design("tb_broken", [*RTL, broken], tmp_path)


def test_bench_without_pass_fails(tmp_path):
    silent = tmp_path / "tb_silent.sv"
    silent.write_text("module tb_silent; initial $finish; endmodule\n")
    binary = compile_design("tb_silent", [silent], tmp_path)
    log = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True).stdout
    with pytest.raises(AssertionError):
        verdict(log, "silent")


def test_missing_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        run_bench("tb_clamp", "clamp", tmp_path)
