"""Job configuration: the embedded default, optionally overlaid by a user file."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str


def _merge(base: dict, extra: dict) -> dict:
    merged = dict(base)
    for key, value in extra.items():
        if isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = _merge(merged[key], value)
        else:
            merged[key] = value
    return merged


def load(path: str | Path | None = None) -> dict:
    text = resources.files("ugli").joinpath("default.toml").read_text()
    config = tomllib.loads(text)
    if path is not None:
        try:
            config = _merge(config, tomllib.loads(Path(path).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"{path}: {error}") from error
    return config


def corner(config: dict, name: str | None = None) -> Corner:
    name = name or config["corner"]
    try:
        entry = config["corners"][name]
        return Corner(name, entry["section"], float(entry["vdd"]), float(entry["temp"]), entry["liberty"])
    except KeyError as error:
        raise ConfigError(f"corner {name}: missing {error}") from error
