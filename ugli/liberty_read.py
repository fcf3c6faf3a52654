"""Reading the kit Liberty: header thresholds, templates and NLDM tables."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
TIME_SCALE_PS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1000.0}
CAP_SCALE_FF = {"ff": 1.0, "pf": 1000.0}


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Liberty measurement levels as fractions of the supply."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    slew_derate: float

    def ramp_ps(self, slew_ps: float, edge: str) -> float:
        """0-100 % time of a straight ramp whose Liberty slew is slew_ps."""
        lower, upper = (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)
        return slew_ps * self.slew_derate / (upper - lower)


@dataclass
class Table:
    """NLDM table in ps and fF, indexed by input slew and output load."""

    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def lookup(self, slew: float, load: float) -> float:
        """Bilinear interpolation inside the index, as OpenSTA does; outside it is an error."""
        return float(bilinear(self.slews, self.loads, self.values, slew, load))


def inside(axis, x: float) -> bool:
    """Whether x lies in the index axis, allowing for rounding of the values read from the Liberty."""
    axis = np.asarray(axis, float)
    tolerance = 1e-9 * max(abs(axis[-1] - axis[0]), 1.0)
    return axis[0] - tolerance <= x <= axis[-1] + tolerance


def _segment(axis: np.ndarray, x: float, name: str) -> tuple[int, float]:
    if not inside(axis, x):
        raise LibertyError(f"{name} {x:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return 0, 0.0
    i = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2))
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def bilinear(slews, loads, values, slew: float, load: float) -> float:
    slews = np.asarray(slews, float)
    loads = np.asarray(loads, float)
    values = np.asarray(values, float)
    i, u = _segment(slews, slew, "slew")
    j, v = _segment(loads, load, "load")
    if len(slews) == 1:
        row = values[0]
        return row[j] * (1 - v) + row[j + 1] * v if len(loads) > 1 else row[0]
    if len(loads) == 1:
        return values[i, 0] * (1 - u) + values[i + 1, 0] * u
    return (
        values[i, j] * (1 - u) * (1 - v)
        + values[i + 1, j] * u * (1 - v)
        + values[i, j + 1] * (1 - u) * v
        + values[i + 1, j + 1] * u * v
    )


@dataclass
class KitArc:
    related_pin: str
    when: str | None
    sense: str
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class KitCell:
    name: str
    area: float
    functions: dict[str, str]
    inputs: list[str]
    arcs: dict[str, list[KitArc]]


def _unquote(value) -> str:
    return str(value).strip().strip('"')


def _number(group, name: str) -> float:
    value = group.get(name)
    if value is None:
        raise LibertyError(f"Liberty header has no attribute {name}")
    try:
        return float(_unquote(value))
    except ValueError as error:
        raise LibertyError(f"Liberty attribute {name} is not a number: {value}") from error


def _split_header(text: str) -> tuple[str, dict[str, str]]:
    """The library header, and each cell group's text, found without a full parse."""
    starts = [m.start() for m in re.finditer(r"^\s*cell\s*\(", text, re.M)]
    if not starts:
        return text, {}
    header = text[: starts[0]] + "}\n"
    cells = {}
    for position, start in enumerate(starts):
        end = starts[position + 1] if position + 1 < len(starts) else text.rindex("}")
        chunk = text[start:end]
        name = _unquote(re.match(r"\s*cell\s*\(\s*([^)]*)\)", chunk).group(1))
        cells[name] = chunk
    return header, cells


class KitLibrary:
    """A corner's Liberty, with the header parsed whole and cells parsed on request."""

    def __init__(self, path: str | Path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise LibertyError(f"{path}: {error}") from error
        header_text, self._cell_text = _split_header(text)
        try:
            self.header = parse_liberty(header_text)
        except Exception as error:
            raise LibertyError(f"{path}: header does not parse: {error}") from error
        self._unique_attributes()
        self.thresholds = self._thresholds()
        self.time_ps = self._scale("time_unit", TIME_SCALE_PS)
        self.cap_ff = self._capacitance_scale()
        self.units = {name: _unquote(self.header[name]) for name in UNIT_ATTRIBUTES if self.header.get(name)}
        self.templates = self._templates()
        self.default_max_transition_ps = self._positive("default_max_transition") * self.time_ps
        self._cells: dict[str, KitCell] = {}

    def _unique_attributes(self) -> None:
        # liberty-parser asserts on a repeated attribute when it is read, so name it here instead
        seen = set()
        for attribute in self.header.attributes:
            if attribute.name in seen:
                raise LibertyError(f"{self.path}: Liberty header sets {attribute.name} more than once")
            seen.add(attribute.name)

    def _positive(self, name: str) -> float:
        value = _number(self.header, name)
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"Liberty attribute {name} must be a positive number: {value}")
        return value

    def _thresholds(self) -> Thresholds:
        pct = {name: _number(self.header, name) for name in THRESHOLD_ATTRIBUTES}
        for name, value in pct.items():
            if name != "slew_derate_from_library" and not 0 < value < 100:
                raise LibertyError(f"Liberty attribute {name} is out of range: {value}")
        if not pct["slew_derate_from_library"] > 0:
            raise LibertyError("Liberty attribute slew_derate_from_library must be positive")
        for edge in ("rise", "fall"):
            lower, upper = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
            if not pct[lower] < pct[upper]:
                raise LibertyError(f"Liberty attribute {lower} ({pct[lower]:g}) must lie below "
                                   f"{upper} ({pct[upper]:g})")
        f = {name: value / 100.0 for name, value in pct.items()}
        return Thresholds(
            f["input_threshold_pct_rise"], f["input_threshold_pct_fall"],
            f["output_threshold_pct_rise"], f["output_threshold_pct_fall"],
            f["slew_lower_threshold_pct_rise"], f["slew_lower_threshold_pct_fall"],
            f["slew_upper_threshold_pct_rise"], f["slew_upper_threshold_pct_fall"],
            pct["slew_derate_from_library"],
        )

    def _scale(self, name: str, table: dict[str, float]) -> float:
        value = self.header.get(name)
        if value is None:
            raise LibertyError(f"Liberty header has no attribute {name}")
        unit = _unquote(value).lower().replace(" ", "")
        if unit not in table:
            raise LibertyError(f"Liberty attribute {name} has an unknown unit: {unit}")
        return table[unit]

    def _capacitance_scale(self) -> float:
        value = self.header.get("capacitive_load_unit")
        if value is None:
            raise LibertyError("Liberty header has no attribute capacitive_load_unit")
        parts = list(value) if isinstance(value, (list, tuple)) else re.split(r"\s*,\s*", str(value).strip("() "))
        parts = [_unquote(part).strip("'").lower() for part in parts]
        match = len(parts) == 2 and re.fullmatch(r"[\d.]+", parts[0]) and parts[1] in CAP_SCALE_FF
        if not match:
            raise LibertyError(f"Liberty attribute capacitive_load_unit is garbled: {value}")
        return float(parts[0]) * CAP_SCALE_FF[parts[1]]

    def _templates(self) -> dict[str, tuple[np.ndarray, np.ndarray]]:
        templates = {}
        for group in self.header.get_groups("lu_table_template"):
            if _unquote(group.get("variable_1", "")) != "input_net_transition":
                continue
            slews = np.asarray(group.get_array("index_1"), float).ravel() * self.time_ps
            loads = np.asarray(group.get_array("index_2"), float).ravel() * self.cap_ff
            templates[_unquote(group.args[0])] = (slews, loads)
        if not templates:
            raise LibertyError(f"{self.path}: no delay template indexed by input_net_transition")
        return templates

    @property
    def delay_index(self) -> tuple[np.ndarray, np.ndarray]:
        """The kit's delay template index (slews in ps, loads in fF)."""
        largest = max(self.templates.values(), key=lambda index: len(index[0]) * len(index[1]))
        return largest

    @property
    def cell_names(self) -> list[str]:
        return list(self._cell_text)

    def cell(self, name: str) -> KitCell:
        if name not in self._cells:
            self._cells[name] = self._parse_cell(name)
        return self._cells[name]

    def _parse_cell(self, name: str) -> KitCell:
        if name not in self._cell_text:
            raise LibertyError(f"{self.path.name}: no cell {name}")
        try:
            group = parse_liberty(self._cell_text[name])
        except Exception as error:
            raise LibertyError(f"{name}: cell does not parse: {error}") from error
        functions, inputs, arcs = {}, [], {}
        for pin in group.get_groups("pin"):
            pin_name = _unquote(pin.args[0])
            direction = _unquote(pin.get("direction", ""))
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                if pin.get("function") is None:
                    raise LibertyError(f"{name}/{pin_name}: output without function")
                functions[pin_name] = _unquote(pin["function"])
                arcs[pin_name] = [self._arc(name, pin_name, timing) for timing in pin.get_groups("timing")]
        return KitCell(name, float(group.get("area", 0.0)), functions, inputs, arcs)

    def _arc(self, cell: str, output: str, timing) -> KitArc:
        when = timing.get("when")
        arc = KitArc(_unquote(timing["related_pin"]), _unquote(when) if when is not None else None,
                     _unquote(timing.get("timing_sense", "")))
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = timing.get_group(kind) if timing.get_groups(kind) else None
            if table is None:
                continue
            slews = np.asarray(table.get_array("index_1"), float).ravel() * self.time_ps
            loads = np.asarray(table.get_array("index_2"), float).ravel() * self.cap_ff
            values = np.asarray(table.get_array("values"), float) * self.time_ps
            if values.shape != (len(slews), len(loads)):
                raise LibertyError(f"{cell}/{output} {arc.related_pin} {kind}: values do not fit the index")
            arc.tables[kind] = Table(slews, loads, values)
        return arc

    def default_arc(self, cell: str, output: str, pin: str) -> KitArc:
        arcs = [arc for arc in self.cell(cell).arcs[output] if arc.related_pin == pin]
        plain = [arc for arc in arcs if arc.when is None]
        if not plain:
            raise LibertyError(f"{cell}: no default arc from {pin} to {output}")
        return plain[0]
