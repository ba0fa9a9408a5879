from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"


def channel_inputs(text, inputs):
    """Input ports that a device of the netlist takes on its drain or source."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            if len(words) < 6:
                raise ValueError(f"device line has too few words: {line!r}")
            found |= {words[1], words[3]} & set(inputs)
    return found


# The pass-transistor adders take every input on gates only
@pytest.mark.parametrize("cell", ["evt_exa_1", "evt_axa3_1"])
def test_inputs_reach_gates_only(cell):
    assert channel_inputs((CELLS / f"{cell}.spice").read_text(), ["A", "B", "CI"]) == set()


@pytest.mark.parametrize("line, found", [
    ("XN1 CI A n1 VSS sg13_hv_nmos w=0.65u l=0.45u", {"CI"}),
    ("XN1 x CI n1 VSS sg13_hv_nmos w=0.65u l=0.45u", set()),
    ("XN1 n1 A B VSS sg13_hv_nmos w=0.65u l=0.45u", {"B"}),
    ("XN1 n1 A n2 VSS sg13_hv_nmos w=0.65u l=0.45u", set()),
])
def test_an_input_on_a_drain_or_source_is_found(line, found):
    assert channel_inputs(line, ["A", "B", "CI"]) == found


def test_a_garbled_device_line_stops():
    with pytest.raises(ValueError, match="too few words"):
        channel_inputs("XN1 n1 A", ["A"])
