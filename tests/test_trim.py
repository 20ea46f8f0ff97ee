import pytest

from measure.records import RecordError
from measure.trim import interpolate, linearity, trim


def linear(offset, unit):
    return lambda code, range_name: offset + unit * code


def test_two_code_trim_on_a_straight_line():
    code, range_name, mean = trim(linear(3.5e-6, 50e-9))
    assert (code, range_name) == (30, "nominal")
    assert mean == pytest.approx(5.0e-6)


def test_verify_steps_to_the_better_neighbour():
    bowed = lambda code, range_name: 3.5e-6 + 50e-9 * code + (80e-9 if code >= 30 else 0.0)
    code, _, mean = trim(bowed)
    assert code == 29
    assert mean == pytest.approx(3.5e-6 + 50e-9 * 29)


SCALE = {"nominal": 1.0, "raise": 1.31, "lower": 0.77}


def test_range_moves_when_the_code_would_leave_the_dac():
    read = lambda code, range_name: SCALE[range_name] * (2.3e-6 + 38e-9 * code)
    code, range_name, mean = trim(read)
    assert range_name == "raise"
    assert 0 <= code <= 63
    assert mean == pytest.approx(5.0e-6, abs=30e-9)


@pytest.mark.parametrize("factor, expected", [(1.30, "lower"), (0.76, "raise"), (1.05, "nominal")])
def test_range_taken_where_the_code_lies_nearer_mid_code(factor, expected):
    # a part whose code-32 current is 30% high still trims in range at code 5, but loses its reach
    read = lambda code, range_name: SCALE[range_name] * factor * (3.5e-6 + 49e-9 * code)
    code, range_name, mean = trim(read)
    assert range_name == expected
    assert 16 <= code <= 47
    assert mean == pytest.approx(5.0e-6, abs=40e-9)


def test_no_range_that_reaches_fails():
    with pytest.raises(RecordError, match="no range"):
        trim(lambda code, range_name: 20e-6 + 49e-9 * code)


def test_known_linearity():
    means = [3.5e-6 + 50e-9 * code for code in range(64)]
    result = linearity(means)
    assert result["low_ua"] == pytest.approx(3.5)
    assert result["high_ua"] == pytest.approx(6.65)
    assert result["lsb_pct"] == pytest.approx(1.0)
    assert result["min_step_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("where", [10, 50])
def test_worst_steps_anywhere(where):
    means = [3.5e-6 + 50e-9 * code for code in range(64)]
    means[where] += 30e-9
    result = linearity(means)
    assert result["lsb_pct"] == pytest.approx(1.6)
    assert result["min_step_pct"] == pytest.approx(0.4)


def test_falling_step_is_negative():
    means = [3.5e-6 + 50e-9 * code for code in range(64)]
    means[32] = means[31] - 10e-9
    assert linearity(means)["min_step_pct"] == pytest.approx(-0.2)


def test_garbled_input_fails():
    with pytest.raises(RecordError):
        linearity([5e-6] * 63)
    with pytest.raises(RecordError):
        interpolate(16, 5e-6, 48, 4e-6)
