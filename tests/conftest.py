import os
from pathlib import Path

import pytest

from ugli import config
from ugli.kit import open_kit
from ugli.liberty_read import KitLibrary

CASES = Path(__file__).parent / "cases"
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="session")
def cases() -> Path:
    return CASES


@pytest.fixture(scope="session")
def kit():
    return open_kit("ihp-sg13g2", os.environ.get("PDK_ROOT") or "/opt/pdk")


@pytest.fixture(scope="session")
def library(kit):
    return KitLibrary(kit.liberty(KIT_LIBERTY))


@pytest.fixture(scope="session")
def corner():
    return config.corner(config.load())
