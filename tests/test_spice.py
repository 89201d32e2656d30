from rxbench import spice


def test_prepare_writes_the_spiceinit_once_and_mends_a_wrong_one(tmp_path):
    spice.prepare(tmp_path)
    init = tmp_path / ".spiceinit"
    assert init.read_text() == spice.SPICEINIT
    assert "osdi" in spice.SPICEINIT and "num_threads=1" in spice.SPICEINIT
    before = init.stat().st_mtime_ns
    spice.prepare(tmp_path)
    assert init.stat().st_mtime_ns == before

    init.write_text("")
    spice.prepare(tmp_path)
    assert init.read_text() == spice.SPICEINIT
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]
