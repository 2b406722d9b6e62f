# ==============================================================================
# conftest.py        each test keeps ngspice runs in a store of its own
# ==============================================================================
import pytest


@pytest.fixture(autouse=True)
def own_run_store(tmp_path, monkeypatch):
    """No test reads or writes the project's build/spice-cache."""
    monkeypatch.setenv("ARNICA_SPICE_CACHE", str(tmp_path / "spice-cache"))
