from hitmr import cli
from hitmr import circuits


def test_summary_sets_each_cell_beside_its_kit_cell(capsys):
    # reads the views that make library wrote, as CI runs the tests after it
    assert cli.main(["summary"]) == 0
    printed = capsys.readouterr().out
    for name in circuits.cell_names():
        assert f"{name}: " in printed and f"beside {circuits.load(name).kit_cell}: " in printed


def test_summary_without_views_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "VIEWS", {**cli.VIEWS, "lef/hitmr.lef": str(tmp_path / "none.lef")})
    assert cli.main(["summary"]) == 1
    assert "none.lef" in capsys.readouterr().err


def test_study_commands_reach_their_pages(monkeypatch):
    from hitmr.studies import comparison, montecarlo, schmitt
    for name, module in (("kitcompare", comparison), ("schmitt", schmitt), ("montecarlo", montecarlo)):
        monkeypatch.setattr(module, "main", lambda rest, name=name: (name, rest))
        assert cli.main([name, "x"]) == (name, ["x"])


def test_study_options_reach_the_study(monkeypatch):
    from hitmr.studies import schmitt
    monkeypatch.setattr(schmitt, "main", lambda rest: rest)
    assert cli.main(["schmitt", "--doc", "page.rst"]) == ["--doc", "page.rst"]


def test_layout_and_characterisation_read_no_view_writer():
    from test_package import PACKAGE, imports
    for module, found in imports(PACKAGE).items():
        if module.startswith(("hitmr.layout", "hitmr.characterise")):
            assert not [name for name in found if name.startswith("hitmr.views")], module
