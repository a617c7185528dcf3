# ---------------------------------------------------------------------------
# test_rtps60_layout.py : the phase shifter's floorplan and its refusals
# ---------------------------------------------------------------------------

import copy
import dataclasses
import json
import pathlib

import pytest

from nilgai_shift import magic
from nilgai_shift.lines import stack
from nilgai_shift.layout import rtps60
from nilgai_shift.layout.rtps_load import LayoutError

CASES = pathlib.Path(__file__).parents[1] / "cases" / "rtps60"
RULES = stack.rules()


def sizing() -> dict:
    return json.loads((CASES / "sizing.json").read_text())


def devices() -> rtps60.Devices:
    """Device outlines as Magic drew them for this sizing (see cases/rtps60/README)."""
    data = json.loads((CASES / "devices.json").read_text())
    values = {}
    for field in dataclasses.fields(rtps60.Devices):
        value = data[field.name]
        if field.name == "load_pins":
            value = {pin: (layer, magic.Rect(*area)) for pin, (layer, area) in value.items()}
        elif isinstance(value, list):
            value = magic.Rect(*value)
        values[field.name] = value
    return rtps60.Devices(**values)


@pytest.fixture(scope="module")
def plan():
    return rtps60.floorplan(sizing(), devices(), RULES)


# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

# riser of 100 um from x = 480 um, runs in to the core at x = 390 um; the least
# line, with a first run of one pitch, is 100 + 7 x 20 + 3 x 90 = 510 um
OBT_START = (480.0, 0.0)


def four_runs(length: float, outer: float = 600.0, outward: int = 1) -> list[tuple]:
    return rtps60.four_runs(OBT_START, outward, outward * 100.0, 390.0, length, outer, "obt")


def test_four_runs_have_the_sized_length_and_end_at_the_core():
    points = four_runs(676.5)
    assert rtps60.path_length(points) == pytest.approx(676.5, abs=1e-9)
    assert len(points) == 9
    assert points[2][0] == points[3][0] == points[6][0] == points[7][0] > OBT_START[0]
    assert points[4][0] == points[5][0] == points[-1][0] == 390.0
    assert [point[1] for point in points[1::2]] == [100.0, 120.0, 140.0, 160.0]


def test_four_runs_turned_outward_go_down_by_the_obt_pitch():
    points = four_runs(676.5, outward=-1)
    assert rtps60.path_length(points) == pytest.approx(676.5, abs=1e-9)
    assert [point[1] for point in points[1::2]] == [-100.0, -120.0, -140.0, -160.0]


def test_four_runs_take_a_first_run_of_one_pitch():
    points = four_runs(510.01)
    assert points[2][0] - OBT_START[0] == pytest.approx(rtps60.OBT_PITCH + 0.0025)


def test_four_runs_refuse_a_first_run_under_one_pitch():
    with pytest.raises(LayoutError, match="too short"):
        four_runs(509.99)


def test_four_runs_refuse_a_riser_inside_the_core_side():
    with pytest.raises(LayoutError, match="too short"):
        rtps60.four_runs((380.0, 0.0), 1, 100.0, 390.0, 676.5, 600.0, "obt")


def test_four_runs_take_a_turn_at_the_floorplan_limit():
    # the turn of a 676.5 um line sits at 541.625 um
    assert four_runs(676.5, outer=541.63)[2][0] == 541.625


def test_four_runs_refuse_a_turn_just_beyond_the_floorplan():
    with pytest.raises(LayoutError, match="beyond the 541.62 um"):
        four_runs(676.5, outer=541.62)


def test_two_runs_have_the_sized_length_and_end_outward():
    points = rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, 670.32, 250.0, "stub")
    assert rtps60.path_length(points) == pytest.approx(670.32, abs=1e-9)
    assert points[-1] == (590.0, 130.0)
    assert points[2][0] == points[3][0] < 500.0


def test_two_runs_refuse_a_turn_past_the_middle():
    with pytest.raises(LayoutError, match="beyond"):
        rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, 670.32, 300.0, "stub")


def test_two_runs_held_at_the_middle_go_out_further_by_the_length_left():
    # the free turn would sit at 269.84 um
    points = rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, 670.32, 280.0, "stub")
    assert rtps60.path_length(points) == pytest.approx(670.32, abs=1e-9)
    assert points[2][0] == 280.0
    assert points[-1] == (pytest.approx(610.32), 130.0)


def test_two_runs_refuse_to_go_out_further_than_a_pitch():
    rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, 670.32, 284.84, "stub")
    with pytest.raises(LayoutError, match="beyond"):
        rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, 670.32, 284.86, "stub")


def test_two_runs_refuse_a_line_too_short_for_its_path():
    with pytest.raises(LayoutError, match="too short"):
        rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, 200.0, 250.0, "stub")


def test_a_path_is_grown_at_its_corners_only():
    first, second = rtps60.path_rects([(0.0, 0.0), (10.0, 0.0), (10.0, 20.0)], 2.0)
    assert (first.x1, first.x2) == (0.0, 11.0)
    assert (second.y1, second.y2) == (-1.0, 20.0)
    reverse = rtps60.path_rects([(10.0, 20.0), (10.0, 0.0), (0.0, 0.0)], 2.0)
    assert (reverse[0].y1, reverse[0].y2) == (-1.0, 20.0)
    assert (reverse[1].x1, reverse[1].x2) == (0.0, 11.0)


def test_a_slanted_segment_is_refused():
    with pytest.raises(LayoutError, match="axis-parallel"):
        rtps60.segment((0.0, 0.0), (1.0, 1.0), 2.0)


def test_the_left_end_is_the_right_end_turned_about_the_centre():
    frame = rtps60.Frame(100.0, True)
    assert frame.point((210.0, 5.0)) == (-10.0, -5.0)
    area = frame.rect(magic.Rect(200.0, 1.0, 210.0, 4.0))
    assert (area.x1, area.y1, area.x2, area.y2) == (-10.0, -4.0, 0.0, -1.0)


# ---------------------------------------------------------------------------
# Kit rules before Magic
# ---------------------------------------------------------------------------

def refused_before_magic(monkeypatch, tmp_path, changed: dict) -> str:
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic ran on a geometry that breaks a rule")
    monkeypatch.setattr(magic, "run", no_magic)
    with pytest.raises(LayoutError) as error:
        rtps60.write_scripts(changed, tmp_path, tmp_path / "x.gds", None, {})
    assert not list(tmp_path.iterdir())
    return str(error.value)


def test_a_strip_spacing_under_the_kit_rule_is_refused_before_magic(monkeypatch, tmp_path):
    changed = sizing()
    changed["coupler"]["geometry"]["spacing"] = 1.5
    assert "TM2.b" in refused_before_magic(monkeypatch, tmp_path, changed)


def test_a_line_under_the_kit_width_is_refused_before_magic(monkeypatch, tmp_path):
    changed = sizing()
    changed["lines"]["series_line"]["width_um"] = 1.9
    assert "TM2.a" in refused_before_magic(monkeypatch, tmp_path, changed)


def test_a_finger_under_the_kit_width_is_refused_before_magic(monkeypatch, tmp_path):
    changed = sizing()
    changed["coupler"]["geometry"]["finger_width"] = 0.15
    assert "Mn.a" in refused_before_magic(monkeypatch, tmp_path, changed)


def test_an_obt_line_too_wide_for_its_pitch_is_refused_before_magic(monkeypatch, tmp_path):
    changed = sizing()
    changed["lines"]["obt_line"]["width_um"] = 15.01
    assert "obt_line runs 4.99 um apart at its 20 um pitch" in refused_before_magic(
        monkeypatch, tmp_path, changed)


def test_an_obt_line_at_the_width_its_pitch_allows_keeps_tm2_br():
    changed = sizing()
    changed["lines"]["obt_line"]["width_um"] = 15.0
    assert not any("TM2.bR" in fault for fault in rtps60.rule_faults(changed, RULES))


def test_a_feed_stub_keeps_the_wider_pitch():
    changed = sizing()
    changed["lines"]["feed_stub"]["width_um"] = 15.01
    assert not any("TM2.bR" in fault for fault in rtps60.rule_faults(changed, RULES))


def test_the_sized_geometry_breaks_no_rule():
    assert rtps60.rule_faults(sizing(), RULES) == []


def square(x: float, y: float, side: float) -> magic.Rect:
    return magic.Rect(x, y, x + side, y + side)


def test_the_slit_rule_takes_a_plate_just_under_its_width():
    assert rtps60.slit_faults([square(0, 0, 29.9)], "Metal1", 30.0) == []


def test_the_slit_rule_refuses_a_plate_just_over_its_width():
    assert len(rtps60.slit_faults([square(0, 0, 30.1)], "Metal1", 30.0)) == 1


def test_the_slit_rule_sees_a_plate_made_of_two_strips():
    strips = [magic.Rect(0, 0, 20, 40), magic.Rect(20, 0, 40, 40)]
    assert rtps60.slit_faults(strips, "Metal1", 30.0)
    assert rtps60.slit_faults(strips[::-1], "Metal1", 30.0)


def test_the_drawn_plane_keeps_the_slit_rule_and_one_ground(plan):
    region = rtps60.plane_region(plan)
    assert rtps60.plane_faults(plan, region, RULES) == []


def test_a_plane_without_slots_breaks_the_slit_rule(plan, monkeypatch):
    monkeypatch.setattr(rtps60, "SLOT_PITCH", 60.0)
    region = rtps60.plane_region(plan)
    assert any("Slt.c" in fault for fault in rtps60.plane_faults(plan, region, RULES))


def test_a_plane_piece_apart_from_the_ground_is_refused(plan):
    lonely = copy.deepcopy(plan)
    lonely.plane.append(magic.Rect(1000.0, 1000.0, 1020.0, 1020.0))
    lonely.posts.append(magic.Rect(1005.0, 1005.0, 1011.0, 1011.0))
    region = rtps60.plane_region(lonely)
    assert any("apart from the ground" in fault
               for fault in rtps60.plane_faults(lonely, region, RULES))


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

def test_every_line_has_its_sized_or_its_coupled_length(plan):
    for name, line in plan.lines.items():
        if name.startswith("series_line"):
            assert name not in plan.folds
            assert line.length == pytest.approx(line.target, abs=0.011), name
            continue
        fold = plan.folds[name]
        assert line.length == pytest.approx(fold["drawn_um"], abs=0.011), name
        assert fold["sized_um"] == pytest.approx(line.target)
        assert line.target <= fold["drawn_um"] <= fold["longest_um"] + 1e-3, name


def test_each_fold_is_drawn_at_the_straight_lines_susceptance_or_held(plan):
    for name, fold in plan.folds.items():
        if fold["rule"] == "equivalent":
            assert fold["susceptance_ms"] == pytest.approx(fold["straight_susceptance_ms"],
                                                           abs=2e-3), name
        else:
            # held: still electrically short, at the longest its band holds
            assert name.startswith("feed_stub"), name
            assert fold["drawn_um"] == pytest.approx(fold["longest_um"], abs=1e-3)
            assert fold["susceptance_ms"] < fold["straight_susceptance_ms"], name


def test_coupled_runs_draw_each_obt_line_longer_than_sized(plan):
    # The folded OBT line is electrically shorter than a straight one, by about a
    # sixth at a 20 um pitch, so it is drawn longer.
    for name in ("obt_line_a", "obt_line_b"):
        fold = plan.folds[name]
        assert fold["rule"] == "equivalent"
        assert 1.05 < fold["drawn_um"] / fold["sized_um"] < 1.30, name


def test_every_port_label_lands_on_metal_in_the_top_cell(plan):
    assert rtps60.label_faults(plan) == []
    ports = {text for text, _, _, index in plan.labels if index is not None}
    assert ports == {"rf_in", "rf_out", "vctrl", "vdd", "gnd"}


def test_a_label_off_its_metal_is_found(plan):
    moved = copy.deepcopy(plan)
    text, layer, area, index = moved.labels[0]
    moved.labels[0] = (text, layer, magic.Rect(area.x1 + 2000, area.y1, area.x2 + 2000, area.y2),
                       index)
    assert len(rtps60.label_faults(moved)) == 1


def test_a_label_on_another_metal_is_found(plan):
    moved = copy.deepcopy(plan)
    index = next(i for i, label in enumerate(moved.labels) if label[0] == "rf_in")
    text, _, area, port = moved.labels[index]
    moved.labels[index] = (text, "metal3", area, port)
    assert len(rtps60.label_faults(moved)) == 1


def test_each_load_sits_at_the_end_of_its_own_series_line(plan):
    geometry = rtps60.coupler_geometry(sizing())
    assert rtps60.load_faults(plan, devices(), geometry) == []
    a, b = plan.lines["series_line_a"], plan.lines["series_line_b"]
    assert a.points[0][0] >= geometry.length and a.points[0][1] > 0
    assert b.points[0][0] <= 0 and b.points[0][1] < 0


def test_swapped_loads_are_found(plan):
    swapped = copy.deepcopy(plan)
    places = {place[4]: index for index, place in enumerate(swapped.places)}
    a, b = swapped.places[places["load_a"]], swapped.places[places["load_b"]]
    swapped.places[places["load_a"]] = (a[0], b[1], b[2], b[3], "load_a")
    swapped.places[places["load_b"]] = (b[0], a[1], a[2], a[3], "load_b")
    geometry = rtps60.coupler_geometry(sizing())
    assert len(rtps60.load_faults(swapped, devices(), geometry)) == 2


def test_series_lines_on_swapped_strips_are_found(plan):
    swapped = copy.deepcopy(plan)
    a, b = swapped.lines["series_line_a"], swapped.lines["series_line_b"]
    swapped.lines["series_line_a"], swapped.lines["series_line_b"] = (
        dataclasses.replace(b, name="series_line_a"), dataclasses.replace(a, name="series_line_b"))
    geometry = rtps60.coupler_geometry(sizing())
    faults = rtps60.load_faults(swapped, devices(), geometry)
    assert any("starts at" in fault for fault in faults)


def test_the_parts_do_not_overlap_and_keep_the_core_area_free(plan):
    core = plan.parts["obt_core"]
    assert (core.x2 - core.x1) * (core.y2 - core.y1) == pytest.approx(
        rtps60.CORE_WIDTH * rtps60.CORE_HEIGHT)
    for layer, area in plan.paint:
        assert not rtps60._overlap(area, core), layer


def tank_sizing(length: float) -> dict:
    changed = sizing()
    changed["lines"]["obt_line"].update(width_um=2.15, length_um=length)
    return changed


def test_the_tank_study_obt_lines_end_beside_the_core_with_its_path_down_free():
    changed = tank_sizing(676.5)
    tank = rtps60.floorplan(changed, devices(), RULES)
    core = tank.parts["obt_core"]
    a, b = tank.parts["obt_line_a_landing"], tank.parts["obt_line_b_landing"]
    assert (a.x1, b.x2) == (core.x2, core.x1)
    assert (a.x1 + b.x2) / 2 == pytest.approx(changed["coupler"]["geometry"]["length"] / 2)
    assert (a.y1, a.y2) == (b.y1, b.y2) and core.y1 <= (a.y1 + a.y2) / 2 <= core.y2
    for name in ("obt_line_a", "obt_line_b"):
        line = tank.lines[name]
        assert line.length == pytest.approx(tank.folds[name]["drawn_um"], abs=0.011), name
        assert line.length > 676.5
        assert (line.pitch, len(line.points)) == (rtps60.OBT_PITCH, 9), name
    column = magic.Rect(core.x1, core.y1 - 1000.0, core.x2, core.y2)
    shapes = [area for _, area in tank.paint] + [area for _, _, area in tank.vias]
    shapes += rtps60.plane_rects(rtps60.plane_region(tank))
    assert not any(rtps60._overlap(area, column) for area in shapes)


def test_the_longest_obt_line_of_the_floorplan_is_found_to_a_nanometre():
    # obt_line_b, whose riser is the shorter, turns furthest out; each um of its
    # outer turn takes 4 um of length
    tank = rtps60.floorplan(tank_sizing(676.5), devices(), RULES)
    line = tank.lines["obt_line_b"]
    length = sizing()["coupler"]["geometry"]["length"]
    turn = length - line.points[2][0]
    outer = tank.parts["load_a"].x2 - rtps60.PITCH / 2
    longest = line.length + 4 * (outer - turn)
    assert tank.folds["obt_line_b"]["longest_um"] == pytest.approx(longest, abs=0.02)


def test_an_obt_line_whose_coupled_length_does_not_fit_is_refused():
    # sized at 700 um, its coupled length lies past the floorplan's longest
    fits = rtps60.floorplan(tank_sizing(676.5), devices(), RULES).folds["obt_line_b"]
    assert fits["drawn_um"] < fits["longest_um"]
    with pytest.raises(LayoutError, match="obt_line_b: the fold matches .* outside"):
        rtps60.floorplan(tank_sizing(fits["longest_um"] * 676.5 / fits["drawn_um"] + 2.0),
                         devices(), RULES)


def test_a_stub_is_not_drawn_past_the_end_its_sized_length_reaches():
    # two runs held at the middle, so only the run back could grow: it is held
    points = rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, 720.0, 250.0, "stub")
    assert points[-1][0] > 590.0
    longest = rtps60.longest_route("stub", (500.0, 10.0), 1, 100.0, "stub",
                                   {"stub_end": 590.0, "stub_inner": 250.0}, 720.0)
    assert longest == pytest.approx(720.0, abs=1e-3)
    # one whose turn is free may grow until the turn reaches the middle
    longest = rtps60.longest_route("stub", (500.0, 10.0), 1, 100.0, "stub",
                                   {"stub_end": 590.0, "stub_inner": 250.0}, 600.0)
    assert longest == pytest.approx(710.0, abs=1e-3)
    assert rtps60.two_runs((500.0, 10.0), 1, 100.0, 590.0, longest, 250.0, "stub")[2][0] \
        == pytest.approx(250.0, abs=1e-3)


def test_the_drawn_nets_keep_the_kit_spacing(plan):
    assert rtps60.short_faults(plan, RULES) == []


def test_a_line_over_a_ground_tab_is_found(plan):
    shorted = copy.deepcopy(plan)
    net, layer, area = next(entry for entry in shorted.nets if entry[0] == "gnd"
                            and entry[1] == "metal7" and entry[2].x2 - entry[2].x1 < 20)
    shorted.nets.append(("rf_a", "metal7", magic.Rect(area.x1, area.y2 + 1.0, area.x2,
                                                      area.y2 + 2.0)))
    faults = rtps60.short_faults(shorted, RULES)
    assert faults and all("gnd and rf_a" in fault for fault in faults)


def test_parts_that_collide_are_refused(plan):
    crowded = copy.deepcopy(plan)
    crowded.parts["dc_block_a"] = crowded.parts["load_a"]
    with pytest.raises(LayoutError, match="overlap"):
        rtps60.check_overlaps(crowded)


def test_the_shield_is_cut_at_the_middle_of_each_gap(plan):
    geometry = rtps60.coupler_geometry(sizing())
    fingers = [area for layer, area in plan.coupler if layer == "metal4"]
    count = int((geometry.length - geometry.finger_width) / geometry.pitch + 1e-9) + 1
    assert len(fingers) == 3 * count
    middle = geometry.spacing / 2 + geometry.strip_width + geometry.gap / 2
    cuts = sorted({round(area.y2, 3) for area in fingers} | {round(area.y1, 3) for area in fingers})
    assert round(middle - geometry.cut_width / 2, 3) in cuts
    assert round(middle + geometry.cut_width / 2, 3) in cuts


def test_the_strips_are_the_synthesised_ones(plan):
    geometry = rtps60.coupler_geometry(sizing())
    strips = [area for layer, area in plan.coupler if layer == "metal7"]
    widths = sorted(round(area.y2 - area.y1, 3) for area in strips)
    assert widths == [geometry.strip_width] * 2 + [geometry.ground_width] * 2
    assert all(round(area.x2 - area.x1, 3) == geometry.length for area in strips)


# ---------------------------------------------------------------------------
# Review of the floorplan
# ---------------------------------------------------------------------------

def test_the_feed_node_is_one_net_with_one_pin(plan):
    pins = [label for label in plan.labels if label[0] == "vdd"]
    assert len(pins) == 1 and pins[0][1] == "metal6"
    route = plan.parts["feed_node"]
    assert len(plan.feed_taps) == 2
    assert all(route.x1 <= tap.x1 and tap.x2 <= route.x2 for tap in plan.feed_taps)


def test_the_ground_strips_are_tied_along_their_length(plan):
    geometry = rtps60.coupler_geometry(sizing())
    for side, posts in plan.grounds.items():
        xs = sorted(post.centre[0] for post in posts)
        assert xs[0] < rtps60.TAB and xs[-1] > geometry.length - rtps60.TAB, side
        assert max(b - a for a, b in zip(xs, xs[1:])) <= rtps60.FENCE_PITCH + 1e-6, side


def overlap(first: magic.Rect, second: magic.Rect) -> float:
    width = min(first.x2, second.x2) - max(first.x1, second.x1)
    height = min(first.y2, second.y2) - max(first.y1, second.y1)
    return max(width, 0.0) * max(height, 0.0)


def test_both_crossings_overlap_alike(plan):
    areas = {}
    for line, under in (("obt_line_a", "rf_b"), ("feed_stub_b", "rf_a")):
        riser = rtps60.path_rects(plan.lines[line].points, plan.lines[line].width)[0]
        tm1 = [area for net, layer, area in plan.nets if net == under and layer == "metal6"
               and area.x2 - area.x1 < 50]
        areas[line] = sum(overlap(riser, area) for area in tm1)
    assert areas["obt_line_a"] == pytest.approx(rtps60.CROSSING_OVERLAP, rel=1e-3)
    assert areas["feed_stub_b"] == pytest.approx(rtps60.CROSSING_OVERLAP, rel=1e-3)


def test_a_line_over_a_block_is_refused(plan):
    crowded = copy.deepcopy(plan)
    x, y = crowded.lines["feed_stub_a"].points[2]
    crowded.parts["dc_block_a"] = magic.Rect(x - 5, y - 5, x + 5, y + 5)
    with pytest.raises(LayoutError, match="feed_stub_a runs over dc_block_a"):
        rtps60.check_overlaps(crowded)


# ---------------------------------------------------------------------------
# DC path of the feed stubs
# ---------------------------------------------------------------------------

BEOL = stack.load()


def test_the_drawn_feed_paths_keep_the_cold_end_rules(plan):
    faults, figures = rtps60.feed_faults(plan, sizing(), BEOL, RULES)
    assert faults == []
    assert sorted(figures) == ["feed_stub_a", "feed_stub_b"]
    for entry in figures.values():
        assert max(row["drop_v"] for row in entry["corners"]) < 0.010


def test_the_drawn_stub_meets_the_hand_figure(plan):
    # TopMetal2 at 0.011 ohm per square over the drawn centre line, 4.19 um wide
    for name in ("feed_stub_a", "feed_stub_b"):
        pieces = rtps60.path_pieces(plan.feed_paths[name], BEOL, RULES)
        assert pieces[0].name == "stub, TopMetal2"
        assert pieces[0].ohm == pytest.approx(0.011 * plan.folds[name]["drawn_um"] / 4.19,
                                              rel=1e-4)


def test_the_feed_route_runs_from_the_pin_to_each_tap(plan):
    # TopMetal1 3 um wide at 0.018 and TopMetal2 5 um wide at 0.011 ohm per square, in parallel
    route = plan.parts["feed_node"]
    middle = (route.x1 + route.x2) / 2
    for name in ("feed_stub_a", "feed_stub_b"):
        tap = next(area for area in plan.feed_taps
                   if rtps60._overlap(area, plan.parts[f"{name}_cold_end"]))
        piece = rtps60.path_pieces(plan.feed_paths[name], BEOL, RULES)[-1]
        assert piece.ohm == pytest.approx(abs(tap.centre[0] - middle) / (3 / 0.018 + 5 / 0.011))
    # both sides alike but for the stubs' own lengths, within the 5 nm grid
    sides = [sum(piece.ohm for piece in rtps60.path_pieces(plan.feed_paths[name], BEOL, RULES))
             for name in ("feed_stub_a", "feed_stub_b")]
    lengths = [plan.folds[name]["drawn_um"] for name in ("feed_stub_a", "feed_stub_b")]
    assert sides[0] - sides[1] == pytest.approx(0.011 * (lengths[0] - lengths[1]) / 4.19,
                                                abs=1e-3)


def test_a_drawn_path_past_the_drop_is_refused(plan):
    _, figures = rtps60.feed_faults(plan, sizing(), BEOL, RULES)
    worst = max(figures["feed_stub_a"]["corners"], key=lambda row: row["drop_v"])
    raised = sizing()
    for entry in raised["cold_end"]["corners"]:
        if entry["name"] == worst["corner"]:
            entry["resistor_ohm"] += 0.010 / raised["cold_end"]["side_current_a"] \
                - worst["path_ohm"] + 0.01
    faults, _ = rtps60.feed_faults(plan, raised, BEOL, RULES)
    assert [fault.split(":")[0] for fault in faults] == ["feed_stub_a", "feed_stub_b"]
    assert all(f"at {worst['corner']}" in fault and "above 10 mV" in fault for fault in faults)


def test_a_sizing_without_a_cold_end_record_is_refused(plan):
    bare = sizing()
    del bare["cold_end"]
    with pytest.raises(LayoutError, match="no cold_end record"):
        rtps60.feed_faults(plan, bare, BEOL, RULES)


def test_an_unknown_piece_of_a_feed_path_is_refused():
    with pytest.raises(LayoutError, match="unknown piece 'coil'"):
        rtps60.path_pieces([("coil", "feed", 1.0)], BEOL, RULES)


def test_the_wide_resistor_clears_its_capacitor(plan):
    parts = devices()
    for name in ("feed_stub_a", "feed_stub_b"):
        placed = {place[4]: place for place in plan.places}
        _, x, y, turn, _ = placed[f"{name}_resistor"]
        body = rtps60.placed_rect(parts.resistor_body, x, y, turn)
        _, x, y, turn, _ = placed[f"{name}_cap"]
        plate = rtps60.placed_rect(parts.stub_plate, x, y, turn)
        assert not rtps60._overlap(rtps60._grow(body, rtps60.BLOCK_GAP - 1e-6), plate), name
