import pytest

from ugli.measure import MeasureError, parse

TIMESTEP = 'doAnalyses: TRAN:  Timestep too small; time = 1.426368e-10, timestep = 1.25e-22: trouble with node "y"'


@pytest.fixture
def log(cases):
    return (cases / "tran_measure.out").read_text()


def test_values(log):
    result = parse(log)
    assert result.values == {"tf": pytest.approx(3.610163e-11), "ok2": pytest.approx(4.314648e-11)}
    assert result.run_errors == []


def test_failed_measure(log):
    result = parse(log)
    assert result.failed == {"tpd"}
    assert "tpd" not in result.values


@pytest.mark.parametrize("garbled", ["4.3e-11xyz", "nan", "inf"])
def test_garbled_value(log, garbled):
    text = log.replace("tf                  =  3.610163e-11", f"f0_delay = {garbled}")
    with pytest.raises(MeasureError, match="f0_delay"):
        parse(text)


def test_unreadable_line(log):
    text = log.replace("ok2                 =", "ok2 is")
    with pytest.raises(MeasureError, match="unreadable"):
        parse(text)


def test_timestep_too_small(log):
    text = log.replace(" Reference value", f"{TIMESTEP}\n Reference value")
    result = parse(text)
    assert TIMESTEP in result.run_errors
    assert result.values


def test_lines_outside_section_are_ignored(log):
    text = log.replace("Total elapsed time", "stray = value\nTotal elapsed time")
    assert set(parse(text).values) == {"tf", "ok2"}
