from pathlib import Path

from block.exhaustive import path

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "block" / "ripple4.spice"


def test_extracted_paths_at_typical(tmp_path):
    assert EXTRACTED.is_file(), f"no extraction {EXTRACTED}; build the routed ripple4 and extract it first"
    rows = path.compare(ROOT, "tt_3p30V_27C", EXTRACTED, tmp_path / "run")
    assert [(row["path"], row["edge"]) for row in rows] == [
        ("CI -> S[1]", "rise"), ("CI -> S[1]", "fall"), ("A[2] -> CO", "rise"), ("A[2] -> CO", "fall"),
        ("B[1] -> D[2]", "rise to fall"), ("B[1] -> D[2]", "fall to rise"),
        ("CI -> E[1]", "rise"), ("CI -> E[1]", "fall")]
