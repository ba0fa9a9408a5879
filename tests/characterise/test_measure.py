import pytest

from characterise import measure

VDD = 3.3


def ramp(start, end, low, high, stop=10e-9, steps=1000):
    times = [stop * index / steps for index in range(steps + 1)]
    values = []
    for time in times:
        if time <= start:
            values.append(low)
        elif time >= end:
            values.append(high)
        else:
            values.append(low + (high - low) * (time - start) / (end - start))
    return times, values


# Input rises over 1 to 2 ns (50 % at 1.5 ns); output falls over 2 to 4 ns (50 % at 3 ns)
def test_delay_of_linear_ramps():
    times, source = ramp(1e-9, 2e-9, 0, VDD)
    _, target = ramp(2e-9, 4e-9, VDD, 0)
    assert measure.delay(times, source, target, VDD, "rise", "fall") == pytest.approx(1.5e-9, rel=1e-6)


def test_rise_and_fall_slew_of_linear_ramps():
    times, rising = ramp(2e-9, 4e-9, 0, VDD)
    _, falling = ramp(2e-9, 4e-9, VDD, 0)
    assert measure.slew(times, rising, VDD, "rise", 20, 80) == pytest.approx(1.2e-9, rel=1e-6)
    assert measure.slew(times, falling, VDD, "fall", 20, 80) == pytest.approx(1.2e-9, rel=1e-6)


def test_slew_derate_scales():
    times, rising = ramp(2e-9, 4e-9, 0, VDD)
    assert measure.slew(times, rising, VDD, "rise", 20, 80, derate=0.5) == pytest.approx(0.6e-9, rel=1e-6)


def test_output_short_of_the_delay_threshold_fails():
    times, source = ramp(1e-9, 2e-9, 0, VDD)
    _, target = ramp(2e-9, 4e-9, 0, 0.49 * VDD)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.delay(times, source, target, VDD, "rise", "rise")


def test_output_just_past_the_delay_threshold_measures():
    times, source = ramp(1e-9, 2e-9, 0, VDD)
    _, target = ramp(2e-9, 4e-9, 0, 0.51 * VDD)
    # 50 % of VDD is 0.5 / 0.51 of the way up a ramp from 2 to 4 ns
    expected = 2e-9 + 2e-9 * 0.5 / 0.51 - 1.5e-9
    assert measure.delay(times, source, target, VDD, "rise", "rise") == pytest.approx(expected, rel=1e-3)


def test_output_short_of_the_upper_slew_threshold_fails():
    times, rising = ramp(2e-9, 4e-9, 0, 0.79 * VDD)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.slew(times, rising, VDD, "rise", 20, 80)


def test_output_just_past_the_upper_slew_threshold_measures():
    times, rising = ramp(2e-9, 4e-9, 0, 0.81 * VDD)
    expected = 2e-9 * (0.8 - 0.2) / 0.81
    assert measure.slew(times, rising, VDD, "rise", 20, 80) == pytest.approx(expected, rel=1e-3)


def test_falling_output_short_of_the_lower_slew_threshold_fails():
    times, falling = ramp(2e-9, 4e-9, VDD, 0.21 * VDD)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.slew(times, falling, VDD, "fall", 20, 80)


def test_input_that_never_switches_fails():
    times, flat = ramp(1e-9, 2e-9, 0, 0)
    _, target = ramp(2e-9, 4e-9, VDD, 0)
    with pytest.raises(measure.MeasureError, match="input"):
        measure.delay(times, flat, target, VDD, "rise", "fall")


def test_wrong_edge_fails():
    times, source = ramp(1e-9, 2e-9, 0, VDD)
    _, target = ramp(2e-9, 4e-9, VDD, 0)
    with pytest.raises(measure.MeasureError):
        measure.delay(times, source, target, VDD, "rise", "rise")


def test_glitch_ahead_of_the_edge_is_not_the_delay():
    times = [0, 1e-9, 2e-9, 2.5e-9, 3e-9, 4e-9, 5e-9]
    source = [0, 0, VDD, VDD, VDD, VDD, VDD]
    target = [0, 0, 0, 0.6 * VDD, 0.1 * VDD, VDD, VDD]
    # Last 50 % rising crossing is a fifth of the way from 3 to 4 ns; input is at 50 % at 1.5 ns
    expected = 3e-9 + (0.5 - 0.1) / 0.9 * 1e-9 - 1.5e-9
    assert measure.delay(times, source, target, VDD, "rise", "rise") == pytest.approx(expected, rel=1e-9)


def test_supply_energy_of_a_triangle_pulse_less_leakage():
    # 1 mA peak over 2 ns on a leakage that steps from 1 uA to 3 uA at the split at 10 ns.
    # The split lies a third of the way into the run, so swapping the two leakage levels
    # moves the baseline by 20 fC.
    times = [0, 10e-9, 10e-9, 11e-9, 12e-9, 30e-9]
    current = [-1e-6, -1e-6, -3e-6, -1.003e-3, -3e-6, -3e-6]
    energy = measure.supply_energy(times, current, VDD, 10e-9)
    triangle = 0.5 * 2e-9 * 1e-3 * VDD
    # approx's default absolute tolerance of 1e-12 J is nearly a third of the pulse, so it is set to zero
    assert energy == pytest.approx(triangle, rel=1e-9, abs=0)


def test_supply_energy_sign_follows_the_flow():
    times = [0, 1e-9, 2e-9]
    into_supply = [0, 1e-3, 0]
    assert measure.supply_energy(times, into_supply, VDD, 1e-9) < 0


def test_cut_interpolates_at_its_end():
    times, values = measure.cut([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 30.0, 60.0], 1.25)
    assert times == [0.0, 1.0, 1.25]
    assert values == pytest.approx([0.0, 10.0, 15.0], rel=1e-12, abs=0)


def test_cut_on_a_sample_keeps_it_once():
    times, values = measure.cut([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 2.0)
    assert times == [0.0, 1.0, 2.0]
    assert values == [0.0, 10.0, 30.0]


@pytest.mark.parametrize("end", [0.0, 2.01])
def test_cut_outside_the_run_fails(end):
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.cut([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], end)


def test_split_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.split_integral([0, 1e-9], [0, 0], 2e-9, 0, 0)
