"""nilshape_ctrl in Icarus: conversions around a behavioural converter, reset in every half cycle, and its switching activity."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl" / "nilshape_ctrl.sv"
CASES = ROOT / "tests" / "cases"
MONITOR = CASES / "nilshape_frame_monitor.sv"
CONVERTER = CASES / "nilshape_converter.sv"
ACTIVITY_BENCH = CASES / "tb_nilshape_activity.sv"

CONVERSION_FIGURES = ("checked", "overloads", "recovery_checked", "end_ramp_checked", "failures", "unknown_outputs")
RESET_FIGURES = ("reset_cases", "failures", "unknown_outputs")
ACTIVITY_FIGURES = ("recorded", "overloads", "failures", "unknown_outputs")
# conversions in the activity file, at least
ACTIVITY_CONVERSIONS = 20
# power-up, then each half of the 32 cycles
RESET_CASES = 1 + 2 * 32


class BenchError(Exception):
    pass


def figures(output, names):
    """Integer figures printed as `name = N`, each exactly once."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) *=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable line: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def failed_lines(output):
    return [line for line in output.splitlines() if line.startswith(("FAIL", "ERROR"))]


def activity_failures(output):
    """Failed checks of an activity run, which must also record enough conversions of ordinary operation."""
    run = figures(output, ACTIVITY_FIGURES)
    failures = max(run["failures"], len(failed_lines(output))) + run["unknown_outputs"]
    failures += run["overloads"]
    if run["recorded"] < ACTIVITY_CONVERSIONS:
        failures += 1
    return failures, run["recorded"]


def judge(conversions, reset, activity):
    """Bench figures from the outputs of the conversion, reset and activity runs."""
    run = figures(conversions, CONVERSION_FIGURES)
    held = figures(reset, RESET_FIGURES)
    activity_failed, recorded = activity_failures(activity)

    # The benches print only their first messages, so a count below the
    # number of FAIL lines means a summary that lost track.
    failures = max(run["failures"], len(failed_lines(conversions)))
    failures += max(held["failures"], len(failed_lines(reset)))
    failures += abs(RESET_CASES - held["reset_cases"])
    failures += activity_failed
    return {
        "failures": failures,
        "checked": run["checked"],
        "overloads": run["overloads"],
        "recovery_checked": run["recovery_checked"],
        "end_ramp_checked": run["end_ramp_checked"],
        "unknown_outputs": run["unknown_outputs"] + held["unknown_outputs"],
        "reset_cases": held["reset_cases"],
        "activity_conversions": recorded,
    }


def simulate(top, sources, folder, arguments=()):
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {top}, see {log}")

    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {top}, see {log}")
    return run.stdout + run.stderr


def record_activity(design, folder):
    """Simulates design (the RTL, or a netlist with its cell models) converting
    the tone of tb_nilshape_activity, and returns the output and the VCD file.
    The file holds every net of nilshape_ctrl and of the cells directly below it."""
    vcd = folder / "activity.vcd"
    if vcd.exists():
        vcd.unlink()
    output = simulate("tb_nilshape_activity", [*design, MONITOR, CONVERTER, ACTIVITY_BENCH], folder,
                      [f"+activity={vcd}"])
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError(f"the activity run left no {vcd}")
    return output, vcd


def main():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        sys.exit(f"logic: {', '.join(missing)} not on PATH")

    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="nilshape_logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        conversions = simulate("tb_nilshape_ctrl", [CTRL, MONITOR, CONVERTER, CASES / "tb_nilshape_ctrl.sv"],
                               folder)
        reset = simulate("tb_nilshape_reset", [CTRL, MONITOR, CASES / "tb_nilshape_reset.sv"], folder)
        activity, vcd = record_activity([CTRL], folder)
        result = judge(conversions, reset, activity)
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for line in (failed_lines(conversions) + failed_lines(reset) + failed_lines(activity))[:40]:
        print(line, file=sys.stderr)
    print(f"activity of the RTL over {result['activity_conversions']} conversions of a -1 dBFS tone in {vcd}")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
