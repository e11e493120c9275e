# Row template tests

import pytest

from censusgate.template import HEIGHT, Template, TemplateError, metal2_x, track_y


def test_row_height():
    assert HEIGHT == 5880
    assert track_y(1) == 420 and track_y(13) == 5460


def test_metal2_track_positions():
    assert [metal2_x(column) for column in range(4)] == [240, 720, 1200, 1680]


def test_metal1_tracks_from_the_kit(rules):
    assert Template(rules).metal1_tracks() == list(range(1, 14))


def test_via_tracks_from_the_kit(rules):
    assert Template(rules).via_tracks() == list(range(2, 13))


def test_pin_tracks_from_the_kit(rules):
    assert Template(rules).pin_tracks() == list(range(3, 12))


def test_pads_from_the_kit(rules):
    template = Template(rules)
    assert template.access_pad == (290, 210)
    assert template.metal2_pad == (290, 200)


def test_check_passes_with_the_kit(rules):
    template = Template(rules)
    assert template.check() is template


def test_wider_metal1_space_drops_the_outer_tracks(rules):
    template = Template(rules.replace(M1_b=210))
    assert template.metal1_tracks() == list(range(2, 13))


def test_metal1_space_just_kept_by_the_outer_tracks(rules):
    assert Template(rules.replace(M1_b=200)).metal1_tracks() == list(range(1, 14))


def test_wider_metal2_space_takes_pin_status_from_track_3(rules):
    template = Template(rules.replace(Mn_b=600))
    assert 3 in template.via_tracks()
    assert template.pin_tracks() == list(range(4, 11))


def test_metal2_space_just_kept_by_track_3(rules):
    assert Template(rules.replace(Mn_b=595)).pin_tracks() == list(range(3, 12))


def test_no_pin_track_left(rules):
    with pytest.raises(TemplateError, match="no track can hold a router pin"):
        Template(rules.replace(Mn_b=3000)).pin_tracks()


def test_no_metal1_track_left(rules):
    with pytest.raises(TemplateError, match="no Metal1 track keeps its space"):
        Template(rules.replace(M1_b=3000)).metal1_tracks()


@pytest.mark.parametrize("wide_line", [280, 250])
def test_check_refuses_rails_at_or_above_the_wide_line_width(rules, wide_line):
    with pytest.raises(TemplateError, match=f"rails of 280 nm reach the wide-line rule at {wide_line} nm"):
        Template(rules.replace(M1_e_w=wide_line)).check()


def test_check_passes_rails_just_under_the_wide_line_width(rules):
    Template(rules.replace(M1_e_w=285)).check()


def test_check_refuses_bias_lines_under_the_metal2_width(rules):
    with pytest.raises(TemplateError, match="VGG and VBB lines of 200 nm are under the Metal2 width 205 nm"):
        Template(rules.replace(Mn_a=205)).check()


def test_check_refuses_wires_under_the_metal1_width(rules):
    with pytest.raises(TemplateError, match="wires of 160 nm are under the Metal1 width 165 nm"):
        Template(rules.replace(M1_a=165)).check()
