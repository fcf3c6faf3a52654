import re

import pytest

from ugli.kit import KitError, open_kit


def test_unknown_kit():
    with pytest.raises(KitError, match="'nokit' is not supported.*ihp-sg13g2"):
        open_kit("nokit")


def test_kit_missing_under_root(tmp_path):
    with pytest.raises(KitError, match=re.escape(f"not found under PDK_ROOT={tmp_path}")):
        open_kit("ihp-sg13g2", tmp_path)


@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root(kit, tmp_path, monkeypatch, value):
    # a kit in the current folder must not be taken for one under PDK_ROOT
    (tmp_path / "ihp-sg13g2").symlink_to(kit.root)
    monkeypatch.chdir(tmp_path)
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is unset"):
        open_kit("ihp-sg13g2")


def test_relative_pdk_root_is_made_absolute(kit, tmp_path, monkeypatch):
    (tmp_path / "kits").mkdir()
    (tmp_path / "kits" / "ihp-sg13g2").symlink_to(kit.root)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "kits")
    opened = open_kit("ihp-sg13g2")
    assert opened.pdk_root == tmp_path / "kits" and opened.environment()["PDK_ROOT"] == str(tmp_path / "kits")


def test_kit_folder_without_netlists(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="missing"):
        open_kit("ihp-sg13g2", tmp_path)


def test_nand3_ports(kit):
    ports, text = kit.subckt("sg13g2_nand3_1")
    assert ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert text.lower().startswith(".subckt sg13g2_nand3_1")
    assert text.rstrip().lower().endswith(".ends")


def test_nand3_area(kit, library):
    assert kit.area("sg13g2_nand3_1") == pytest.approx(9.072)
    assert kit.area("sg13g2_nand3_1") == pytest.approx(library.cell("sg13g2_nand3_1").area)


def test_missing_cell(kit):
    with pytest.raises(KitError, match="sg13g2_nand7_1"):
        kit.subckt("sg13g2_nand7_1")
    with pytest.raises(KitError, match="sg13g2_nand7_1"):
        kit.area("sg13g2_nand7_1")


def test_environment(kit):
    environment = kit.environment()
    assert environment["PDK"] == "ihp-sg13g2"
    assert environment["PDK_ROOT"] == str(kit.pdk_root)
