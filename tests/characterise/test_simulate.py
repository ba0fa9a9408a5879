import pytest

from characterise import cells, corners, measure, simulate, spice

VDD = 3.3
CELL = cells.Cell("evt_inv_1", ["A", "Y", "VDD", "VSS"], {"Y": "!A"}, 8.064)
CORNER = corners.Corner("tt_3p30V_27C", "tt", VDD, 27, "build/lib/x.lib")
TRANSIENT = simulate.Transient("A", "rise", {}, 0.2, 0.01)


def waves(output, source=None, supply=None):
    times = [index * 1e-10 for index in range(len(output))]
    source = source or [0, 0, VDD] + [VDD] * (len(output) - 3)
    zeros = [0.0] * len(output)
    return [times, source, output, zeros, supply or zeros]


def supply_run(tail):
    """A settled inverter run of 1.9 ns whose supply delivers 100 uA at 0.3 ns and tail at 1.5 ns.

    ngspice gives the supply's current into its positive terminal, so a delivered
    current reads negative.
    """
    supply = [0.0] * 20
    supply[3] = -100e-6
    supply[15] = -tail
    return waves([VDD, VDD, VDD] + [0.0] * 17, supply=supply)


def tail_limit():
    """The largest tail pulse that passes, from the rule written out by hand.

    The edge moves 3.3 V x 100 uA x 0.1 ns = 33 fJ and a tail of peak p moves
    3.3 V x p x 0.1 ns, either way. The check point is halfway from the ramp's end
    (0.433 ns) to 1.9 ns, ahead of the tail, so the two energies differ by the
    tail's. The bound is 1 % of all that the supply moves plus 3.3 V x 3.3 nA x 1.9 ns.
    """
    edge = VDD * 100e-6 * 1e-10
    floor = VDD * VDD * 1e-9 * 1.9e-9
    per_ampere = VDD * 1e-10
    return (0.01 * edge + floor) / (per_ampere * 0.99)


def test_falling_output_gives_delay_and_slew():
    # Input at 50 % at 0.15 ns, output falls linearly from 0.2 to 0.6 ns
    result = simulate.evaluate(CELL, CORNER, TRANSIENT,
                               waves([VDD, VDD, VDD, 0.75 * VDD, 0.5 * VDD, 0.25 * VDD, 0, 0]))
    assert result.out_edge == {"Y": "fall"}
    assert result.delay["Y"] == pytest.approx(0.4e-9 - 0.15e-9, rel=1e-9, abs=0)
    assert result.slew["Y"] == pytest.approx(0.6 * 0.4e-9, rel=1e-9, abs=0)


def test_output_short_of_the_rail_asks_for_a_longer_run():
    assert simulate.evaluate(CELL, CORNER, TRANSIENT, waves([VDD, VDD, VDD, 0.5 * VDD, 0.02 * VDD])) is None


def test_output_just_inside_the_settled_share_measures():
    assert simulate.evaluate(CELL, CORNER, TRANSIENT, waves([VDD, VDD, VDD, 0.5 * VDD, 0.009 * VDD])) is not None


def test_supply_still_drawing_at_the_end_asks_for_a_longer_run():
    # The outputs are at their rails, but the supply still delivers 20 uA at the end, as AXA3's did
    supply = [0.0] * 20
    supply[3] = -100e-6
    supply[-8:] = [-value * 1e-6 for value in (90, 75, 60, 50, 40, 30, 25, 20)]
    assert simulate.evaluate(CELL, CORNER, TRANSIENT, waves([VDD, VDD, VDD] + [0.0] * 17, supply=supply)) is None


def test_supply_settled_at_the_end_measures():
    result = simulate.evaluate(CELL, CORNER, TRANSIENT, supply_run(0.0))
    assert result.energy == pytest.approx(VDD * 100e-6 * 1e-10, rel=1e-9, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_supply_pulse_just_inside_the_bound_measures(sign):
    assert simulate.evaluate(CELL, CORNER, TRANSIENT, supply_run(sign * 0.99 * tail_limit())) is not None


@pytest.mark.parametrize("sign", [1, -1])
def test_late_supply_pulse_just_past_the_bound_asks_for_a_longer_run(sign):
    assert simulate.evaluate(CELL, CORNER, TRANSIENT, supply_run(sign * 1.01 * tail_limit())) is None


def test_supply_pulse_ahead_of_the_check_point_is_part_of_the_edge():
    # A pulse from 0.9 to 1.1 ns ends before the check point at 1.17 ns, so both energies hold it
    supply = [0.0] * 20
    supply[3] = -100e-6
    supply[10] = -50e-6
    result = simulate.evaluate(CELL, CORNER, TRANSIENT, waves([VDD, VDD, VDD] + [0.0] * 17, supply=supply))
    assert result.energy == pytest.approx(VDD * 150e-6 * 1e-10, rel=1e-9, abs=0)


def test_output_that_starts_at_the_wrong_rail_names_the_arc():
    with pytest.raises(measure.MeasureError, match=r"evt_inv_1 tt_3p30V_27C A rise .*slew 0.2 ns, load 10 fF"):
        simulate.evaluate(CELL, CORNER, TRANSIENT, waves([0, 0, 0, 0, 0]))


def test_input_that_never_crosses_names_the_arc():
    with pytest.raises(measure.MeasureError, match=r"evt_inv_1 .* A rise .*input never crosses"):
        simulate.evaluate(CELL, CORNER, TRANSIENT,
                          waves([VDD, VDD, VDD, 0.5 * VDD, 0], source=[0, 0, 0.4 * VDD, 0.4 * VDD, 0.4 * VDD]))


def test_output_that_never_settles_stops_after_the_retries(monkeypatch, tmp_path):
    runs = []

    def fake_run(folder, deck, what):
        runs.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        # The output stops at 55 % of VDD
        rows = ["0 0 3.3 0 0", "1e-10 3.3 3.3 0 0", "2e-10 3.3 1.8 0 0", "3e-10 3.3 1.8 0 0"]
        (folder / "run0.txt").write_text("\n".join(rows) + "\n")
        return "", 0.0

    monkeypatch.setattr(simulate.spice, "run", fake_run)
    with pytest.raises(measure.MeasureError,
                       match=r"evt_inv_1 .* A rise .*load 10 fF: outputs or supply energy not settled"):
        simulate.run_transients(CELL, CORNER, tmp_path / "netlist.spice", tmp_path / "job", [TRANSIENT])
    assert len(runs) == simulate.RETRIES + 1


def test_supply_that_never_settles_stops_after_the_retries(monkeypatch, tmp_path):
    runs = []

    def fake_run(folder, deck, what):
        runs.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        times, source, output, _, supply = supply_run(10e-6)
        rows = [f"{time:g} {value:g} {level:g} 0 {current:g}"
                for time, value, level, current in zip(times, source, output, supply)]
        (folder / "run0.txt").write_text("\n".join(rows) + "\n")
        return "", 0.0

    monkeypatch.setattr(simulate.spice, "run", fake_run)
    with pytest.raises(measure.MeasureError,
                       match=r"evt_inv_1 .* A rise .*load 10 fF: outputs or supply energy not settled"):
        simulate.run_transients(CELL, CORNER, tmp_path / "netlist.spice", tmp_path / "job", [TRANSIENT])
    assert len(runs) == simulate.RETRIES + 1


def test_garbled_run_output_names_the_arc(monkeypatch, tmp_path):
    def fake_run(folder, deck, what):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run0.txt").write_text("0 0 3.3 0 0\n1e-10 3.3 nan? 0 0\n")
        return "", 0.0

    monkeypatch.setattr(simulate.spice, "run", fake_run)
    with pytest.raises(simulate.spice.SpiceError, match=r"evt_inv_1 .* A rise .*line 2 is not numeric"):
        simulate.run_transients(CELL, CORNER, tmp_path / "netlist.spice", tmp_path / "job", [TRANSIENT])


def test_stop_time_grows_with_slew_and_load():
    short = simulate.stop_time(simulate.Transient("A", "rise", {}, 0.02, 0.001))
    long = simulate.stop_time(simulate.Transient("A", "rise", {}, 2.0, 0.1))
    assert long > short


def test_output_ahead_of_the_input_midpoint_gives_a_negative_delay():
    # Input passes 1 % of VDD at 0.102 ns and 50 % at 0.3 ns; output crosses 50 % at 0.25 ns
    source = [0, 0.005 * VDD, 0.25 * VDD, 0.5 * VDD, 0.75 * VDD] + [VDD] * 5
    output = [VDD, VDD, VDD, 0] + [0] * 6
    result = simulate.evaluate(CELL, CORNER, TRANSIENT, waves(output, source=source))
    assert result.delay["Y"] == pytest.approx(-0.05e-9, rel=1e-9, abs=0)


def test_output_just_before_the_input_leaves_the_rail_is_an_error():
    # Output crosses 50 % at 0.15 ns; the input passes 1 % of VDD at 0.1503 ns
    source = [0, 0, 0.0199 * VDD, VDD] + [VDD] * 6
    output = [VDD, VDD, 0] + [0] * 7
    with pytest.raises(measure.MeasureError, match=r"evt_inv_1 .* A rise .*Y crosses before its input leaves the rail"):
        simulate.evaluate(CELL, CORNER, TRANSIENT, waves(output, source=source))


def test_output_just_after_the_input_leaves_the_rail_measures():
    # Output crosses 50 % at 0.15 ns; the input passes 1 % of VDD at 0.1498 ns
    source = [0, 0, 0.0201 * VDD, VDD] + [VDD] * 6
    output = [VDD, VDD, 0] + [0] * 7
    result = simulate.evaluate(CELL, CORNER, TRANSIENT, waves(output, source=source))
    assert result.delay["Y"] < 0


# Leakage below what the operating point resolves
def test_leakage_under_the_resolution_is_the_resolution():
    bound = spice.OP_ABSTOL * 3.3
    assert simulate.leakage_power(-2.29e-17, 3.3, "tie") == pytest.approx(bound, rel=1e-12, abs=0)
    assert simulate.leakage_power(0.5 * bound, 3.3, "tie") == pytest.approx(bound, rel=1e-12, abs=0)


def test_leakage_over_the_resolution_is_kept():
    assert simulate.leakage_power(2e-13, 3.3, "inverter") == pytest.approx(2e-13, rel=1e-12, abs=0)


def test_leakage_just_below_minus_the_resolution_fails():
    with pytest.raises(measure.MeasureError, match="tie gives"):
        simulate.leakage_power(-1.01 * spice.OP_ABSTOL * 3.3, 3.3, "tie")
