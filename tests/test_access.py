import pytest

from elvane import access
from elvane.access import (AccessError, blocked, blocked_spans, free_on, metal2_tracks, offsets_on_sites, track_table,
                           usable)

from .conftest import ROOT


def abstract(strap_x=None, strap_y=(0, 3780)):
    """A cell 2.4 um wide with input A, a 210 nm strip at x = 1.2 um, and a strap of another net at strap_x."""
    pins = {"A": {"Metal1": [(1095, 1360, 1305, 1860)]}, "VSS": {"Metal1": [(0, -220, 2400, 220)]}}
    obstructions = {}
    if strap_x is not None:
        obstructions["Metal2"] = [(strap_x - 100, strap_y[0], strap_x + 100, strap_y[1])]
    return {"size": (2400, 3780), "pins": pins, "directions": {"A": "INPUT", "VSS": "INOUT"},
            "obstructions": obstructions}


@pytest.mark.parametrize("apart, free", [(410, True), (409, False)])
def test_strap_beside_the_track_blocks_it_from_the_spacing_in(rules, apart, free):
    assert usable(abstract(1200 + apart), "A", 1200, rules) is free
    assert usable(abstract(1200 - apart), "A", 1200, rules) is free


@pytest.mark.parametrize("below, free", [(173, True), (172, False)])
def test_strap_across_a_corner_blocks_by_the_diagonal(rules, below, free):
    # 120 nm apart in x, so the pad needs 173 nm in y: the strap ends that far below the highest pad
    strap = abstract(1200 + 320, (0, 1361 - 145 - below))
    strap["pins"]["A"]["Metal1"] = [(1095, 1360, 1305, 1361)]
    assert usable(strap, "A", 1200, rules) is free


def test_free_span_is_found_in_any_order():
    assert free_on(0, 10, [(-5, 10)])
    assert not free_on(0, 10, [(-5, 10.5)])
    assert free_on(0, 10, [(4, 20), (-5, 3)]) and free_on(0, 10, [(-5, 3), (4, 20)])
    assert not free_on(0, 10, [(2, 20), (-5, 3)]) and not free_on(0, 10, [(-5, 3), (2, 20)])
    assert blocked_spans(1200, (100, 145), [(1730, 0, 1930, 100)], 210) == []


def test_table_counts_the_tracks_over_each_input_at_each_offset(rules):
    offsets = offsets_on_sites(0, 420, 480)
    assert offsets == [0, 60, 120, 180, 240, 300, 360]
    # the strip from 1095 to 1305 nm holds the tracks at 1260 (offset 0), 1140 (300) and 1200 (360)
    table = track_table(abstract(), offsets, 420, rules)
    assert table == {"A": [(1, 1), (0, 0), (0, 0), (0, 0), (0, 0), (1, 1), (1, 1)]}
    assert track_table(abstract(1260 + 410), offsets, 420, rules)["A"][0] == (1, 1)
    assert track_table(abstract(1260 + 409), offsets, 420, rules)["A"][0] == (1, 0)


def test_blocked_offsets_have_tracks_and_none_usable():
    assert blocked([(1, 1), (0, 0), (1, 0), (2, 0), (2, 1)]) == [2, 3]
    assert blocked([]) == []


def test_table_without_an_input_or_its_metal_fails(rules):
    cell = abstract()
    cell["directions"]["A"] = "OUTPUT"
    with pytest.raises(AccessError, match="no input pin"):
        track_table(cell, [0], 420, rules)
    cell = abstract()
    cell["pins"]["A"] = {"Via1": [(1105, 1400, 1295, 1590)]}
    with pytest.raises(AccessError, match="pin A has no metal"):
        track_table(cell, [0], 420, rules)


def test_track_script_of_the_flow_is_read_and_a_bad_one_fails(tmp_path):
    assert metal2_tracks(access.FLOW_HOME / access.TRACKS) == (0, 420)
    with pytest.raises(AccessError, match="is missing"):
        metal2_tracks(tmp_path / "make_tracks.tcl")
    script = tmp_path / "make_tracks.tcl"
    script.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(AccessError, match="no Metal2"):
        metal2_tracks(script)


def test_command_fails_on_a_garbled_abstract(tmp_path, capsys):
    path = tmp_path / "bad.lef"
    path.write_text("MACRO x\n  SIZE 1 BY 1 ;\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 ;\n")
    assert access.main([str(path)]) == 1
    assert "not 'RECT x1 y1 x2 y2 ;'" in capsys.readouterr().err
    assert access.main([str(ROOT / "lef" / "elv_mux2_1.lef")]) == 0
