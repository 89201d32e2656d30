"""The flow bench's run folder."""

import flow


def test_the_folder_is_the_runs_own(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "flow" / "tt"))
    assert flow.flow_folder() == (tmp_path / "spec" / "flow" / "tt").resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow.flow_folder() == (flow.ROOT / "build" / "flow").resolve()
