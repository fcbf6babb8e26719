import pytest

from hitmr import circuits, generate, place

# hitmr_stbuf_1 as the generator folds it (output inverter in two fingers) needs 3 tracks a half
NEEDED = 3


@pytest.fixture(scope="module")
def folded():
    return generate.foldings(circuits.load("hitmr_stbuf_1"))[1]


def test_density_one_below_fails(folded):
    with pytest.raises(place.PlacementError, match="infeasible with at most 2 tracks"):
        place.place(folded, tracks=NEEDED - 1)


def test_density_at_limit_succeeds(folded):
    placement = place.place(folded, tracks=NEEDED)
    assert max(placement.tracks) <= NEEDED
    assert placement.stats["status"] == "OPTIMAL"


def test_unfolded_cell_does_not_fit(folded):
    # the 1.12 um PMOS and the 0.74 um NMOS leave 2 tracks in their half, which is not enough
    with pytest.raises(place.PlacementError, match="infeasible"):
        place.place(circuits.load("hitmr_stbuf_1"))


def test_folding_order(folded):
    assert {d.name: d.fingers for d in folded.devices if d.fingers > 1} == {"M7": 2, "M8": 2}


def two_segment_half(pin):
    from hitmr import channel
    h = channel.Half(index=0, positions=8, tracks=3, contacts={}, gates={}, links=set())
    h.segments = [channel.Segment(net="a", lo=0, hi=4, nmos=[0, 4], pmos=[], gates=[], pin=pin),
                  channel.Segment(net="b", lo=2, hi=6, nmos=[], pmos=[2, 6], gates=[])]
    return h


def test_track_assignment_separates_and_orders():
    h = two_segment_half(pin=False)
    place.assign_tracks("case", h)
    a, b = h.segments
    # a's NMOS stubs reach down, b's PMOS stubs reach up: a below b, no crossing
    assert a.track < b.track and h.crossings == 0


def test_track_assignment_keeps_a_pin_clear():
    h = two_segment_half(pin=True)
    place.assign_tracks("case", h)
    a, b = h.segments
    assert b.track != a.track + 1 and b.track != a.track


def test_track_assignment_of_too_few_tracks_fails():
    h = two_segment_half(pin=True)
    h.tracks = 1
    with pytest.raises(place.PlacementError, match="infeasible"):
        place.assign_tracks("case", h)
