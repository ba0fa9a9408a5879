"""Figures that signoff does not re-simulate to 5 %, each against a second simulation."""

import shutil
from pathlib import Path

import pytest

from characterise import cells, corners, libread, library, simulate, spice, tables

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "tests" / "fixtures" / "characterise" / "evt_inv_1.spice"
AMA2 = ROOT / "tests" / "fixtures" / "characterise" / "evt_ama2_1.spice"
TYPICAL = corners.Corner("tt_3p30V_27C", "tt", 3.3, 27, "build/lib/evt_hv_tt_3p30V_27C.lib")
VDD = TYPICAL.vdd


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "lef").mkdir(parents=True)
    shutil.copy(NETLIST, root / "build" / "extracted")
    shutil.copy(ROOT / "lef" / "evt_inv_1.lef", root / "build" / "lef")
    (data,) = library.characterise(root, TYPICAL, ["evt_inv_1"], 5, root / "runs", report=lambda text: None)
    return data


def devices():
    found = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[5].startswith("sg13_hv_"):
            found[words[5]] = " ".join(words[5:])
    return found


def run(tmp_path, body, names, netlist=NETLIST):
    lines = spice.header("second simulation", TYPICAL, netlist) + body
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    log, _ = spice.run(tmp_path, "\n".join(lines), "second simulation")
    return spice.printed(log, names, "second simulation")


def test_leakage_by_state_matches_the_off_device_alone(inverter, tmp_path):
    # With A low only the NMOS is off (drain at VDD); with A high only the PMOS (drain at 0)
    model = devices()
    body = [
        ".option " + spice.OP_OPTIONS,
        f"xn nd 0 0 0 {model['sg13_hv_nmos']}",
        f"vnd nd 0 {VDD}",
        f"xp 0 pg ps ps {model['sg13_hv_pmos']}",
        f"vpg pg 0 {VDD}",
        f"vps ps 0 {VDD}",
        ".control",
        "op",
        f"let nmos = -{VDD} * i(vnd)",
        f"let pmos = -{VDD} * i(vps)",
        "print nmos",
        "print pmos",
    ]
    alone = run(tmp_path, body, ["nmos", "pmos"])
    leakage = dict(inverter["leakage"])
    assert leakage["!A"] == pytest.approx(alone["nmos"] * 1e12, rel=0.02)
    assert leakage["A"] == pytest.approx(alone["pmos"] * 1e12, rel=0.02)


def test_internal_energy_matches_a_measure_of_supply_and_load(inverter, tmp_path):
    # ngspice integrates the supply's and the load's current itself. Internal energy is the
    # supply's, less what it put on the load where the output rises
    slews, loads = tables.axes(5)
    slew, load = slews[2], loads[2]
    ramp = slew * 1e-9 / 0.6
    body = [
        "xdut a y vdd 0 evt_inv_1",
        f"vvdd vdd 0 {VDD}",
        "va a 0 pwl(0 0 1000 0)",
        "vload y yl 0",
        f"cl yl 0 {load * 1e-12}",
        ".option " + spice.TRAN_OPTIONS.format(abstol=VDD * 1e-9),
        ".control",
    ]
    for edge, wave, load_term in (("rise", f"0 {VDD} 1e-10 {VDD} {1e-10 + ramp} 0 1000 0", f" - {VDD} * charge"),
                                  ("fall", f"0 0 1e-10 0 {1e-10 + ramp} {VDD} 1000 {VDD}", "")):
        body += [
            f"alter @va[pwl] = [ {wave} ]",
            "tran 2e-11 6e-9 0 2e-10",
            "meas tran supply integ i(vvdd) from=0 to=6e-9",
            "meas tran charge integ i(vload) from=0 to=6e-9",
            f"let {edge}_energy = -{VDD} * supply{load_term}",
            f"print {edge}_energy",
            "destroy all",
        ]
    second = run(tmp_path, body, ["rise_energy", "fall_energy"])

    (power,) = inverter["outputs"][0]["power"]
    rise = power["energy"]["rise"][2][2] * 1e-12
    fall = power["energy"]["fall"][2][2] * 1e-12
    assert rise == pytest.approx(second["rise_energy"], abs=0.5e-15)
    assert fall == pytest.approx(second["fall_energy"], abs=0.5e-15)
    # Beside the load's own CV2 the internal part is small but not nothing
    assert 0 < rise < 0.5 * load * 1e-12 * VDD * VDD


# AMA2's A at slew 2 ns and 30 fF, where A moves CO alone in three side states and S as well in one
AMA2_CELL = cells.Cell("evt_ama2_1", ["A", "B", "CI", "CO", "S", "VDD", "VSS"], cells.FUNCTIONS["evt_ama2_1"], 36.288)
AMA2_SLEW, AMA2_LOAD = 2.0, 0.03
SIDE_STATES = [{"B": 0, "CI": 0}, {"B": 0, "CI": 1}, {"B": 1, "CI": 0}, {"B": 1, "CI": 1}]


# Within 1 %: the charge on the load is taken from its voltage, and the run stops 1 % short of the rail
@pytest.fixture(scope="module")
def ama2_rise(tmp_path_factory):
    """Our measurement of A rising in every side state, and ngspice's integrals of the same runs."""
    folder = tmp_path_factory.mktemp("ama2")
    transients = [simulate.Transient("A", "rise", state, AMA2_SLEW, AMA2_LOAD) for state in SIDE_STATES]
    ours, _ = simulate.run_transients(AMA2_CELL, TYPICAL, AMA2, folder / "ours", transients)

    ramp = transients[0].ramp()
    body = [
        "xdut a b ci co s vdd 0 evt_ama2_1",
        f"vvdd vdd 0 {VDD}",
        f"va a 0 pwl(0 0 1e-10 0 {1e-10 + ramp} {VDD} 1000 {VDD})",
        "vb b 0 0",
        "vci ci 0 0",
        "vloadco co col 0",
        f"clco col 0 {AMA2_LOAD * 1e-12}",
        "vloads s sl 0",
        f"cls sl 0 {AMA2_LOAD * 1e-12}",
        ".option " + spice.TRAN_OPTIONS.format(abstol=VDD * 1e-9),
        ".control",
    ]
    names = []
    for index, state in enumerate(SIDE_STATES):
        body += [
            f"alter vb dc = {VDD * state['B']}",
            f"alter vci dc = {VDD * state['CI']}",
            "tran 2e-11 12e-9 0 2e-10",
            "meas tran supply integ i(vvdd) from=0 to=12e-9",
            "meas tran charge_co integ i(vloadco) from=0 to=12e-9",
            f"let internal{index} = -{VDD} * supply - {VDD} * charge_co",
            f"print internal{index}",
            "destroy all",
        ]
        names.append(f"internal{index}")
    second = run(folder, body, names, AMA2)
    return ours, [second[name] for name in names]


def test_ama2_carry_energy_where_a_moves_carry_alone(ama2_rise):
    ours, second = ama2_rise
    # B=1, CI=1: S stays high, so the carry takes the whole internal energy
    assert ours[3].out_edge == {"CO": "rise"}
    assert library.share(ours[3], "CO", VDD) == pytest.approx(second[3], rel=0.01)


def test_ama2_shared_energy_adds_up_over_both_outputs(ama2_rise):
    ours, second = ama2_rise
    # B=0, CI=1: CO rises and S falls, and the two shares add up to the event's energy
    assert ours[1].out_edge == {"CO": "rise", "S": "fall"}
    both = library.share(ours[1], "CO", VDD) + library.share(ours[1], "S", VDD)
    assert both == pytest.approx(second[1], rel=0.01)
    assert library.share(ours[1], "CO", VDD) == pytest.approx(second[1] / 2, rel=0.01)


def test_committed_ama2_carry_power_is_the_mean_share(ama2_rise):
    # Three whole energies and half the shared one, from the second simulation alone
    _, second = ama2_rise
    expected = (second[0] + second[1] / 2 + second[2] + second[3]) / 4
    library_group = libread.read(ROOT / "lib" / "evt_hv_tt_3p30V_27C.lib")
    pin = library_group.one("cell", "evt_ama2_1").one("pin", "CO")
    (power,) = [group for group in pin.find("internal_power") if group.value("related_pin") == "A"]
    table = libread.table(power.one("rise_power"), library_group)
    entry = table.values[table.index_1.index(AMA2_SLEW)][table.index_2.index(AMA2_LOAD)] * 1e-12
    assert entry == pytest.approx(expected, rel=0.02)
