"""The track formula against the arithmetic written out below from the rules, as the template applies them.

Arithmetic, in nm (SG13G2 Layout Rules, sections 5.10 pSD, 5.14 Cont, 5.16 Metal1):
  NMOS bottom = tie top 150 + pSD.c1 30 + pSD.j 300 = 480
  PMOS top    = 3780 - tie 150 - pSD.d1 30 - pSD.i 300 = 3300
  margin      = Cnt.e 140 + Cont/2 80 = 220 on each side of the channel
  pitch       = M1.a 160 + M1.b 180 = 340
  tracks      = (PMOS top - wp - NMOS bottom - wn - 2 * margin) // pitch + 1
"""
import pytest

from hitmr import tech


@pytest.mark.parametrize("wn, wp, channel, expected", [
    (740, 1120, 960, 2),    # (520 // 340) + 1; the design review's figure was 3
    (370, 560, 1890, 5),    # (1450 // 340) + 1, as in the design review
    (500, 700, 1620, 4),    # (1180 // 340) + 1
    (0, 0, 2820, 8),        # (2380 // 340) + 1, an empty half
])
def test_tracks_from_the_rules(wn, wp, channel, expected):
    assert tech.pmos_top() - wp - tech.nmos_bottom() - wn == channel
    assert tech.tracks(wn, wp) == expected


def test_track_boundary():
    # usable channel of exactly 2 pitches gives 3 tracks, one nm less gives 2
    wn = 600
    wp_exact = tech.pmos_top() - tech.nmos_bottom() - wn - 2 * tech.channel_margin() - 2 * tech.M1_PITCH
    assert wp_exact == 1100
    assert tech.tracks(wn, wp_exact) == 3
    assert tech.tracks(wn, wp_exact + 10) == 2


def test_template_numbers():
    assert tech.nmos_bottom() == 480
    assert tech.pmos_top() == 3300
    assert tech.channel_margin() == 220
    assert tech.M1_PITCH == 340


def test_tallest_devices_just_past_the_row():
    assert tech.tracks(tech.max_nmos(), 300) >= 1
    with pytest.raises(tech.TechError):
        tech.tracks(tech.max_nmos() + 10, 300)
    assert tech.tracks(300, tech.max_pmos()) >= 1
    with pytest.raises(tech.TechError):
        tech.tracks(300, tech.max_pmos() + 10)


def test_channel_below_wells_and_implants():
    # max_nmos and max_pmos together leave a channel of 2820 - 960 - 1240 = 620 nm, exactly the minimum
    assert tech.min_channel() == 620
    assert tech.pmos_top() - tech.max_pmos() - tech.nmos_bottom() - tech.max_nmos() == 620


def test_kit_name():
    assert tech.check_kit("ihp-sg13g2") == "ihp-sg13g2"
    with pytest.raises(tech.TechError, match="nokit"):
        tech.check_kit("nokit")


def test_rules_cite_sections():
    for rule in tech.RULES.values():
        assert rule.source.startswith("SG13G2 Layout Rules, section "), rule.name
