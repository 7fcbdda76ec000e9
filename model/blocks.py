"""Block runs that give the model its parameters at one corner."""

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from benches import measure
from benches.netlist import NetlistError, corner_netlist
from model import loop, noise, static

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 31.25e-9
NAMES = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
         "SIGNOFF_VREF", "SIGNOFF_VCM", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


def environment():
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set")
    env = {name: os.environ[name] for name in NAMES}
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VREF", "SIGNOFF_VCM", "SIGNOFF_TEMP"):
        try:
            float(env[name])
        except ValueError as error:
            raise BlockError(f"{name} is not a number: {env[name]!r}") from error
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def stdcells():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def spiceinit(folder):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck):
    """Writes NAME.sp, runs ngspice on it and keeps NAME.log; returns the printed text."""
    folder = pathlib.Path(folder)
    if not (folder / ".spiceinit").exists():
        spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small",
                                           result.stdout + result.stderr, re.I | re.M):
        raise BlockError(f"the {name} run failed, see {name}.log")
    return result.stdout


def printed(text, names):
    """Values printed as 'name = number' for each of names, every one exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if len(found) != 1:
            raise BlockError(f"{name} was printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError as error:
            raise BlockError(f"{name} is not a number: {found[0]!r}") from error
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite: {found[0]!r}")
        values[name] = value
    return values


def header(env, netlist=True, cells=False):
    lines = [f".include {env['SIGNOFF_HEADER']}"]
    if netlist:
        lines.append(f".include {env['SIGNOFF_NETLIST']}")
    if cells:
        lines.append(f".include {stdcells()}")
    return "\n".join(lines)


# netlist capacitors

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(token):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", token.strip().lower())
    if not match:
        raise BlockError(f"not a number: {token!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Instances of subcircuit name as (instance, nodes, cell, parameters)."""
    statements = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise BlockError("continuation line before any statement")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line.strip())
    body, inside = [], False
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            options = dict(word.lower().split("=", 1) for word in words if "=" in word)
            body.append((words[0].upper(), [node.upper() for node in plain[1:-1]], plain[-1].lower(), options))
    if not inside:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return body


def capacitors(instances, node):
    """cap_cmim (w, l, m) and cparasitic values (F) of instances that touch node."""
    cmim, other = {}, 0.0
    for name, nodes, cell, options in instances:
        if node not in nodes:
            continue
        if cell == "cap_cmim":
            cmim[name] = (spice_number(options["w"]), spice_number(options["l"]), int(options.get("m", "1")))
        elif cell == "cparasitic":
            other += spice_number(options["c"])
    return cmim, other


def dac_units(instances):
    """Unit counts of the halves, the dummy and the unit shape of one cdac."""
    cmim, wire = capacitors(instances, "TOP")
    shapes = {(w, l) for w, l, _ in cmim.values()}
    if len(shapes) != 1:
        raise BlockError(f"the DAC capacitors have {len(shapes)} shapes, where one unit shape is expected")
    fall, rise = [], []
    try:
        for index in range(10, 0, -1):
            fall.append(cmim.pop(f"XC{index}A")[2])
            rise.append(cmim.pop(f"XC{index}B")[2])
        fall.append(0)
        rise.append(cmim.pop("XC0")[2])
        dummy = cmim.pop("XCDUMMY")[2]
    except KeyError as error:
        raise BlockError(f"the DAC lacks capacitor {error}") from error
    if cmim:
        raise BlockError(f"the DAC holds capacitors the model does not know: {sorted(cmim)}")
    return tuple(fall), tuple(rise), dummy, shapes.pop(), wire


def capacitance_deck(env, shapes):
    lines = ["cap_cmim capacitance of each shape at the corner", header(env, netlist=False)]
    for index, (width, length) in enumerate(shapes):
        lines += [f"VQ{index} Q{index} 0 PWL(0 0 10n 1)",
                  f"XC{index} Q{index} 0 cap_cmim w={width * 1e6:.4f}u l={length * 1e6:.4f}u"]
    lines += [".tran 0.1n 10n", ".control", "run"]
    for index, _ in enumerate(shapes):
        lines += [f"meas tran charge{index} integ i(vq{index}) from=0 to=10n",
                  f"let capacitance{index} = -charge{index}",
                  f"echo \"capacitance{index} = $&capacitance{index}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def netlist_capacitors(env, folder):
    """DAC halves, top-plate wiring and loop filter capacitors from the netlist, with
    each cap_cmim shape measured at the corner."""
    try:
        text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
        top_text = (ROOT / "cells" / "nilshape.spice").read_text()
    except OSError as error:
        raise BlockError(f"cannot read a netlist: {error}") from error
    fall, rise, dummy, unit_shape, wire = dac_units(subcircuit(text, "cdac"))
    _, top_wire = capacitors(subcircuit(top_text, "nilshape"), "TOPP")
    filter_caps = {}
    for name, nodes, cell, options in subcircuit(text, "loopfilter"):
        if cell == "cap_cmim":
            filter_caps[name] = (spice_number(options["w"]), spice_number(options["l"]), int(options.get("m", "1")))
    try:
        cres, cint1, cint2 = (filter_caps[name] for name in ("XCRA", "XCIA", "XC2P"))
    except KeyError as error:
        raise BlockError(f"the loop filter lacks capacitor {error}") from error

    shapes = sorted({unit_shape} | {(w, l) for w, l, _ in (cres, cint1, cint2)})
    output = simulate(folder, "capacitance", capacitance_deck(env, shapes))
    values = printed(output, [f"capacitance{index}" for index in range(len(shapes))])
    per_shape = {shape: values[f"capacitance{index}"] for index, shape in enumerate(shapes)}
    if any(value <= 0 for value in per_shape.values()):
        raise BlockError("a cap_cmim shape measured no capacitance, see capacitance.log")
    return {
        "fall_units": fall, "rise_units": rise, "dummy_units": dummy,
        "unit_capacitance": per_shape[unit_shape],
        "unit_area": unit_shape[0] * unit_shape[1] * 1e12,
        "top_wire": wire + top_wire,
        "cres": per_shape[cres[:2]] * cres[2],
        "cint1": per_shape[cint1[:2]] * cint1[2],
        "cint2": per_shape[cint2[:2]] * cint2[2],
    }


# loop filter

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
    folder = pathlib.Path(folder)
    output = simulate(folder, "coefficients", coefficient_deck(env))
    lines = [line for line in output.splitlines() if line.startswith("coefficients ")]
    if len(lines) != 1:
        raise BlockError("the loop filter coefficient run printed no coefficients, see coefficients.log")
    try:
        cres_plus, x1_plus, x2_plus, cres_minus, x1_minus, x2_minus = map(float, lines[0].split()[1:])
    except ValueError as error:
        raise BlockError(f"unreadable coefficients: {lines[0]}") from error
    a1 = (x1_plus - x1_minus) / (cres_plus - cres_minus)
    a2 = (x2_plus - x2_minus) / (2 * (x1_plus - x1_minus))
    if not (0 < a1 < 1 and 0 < a2 < 1):
        raise BlockError(f"coefficients out of range: a1 = {a1}, a2 = {a2}")
    return a1, a2


def divider_deck(env, step=0.02):
    vdd, vcm = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCM"])
    return f"""nilshape comparator-side divider of CINT2
{header(env)}
VSUPA VDDA 0 {vdd}
VSUPCM VCM 0 {vcm}
VLOW LOW 0 0
* LFRST puts the comparator side at the top plates, then the top plates step apart
VLFRST LFRST 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
VTOPP TOPP 0 PWL(0 {vcm} 10n {vcm} 10.1n {vcm + step / 2})
VTOPN TOPN 0 PWL(0 {vcm} 10n {vcm} 10.1n {vcm - step / 2})
XTOP TOPP TOPN VCM LOW VDDA 0 topsw
XLF TOPP TOPN CMPP CMPN VCM VCM LOW LOW LOW LOW LFRST VDDA 0 loopfilter
XCMP CMPN CMPP LOW DECA VDDA 0 comparator
.option rshunt=1e12
.tran 0.1n 20n 0 0.2n
.control
run
let top = v(topp) - v(topn)
let side = v(cmpp) - v(cmpn)
meas tran top_before find top at=9n
meas tran top_after find top at=19n
meas tran side_before find side at=9n
meas tran side_after find side at=19n
let divider = (side_after - side_before)/(top_after - top_before)
echo "divider = $&divider"
.endc
.end
"""


def divider(env, folder):
    """k, the share of a top-plate move that reaches the comparator inputs."""
    k = printed(simulate(folder, "divider", divider_deck(env)), ["divider"])["divider"]
    if not 0.5 < k <= 1:
        raise BlockError(f"the divider run gave k = {k}, see divider.log")
    return k


# amplifier

def amp_cycles():
    text = (ROOT / "rtl" / "nilshape_ctrl.sv").read_text()
    match = re.search(r"parameter\s+int\s+AMP_CYCLES\s*=\s*(\d+)", text)
    if not match:
        raise BlockError("rtl/nilshape_ctrl.sv gives no AMP_CYCLES")
    return int(match.group(1))


def amp_gain_deck(env):
    """benches/amp_gain.sp as it stands, behind the corner's header and cells."""
    lines = (ROOT / "benches" / "amp_gain.sp").read_text().splitlines()
    return "\n".join([lines[0], header(env, cells=True)] + lines[1:]) + "\n"


def amp_gain(env, folder):
    """Gain G and output offset c of CRES = G r + c from the three windows of amp_gain."""
    names = ["res_zero", "res_pos", "res_neg", "cres_zero", "cres_pos", "cres_neg"]
    values = printed(simulate(folder, "amp_gain", amp_gain_deck(env)), names)
    residue = np.array([values["res_zero"], values["res_pos"], values["res_neg"]])
    cres = np.array([values["cres_zero"], values["cres_pos"], values["cres_neg"]])
    if np.ptp(residue) < 1e-3:
        raise BlockError("the amp_gain windows saw no residue step, see amp_gain.log")
    (gain, offset), *_ = np.linalg.lstsq(np.column_stack((residue, np.ones(3))), cres, rcond=None)
    if not 1 < gain < 100:
        raise BlockError(f"the amp_gain run gave a gain of {gain}, see amp_gain.log")
    return float(gain), float(offset)


def amp_noise_deck(env):
    vdd, vcm = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCM"])
    return f"""nilshape residue amplifier noise, enabled and loaded by CRES
{header(env)}
VAMP VDDA 0 {vdd}
VCMS VCMN 0 {vcm}
VDIFF DIFF 0 DC 0 AC 1
EINP TOPP VCMN DIFF 0 0.5
EINN TOPN VCMN DIFF 0 -0.5
VEN AMPEN 0 {vdd}
VLOW LOW 0 0
XDUT TOPP TOPN OUTP OUTN OUTP OUTN AMPEN LOW VDDA 0 amp_core
XLF TOPP TOPN CMPP CMPN OUTP OUTN AMPEN LOW LOW LOW LOW VDDA 0 loopfilter
.option rshunt=1e12
.nodeset v(xdut.vbp)={vdd - 0.45} v(outp)={vcm} v(outn)={vcm}
.control
noise v(outp,outn) vdiff dec 10 10 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata amp_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


def read_spectrum(folder, name):
    try:
        frequency, columns = measure.read_wrdata(pathlib.Path(folder) / f"{name}.txt",
                                                 ["inoise_spectrum", "onoise_spectrum"])
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    density = columns["inoise_spectrum"]
    if len(frequency) < 10 or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise BlockError(f"{name}.txt holds no usable input-referred spectrum")
    return frequency, density


def amp_noise(env, folder):
    simulate(folder, "amp_noise", amp_noise_deck(env))
    return read_spectrum(folder, "amp_noise")


# swing limits

# bottom-plate steps (V differential), each run once with either sign
SWING_STEPS = (0.004, 0.008, 0.012, 0.016, 0.02, 0.024, 0.032, 0.05, 0.1, 0.25, 0.5, 1.0)
LINEAR_TOLERANCE = 0.01
SWING_GAIN_TOLERANCE = 0.03
# residues below this are the zero frame
SWING_FLOOR = 1e-4


def swing_frames(steps=SWING_STEPS):
    """Differential bottom-plate step of each frame after the first: zero, then each size up and down."""
    return [0.0] + [sign * step for step in steps for sign in (1, -1)]


def amp_swing_deck(env, frames):
    """The amplifier and loop filter of amp_gain, with one residue a frame from a bottom-plate step."""
    vdd, vddd, vcm = (float(env[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VCM"))
    frame = 32 * PERIOD
    edge = 100e-12
    points = {1: [f"0 {vcm}"], -1: [f"0 {vcm}"]}
    for index, step in enumerate(frames, start=1):
        on, off = index * frame + 18 * PERIOD, (index + 1) * frame + 2 * PERIOD
        for side, line in points.items():
            level = vcm + side * step / 2
            line += [f"{on:.5e} {vcm}", f"{on + edge:.5e} {level:.6f}", f"{off:.5e} {level:.6f}",
                     f"{off + edge:.5e} {vcm}"]
    readings = []
    for index in range(1, len(frames) + 1):
        readings += [f"meas tran residue{index} find residue at={index * frame + 23.9 * PERIOD:.5e}",
                     f"meas tran cres{index} find cres at={index * frame + 26.5 * PERIOD:.5e}",
                     f'echo "swing {index} $&residue{index} $&cres{index}"']

    def phase(first, cycles):
        return f"PULSE(0 {vddd} {first * PERIOD:.5e} {edge} {edge} {cycles * PERIOD - edge:.5e} {frame:.5e})"

    newline = "\n"
    return f"""nilshape residue amplifier swing, loop filter at the converter's phases
{header(env, cells=True)}

* Tolerances of the adc bench, and a 5 ns step limit where it has 2 ns. Against the block
* benches' own tolerances and against 2 ns each moved CRES by 0.2% at most, and the longer
* limit takes 40% of the time points off the quiet stretches of each frame.
.option reltol=1e-3 method=trap vntol=1e-5 abstol=1e-11

* supplies
VAMP VAMPS 0 {vdd}
RAMP VAMPS VDDA 1
VLF VLFS 0 {vdd}
RLF VLFS VDDLF 1
VDIG VDDD 0 {vddd}
VCMS VCMS 0 {vcm}
RCMS VCMS VCMIN 100

* top plates, one bottom-plate step a frame from cycle 18 to cycle 2 of the next
VBOTP SRCP 0 PWL({" ".join(points[1])})
VBOTN SRCN 0 PWL({" ".join(points[-1])})
RBOTP SRCP BOTP 50
RBOTN SRCN BOTN 50
XDACP TOPP BOTP cap_cmim w=79.2u l=79.2u
XDACN TOPN BOTN cap_cmim w=79.2u l=79.2u
XTOP TOPP TOPN VCMIN TOPRST VDDLF 0 topsw

* phases of the frame, every switch closed in the first nanosecond
VTOPRST TOPRSTRAW 0 {phase(0, 12)}
VINT2 INT2RAW 0 {phase(6, 3)}
VRST RSTRAW 0 {phase(13, 11)}
VEN ENRAW 0 {phase(24, 2)}
VINT1 INT1RAW 0 {phase(27, 1)}
VSTART START 0 PWL(0 {vddd} 1n {vddd} 1.1n 0)
VSINT2 INT2IN INT2RAW PWL(0 {vddd} 1n {vddd} 1.1n 0)
VSRST RSTIN RSTRAW PWL(0 {vddd} 1n {vddd} 1.1n 0)
VSEN ENIN ENRAW PWL(0 {vddd} 1n {vddd} 1.1n 0)
VSINT1 INT1IN INT1RAW PWL(0 {vddd} 1n {vddd} 1.1n 0)
XBTOP TOPRST TOPRSTRAW VDDD 0 sg13g2_buf_2
XBINT2 INT2 INT2IN VDDD 0 sg13g2_buf_2
XBRST RESRST RSTIN VDDD 0 sg13g2_buf_2
XBEN AMPEN ENIN VDDD 0 sg13g2_buf_2
XBINT1 INT1 INT1IN VDDD 0 sg13g2_buf_2
XBLF LFRST START VDDD 0 sg13g2_buf_2

* amplifier and loop filter
XDUT TOPP TOPN OUTP OUTN OUTP OUTN AMPEN RESRST VDDA 0 amp_core
XLF TOPP TOPN CMPP CMPN OUTP OUTN AMPEN RESRST INT1 INT2 LFRST VDDLF 0 loopfilter
XWOP OUTP 0 cparasitic c=2f
XWON OUTN 0 cparasitic c=2f
.nodeset v(xdut.vbp)={vdd - 0.45} v(outp)={vcm} v(outn)={vcm}

.save v(topp) v(topn) v(xlf.rap) v(xlf.ran)
.tran 0.5n {(len(frames) + 1) * frame:.5e} 0 5n
.control
run
let residue = v(topp) - v(topn)
let cres = v(xlf.rap) - v(xlf.ran)
{newline.join(readings)}
.endc
.end
"""


def swing_curve(text, frames):
    """Residue and CRES of each frame from the swing run's printed lines, in frame order."""
    rows = [line.split() for line in text.splitlines() if line.startswith("swing ")]
    if len(rows) != frames:
        raise BlockError(f"the swing run printed {len(rows)} frames, not {frames}, see amp_swing.log")
    residue, output = [], []
    for number, row in enumerate(rows, start=1):
        try:
            if len(row) != 4 or int(row[1]) != number:
                raise ValueError
            values = float(row[2]), float(row[3])
        except ValueError as error:
            raise BlockError(f"unreadable swing line: {' '.join(row)}") from error
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"the swing run gave a value that is not finite: {' '.join(row)}")
        residue.append(values[0])
        output.append(values[1])
    return np.array(residue), np.array(output)


def linear_range(residue, output, gain):
    """CRES range (low, high) in which the swing run stays on its small-signal line.

    The line is fitted to the two smallest residues of each sign and must agree with the
    gain run. From the centre out, each point must lie within LINEAR_TOLERANCE of the line,
    and every point past the first one that leaves it is outside the range.
    """
    residue, output = np.asarray(residue, dtype=float), np.asarray(output, dtype=float)
    order = [index for index in np.argsort(np.abs(residue)) if abs(residue[index]) >= SWING_FLOOR]
    small = [index for index in order if residue[index] > 0][:2] + [index for index in order if residue[index] < 0][:2]
    if len(small) < 4:
        raise BlockError("the swing run needs two residues of each sign")
    (slope, offset), *_ = np.linalg.lstsq(np.column_stack((residue[small], np.ones(4))), output[small], rcond=None)
    if not abs(slope / gain - 1) <= SWING_GAIN_TOLERANCE:
        raise BlockError(f"the swing run's small-signal gain {slope:.3f} disagrees with the gain run's {gain:.3f}")
    edges = []
    for sign in (1, -1):
        side = [index for index in order if sign * residue[index] > 0]
        inside = []
        for index in side:
            line = slope * residue[index] + offset
            if abs(output[index] - line) > LINEAR_TOLERANCE * abs(line - offset):
                break
            inside.append(output[index])
        if not inside or len(inside) == len(side):
            raise BlockError("the swing run stays on its line at every residue of one sign, or at none, "
                             "see amp_swing.log")
        edges.append(max(inside) if sign > 0 else min(inside))
    return edges[1], edges[0]


def amp_swing(env, folder, gain):
    """The swing run's curve, sorted by residue, and the linear range of CRES."""
    frames = swing_frames()
    output = simulate(folder, "amp_swing", amp_swing_deck(env, frames))
    residue, cres = swing_curve(output, len(frames))
    low, high = linear_range(residue, cres, gain)
    order = np.argsort(residue)
    if np.any(np.diff(residue[order]) <= 0):
        raise BlockError("the swing run gave one residue twice, see amp_swing.log")
    return tuple(residue[order].tolist()), tuple(cres[order].tolist()), low, high


SIDE_FRAMES = 8
SIDE_CRES = 0.9
SIDE_MOVE = 0.64


def side_deck(env):
    """The loop filter charged towards its largest x2, then an overload's start move of the top plates.

    The amplifier's outputs are sources that put about -SIDE_CRES on CRES in every window, and
    in the last frame the bottom plates move by SIDE_MOVE a side from cycle 12 to 24, as the
    start move does with 1.3 V differential at the input. Each comparator-side node is read
    at its extreme and one period after the move, where the search would make its first DAC
    move. The nodes are held far sooner than that by the off switches that join them to the
    top plates and to CRES, whose gates sit at a rail.
    """
    vdd, vcm = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCM"])
    frame = 32 * PERIOD

    def phases(windows):
        points = ["0 0"]
        for first, last in windows:
            points += [f"{first * PERIOD:.5e} 0", f"{first * PERIOD + 1e-10:.5e} {vdd}",
                       f"{last * PERIOD:.5e} {vdd}", f"{last * PERIOD + 1e-10:.5e} 0"]
        return "PWL(" + " ".join(points) + ")"

    frames = range(SIDE_FRAMES)
    hold, release = (SIDE_FRAMES * 32 + 12) * PERIOD, (SIDE_FRAMES * 32 + 24) * PERIOD
    end = hold + PERIOD

    def move(side):
        level = vcm + side * SIDE_MOVE
        return (f"PWL(0 {vcm} {hold:.5e} {vcm} {hold + 1e-10:.5e} {level} {release:.5e} {level} "
                f"{release + 1e-10:.5e} {vcm})")

    return f"""nilshape comparator-side limits, loop filter charged and the top plates moved apart
{header(env)}
.option reltol=1e-3 method=trap vntol=1e-5 abstol=1e-11
VSUPA VDDA 0 {vdd}
VSUPCM VCMS 0 {vcm}
RSUPCM VCMS VCM 100
VLOW CLKLOW 0 0
.option rshunt=1e12

* amplifier outputs and the phases of the frame
VAMPP AMPP 0 {vcm - SIDE_CRES / 2}
VAMPN AMPN 0 {vcm + SIDE_CRES / 2}
VLFRST LFRST 0 {phases([(0, 1)])}
VRESRST RESRST 0 {phases([(32 * f + 13, 32 * f + 24) for f in range(SIDE_FRAMES + 1)])}
VAMPEN AMPEN 0 {phases([(32 * f + 24, 32 * f + 26) for f in frames])}
VINT1 INT1 0 {phases([(32 * f + 27, 32 * f + 28) for f in frames])}
VINT2 INT2 0 {phases([(32 * f + 38, 32 * f + 41) for f in frames])}
VTOPRST TOPRST 0 {phases([(32 * f, 32 * f + 12) for f in range(SIDE_FRAMES + 2)])}

* top plates through the DAC
VBOTP SRCP 0 {move(-1)}
VBOTN SRCN 0 {move(1)}
RBOTP SRCP BOTP 50
RBOTN SRCN BOTN 50
XDACP TOPP BOTP cap_cmim w=79.2u l=79.2u
XDACN TOPN BOTN cap_cmim w=79.2u l=79.2u
XTOP TOPP TOPN VCM TOPRST VDDA 0 topsw
XLF TOPP TOPN CMPP CMPN AMPP AMPN AMPEN RESRST INT1 INT2 LFRST VDDA 0 loopfilter
XCMP CMPN CMPP CLKLOW DECA VDDA 0 comparator

.save v(topp) v(topn) v(cmpp) v(cmpn)
.tran 0.5n {(SIDE_FRAMES + 1) * frame:.5e} 0 5n
.control
run
meas tran pushed_low min v(cmpp) from={hold:.5e} to={end:.5e}
meas tran pushed_high max v(cmpn) from={hold:.5e} to={end:.5e}
meas tran side_low find v(cmpp) at={end:.5e}
meas tran side_high find v(cmpn) at={end:.5e}
meas tran top_low find v(topp) at={end:.5e}
meas tran top_high find v(topn) at={end:.5e}
.endc
.end
"""


def side_levels(values, supply):
    """The comparator-side limits from the side run's readings.

    The level of each node one period after the start move is the limit, however far the
    off switches have pulled it back by then: at ff, 1.32 V and -40 C they hardly pull at
    all. The move must have driven each node past its rail, or the run never reached the
    range that the limit stands for.
    """
    low, high = values["side_low"], values["side_high"]
    if not values["pushed_low"] < 0 or not values["pushed_high"] > supply:
        raise BlockError(f"the start move did not drive the comparator side past a rail (low "
                         f"{values['pushed_low']:.3f} V, high {values['pushed_high']:.3f} V against "
                         f"0 and {supply:.3f} V), see side.log")
    if not values["pushed_low"] <= low or not values["pushed_high"] >= high:
        raise BlockError("a comparator-side node was read beyond its own extreme, see side.log")
    if not values["top_low"] > low or not values["top_high"] < high:
        raise BlockError("a comparator-side node ended beyond its own top plate, see side.log")
    return low, high


def side_limits(env, folder):
    """The comparator-side limits, and how far the high node rose above the supply (V)."""
    names = ["pushed_low", "pushed_high", "side_low", "side_high", "top_low", "top_high"]
    values = printed(simulate(folder, "side", side_deck(env)), names)
    supply = float(env["SIGNOFF_VDD"])
    low, high = side_levels(values, supply)
    return low, high, values["pushed_high"] - supply


# comparator

# Two threshold searches in one transient, each a bisection: after every test decision the
# bench moves the input towards the threshold by a step that halves from test to test. Every
# test follows a decision on a large input of one sign, so the first search always comes from
# a 1 and the second from a 0, as on the rising and falling ramps that this replaced, and the
# two thresholds give the offset and the hysteresis. The second search starts where the first
# ended. The last cycles read the turn time 1 mV either side of the threshold, the median
# overdrive of those ramps.
SEARCH_SPAN = 24e-3
SEARCH_TESTS = 13
RETURN_SPAN = 2e-3
RETURN_TESTS = 10
PRESET = 60e-3
TURN_OVERDRIVE = 1e-3
TURN_CYCLES = 4
# closest tests of opposite decision, at most
SEARCH_RESOLUTION = 10e-6
# The latch regenerates in about 0.3 ns, so the largest time step must be a fraction of that:
# 200 ps stopped a ramp at ff_hot with a time step too small (doc/notes/comparator_ramp_step.md).
OFFSET_STEP = 50e-12
# The search value moves and the input changes between preset and test just after the clock
# falls, when the latch holds DEC: a decision near the threshold takes up to 10 ns at ss_cold.
# The 15 ns left before the next rising edge settle a 60 mV change through 10 kohm and 150 fF
# to a few microvolts.
STEP_WINDOW = (16e-9, 18e-9)
INPUT_CHANGE = 16e-9
SEARCH_CAPACITANCE = 1e-12


def search_plan():
    """The cycles of the search run in order: ("preset", input), ("test", search, step after
    the decision) or ("turn", overdrive)."""
    plan = []
    for search, (span, tests, preset) in enumerate(((SEARCH_SPAN, SEARCH_TESTS, -PRESET),
                                                    (RETURN_SPAN, RETURN_TESTS, PRESET))):
        for test in range(tests):
            plan += [("preset", preset), ("test", search, span / 2 ** (test + 1))]
    plan += [("turn", TURN_OVERDRIVE * (-1) ** cycle) for cycle in range(TURN_CYCLES)]
    return plan


def search_sources(plan, edge=100e-12):
    """PWL points of the preset level, the mask of the search value and the step window."""
    force, mask, window = ["0 0"], ["0 0"], ["0 0"]
    levels = {"preset": lambda values: (values[0], 0), "test": lambda values: (0, 1),
              "turn": lambda values: (values[0], 1)}
    previous = None
    for cycle, (role, *values) in enumerate(plan):
        level = levels[role](values)
        if cycle == 0:
            force, mask = [f"0 {level[0]:.6e}"], [f"0 {level[1]}"]
        elif level != previous:
            change = (cycle - 0.5) * PERIOD + INPUT_CHANGE
            force += [f"{change:.6e} {previous[0]:.6e}", f"{change + edge:.6e} {level[0]:.6e}"]
            mask += [f"{change:.6e} {previous[1]}", f"{change + edge:.6e} {level[1]}"]
        previous = level
        if role == "test":
            rising = (cycle + 0.5) * PERIOD
            first, last = (rising + limit for limit in STEP_WINDOW)
            window += [f"{first:.6e} 0", f"{first + edge:.6e} {values[1]:.6e}",
                       f"{last:.6e} {values[1]:.6e}", f"{last + edge:.6e} 0"]
    return "PWL(" + " ".join(force) + ")", "PWL(" + " ".join(mask) + ")", "PWL(" + " ".join(window) + ")"


def comparator_deck(env, plan=None):
    vdd, vddd, vcm = (float(env[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VCM"))
    plan = search_plan() if plan is None else plan
    stop = (len(plan) + 0.25) * PERIOD
    force, mask, window = search_sources(plan)
    # a window of height h moves the search value by h
    scale = SEARCH_CAPACITANCE / (STEP_WINDOW[1] - STEP_WINDOW[0])
    return f"""nilshape comparator thresholds, a bisection from either side
{header(env, cells=True)}
VSUPA SUPA 0 {vdd}
RSUPA SUPA VDDA 1
VSUPD VDDD 0 {vddd}

* clocked as in the SAR, high in the first half of each cycle
VCLK CLKIN 0 PULSE(0 {vddd} {PERIOD / 2} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
XBCLK CLK CLKIN VDDD 0 sg13g2_buf_2

* search value, moved up after a 1 and down after a 0 by the step that WIN carries
VWIN WIN 0 {window}
BSTEP 0 SEARCH I={scale:.6e}*v(win)*(v(dec) > {vddd / 2} ? 1 : -1)
CSEARCH SEARCH 0 {SEARCH_CAPACITANCE}
RSEARCH SEARCH 0 1e12

* cmpp - cmpn: a preset level, or the search value and the turn cycles' overdrive
VFORCE FORCE 0 {force}
VMASK MASK 0 {mask}
BDIFF DIFF 0 V=v(force) + v(mask)*v(search)

* through the source that CINT2 and the top plates present
ESRCP SRCP 0 VALUE={{{vcm} + 0.5*v(diff)}}
ESRCN SRCN 0 VALUE={{{vcm} - 0.5*v(diff)}}
RSRCP SRCP CMPP 10k
RSRCN SRCN CMPN 10k
CSRCP CMPP 0 150f
CSRCN CMPN 0 150f

XCMP CMPN CMPP CLK DECA VDDA 0 comparator
XDEC DEC DECA VDDD 0 sg13g2_buf_2

.save v(clk) v(deca) v(cmpp) v(cmpn) v(xcmp.outp) v(xcmp.outn) v(vdda)
.tran {OFFSET_STEP / 2:.3e} {stop:.6e} 0 {OFFSET_STEP:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(deca) v(cmpp) v(cmpn) v(xcmp.outp) v(xcmp.outn) v(vdda)
.endc
.end
"""


def search_point(time, waves, high, plan=None):
    """Offset, hysteresis and turn time of the comparator from its search run.

    Each decision is read at the falling clock edge with the input at the rising edge
    before it. The model decides 1 when cmpp - cmpn + offset < 0, so a test that decides 1
    puts the threshold above its input and one that decides 0 below it, and the offset is
    minus the mean of the two searches' thresholds.
    """
    plan = search_plan() if plan is None else plan
    rising = measure.crossings(time, waves["v(clk)"], high / 2, rising=True)
    falling = measure.crossings(time, waves["v(clk)"], high / 2, rising=False)
    falling = falling[falling > rising[0]] if len(rising) else falling
    count = min(len(rising), len(falling))
    if count < len(plan):
        raise BlockError(f"the comparator run has {count} clock cycles, not {len(plan)}")
    rising, falling = rising[:len(plan)], falling[:len(plan)]
    inputs = np.interp(rising, time, waves["v(cmpp)"] - waves["v(cmpn)"])
    decisions = np.interp(falling, time, waves["v(deca)"]) > high / 2

    for (role, *values), bit in zip(plan, decisions):
        if role == "preset" and bit != (values[0] < 0):
            raise BlockError("a preset decision came out the wrong way, see comparator.log")
    thresholds = []
    for search in (0, 1):
        tests = [(value, bit) for (role, *values), value, bit in zip(plan, inputs, decisions)
                 if role == "test" and values[0] == search]
        under = [value for value, bit in tests if bit]
        over = [value for value, bit in tests if not bit]
        if not under or not over:
            raise BlockError(f"the comparator never changed its decision in search {search + 1}, "
                             "see comparator.log")
        low, high_side = max(under), min(over)
        if abs(high_side - low) > SEARCH_RESOLUTION:
            raise BlockError(f"search {search + 1} left {abs(high_side - low) * 1e6:.1f} uV between its "
                             "closest decisions of either sign, see comparator.log")
        thresholds.append((low + high_side) / 2)

    # turn time, from the clock edge to where the losing output turns back down
    lower = np.minimum(waves["v(xcmp.outp)"], waves["v(xcmp.outn)"])
    spans = []
    for (role, *_), edge, end in zip(plan, rising, falling):
        inside = (time > edge) & (time < end)
        if np.count_nonzero(inside) < 3 or lower[inside].max() < 0.1 * high:
            raise BlockError("the comparator outputs did not rise in a cycle, see comparator.log")
        if role == "turn":
            spans.append(time[inside][np.argmax(lower[inside])] - edge)
    return -float(np.mean(thresholds)), float(thresholds[1] - thresholds[0]), float(np.median(spans))


def comparator_offset(env, folder):
    """Offset, hysteresis and turn time from the two threshold searches."""
    simulate(folder, "comparator", comparator_deck(env))
    names = ["v(clk)", "v(deca)", "v(cmpp)", "v(cmpn)", "v(xcmp.outp)", "v(xcmp.outn)", "v(vdda)"]
    try:
        time, waves = measure.read_wrdata(pathlib.Path(folder) / "comparator.txt", names)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    return search_point(time, waves, float(env["SIGNOFF_VDD"]))


INTEGRATION_INPUT = 0.2e-3
BIAS_POINTS = 17
# PSP thresholds of XMNP and XMNN, the cross-coupled pair at ground, under these names once read
LATCH_THRESHOLDS = ["vth(xmnp)", "vth(xmnn)"]
INTEGRATION_WAVES = ["v(clk)", "v(vdda)", "v(cmpn)", "v(xcmp.tail)", "v(xcmp.xp)", "v(xcmp.outp)",
                     "v(xcmp.outn)"]


def comparator_instance(text, model, gate, ends):
    """Name of a comparator device of model with its gate on gate and its drain and source on
    the two nets of ends, either way round. An extraction renames the devices and may split
    them into fingers, which all have the same threshold."""
    found = [name for name, nodes, cell, _ in subcircuit(text, "comparator")
             if cell == model and len(nodes) == 4 and nodes[1] == gate and {nodes[0], nodes[2]} == set(ends)]
    if not found:
        raise BlockError(f"the comparator has no {model} with its gate on {gate} between {' and '.join(ends)}")
    return found[0]


def latch_vectors(env):
    """The threshold vectors of XMNP and XMNN inside the kit's subcircuit, by their nets."""
    try:
        text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BlockError(f"cannot read the netlist: {error}") from error
    names = [comparator_instance(text, "sg13_lv_nmos", gate, (drain, "VSS"))
             for gate, drain in (("OUTN", "OUTP"), ("OUTP", "OUTN"))]
    return [f"@n.xcmp.{name.lower()}.nsg13_lv_nmos[vth]" for name in names]


def integration_deck(env, thresholds):
    vdd, vddd, vcm = (float(env[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VCM"))
    waves = " ".join(INTEGRATION_WAVES + thresholds)
    return f"""nilshape comparator integration phase at 0.2 mV
{header(env, cells=True)}
VSUPA SUPA 0 {vdd}
RSUPA SUPA VDDA 1
VSUPD VDDD 0 {vddd}

* clocked as in the SAR, high in the first half of each cycle
VCLK CLKIN 0 PULSE(0 {vddd} {PERIOD / 2} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
XBCLK CLK CLKIN VDDD 0 sg13g2_buf_2

* cmpp - cmpn, through the source that CINT2 and the top plates present
VSRCP SRCP 0 {vcm + INTEGRATION_INPUT / 2}
VSRCN SRCN 0 {vcm - INTEGRATION_INPUT / 2}
RSRCP SRCP CMPP 10k
RSRCN SRCN CMPN 10k
CSRCP CMPP 0 150f
CSRCN CMPN 0 150f

XCMP CMPN CMPP CLK DECA VDDA 0 comparator
XDEC DEC DECA VDDD 0 sg13g2_buf_2

.save {waves}
.tran 5p {2 * PERIOD:.6e} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator_integration.txt {waves}
.endc
.end
"""


def integration_window(time, waves, high):
    """Start and end (s) of the integration phase that follows the last rising clock edge.

    It starts at the clock edge and ends when the outputs have risen far enough for
    either cross-coupled NMOS to turn on (output at its own threshold). Up to then the
    cross-coupled PMOS only pass the input pair's current on to the outputs, and from
    then on the latch regenerates.
    """
    rising = measure.crossings(time, waves["v(clk)"], high / 2, rising=True)
    if len(rising) == 0:
        raise BlockError("the integration run has no rising clock edge, see comparator_integration.log")
    edge = rising[-1]
    falling = measure.crossings(time, waves["v(clk)"], high / 2, rising=False)
    falling = falling[falling > edge]
    stop = falling[0] if len(falling) else time[-1]

    drive = np.maximum(waves["v(xcmp.outn)"] - np.abs(waves[LATCH_THRESHOLDS[0]]),
                       waves["v(xcmp.outp)"] - np.abs(waves[LATCH_THRESHOLDS[1]]))
    if np.interp(edge, time, drive) >= 0:
        raise BlockError("the comparator outputs were not reset at the clock edge, see comparator_integration.log")
    inside = np.nonzero((time > edge) & (time < stop) & (drive >= 0))[0]
    if len(inside) == 0:
        raise BlockError("the cross-coupled NMOS never turned on before the clock fell, "
                         "see comparator_integration.log")
    after = inside[0]
    if np.count_nonzero((time > edge) & (time < time[after])) < 3:
        raise BlockError("the integration phase spans fewer than 3 time points, see comparator_integration.log")
    before = after - 1
    end = time[before] + (0 - drive[before]) * (time[after] - time[before]) / (drive[after] - drive[before])
    return float(edge), float(end)


def input_device(path=ROOT / "cells" / "comparator.spice"):
    """Cell and size of XMIP, the input device whose gate is INP and drain XP, from the
    schematic, since an extraction renames it and splits it into fingers."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read the netlist: {error}") from error
    found = [item for item in subcircuit(text, "comparator") if item[0] == "XMIP"]
    if len(found) != 1 or found[0][1][:3] != ["XP", "INP", "TAIL"]:
        raise BlockError("the comparator has no input device XMIP from XP to TAIL with its gate on INP")
    _, _, cell, options = found[0]
    return cell, options


def drain_noise_deck(env, device, points):
    """.noise of the input device's drain current at each bias point (gate, drain, source, bulk)."""
    cell, options = device
    size = " ".join(f"{name}={value}" for name, value in options.items())
    lines = ["nilshape comparator input device drain noise along the integration phase",
             header(env, netlist=False),
             "",
             "* the drain current, sensed through a zero-volt source, as a noiseless voltage",
             "VGATE GATE 0 DC 0 AC 1",
             "VDRAIN HELD 0 DC 0",
             "VSOURCE SOURCE 0 DC 0",
             "VBULK BULK 0 DC 0",
             "VSENSE HELD DRAIN 0",
             "HSENSE SENSE 0 VSENSE 1",
             f"XDUT DRAIN GATE SOURCE BULK {cell} {size}",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for index, (gate, drain, source, bulk) in enumerate(points):
        lines += [f"alter vgate dc={gate:.6e}",
                  f"alter vdrain dc={drain:.6e}",
                  f"alter vsource dc={source:.6e}",
                  f"alter vbulk dc={bulk:.6e}",
                  "noise v(sense) vgate dec 10 1k 1g",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata comparator_drain_noise{index}.txt inoise_spectrum onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_drain_noise(folder, count):
    """Frequency, drain-current density (A/sqrt(Hz), a row a bias point) and gm (S)."""
    folder = pathlib.Path(folder)
    frequency, densities, transconductances = None, [], []
    for index in range(count):
        name = f"comparator_drain_noise{index}.txt"
        try:
            points, columns = measure.read_wrdata(folder / name, ["inoise_spectrum", "onoise_spectrum"])
        except measure.MeasureError as error:
            raise BlockError(str(error)) from error
        output, referred = columns["onoise_spectrum"], columns["inoise_spectrum"]
        if len(points) < 10 or np.any(np.diff(points) <= 0) or np.any(output <= 0) or np.any(referred <= 0):
            raise BlockError(f"{name} holds no usable drain noise spectrum")
        if frequency is None:
            frequency = points
        elif points.shape != frequency.shape or np.any(points != frequency):
            raise BlockError(f"{name} was swept over other frequencies than the first bias point")
        densities.append(output)
        # gm from the bottom of the sweep, below every device capacitance
        transconductances.append(output[0] / referred[0])
    return frequency, np.array(densities), np.array(transconductances)


def comparator_noise(env, folder):
    """Input-referred noise (V rms) of one decision from the input pair over its
    integration phase, and the figures it rests on."""
    folder = pathlib.Path(folder)
    thresholds = latch_vectors(env)
    simulate(folder, "comparator_integration", integration_deck(env, thresholds))
    try:
        time, waves = measure.read_wrdata(folder / "comparator_integration.txt", INTEGRATION_WAVES + thresholds)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    waves.update({key: waves.pop(vector) for key, vector in zip(LATCH_THRESHOLDS, thresholds)})
    start, end = integration_window(time, waves, float(env["SIGNOFF_VDDD"]))

    times = np.linspace(start, end, BIAS_POINTS)
    terminals = ("v(cmpn)", "v(xcmp.xp)", "v(xcmp.tail)", "v(vdda)")
    points = list(zip(*(np.interp(times, time, waves[name]) for name in terminals)))
    simulate(folder, "comparator_drain_noise", drain_noise_deck(env, input_device(), points))
    if re.search(r"using klu", (folder / "comparator_drain_noise.log").read_text(), re.I):
        raise BlockError("the drain noise ran on KLU, which breaks .noise, see comparator_drain_noise.log")
    frequency, density, transconductance = read_drain_noise(folder, BIAS_POINTS)
    return integration_figures(times, frequency, density, transconductance, float(env["SIGNOFF_TEMP"]))


def integration_figures(times, frequency, density, transconductance, temperature):
    """Input-referred noise (V rms) of one decision, with the window, the integral of gm,
    the time-averaged white drain noise and its gamma."""
    try:
        variance = noise.integration_variance(times, frequency, density, transconductance)
    except ValueError as error:
        raise BlockError(f"{error}, see comparator_drain_noise.log") from error
    window = times[-1] - times[0]
    gm_integral = float(np.trapezoid(transconductance, times))
    white = float(np.trapezoid(density[:, -1] ** 2, times))
    gamma = white / (4 * noise.kt(temperature) * gm_integral)

    # the kit's device must make its channel noise here
    if not 0.25 < gamma < 4:
        raise BlockError(f"the input device makes a drain noise of gamma = {gamma:.3g} over the window, "
                         "see comparator_drain_noise.log")
    details = {"window": window, "gm_integral": gm_integral, "drain_noise": math.sqrt(white / window),
               "gamma": gamma}
    return math.sqrt(variance), details


# track phase

# Differential levels over the -1 dBFS tone's range. Each side's switches see their own
# level, VCM plus or minus half of it.
TRACK_LEVELS = tuple(np.round(np.linspace(-0.891, 0.891, 17), 6).tolist())
# Far below the track's own pole, so the phase gives the lag's low-frequency limit.
TRACK_FREQUENCY = 100e3
# .ac amplitude of each side's source
TRACK_AMPLITUDE = 0.5
# The charge must be carried by the DAC array alone.
TRACK_CAPACITANCE_TOLERANCE = 0.03


def track_circuit(env, source_p, source_n):
    """Both DAC halves and the top-plate switches in track, each input from its source behind
    50 ohm as on the bench, with the current into each top plate sensed by VTOPP and VTOPN."""
    vdd, vddd, vref, vcm = (float(env[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VREF",
                                                          "SIGNOFF_VCM"))
    moves = " ".join(["LOW"] * 21)
    levels = {"tgp": 0, "tgn": vdd, "close": 0, "driveb": vdd, "drive": 0}
    nodeset = " ".join(f"v(xdac{side}.{node})={level}" for side in "pn" for node, level in levels.items())
    return f"""{header(env)}
VSUPA VDDA 0 {vdd}
VSUPREF VREF 0 {vref}
VSUPCM VCM 0 {vcm}
VTRACK TRACK 0 {vddd}
VTOPRST TOPRST 0 {vddd}
VLOW LOW 0 0

* During track every UP and DN is low. The top-plate switches' current into each top plate
* is sensed, because that is the charge the plate keeps at the sampling edge.
VSRCP SRCP 0 {source_p}
VSRCN SRCN 0 {source_n}
RSRCP SRCP VINP 50
RSRCN SRCN VINN 50
XDACP TOPP VINP VREF TRACK {moves} VDDA 0 cdac
XDACN TOPN VINN VREF TRACK {moves} VDDA 0 cdac
VTOPP SWITCHP TOPP 0
VTOPN SWITCHN TOPN 0
XTOP SWITCHP SWITCHN VCM TOPRST VDDA 0 topsw

* Without a start on the track state, Newton loses its way in the loop of the input gates'
* sequencing and every operating point falls back on gmin stepping, at nine times the iterations.
.nodeset {nodeset}"""


def track_deck(env, levels=TRACK_LEVELS, frequency=TRACK_FREQUENCY):
    """An operating point and one .ac point of the track circuit at each differential level."""
    vcm = float(env["SIGNOFF_VCM"])
    steps = []
    for index, level in enumerate(levels):
        steps += [f"alter vsrcp dc={vcm + level / 2:.6f}",
                  f"alter vsrcn dc={vcm - level / 2:.6f}",
                  f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                  "let preal = real(i(vtopp))",
                  "let pimag = imag(i(vtopp))",
                  "let nreal = real(i(vtopn))",
                  "let nimag = imag(i(vtopn))",
                  f'echo "track {index} {level:.6f} $&preal $&pimag $&nreal $&nimag"']
    newline = "\n"
    circuit = track_circuit(env, f"DC {vcm} AC {TRACK_AMPLITUDE}", f"DC {vcm} AC {TRACK_AMPLITUDE} 180")
    return f"""nilshape track phase, charge into the top plates against the input at each level
{circuit}

.control
{newline.join(steps)}
.endc
.end
"""


def track_currents(text, levels=TRACK_LEVELS):
    """.ac currents into TOPP and TOPN at each level, from the track run's printed lines."""
    rows = [line.split() for line in text.splitlines() if line.startswith("track ")]
    if len(rows) != len(levels):
        raise BlockError(f"the track run printed {len(rows)} levels, not {len(levels)}, see track.log")
    currents = []
    for number, (row, level) in enumerate(zip(rows, levels)):
        try:
            if len(row) != 7 or int(row[1]) != number or abs(float(row[2]) - level) > 1e-6:
                raise ValueError
            values = [float(value) for value in row[3:]]
        except ValueError as error:
            raise BlockError(f"unreadable track line: {' '.join(row)}") from error
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"the track run gave a value that is not finite: {' '.join(row)}")
        currents.append((complex(values[0], values[1]), complex(values[2], values[3])))
    return np.array(currents)


def track_lag(currents, frequency=TRACK_FREQUENCY, amplitude=TRACK_AMPLITUDE):
    """Lag (s) of each top plate's charge behind its source, and the capacitance (F) that
    carries it, from the .ac currents (one row a level, columns P and N).

    A charge C v / (1 + j w tau) gives a current whose real part over w times its imaginary
    part is tau. The P plate's charge falls as its source rises, and the N source has the
    opposite phase.
    """
    currents = np.asarray(currents, dtype=complex)
    if currents.ndim != 2 or currents.shape[1] != 2 or len(currents) == 0:
        raise BlockError("the track run needs a P and an N current at each level")
    if not (np.all(currents[:, 0].imag < 0) and np.all(currents[:, 1].imag > 0)):
        raise BlockError("a top plate's charge does not follow its own input, see track.log")
    omega = 2 * math.pi * frequency
    lag = currents.real / (omega * currents.imag)
    capacitance = np.abs(currents.imag) * (1 + (omega * lag) ** 2) / (omega * amplitude)
    if np.any(lag <= 0) or np.any(omega * lag > 0.1):
        raise BlockError(f"the track run gave lags of {lag.min():.3g} to {lag.max():.3g} s, see track.log")
    return lag, capacitance


def track_lags(env, folder, array_capacitance):
    """Levels (V) and the lag (s) of the P and the N side at each, from the track run.

    Each side must carry the charge of the DAC array, array_capacitance (F), within
    TRACK_CAPACITANCE_TOLERANCE.
    """
    lag, capacitance = track_lag(track_currents(simulate(folder, "track", track_deck(env))))
    check_track_capacitance(capacitance, array_capacitance)
    return TRACK_LEVELS, tuple(lag[:, 0].tolist()), tuple(lag[:, 1].tolist())


def check_track_capacitance(capacitance, array_capacitance):
    share = np.asarray(capacitance) / array_capacitance
    if np.any(np.abs(share - 1) > TRACK_CAPACITANCE_TOLERANCE):
        raise BlockError(f"the track run's charge comes from {share.min():.3f} to {share.max():.3f} "
                         "times the DAC array, see track.log")


# all of them

def parameters(env, folder, static_table=None, static_corner=None):
    """Every block run at this corner, and the model's parameters from them.

    static_corner names the rows of the static-error table to read where they are not this
    corner's own, for a corner that the table does not hold.
    """
    folder = pathlib.Path(folder)
    corner = where = env["SIGNOFF_CORNER"]
    static_corner = static_corner or corner

    # parallel fingers of the extraction as one instance each, where no mismatch is drawn
    try:
        env = dict(env, SIGNOFF_NETLIST=str(corner_netlist(env, folder)))
    except NetlistError as error:
        raise BlockError(str(error)) from error

    table = pathlib.Path(static_table) if static_table else static.TABLE
    try:
        static_input, static_error = static.read(table, static_corner)
    except static.StaticError as error:
        raise BlockError(str(error)) from error

    caps = netlist_capacitors(env, folder)
    array = caps["unit_capacitance"] * (sum(caps["fall_units"]) + sum(caps["rise_units"]) + caps["dummy_units"])
    track_input, track_lag_p, track_lag_n = track_lags(env, folder, array)
    a1, a2 = coefficients(env, folder)
    k = divider(env, folder)
    gain, amp_offset = amp_gain(env, folder)
    swing_residue, swing_output, linear_low, linear_high = amp_swing(env, folder, gain)
    side_low, side_high, side_above_supply = side_limits(env, folder)
    frequency, density = amp_noise(env, folder)
    offset, hysteresis, turn = comparator_offset(env, folder)
    sigma, integration = comparator_noise(env, folder)

    # CINT2 in series with the comparator-side parasitic, CINT2 (1 - k), also loads the top plate
    top_parasitic = caps["top_wire"] + caps["cint2"] * (1 - k)
    netlist = f"netlist capacitors, capacitance.log, {where}"
    values = dict(
        corner=corner, temperature=float(env["SIGNOFF_TEMP"]), vref=float(env["SIGNOFF_VREF"]),
        vcm=float(env["SIGNOFF_VCM"]),
        unit_capacitance=caps["unit_capacitance"], unit_area=caps["unit_area"],
        fall_units=caps["fall_units"], rise_units=caps["rise_units"], dummy_units=caps["dummy_units"],
        top_parasitic=top_parasitic, gain=gain, amp_offset=amp_offset,
        amp_window=amp_cycles() * PERIOD,
        amp_noise_frequency=tuple(frequency.tolist()), amp_noise_density=tuple(density.tolist()),
        amp_swing_residue=swing_residue, amp_swing_output=swing_output,
        amp_linear_low=linear_low, amp_linear_high=linear_high, side_low=side_low, side_high=side_high,
        a1=a1, a2=a2, k=k, cres=caps["cres"], cint1=caps["cint1"], cint2=caps["cint2"],
        comparator_offset=offset, comparator_noise=sigma,
        static_input=static_input, static_error=static_error,
        track_input=track_input, track_lag_p=track_lag_p, track_lag_n=track_lag_n)
    sources = {
        "temperature": f"corner {where}", "vref": f"corner {where}", "vcm": f"corner {where}",
        "unit_capacitance": netlist, "unit_area": "netlist capacitors (cdac unit shape)",
        "fall_units": "netlist capacitors (cdac)", "rise_units": "netlist capacitors (cdac)",
        "dummy_units": "netlist capacitors (cdac)",
        "top_parasitic": f"netlist capacitors (cdac, nilshape) and divider.log, {where}",
        "gain": f"amp_gain.log, {where}", "amp_offset": f"amp_gain.log, {where}",
        "amp_window": "rtl/nilshape_ctrl.sv AMP_CYCLES",
        "amp_noise_frequency": f"amp_noise.log, {where}",
        "amp_noise_density": f"amp_noise.log, {where} (estimate from .noise)",
        "amp_swing_residue": f"amp_swing.log, {where}", "amp_swing_output": f"amp_swing.log, {where}",
        "amp_linear_low": f"amp_swing.log and amp_gain.log, {where}",
        "amp_linear_high": f"amp_swing.log and amp_gain.log, {where}",
        "side_low": f"side.log, {where}", "side_high": f"side.log, {where}",
        "a1": f"coefficients.log, {where}", "a2": f"coefficients.log, {where}",
        "k": f"divider.log, {where}",
        "cres": netlist, "cint1": netlist, "cint2": netlist,
        "comparator_offset": f"comparator.log, {where}",
        "comparator_noise": f"comparator_integration.log and comparator_drain_noise.log, {where} "
                            "(estimate from .noise)",
        "static_input": f"{table.name}, {static_corner}", "static_error": f"{table.name}, {static_corner}",
        "track_input": "model/blocks.py TRACK_LEVELS",
        "track_lag_p": f"track.log, {where} (.ac at {TRACK_FREQUENCY / 1e3:g} kHz)",
        "track_lag_n": f"track.log, {where} (.ac at {TRACK_FREQUENCY / 1e3:g} kHz)",
    }
    params = loop.Parameters(**values, sources=sources)
    extras = {"comparator_hysteresis": hysteresis, "comparator_turn": turn, "side_above_supply": side_above_supply}
    extras.update({f"comparator_{name}": value for name, value in integration.items()})
    extras["sources"] = {
        "comparator_window": f"comparator_integration.log, {where}",
        "comparator_gm_integral": f"comparator_drain_noise.log and comparator_integration.log, {where}",
        "comparator_drain_noise": f"comparator_drain_noise.log and comparator_integration.log, {where} "
                                  "(.noise)",
    }
    return params, extras
