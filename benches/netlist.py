"""Parallel transistors of the extracted netlist as one instance, for runs without mismatch."""

import pathlib
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(Exception):
    pass


def statements(text):
    """Lines with their continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit MOS instance, or None."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.lower() in MOS_MODELS]
    if not words or not words[0][:1] in "xX" or not models:
        return None
    if models[0] != 5:
        raise NetlistError(f"a kit transistor without four nets: {line.strip()}")
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"unreadable parameter {word!r} in: {line.strip()}")
        parameters[name.lower()] = value
    return (words[0], *words[1:5], words[5].lower(), parameters)


def merge_parallel(text):
    """The netlist with each group of parallel transistors as one instance with m set, and
    every transistor whose four terminals share one net left out.

    Transistors are parallel when model, gate, bulk, size and every other parameter are the
    same and their drain and source nets with their junction areas are the same pair in
    either order. Groups never reach across a subcircuit boundary. Returns the text and the
    numbers of instances merged into others and left out.
    """
    output, groups = [], {}
    merged = dropped = 0

    def flush():
        for index, (first, count) in groups.items():
            name, drain, gate, source, bulk, model, parameters = first
            ordered = {**parameters, "m": f"{count:g}"}
            output[index] = " ".join([name, drain, gate, source, bulk, model]
                                     + [f"{key}={value}" for key, value in ordered.items()])
        groups.clear()

    keys = {}
    for line in statements(text):
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            flush()
            keys.clear()
            output.append(line)
            continue
        device = transistor(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        parameters = dict(parameters)
        try:
            count = float(parameters.pop("m", "1"))
        except ValueError as error:
            raise NetlistError(f"m is not a number in: {line.strip()}") from error
        areas = {key: parameters.pop(key, "") for key in ("ad", "pd", "as", "ps")}
        sides = tuple(sorted([(drain, areas["ad"], areas["pd"]), (source, areas["as"], areas["ps"])]))
        key = (model, gate, bulk, sides, tuple(sorted(parameters.items())))
        if key in keys:
            index = keys[key]
            groups[index] = (groups[index][0], groups[index][1] + count)
            merged += 1
            continue
        given = {key: value for key, value in areas.items() if value}
        first = (name, drain, gate, source, bulk, model, {**parameters, **given})
        keys[key] = len(output)
        groups[len(output)] = (first, count)
        output.append(line)
    flush()
    return "\n".join(output) + "\n", merged, dropped


def corner_netlist(env, folder):
    """The netlist to include: SIGNOFF_NETLIST merged into folder, or as it is where the
    header loads mismatch models, since the copies of one instance with m share one draw."""
    try:
        header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
        text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the header or the netlist: {error}") from error
    if re.search(r"_mismatch\b", header):
        return pathlib.Path(env["SIGNOFF_NETLIST"])
    merged, _, _ = merge_parallel(text)
    path = pathlib.Path(folder) / "cells_merged.spice"
    path.write_text(f"* {env['SIGNOFF_NETLIST']} with parallel transistors merged by benches/netlist.py\n"
                    + merged)
    return path
