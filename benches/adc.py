"""Whole converter on transistors with its logic: reset, then an 8 LSB ramp over 20 conversions,
and the model on the same ramp with parameters from its own block runs."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from benches import measure, netlist
from model import blocks, loop, static

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 31.25e-9
CYCLES = 32
CONVERSIONS = 20
FIRST_JUDGED = 5
UNITS = 1056
RESET_END = 200e-9
RAMP_LSB = 8
CODE_BITS = [f"code{bit}" for bit in range(10, -1, -1)]
# the frame, the input, the top plates, the comparator side and the loop filter's states
LOOP_PROBES = {
    "valid": "v(valid)",
    "toprst": "v(toprst)",
    "vinp": "v(vinp)",
    "vinn": "v(vinn)",
    "topp": "v(xdut.topp)",
    "topn": "v(xdut.topn)",
    "cmpp": "v(xdut.cmpp)",
    "cmpn": "v(xdut.cmpn)",
    "rap": "v(xdut.xlf.rap)",
    "ran": "v(xdut.xlf.ran)",
    "iap": "v(xdut.xlf.iap)",
    "ian": "v(xdut.xlf.ian)",
}
PROBES = {
    **LOOP_PROBES,
    "vdda": "v(vdda)",
    "vref": "v(vref)",
    "vcm": "v(vcm)",
    "vddd": "v(vddd)",
    "idda": "i(vsupa)",
    "iref": "i(vsupref)",
    "icm": "i(vsupcm)",
    "iddd": "i(vsupd)",
    **{name: f"v({name})" for name in CODE_BITS},
}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "SIGNOFF_VREF", "SIGNOFF_VCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"adc: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def compile_logic(folder):
    vvp = folder / "nilshape_ctrl.vvp"
    sources = [ROOT / "rtl" / "nilshape_cosim.sv", ROOT / "rtl" / "nilshape_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)], check=True)
    return vvp


spiceinit = blocks.spiceinit


def supplies(vdda, vddd, vref, vcm):
    """Supply and reference sources, each a level or a waveform, behind the bench impedances."""
    return f"""VGROUND VSS 0 0
VSUPA SUPA 0 {vdda}
RSUPA SUPA VDDA 1
VSUPD SUPD 0 {vddd}
RSUPD SUPD VDDD 1
VSUPREF SUPREF 0 {vref}
RSUPREF SUPREF REFL 5
LSUPREF REFL VREF 1n
VSUPCM SUPCM 0 {vcm}
RSUPCM SUPCM VCM 100"""


def clock(vddd):
    """The bench clock, 100 ps edges into a kit buffer on VDDD, and its bridge into the logic."""
    return f"""VCLK CLKSRC 0 PULSE(0 {vddd} {PERIOD / 2} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
XCLKB CLKB CLKSRC VDDD VSS sg13g2_buf_2
actrl_clk [CLKB] [ctrl_clk] ctrl_adc"""


# The clock only reaches the logic, so the adc bench gives it as events, at the times the
# buffered clock above reached the logic, and every phase stays where it was.
CLOCK_DELAY = 220e-12
# Each event follows a breakpoint, so that the step across it stays short. Icarus cannot go
# back in time, and after a rejected step across a clock event d_cosim prints a time reversal
# and the logic runs ahead of the analog solution.
CLOCK_LEAD = 100e-12


def clock_events(stop):
    """Times at which the clock's edges reach the logic up to stop, a rising edge first."""
    count = int((stop - PERIOD / 2 - CLOCK_DELAY) // (PERIOD / 2)) + 1
    return PERIOD / 2 + CLOCK_DELAY + np.arange(max(count, 0)) * PERIOD / 2


def digital_clock(folder, stop):
    """The bench clock as events into the logic, written to clock.txt, and the breakpoints ahead of them."""
    events = clock_events(stop)
    states = ["0 0s"] + [f"{time:.6e} {'0s' if index % 2 else '1s'}" for index, time in enumerate(events)]
    (pathlib.Path(folder) / "clock.txt").write_text("\n".join(states) + "\n")
    points = ["0 0"] + [f"{time - CLOCK_LEAD:.6e} {index % 2}" for index, time in enumerate(events)]
    rows = "\n+ ".join(" ".join(points[start:start + 8]) for start in range(0, len(points), 8))
    return f"""actrl_clk [ctrl_clk] ctrl_clock
.model ctrl_clock d_source(input_file="{pathlib.Path(folder) / 'clock.txt'}")
VSTEP STEP 0 PWL({rows})
RSTEP STEP 0 1meg"""


def time_reversal(log):
    """The first time reversal that d_cosim reported in an ngspice log, or None."""
    match = re.search(r"^Error: time reversal \((\S+)\) in Icarus", log, re.M)
    return match.group(1) if match else None


def deck(env, vvp, stop, folder, offset=0.0, cells=None, falling=False):
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    cells = cells or env["SIGNOFF_NETLIST"]
    vref, vcm = float(env["SIGNOFF_VREF"]), float(env["SIGNOFF_VCM"])
    lsb = 2 * vref / UNITS
    direction = -1 if falling else 1
    slope = direction * RAMP_LSB * lsb / ((CONVERSIONS - 1) * CYCLES * PERIOD)
    # first sampling edge: reset release, synchroniser, then 12 cycles of track
    start = RESET_END + 15 * PERIOD
    begin = (offset - direction * RAMP_LSB / 2) * lsb - slope * start
    end = begin + slope * stop
    stdcells = blocks.stdcells()
    logic = (ROOT / "benches" / "ctrl_io.inc").read_text().replace("@VVP@", str(vvp))
    ports = " ".join(["VINP VINN VREF VCM VDDA VDDD VSS TRACK TOPRST CMPCLK AMPEN RESRST INT1 INT2 LFRST"]
                     + [f"UP{bit}" for bit in range(10, -1, -1)]
                     + [f"DN{bit}" for bit in range(10, -1, -1)] + ["DEC"])
    saves = " ".join(PROBES.values())
    return f"""nilshape whole converter, 8 LSB ramp
.include {env['SIGNOFF_HEADER']}
.include {cells}
.include {stdcells}

* A looser reltol than the block benches halves the time points, and trapezoidal integration
* and a 2 ns step limit take another 30% off. vntol and abstol stay at their defaults: at 10 uV
* and 10 pA the comparator-side CINT2 nodes lost charge at every decision of the PMOS comparator,
* 0.34 mV of x2 a conversion at ff_hot, for no fewer time points.
.option reltol=1e-3 method=trap
.include {ROOT / 'cells' / 'nilshape.spice'}

* supplies behind their source impedances
{supplies(vdd, vddd, vref, vcm)}

* differential ramp, 50 ohm a side
VINDP SRCP 0 PWL(0 {vcm + begin / 2} {stop} {vcm + end / 2})
RINP SRCP VINP 50
VINDN SRCN 0 PWL(0 {vcm - begin / 2} {stop} {vcm - end / 2})
RINN SRCN VINN 50

* clock and reset
{digital_clock(folder, stop)}
VRST RST_N 0 PWL(0 0 {RESET_END} 0 {RESET_END + 100e-12} {vddd})

{logic}
XDUT {ports} nilshape

{transient(saves, stop, "2n")}
"""


def transient(saves, stop, step_limit):
    """The shunt for the floating plates, and a transient that writes the saved nodes to waves.txt."""
    return f"""* The integrator plates float behind open switches, so the operating point needs a
* path to ground. At 1 Tohm a 25 fF plate pair holding 50 mV loses about 2 uV a microsecond.
.option rshunt=1e12

.save {saves}
.tran 0.5n {stop} 0 {step_limit}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saves}
.endc
.end"""


COST = {"time_points": "Accepted timepoints", "rejected_points": "Rejected timepoints",
        "iterations": "Transient iterations"}


def transient_cost(log):
    """Accepted and rejected time points and Newton iterations of the transient, from rusage all."""
    cost = {}
    for name, label in COST.items():
        found = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", log, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"ngspice printed {label} {len(found)} times, not once")
        cost[name] = int(found[0])
    return cost


def model_parameters(folder, bench="adc", static_corner=None):
    """The model's parameters from this bench's own block runs at the corner."""
    folder.mkdir(exist_ok=True)
    try:
        params, _ = blocks.parameters(blocks.environment(), folder, static.TABLE, static_corner)
    except (blocks.BlockError, loop.ParameterError, static.StaticError) as error:
        sys.exit(f"{bench}: model block runs: {error}")
    (folder / "parameters.json").write_text(params.to_json())
    return params


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset", type=float, default=0.0,
                        help="middle of the ramp, in LSB from zero input (default 0)")
    parser.add_argument("--falling", action="store_true",
                        help="ramp down through the same 8 LSB instead of up")
    parser.add_argument("--static-corner", default=None,
                        help="corner whose rows of the static-error table the model reads (default: this one)")
    args = parser.parse_args()
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vvp = compile_logic(folder)
    spiceinit(folder)
    stop = RESET_END + (CONVERSIONS + 1) * CYCLES * PERIOD + 4 * PERIOD
    # The extraction gives each finger of amp_core a transistor of its own. Merged into one
    # instance with m set, they leave 47 of the deck's 525 transistors out of every evaluation
    # and the same result.
    try:
        cells = netlist.corner_netlist(env, folder)
    except netlist.NetlistError as error:
        sys.exit(f"adc: {error}")
    text = deck(env, vvp, stop, folder, args.offset, cells, args.falling)
    time, waves, cpu, params = transient_beside_model(folder, "adc", text, PROBES, stop, args.static_corner)
    try:
        cost = transient_cost((folder / "ngspice.log").read_text())
    except measure.MeasureError as error:
        sys.exit(f"adc: {error}")
    report(env, time, waves, cpu, params, cost)


def transient_beside_model(folder, name, text, probes, stop, static_corner=None):
    """Runs the deck NAME.sp while the model's block runs take their minute beside it.

    Returns the time, the waves by label, the CPU seconds of both and the model's parameters.
    """
    (folder / f"{name}.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        transient = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT)
    try:
        params = model_parameters(folder / "model", name, static_corner)
    except BaseException:
        transient.kill()
        transient.wait()
        raise

    returncode = transient.wait()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (folder / "ngspice.log").read_text()
    if returncode != 0:
        print(log[-3000:])
        sys.exit(f"{name}: ngspice failed, see ngspice.log")
    reversal = time_reversal(log)
    if reversal:
        sys.exit(f"{name}: the logic ran ahead of the analog solution ({reversal} s), see ngspice.log")
    try:
        time, columns = measure.read_wrdata(folder / "waves.txt", list(probes.values()))
    except measure.MeasureError as error:
        sys.exit(f"{name}: {error}")
    if time[-1] < 0.999 * stop:
        sys.exit(f"{name}: the transient stopped at {time[-1]:.3e} s of {stop:.3e} s")
    return time, {label: columns[probe] for label, probe in probes.items()}, cpu.ru_utime + cpu.ru_stime, params


def report(env, time, waves, cpu_seconds, params, cost=None):
    vddd, vref = float(env["SIGNOFF_VDDD"]), float(env["SIGNOFF_VREF"])
    lsb = 2 * vref / UNITS
    codes = measure.read_codes(time, waves["valid"], [waves[name] for name in CODE_BITS], vddd)
    # TOPRST falls at each sampling edge, and rises at cycle 0 of every frame but the first
    # after reset, which starts with it high
    starts = measure.crossings(time, waves["toprst"], vddd / 2, rising=True)
    starts = starts[starts > RESET_END]
    samples = measure.crossings(time, waves["toprst"], vddd / 2, rising=False)
    samples = samples[samples > RESET_END]
    if len(starts) < CONVERSIONS + 1 or len(samples) < CONVERSIONS or len(codes) < CONVERSIONS:
        sys.exit(f"adc: {len(starts)} frame starts, {len(samples)} sampling edges and "
                 f"{len(codes)} codes, where {CONVERSIONS} conversions are needed")
    vin = measure.sampled_inputs(time, waves["vinp"] - waves["vinn"], samples[:CONVERSIONS])
    expected = UNITS / 2 - 0.5 + vin / lsb
    codes = codes[:CONVERSIONS]

    # model from the reset state, and from the integrators at each sampling edge
    first = np.interp(samples[:CONVERSIONS] - 0.5 * PERIOD, time, waves["iap"] - waves["ian"])
    second = np.interp(samples[:CONVERSIONS] - 2.5 * PERIOD, time,
                       (waves["cmpp"] - waves["topp"]) - (waves["cmpn"] - waves["topn"]))
    slope = measure.sampled_slopes(time, waves["vinp"] - waves["vinn"], samples[:CONVERSIONS])
    free, _ = loop.convert(vin, params, slope=slope)
    one_step = [loop.step(value, params, state, rate)[0]
                for value, state, rate in zip(vin, zip(first, second), slope)]
    for number in range(CONVERSIONS):
        print(f"conversion {number + 1:2d}: code {codes[number]:4d}, model {free[number]:4d}, "
              f"model one step {one_step[number]:4d}, ramp {expected[number]:8.2f}")

    error = measure.ramp_error(codes, expected, FIRST_JUDGED, CONVERSIONS)
    offset = measure.mean_error(codes, expected, FIRST_JUDGED, CONVERSIONS)
    # frames of conversions 5 to 20, each from 12 cycles before its sampling edge
    window = (samples[FIRST_JUDGED - 1] - 12 * PERIOD, samples[CONVERSIONS - 1] + 20 * PERIOD)
    analog = sum(-measure.average_power(time, waves[volts], waves[amps], *window)
                 for volts, amps in (("vdda", "idda"), ("vref", "iref"), ("vcm", "icm")))
    logic = -measure.average_power(time, waves["vddd"], waves["iddd"], *window)

    def at(label, offset):
        return np.array([np.interp(t + offset * PERIOD, time, waves[label]) for t in starts[:CONVERSIONS]])

    x2 = (at("cmpp", 9.5) - at("topp", 9.5)) - (at("cmpn", 9.5) - at("topn", 9.5))
    residue = at("topp", 23.9) - at("topn", 23.9)
    cres = at("rap", 26.5) - at("ran", 26.5)
    x1 = at("iap", 28.5) - at("ian", 28.5)
    shaping, gain = measure.filter_error(residue[FIRST_JUDGED - 2:], cres[FIRST_JUDGED - 2:],
                                         x1[FIRST_JUDGED - 2:], x2[FIRST_JUDGED - 2:], params.a1, params.a2)

    print(f"ramp_error = {error:.3f}")
    print(f"mean_error = {offset:.3f}")
    print(f"analog_power = {analog * 1e6:.3f}")
    print(f"logic_power = {logic * 1e6:.3f}")
    print(f"filter_error = {shaping:.2f}")
    print(f"a1 = {params.a1:.4f}")
    print(f"a2 = {params.a2:.4f}")
    print(f"loop_gain = {gain:.3f}")
    print(f"model_gain = {params.gain:.3f}")
    print(f"model_rms_error = {measure.rms_difference(free, codes):.3f}")
    print(f"model_one_step_error = {measure.rms_difference(one_step, codes):.3f}")
    for name, value in (cost or {}).items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
