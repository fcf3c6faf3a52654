#!/usr/bin/env python3
"""Merge and hazard tables of the sweep, judged against our own ngspice decks."""

import argparse
import bisect
import concurrent.futures
import hashlib
import itertools
import json
import math
import os
import queue
import re
import subprocess
import sys
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

FORMAT = 1
EDGES = ("rise", "fall")
KINDS = {"points": "unseen", "controls": "control", "extremes": "extreme"}
ARRIVAL_TOLERANCE_PS = 1e-6
TIE_PS = 1e-6
BOUND_SHARE = 0.05
BOUND_FLOOR_PS = 2.0
PLACEMENT_TOLERANCE_PS = 0.1
LEAD_PS = 50.0
ANCHOR_SHARE = 0.25
ANCHOR_FLOOR_PS = 5.0
PREDICTIONS = "predictions.json"
HAZARDS = "hazards.json"
PULSES = ("none", "runt", "full")
DIRECTION_TOLERANCE = 1e-6
UNPREDICTED_SHARE = 0.25
WIDTH_SHARE = 0.05
WIDTH_FLOOR_PS = 2.0
ONSET_PROBE_PS = 2.0
ONSET_REACH_PS = 10.0
ONSET_RESOLUTION_PS = 0.25
NGSPICE_TIMEOUT_S = 900
SUPPLY_PORTS = {"VDD": "vdd", "VPWR": "vdd", "VSS": "0", "VGND": "0"}
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class BenchError(Exception):
    pass


# Liberty functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def parse_function(text: str):
    """Expression tree of a Liberty function: ('var', name), ('const', bit) or (operator, operands...)."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise BenchError(f"function {text!r}: cannot read it at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1

    def peek():
        return tokens[0] if tokens else None

    # Liberty precedence, loosest first: | +, then & *, then ^, then ! and '
    def either():
        node = both()
        while peek() in ("|", "+"):
            tokens.pop(0)
            node = ("or", node, both())
        return node

    def both():
        node = exclusive()
        while peek() in ("&", "*"):
            tokens.pop(0)
            node = ("and", node, exclusive())
        return node

    def exclusive():
        node = unary()
        while peek() == "^":
            tokens.pop(0)
            node = ("xor", node, unary())
        return node

    def unary():
        if peek() == "!":
            tokens.pop(0)
            return ("not", unary())
        node = atom()
        while peek() == "'":
            tokens.pop(0)
            node = ("not", node)
        return node

    def atom():
        token = tokens.pop(0) if tokens else None
        if token == "(":
            node = either()
            if not tokens or tokens.pop(0) != ")":
                raise BenchError(f"function {text!r}: unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if token and (token[0].isalpha() or token[0] == "_"):
            return ("var", token)
        raise BenchError(f"function {text!r}: unexpected {token!r}")

    tree = either()
    if tokens:
        raise BenchError(f"function {text!r}: unexpected {tokens[0]!r}")
    return tree


def evaluate(tree, values: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def variables(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(operand) for operand in tree[1:]))


def start_value(edge: str) -> int:
    return 0 if edge == "rise" else 1


def controlling_pin(tree, pins, edges, side, order) -> str | None:
    """First pin, in the given arrival order, whose flip moves the output; None if none does."""
    values = dict(side)
    values.update((pin, start_value(edge)) for pin, edge in zip(pins, edges))
    output = evaluate(tree, values)
    for index in order:
        values[pins[index]] = 1 - values[pins[index]]
        if evaluate(tree, values) != output:
            return pins[index]
    return None


def first_moves(tree, pins, edges, side) -> list[tuple[str, tuple]]:
    """Every pin that first moves the output away from its start in some arrival order, with the state it sees."""
    start = {**side, **{pin: start_value(edge) for pin, edge in zip(pins, edges)}}
    level = evaluate(tree, start)
    found = []
    for order in itertools.permutations(range(len(pins))):
        values = dict(start)
        for index in order:
            before = dict(values)
            values[pins[index]] = 1 - values[pins[index]]
            if evaluate(tree, values) != level:
                del before[pins[index]]
                move = (pins[index], tuple(sorted(before.items())))
                if move not in found:
                    found.append(move)
                break
    return found


def arrivals(skews) -> list[float]:
    return [0.0, *skews]


def arrival_order(times) -> list[int]:
    return sorted(range(len(times)), key=lambda index: (times[index], index))


def tied_orders(times) -> list[tuple[int, ...]]:
    """Every arrival order that the times allow, taking arrivals within TIE_PS as tied."""
    return [order for order in itertools.permutations(range(len(times)))
            if all(times[a] <= times[b] + TIE_PS for a, b in zip(order, order[1:]))]


# Figures

def figures(predicted_ps: float, simulated_ps: float, t_c_ps: float, d_c_ps: float) -> dict[str, float]:
    shift = simulated_ps - (t_c_ps + d_c_ps)
    error = abs(predicted_ps - simulated_ps)
    bound = max(BOUND_SHARE * abs(shift), BOUND_FLOOR_PS)
    return {"shift_ps": shift, "error_ps": error, "bound_ps": bound, "ratio": error / bound}


def worst(ratios) -> float:
    ratios = list(ratios)
    if not ratios:
        raise BenchError("no ratio to take the worst of")
    return max(ratios)


# Prediction files

def _get(record, key, kinds, where):
    if not isinstance(record, dict) or key not in record:
        raise BenchError(f"{where}: field {key!r} is missing")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, kinds):
        raise BenchError(f"{where}: field {key!r} has the wrong type ({type(value).__name__})")
    if isinstance(value, float) and not math.isfinite(value):
        raise BenchError(f"{where}: field {key!r} is not finite")
    return value


def _number(record, key, where) -> float:
    return float(_get(record, key, (int, float), where))


def load_json(path: Path) -> tuple[bytes, dict]:
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BenchError(f"{path}: cannot read it ({error.strerror or error})") from error
    try:
        content = json.loads(data)
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: not JSON ({error})") from error
    if not isinstance(content, dict):
        raise BenchError(f"{path}: not a JSON object")
    return data, content


def read_header(content: dict, path: Path):
    """The function tree of a sweep file, once its top-level fields hold."""
    where = str(path)
    if _get(content, "format", int, where) != FORMAT:
        raise BenchError(f"{path}: format {content['format']}, expected {FORMAT}")
    for key in ("generator", "cell", "output", "function", "liberty", "corner"):
        _get(content, key, str, where)
    _number(content, "vdd", where)
    _get(content, "seed", int, where)
    tree = parse_function(content["function"])
    if not _get(content, "sweeps", list, where):
        raise BenchError(f"{path}: no sweeps")
    return tree


def read_condition(sweep, at: str) -> str:
    event = _get(sweep, "event", str, at)
    if _number(sweep, "slew_ps", at) <= 0 or _number(sweep, "load_ff", at) < 0:
        raise BenchError(f"{at}: slew_ps must be positive and load_ff not negative")
    at = f"{at} ({event} {sweep['slew_ps']:g}ps {sweep['load_ff']:g}fF)"
    status = _get(sweep, "status", str, at)
    if status != "measured":
        raise BenchError(f"{at}: status is {status!r}, not 'measured'")
    return at


def read_pins(sweep, content: dict, tree, at: str) -> tuple[list, list, dict]:
    pins = _get(sweep, "pins", list, at)
    edges = _get(sweep, "edges", list, at)
    side = _get(sweep, "side", dict, at)
    if len(pins) not in (2, 3) or not all(isinstance(pin, str) for pin in pins) or len(set(pins)) != len(pins):
        raise BenchError(f"{at}: pins must be two or three distinct names")
    if len(edges) != len(pins) or not all(edge in EDGES for edge in edges):
        raise BenchError(f"{at}: edges must give rise or fall for each pin")
    if not all(value in (0, 1) and not isinstance(value, bool) for value in side.values()):
        raise BenchError(f"{at}: side values must be 0 or 1")
    if set(pins) & set(side) or set(pins) | set(side) != variables(tree) - {content["output"]}:
        raise BenchError(f"{at}: pins and side must cover the function's inputs exactly once")
    return pins, edges, side


def read_skews(record, key: str, count: int, at: str) -> list:
    skews = _get(record, key, list, at)
    if len(skews) != count or not all(
            isinstance(skew, (int, float)) and not isinstance(skew, bool) and math.isfinite(skew) for skew in skews):
        raise BenchError(f"{at}: {key} must hold {count} numbers")
    return skews


def read_predictions(path: Path) -> dict:
    data, content = load_json(path)
    tree = read_header(content, path)
    sweeps = content["sweeps"]

    ids = set()
    for number, sweep in enumerate(sweeps):
        at = read_condition(sweep, f"{path}: sweeps[{number}]")
        if "left_out" not in sweep or not (sweep["left_out"] is None or isinstance(sweep["left_out"], str)):
            raise BenchError(f"{at}: left_out must be null or a reason")
        pins, edges, side = read_pins(sweep, content, tree, at)
        output_edge = _get(sweep, "output_edge", str, at)
        if output_edge not in EDGES:
            raise BenchError(f"{at}: output_edge must be rise or fall")
        _number(sweep, "range_ps", at)

        start = {**side, **{pin: start_value(edge) for pin, edge in zip(pins, edges)}}
        end = {**side, **{pin: 1 - start_value(edge) for pin, edge in zip(pins, edges)}}
        if evaluate(tree, start) != start_value(output_edge) or evaluate(tree, end) == start_value(output_edge):
            raise BenchError(f"{at}: the function does not take {content['output']} {output_edge} in this event")

        expected = _get(sweep, "expected_points", int, at)
        if len(_get(sweep, "points", list, at)) != expected:
            raise BenchError(f"{at}: {len(sweep['points'])} points, expected_points is {expected}")
        if not sweep["points"]:
            raise BenchError(f"{at}: no points")
        if not _get(sweep, "controls", list, at):
            raise BenchError(f"{at}: no controls, so nothing ties this sweep to its own simulations")
        _get(sweep, "extremes", list, at)

        for key in KINDS:
            for index, point in enumerate(sweep[key]):
                here = f"{at}.{key}[{index}]"
                identifier = _get(point, "id", str, here)
                if identifier in ids:
                    raise BenchError(f"{here}: id {identifier!r} is used twice")
                ids.add(identifier)
                skews = read_skews(point, "skews_ps", len(pins) - 1, here)
                times = arrivals(skews)
                given = _get(point, "arrivals_ps", list, here)
                if len(given) != len(times) or not all(
                        isinstance(time, (int, float)) and not isinstance(time, bool)
                        and abs(time - wanted) <= ARRIVAL_TOLERANCE_PS for time, wanted in zip(given, times)):
                    raise BenchError(f"{here}: arrivals_ps {given} are not [0, *skews_ps] {times}")
                _number(point, "t_out_ps", here)
                controlling = _get(point, "controlling", str, here)
                if controlling not in pins:
                    raise BenchError(f"{here}: controlling {controlling!r} is not a switching pin")
                ours = controlling_pin(tree, pins, edges, side, arrival_order(times))
                allowed = {controlling_pin(tree, pins, edges, side, order) for order in tied_orders(times)}
                if controlling not in allowed:
                    raise BenchError(f"{here}: controlling is {controlling}, but {ours} moves the output in that order")
    content["tree"] = tree
    content["sha256"] = hashlib.sha256(data).hexdigest()
    return content


def read_hazards(path: Path) -> dict:
    data, content = load_json(path)
    tree = read_header(content, path)
    sweeps = content["sweeps"]

    ids = set()

    def new_id(record, here):
        identifier = _get(record, "id", str, here)
        if identifier in ids:
            raise BenchError(f"{here}: id {identifier!r} is used twice")
        ids.add(identifier)
        return identifier

    for number, sweep in enumerate(sweeps):
        at = read_condition(sweep, f"{path}: sweeps[{number}]")
        pins, edges, side = read_pins(sweep, content, tree, at)
        output_start = _get(sweep, "output_start", int, at)
        if output_start not in (0, 1):
            raise BenchError(f"{at}: output_start must be 0 or 1")
        _number(sweep, "range_ps", at)

        start = {**side, **{pin: start_value(edge) for pin, edge in zip(pins, edges)}}
        end = {**side, **{pin: 1 - start_value(edge) for pin, edge in zip(pins, edges)}}
        if evaluate(tree, start) != output_start or evaluate(tree, end) != output_start:
            raise BenchError(f"{at}: the function does not hold {content['output']} at {output_start} "
                             f"before and after this event")
        if not first_moves(tree, pins, edges, side):
            raise BenchError(f"{at}: no arrival order moves {content['output']}, so there is no hazard")

        expected = _get(sweep, "expected_points", int, at)
        points = _get(sweep, "points", list, at)
        if len(points) != expected:
            raise BenchError(f"{at}: {len(points)} points, expected_points is {expected}")
        if not points:
            raise BenchError(f"{at}: no points")
        onsets = _get(sweep, "onsets", list, at)

        unpredicted = 0
        for index, point in enumerate(points):
            here = f"{at}.points[{index}]"
            identifier = new_id(point, here)
            read_skews(point, "skews_ps", len(pins) - 1, here)
            if "type" not in point:
                raise BenchError(f"{here}: field 'type' is missing")
            kind = point["type"]
            if kind is not None and kind not in PULSES:
                raise BenchError(f"{here}: type {kind!r} is not one of none, runt, full or null")
            if "width_ps" not in point:
                raise BenchError(f"{here}: field 'width_ps' is missing")
            if kind == "full":
                if _number(point, "width_ps", here) <= 0:
                    raise BenchError(f"{here}: a full pulse needs a positive width_ps")
            elif point["width_ps"] is not None:
                raise BenchError(f"{here}: width_ps is given on a point whose type is {kind}")
            if re.search(r"/b\d+$", identifier) and kind != "none":
                raise BenchError(f"{here}: a point below the least onset must have type none, not {kind}")
            unpredicted += kind is None
        if unpredicted > UNPREDICTED_SHARE * len(points):
            raise BenchError(f"{at}: {unpredicted} of {len(points)} points have no predicted type, "
                             f"more than {UNPREDICTED_SHARE:.0%}")

        for index, onset in enumerate(onsets):
            here = f"{at}.onsets[{index}]"
            new_id(onset, here)
            if _get(onset, "kind", str, here) not in ("runt", "full"):
                raise BenchError(f"{here}: kind {onset['kind']!r} is neither runt nor full")
            direction = read_skews(onset, "direction", len(pins) - 1, here)
            if abs(max(arrivals(direction)) - min(arrivals(direction)) - 1) > DIRECTION_TOLERANCE:
                raise BenchError(f"{here}: direction {direction} does not span an arrival spread of 1")
            spread = _number(onset, "spread_ps", here)
            if spread < 0:
                raise BenchError(f"{here}: spread_ps is negative")
            skews = read_skews(onset, "skews_ps", len(pins) - 1, here)
            if any(abs(skew - step * spread) > ARRIVAL_TOLERANCE_PS for skew, step in zip(skews, direction)):
                raise BenchError(f"{here}: skews_ps {skews} are not direction x spread_ps")
    content["tree"] = tree
    content["sha256"] = hashlib.sha256(data).hexdigest()
    return content


def find_inputs(arguments: list[str]) -> list[Path]:
    if arguments:
        paths = [Path(argument) for argument in arguments]
        for path in paths:
            if path.name not in (PREDICTIONS, HAZARDS):
                raise BenchError(f"{path}: name it {PREDICTIONS} or {HAZARDS}, so that the bench knows its kind")
        return paths
    found = [path for name in (PREDICTIONS, HAZARDS) for path in sorted(Path("build/mis").glob(f"**/{name}"))]
    if not found:
        raise BenchError(f"no {PREDICTIONS} or {HAZARDS} under build/mis")
    return found


# Liberty header

def read_thresholds(path: str) -> dict[str, float]:
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read the Liberty ({error.strerror or error})") from error
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    header = text[:first_cell.start()] if first_cell else text
    values = {}
    for name in THRESHOLDS:
        found = re.findall(rf"^\s*{name}\s*:\s*\"?([-+0-9.eE]+)\"?\s*;", header, re.M)
        if len(found) != 1:
            raise BenchError(f"{path}: {name} is {'missing' if not found else 'set twice'} in the header")
        values[name] = float(found[0])
    for edge in EDGES:
        if values[f"slew_upper_threshold_pct_{edge}"] <= values[f"slew_lower_threshold_pct_{edge}"]:
            raise BenchError(f"{path}: slew thresholds of {edge} are not in order")
    return values


def pdk_root() -> Path:
    setting = os.environ.get("PDK_ROOT")
    if not setting:
        raise BenchError("PDK_ROOT is unset, so the kit cannot be found")
    return Path(setting).absolute()


def kit_liberty(corner: str) -> Path:
    path = pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise BenchError(f"{path}: no kit Liberty for corner {corner}")
    return path


# Kit tables

_LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"\\]+)|\\|\s+', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict
    groups: list

    def attribute(self, name):
        values = self.attributes.get(name)
        return values[-1] if values else None

    def children(self, kind: str, name: str | None = None) -> list:
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]


def read_liberty(path: Path) -> Group:
    """Every group and attribute of a Liberty file, as written."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read the Liberty ({error.strerror or error})") from error
    tokens = [match.group(1) if match.group(1) is not None else match.group(2) or match.group(3)
              for match in _LIBERTY_TOKEN.finditer(text)
              if match.group(1) is not None or match.group(2) or match.group(3)]

    root = Group("", [], {}, [])
    stack = [root]
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise BenchError(f"{path}: the Liberty ends inside a group")
        position += 1
        return tokens[position - 1]

    while position < len(tokens):
        name = take()
        if name == "}":
            if len(stack) == 1:
                raise BenchError(f"{path}: unbalanced braces")
            stack.pop()
            continue
        if name == ";":
            continue
        mark = take()
        if mark == ":":
            value = []
            while (token := take()) != ";":
                value.append(token)
            stack[-1].attributes.setdefault(name, []).append(" ".join(value))
        elif mark == "(":
            values = []
            while (token := take()) != ")":
                if token != ",":
                    values.append(token)
            if position < len(tokens) and tokens[position] == "{":
                position += 1
                group = Group(name, values, {}, [])
                stack[-1].groups.append(group)
                stack.append(group)
            else:
                stack[-1].attributes.setdefault(name, []).append(values)
        else:
            raise BenchError(f"{path}: cannot read the Liberty at {name} {mark}")
    if len(stack) != 1:
        raise BenchError(f"{path}: unbalanced braces")
    libraries = root.children("library")
    if len(libraries) != 1:
        raise BenchError(f"{path}: {len(libraries)} library groups")
    return libraries[0]


def library_units(library: Group, path: Path) -> tuple[float, float]:
    """Picoseconds per time unit and femtofarads per capacitance unit."""
    time = re.fullmatch(r"\s*([0-9.]+)\s*(fs|ps|ns|us)\s*", library.attribute("time_unit") or "")
    load = library.attribute("capacitive_load_unit")
    if not time or not isinstance(load, list) or len(load) != 2 or load[1].lower() not in ("ff", "pf", "nf"):
        raise BenchError(f"{path}: time_unit or capacitive_load_unit is missing or not understood")
    picoseconds = float(time.group(1)) * {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}[time.group(2)]
    femtofarads = float(load[0]) * {"ff": 1.0, "pf": 1e3, "nf": 1e6}[load[1].lower()]
    return picoseconds, femtofarads


def numbers(text: str) -> list[float]:
    return [float(value) for value in text.replace(",", " ").split()]


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple
    # the timing group's when, as a function tree, or None for a plain group
    when: tuple | None = None


def delay_table(library: Group, group: Group, where: str) -> Table:
    templates = library.children("lu_table_template", group.names[0]) if group.names else []
    template = templates[0] if templates else None
    if template is not None and (template.attribute("variable_1") != "input_net_transition"
                                 or template.attribute("variable_2") != "total_output_net_capacitance"):
        raise BenchError(f"{where}: template {group.names[0]} is not input slew by output load")
    indices = []
    for name in ("index_1", "index_2"):
        index = group.attribute(name) or (template.attribute(name) if template else None)
        if not index:
            raise BenchError(f"{where}: no {name}")
        indices.append(tuple(numbers(" ".join(index))))
    rows = group.attribute("values")
    values = tuple(tuple(numbers(row)) for row in rows or [])
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise BenchError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")
    return Table(indices[0], indices[1], values)


def kit_tables(library: Group, path: Path, cell: str, output: str) -> dict:
    """The kit's cell_rise and cell_fall tables of the output, by related pin and edge, in ps, ps and fF."""
    picoseconds, femtofarads = library_units(library, path)
    cells = library.children("cell", cell)
    if len(cells) != 1:
        raise BenchError(f"{path}: no cell {cell}")
    pins = cells[0].children("pin", output)
    if len(pins) != 1:
        raise BenchError(f"{path}: {cell} has no pin {output}")
    tables = {}
    for timing in pins[0].children("timing"):
        related = timing.attribute("related_pin")
        when = timing.attribute("when")
        tree = parse_function(when) if when is not None else None
        for edge in EDGES:
            for group in timing.children(f"cell_{edge}"):
                table = delay_table(library, group, f"{path}: {cell} {output} from {related} cell_{edge}")
                tables.setdefault((related, edge), []).append(Table(
                    tuple(slew * picoseconds for slew in table.slews),
                    tuple(load * femtofarads for load in table.loads),
                    tuple(tuple(value * picoseconds for value in row) for row in table.values), tree))
    return tables


def state_tables(tables: list[Table], state: dict[str, int]) -> list[Table] | None:
    """The kit tables that time a pin in this side state, or None where the kit names other states only.

    A pin without when groups is timed by its plain groups in every state. A pin with them is timed
    in a named state by all its groups, and in an unnamed one by none, because its plain group was
    then characterised in another state.
    """
    named = [table for table in tables if table.when is not None]
    if not named:
        return tables
    if any(evaluate(table.when, state) for table in named):
        return tables
    return None


def segment(axis: tuple, value: float) -> tuple[int, int, float]:
    # past either end we extrapolate from the last segment, as STA does
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def bilinear(table: Table, slew_ps: float, load_ff: float) -> float:
    row, next_row, across = segment(table.slews, slew_ps)
    column, next_column, down = segment(table.loads, load_ff)
    values = table.values
    return ((1 - across) * ((1 - down) * values[row][column] + down * values[row][next_column])
            + across * ((1 - down) * values[next_row][column] + down * values[next_row][next_column]))


def anchor_band(delays: list[float]) -> tuple[float, float]:
    low, high = min(delays), max(delays)
    return (low - ANCHOR_SHARE * abs(low) - ANCHOR_FLOOR_PS, high + ANCHOR_SHARE * abs(high) + ANCHOR_FLOOR_PS)


def ramp_time(thresholds, edge: str, slew_ps: float) -> float:
    """0 to 100 % time of a straight ramp with the library slew slew_ps."""
    share = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew_ps * thresholds["slew_derate_from_library"] / share


def threshold_delay(thresholds, edge: str, slew_ps: float) -> float:
    """Time from the ramp's start to its input-threshold crossing."""
    level = thresholds[f"input_threshold_pct_{edge}"] / 100
    return ramp_time(thresholds, edge, slew_ps) * (level if edge == "rise" else 1 - level)


# Decks

@dataclass(frozen=True)
class Setup:
    header: str
    netlist: str
    vdd: float
    cell: str
    ports: tuple[str, ...]


def subckt_ports(netlist: str, cell: str) -> tuple[str, ...]:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read the netlist ({error.strerror or error})") from error
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return tuple(port for port in match.group(1).split() if "=" not in port)


def net(port: str) -> str:
    return SUPPLY_PORTS.get(port.upper(), "n_" + port.lower())


def step_and_stop(ramp_ps: float, load_ff: float, last_ramp_end_ps: float) -> tuple[float, float]:
    """Largest time step and stop time of one deck, in ps.

    The step resolves the faster of the input ramp and the output edge, which we take
    as the slower of an RC edge into the load and a fifth of the input ramp. The stop
    leaves at least three times the slowest output crossing that we have seen after the
    last ramp ends, so a crossing beyond it fails the point.
    """
    output_edge = max(10.0 + 12.0 * load_ff, 0.2 * ramp_ps)
    step = min(max(min(ramp_ps, output_edge) / 100, 0.1), 20.0)
    stop = last_ramp_end_ps + 200.0 + 20.0 * load_ff
    return step, stop


def deck_text(setup: Setup, title: str, ramps: dict, held: dict, output: str, load_ff: float,
              measures: list[str], step_ps: float, stop_ps: float) -> str:
    lines = [f"* {title}", f'.include "{setup.header}"', f'.include "{setup.netlist}"', "",
             f"vvdd vdd 0 {setup.vdd}"]
    for pin, (start_ps, full_ps, edge) in ramps.items():
        low, high = (0.0, setup.vdd) if edge == "rise" else (setup.vdd, 0.0)
        lines.append(f"v_{pin.lower()} {net(pin)} 0 pwl(0 {low} {start_ps:.6f}p {low} "
                     f"{start_ps + full_ps:.6f}p {high})")
    for pin, value in held.items():
        lines.append(f"v_{pin.lower()} {net(pin)} 0 {setup.vdd if value else 0}")
    lines += [f"x_cell {' '.join(net(port) for port in setup.ports)} {setup.cell}",
              f"c_load {net(output)} 0 {load_ff}f", ""]

    # The measures run from a .control section because meas prints seven digits there
    # and .meas lines print six, which is only 0.1 ps past 10 ns.
    lines += [".control", f"tran {step_ps:.6f}p {stop_ps:.6f}p 0 {step_ps:.6f}p",
              *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(name: str, node: str, level: float, edge: str) -> str:
    return f"meas tran {name} when v({node})={level:.9g} {edge}=1"


def output_measures(output: str, level: float, edge: str) -> list[str]:
    # the output must start on its own side of the threshold, or the crossing found is not the event's
    return [crossing("t_out", net(output), level, edge), f"meas tran v_start find v({net(output)}) at=0"]


def check_start(values, level, edge, name):
    if (values["v_start"] <= level) if edge == "fall" else (values["v_start"] >= level):
        raise BenchError(f"{name}: the output starts at {values['v_start']:.4g} V, past its threshold")


# ngspice runs

class Runner:
    """One run folder per worker, each with the kit's .spiceinit and one ngspice thread."""

    def __init__(self, work: Path, jobs: int):
        spiceinit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        try:
            init = spiceinit.read_text()
        except OSError as error:
            raise BenchError(f"{spiceinit}: cannot read it ({error.strerror or error})") from error
        self.environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()))
        self.folders = queue.Queue()
        for worker in range(jobs):
            folder = work / f"run{worker}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
            self.folders.put(folder)

    def run(self, name: str, label: str, deck: str, wanted: list[str], optional=()) -> dict[str, float]:
        folder = self.folders.get()
        try:
            (folder / f"{name}.sp").write_text(deck)
            try:
                completed = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=self.environment,
                                           stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                           timeout=NGSPICE_TIMEOUT_S)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise BenchError(f"{label}: ngspice did not run ({error})") from error
            log = completed.stdout + completed.stderr
            (folder / f"{name}.log").write_text(log)
        finally:
            self.folders.put(folder)

        where = f"{label} ({folder / name}.sp)"
        if completed.returncode != 0:
            raise BenchError(f"{where}: ngspice exit {completed.returncode}")
        for line in log.splitlines():
            if re.match(r"\s*error", line, re.I) or "failed!" in line:
                measure = re.match(r"\s*(?:error:\s*measure|meas\w*\s+\w+)\s+(\w+)", line, re.I)
                if measure and measure.group(1).lower() in optional:
                    continue
                raise BenchError(f"{where}: {line.strip()}")
        values = {match.group(1).lower(): float(match.group(2))
                  for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
        missing = [measure for measure in wanted if measure not in values]
        if missing:
            raise BenchError(f"{where}: no value for {', '.join(missing)}")
        return values


# Points

@dataclass
class Point:
    source: int
    id: str
    kind: str
    left_out: str | None
    name: str
    cell: str
    event: str
    pins: list
    edges: list
    side: dict
    output: str
    output_edge: str
    slew_ps: float
    load_ff: float
    skews_ps: list
    predicted_ps: float
    controlling: str
    thresholds: dict
    ours: str = ""
    state: tuple = ()


def collect_points(files: list[dict]) -> list[Point]:
    points = []
    for source, content in enumerate(files):
        for sweep in content["sweeps"]:
            for key, kind in KINDS.items():
                for record in sweep[key]:
                    point = Point(source, record["id"], kind, sweep["left_out"], f"{content['cell']} {record['id']}",
                                  content["cell"], sweep["event"], sweep["pins"], sweep["edges"], sweep["side"],
                                  content["output"], sweep["output_edge"], float(sweep["slew_ps"]),
                                  float(sweep["load_ff"]), [float(skew) for skew in record["skews_ps"]],
                                  float(record["t_out_ps"]), record["controlling"], content["thresholds"])
                    order = arrival_order(arrivals(point.skews_ps))
                    point.ours = controlling_pin(content["tree"], point.pins, point.edges, point.side, order)
                    position = order.index(point.pins.index(point.ours))
                    state = dict(point.side)
                    for rank, index in enumerate(order):
                        if index != point.pins.index(point.ours):
                            edge_start = start_value(point.edges[index])
                            state[point.pins[index]] = 1 - edge_start if rank < position else edge_start
                    point.state = tuple(sorted(state.items()))
                    points.append(point)
    return points


def place_ramps(setup: Setup, thresholds, pins, edges, slew_ps: float, skews) -> tuple[dict, list[str]]:
    """Ramps whose input-threshold crossings fall at the arrivals, the earliest ramp starting at LEAD_PS."""
    times = arrivals(skews)
    lead = [threshold_delay(thresholds, edge, slew_ps) for edge in edges]
    base = LEAD_PS + max(offset - time for offset, time in zip(lead, times))
    ramps, measures = {}, []
    for pin, edge, time, offset in zip(pins, edges, times, lead):
        ramps[pin] = (base + time - offset, ramp_time(thresholds, edge, slew_ps), edge)
        level = thresholds[f"input_threshold_pct_{edge}"] / 100 * setup.vdd
        measures.append(crossing(f"t_{pin.lower()}", net(pin), level, edge))
    return ramps, measures


def input_crossings(values, pins, skews, name: str) -> dict[str, float]:
    crossings = {pin: values[f"t_{pin.lower()}"] * 1e12 for pin in pins}
    for pin, time in zip(pins, arrivals(skews)):
        placed = crossings[pin] - crossings[pins[0]]
        if abs(placed - time) > PLACEMENT_TOLERANCE_PS:
            raise BenchError(f"{name}: {pin} crosses at {placed:.3f} ps, placed at {time:.3f} ps")
    return crossings


def simulate_point(runner: Runner, setup: Setup, point: Point, key: str) -> dict[str, float]:
    thresholds = point.thresholds
    ramps, measures = place_ramps(setup, thresholds, point.pins, point.edges, point.slew_ps, point.skews_ps)
    out_level = thresholds[f"output_threshold_pct_{point.output_edge}"] / 100 * setup.vdd
    measures += output_measures(point.output, out_level, point.output_edge)
    last_end = max(start + full for start, full, _ in ramps.values())
    shortest = min(full for _, full, _ in ramps.values())
    step, stop = step_and_stop(shortest, point.load_ff, last_end)
    deck = deck_text(setup, f"unseen point {point.name}", ramps, point.side, point.output, point.load_ff,
                     measures, step, stop)
    values = runner.run(key, point.name, deck, [f"t_{pin.lower()}" for pin in point.pins] + ["t_out", "v_start"])
    check_start(values, out_level, point.output_edge, point.name)

    crossings = input_crossings(values, point.pins, point.skews_ps, point.name)
    return {"t_sim_ps": values["t_out"] * 1e12 - crossings[point.pins[0]],
            "t_c_ps": crossings[point.ours] - crossings[point.pins[0]]}


def simulate_single(runner: Runner, setup: Setup, point: Point, key: str) -> float:
    """Delay of the controlling pin switching alone, the others at the state it sees."""
    thresholds = point.thresholds
    edge = point.edges[point.pins.index(point.ours)]
    full = ramp_time(thresholds, edge, point.slew_ps)
    level = thresholds[f"input_threshold_pct_{edge}"] / 100 * setup.vdd
    out_level = thresholds[f"output_threshold_pct_{point.output_edge}"] / 100 * setup.vdd
    measures = [crossing("t_in", net(point.ours), level, edge),
                *output_measures(point.output, out_level, point.output_edge)]
    step, stop = step_and_stop(full, point.load_ff, LEAD_PS + full)
    deck = deck_text(setup, f"unseen single {point.ours} of {point.event}", {point.ours: (LEAD_PS, full, edge)},
                     dict(point.state), point.output, point.load_ff, measures, step, stop)
    values = runner.run(key, f"{point.name}, {point.ours} alone", deck, ["t_in", "t_out", "v_start"])
    check_start(values, out_level, point.output_edge, f"{point.name}, {point.ours} alone")
    return (values["t_out"] - values["t_in"]) * 1e12


def single_key(point: Point) -> tuple:
    return (point.cell, point.event, point.slew_ps, point.load_ff, point.ours, point.state)


def point_key(point: Point) -> tuple:
    return (point.cell, tuple(point.pins), tuple(point.edges), tuple(sorted(point.side.items())),
            point.slew_ps, point.load_ff, tuple(point.skews_ps))


def stop_on_first_failure():
    """A wrapper for pool tasks: once one task has failed, the others return None without running."""
    failed = threading.Event()

    def guarded(function, *arguments):
        if failed.is_set():
            return None
        try:
            return function(*arguments)
        except BaseException:
            failed.set()
            raise

    return guarded


def simulate_all(runner: Runner, setup: Setup, points: list[Point], jobs: int) -> list[dict]:
    # an extreme often sits on a control's skews, so each deck runs once
    singles, decks = {}, {}
    for point in points:
        singles.setdefault(single_key(point), point)
        decks.setdefault(point_key(point), point)
    single_names = {key: f"single{number}" for number, key in enumerate(singles)}

    guarded = stop_on_first_failure()

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as executor:
        single_futures = {key: executor.submit(guarded, simulate_single, runner, setup, point, single_names[key])
                          for key, point in singles.items()}
        deck_futures = {key: executor.submit(guarded, simulate_point, runner, setup, point, f"point{number}")
                        for number, (key, point) in enumerate(decks.items())}
        for future in [*single_futures.values(), *deck_futures.values()]:
            error = future.exception()
            if error is not None:
                executor.shutdown(wait=True, cancel_futures=True)
                raise error

    results = []
    for point in points:
        measured = deck_futures[point_key(point)].result()
        d_c = single_futures[single_key(point)].result()
        results.append({**measured, "d_c_ps": d_c,
                        **figures(point.predicted_ps, measured["t_sim_ps"], measured["t_c_ps"], d_c)})
    return results


# Kit anchor

def anchor(points: list[Point], results: list[dict], tables: dict) -> list[str]:
    """Holds every controlling pin's own delay to the kit tables of its arc; returns the lines to print.

    A d_c outside the band means our deck does not drive the cell as the kit's
    characterisation did (a load in the wrong unit, a ramp twice as long), and
    then no ratio of this run can be trusted.
    """
    lines, misses, seen = [], [], set()
    anchored, unnamed = set(), {}
    for point, result in zip(points, results):
        found = tables[point.output].get((point.ours, point.output_edge), [])
        if not found:
            raise BenchError(f"{point.name}: the kit has no cell_{point.output_edge} of {point.output} "
                             f"from {point.ours}")
        arc = (point.cell, point.output, point.ours, point.output_edge)
        state = ",".join(f"{pin}={value}" for pin, value in point.state)
        chosen = state_tables(found, dict(point.state))
        if chosen is None:
            unnamed.setdefault(arc, f"{point.ours} alone ({state}) in {point.name}")
            continue
        anchored.add(arc)
        delays = [bilinear(table, point.slew_ps, point.load_ff) for table in chosen]
        low, high = anchor_band(delays)
        d_c = result["d_c_ps"]
        result["kit_min_ps"], result["kit_max_ps"] = min(delays), max(delays)
        key = single_key(point)
        if key in seen:
            continue
        seen.add(key)
        nearest = min(max(d_c, min(delays)), max(delays))
        kit = " to ".join(dict.fromkeys(f"{delay:.3f}" for delay in (min(delays), max(delays))))
        line = (f"kit anchor {point.cell} {point.event} {point.slew_ps:g}ps {point.load_ff:g}fF {point.ours} "
                f"alone ({state}): d_c {d_c:.3f} ps, kit cell_{point.output_edge} {kit} ps, "
                f"off by {d_c - nearest:+.3f} ps ({(d_c - nearest) / nearest:+.1%}), band {low:.3f} to {high:.3f} ps")
        lines.append(line)
        if not low <= d_c <= high:
            misses.append(line)
    if misses:
        raise BenchError("d_c outside the kit band, so the decks do not match the kit's units or ramps:\n  "
                         + "\n  ".join(misses))
    # a state the kit does not name is left unanchored, but its pin and edge must be anchored in another
    bare = [where for arc, where in unnamed.items() if arc not in anchored]
    if bare:
        raise BenchError("no kit table times these pins in a state that the kit names, so their decks are "
                         "not anchored: " + "; ".join(bare))
    lines += [f"kit anchor {where}: not anchored, the kit has no when for this state"
              for arc, where in unnamed.items()]
    return lines


# Hazards

@dataclass
class HazardSweep:
    source: int
    cell: str
    event: str
    pins: list
    edges: list
    side: dict
    output: str
    output_start: int
    slew_ps: float
    load_ff: float
    thresholds: dict
    tree: tuple
    points: list
    onsets: list

    @property
    def name(self) -> str:
        return f"{self.cell} {self.event}/{self.slew_ps:g}ps_{self.load_ff:g}fF"


def hazard_sweeps(files: list[dict]) -> list[HazardSweep]:
    return [HazardSweep(source, content["cell"], sweep["event"], sweep["pins"], sweep["edges"], sweep["side"],
                        content["output"], sweep["output_start"], float(sweep["slew_ps"]), float(sweep["load_ff"]),
                        content["thresholds"], content["tree"], sweep["points"], sweep["onsets"])
            for source, content in enumerate(files) for sweep in content["sweeps"]]


def pulse_levels(thresholds, output_start: int, vdd: float) -> tuple[float, float, float]:
    """Output, far and near thresholds in volts of a dip (output_start 1) or a bump (0)."""
    if output_start:
        names = ("output_threshold_pct_fall", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
    else:
        names = ("output_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_rise")
    return tuple(thresholds[name] / 100 * vdd for name in names)


def past(voltage: float, level: float, output_start: int) -> bool:
    """Strictly beyond level, away from the start."""
    return voltage < level if output_start else voltage > level


def at_start_side(voltage: float, level: float, output_start: int) -> bool:
    return voltage > level if output_start else voltage < level


def pulse_type(extreme_v: float, thresholds, output_start: int, vdd: float) -> str:
    output, far, _ = pulse_levels(thresholds, output_start, vdd)
    if past(extreme_v, far, output_start):
        return "full"
    return "runt" if past(extreme_v, output, output_start) else "none"


def width_ratio(predicted_ps: float, simulated_ps: float) -> float:
    return abs(predicted_ps - simulated_ps) / max(WIDTH_SHARE * simulated_ps, WIDTH_FLOOR_PS)


def simulate_hazard(runner: Runner, setup: Setup, sweep: HazardSweep, skews, key: str, label: str) -> dict:
    output_level, _, near = pulse_levels(sweep.thresholds, sweep.output_start, setup.vdd)
    away, back = ("fall", "rise") if sweep.output_start else ("rise", "fall")
    node = f"v({net(sweep.output)})"
    ramps, measures = place_ramps(setup, sweep.thresholds, sweep.pins, sweep.edges, sweep.slew_ps, skews)
    last_end = max(start + full for start, full, _ in ramps.values())
    shortest = min(full for _, full, _ in ramps.values())
    step, stop = step_and_stop(shortest, sweep.load_ff, last_end)

    # The return edge starts only after the last input and must settle past the near
    # threshold, so we give it twice the room that a merge deck leaves for its crossing.
    stop += stop - last_end
    measures += [f"meas tran v_extreme {'min' if sweep.output_start else 'max'} {node}",
                 crossing("t_away", net(sweep.output), output_level, away),
                 crossing("t_back", net(sweep.output), output_level, back),
                 f"meas tran t_again when {node}={output_level:.9g} {away}=2",
                 f"meas tran v_start find {node} at=0",
                 f"meas tran v_stop find {node} at={stop:.6f}p"]
    # The analysis runs ten steps past the measured stop, because its last time point can
    # fall just short of the stop time and a find there then fails as out of interval.
    deck = deck_text(setup, f"unseen hazard {label}", ramps, sweep.side, sweep.output, sweep.load_ff, measures,
                     step, stop + 10 * step)
    values = runner.run(key, label, deck, [f"t_{pin.lower()}" for pin in sweep.pins] +
                        ["v_extreme", "v_start", "v_stop"], optional=("t_away", "t_back", "t_again"))

    if not at_start_side(values["v_start"], near, sweep.output_start):
        raise BenchError(f"{label}: the output starts at {values['v_start']:.4g} V, short of {near:.4g} V")
    input_crossings(values, sweep.pins, skews, label)
    if "t_again" in values:
        raise BenchError(f"{label}: the output crosses {output_level:.4g} V away from its start again at "
                         f"{values['t_again'] * 1e12:.3f} ps, so there is more than one pulse")
    if not at_start_side(values["v_stop"], near, sweep.output_start):
        raise BenchError(f"{label}: the output is at {values['v_stop']:.4g} V at {stop:.1f} ps, so it has not "
                         f"returned past {near:.4g} V")
    kind = pulse_type(values["v_extreme"], sweep.thresholds, sweep.output_start, setup.vdd)
    width = None
    if kind != "none":
        missing = [name for name in ("t_away", "t_back") if name not in values]
        if missing:
            raise BenchError(f"{label}: the extreme {values['v_extreme']:.4g} V passes {output_level:.4g} V, "
                             f"but {' and '.join(missing)} found no crossing")
        width = (values["t_back"] - values["t_away"]) * 1e12
    return {"sim_type": kind, "extreme_v": values["v_extreme"], "sim_width_ps": width}


def judge_point(point: dict, result: dict) -> dict:
    predicted, simulated = point["type"], result["sim_type"]
    both_full = predicted == "full" and simulated == "full"
    return {"id": point["id"], "type": predicted, "width_ps": point["width_ps"], "sim_type": simulated,
            "extreme_v": result["extreme_v"], "sim_width_ps": result["sim_width_ps"],
            "ratio": width_ratio(point["width_ps"], result["sim_width_ps"]) if both_full else None,
            "type_miss": predicted is not None and predicted != simulated}


def find_onset(passes, spread_ps: float, label: str) -> float:
    """Our own onset along the ray, bracketed around spread_ps and bisected to ONSET_RESOLUTION_PS."""
    offsets = [ONSET_PROBE_PS * count for count in range(1, round(ONSET_REACH_PS / ONSET_PROBE_PS) + 1)]
    low = high = None
    if spread_ps == 0:
        if passes(0.0):
            return 0.0
        low = 0.0
    else:
        for offset in offsets:
            distance = max(spread_ps - offset, 0.0)
            if not passes(distance):
                low = distance
                break
            high = distance

            # a pulse at simultaneous arrival puts the onset there, as the sweep reports it
            if distance == 0:
                return 0.0
        if low is None:
            raise BenchError(f"{label}: still passes {ONSET_REACH_PS:g} ps nearer the origin than {spread_ps:g} ps")
    if high is None:
        for offset in offsets:
            distance = spread_ps + offset
            if passes(distance):
                high = distance
                break
            low = distance
        if high is None:
            raise BenchError(f"{label}: does not pass up to {ONSET_REACH_PS:g} ps past {spread_ps:g} ps")

    while high - low > ONSET_RESOLUTION_PS:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def judge_onset(onset: dict, label: str, simulate) -> dict:
    """simulate(skews) gives a deck's result, so a test can stand in for ngspice."""
    wanted = ("runt", "full") if onset["kind"] == "runt" else ("full",)

    def passes(distance: float) -> bool:
        return simulate([step * distance for step in onset["direction"]])["sim_type"] in wanted

    found = find_onset(passes, float(onset["spread_ps"]), f"{label} ({onset['kind']} onset)")
    return {"id": onset["id"], "kind": onset["kind"], "spread_ps": onset["spread_ps"], "sim_spread_ps": found,
            "miss_ps": abs(onset["spread_ps"] - found)}


def hazard_anchor_points(sweeps: list[HazardSweep]) -> list[Point]:
    points = []
    for sweep in sweeps:
        for pin, state in first_moves(sweep.tree, sweep.pins, sweep.edges, sweep.side):
            points.append(Point(sweep.source, f"{sweep.event}/anchor", "anchor", None, sweep.name, sweep.cell,
                                sweep.event, sweep.pins, sweep.edges, sweep.side, sweep.output,
                                "fall" if sweep.output_start else "rise", sweep.slew_ps, sweep.load_ff, [], 0.0,
                                pin, sweep.thresholds, pin, state))
    return points


def judge_hazards(runner: Runner, setup: Setup, sweeps: list[HazardSweep], jobs: int):
    """Every point and onset of the sweeps, and the delays of the kit anchor."""
    singles = list({single_key(point): point for point in hazard_anchor_points(sweeps)}.values())

    def judge_at_point(sweep, point, key):
        skews = [float(skew) for skew in point["skews_ps"]]
        return judge_point(point, simulate_hazard(runner, setup, sweep, skews, key, f"{sweep.cell} {point['id']}"))

    def judge_along_ray(sweep, onset, number):
        probes = itertools.count()
        label = f"{sweep.cell} {onset['id']}"

        def simulate(skews):
            where = ",".join(f"{skew:.3f}" for skew in skews)
            return simulate_hazard(runner, setup, sweep, skews, f"onset{number}_{next(probes)}",
                                   f"{label} at {where} ps")

        return judge_onset(onset, label, simulate)

    guarded = stop_on_first_failure()

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as executor:
        single_futures = [executor.submit(guarded, simulate_single, runner, setup, point, f"hazard_single{number}")
                          for number, point in enumerate(singles)]
        point_futures, onset_futures = [], []
        points = onsets = 0
        for sweep in sweeps:
            point_futures.append([executor.submit(guarded, judge_at_point, sweep, point, f"hazard{points + index}")
                                  for index, point in enumerate(sweep.points)])
            onset_futures.append([executor.submit(guarded, judge_along_ray, sweep, onset, onsets + index)
                                  for index, onset in enumerate(sweep.onsets)])
            points += len(sweep.points)
            onsets += len(sweep.onsets)
        for future in [*single_futures, *itertools.chain(*point_futures, *onset_futures)]:
            error = future.exception()
            if error is not None:
                executor.shutdown(wait=True, cancel_futures=True)
                raise error

    judged = [(sweep, [future.result() for future in mine], [future.result() for future in theirs])
              for sweep, mine, theirs in zip(sweeps, point_futures, onset_futures)]
    return judged, singles, [{"d_c_ps": future.result()} for future in single_futures]


def hazard_table(judged) -> list[str]:
    lines = [f"{'hazard point':<44} {'skews_ps':>17} {'type':>5} {'sim':>5} {'extreme_v':>9} {'width_ps':>8} "
             f"{'sim_ps':>8} {'ratio':>7} miss"]
    for sweep, points, _ in judged:
        for point, record in zip(sweep.points, points):
            skews = ",".join(f"{float(skew):.3f}" for skew in point["skews_ps"])
            width = "-" if record["width_ps"] is None else f"{record['width_ps']:.3f}"
            simulated = "-" if record["sim_width_ps"] is None else f"{record['sim_width_ps']:.3f}"
            ratio = "-" if record["ratio"] is None else f"{record['ratio']:.4f}"
            lines.append(f"{sweep.cell + ' ' + record['id']:<44} {skews:>17} {record['type'] or 'null':>5} "
                         f"{record['sim_type']:>5} {record['extreme_v']:9.4f} {width:>8} {simulated:>8} "
                         f"{ratio:>7} {'yes' if record['type_miss'] else 'no'}")
    lines.append(f"{'hazard onset':<44} {'kind':>5} {'direction':>17} {'spread_ps':>9} {'sim_ps':>8} {'miss_ps':>8}")
    for sweep, _, onsets in judged:
        for onset, record in zip(sweep.onsets, onsets):
            direction = ",".join(f"{float(step):.3f}" for step in onset["direction"])
            lines.append(f"{sweep.cell + ' ' + record['id']:<44} {record['kind']:>5} {direction:>17} "
                         f"{float(record['spread_ps']):9.3f} {record['sim_spread_ps']:8.3f} "
                         f"{record['miss_ps']:8.3f}")
    return lines


def hazard_figure_lines(judged) -> list[str]:
    points = [record for _, mine, _ in judged for record in mine]
    onsets = [record for _, _, theirs in judged for record in theirs]
    ratios = [record["ratio"] for record in points if record["ratio"] is not None]
    lines = [f"hazard_points = {len(points)}",
             f"hazard_full_judged = {len(ratios)}",
             f"hazard_unpredicted = {sum(record['type'] is None for record in points)}",
             f"hazard_onsets = {len(onsets)}",
             f"hazard_type_misses = {sum(record['type_miss'] for record in points)}"]

    # with nothing to judge a figure stays unprinted, so signoff finds its row not measured
    if ratios:
        lines.append(f"hazard_width_worst_ratio = {worst(ratios):.4f}")
    if onsets:
        lines.append(f"hazard_onset_worst_miss_ps = {worst(record['miss_ps'] for record in onsets):.4f}")
    return lines


def rounded(record: dict, *names: str) -> dict:
    return {**record, **{name: round(record[name], 6) for name in names if record[name] is not None}}


def write_hazard_record(path: Path, content: dict, judged) -> None:
    record = {"format": 1, "bench": "benches/unseen.py", "hazards": str(path), "sha256": content["sha256"],
              "corner": content["corner"], "cell": content["cell"],
              "points": [rounded(point, "extreme_v", "sim_width_ps", "ratio")
                         for _, points, _ in judged for point in points],
              "onsets": [rounded(onset, "sim_spread_ps", "miss_ps") for _, _, onsets in judged for onset in onsets]}
    write_atomically(path.parent / "hazards_judged.json", record)


# Output

def figure_name(*parts: str) -> str:
    return re.sub(r"\W", "_", "_".join(parts))


def print_table(points: list[Point], results: list[dict]) -> None:
    print(f"{'point':<44} {'kind':<8} {'skews_ps':>21} {'pin':>3} {'pred_ps':>10} {'sim_ps':>10} {'t_c_ps':>10} "
          f"{'d_c_ps':>9} {'shift_ps':>9} {'error_ps':>8} {'bound_ps':>8} {'ratio':>7}")
    for point, result in zip(points, results):
        skews = ",".join(f"{skew:.3f}" for skew in point.skews_ps)
        print(f"{point.name:<44} {point.kind:<8} {skews:>21} {point.ours:>3} {point.predicted_ps:10.3f} "
              f"{result['t_sim_ps']:10.3f} {result['t_c_ps']:10.3f} {result['d_c_ps']:9.3f} "
              f"{result['shift_ps']:9.3f} {result['error_ps']:8.3f} {result['bound_ps']:8.3f} "
              f"{result['ratio']:7.4f}")


def write_record(path: Path, content: dict, points: list[Point], results: list[dict]) -> None:
    record = {"format": 1, "bench": "benches/unseen.py", "predictions": str(path), "sha256": content["sha256"],
              "corner": content["corner"], "cell": content["cell"], "points": []}
    for point, result in zip(points, results):
        record["points"].append({
            "id": point.id, "kind": point.kind, "left_out": point.left_out,
            "event": point.event, "slew_ps": point.slew_ps, "load_ff": point.load_ff,
            "skews_ps": point.skews_ps, "controlling": point.ours, "t_out_ps": point.predicted_ps,
            **{name: round(value, 6) for name, value in result.items()}})
    write_atomically(path.parent / "unseen.json", record)


def write_atomically(target: Path, record: dict) -> None:
    handle, temporary = tempfile.mkstemp(prefix=f".{target.stem}.", suffix=".json", dir=target.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=1)
            stream.write("\n")
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def figure_lines(points: list[Point], results: list[dict]) -> tuple[list[str], list[str]]:
    """The figures over the sweeps that are not left out, and the left-out events that pass now."""
    kept = {kind: [] for kind in KINDS.values()}
    events, left_out, reasons = {}, {}, {}
    for point, result in zip(points, results):
        key = (point.cell, point.event)
        if point.left_out is None:
            kept[point.kind].append(result)
            if point.kind == "unseen":
                events.setdefault(key, []).append(result["ratio"])
        elif point.kind == "unseen":
            left_out.setdefault(key, []).append(result["ratio"])
            reasons.setdefault(key, set()).add(point.left_out)

    lines = [f"unseen_points = {len(kept['unseen'])}",
             f"unseen_worst_ratio = {worst(result['ratio'] for result in kept['unseen']):.4f}",
             f"unseen_control_worst_ps = {worst(result['error_ps'] for result in kept['control']):.4f}"]
    # with no extremes at all the figure stays unprinted, so signoff finds its row not measured
    if kept["extreme"]:
        lines.append(f"unseen_extreme_worst_ratio = {worst(result['ratio'] for result in kept['extreme']):.4f}")
    for (cell, event), ratios in events.items():
        lines.append(f"{figure_name('unseen_worst_ratio', cell, event)} = {worst(ratios):.4f}")

    passing = []
    for (cell, event), ratios in left_out.items():
        ratio = worst(ratios)
        lines.append(f"{figure_name('unseen_left_out_ratio', cell, event)} = {ratio:.4f}")
        if ratio <= 1:
            because = "; ".join(sorted(reasons[(cell, event)]))
            passing.append(f"{cell} {event} is left out ({because}) but its worst unseen ratio "
                           f"is {ratio:.4f}: the event passes now and must be taken back, with its pending row "
                           f"removed")
    return lines, passing


# Main

def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def default_jobs() -> int:
    value = os.environ.get("UGLI_JOBS")
    if value:
        try:
            return int(value)
        except ValueError:
            raise BenchError(f"UGLI_JOBS={value!r} is not a whole number") from None
    return os.cpu_count() or 1


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Judge the sweep's merge and hazard tables with fresh ngspice runs.")
    parser.add_argument("files", nargs="*",
                        help=f"{PREDICTIONS} and {HAZARDS} files (default: every one under build/mis)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: UGLI_JOBS, else the core count)")
    parser.add_argument("--cell", help="judge only this cell's files; signoff's netlist holds the bench's cell alone")
    arguments = parser.parse_args(argv)

    try:
        jobs = arguments.jobs if arguments.jobs is not None else default_jobs()
        if jobs < 1:
            raise BenchError(f"--jobs {jobs}: at least one")
        work = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from None

        paths = find_inputs(arguments.files)
        files = [read_hazards(path) if path.name == HAZARDS else read_predictions(path) for path in paths]
        if arguments.cell is not None:
            kept = [(path, content) for path, content in zip(paths, files) if content["cell"] == arguments.cell]
            if not kept:
                raise BenchError(f"no {PREDICTIONS} or {HAZARDS} of {arguments.cell} among {len(paths)} files")
            paths, files = [path for path, _ in kept], [content for _, content in kept]
        liberty = kit_liberty(corner)
        for path, content in zip(paths, files):
            if not math.isclose(content["vdd"], vdd, rel_tol=0, abs_tol=1e-9):
                raise BenchError(f"{path}: vdd {content['vdd']} V, the corner has {vdd} V")
            if content["corner"] != corner:
                raise BenchError(f"{path}: corner {content['corner']}, signoff runs {corner}")
            if Path(content["liberty"]).resolve() != liberty.resolve():
                raise BenchError(f"{path}: liberty {content['liberty']} is not the kit's {liberty}")
        thresholds = read_thresholds(str(liberty))
        for content in files:
            content["thresholds"] = thresholds
        cells = {content["cell"] for content in files}
        if len(cells) != 1:
            raise BenchError(f"sweep files of more than one cell: {', '.join(sorted(cells))}")
        cell = cells.pop()
        setup = Setup(header, netlist, vdd, cell, subckt_ports(netlist, cell))
        for path, content in zip(paths, files):
            inputs = variables(content["tree"])
            for port in setup.ports:
                if port.upper() not in SUPPLY_PORTS and port not in inputs and port != content["output"]:
                    raise BenchError(f"{path}: port {port} of {cell} is neither an input nor the output")
            if content["output"] not in setup.ports or not inputs <= set(setup.ports):
                raise BenchError(f"{path}: the function's pins are not all ports of {cell}")
        library = read_liberty(liberty)
        tables = {content["output"]: kit_tables(library, liberty, cell, content["output"]) for content in files}

        merges = [(path, content) for path, content in zip(paths, files) if path.name != HAZARDS]
        hazards = [(path, content) for path, content in zip(paths, files) if path.name == HAZARDS]
        points = collect_points([content for _, content in merges])
        sweeps = hazard_sweeps([content for _, content in hazards])
        runner = Runner(work, jobs)
        results, anchors, judged, hazard_anchors = [], [], [], []
        if points:
            results = simulate_all(runner, setup, points, jobs)
            anchors = anchor(points, results, tables)
        if sweeps:
            judged, singles, delays = judge_hazards(runner, setup, sweeps, jobs)
            hazard_anchors = anchor(singles, delays, tables)
    except BenchError as error:
        print(f"unseen: {error}", file=sys.stderr)
        return 1

    if points:
        print_table(points, results)
        print("\n".join(anchors))
    if sweeps:
        print("\n".join(hazard_table(judged)))
        print("\n".join(hazard_anchors))
    try:
        for source, (path, content) in enumerate(merges):
            mine = [(point, result) for point, result in zip(points, results) if point.source == source]
            target = path.parent / "unseen.json"
            write_record(path, content, [point for point, _ in mine], [result for _, result in mine])
        for source, (path, content) in enumerate(hazards):
            target = path.parent / "hazards_judged.json"
            write_hazard_record(path, content, [entry for entry in judged if entry[0].source == source])
    except OSError as error:
        print(f"unseen: {target}: cannot write it ({error})", file=sys.stderr)
        return 1

    lines, passing = [], []
    try:
        if points:
            lines, passing = figure_lines(points, results)
        if sweeps:
            lines += hazard_figure_lines(judged)
    except BenchError as error:
        print(f"unseen: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for message in passing:
        print(f"unseen: {message}", file=sys.stderr)
    return 1 if passing else 0

if __name__ == "__main__":
    sys.exit(main())
