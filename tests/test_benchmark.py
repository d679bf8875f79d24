import sys

import pytest

from benchmarks import compare


def test_summary_takes_medians_in_either_order():
    pairs = [(1.0, 4.0), (3.0, 2.0), (2.0, 8.0)]
    for order in (pairs, pairs[::-1]):
        figures = compare.summary(order, 300, 1200)
        assert figures["library_seconds"] == 2.0 and figures["magic_seconds"] == 4.0
        assert figures["time_ratio"] == 0.25
        assert figures["size_ratio"] == 0.25


@pytest.mark.parametrize("pairs, library_bytes, magic_bytes", [
    ([], 1, 1),
    ([(1.0, 1.0)], 0, 1),
    ([(1.0, 0.0)], 1, 1),
])
def test_summary_refuses_what_it_cannot_divide(pairs, library_bytes, magic_bytes):
    with pytest.raises(compare.BenchmarkError):
        compare.summary(pairs, library_bytes, magic_bytes)


def test_pairs_alternate_which_runs_first():
    calls = []
    compare.paired(3, lambda: calls.append("library") or 1.0, lambda: calls.append("magic") or 2.0)
    assert calls == ["library", "magic", "magic", "library", "library", "magic"]
    with pytest.raises(compare.BenchmarkError, match="rounds"):
        compare.paired(0, lambda: 1.0, lambda: 1.0)


def test_run_fails_on_an_exit_code_or_a_missing_file(tmp_path):
    gds = tmp_path / "out.gds"
    with pytest.raises(compare.BenchmarkError, match="exited with 3"):
        compare.run([sys.executable, "-c", "raise SystemExit(3)"], gds, tmp_path)
    with pytest.raises(compare.BenchmarkError, match="wrote no out.gds"):
        compare.run([sys.executable, "-c", "pass"], gds, tmp_path)
    writer = f"open({str(gds)!r}, 'wb').write(b'x')"
    assert compare.run([sys.executable, "-c", writer], gds, tmp_path) > 0


def test_magic_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(compare.BenchmarkError, match="PDK_ROOT"):
        compare.magic_command(tmp_path / "out.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(compare.BenchmarkError, match="does not exist"):
        compare.magic_command(tmp_path / "out.gds")


def test_library_benchmark_draws_a_hundred_ringed_nfets(tmp_path):
    import klayout.db as db
    from benchmarks import hundred_nfets

    gds = tmp_path / "library.gds"
    hundred_nfets.draw(gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    devices = [layout.cell(index) for index in top.each_child_cell()]
    assert top.name == "hundred_nfets" and len(devices) == 100
    assert sorted(cell.name for cell in devices) == sorted(f"nfet_{index}" for index in range(100))
