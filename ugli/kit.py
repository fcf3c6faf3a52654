"""Paths and views of the process kit: netlists, LEF sizes, ngspice set-up."""

from __future__ import annotations

import os
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path

    @property
    def root(self) -> Path:
        return self.pdk_root / self.name

    @property
    def stdcell(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def netlist(self) -> Path:
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    @property
    def lef(self) -> Path:
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    def liberty(self, file_name: str) -> Path:
        return self.stdcell / "lib" / file_name

    def environment(self) -> dict[str, str]:
        env = dict(os.environ)
        env.update(PDK_ROOT=str(self.pdk_root), PDK=self.name, OMP_NUM_THREADS="1")
        return env

    def expand(self, text: str) -> str:
        return text.replace("$PDK_ROOT", str(self.pdk_root)).replace("$PDK", self.name)

    def sourcepath(self) -> list[Path]:
        """Folders that the kit's .spiceinit adds to ngspice's sourcepath."""
        folders: list[Path] = []
        for line in self.spiceinit.read_text().splitlines():
            match = re.match(r"\s*setcs\s+sourcepath\s*=\s*\((.*)\)", line)
            if not match:
                continue
            for word in match.group(1).split():
                if word == "$sourcepath":
                    continue
                folder = Path(self.expand(word))
                if folder not in folders:
                    folders.append(folder)
        return folders

    def osdi_files(self) -> list[Path]:
        files = []
        for line in self.spiceinit.read_text().splitlines():
            words = shlex.split(line, comments=False) if line.strip().startswith("osdi") else []
            if len(words) == 2:
                files.append(Path(self.expand(words[1])))
        return files

    def subckt(self, cell: str) -> tuple[list[str], str]:
        """Port order from the .subckt line, and the subcircuit text."""
        text = self.netlist.read_text()
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"{cell}: no .subckt in {self.netlist}")
        ports = match.group(1).split()
        return ports, match.group(0) + "\n"

    def area(self, cell: str) -> float:
        """Cell area in um2 from the LEF SIZE of the macro."""
        text = self.lef.read_text()
        match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
        if not match:
            raise KitError(f"{cell}: no MACRO in {self.lef}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{cell}: no SIZE in its LEF macro")
        return round(float(size.group(1)) * float(size.group(2)), 6)


def open_kit(name: str, pdk_root: str | Path | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"kit {name!r} is not supported; UGLI runs on {', '.join(KITS)}")
    # Path("") is the current folder, so an empty setting must be caught before it becomes a path
    setting = pdk_root or os.environ.get("PDK_ROOT")
    if not setting:
        raise KitError(f"PDK_ROOT is unset, so kit {name} cannot be found")
    # ngspice runs in its own run folder, so a relative root would point elsewhere there
    root = Path(setting).absolute()
    if not (root / name).is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT={root}")
    kit = Kit(name, root)
    for path in (kit.spiceinit, kit.netlist, kit.lef):
        if not path.is_file():
            raise KitError(f"kit {name}: missing {path}")
    return kit
