import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))


@pytest.fixture
def post_figures(monkeypatch, capsys):
    """Run a post script's body on a record folder and return the figures that it printed."""
    def run(body, folder, vlogic="1.2"):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_VLOGIC", vlogic)
        body()
        lines = capsys.readouterr().out.splitlines()
        return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}
    return run
