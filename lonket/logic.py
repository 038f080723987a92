"""Sequencer logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lonket import logic_check, logic_rules

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lonket_sequencer.sv"
DECK = ROOT / "benches" / "logic.sp"
TOP = ROOT / "benches" / "logic_top.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
WAVEFORM_FILE = "logic.txt"
DONE = "logic deck done"

# Tester timing. The clock source starts its first rise at 250 ns, and the
# tester moves its lines 200 ns after a rising edge.
PERIOD = 500e-9
FIRST_EDGE = 250e-9
DRIVE_DELAY = 200e-9
LINE_EDGE = 10e-9

# Overloads on the input, in mA: ten times full scale in 5 ns, or a burst
# that holds the model's output at its top even with the reset closed.
PULSE_MA = 3.18
BURST_MA = 0.4


class BenchError(Exception):
    pass


class Tester:
    """Tester lines as piecewise-linear sources, moved at whole clock edges."""

    def __init__(self):
        self.edge = 0
        self.levels = {"rst_n": 0, "test": 0, "setting": 0}
        self.points = {name: [(0.0, level)] for name, level in self.levels.items()}
        self.detector = [(0.0, 0.0)]

    def wait(self, cycles):
        self.edge += cycles

    def instant(self):
        return FIRST_EDGE + self.edge * PERIOD + DRIVE_DELAY

    def drive(self, name, level):
        if self.levels[name] == level:
            raise BenchError(f"{name} is already {level} at edge {self.edge}")
        instant = self.instant()
        self.points[name] += [(instant, self.levels[name]), (instant + LINE_EDGE, level)]
        self.levels[name] = level

    def overload(self, cycles=0):
        """Put an overload on the input at the drive point: 15.9 pC in 5 ns, or a burst of cycles."""
        start = self.instant()
        if start <= self.detector[-1][0]:
            raise BenchError(f"an overload at edge {self.edge} overlaps the one before")
        if cycles:
            stop = start + cycles * PERIOD
            self.detector += [(start, 0.0), (start + LINE_EDGE, BURST_MA),
                              (stop - LINE_EDGE, BURST_MA), (stop, 0.0)]
        else:
            self.detector += [(start, 0.0), (start + 1e-9, PULSE_MA),
                              (start + 5e-9, PULSE_MA), (start + 6e-9, 0.0)]

    def stop_time(self):
        return FIRST_EDGE + self.edge * PERIOD

    def sources(self):
        lines = [f".param stop_time={self.stop_time():.6g}", ".csparam stop_time={stop_time}"]
        for name, points in self.points.items():
            pairs = " ".join(f"{instant:.6g} {'{vdd}' if level else '0'}" for instant, level in points)
            lines.append(f"V{name} {name}_source 0 PWL({pairs})")
        pairs = " ".join(f"{instant:.9g} {level:g}" for instant, level in self.detector)
        lines.append(f"Vdetector detector_source 0 PWL({pairs})")
        return "\n".join(lines) + "\n"


def abort_run(tester, setting, strobe, edge):
    """Start a run and let the sequencer see test low on the given edge of the given strobe."""
    if tester.levels["setting"] != setting:
        tester.drive("setting", setting)
        tester.wait(2)
    tester.drive("test", 1)
    tester.wait(logic_check.STROBE_CYCLES * strobe + edge)
    tester.drive("test", 0)
    tester.wait(logic_check.SYNC_EDGES + logic_check.CLOSE_CYCLES + 8)


def wait_until(tester, edge):
    if edge < tester.edge:
        raise BenchError(f"edge {edge} has passed, the tester is at {tester.edge}")
    tester.wait(edge - tester.edge)


def scenario():
    """Return the tester program: every row of the mode table, the exits from test and the overloads."""
    tester = Tester()
    strobes = logic_check.STROBE_CYCLES
    whole_a = strobes * len(logic_check.SETTINGS[0].codes())
    whole_b = strobes * len(logic_check.SETTINGS[1].codes())

    # start-up reset with overloads under rst_n and in the 40 cycles, then readout
    tester.wait(4)
    tester.overload(4)
    tester.wait(6)
    tester.drive("rst_n", 1)
    tester.wait(10)
    tester.overload(6)
    tester.wait(logic_check.BOOT_CYCLES)

    # whole run at the first setting with an overload in a reset phase, in
    # each half of an inject phase and in the closing reset, test held high past its end
    tester.drive("test", 1)
    start = tester.edge + logic_check.SYNC_EDGES
    wait_until(tester, start + 3 * strobes + 5)
    tester.overload(3)
    wait_until(tester, start + 5 * strobes + logic_check.RESET_OPEN_EDGE)
    tester.overload()
    wait_until(tester, start + 7 * strobes + logic_check.STEP_EDGE + 1)
    tester.overload()
    wait_until(tester, start + whole_a)
    tester.overload(2)
    wait_until(tester, start + whole_a + logic_check.CLOSE_CYCLES + 16)
    tester.drive("test", 0)
    tester.wait(4)

    # overloads in readout, one of 15.9 pC and one held for eight cycles
    tester.overload()
    tester.wait(16)
    tester.overload(8)
    tester.wait(24)

    # second run, at the other setting, whose start clears ovf
    tester.drive("setting", 1)
    tester.wait(4)
    tester.drive("test", 1)
    tester.wait(logic_check.SYNC_EDGES + whole_b + logic_check.CLOSE_CYCLES + 6)
    tester.drive("test", 0)
    tester.wait(6)

    # test falling in each phase of a strobe
    abort_run(tester, 0, 0, 1)      # reset phase, inj high, on the code edge
    abort_run(tester, 1, 1, 10)     # reset phase, inj low under rst
    abort_run(tester, 0, 0, 20)     # reset phase, on the edge where rst would open
    abort_run(tester, 0, 0, 21)     # inject phase, inj low
    abort_run(tester, 0, 1, 25)     # inject phase, inj high

    # rst_n falling in the reset phase of a run, then start-up again
    tester.drive("test", 1)
    tester.wait(logic_check.SYNC_EDGES + logic_check.STROBE_CYCLES + 10)
    tester.drive("rst_n", 0)
    tester.wait(2)
    tester.drive("test", 0)
    tester.wait(2)
    tester.drive("rst_n", 1)
    tester.wait(logic_check.BOOT_CYCLES + 12)
    return tester


def reset_test(folder):
    """Run the reset test in Icarus and return (unknown outputs, failed checks)."""
    image = folder / "logic_reset_tb.vvp"
    print("logic: compiling the reset test", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RESET_BENCH), str(RTL)],
                              capture_output=True, text=True)
    (folder / "reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"the reset test did not finish; see {folder / 'reset_test.log'}")
    figures = {}
    for name in ("samples", "failures", "unknown_outputs"):
        match = re.search(rf"^{name} = (\d+)$", run.stdout, re.MULTILINE)
        if not match:
            raise BenchError(f"the reset test printed no {name}")
        figures[name] = int(match.group(1))
    if figures["samples"] == 0:
        raise BenchError("the reset test took no samples")
    for line in run.stdout.splitlines():
        if line.startswith("logic_reset_tb: "):
            print(f"logic: {line[len('logic_reset_tb: '):]}", file=sys.stderr)
    print(f"logic: reset test took {figures['samples']} samples", file=sys.stderr)
    return figures["unknown_outputs"], figures["failures"]


def check_log(text):
    if DONE not in text:
        raise BenchError("ngspice did not finish the deck")
    bad = [line.strip() for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
           or re.search(r"timestep too small|no convergence|singular matrix|"
                        r"can't find|unknown model|could not", line, re.IGNORECASE)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0]}")


def simulate(folder):
    """Simulate the sequencer around the channel model and return the waveform file."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise BenchError(f"SIGNOFF_HEADER does not name a file: {header!r}")
    if Path(header).resolve() != (folder / "header.spice").resolve():
        shutil.copyfile(header, folder / "header.spice")
    tester = scenario()
    (folder / "tester.spice").write_text(tester.sources())
    shutil.copyfile(DECK, folder / "logic.sp")
    (folder / WAVEFORM_FILE).unlink(missing_ok=True)

    # Build the logic image first. A missing image only warns in d_cosim.
    image = folder / "logic.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_top", "-o", str(image), str(TOP), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the bench top:\n{compiled.stderr}")

    print(f"logic: running ngspice for {tester.stop_time() * 1e6:.1f} us in {folder}", file=sys.stderr)
    with open(folder / "logic.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"ngspice exited with {status}; see {folder / 'logic.log'}")
    check_log((folder / "logic.log").read_text(errors="replace"))
    return folder / WAVEFORM_FILE


def vref():
    text = os.environ.get("SIGNOFF_VREF")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_VREF is {text!r}, not a number") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown_outputs, reset_failures = reset_test(folder)
        print(f"logic: reset test, {unknown_outputs} unknown outputs, {reset_failures} failed checks",
              file=sys.stderr)
        path = simulate(folder)
        print(f"logic: checking {path}", file=sys.stderr)
        time, columns = logic_check.read_table(path)
        model = logic_check.read_model_card(DECK)
        result = logic_rules.Checker(time, columns, model, vref=vref()).check()
    except (BenchError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # report runs, peaks and failures
    for run in result.runs:
        print(f"logic: run at edge {run.start_edge}, setting {run.setting}, "
              f"{len(run.steps)} of {len(run.expected_steps)} charge steps", file=sys.stderr)
    worst = 0.0
    for instant, code, measured, predicted, error in result.peaks:
        worst = max(worst, abs(error))
        print(f"logic: step at {instant * 1e6:9.4f} us, code {code:3d}, peak {measured * 1e3:8.4f} mV, "
              f"model {predicted * 1e3:8.4f} mV, {error:+.3f} LSB", file=sys.stderr)
    for overload in result.overloads:
        print(f"logic: overload reset at edge {overload.edge}, readout again at edge {overload.readout_edge}",
              file=sys.stderr)
    for instant, code in result.skipped:
        print(f"logic: step at {instant * 1e6:9.4f} us, code {code:3d}, peak not judged, an overload "
              f"is in its window", file=sys.stderr)
    for failure in result.failures:
        print(f"logic: FAIL {failure}", file=sys.stderr)
    failures = len(result.failures) + reset_failures
    print(f"logic: {len(result.peaks)} charge steps, worst peak error {worst:.3f} LSB", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"strobes = {len(result.peaks)}")
    print(f"overload_resets = {len(result.overloads)}")
    print(f"peak_error_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
