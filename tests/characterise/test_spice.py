from pathlib import Path

import pytest

from characterise import spice

FIXTURES = Path(__file__).resolve().parent.parent / "fixtures" / "characterise"
CASES = Path(__file__).resolve().parent.parent / "cases" / "characterise"


class Typical:
    name = "tt_3p30V_27C"
    process = "tt"
    vdd = 3.3
    temp = 27.0


def off_nmos_deck():
    lines = spice.header("thick-oxide NMOS off", Typical, FIXTURES / "evt_inv_1.spice")
    lines += [
        "xn d 0 0 0 sg13_hv_nmos w=0.4u l=0.45u",
        "vd d 0 3.3",
        ".control",
        "op",
        "let leak = -3.3 * i(vd)",
        "print leak",
        f"echo {spice.DONE}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_models_load_with_empty_home_and_another_pdk(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK", "nokit")
    log, _ = spice.run(tmp_path / "run", off_nmos_deck(), "off NMOS")
    leak = spice.printed(log, ["leak"], "off NMOS")["leak"]
    assert 1e-15 < leak < 1e-10
    assert "osdi" in (tmp_path / "run" / ".spiceinit").read_text()


def test_missing_model_section_fails(tmp_path):
    deck = off_nmos_deck().replace("mos_tt", "mos_xx")
    with pytest.raises(spice.SpiceError, match="off NMOS"):
        spice.run(tmp_path / "run", deck, "off NMOS")


def test_deck_that_stops_early_fails(tmp_path):
    deck = off_nmos_deck().replace(f"echo {spice.DONE}\n", "")
    with pytest.raises(spice.SpiceError, match="stopped before the end"):
        spice.run(tmp_path / "run", deck, "off NMOS")


def inverter_deck(netlist):
    lines = spice.header("inverter", Typical, netlist)
    lines += ["xinv a y vdd 0 evt_inv_1", "vdd vdd 0 3.3", "va a 0 0", ".control", "op", "print v(y)",
              f"echo {spice.DONE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_netlist_cut_short_names_the_netlist_and_the_error(tmp_path):
    netlist = CASES / "inv_cut_short.spice"
    message = (f"inverter: ngspice exited with 1 on {netlist}, "
               "saying 'Error: Mismatch of .subckt ... .ends statements!'; "
               f"see {tmp_path / 'run' / 'run.log'}")
    with pytest.raises(spice.SpiceError) as failure:
        spice.run(tmp_path / "run", inverter_deck(netlist), "inverter")
    assert str(failure.value) == message


def test_unknown_model_names_the_netlist_and_the_error(tmp_path):
    netlist = CASES / "inv_unknown_model.spice"
    message = (f"inverter: ngspice exited with 1 on {netlist}, "
               "saying 'Error: unknown subckt: xinv.x1 y a 0 0 xinv.nokit_nmos xinv.ad=0.136p xinv.pd=1.48u "
               "xinv.as=0.136p xinv.ps=1.48u xinv.w=0.4u xinv.l=0.45u pre_layout=0'; "
               f"see {tmp_path / 'run' / 'run.log'}")
    with pytest.raises(spice.SpiceError) as failure:
        spice.run(tmp_path / "run", inverter_deck(netlist), "inverter")
    assert str(failure.value) == message


def test_exit_without_an_error_line_says_so(tmp_path):
    # A deck that quits with a status of its own leaves no error line
    deck = "* early quit\n.control\nquit 3\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match=r"^early: ngspice exited with 3 on a deck that includes no netlist, "
                                               r"with no error line in its log; see "):
        spice.run(tmp_path / "run", deck, "early")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run(tmp_path / "run", off_nmos_deck(), "off NMOS")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.spiceinit()


def test_value_not_printed_fails():
    with pytest.raises(spice.SpiceError, match="leak"):
        spice.printed("other = 1.0\n", ["leak"], "off NMOS")


@pytest.mark.parametrize("name, message", [
    ("wrdata_short_row.txt", "line 2 has 2 columns"),
    ("wrdata_text.txt", "line 3 is not numeric"),
    ("wrdata_backwards.txt", "line 3 goes back in time"),
    ("wrdata_two_rows.txt", "holds 2 rows"),
    ("wrdata_absent.txt", "wrote no"),
])
def test_garbled_wrdata_fails(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(CASES / name, 2, "case")


def test_good_wrdata_reads_columns():
    times, first, second = spice.read_table(CASES / "wrdata_good.txt", 2, "case")
    assert times == [0.0, 1e-10, 2e-10]
    assert second == [3.3, 1.65, 0.0]
