from pathlib import Path

import pytest

from hitmr import channel, generate, route


def half(tracks, segments, contacts):
    h = channel.Half(index=0, positions=8, tracks=tracks, contacts=contacts, gates={}, links=set())
    h.nmos_width = 500
    h.pmos_width = 700
    h.segments = segments
    return h


def crossing_case(tracks):
    # nets a and b each join two NMOS contacts, and their spans overlap
    contacts = {("nmos", 0): ("a", 500), ("nmos", 4): ("a", 500),
                ("nmos", 2): ("b", 500), ("nmos", 6): ("b", 500)}
    segments = [channel.Segment(net="a", lo=0, hi=4, nmos=[0, 4], pmos=[], gates=[], track=0),
                channel.Segment(net="b", lo=2, hi=6, nmos=[2, 6], pmos=[], gates=[], track=1 if tracks > 1 else 0)]
    return half(tracks, segments, contacts)


def test_three_tracks_route():
    # one net's stub must cross the other's wire, so that net climbs in Metal2
    result = route.route("case", crossing_case(3))
    assert {0, 4} <= {p for p, _ in result["a"].nodes}
    assert result["a"].nodes.isdisjoint(result["b"].nodes)
    assert result["a"].metal2 or result["b"].metal2


def test_one_track_is_unsat():
    with pytest.raises(route.Unroutable):
        route.route("case", crossing_case(1))


def test_unsat_writes_no_layout(tmp_path, monkeypatch):
    # every half the generator tries is squeezed to one track before the router sees it
    real_route = route.route

    def one_track(cell, half, **options):
        half.tracks = 1
        for segment in half.segments:
            segment.track = 0
        return real_route(cell, half, **options)

    monkeypatch.setattr(generate.route, "route", one_track)
    with pytest.raises(generate.GenerationError, match="no placement could be routed.*unsat"):
        generate.generate("hitmr_stbuf_1", tmp_path)
    assert not (tmp_path / "gds" / "hitmr_stbuf_1.gds").exists()
    assert not any(Path(tmp_path).rglob("*.gds"))


def test_unknown_at_limit_names_cell_and_step():
    with pytest.raises(route.RoutingError, match="case: routing of half 0 unknown at rlimit"):
        route.route("case", crossing_case(3), rlimit=1000)


def test_unknown_stops_the_cell(monkeypatch, tmp_path):
    real_route = route.route
    monkeypatch.setattr(generate.route, "route", lambda cell, half, **options: real_route(cell, half, rlimit=1000))
    with pytest.raises(generate.GenerationError, match="hitmr_stbuf_1: routing step: .* unknown at rlimit"):
        generate.generate("hitmr_stbuf_1", tmp_path)
    assert not any(Path(tmp_path).rglob("*.gds"))
