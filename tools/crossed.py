"""Block benches at the crossed corners and under mismatch, written to doc/crossed_corners.md."""

import argparse
import concurrent.futures
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import figures  # noqa: E402

CONFIG = "tools/crossed.toml"
OUT = pathlib.Path("build/crossed")
DOC = ROOT / "doc" / "crossed_corners.md"

CROSSINGS = [
    ("ss_hot", "ss", "wcs", 1.08, 105),
    ("ff_cold", "ff", "bcs", 1.32, -40),
    ("ss_bcs_cold", "ss", "bcs", 1.08, -40),
    ("ff_wcs_hot", "ff", "wcs", 1.32, 105),
]
CORNERS = [name for name, *_ in CROSSINGS]
SAMPLES = 20

# figure, unit, scale, worse when higher (None: show the spread)
FIGURES = {
    "amp_gain": [("gain", "V/V", 1, None), ("gain_pos", "V/V", 1, None), ("gain_neg", "V/V", 1, None),
                 ("out_cm", "V", 1, None)],
    "amp_cm_loop": [("phase_margin", "deg", 1, False), ("unity_gain_freq", "MHz", 1e-6, None),
                    ("dc_loop_gain_db", "dB", 1, None)],
    "bias_startup": [("startup_time", "us", 1, True), ("startup_fast", "us", 1, True), ("startup_slow", "us", 1, True),
                     ("bias_current_fast_ua", "uA", 1, None), ("bias_current_slow_ua", "uA", 1, None)],
    "comparator": [("delay", "ns", 1, True), ("wrong_decisions", "", 1, True), ("energy", "fJ", 1, None),
                   ("kickback", "mV", 1, True)],
    "dac_settle": [("settle_time", "ns", 1, True), ("switch_delay", "ns", 1, True), ("settle_time_fine", "ns", 1, True),
                   ("move_ratio", "", 1, None), ("track_settle", "ns", 1, True), ("sample_error", "uV", 1, None),
                   ("injection_cm", "mV", 1, None), ("injection_diff", "uV", 1, None), ("c_unit", "fF", 1, None)],
}
BENCHES = list(FIGURES)

# rows of signoff/nilshape.toml that each bench serves
ROWS = {"amp_gain": ["amp_gain"], "amp_cm_loop": ["amp_cm_phase_margin"], "bias_startup": ["bias_startup"],
        "adc": ["ramp_error", "model_agreement"]}

# the whole converter at the fast cold and slow hot crossings, where the loop gain is highest
# and lowest, each as its own bench of tools/crossed.toml
ADC_CORNERS = ["ff_cold", "ss_hot"]
ADC_BENCHES = {corner: f"adc_{corner}" for corner in ADC_CORNERS}
RAMP_LIMIT = 4
AGREEMENT_LIMIT = 1
ADC_FIGURES = [("ramp_error", "LSB", 1, True), ("mean_error", "LSB", 1, None), ("model_rms_error", "LSB", 1, True),
               ("model_one_step_error", "LSB", 1, True), ("loop_gain", "", 1, None), ("analog_power", "uW", 1, None),
               ("cpu_seconds", "s", 1, None)]

# design targets with no row of their own
COMPARATOR_DELAY_NS = 12
DAC_SETTLE_NS = 14

# mismatch runs: bench, figure, corners, row
MISMATCH = [
    ("amp_gain", "gain", ["ss_hot", "ff_cold"], "amp_gain_mismatch"),
    ("bias_startup", "startup_time", ["tt", "ss_cold"], "bias_startup_mismatch"),
]


class Call:
    """One signoff sim call and what it printed, kept in sim.log of its run folder."""

    def __init__(self, benches, corner, samples, out, text, code, cpu_seconds):
        self.benches, self.corner, self.samples, self.out = benches, corner, samples, out
        self.text, self.code, self.cpu_seconds = text, code, cpu_seconds
        self.groups, self.rows = figures.read_summary(text)

    @classmethod
    def run(cls, benches, corner, samples, jobs, out):
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", str(samples),
                   "-j", str(jobs), "--out", str(out)]
        print(" ".join(command), flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            code, text = done.returncode, done.stdout + done.stderr
        except OSError as error:
            code, text = None, f"signoff sim could not start: {error}\n"
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(text, end="", flush=True)
        (ROOT / out).mkdir(parents=True, exist_ok=True)
        (ROOT / out / "sim.log").write_text(f"exit {code}, {cpu_seconds:.1f} CPU seconds\n{text}")
        return cls(benches, corner, samples, out, text, code, cpu_seconds)

    @classmethod
    def load(cls, benches, corner, samples, out):
        """The call as the last run left it, to write the table again."""
        try:
            first, _, text = (ROOT / out / "sim.log").read_text().partition("\n")
            code, cpu = first.removeprefix("exit ").split(", ")
            return cls(benches, corner, samples, out, text, code, float(cpu.split()[0]))
        except (OSError, ValueError):
            return cls(benches, corner, samples, out, f"no readable {out}/sim.log\n", None, 0.0)

    def fault(self, bench, sampled):
        """Why the runs of bench in this call gave no figures, or ""."""
        key = (bench, self.corner, sampled)
        if key not in self.groups:
            last = self.text.strip().splitlines()[-1:] or ["nothing"]
            return f"signoff sim (exit {self.code}) printed no result for it, ending with: {last[0]}"
        return self.groups[key]


# cells of the tables

def number(value):
    return f"{value:.4g}"


def failed(reason):
    return f"FAIL ({reason.replace('|', '/')})"


def plain_figure(call, bench, name, scale, higher_is_worse):
    """A figure of one plain run as table text, and the values behind it."""
    fault = call.fault(bench, False)
    if fault:
        return failed(f"run failed: {fault}"), None
    try:
        values = figures.values_of(figures.read_log(figures.run_folder(ROOT / call.out, bench, call.corner) / "run.log"), name)
    except figures.FigureError as error:
        return failed(str(error)), None
    values = [value * scale for value in values]
    if higher_is_worse is not None:
        return number(figures.worst(values, higher_is_worse)), values
    low, high = min(values), max(values)
    return (number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"), values


def row_verdict(call, row):
    if row not in call.rows:
        return failed(f"signoff sim gave no verdict on row {row}")
    status, detail = call.rows[row]
    return status if status.startswith(("met", "missed")) else failed(f"{status}: {detail}")


def target_verdict(worst_value, limit):
    if worst_value is None:
        return failed("no figure")
    return "met" if worst_value <= limit else "missed"


# the document

def corner_section(calls):
    lines = ["## Block benches at the crossings", ""]
    for bench in BENCHES:
        lines += [f"### {bench}", "", "| Figure | Unit | " + " | ".join(CORNERS) + " |",
                  "|---|---|" + "---|" * len(CORNERS)]
        picked = {}
        for name, unit, scale, higher_is_worse in FIGURES[bench]:
            cells, repeated = [], False
            for corner in CORNERS:
                text, values = plain_figure(calls[corner], bench, name, scale, higher_is_worse)
                cells.append(text)
                repeated = repeated or bool(values and len(values) > 1)
                if higher_is_worse:
                    picked[(name, corner)] = None if values is None else figures.worst(values, True)
            label = name + ", worst" * (repeated and higher_is_worse is not None)
            lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
        for row in ROWS.get(bench, []):
            lines.append(f"| row {row} (signoff) | | " + " | ".join(row_verdict(calls[corner], row) for corner in CORNERS) + " |")
        if bench == "comparator":
            verdicts = [target_verdict(picked[("delay", corner)], COMPARATOR_DELAY_NS) for corner in CORNERS]
            lines.append(f"| delay within {COMPARATOR_DELAY_NS} ns | | " + " | ".join(verdicts) + " |")
        if bench == "dac_settle":
            verdicts = []
            for corner in CORNERS:
                settle, delay = picked[("settle_time", corner)], picked[("switch_delay", corner)]
                budget = None if delay is None else DAC_SETTLE_NS - delay
                verdicts.append(target_verdict(settle, budget) if budget is not None else failed("no switch_delay"))
            lines.append(f"| settle_time within {DAC_SETTLE_NS} ns less switch_delay | | " + " | ".join(verdicts) + " |")
        lines.append("")
    return lines


def converter_section(calls):
    lines = ["## Whole converter at two crossings", "",
             "The adc bench (reset, then the 8 LSB ramp over 20 conversions on transistors, and the model on the "
             "same ramp from its own block runs) at the crossings with the highest and the lowest loop gain, as the "
             "benches adc_ff_cold and adc_ss_hot of tools/crossed.toml. The static-error table holds the locked "
             "corners only, so the model reads the rows of ff_hot at ff_cold and those of ss_cold at ss_hot, "
             "which share the crossing's process, supply and passives. The ramp and the model's agreement are "
             f"held to the limits of the rows ramp_error ({RAMP_LIMIT} LSB) and model_agreement "
             f"({AGREEMENT_LIMIT} LSB rms), which signoff does not judge under these bench names.", "",
             "| Figure | Unit | " + " | ".join(ADC_CORNERS) + " |", "|---|---|" + "---|" * len(ADC_CORNERS)]
    picked = {}
    for name, unit, scale, higher_is_worse in ADC_FIGURES:
        cells = []
        for corner in ADC_CORNERS:
            text, values = plain_figure(calls[corner], ADC_BENCHES[corner], name, scale, higher_is_worse)
            cells.append(text)
            picked[(name, corner)] = None if values is None else max(values)
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    for name, limit in (("ramp_error", RAMP_LIMIT), ("model_rms_error", AGREEMENT_LIMIT)):
        verdicts = [target_verdict(picked[(name, corner)], limit) for corner in ADC_CORNERS]
        lines.append(f"| {name} within {limit} | | " + " | ".join(verdicts) + " |")
    return lines + [""]


def mismatch_section(sampled):
    lines = ["## Mismatch", "",
             "The amplifier gain is sampled at ss_hot and ff_cold, and every sample must hold the row "
             "amp_gain_mismatch (12 to 24). Bias start-up is sampled at tt, as CI does for the row "
             "bias_startup_mismatch, and again at ss_cold, and every sample must start within 10 us. "
             f"Each entry is {SAMPLES} fixed-seed samples (seeds 1 to {SAMPLES}) at one corner, and for start-up "
             "time the greatest is the worst sample. The CPU time is that of the whole signoff sim call, which "
             "also runs the bench once without mismatch.", "",
             "| Bench | Corner | Figure | Least (sample) | Greatest (sample) | Row (signoff) | CPU seconds |",
             "|---|---|---|---|---|---|---|"]
    broken = False
    for (bench, name, corner, row), call in sampled.items():
        fault = call.fault(bench, True)
        per_sample = {}
        if not fault:
            try:
                for sample in range(1, SAMPLES + 1):
                    folder = figures.run_folder(ROOT / call.out, bench, corner, sample)
                    per_sample[sample] = figures.values_of(figures.read_log(folder / "run.log"), name)
            except figures.FigureError as error:
                fault = f"sample {sample}: {error}"
        if fault:
            broken = True
            cells = [failed(fault), "FAIL"]
        else:
            cells = []
            for higher in (False, True):
                ends = {sample: figures.worst(values, higher) for sample, values in per_sample.items()}
                sample, value = figures.worst_sample(ends, higher)
                cells.append(f"{number(value)} ({sample})")
        lines.append(f"| {bench} | {corner} | {name} | " + " | ".join(cells)
                     + f" | {row_verdict(call, row)} | {call.cpu_seconds:.0f} |")
    return lines, broken


def netlists(calls):
    said = {line for call in calls for line in call.text.splitlines() if line.startswith("Not a sign-off.")}
    kinds = sorted({line.split(";")[0].removeprefix("Not a sign-off. ") for line in said})
    return "; ".join(kinds) or "not stated by signoff sim"


def document(calls, sampled, converters, state):
    corner_rows = [f"| {name} | {process} | {passives} | {vdd} | {temp} |" for name, process, passives, vdd, temp in CROSSINGS]
    lines = [
        "# Crossed corners",
        "",
        f"Generated by `make crossed` (tools/crossed.py) from {state}. Do not edit by hand.",
        "",
        "The locked corners pair slow transistors with the cold, low-supply end and fast transistors with the "
        "hot, high-supply end, each with passives of the same sense. The specification's ranges also allow the "
        "crossings below, so every block bench is run once at each of them. The logic supply follows vdd, and "
        "vref (1.0 V) and vcm (0.5 V) stay put. The corners live in tools/crossed.toml, which includes "
        "signoff/nilshape.toml, so CI never runs them.",
        "",
        "| Corner | Transistors | Passives (res, cap, hbt) | vdd (V) | Temperature (C) |",
        "|---|---|---|---|---|",
        *corner_rows,
        "",
        f"Netlists, as signoff sim states them: {netlists(list(calls.values()) + list(sampled.values()))}. "
        "amp_core has its layout key in signoff/nilshape.toml, so it is simulated from its extraction, and "
        "signoff's 'met on the schematic' means that another block of the bench is on its schematic. "
        "Each run's deck and log are in build/crossed/CORNER/spec/ and build/crossed/mismatch_BENCH_CORNER/spec/.",
        "",
        "A figure printed more than once (the gain of each sign, the delay of each decision) shows its worst value "
        "where a worst is defined, and else its spread. A check that could not run reads FAIL with the reason. "
        "The rows are judged by signoff, and the comparator and DAC lines hold the figures to the design targets "
        f"of {COMPARATOR_DELAY_NS} ns for a 0.2 mV decision and {DAC_SETTLE_NS} ns, less the edge-to-switch delay, "
        "for settling to 0.25 LSB.",
        "",
    ]
    lines += corner_section(calls)
    lines += converter_section(converters)
    mismatch, broken = mismatch_section(sampled)
    lines += mismatch
    return "\n".join(lines) + "\n", broken


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="write the table from the last runs")
    args = parser.parse_args()

    def call(benches, corner, samples, out):
        if args.table_only:
            return Call.load(benches, corner, samples, out)
        return Call.run(benches, corner, samples, args.jobs, out)

    # The circuits are read when the runs start, so their state is taken then.
    if not args.table_only:
        figures.record_state(ROOT / OUT, ROOT)
    state = figures.recorded_state(ROOT / OUT)

    # the two whole-converter runs side by side, each with the block runs beside it
    with concurrent.futures.ThreadPoolExecutor(len(ADC_CORNERS)) as pool:
        runs = {corner: pool.submit(call, [ADC_BENCHES[corner]], corner, 0, OUT / ADC_BENCHES[corner])
                for corner in ADC_CORNERS}
        converters = {corner: run.result() for corner, run in runs.items()}
    calls = {corner: call(BENCHES, corner, 0, OUT / corner) for corner in CORNERS}
    sampled = {(bench, name, corner, row): call([bench], corner, SAMPLES, OUT / f"mismatch_{bench}_{corner}")
               for bench, name, corners, row in MISMATCH for corner in corners}

    text, broken = document(calls, sampled, converters, state)
    DOC.write_text(text)
    print(f"crossed: wrote {DOC.relative_to(ROOT)}")

    broken = broken or "FAIL (" in text
    if broken:
        sys.exit("crossed: a bench failed to run, see the FAIL entries in the table")


if __name__ == "__main__":
    main()
