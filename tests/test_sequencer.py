# Sequencer logic test

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lonket_sequencer.sv"
BENCH = ROOT / "tests" / "cases" / "sequencer_tb.sv"


def figure(log, name):
    match = re.search(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert match, f"{name} missing from the testbench log"
    return int(match.group(1))


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    work = tmp_path_factory.mktemp("sequencer")
    image = work / "sequencer_tb.vvp"

    # Compile the RTL with its testbench
    print(f"compiling {RTL.name} with {BENCH.name}")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), str(BENCH), str(RTL)],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    # Run the testbench
    print("running the testbench")
    run = subprocess.run(
        ["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=300,
    )
    print(run.stdout)
    return run


def test_bench_finishes(bench_log):
    assert bench_log.returncode == 0, bench_log.stdout + bench_log.stderr
    assert "$finish called" in bench_log.stdout + bench_log.stderr


def test_no_failed_checks(bench_log):
    checks = figure(bench_log.stdout, "checks")
    failures = figure(bench_log.stdout, "failures")
    print(f"{checks} checks, {failures} failures")
    assert checks > 15000
    assert failures == 0


def test_no_unknown_outputs(bench_log):
    assert figure(bench_log.stdout, "unknown_outputs") == 0


def test_every_exit_case_ran(bench_log):
    exits = re.findall(r"back in readout", bench_log.stdout)
    print(f"{len(exits)} exit cases")
    assert len(exits) == 13
    for line in ("full run gave 18 strobes, codes 7 to 127, closing reset 4 cycles",
                 "no restart while test stays high",
                 "start-up reset held for 40 cycles",
                 "rst_n mid-run resets at once"):
        assert line in bench_log.stdout


def test_every_overload_case_ran(bench_log):
    phases = re.findall(r"ovl seen on edge \d+ of strobe \d+ \(.*\), run unchanged, ovf set", bench_log.stdout)
    print(f"{len(phases)} overload cases in a run")
    assert len(phases) == 8
    for line in ("overload in readout, closing reset of 4 cycles from edge 3, ovf set",
                 "sustained overload, closing resets repeated after one cycle of readout",
                 "ovf cleared on the edge that sees test rise",
                 "ovl on the edge that sees test rise keeps ovf set",
                 "ovl as the closing reset ends gives one cycle of readout, then a closing reset",
                 "ovl ignored during the start-up reset, ovf stays clear"):
        assert line in bench_log.stdout
