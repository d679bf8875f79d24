import pytest
from conftest import run_command_line as run


def test_writes_three_files(tmp_path):
    result = run("mos_finger", "--kind", "pfet", "--w", "2", "--l", "0.5", "--fingers", "2", "--name", "cli_pfet",
                 "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["cli_pfet.gds", "cli_pfet.pins", "cli_pfet.spice"]


@pytest.mark.parametrize("arguments, name", [
    (["mirror", "--ratio", "1:10", "--w", "2", "--l", "1", "--name", "cli_mirror"], "cli_mirror"),
    (["pair", "--kind", "pfet", "--fingers", "4", "--pattern", "ABBA", "--name", "cli_pair"], "cli_pair"),
])
def test_matched_primitives_write_three_files(tmp_path, arguments, name):
    result = run(*arguments, "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == [f"{name}.gds", f"{name}.pins", f"{name}.spice"]


@pytest.mark.parametrize("arguments, words", [
    (["mirror", "--ratio", "1:3"], "ratio: 1:3 cannot be centred"),
    (["mirror", "--ratio", "1:x"], "--ratio"),
    (["mirror", "--ratio", "4"], "ratio: 1 branch"),
    (["pair", "--fingers", "5"], "fingers: 5 is odd"),
    (["pair", "--pattern", "AABB"], "pattern: "),
    (["mos_finger", "--l", "0.45"], "l: 0.45 um is below 0.5 um (poly.13)"),
    (["mos_finger", "--fingers", "0"], "fingers: 0 is below 1"),
    (["mos_finger", "--w", "wide"], "--w"),
    (["guard_ring", "--box", "0", "0", "0.4", "1"], "box: "),
    (["resistor"], "resistor"),
])
def test_bad_input_exits_two_with_one_line(tmp_path, arguments, words):
    result = run(*arguments, "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and words in result.stderr
    assert not any(tmp_path.iterdir())
