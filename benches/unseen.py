#!/usr/bin/env python3
"""Sweep predictions at unseen skews, judged against our own ngspice decks."""

import argparse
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
TIE_PS = 1e-6
BOUND_SHARE = 0.05
BOUND_FLOOR_PS = 2.0
PLACEMENT_TOLERANCE_PS = 0.1
LEAD_PS = 50.0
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


def read_predictions(path: Path) -> dict:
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

    where = str(path)
    if _get(content, "format", int, where) != FORMAT:
        raise BenchError(f"{path}: format {content['format']}, expected {FORMAT}")
    for key in ("generator", "cell", "output", "function", "liberty", "corner"):
        _get(content, key, str, where)
    _number(content, "vdd", where)
    _get(content, "seed", int, where)
    tree = parse_function(content["function"])
    sweeps = _get(content, "sweeps", list, where)
    if not sweeps:
        raise BenchError(f"{path}: no sweeps")

    for number, sweep in enumerate(sweeps):
        at = f"{path}: sweeps[{number}]"
        _get(sweep, "event", str, at)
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
        output_edge = _get(sweep, "output_edge", str, at)
        if output_edge not in EDGES:
            raise BenchError(f"{at}: output_edge must be rise or fall")
        if _number(sweep, "slew_ps", at) <= 0 or _number(sweep, "load_ff", at) < 0:
            raise BenchError(f"{at}: slew_ps must be positive and load_ff not negative")
        _number(sweep, "range_ps", at)

        start = {**side, **{pin: start_value(edge) for pin, edge in zip(pins, edges)}}
        end = {**side, **{pin: 1 - start_value(edge) for pin, edge in zip(pins, edges)}}
        if evaluate(tree, start) != start_value(output_edge) or evaluate(tree, end) == start_value(output_edge):
            raise BenchError(f"{at}: the function does not take {content['output']} {output_edge} in this event")

        points = _get(sweep, "points", list, at)
        if not points:
            raise BenchError(f"{at}: no points")
        for index, point in enumerate(points):
            here = f"{at}.points[{index}]"
            skews = _get(point, "skews_ps", list, here)
            if len(skews) != len(pins) - 1 or not all(
                    isinstance(skew, (int, float)) and not isinstance(skew, bool) and math.isfinite(skew)
                    for skew in skews):
                raise BenchError(f"{here}: skews_ps must hold {len(pins) - 1} numbers")
            _number(point, "t_out_ps", here)
            controlling = _get(point, "controlling", str, here)
            if controlling not in pins:
                raise BenchError(f"{here}: controlling {controlling!r} is not a switching pin")
            times = arrivals(skews)
            ours = controlling_pin(tree, pins, edges, side, arrival_order(times))
            allowed = {controlling_pin(tree, pins, edges, side, order) for order in tied_orders(times)}
            if controlling not in allowed:
                raise BenchError(f"{here}: controlling is {controlling}, but {ours} moves the output in that order")
    content["tree"] = tree
    content["sha256"] = hashlib.sha256(data).hexdigest()
    return content


def find_predictions(arguments: list[str]) -> list[Path]:
    if arguments:
        return [Path(argument) for argument in arguments]
    found = sorted(Path("build/mis").glob("**/predictions.json"))
    if not found:
        raise BenchError("no predictions.json under build/mis")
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
        pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
        spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        try:
            init = spiceinit.read_text()
        except OSError as error:
            raise BenchError(f"{spiceinit}: cannot read it ({error.strerror or error})") from error
        self.environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
        self.folders = queue.Queue()
        for worker in range(jobs):
            folder = work / f"run{worker}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
            self.folders.put(folder)

    def run(self, name: str, label: str, deck: str, wanted: list[str]) -> dict[str, float]:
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
        thresholds = content["thresholds"]
        for sweep in content["sweeps"]:
            for index, record in enumerate(sweep["points"]):
                point = Point(source, f"{content['cell']} {sweep['event']} {sweep['slew_ps']:g}ps "
                              f"{sweep['load_ff']:g}fF #{index}", content["cell"], sweep["event"],
                              sweep["pins"], sweep["edges"], sweep["side"], content["output"],
                              sweep["output_edge"], float(sweep["slew_ps"]), float(sweep["load_ff"]),
                              [float(skew) for skew in record["skews_ps"]], float(record["t_out_ps"]),
                              record["controlling"], thresholds)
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


def simulate_point(runner: Runner, setup: Setup, point: Point, key: str) -> dict[str, float]:
    thresholds = point.thresholds
    times = arrivals(point.skews_ps)
    lead = [threshold_delay(thresholds, edge, point.slew_ps) for edge in point.edges]
    base = LEAD_PS + max(offset - time for offset, time in zip(lead, times))
    ramps, measures = {}, []
    for pin, edge, time, offset in zip(point.pins, point.edges, times, lead):
        ramps[pin] = (base + time - offset, ramp_time(thresholds, edge, point.slew_ps), edge)
        level = thresholds[f"input_threshold_pct_{edge}"] / 100 * setup.vdd
        measures.append(crossing(f"t_{pin.lower()}", net(pin), level, edge))
    out_level = thresholds[f"output_threshold_pct_{point.output_edge}"] / 100 * setup.vdd
    measures += output_measures(point.output, out_level, point.output_edge)
    last_end = max(start + full for start, full, _ in ramps.values())
    shortest = min(full for _, full, _ in ramps.values())
    step, stop = step_and_stop(shortest, point.load_ff, last_end)
    deck = deck_text(setup, f"unseen point {point.name}", ramps, point.side, point.output, point.load_ff,
                     measures, step, stop)
    values = runner.run(key, point.name, deck, [f"t_{pin.lower()}" for pin in point.pins] + ["t_out", "v_start"])
    check_start(values, out_level, point.output_edge, point.name)

    crossings = {pin: values[f"t_{pin.lower()}"] * 1e12 for pin in point.pins}
    for pin, time in zip(point.pins, times):
        placed = crossings[pin] - crossings[point.pins[0]]
        if abs(placed - time) > PLACEMENT_TOLERANCE_PS:
            raise BenchError(f"{point.name}: {pin} crosses at {placed:.3f} ps, placed at {time:.3f} ps")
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


def simulate_all(runner: Runner, setup: Setup, points: list[Point], jobs: int) -> list[dict]:
    singles = {}
    for point in points:
        singles.setdefault(single_key(point), point)
    single_names = {key: f"single{number}" for number, key in enumerate(singles)}

    failed = threading.Event()

    def guarded(function, *arguments):
        if failed.is_set():
            return None
        try:
            return function(*arguments)
        except BaseException:
            failed.set()
            raise

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as executor:
        single_futures = {key: executor.submit(guarded, simulate_single, runner, setup, point, single_names[key])
                          for key, point in singles.items()}
        point_futures = [executor.submit(guarded, simulate_point, runner, setup, point, f"point{number}")
                         for number, point in enumerate(points)]
        for future in [*single_futures.values(), *point_futures]:
            error = future.exception()
            if error is not None:
                executor.shutdown(wait=True, cancel_futures=True)
                raise error

    results = []
    for point, future in zip(points, point_futures):
        measured = future.result()
        d_c = single_futures[single_key(point)].result()
        results.append({**measured, "d_c_ps": d_c,
                        **figures(point.predicted_ps, measured["t_sim_ps"], measured["t_c_ps"], d_c)})
    return results


# Output

def figure_name(*parts: str) -> str:
    return re.sub(r"\W", "_", "_".join(parts))


def print_table(points: list[Point], results: list[dict]) -> None:
    print(f"{'point':<44} {'skews_ps':>17} {'pin':>4} {'pred_ps':>9} {'sim_ps':>9} {'t_c_ps':>9} "
          f"{'d_c_ps':>9} {'shift_ps':>9} {'error_ps':>8} {'bound_ps':>8} {'ratio':>7}")
    for point, result in zip(points, results):
        skews = ",".join(f"{skew:.3f}" for skew in point.skews_ps)
        print(f"{point.name:<44} {skews:>17} {point.ours:>4} {point.predicted_ps:9.3f} {result['t_sim_ps']:9.3f} "
              f"{result['t_c_ps']:9.3f} {result['d_c_ps']:9.3f} {result['shift_ps']:9.3f} "
              f"{result['error_ps']:8.3f} {result['bound_ps']:8.3f} {result['ratio']:7.4f}")


def write_record(path: Path, content: dict, points: list[Point], results: list[dict]) -> None:
    record = {"format": 1, "bench": "benches/unseen.py", "predictions": str(path), "sha256": content["sha256"],
              "corner": content["corner"], "cell": content["cell"], "points": []}
    for point, result in zip(points, results):
        record["points"].append({
            "event": point.event, "slew_ps": point.slew_ps, "load_ff": point.load_ff,
            "skews_ps": point.skews_ps, "controlling": point.ours, "t_out_ps": point.predicted_ps,
            **{name: round(value, 6) for name, value in result.items()}})
    target = path.parent / "unseen.json"
    handle, temporary = tempfile.mkstemp(prefix=".unseen.", suffix=".json", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=1)
            stream.write("\n")
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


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
    parser = argparse.ArgumentParser(description="Judge sweep predictions at unseen skews with fresh ngspice runs.")
    parser.add_argument("files", nargs="*", help="predictions.json files (default: every one under build/mis)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: UGLI_JOBS, else the core count)")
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

        paths = find_predictions(arguments.files)
        files = [read_predictions(path) for path in paths]
        for path, content in zip(paths, files):
            if not math.isclose(content["vdd"], vdd, rel_tol=0, abs_tol=1e-9):
                raise BenchError(f"{path}: vdd {content['vdd']} V, the corner has {vdd} V")
            if content["corner"] != corner:
                raise BenchError(f"{path}: corner {content['corner']}, signoff runs {corner}")
            content["thresholds"] = read_thresholds(content["liberty"])
        cells = {content["cell"] for content in files}
        if len(cells) != 1:
            raise BenchError(f"predictions of more than one cell: {', '.join(sorted(cells))}")
        cell = cells.pop()
        setup = Setup(header, netlist, vdd, cell, subckt_ports(netlist, cell))
        for path, content in zip(paths, files):
            inputs = variables(content["tree"])
            for port in setup.ports:
                if port.upper() not in SUPPLY_PORTS and port not in inputs and port != content["output"]:
                    raise BenchError(f"{path}: port {port} of {cell} is neither an input nor the output")
            if content["output"] not in setup.ports or not inputs <= set(setup.ports):
                raise BenchError(f"{path}: the function's pins are not all ports of {cell}")
        points = collect_points(files)

        runner = Runner(work, jobs)
        results = simulate_all(runner, setup, points, jobs)
    except BenchError as error:
        print(f"unseen: {error}", file=sys.stderr)
        return 1

    print_table(points, results)
    for source, (path, content) in enumerate(zip(paths, files)):
        mine = [(point, result) for point, result in zip(points, results) if point.source == source]
        try:
            write_record(path, content, [point for point, _ in mine], [result for _, result in mine])
        except OSError as error:
            print(f"unseen: {path.parent / 'unseen.json'}: cannot write it ({error})", file=sys.stderr)
            return 1

    print(f"unseen_points = {len(points)}")
    print(f"unseen_worst_ratio = {worst(result['ratio'] for result in results):.4f}")
    events = {}
    for point, result in zip(points, results):
        events.setdefault((point.cell, point.event), []).append(result["ratio"])
    for (cell_name, event), ratios in events.items():
        print(f"{figure_name('unseen_worst_ratio', cell_name, event)} = {worst(ratios):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
