import pytest

from benches.swing import delays
from benches.swing.levels import SwingError

VDD = 3.3
PERIOD = 6e-9
NS = 1e-9
# A and B rise together at 6 ns, A falls at 12 ns; y = A&B rises, then falls
WALK = [{"A": 0, "B": 0}, {"A": 1, "B": 1}, {"A": 0, "B": 1}]
EXPECTED = {"y": [0, 1, 0]}


def value_at(points, time):
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before + (after - before) * (time - start) / (end - start)
    return points[-1][1]


def sampled(nodes):
    """Times and values of piecewise-linear waves, each given by (ns, V) corners up to 18 ns."""
    nodes = {name: [(time * NS, volts) for time, volts in points] for name, points in nodes.items()}
    times = sorted({time for points in nodes.values() for time, _ in points})
    return times, {name: [value_at(points, time) for time in times] for name, points in nodes.items()}


def ramp(start, end, low_first=True):
    """A full swing from start to end ns; it crosses half the supply at the middle."""
    first, last = (0.0, VDD) if low_first else (VDD, 0.0)
    return [(start, first), (end, last)]


def walk_waves(a_rise=(6.0, 6.2), b_rise=(6.0, 6.2), a_fall=(12.0, 12.2), y_rise=(6.3, 6.5), y_fall=None):
    y_fall = y_fall or [(12.0, VDD), (12.4, VDD), (12.6, 0.0)]
    return sampled({
        "a": [(0, 0.0), *ramp(*a_rise), *ramp(*a_fall, low_first=False), (18, 0.0)],
        "b": [(0, 0.0), *ramp(*b_rise), (18, VDD)],
        "y": [(0, 0.0), *ramp(*y_rise), *y_fall, (18, 0.0)],
    })


def timed(times, waves, supply=VDD):
    return delays.walk_delays(times, waves, WALK, EXPECTED, supply, PERIOD)


# Delays by hand: inputs cross at their ramps' middles, y rises through 1.65 V at 6.4 ns and falls at 12.5 ns
def test_each_moving_output_is_timed_from_its_change():
    found = timed(*walk_waves())
    assert [(delay.change, delay.output, delay.edge) for delay in found] == [(1, "y", "rise"), (2, "y", "fall")]
    assert found[0].seconds == pytest.approx(0.3 * NS, abs=1e-15)
    assert found[1].seconds == pytest.approx(0.4 * NS, abs=1e-15)


@pytest.mark.parametrize("a_rise, b_rise", [((6.0, 6.2), (6.1, 6.3)), ((6.1, 6.3), (6.0, 6.2))])
def test_the_first_changing_input_starts_the_delay_in_either_order(a_rise, b_rise):
    # The earlier input crosses at 6.1 ns, the later at 6.2 ns
    found = timed(*walk_waves(a_rise=a_rise, b_rise=b_rise))
    assert found[0].seconds == pytest.approx(0.3 * NS, abs=1e-15)


def test_a_glitch_ahead_of_the_edge_does_not_count():
    # y dips through 1.65 V at 12.2 ns and comes back before its real fall at 12.5 ns
    glitch = [(12.0, VDD), (12.2, 1.0), (12.3, VDD), (12.4, VDD), (12.6, 0.0)]
    found = timed(*walk_waves(y_fall=glitch))
    assert found[1].seconds == pytest.approx(0.4 * NS, abs=1e-15)


def test_the_threshold_is_half_the_measured_supply():
    # A falls over 0.2 ns and y over 0.4 ns, so below 1.65 V y's crossing comes later by more than A's
    times, waves = walk_waves(y_fall=[(12.0, VDD), (12.4, VDD), (12.8, 0.0)])
    assert timed(times, waves)[1].seconds == pytest.approx(0.5 * NS, abs=1e-15)
    later = (0.4 - 0.2) * NS * (1.65 - 1.5) / VDD
    assert timed(times, waves, supply=3.0)[1].seconds == pytest.approx(0.5 * NS + later, abs=1e-15)


# The slowest, in either order
@pytest.mark.parametrize("first, second, change", [(0.3, 0.5, 2), (0.5, 0.3, 1)])
def test_the_slowest_delay_is_picked_in_either_order(first, second, change):
    found = [delays.Delay(1, "y", "rise", first * NS), delays.Delay(2, "y", "fall", second * NS)]
    slowest = delays.slowest(found)
    assert (slowest.change, slowest.seconds) == (change, 0.5 * NS)


def test_equal_delays_name_the_first_change():
    found = [delays.Delay(3, "s", "rise", 0.4 * NS), delays.Delay(1, "co", "fall", 0.4 * NS)]
    assert delays.slowest(found).change == 1


def test_a_walk_without_a_moving_output_has_no_delay():
    with pytest.raises(SwingError, match="no output moves"):
        delays.slowest([])


# Missing crossings stop
def test_an_output_that_moves_after_the_next_change_stops():
    late = [(12.0, VDD), (18.2, VDD), (18.4, 0.0)]
    times, waves = walk_waves(y_fall=late)
    with pytest.raises(SwingError, match=r"y never crosses 1.65 V on its fall after change 2"):
        timed(times, waves)


def test_an_output_that_stops_short_of_half_the_supply_stops():
    short = [(12.0, VDD), (12.4, VDD), (12.6, 1.7)]
    times, waves = sampled({
        "a": [(0, 0.0), (6.0, 0.0), (6.2, VDD), (12.0, VDD), (12.2, 0.0), (18, 0.0)],
        "b": [(0, 0.0), (6.0, 0.0), (6.2, VDD), (18, VDD)],
        "y": [(0, 0.0), (6.3, 0.0), (6.5, VDD), *short, (18, 1.7)],
    })
    with pytest.raises(SwingError, match=r"y never crosses 1.65 V on its fall after change 2"):
        timed(times, waves)


def test_an_input_that_never_crosses_stops():
    times, waves = walk_waves()
    waves["b"] = [min(value, 1.6) for value in waves["b"]]
    with pytest.raises(SwingError, match=r"input B never crosses 1.65 V on its rise after change 1"):
        timed(times, waves)


def test_delays_are_written_in_nanoseconds(tmp_path):
    delays.write_delays(tmp_path / "delays.csv", timed(*walk_waves()))
    assert (tmp_path / "delays.csv").read_text().splitlines() == [
        "change,output,edge,delay_ns", "1,y,rise,0.3", "2,y,fall,0.4"]
