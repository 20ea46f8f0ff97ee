from benches.logic import sequence, waveforms
from measure.register import BITS, expected_states, split


def test_sequence_covers_every_bit_and_setting():
    steps = sequence()
    states = [state for state in expected_states(steps) if state is not None]
    for bit in range(BITS):
        assert any(state >> bit & 1 for state in states)
        assert any(not state >> bit & 1 for state in states)
    assert {split(state)[1] for state in states} == set(range(8))


def test_sequence_holds_writes_with_we_low_and_a_reset_in_the_middle():
    steps = sequence()
    states = expected_states(steps)
    ignored = [index for index, step in enumerate(steps) if step.clock and not step.we and not step.reset
               and states[index] is not None and step.d != states[index]]
    assert len(ignored) >= 3
    resets = [index for index, step in enumerate(steps) if step.reset]
    assert resets[0] == 0 and len(resets) >= 2 and resets[-1] < len(steps) - 2


def test_check_times_fall_after_each_clock_edge():
    steps = sequence()
    points, checks = waveforms(steps)
    rising = [time for (time, level), (_, before) in zip(points["clk"][1:], points["clk"]) if level == 1 and before == 0]
    assert len(rising) == sum(step.clock for step in steps)
    assert all(later > earlier for earlier, later in zip(checks, checks[1:]))
