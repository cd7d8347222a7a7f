import pytest


@pytest.fixture
def empty_kit_root(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root
