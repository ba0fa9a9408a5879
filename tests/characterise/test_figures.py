"""Figures that signoff does not re-simulate to 5 %, each against a second simulation."""

import shutil
from pathlib import Path

import pytest

from characterise import corners, library, spice, tables

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "tests" / "fixtures" / "characterise" / "evt_inv_1.spice"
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


def run(tmp_path, body, names):
    lines = spice.header("second simulation", TYPICAL, NETLIST) + body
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

    (arc,) = inverter["outputs"][0]["arcs"]
    rise = arc["tables"]["rise"]["energy"][2][2] * 1e-12
    fall = arc["tables"]["fall"]["energy"][2][2] * 1e-12
    assert rise == pytest.approx(second["rise_energy"], abs=0.5e-15)
    assert fall == pytest.approx(second["fall_energy"], abs=0.5e-15)
    # Beside the load's own CV2 the internal part is small but not nothing
    assert 0 < rise < 0.5 * load * 1e-12 * VDD * VDD
