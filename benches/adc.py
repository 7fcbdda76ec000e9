"""Whole converter on transistors with its logic: reset, then an 8 LSB ramp over 20 conversions."""

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from benches import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 31.25e-9
CYCLES = 32
CONVERSIONS = 20
FIRST_JUDGED = 5
UNITS = 1056
RESET_END = 200e-9
RAMP_LSB = 8
CODE_BITS = [f"code{bit}" for bit in range(10, -1, -1)]
PROBES = {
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


def spiceinit(folder):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(env, vvp, stop):
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    vref, vcm = float(env["SIGNOFF_VREF"]), float(env["SIGNOFF_VCM"])
    lsb = 2 * vref / UNITS
    slope = RAMP_LSB * lsb / ((CONVERSIONS - 1) * CYCLES * PERIOD)
    # first sampling edge: reset release, synchroniser, then 12 cycles of track
    start = RESET_END + 15 * PERIOD
    low = -RAMP_LSB / 2 * lsb - slope * start
    high = low + slope * stop
    stdcells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    logic = (ROOT / "benches" / "ctrl_io.inc").read_text().replace("@VVP@", str(vvp))
    ports = " ".join(["VINP VINN VREF VCM VDDA VDDD VSS TRACK TOPRST CMPCLK AMPEN RESRST INT1 INT2 LFRST"]
                     + [f"UP{bit}" for bit in range(10, -1, -1)]
                     + [f"DN{bit}" for bit in range(10, -1, -1)] + ["DEC"])
    saves = " ".join(PROBES.values())
    return f"""nilshape whole converter, 8 LSB ramp
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {stdcells}

* A looser reltol than the block benches halves the time points. On three conversions at tt
* the residue, CRES and CINT1 voltages moved by less than 15 uV (0.01 LSB at the input).
.option reltol=1e-3
.include {ROOT / 'cells' / 'nilshape.spice'}

* supplies behind their source impedances
VGROUND VSS 0 0
VSUPA SUPA 0 {vdd}
RSUPA SUPA VDDA 1
VSUPD SUPD 0 {vddd}
RSUPD SUPD VDDD 1
VSUPREF SUPREF 0 {vref}
RSUPREF SUPREF REFL 5
LSUPREF REFL VREF 1n
VSUPCM SUPCM 0 {vcm}
RSUPCM SUPCM VCM 100

* differential ramp, 50 ohm a side
VINDP SRCP 0 PWL(0 {vcm + low / 2} {stop} {vcm + high / 2})
RINP SRCP VINP 50
VINDN SRCN 0 PWL(0 {vcm - low / 2} {stop} {vcm - high / 2})
RINN SRCN VINN 50

* clock and reset
VCLK CLKSRC 0 PULSE(0 {vddd} {PERIOD / 2} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
XCLKB CLKB CLKSRC VDDD VSS sg13g2_buf_2
VRST RST_N 0 PWL(0 0 {RESET_END} 0 {RESET_END + 100e-12} {vddd})

{logic}
XDUT {ports} nilshape

* The integrator plates float behind open switches, so the operating point needs a
* path to ground. At 1 Tohm a 25 fF plate pair holding 50 mV loses about 2 uV a microsecond.
.option rshunt=1e12

.save {saves}
.tran 0.5n {stop} 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saves}
.endc
.end
"""


def coefficient_deck(env):
    """Loop filter with its real neighbours, stepped through two frames of opposite sign."""
    vdd, vcm = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCM"])
    swing = 0.05

    def phases(*windows):
        points = []
        for start, stop in windows:
            if start > 0:
                points += [f"{start * PERIOD:.4e} 0", f"{start * PERIOD + 1e-10:.4e} {vdd}"]
            else:
                points += [f"0 {vdd}"]
            points += [f"{stop * PERIOD:.4e} {vdd}", f"{stop * PERIOD + 1e-10:.4e} 0"]
        return "PWL(" + ("0 0 " if windows[0][0] > 0 else "") + " ".join(points) + ")"

    flip, flipped = f"{13 * PERIOD:.4e}", f"{13 * PERIOD + 1e-10:.4e}"
    return f"""nilshape loop filter coefficients
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
VSUPA VDDA 0 {vdd}
VSUPCM VCM 0 {vcm}
VHOLD TOPRST 0 {vdd}
VLOW CLKLOW 0 0
.option rshunt=1e12
VAMPP AMPP 0 PWL(0 {vcm + swing} {flip} {vcm + swing} {flipped} {vcm - swing})
VAMPN AMPN 0 PWL(0 {vcm - swing} {flip} {vcm - swing} {flipped} {vcm + swing})
VLFRST LFRST 0 {phases((0, 1), (13, 14))}
VRESRST RESRST 0 {phases((1, 2), (14, 15))}
VAMPEN AMPEN 0 {phases((3, 5), (16, 18))}
VINT1 INT1 0 {phases((6, 7), (19, 20))}
VINT2 INT2 0 {phases((9, 12), (22, 25))}
XTOP TOPP TOPN VCM TOPRST VDDA 0 topsw
XLF TOPP TOPN CMPP CMPN AMPP AMPN AMPEN RESRST INT1 INT2 LFRST VDDA 0 loopfilter
XCMP CMPN CMPP CLKLOW DECA VDDA 0 comparator
.tran 0.1n {26 * PERIOD:.4e} 0 0.5n
.control
run
let cres = v(xlf.rap) - v(xlf.ran)
let x1 = v(xlf.iap) - v(xlf.ian)
let x2 = (v(cmpp) - v(topp)) - (v(cmpn) - v(topn))
meas tran cres_plus find cres at={5.9 * PERIOD:.4e}
meas tran x1_plus find x1 at={7.5 * PERIOD:.4e}
meas tran x2_plus find x2 at={12.5 * PERIOD:.4e}
meas tran cres_minus find cres at={18.9 * PERIOD:.4e}
meas tran x1_minus find x1 at={20.5 * PERIOD:.4e}
meas tran x2_minus find x2 at={25.5 * PERIOD:.4e}
echo "coefficients $&cres_plus $&x1_plus $&x2_plus $&cres_minus $&x1_minus $&x2_minus"
.endc
.end
"""


def coefficients(env, folder):
    """a1 and a2 of the loop filter at this corner, parasitics included."""
    (folder / "coefficients.sp").write_text(coefficient_deck(env))
    result = subprocess.run(["ngspice", "-b", "coefficients.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "coefficients.log").write_text(result.stdout + result.stderr)
    lines = [line for line in result.stdout.splitlines() if line.startswith("coefficients ")]
    if result.returncode != 0 or len(lines) != 1:
        sys.exit("adc: the loop filter coefficient run failed, see coefficients.log")
    try:
        cres_plus, x1_plus, x2_plus, cres_minus, x1_minus, x2_minus = map(float, lines[0].split()[1:])
    except ValueError:
        sys.exit(f"adc: unreadable coefficients: {lines[0]}")
    a1 = (x1_plus - x1_minus) / (cres_plus - cres_minus)
    a2 = (x2_plus - x2_minus) / (2 * (x1_plus - x1_minus))
    return a1, a2


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vvp = compile_logic(folder)
    spiceinit(folder)
    stop = RESET_END + (CONVERSIONS + 1) * CYCLES * PERIOD + 4 * PERIOD
    (folder / "adc.sp").write_text(deck(env, vvp, stop))
    result = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        print(result.stdout[-3000:], result.stderr[-3000:])
        sys.exit("adc: ngspice failed, see ngspice.log")

    time, columns = measure.read_wrdata(folder / "waves.txt", list(PROBES.values()))
    if time[-1] < 0.999 * stop:
        sys.exit(f"adc: the transient stopped at {time[-1]:.3e} s of {stop:.3e} s")
    waves = {label: columns[probe] for label, probe in PROBES.items()}
    a1, a2 = coefficients(env, folder)
    report(env, time, waves, cpu.ru_utime + cpu.ru_stime, a1, a2)


def report(env, time, waves, cpu_seconds, a1, a2):
    vddd, vref = float(env["SIGNOFF_VDDD"]), float(env["SIGNOFF_VREF"])
    lsb = 2 * vref / UNITS
    codes = measure.read_codes(time, waves["valid"], [waves[name] for name in CODE_BITS], vddd)
    # frames after reset release: TOPRST rises at cycle 0 and falls at the sampling edge
    starts = measure.crossings(time, waves["toprst"], vddd / 2, rising=True)
    starts = starts[starts > RESET_END]
    samples = measure.crossings(time, waves["toprst"], vddd / 2, rising=False)
    samples = samples[samples > RESET_END]
    if len(starts) < CONVERSIONS + 1 or len(samples) < CONVERSIONS or len(codes) < CONVERSIONS:
        sys.exit(f"adc: {len(starts)} frame starts, {len(samples)} sampling edges and "
                 f"{len(codes)} codes, where {CONVERSIONS} conversions are needed")
    difference = waves["vinp"] - waves["vinn"]
    expected = [UNITS / 2 - 0.5 + np.interp(t, time, difference) / lsb for t in samples]
    for number, (code, value) in enumerate(zip(codes[:CONVERSIONS], expected), start=1):
        print(f"conversion {number:2d}: code {code:4d}, ramp {value:8.2f}")

    error = measure.ramp_error(codes, expected, FIRST_JUDGED, CONVERSIONS)
    offset = measure.mean_error(codes, expected, FIRST_JUDGED, CONVERSIONS)
    window = (starts[FIRST_JUDGED - 1], starts[CONVERSIONS])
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
                                         x1[FIRST_JUDGED - 2:], x2[FIRST_JUDGED - 2:], a1, a2)

    print(f"ramp_error = {error:.3f}")
    print(f"mean_error = {offset:.3f}")
    print(f"analog_power = {analog * 1e6:.3f}")
    print(f"logic_power = {logic * 1e6:.3f}")
    print(f"filter_error = {shaping:.2f}")
    print(f"a1 = {a1:.4f}")
    print(f"a2 = {a2:.4f}")
    print(f"loop_gain = {gain:.3f}")
    print(f"cpu_seconds = {cpu_seconds:.1f}")


if __name__ == "__main__":
    main()
