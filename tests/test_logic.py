import itertools
from collections import Counter

import pytest

from ugli.logic import CellLogic, LogicError, events, parse_function, timing_groups

CELLS = ("sg13g2_nand3_1", "sg13g2_nor3_2", "sg13g2_a221oi_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1", "sg13g2_mux2_1")


def truth_table(function, pins):
    return [bool(function(dict(zip(pins, values)))) for values in itertools.product((0, 1), repeat=len(pins))]


@pytest.fixture(scope="module")
def logics(kit, library):
    found = {}
    for cell in CELLS:
        ports, _ = kit.subckt(cell)
        (output, expression), = library.cell(cell).functions.items()
        found[cell] = CellLogic.from_liberty(cell, output, expression, ports)
    return found


@pytest.fixture(scope="module")
def cell_events(logics):
    return {cell: events(logic) for cell, logic in logics.items()}


# Function parser

OPERATORS = [
    ("!A", lambda v: not v["A"]),
    ("A'", lambda v: not v["A"]),
    ("A*B", lambda v: v["A"] and v["B"]),
    ("A&B", lambda v: v["A"] and v["B"]),
    ("A B", lambda v: v["A"] and v["B"]),
    ("A+B", lambda v: v["A"] or v["B"]),
    ("A|B", lambda v: v["A"] or v["B"]),
    ("A^B", lambda v: v["A"] != v["B"]),
    ("(A+B)*C", lambda v: (v["A"] or v["B"]) and v["C"]),
    ("(A+B)'", lambda v: not (v["A"] or v["B"])),
    ("!(A*B)+C", lambda v: not (v["A"] and v["B"]) or v["C"]),
    ("A+B*C", lambda v: v["A"] or (v["B"] and v["C"])),
    ("!A*B", lambda v: not v["A"] and v["B"]),
    ("A B'+C", lambda v: (v["A"] and not v["B"]) or v["C"]),
    ("A^B+C", lambda v: (v["A"] != v["B"]) or v["C"]),
    ("A*1+B*0", lambda v: v["A"]),
]


@pytest.mark.parametrize("expression, reference", OPERATORS, ids=[case[0] for case in OPERATORS])
def test_operator(expression, reference):
    function, pins = parse_function(expression)
    order = [name for name in "ABC" if name in expression]
    assert pins == order
    assert truth_table(function, pins) == truth_table(reference, pins)


def test_xor_binds_tighter_than_and():
    # Liberty and OpenSTA give ^ a higher precedence than *, so A*B^C is A*(B^C)
    function, pins = parse_function("A*B^C")
    assert truth_table(function, pins) == truth_table(lambda v: v["A"] and (v["B"] != v["C"]), pins)


@pytest.mark.parametrize("garbled", ["A*", "A+(B", "A)", "A $ B", "*A", "A!", ""])
def test_garbled_function(garbled):
    with pytest.raises(LogicError):
        parse_function(garbled)


def test_function_on_missing_port():
    with pytest.raises(LogicError, match="not ports"):
        CellLogic.from_liberty("sg13g2_nand2_1", "Y", "!(A*D)", ["Y", "A", "B", "VDD", "VSS"])


def test_inputs_in_port_order(logics):
    assert logics["sg13g2_a221oi_1"].inputs == ("A1", "A2", "B1", "B2", "C1")
    assert logics["sg13g2_mux2_1"].inputs == ("A0", "A1", "S")
    assert logics["sg13g2_mux2_1"].output == "X"


# Events

EVENT_COUNTS = {
    "sg13g2_nand3_1": (8, 12),
    "sg13g2_nor3_2": (8, 12),
    "sg13g2_a221oi_1": (112, 88),
    "sg13g2_o21ai_1": (12, 8),
    "sg13g2_xnor2_1": (0, 4),
    "sg13g2_mux2_1": (12, 12),
}

RECONVERGENT = {"sg13g2_o21ai_1": 4, "sg13g2_a221oi_1": 40, "sg13g2_mux2_1": 4}


@pytest.mark.parametrize("cell", CELLS)
def test_event_counts(cell_events, cell):
    kinds = Counter(event.kind for event in cell_events[cell])
    assert (kinds["merge"], kinds["hazard"]) == EVENT_COUNTS[cell]


def test_event_totals(cell_events):
    everything = [event for found in cell_events.values() for event in found]
    kinds = Counter(event.kind for event in everything)
    sizes = Counter(len(event.pins) for event in everything)
    assert (kinds["merge"], kinds["hazard"]) == (152, 136)
    assert (sizes[2], sizes[3]) == (144, 144)


def test_reconvergent_merges(cell_events):
    counts = {cell: sum(event.reconvergent for event in found) for cell, found in cell_events.items()}
    assert {cell: count for cell, count in counts.items() if count} == RECONVERGENT
    assert sum(counts.values()) == 48
    assert all(event.kind == "merge" for found in cell_events.values() for event in found if event.reconvergent)


def test_swept_merges(cell_events):
    # a merge needs an odd number of output flips, so only triples can be reconvergent
    swept = Counter(len(event.pins) for found in cell_events.values() for event in found
                    if event.kind == "merge" and not event.reconvergent)
    assert (swept[2], swept[3]) == (70, 34)


NAND3_EVENTS = [
    (("A", "B"), ("fall", "fall"), (("C", 1),), "merge"),
    (("A", "B"), ("fall", "rise"), (("C", 1),), "hazard"),
    (("A", "B"), ("rise", "fall"), (("C", 1),), "hazard"),
    (("A", "B"), ("rise", "rise"), (("C", 1),), "merge"),
    (("A", "C"), ("fall", "fall"), (("B", 1),), "merge"),
    (("A", "C"), ("fall", "rise"), (("B", 1),), "hazard"),
    (("A", "C"), ("rise", "fall"), (("B", 1),), "hazard"),
    (("A", "C"), ("rise", "rise"), (("B", 1),), "merge"),
    (("B", "C"), ("fall", "fall"), (("A", 1),), "merge"),
    (("B", "C"), ("fall", "rise"), (("A", 1),), "hazard"),
    (("B", "C"), ("rise", "fall"), (("A", 1),), "hazard"),
    (("B", "C"), ("rise", "rise"), (("A", 1),), "merge"),
    (("A", "B", "C"), ("fall", "fall", "fall"), (), "merge"),
    (("A", "B", "C"), ("fall", "fall", "rise"), (), "hazard"),
    (("A", "B", "C"), ("fall", "rise", "fall"), (), "hazard"),
    (("A", "B", "C"), ("fall", "rise", "rise"), (), "hazard"),
    (("A", "B", "C"), ("rise", "fall", "fall"), (), "hazard"),
    (("A", "B", "C"), ("rise", "fall", "rise"), (), "hazard"),
    (("A", "B", "C"), ("rise", "rise", "fall"), (), "hazard"),
    (("A", "B", "C"), ("rise", "rise", "rise"), (), "merge"),
]


def test_nand3_events(cell_events):
    found = cell_events["sg13g2_nand3_1"]
    assert [(event.pins, event.edges, event.side, event.kind) for event in found] == NAND3_EVENTS
    assert not any(event.reconvergent for event in found)


def test_nand3_merge_output(cell_events):
    falling = next(event for event in cell_events["sg13g2_nand3_1"] if event.name == "Af_Bf_C1")
    assert (falling.output_start, falling.output_end, falling.output_edge) == (0, 1, "rise")
    assert falling.start_values() == {"A": 1, "B": 1, "C": 1}
    assert falling.end_values() == {"A": 0, "B": 0, "C": 1}


# Timing groups

GROUP_COUNTS = {
    "sg13g2_nand3_1": 3,
    "sg13g2_nor3_2": 3,
    "sg13g2_a221oi_1": 26,
    "sg13g2_o21ai_1": 6,
    "sg13g2_xnor2_1": 6,
    "sg13g2_mux2_1": 9,
}


def test_timing_group_counts(logics):
    counts = {cell: len(timing_groups(logic)) for cell, logic in logics.items()}
    assert counts == GROUP_COUNTS
    assert sum(counts.values()) == 53


def test_o21ai_b1_groups(logics):
    groups = [group for group in timing_groups(logics["sg13g2_o21ai_1"]) if group.pin == "B1"]
    conditional = [group for group in groups if group.when]
    default = [group for group in groups if group.when is None]
    assert [group.when for group in conditional] == ["!A1&A2", "A1&!A2", "A1&A2"]
    assert conditional[0].sdf_cond == "A1 == 1'b0 && A2 == 1'b1"
    assert len(default) == 1
    assert [arc.side for arc in default[0].arcs] == [
        (("A1", 0), ("A2", 1)),
        (("A1", 1), ("A2", 0)),
        (("A1", 1), ("A2", 1)),
    ]
    assert [arc for group in conditional for arc in group.arcs] == default[0].arcs
    assert default[0].sense == "negative_unate"
