import numpy as np
import pytest

from ugli.liberty_read import KitLibrary, LibertyError, Table

# Interpolation table

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 3.0, 7.0]
VALUES = [
    [10.0, 14.0, 30.0],
    [16.0, 25.0, 47.0],
    [22.0, 40.0, 90.0],
]


@pytest.fixture
def table():
    return Table(np.array(SLEWS), np.array(LOADS), np.array(VALUES))


def plane_fit(slews, loads, corners, slew, load):
    """Least-squares plane through the four corners of one interval."""
    points = [(s, c) for s in slews for c in loads]
    design = np.array([[1.0, s, c] for s, c in points])
    coefficients = np.linalg.lstsq(design, np.ravel(corners), rcond=None)[0]
    return coefficients @ [1.0, slew, load]


def test_bilinear_inside_first_interval(table):
    # slew 13 is 0.3 of the way from 10 to 20, load 2.5 is 0.75 of the way from 1 to 3
    expected = 10 * 0.7 * 0.25 + 16 * 0.3 * 0.25 + 14 * 0.7 * 0.75 + 25 * 0.3 * 0.75
    assert expected == pytest.approx(15.925)
    assert table.lookup(13.0, 2.5) == pytest.approx(expected)

    plane = plane_fit([10, 20], [1, 3], [[10, 14], [16, 25]], 13.0, 2.5)
    assert abs(plane - expected) > 0.2


def test_bilinear_inside_last_interval(table):
    # slew 35 is 0.75 of the way from 20 to 40, load 6 is 0.75 of the way from 3 to 7
    expected = 25 * 0.25 * 0.25 + 40 * 0.75 * 0.25 + 47 * 0.25 * 0.75 + 90 * 0.75 * 0.75
    assert expected == pytest.approx(68.5)
    assert table.lookup(35.0, 6.0) == pytest.approx(expected)

    plane = plane_fit([20, 40], [3, 7], [[25, 47], [40, 90]], 35.0, 6.0)
    assert abs(plane - expected) > 1.0


def test_bilinear_on_last_index_value(table):
    assert table.lookup(40.0, 7.0) == pytest.approx(90.0)
    assert table.lookup(40.0, 2.0) == pytest.approx((22.0 + 40.0) / 2)
    assert table.lookup(15.0, 7.0) == pytest.approx((30.0 + 47.0) / 2)


@pytest.mark.parametrize("slew, load", [(9.9, 2.0), (40.1, 2.0), (15.0, 0.9), (15.0, 7.1)])
def test_bilinear_outside_index_raises(table, slew, load):
    with pytest.raises(LibertyError, match="outside the index"):
        table.lookup(slew, load)


# Short header

def variant(cases, tmp_path, old, new):
    text = (cases / "header.lib").read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


def test_header_thresholds(cases):
    thresholds = KitLibrary(cases / "header.lib").thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == pytest.approx((0.5, 0.5))
    assert (thresholds.output_rise, thresholds.output_fall) == pytest.approx((0.55, 0.45))
    assert (thresholds.lower_rise, thresholds.upper_rise) == pytest.approx((0.1, 0.9))
    assert (thresholds.lower_fall, thresholds.upper_fall) == pytest.approx((0.2, 0.8))
    assert thresholds.slew_derate == pytest.approx(0.5)


def test_header_ramp(cases):
    thresholds = KitLibrary(cases / "header.lib").thresholds
    assert thresholds.ramp_ps(100.0, "rise") == pytest.approx(100.0 * 0.5 / (0.9 - 0.1))
    assert thresholds.ramp_ps(100.0, "fall") == pytest.approx(100.0 * 0.5 / (0.8 - 0.2))


def test_header_units(cases):
    library = KitLibrary(cases / "header.lib")
    assert library.time_ps == 1000.0
    assert library.cap_ff == 1000.0
    assert library.units["time_unit"] == "1ns"

    slews, loads = library.templates["DELAY_3x2"]
    assert slews == pytest.approx([20.0, 100.0, 500.0])
    assert loads == pytest.approx([1.0, 50.0])


def test_header_cell(cases):
    cell = KitLibrary(cases / "header.lib").cell("inv_test")
    assert cell.functions == {"Y": "!A"}
    assert cell.inputs == ["A"]

    arc = cell.arcs["Y"][0]
    assert (arc.related_pin, arc.when, arc.sense) == ("A", None, "negative_unate")
    assert arc.tables["cell_rise"].values[2] == pytest.approx([90.0, 400.0])
    assert arc.tables["cell_rise"].lookup(60.0, 1.0) == pytest.approx(30.0)


def test_header_missing_threshold(cases, tmp_path):
    path = variant(cases, tmp_path, "  slew_upper_threshold_pct_rise : 90;\n", "")
    with pytest.raises(LibertyError, match="slew_upper_threshold_pct_rise"):
        KitLibrary(path)


def test_header_garbled_threshold(cases, tmp_path):
    path = variant(cases, tmp_path, "output_threshold_pct_fall : 45", "output_threshold_pct_fall : half")
    with pytest.raises(LibertyError, match="output_threshold_pct_fall"):
        KitLibrary(path)


@pytest.mark.parametrize("garbled", ["(1,zf)", "(one,pf)", "(pf)"])
def test_header_garbled_capacitance_unit(cases, tmp_path, garbled):
    path = variant(cases, tmp_path, "capacitive_load_unit (1,pf)", f"capacitive_load_unit {garbled}")
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        KitLibrary(path)


def test_header_default_max_transition(cases):
    assert KitLibrary(cases / "header.lib").default_max_transition_ps == pytest.approx(500.0)


def test_header_slew_thresholds_swapped(cases):
    with pytest.raises(LibertyError, match=r"slew_lower_threshold_pct_rise \(90\) must lie below "
                                           r"slew_upper_threshold_pct_rise \(10\)"):
        KitLibrary(cases / "header_slew_swapped.lib")


def test_header_slew_thresholds_equal(cases):
    with pytest.raises(LibertyError, match=r"slew_lower_threshold_pct_fall \(20\) must lie below "
                                           r"slew_upper_threshold_pct_fall \(20\)"):
        KitLibrary(cases / "header_slew_equal.lib")


@pytest.mark.parametrize("old, new, edge", [
    ("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 85", "fall"),
    ("slew_upper_threshold_pct_rise : 90", "slew_upper_threshold_pct_rise : 10", "rise"),
])
def test_header_slew_thresholds_other_edge(cases, tmp_path, old, new, edge):
    path = variant(cases, tmp_path, old, new)
    with pytest.raises(LibertyError, match=f"slew_lower_threshold_pct_{edge} .* slew_upper_threshold_pct_{edge}"):
        KitLibrary(path)


def test_header_slew_thresholds_just_apart(cases, tmp_path):
    path = variant(cases, tmp_path, "slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 79.9")
    assert KitLibrary(path).thresholds.lower_fall == pytest.approx(0.799)


def test_header_duplicated_attribute(cases):
    with pytest.raises(LibertyError, match="sets slew_upper_threshold_pct_rise more than once"):
        KitLibrary(cases / "header_duplicated.lib")


def test_header_duplicated_attribute_not_read(cases, tmp_path):
    path = variant(cases, tmp_path, "  nom_voltage : 1.2;\n", "  nom_voltage : 1.2;\n  nom_voltage : 1.2;\n")
    with pytest.raises(LibertyError, match="sets nom_voltage more than once"):
        KitLibrary(path)


def test_header_missing_default_max_transition(cases):
    with pytest.raises(LibertyError, match="no attribute default_max_transition"):
        KitLibrary(cases / "header_no_max_transition.lib")


@pytest.mark.parametrize("garbled", ["half", "0", "-0.5", "nan", "inf"])
def test_header_garbled_default_max_transition(cases, tmp_path, garbled):
    path = variant(cases, tmp_path, "default_max_transition : 0.5", f"default_max_transition : {garbled}")
    with pytest.raises(LibertyError, match="default_max_transition"):
        KitLibrary(path)


# Kit corner

def test_kit_thresholds(library):
    thresholds = library.thresholds
    assert {thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall} == {0.5}
    assert {thresholds.lower_rise, thresholds.lower_fall} == {0.2}
    assert {thresholds.upper_rise, thresholds.upper_fall} == {0.8}


def test_kit_delay_index(library):
    slews, loads = library.delay_index
    assert len(slews) == 7 and len(loads) == 7
    assert (slews[0], slews[-1]) == pytest.approx((18.6, 2507.4))
    assert (loads[0], loads[-1]) == pytest.approx((1.0, 300.0))


def test_kit_nand3_function(library):
    assert library.cell("sg13g2_nand3_1").functions == {"Y": "!(A*B*C)"}


def test_kit_default_max_transition(library):
    assert library.default_max_transition_ps == pytest.approx(2507.4)


def test_kit_cell_names(library):
    assert "sg13g2_nand3_1" in library.cell_names
    assert "sg13g2_nosuchcell" not in library.cell_names
