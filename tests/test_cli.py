import shutil
from pathlib import Path

from hitmr import cli
from hitmr import circuits
from hitmr.characterise import arcs

TMR = "hitmr_tmrdfpq_1"


def test_summary_sets_each_cell_beside_its_kit_cell(capsys):
    # reads the views that make library wrote, as CI runs the tests after it
    assert cli.main(["summary"]) == 0
    printed = capsys.readouterr().out
    for name in circuits.cell_names():
        assert f"{name}: " in printed and f"beside {circuits.load(name).kit_cell}: " in printed
        left_out = f"  no Liberty yet, so no delays: {name} is a flip-flop"
        assert (left_out in printed) is (not arcs.characterised(circuits.load(name)))


def test_summary_of_a_cell_without_liberty(tmp_path, monkeypatch, capsys):
    # the committed views, which hold the flip-flop's macro and no Liberty group for it
    lef = Path("lef/hitmr.lef").read_text()
    assert f"MACRO {TMR}\n" in lef
    (tmp_path / "lib").mkdir()
    shutil.copyfile(f"lib/hitmr_{cli.TYPICAL}.lib", tmp_path / "lib" / f"hitmr_{cli.TYPICAL}.lib")
    monkeypatch.setattr(cli, "VIEWS", {**cli.VIEWS, "lef/hitmr.lef": "lef/hitmr.lef"})
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert cli.main(["summary"]) == 0
    printed = capsys.readouterr().out
    assert (f"{TMR}: 235.872 um2 (65 sites, 2.81 um2 a device) beside sg13g2_dfrbpq_1: 48.9888 um2; "
            "area goal (kit composition) 170.554 um2, +65.32 um2") in printed
    assert f"  no Liberty yet, so no delays: {TMR} is a flip-flop, which the characteriser leaves out" in printed


def test_characterise_leaves_the_flip_flops_out(monkeypatch):
    measured = []
    monkeypatch.setattr(cli, "characterise_library", measured.extend)
    assert cli.main(["characterise"]) == 0
    assert TMR in circuits.cell_names() and TMR not in measured
    assert measured == [name for name in circuits.cell_names() if not circuits.load(name).sequential]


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
