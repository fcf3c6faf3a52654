import re

import pytest

from ugli import config
from ugli.config import ConfigError


def load_text(tmp_path, text):
    path = tmp_path / "job.toml"
    path.write_text(text)
    return config.load(path), path


def refused(tmp_path, text, message):
    path = tmp_path / "job.toml"
    path.write_text(text)
    with pytest.raises(ConfigError) as caught:
        config.load(path)
    line = str(caught.value)
    assert "\n" not in line
    assert line.startswith(f"{path}: ")
    assert message in line, line
    return line


def test_default_loads_clean():
    job = config.load()
    assert job["cells"] == ["sg13g2_nand3_1", "sg13g2_nor3_2", "sg13g2_o21ai_1"]
    assert job["sweep"]["pair_cap"] == 120
    assert "max_input_slew_ps" not in job["verdict"]
    assert config.corner(job).name == "typ_1p20V_25C"


def test_every_default_key_is_in_the_schema():
    job = config.load()
    assert set(job) == set(config.JOB_KEYS)
    for section, schema in config.SECTIONS.items():
        required = {key for key, rule in schema.items() if not rule.optional}
        assert required <= set(job[section]) <= set(schema)
    for entry in job["corners"].values():
        assert set(entry) == set(config.CORNER)


# Keys and types

def test_unknown_key(tmp_path):
    line = refused(tmp_path, "[sweep]\npair_capp = 5\n", "[sweep] pair_capp = 5 is not a key of [sweep]")
    assert "pair_cap," in line


def test_unknown_section(tmp_path):
    refused(tmp_path, "[sweeep]\npair_cap = 5\n", "[sweeep] is not a key of the job")


@pytest.mark.parametrize("text, message", [
    ("[sweep]\npair_cap = true\n", "[sweep] pair_cap = true is not a whole number"),
    ('[sweep]\npair_cap = "eighty"\n', '[sweep] pair_cap = "eighty" is not a whole number'),
    ("[sweep]\npair_cap = 80.0\n", "[sweep] pair_cap = 80.0 is not a whole number"),
    ('[sis]\nrefine_rounds = "four"\n', '[sis] refine_rounds = "four" is not a whole number'),
    ("[sis]\nbound_ps = true\n", "[sis] bound_ps = true is not a positive number"),
    ("[sweep]\nsettle_ps = nan\n", "[sweep] settle_ps = nan is not a positive number"),
    ("[sweep]\nsettle_ps = inf\n", "[sweep] settle_ps = inf is not a positive number"),
    ("[corners.typ_1p20V_25C]\ntemp = nan\n", "[corners.typ_1p20V_25C] temp = nan is not a number"),
    ("[sweep]\nslews_ps = []\n", "[sweep] slews_ps = [] is not a non-empty list of positive numbers"),
    ('[sweep]\nslews_ps = 18.6\n', "[sweep] slews_ps = 18.6 is not a non-empty list of positive numbers"),
    ('[sweep]\nloads_ff = [1.0, "64.8"]\n', '[sweep] loads_ff = [1.0, "64.8"] is not a non-empty list'),
    ('kit = 3\n', "kit = 3 is not a non-empty string"),
    ("sis = 4\n", "sis = 4 is not a table"),
])
def test_wrong_type(tmp_path, text, message):
    refused(tmp_path, text, message)


def test_cells_as_string(tmp_path):
    refused(tmp_path, 'cells = "sg13g2_nand3_1"\n',
            'cells = "sg13g2_nand3_1" is not a non-empty list of non-empty strings')


def test_cells_empty(tmp_path):
    refused(tmp_path, "cells = []\n", "cells = [] is not a non-empty list")


def test_floats_take_ints(tmp_path):
    job, _ = load_text(tmp_path, "[sis]\nbound_ps = 3\n[sweep]\nslews_ps = [20, 300.5]\n")
    assert job["sis"]["bound_ps"] == 3
    assert job["sweep"]["slews_ps"] == [20, 300.5]


# Ranges: a value just past each limit fails, one just inside loads

@pytest.mark.parametrize("section, key, outside, inside", [
    ("sis", "bound_pct", 0, 0.01),
    ("sis", "bound_ps", -0.5, 0.01),
    ("sis", "refine_share", 0, 0.01),
    ("sis", "refine_share", 1.01, 1),
    ("sis", "refine_rounds", -1, 0),
    ("verdict", "none_ps", 0, 0.01),
    ("verdict", "none_pct", 0, 0.01),
    ("verdict", "derate_min", 1.01, 1),
    ("verdict", "derate_min", 0, 0.01),
    ("verdict", "derate_max", 0.99, 1),
    ("verdict", "glitch_ps", 0, 0.01),
    ("verdict", "max_input_slew_ps", 0, 0.01),
    ("sweep", "settle_ps", 0, 0.01),
    ("sweep", "range_doublings", -1, 0),
    ("sweep", "pair_start_points", 1, 2),
    ("sweep", "bound_ps", 0, 0.01),
    ("sweep", "bound_pct", 0, 0.01),
    ("sweep", "share", 0, 0.01),
    ("sweep", "share", 1.01, 1),
    ("sweep", "tie_share", 0, 0.01),
    ("sweep", "tie_share", 1.01, 1),
    ("sweep", "pair_rounds", -3, 0),
    ("sweep", "pair_cap", 0, 80),
    ("sweep", "triple_start_points", 1, 2),
    ("sweep", "triple_cap", 0, 81),
    ("hazard", "onset_ps", 0, 0.01),
    ("hazard", "width_miss_ps", 0, 0.01),
    ("hazard", "width_rounds", -1, 0),
    ("hazard", "least_fits", -1, 0),
])
def test_range_limit(tmp_path, section, key, outside, inside):
    allowed = config.SECTIONS[section][key].allowed()
    refused(tmp_path, f"[{section}]\n{key} = {outside}\n", f"[{section}] {key} = {outside} is not {allowed}")
    job, _ = load_text(tmp_path, f"[{section}]\n{key} = {inside}\n")
    assert job[section][key] == inside


def test_list_of_positive_numbers(tmp_path):
    refused(tmp_path, "[sweep]\nslews_ps = [18.6, 0]\n", "[sweep] slews_ps = [18.6, 0] is not")
    job, _ = load_text(tmp_path, "[sweep]\nslews_ps = [18.6, 0.01]\n")
    assert job["sweep"]["slews_ps"] == [18.6, 0.01]


@pytest.mark.parametrize("key, start", [("pair_cap", 17), ("triple_cap", 97)])
def test_hazard_cap_below_start_points(tmp_path, key, start):
    refused(tmp_path, f"[hazard]\n{key} = {start - 1}\n",
            f"[hazard] {key} = {start - 1} is less than the {start} start points")
    job, _ = load_text(tmp_path, f"[hazard]\n{key} = {start}\n")
    assert job["hazard"][key] == start


def test_pair_cap_below_start_points(tmp_path):
    refused(tmp_path, "[sweep]\npair_cap = 16\n",
            "[sweep] pair_cap = 16 is not a whole number of at least [sweep] pair_start_points (17)")
    refused(tmp_path, "[sweep]\npair_start_points = 121\n",
            "[sweep] pair_cap = 120 is not a whole number of at least [sweep] pair_start_points (121)")
    job, _ = load_text(tmp_path, "[sweep]\npair_cap = 17\n")
    assert job["sweep"]["pair_cap"] == 17


def test_triple_cap_below_start_grid(tmp_path):
    refused(tmp_path, "[sweep]\ntriple_cap = 24\n", "triple_start_points squared (25)")
    refused(tmp_path, "[sweep]\ntriple_start_points = 123\n", "[sweep] triple_cap = 15000 is not")
    job, _ = load_text(tmp_path, "[sweep]\ntriple_start_points = 122\n")
    assert job["sweep"]["triple_start_points"] == 122


# Missing keys and corners

def test_corner_missing_key(tmp_path):
    refused(tmp_path, '[corners.slow]\nsection = "mos_ss"\nvdd = 1.08\nliberty = "slow.lib"\n',
            "[corners.slow] temp is missing, expected a number")


def test_default_missing_key(monkeypatch):
    text = config.default_text()
    assert "\npair_rounds = 6\n" in text
    monkeypatch.setattr(config, "default_text", lambda: text.replace("\npair_rounds = 6\n", "\n"))
    with pytest.raises(ConfigError, match=re.escape(f"{config.DEFAULT}: [sweep] pair_rounds is missing")):
        config.load()


def test_unknown_corner(tmp_path):
    refused(tmp_path, 'corner = "slow"\n', 'corner = "slow" is not an entry of [corners], which holds typ_1p20V_25C')


def test_corner_key_of_wrong_type(tmp_path):
    refused(tmp_path, '[corners.typ_1p20V_25C]\nvdd = "1.2"\n', '[corners.typ_1p20V_25C] vdd = "1.2" is not')


def test_added_corner_loads(tmp_path):
    job, _ = load_text(tmp_path, '[corners.cold]\nsection = "mos_tt"\nvdd = 1.2\ntemp = -40\nliberty = "cold.lib"\n')
    assert config.corner(job, "cold").temp == -40.0


def test_corner_option_unknown():
    with pytest.raises(ConfigError, match="corner slow is not an entry of"):
        config.corner(config.load(), "slow")


def test_garbled_file(tmp_path):
    refused(tmp_path, "[sweep\npair_cap = 5\n", "")
