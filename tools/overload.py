"""Overload runs of the whole converter, written to doc/overload_recovery.md."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.overload import (CONVERSIONS, FIRST_JUDGED, OVERLOAD, OVERLOAD_CONVERSIONS,  # noqa: E402
                              RECOVERY_LIMIT, UNITS)
from tools import figures  # noqa: E402

POSITIVE = "overload"
NEGATIVE = "overload_negative"
FULL_SCALE = "overload_full_scale"
# the ramp that follows the overload of overload_full_scale starts here (V), as its --back gives it
FULL_SCALE_BACK = 0.9
# that level's distance below the top code, in LSB of the 1.0 V bench reference
FULL_SCALE_MARGIN = UNITS - 1 - (UNITS / 2 - 0.5 + FULL_SCALE_BACK * UNITS / 2.0)
CORNERS = ["tt", "ss_cold", "ff_hot"]
CASES = [*[(POSITIVE, corner, f"+{OVERLOAD}") for corner in CORNERS], (NEGATIVE, "tt", f"-{OVERLOAD}"),
         *[(FULL_SCALE, corner, f"+{OVERLOAD} then +{FULL_SCALE_BACK}") for corner in CORNERS]]
DOC = ROOT / "doc" / "overload_recovery.md"
CONVERSION_LINE = re.compile(r"^conversion\s+(\d+): input\s+(-?\d+\.\d+), code\s+(\d+), model\s+(\d+), "
                             r"model without rule\s+(\d+), held ([01])$")
# figure, label and format
COLUMNS = [("recovery_error", f"Largest code error from conversion {FIRST_JUDGED} after the return (LSB)", "{:.2f}"),
           ("model_recovery_error", "The same, model with the rule (LSB)", "{:.2f}"),
           ("model_without_rule_recovery_error", "The same, model without the rule (LSB)", "{:.2f}"),
           ("model_rms_error", "Model with the rule against transistor codes after the return (LSB rms)", "{:.2f}"),
           ("model_without_rule_rms_error", "The same, model without the rule (LSB rms)", "{:.2f}"),
           ("held_frames", "Conversions with the loop filter held", "{:.0f}"),
           ("rule_mismatches", "Conversions held otherwise than the rule asks", "{:.0f}"),
           ("cres_peak_mv", "Largest CRES difference (mV)", "{:.0f}"),
           ("x1_peak_mv", "Largest CINT1 difference (mV)", "{:.0f}"),
           ("x2_peak_mv", "Largest CINT2 difference (mV)", "{:.0f}"),
           ("comparator_side_low", "Lowest comparator-side node (V)", "{:.3f}"),
           ("comparator_side_high", "Highest comparator-side node (V)", "{:.3f}"),
           ("comparator_above_supply_mv", "Comparator input above VDDA, most (mV)", "{:.0f}"),
           ("comparator_above_supply_ns", "Comparator input above VDDA, longest stretch (ns)", "{:.0f}"),
           ("cpu_seconds", "CPU time of the run (s)", "{:.0f}")]


def read_conversions(path):
    """[(input, code, model, model without rule, held)] of a run's log, which must all be there."""
    return [(float(match[2]), int(match[3]), int(match[4]), int(match[5]), match[6] == "1")
            for match in figures.conversion_lines(path, CONVERSION_LINE, CONVERSIONS)]


def case_cells(log, fault):
    """Figure cells of one run, whether any failed, and whether its recovery stayed within the limit."""
    if fault:
        return [f"FAIL ({fault.replace('|', '/')})"] * len(COLUMNS), True, False
    try:
        printed = figures.read_log(log)
    except figures.FigureError as error:
        return [f"FAIL ({error})"] * len(COLUMNS), True, False
    cells, broken, recovered = [], False, False
    for name, _, form in COLUMNS:
        try:
            value = figures.single(printed, name)
            cells.append(form.format(value))
            if name == "recovery_error":
                recovered = value <= RECOVERY_LIMIT
        except figures.FigureError as error:
            cells.append(f"FAIL ({error})")
            broken = True
    return cells, broken, recovered


def code_table(rows):
    lines = ["| Conversion | Input (code) | Code | Model | Model without the rule | Held |",
             "|---|---|---|---|---|---|"]
    for number, (value, code, model, free, held) in enumerate(rows, start=1):
        lines.append(f"| {number} | {value:.2f} | {code} | {model} | {free} | {'yes' if held else ''} |")
    return lines


def cases_section(cases, folders, groups):
    """Figure rows, code sections, whether anything failed, and each case that did not recover
    or whose run failed, with True where the run failed."""
    results, sections, broken, missed = [], [], False, []
    for bench, corner, level in cases:
        run = folders[bench]
        fault = groups.get((bench, corner, False), f"signoff sim printed no result for {bench} at {corner}")
        log = figures.run_folder(run, bench, corner) / "command.log"
        cells, failed, within = case_cells(log, fault)
        results.append(cells)
        broken = broken or failed or not within
        if failed:
            missed.append((f"{level} V at {corner}", True))
        elif not within:
            missed.append((f"{level} V at {corner}", False))
        sections += [f"### {level} V at {corner}", "",
                     f"The run is in {figures.run_folder(run, bench, corner)}.", ""]
        try:
            if fault:
                raise figures.FigureError(f"the run failed: {fault}")
            sections += code_table(read_conversions(log))
        except figures.FigureError as error:
            sections.append(f"FAIL ({error})")
            broken = True
        sections.append("")
    rows = [[label] + [cells[index] for cells in results] for index, (_, label, _) in enumerate(COLUMNS)]
    return rows, sections, broken, missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("positive", type=pathlib.Path, help=f"the --out folder of the signoff sim call of {POSITIVE}")
    parser.add_argument("negative", type=pathlib.Path, help=f"the --out folder of the signoff sim call of {NEGATIVE}")
    parser.add_argument("full_scale", type=pathlib.Path,
                        help=f"the --out folder of the signoff sim call of {FULL_SCALE}")
    parser.add_argument("--before", type=pathlib.Path,
                        help=f"the --out folder of a {POSITIVE} run at tt made before the logic held the loop filter")
    parser.add_argument("--record", action="store_true", help="note the state of the tree before the runs start")
    args = parser.parse_args()

    if args.record:
        folders = {args.positive.parent, args.negative.parent, args.full_scale.parent}
        for folder in folders | ({args.before.parent} if args.before else set()):
            figures.record_state(folder, ROOT)
        return
    state = figures.recorded_state(args.positive.parent)

    groups, netlists = figures.summaries([args.positive, args.negative, args.full_scale], "overload")
    folders = {POSITIVE: args.positive, NEGATIVE: args.negative, FULL_SCALE: args.full_scale}
    rows, sections, broken, missed = cases_section(CASES, folders, groups)
    failed = [case for case, run_failed in missed if run_failed]
    short = [case for case, run_failed in missed if not run_failed]
    held = ""
    if short:
        held += (f"The recovery misses the limit at {' and '.join(short)}, and doc/notes/overload.md "
                 "gives the cause. ")
    if failed:
        held += f"The run at {' and '.join(failed)} failed, and the table gives its error. "
    if not missed:
        held = "The recovery holds in every case. "
    header = ["Figure"] + [f"{level} V, {corner}" for _, corner, level in CASES]

    before = []
    if args.before:
        before_groups, _ = figures.summaries([args.before], "overload")
        before_rows, before_sections, _, _ = cases_section([(POSITIVE, "tt", f"+{OVERLOAD}")],
                                                           {POSITIVE: args.before}, before_groups)
        before = [
            "## Before the rule",
            "",
            f"The same bench was run at tt with the logic of {figures.recorded_state(args.before.parent)}, "
            "which has no overload rule. The loop filter then carries the overload into the conversions "
            "after the return.",
            "",
            *figures.table(["Figure", f"+{OVERLOAD} V, tt"], before_rows),
            "",
            *before_sections[2:],
        ]

    lines = [
        "# Overload recovery",
        "",
        f"Generated by `make overload` (tools/overload.py) from {state}. Do not edit by hand.",
        "",
        "An input beyond full scale drives the SAR to code 0 or 1055 and leaves a residue far larger than "
        "the redundancy. The logic therefore holds the loop filter whenever the SAR code is 0 or 1055, "
        "which an input within the last LSB of full scale also gives. LFRST, RESRST and AMPEN stay high "
        "and INT1 and INT2 low from cycle 24 of that conversion to cycle 24 of the next conversion whose "
        "code lies inside, with the amplifier running into its shorted outputs. That conversion is "
        "searched with the comparator on the top plates, as a plain SAR, and the loop runs on from its "
        "residue.",
        "",
        "## Results",
        "",
        "The whole converter runs on transistors with its logic in d_cosim. After reset it converts "
        f"{OVERLOAD} V differential of either sign for {OVERLOAD_CONVERSIONS} conversions, and then the 8 LSB "
        "ramp of the adc bench from 4 LSB below zero, at the same slope, for "
        f"{CONVERSIONS - OVERLOAD_CONVERSIONS} conversions. In the cases marked +{FULL_SCALE_BACK} the ramp "
        f"starts at +{FULL_SCALE_BACK} V instead, {FULL_SCALE_MARGIN:.0f} LSB inside full scale. Every code is judged "
        "from conversion "
        f"{FIRST_JUDGED} after the input returns, against {RECOVERY_LIMIT} LSB, as a reset would be. "
        f"{held}"
        "The model runs on the same inputs with parameters from its own block runs at the corner, with "
        "the amplifier's swing and the comparator-side limits, once with the rule and once without. "
        "The loop-filter states are read where the adc bench reads them, and the comparator-side nodes "
        f"over the whole run. Netlists, as signoff sim states them: {netlists}.",
        "",
        *figures.table(header, rows),
        "",
        "## Codes",
        "",
        "The input is given as its ideal code, 527.5 plus the input over 1 LSB, so that an overload reads "
        "outside 0 to 1055. A held conversion converts with the loop filter shorted.",
        "",
        *sections,
        *before,
    ]
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    print(f"overload: wrote {DOC.relative_to(ROOT)}")
    if broken:
        sys.exit("overload: a run failed or did not recover, see the FAIL entries and the figures in the document")


if __name__ == "__main__":
    main()
