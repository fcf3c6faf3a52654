"""Cell logic: Liberty functions, single-input arcs and multiple-input events."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from typing import Callable


class LogicError(Exception):
    pass


# Liberty function expressions

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'*&+|^()]))")


def parse_function(expression: str) -> tuple[Callable[[dict], bool], list[str]]:
    """A Liberty function as a callable of a pin-value dict, and the pins it reads."""
    tokens = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"cannot read function {expression!r} at {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
    tokens.append(("end", ""))
    pins: list[str] = []
    index = 0

    def peek():
        return tokens[index]

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    # precedence as in Liberty: ! and postfix ' first, then ^, then * & or juxtaposition, then + |
    def primary():
        kind, value = take()
        if kind == "op" and value == "!":
            inner = primary()
            node = lambda v, inner=inner: not inner(v)
        elif kind == "op" and value == "(":
            node = disjunction()
            if take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in {expression!r}")
        elif kind == "name":
            if value not in pins:
                pins.append(value)
            node = lambda v, name=value: bool(v[name])
        elif kind == "const":
            node = lambda v, constant=value == "1": constant
        else:
            raise LogicError(f"unexpected {value!r} in {expression!r}")
        while peek() == ("op", "'"):
            take()
            node = lambda v, inner=node: not inner(v)
        return node

    def exclusive():
        node = primary()
        while peek() == ("op", "^"):
            take()
            right = primary()
            node = lambda v, a=node, b=right: a(v) != b(v)
        return node

    def conjunction():
        node = exclusive()
        while peek()[0] in ("name", "const") or peek() in (("op", "*"), ("op", "&"), ("op", "!"), ("op", "(")):
            if peek() in (("op", "*"), ("op", "&")):
                take()
            right = exclusive()
            node = lambda v, a=node, b=right: a(v) and b(v)
        return node

    def disjunction():
        node = conjunction()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            right = conjunction()
            node = lambda v, a=node, b=right: a(v) or b(v)
        return node

    root = disjunction()
    if peek()[0] != "end":
        raise LogicError(f"trailing text in function {expression!r}")
    return root, pins


@dataclass(frozen=True)
class CellLogic:
    """One output of a cell: its function over the inputs in port order."""

    name: str
    output: str
    inputs: tuple[str, ...]
    function: Callable[[dict], bool] = field(compare=False, repr=False)

    @classmethod
    def from_liberty(cls, name: str, output: str, expression: str, port_order: list[str]) -> "CellLogic":
        function, pins = parse_function(expression)
        inputs = tuple(port for port in port_order if port in pins)
        missing = set(pins) - set(inputs)
        if missing:
            raise LogicError(f"{name}: function reads {sorted(missing)}, which are not ports")
        return cls(name, output, inputs, function)

    def __call__(self, values: dict) -> int:
        return int(self.function(values))


def when_expression(side: dict) -> str:
    return "&".join(name if value else f"!{name}" for name, value in side.items())


def sdf_condition(side: dict) -> str:
    return " && ".join(f"{name} == 1'b{value}" for name, value in side.items())


# Single-input arcs

@dataclass(frozen=True)
class Arc:
    """One related pin at one sensitising side state."""

    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str  # positive_unate or negative_unate

    @property
    def side_dict(self) -> dict:
        return dict(self.side)

    def input_edge(self, output_edge: str) -> str:
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"

    @property
    def label(self) -> str:
        state = " ".join(f"{name}={value}" for name, value in self.side)
        return f"{self.pin}->{self.output} {state}".strip()


@dataclass
class TimingGroup:
    """One Liberty timing group: conditional arcs carry when, the default one the slowest state."""

    pin: str
    output: str
    arcs: list[Arc]
    when: str | None
    sdf_cond: str | None

    @property
    def sense(self) -> str:
        senses = {arc.sense for arc in self.arcs}
        return senses.pop() if len(senses) == 1 else "non_unate"


def sensitising_arcs(logic: CellLogic, pin: str) -> list[Arc]:
    others = [name for name in logic.inputs if name != pin]
    arcs = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low = logic({**side, pin: 0})
        high = logic({**side, pin: 1})
        if low != high:
            sense = "positive_unate" if high else "negative_unate"
            arcs.append(Arc(logic.name, pin, logic.output, tuple(side.items()), sense))
    return arcs


def timing_groups(logic: CellLogic) -> list[TimingGroup]:
    groups = []
    for pin in logic.inputs:
        arcs = sensitising_arcs(logic, pin)
        if not arcs:
            continue
        if len(arcs) == 1:
            groups.append(TimingGroup(pin, logic.output, arcs, None, None))
            continue
        for arc in arcs:
            side = arc.side_dict
            groups.append(TimingGroup(pin, logic.output, [arc], when_expression(side), sdf_condition(side)))
        groups.append(TimingGroup(pin, logic.output, arcs, None, None))
    return groups


# Multiple-input events

@dataclass(frozen=True)
class Event:
    """Two or three inputs that each make one transition, the others held.

    A merge moves the output to a new value. A hazard returns it to its start
    value. A merge that some arrival order makes cross more than once is
    flagged as reconvergent, because one output time cannot describe it.
    """

    cell: str
    output: str
    pins: tuple[str, ...]
    edges: tuple[str, ...]
    side: tuple[tuple[str, int], ...]
    kind: str
    output_start: int
    output_end: int
    reconvergent: bool

    @property
    def side_dict(self) -> dict:
        return dict(self.side)

    @property
    def name(self) -> str:
        moves = "_".join(f"{pin}{'r' if edge == 'rise' else 'f'}" for pin, edge in zip(self.pins, self.edges))
        held = "".join(f"_{name}{value}" for name, value in self.side)
        return f"{moves}{held}"

    @property
    def output_edge(self) -> str | None:
        if self.kind != "merge":
            return None
        return "rise" if self.output_end else "fall"

    def start_values(self) -> dict:
        return {**self.side_dict, **{pin: int(edge == "fall") for pin, edge in zip(self.pins, self.edges)}}

    def end_values(self) -> dict:
        return {**self.side_dict, **{pin: int(edge == "rise") for pin, edge in zip(self.pins, self.edges)}}


def events(logic: CellLogic) -> list[Event]:
    """Every set of two or three switching inputs, edges and side state in which
    each switching input changes the output for some arrival order."""
    found = []
    for size in (2, 3):
        for pins in itertools.combinations(logic.inputs, size):
            others = [name for name in logic.inputs if name not in pins]
            for rising in itertools.product((0, 1), repeat=size):
                edges = tuple("rise" if r else "fall" for r in rising)
                for held in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, held))
                    start = {**side, **{pin: 1 - r for pin, r in zip(pins, rising)}}
                    end = {**side, **{pin: r for pin, r in zip(pins, rising)}}
                    changed = dict.fromkeys(pins, False)
                    most_flips = 0
                    for order in itertools.permutations(pins):
                        values = dict(start)
                        level = logic(values)
                        flips = 0
                        for pin in order:
                            values[pin] = 1 - values[pin]
                            new = logic(values)
                            if new != level:
                                changed[pin] = True
                                flips += 1
                            level = new
                        most_flips = max(most_flips, flips)
                    if not all(changed.values()):
                        continue
                    y0, y1 = logic(start), logic(end)
                    kind = "merge" if y0 != y1 else "hazard"
                    found.append(Event(logic.name, logic.output, pins, edges, tuple(side.items()), kind,
                                       y0, y1, kind == "merge" and most_flips > 1))
    return found
