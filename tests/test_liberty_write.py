from ugli.liberty_write import Scales, input_pin, table

NS_PF = Scales(time=0.001, cap=0.001, energy=0.001)


def test_table_in_kit_units():
    lines = table("cell_rise", "ugli_delay", [18.6, 96.6], [1.0, 23.4], [[10.0, 20.0], [30.0, 40.5]], NS_PF.time,
                  NS_PF)
    assert "\n".join(lines) == (
        "        cell_rise (ugli_delay) {\n"
        '          index_1 ("0.0186, 0.0966");\n'
        '          index_2 ("0.001, 0.0234");\n'
        "          values ( \\\n"
        '            "0.01, 0.02", \\\n'
        '            "0.03, 0.0405" \\\n'
        "          );\n"
        "        }")


def test_pin_capacitance_is_the_mean_of_both_edges():
    lines = input_pin("A", {"rise": 2.0, "fall": 3.0}, 2507.4, NS_PF)
    assert "      capacitance : 0.0025;" in lines
    assert "      rise_capacitance : 0.002;" in lines
    assert "      fall_capacitance : 0.003;" in lines
    assert "      max_transition : 2.5074;" in lines
