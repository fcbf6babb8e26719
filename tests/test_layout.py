from pathlib import Path

import klayout.db as db
import pytest

from hitmr.layout import checks
from hitmr import circuits
from hitmr.views import liberty, netlists, verilog
from hitmr.layout import abstract, assemble, search, sites, tech


def test_generation_is_repeatable(generated, tmp_path):
    path, _, _ = generated["hitmr_stbuf_1"]
    assemble.generate("hitmr_stbuf_1", tmp_path)
    assert (tmp_path / "gds" / "hitmr_stbuf_1.gds").read_bytes() == path.read_bytes()


def test_no_metal_above_metal1_near_a_rail(generated):
    assert set(generated) == set(circuits.cell_names())
    for name, (path, _, _) in generated.items():
        assert checks.rail_clearance(path) == [], name


def test_every_pin_offers_two_sites(generated):
    # counted on the drawn GDS on the block's Metal2 grid, with the cell as placed and mirrored
    for name, (path, _, stats) in generated.items():
        pins = circuits.load(name).inputs + circuits.load(name).outputs
        counts = sites.count_gds(path, pins)
        assert set(counts) == set(pins), name
        for pin, count in counts.items():
            assert min(count.values()) >= search.HELD_SITES, (name, pin, count)
        assert stats["pin_sites"] == {pin: count["N"] for pin, count in counts.items()}


def test_halves_meet_in_poly_only(generated):
    for name, (_, drawing, _) in generated.items():
        assert checks.halves_in_poly(drawing) == [], name


def test_committed_abstract_is_current(generated):
    cells = [(circuits.load(name), generated[name][1]) for name in circuits.cell_names()]
    assert Path("lef/hitmr.lef").read_text() == abstract.write_lef(cells)


def test_committed_netlists_are_current():
    loaded = [circuits.load(name) for name in circuits.cell_names()]
    assert Path("spice/hitmr.spice").read_text() == netlists.write_spice(loaded)
    delays = liberty.specify_delays(Path("lib/hitmr_typ_1p20V_25C.lib").read_text(), loaded)
    assert Path("verilog/hitmr.v").read_text() == verilog.write_verilog(loaded, delays)


def test_abstract_uses_the_double_site(generated):
    text = Path("lef/hitmr.lef").read_text()
    assert "SITE hitmr_dbl\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;" in text
    for name in circuits.cell_names():
        block = text.split(f"MACRO {name}\n")[1].split(f"END {name}\n")[0]
        assert "  SITE hitmr_dbl ;" in block


def planted(tmp_path, y_bottom, layer="Metal2"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("case")
    top.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(1000, y_bottom, 1200, y_bottom + 800))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def test_clearance_just_past_the_limit(tmp_path):
    # a Metal2 bar starting 429 nm above the VSS rail centre fails, one at 430 nm passes
    assert len(checks.rail_clearance(planted(tmp_path, 429))) == 1
    assert checks.rail_clearance(planted(tmp_path, 430)) == []


def test_clearance_below_the_middle_rail(tmp_path):
    # a bar whose top ends 429 nm below the VDD rail centre fails; Via1 counts as well
    assert len(checks.rail_clearance(planted(tmp_path, tech.ROW - 429 - 800, "Via1"))) == 1
    assert checks.rail_clearance(planted(tmp_path, tech.ROW - 430 - 800, "Via1")) == []


def test_clearance_of_a_missing_or_garbled_layout(tmp_path):
    with pytest.raises(checks.CheckError, match="no layout"):
        checks.rail_clearance(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05not a stream")
    with pytest.raises(checks.CheckError):
        checks.rail_clearance(garbled)


def test_one_macro_rewritten_in_place(generated):
    circuit = circuits.load("hitmr_stbuf_1")
    drawing = generated["hitmr_stbuf_1"][1]
    text = Path("lef/hitmr.lef").read_text()
    assert abstract.replace_macro(text, circuit, drawing) == text
    empty = abstract.write_lef([])
    added = abstract.replace_macro(empty, circuit, drawing)
    assert added == abstract.write_lef([(circuit, drawing)])


def test_page_table():
    from hitmr.studies import pages
    assert pages.list_table(["a", "b"], [["1", ""]]) == [
        ".. list-table::", "   :header-rows: 1", "", "   * - a", "     - b", "   * - 1", "     -"]
