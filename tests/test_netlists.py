from pathlib import Path

import pytest
from conftest import run_script, statements

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", ["sample_nfet", "sample_pfet", "sample_mirror", "sample_cascode_mirror", "sample_pair",
                                  "sample_pair_two", "sample_resistors", "sample_chain", "sample_ptap_ring",
                                  "sample_nwell_ring"])
def test_primitive_writes_the_expected_subcircuit(tmp_path, name):
    run_script("designs/primitives/samples.py", tmp_path)
    written = (tmp_path / "spice" / f"{name}.spice").read_text()
    expected = (ROOT / "designs" / "primitives" / f"{name}.spice").read_text()
    assert statements(written) == statements(expected)
