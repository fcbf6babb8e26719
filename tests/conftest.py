from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="session")
def generated(tmp_path_factory):
    """Every cell of the library generated once into a temporary build folder."""
    from hitmr import circuits
    from hitmr.layout import assemble
    build = tmp_path_factory.mktemp("build")
    cells = {}
    for name in circuits.cell_names():
        circuit, drawing, stats = assemble.generate(name, build)
        cells[name] = (build / "gds" / f"{name}.gds", drawing, stats)
    return cells
