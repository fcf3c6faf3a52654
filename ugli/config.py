"""Job configuration: the embedded default, optionally overlaid by a user file, checked against one schema."""

from __future__ import annotations

import hashlib
import json
import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

DEFAULT = "ugli/default.toml"


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str


@dataclass(frozen=True)
class Rule:
    kind: str
    above: float | None = None
    minimum: float | None = None
    maximum: float | None = None
    optional: bool = False

    def allowed(self) -> str:
        kind = {
            "int": "a whole number",
            "number": "a number",
            "numbers": "a non-empty list of positive numbers",
            "text": "a non-empty string",
            "texts": "a non-empty list of non-empty strings",
            "names": "a list of CELL:EVENT strings",
        }[self.kind]
        if self.above == 0 and self.minimum is None and self.maximum is None:
            return f"a positive {kind[2:]}"
        limits = []
        if self.above is not None:
            limits.append(f"above {self.above:g}")
        if self.minimum is not None:
            limits.append(f"of at least {self.minimum:g}")
        if self.maximum is not None:
            limits.append(f"at most {self.maximum:g}")
        return " ".join([kind, " and ".join(limits)]) if limits else kind

    def holds(self, value) -> bool:
        if self.kind == "int":
            return type(value) is int and self._inside(value)
        if self.kind == "number":
            return _is_number(value) and self._inside(value)
        if self.kind == "numbers":
            return isinstance(value, list) and bool(value) and all(_is_number(item) and item > 0 for item in value)
        if self.kind == "text":
            return isinstance(value, str) and bool(value.strip())
        if self.kind == "texts":
            return (isinstance(value, list) and bool(value)
                    and all(isinstance(item, str) and bool(item.strip()) for item in value))
        if self.kind == "names":
            return isinstance(value, list) and all(
                isinstance(item, str) and len(item.split(":")) == 2 and all(item.split(":")) for item in value)
        raise ValueError(f"unknown rule kind {self.kind}")

    def _inside(self, value) -> bool:
        if self.above is not None and not value > self.above:
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


POSITIVE = Rule("number", above=0)
ROUNDS = Rule("int", minimum=0)
START_POINTS = Rule("int", minimum=2)
CAP = Rule("int", minimum=1)

TOP = {
    "kit": Rule("text"),
    "cells": Rule("texts"),
    "corner": Rule("text"),
}
SECTIONS = {
    "sis": {
        "bound_pct": POSITIVE,
        "bound_ps": POSITIVE,
        "refine_share": Rule("number", above=0, maximum=1),
        "refine_rounds": ROUNDS,
    },
    "verdict": {
        "none_ps": POSITIVE,
        "none_pct": POSITIVE,
        "derate_min": Rule("number", above=0, maximum=1),
        "derate_max": Rule("number", minimum=1),
        "glitch_ps": POSITIVE,
        "max_input_slew_ps": Rule("number", above=0, optional=True),
    },
    "sweep": {
        "slews_ps": Rule("numbers"),
        "loads_ff": Rule("numbers"),
        "settle_ps": POSITIVE,
        "range_doublings": ROUNDS,
        "bound_ps": POSITIVE,
        "bound_pct": POSITIVE,
        "share": Rule("number", above=0, maximum=1),
        "tie_share": Rule("number", above=0, maximum=1),
        "pair_start_points": START_POINTS,
        "pair_rounds": ROUNDS,
        "pair_cap": CAP,
        "triple_start_points": START_POINTS,
        "triple_cap": CAP,
    },
    "hazard": {
        "onset_ps": POSITIVE,
        "least_share": Rule("number", above=0, maximum=1),
        "width_miss_ps": POSITIVE,
        "width_miss_pct": POSITIVE,
        "width_rounds": ROUNDS,
        "least_fits": ROUNDS,
        "pair_cap": CAP,
        "triple_cap": CAP,
    },
    "unseen": {
        "seed": Rule("int", minimum=0),
        "pair_points": Rule("int", minimum=1),
        "triple_points": Rule("int", minimum=1),
        "left_out": Rule("names"),
    },
}
CORNER = {
    "section": Rule("text"),
    "vdd": POSITIVE,
    "temp": Rule("number"),
    "liberty": Rule("text"),
}
JOB_KEYS = (*TOP, *SECTIONS, "corners")


def _toml(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "a table"
    return str(value)


def _label(section: str, key: str) -> str:
    return f"[{section}] {key}" if section else key


def _tables(config: dict, source: str):
    """The job's tables with their schemas, top-level keys first."""
    for key, value in config.items():
        if key not in JOB_KEYS:
            shown = f"[{key}]" if isinstance(value, dict) else f"{key} = {_toml(value)}"
            raise ConfigError(f"{source}: {shown} is not a key of the job, which takes {', '.join(JOB_KEYS)}")
    yield "", {key: config[key] for key in TOP if key in config}, TOP

    for section, schema in SECTIONS.items():
        if section not in config:
            continue
        if not isinstance(config[section], dict):
            raise ConfigError(f"{source}: {section} = {_toml(config[section])} is not a table")
        yield section, config[section], schema

    corners = config.get("corners", {})
    if not isinstance(corners, dict) or not all(isinstance(entry, dict) for entry in corners.values()):
        raise ConfigError(f"{source}: corners = {_toml(corners)} is not a set of [corners.NAME] tables")
    for name, entry in corners.items():
        yield f"corners.{name}", entry, CORNER


def _check_keys(config: dict, source: str) -> None:
    for section, table, schema in _tables(config, source):
        for key, value in table.items():
            if key not in schema:
                raise ConfigError(f"{source}: {_label(section, key)} = {_toml(value)} is not a key of [{section}], "
                                  f"which takes {', '.join(schema)}")
            if not schema[key].holds(value):
                raise ConfigError(f"{source}: {_label(section, key)} = {_toml(value)} is not {schema[key].allowed()}")


def _check_complete(config: dict, source: str) -> None:
    for section in (*SECTIONS, "corners"):
        if section not in config:
            raise ConfigError(f"{source}: [{section}] is missing")
    for section, table, schema in _tables(config, source):
        for key, rule in schema.items():
            if key not in table and not rule.optional:
                raise ConfigError(f"{source}: {_label(section, key)} is missing, expected {rule.allowed()}")


def _check_job(config: dict, user: dict, path: str | None) -> None:
    """Rules between keys, on the merged job."""

    def source(section: str, *keys: str) -> str:
        given = user.get(section, {}) if section else user
        return path if path and any(key in given for key in keys) else DEFAULT

    if config["corner"] not in config["corners"]:
        raise ConfigError(f"{source('', 'corner')}: corner = {_toml(config['corner'])} is not an entry of "
                          f"[corners], which holds {', '.join(config['corners'])}")

    sweep = config["sweep"]
    pairs = sweep["pair_start_points"]
    if sweep["pair_cap"] < pairs:
        raise ConfigError(f"{source('sweep', 'pair_cap', 'pair_start_points')}: [sweep] pair_cap = "
                          f"{sweep['pair_cap']} is not a whole number of at least [sweep] pair_start_points ({pairs})")
    grid = sweep["triple_start_points"] ** 2
    if sweep["triple_cap"] < grid:
        raise ConfigError(f"{source('sweep', 'triple_cap', 'triple_start_points')}: [sweep] triple_cap = "
                          f"{sweep['triple_cap']} is not a whole number of at least [sweep] triple_start_points "
                          f"squared ({grid})")


    hazard = config["hazard"]
    for key, start in (("pair_cap", 17), ("triple_cap", 97)):
        if hazard[key] < start:
            raise ConfigError(f"{source('hazard', key)}: [hazard] {key} = {hazard[key]} is less than the "
                              f"{start} start points of a {key.split('_')[0]}")


def _parse(text: str, source: str) -> dict:
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{source}: {error}") from error


def _merge(base: dict, extra: dict) -> dict:
    merged = dict(base)
    for key, value in extra.items():
        if isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = _merge(merged[key], value)
        else:
            merged[key] = value
    return merged


def default_text() -> str:
    return resources.files("ugli").joinpath("default.toml").read_text()


def load(path: str | Path | None = None) -> dict:
    config = _parse(default_text(), DEFAULT)
    _check_keys(config, DEFAULT)
    _check_complete(config, DEFAULT)
    user: dict = {}
    if path is not None:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ConfigError(f"{path}: {error}") from error
        user = _parse(text, str(path))
        _check_keys(user, str(path))
        config = _merge(config, user)
        _check_complete(config, str(path))
    _check_job(config, user, None if path is None else str(path))
    return config


def digest(config: dict) -> str:
    """Eight hex digits of the merged job, which name a narrowed sweep's folder after its job."""
    return hashlib.sha256(json.dumps(config, sort_keys=True).encode()).hexdigest()[:8]


def corner(config: dict, name: str | None = None) -> Corner:
    name = name or config["corner"]
    if name not in config["corners"]:
        raise ConfigError(f"corner {name} is not an entry of [corners], which holds {', '.join(config['corners'])}")
    entry = config["corners"][name]
    return Corner(name, entry["section"], float(entry["vdd"]), float(entry["temp"]), entry["liberty"])
