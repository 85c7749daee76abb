"""Unit element and tap study of thadl_pdly4_1"""

import math
import re
from pathlib import Path

import pytest

from thadl.corners import Corner, corners
from thadl.study import pdly_unit as study
from thadl.study.runs import DECKS, Run, StudyError, read_values, run_one

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
SETTINGS = {TYPICAL.name: TYPICAL, SLOW.name: SLOW}
PS = 1e-12


def linear(u, e):
    return {units: units * u + e for units in study.BRANCHES}


# fit of e and the steps of a four-stage line

def test_fit_returns_unit_and_e_of_a_straight_line():
    u, e = study.fit_unit(linear(80.0, -6.0))
    assert u == pytest.approx(80.0)
    assert e == pytest.approx(-6.0)


def test_fit_takes_the_least_squares_line_through_scattered_steps():
    steps = {1: 81.0, 2: 159.0, 4: 321.0, 8: 639.0}
    u, e = study.fit_unit(steps)
    mean_units, mean_step = 15 / 4, sum(steps.values()) / 4
    assert mean_step == pytest.approx(u * mean_units + e)
    # Sxy / Sxx about the means 3.75 units and 300
    assert u == pytest.approx(2295 / 28.75)


@pytest.mark.parametrize("steps", [{1: 80.0, 2: 160.0, 4: 320.0},
                                   {1: 80.0, 2: 160.0, 4: 320.0, 8: float("nan")},
                                   {1: 80.0, 2: 160.0, 4: 320.0, 8: "640"},
                                   {1: 80.0, 2: 160.0, 4: 320.0, 8: None},
                                   {1: 80.0, 2: 160.0, 3: 240.0, 8: 640.0}])
def test_fit_fails_on_a_missing_or_garbled_step(steps):
    with pytest.raises(StudyError):
        study.fit_unit(steps)


def test_step_from_7_to_8_is_lsb_less_twice_e():
    u, e = 80.0, 5.0
    figures = study.stage_figures(linear(u, e))
    lsb = u + 4 * e / 15
    assert figures["lsb_s"] == pytest.approx(lsb)
    assert figures["step_7_8_lsb"] == pytest.approx((u - 2 * e) / lsb)
    assert figures["e_lsb"] == pytest.approx(e / lsb)


def test_code_steps_compose_the_stages():
    steps = {1: 10.0, 2: 30.0, 4: 50.0, 8: 100.0}
    delays = study.code_delays(steps)
    assert delays[0] == 0 and delays[15] == 190.0
    assert delays[5] == 60.0
    assert study.code_steps(steps)[7] == 100.0 - 50.0 - 30.0 - 10.0
    assert len(study.code_steps(steps)) == 15


def test_least_and_greatest_step_come_from_every_code():
    figures = study.stage_figures({1: 80.0, 2: 170.0, 4: 320.0, 8: 640.0})
    each = study.code_steps({1: 80.0, 2: 170.0, 4: 320.0, 8: 640.0})
    lsb = 1210.0 / 15
    assert figures["least_step_lsb"] == pytest.approx(min(each) / lsb)
    assert figures["greatest_step_lsb"] == pytest.approx(max(each) / lsb)
    assert min(each) == 70.0 and max(each) == 90.0


def test_spread_is_greatest_less_least_in_either_order():
    assert study.spread([3.0, 1.0, 2.0]) == 2.0
    assert study.spread([1.0, 3.0, 2.0]) == 2.0
    figures = study.stage_figures({1: 70.0, 2: 150.0, 4: 310.0, 8: 630.0})
    assert figures["spread_s"] == pytest.approx(78.75 - 70.0)


@pytest.mark.parametrize("values", [[], [1.0, float("inf")], [1.0, None]])
def test_spread_fails_on_nothing_or_a_garbled_value(values):
    with pytest.raises(StudyError):
        study.spread(values)


def test_a_line_without_delay_fails():
    with pytest.raises(StudyError, match="LSB"):
        study.stage_figures({1: 0.0, 2: 0.0, 4: 0.0, 8: 0.0})


# choice of the unit

def summary(lsb=80.0, least=0.9, greatest=1.1, error=0.1, transistors=6):
    return {"typical_lsb_ps": lsb, "least_step_lsb": least, "greatest_step_lsb": greatest,
            "worst_lsb_error": error, "transistors": transistors}


def test_choice_takes_the_fewest_transistors_in_either_order():
    small, large = summary(transistors=6), summary(transistors=8)
    assert study.choose({"small": small, "large": large}) == "small"
    assert study.choose({"large": large, "small": small}) == "small"


def test_choice_between_equal_counts_takes_the_narrower_steps_in_either_order():
    narrow, wide = summary(least=0.95, greatest=1.05), summary(least=0.8, greatest=1.1)
    assert study.choose({"narrow": narrow, "wide": wide}) == "narrow"
    assert study.choose({"wide": wide, "narrow": narrow}) == "narrow"


@pytest.mark.parametrize("inside, outside", [
    ({"least": 0.65}, {"least": 0.649}),
    ({"greatest": 1.35}, {"greatest": 1.351}),
    ({"error": 0.15}, {"error": 0.151}),
])
def test_choice_holds_each_limit(inside, outside):
    assert study.choose({"edge": summary(transistors=4, **inside), "other": summary(transistors=8)}) == "edge"
    assert study.choose({"edge": summary(transistors=4, **outside), "other": summary(transistors=8)}) == "other"


def test_choice_fails_when_no_unit_fits():
    with pytest.raises(StudyError, match="no unit"):
        study.choose({"skewed": summary(error=0.16), "uneven": summary(greatest=1.4)})


@pytest.mark.parametrize("broken", [{"typical_lsb_ps": None}, {"least_step_lsb": float("nan")},
                                    {"transistors": 6.0}, {"transistors": True}, {"worst_lsb_error": "0.1"}])
def test_choice_fails_on_a_garbled_summary(broken):
    with pytest.raises(StudyError):
        study.choose({"unit": {**summary(), **broken}})


def test_worst_picks_least_and_greatest_in_either_order():
    assert study.worst({"rise": 1.0, "fall": 2.0}, max) == ("fall", 2.0)
    assert study.worst({"fall": 2.0, "rise": 1.0}, max) == ("fall", 2.0)
    assert study.worst({"rise": 1.0, "fall": 2.0}, min) == ("rise", 1.0)
    assert study.worst({"fall": 2.0, "rise": 1.0}, min) == ("rise", 1.0)


@pytest.mark.parametrize("values", [{}, {"rise": float("nan")}, {"rise": None}])
def test_worst_fails_on_nothing_or_a_garbled_value(values):
    with pytest.raises(StudyError):
        study.worst(values, max)


def corner_of(candidates):
    return {"candidates": {name: {edge: figure for edge, figure in edges.items()}
                           for name, edges in candidates.items()}}


def figure(u, least, greatest, lsb=None):
    return {"unit_s": u * PS, "least_step_lsb": least, "greatest_step_lsb": greatest,
            "lsb_s": (lsb or u) * PS}


def test_summary_takes_the_worst_step_of_every_corner_and_edge_in_either_order():
    typical = corner_of({"unit": {"rise": figure(80.0, 0.9, 1.1), "fall": figure(90.0, 0.8, 1.2)}})
    slow = corner_of({"unit": {"rise": figure(140.0, 0.7, 1.3), "fall": figure(150.0, 0.95, 1.05)}})
    for found in ({TYPICAL.name: typical, SLOW.name: slow}, {SLOW.name: slow, TYPICAL.name: typical}):
        result = study.summary(found, "unit", 6)
        assert result["least_step_lsb"] == 0.7
        assert result["greatest_step_lsb"] == 1.3
        assert result["typical_lsb_ps"] == pytest.approx(85.0)
        assert result["stated_lsb_ps"] == 85
        assert result["lsb_error"]["rise"] == pytest.approx(-5 / 85)
        assert result["worst_lsb_error"] == pytest.approx(5 / 85)


def test_stated_lsb_rounds_half_up():
    typical = corner_of({"unit": {"rise": figure(85.0, 0.9, 1.1), "fall": figure(86.0, 0.9, 1.1)}})
    assert study.summary({TYPICAL.name: typical}, "unit", 6)["stated_lsb_ps"] == 86


# taps

def test_slope_of_a_line():
    assert study.slope([0.0, 1.0, 2.0], [1.0, 3.0, 5.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("xs, ys", [([1.0], [1.0]), ([1.0, 1.0], [1.0, 2.0]), ([0.0, 1.0], [1.0, float("nan")])])
def test_slope_fails_without_two_good_points(xs, ys):
    with pytest.raises(StudyError):
        study.slope(xs, ys)


TAPS = (0.0, 0.5, 1.0, 2.0, 4.0)


def test_tap_limit_is_interpolated_between_swept_taps():
    assert study.reaches(TAPS, [-0.05, 0.05, 0.15, 0.3, 0.6], 0.1) == pytest.approx(0.75)
    assert study.reaches(TAPS, [-0.05, 0.05, 0.15, 0.3, 0.6], 0.0) == pytest.approx(0.25)


def test_tap_limit_on_a_swept_tap_and_just_past_it():
    assert study.reaches(TAPS, [-0.05, 0.1, 0.15, 0.3, 0.6], 0.1) == pytest.approx(0.5)
    assert study.reaches(TAPS, [-0.05, 0.0999, 0.15, 0.3, 0.6], 0.1) > 0.5


def test_tap_limit_at_the_first_tap_when_already_reached():
    assert study.reaches(TAPS, [0.1, 0.2, 0.3, 0.4, 0.5], 0.1) == 0.0
    assert study.reaches(TAPS, [0.0999, 0.2, 0.3, 0.4, 0.5], 0.1) > 0.0


def test_tap_limit_beyond_the_sweep_fails():
    with pytest.raises(StudyError, match="sweep further"):
        study.reaches(TAPS, [-0.1, -0.05, 0.0, 0.05, 0.0999], 0.1)


@pytest.mark.parametrize("taps, values", [((0.0, 1.0, 0.5), (0.0, 0.1, 0.2)), ((0.0, 0.5), (0.0,)),
                                          ((0.0, 0.5), (0.0, float("nan"))), ((0.0, 0.5), (0.0, None))])
def test_tap_limit_fails_on_garbled_taps_or_values(taps, values):
    with pytest.raises(StudyError):
        study.reaches(taps, values, 0.1)


def test_tap_window_takes_the_tightest_curve_in_either_order():
    early = [-0.05, 0.05, 0.15, 0.3, 0.6]
    late = [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert study.tap_window(TAPS, {"early": early, "late": late}) == pytest.approx((0.5, 0.75))
    assert study.tap_window(TAPS, {"late": late, "early": early}) == pytest.approx((0.5, 0.75))


def test_tap_window_fails_when_empty():
    with pytest.raises(StudyError, match="no tap"):
        study.tap_window(TAPS, {"early": [0.0, 0.2, 0.3, 0.4, 0.5], "late": [-0.3, -0.2, -0.15, 0.0, 0.2]})


def test_balance_takes_the_least_tap_of_the_least_worst_e_in_either_order():
    taps = (0.0, 1.0, 2.0)
    rising, flat = [-1.0, 0.0, 1.0], [0.5, 0.5, 0.5]
    for curves in ([rising, flat], [flat, rising]):
        tap, worst_e = study.balance(taps, curves)
        assert tap == pytest.approx(0.5)
        assert worst_e == pytest.approx(0.5)


def test_balance_between_opposite_curves():
    # -0.3 + 0.4 C against 0.1 + 0.2 C, equal in size at a third of a fF, on a grid of 0.01 fF
    tap, worst_e = study.balance((0.0, 1.0), [[-0.3, 0.1], [0.1, 0.3]])
    assert tap == pytest.approx(0.33)
    assert worst_e == pytest.approx(0.3 - 0.4 * 0.33)
    tap, worst_e = study.balance((0.0, 1.0), [[-0.4, 0.4], [0.2, 0.2]])
    assert tap == pytest.approx(0.25)
    assert worst_e == pytest.approx(0.2)


def test_balance_fails_on_a_garbled_curve():
    with pytest.raises(StudyError):
        study.balance((0.0, 1.0), [[0.0, float("nan")]])


def test_composed_steps_move_every_branch_by_the_probe():
    reference = linear(80.0, -5.0)
    composed = study.composed_steps(reference, reference[study.PROBE] + 12.0)
    assert composed == pytest.approx({units: step + 12.0 for units, step in reference.items()})


def test_probe_check_holds_its_tolerance():
    reference = linear(80.0, -5.0)
    measured = {units: step + 12.0 for units, step in reference.items()}
    lsb = study.corner_lsb(measured)
    assert study.checked_probe(reference, measured, "run") == pytest.approx(0.0)
    near = {**measured, 8: measured[8] + 0.019 * lsb}
    assert 0.0185 < study.checked_probe(reference, near, "run") < 0.02
    past = {**measured, 8: measured[8] + 0.021 * lsb}
    with pytest.raises(StudyError, match="depends on the branch"):
        study.checked_probe(reference, past, "run")


def test_bypass_check_holds_its_tolerance_either_way():
    lsb = 80e-12
    assert study.checked_bypass(150e-12, 150.7e-12, lsb, "run") == pytest.approx(0.7e-12)
    assert study.checked_bypass(150e-12, 149.3e-12, lsb, "run") == pytest.approx(-0.7e-12)
    for long in (150.81e-12, 149.19e-12):
        with pytest.raises(StudyError, match="bypass"):
            study.checked_bypass(150e-12, long, lsb, "run")
    with pytest.raises(StudyError):
        study.checked_bypass(150e-12, None, lsb, "run")


# levels and edges read from a run

def test_settled_level_within_its_share_and_just_past():
    vdd = 1.2
    study.settled({"x": 0.02 * vdd - 1e-6}, "x", 0.0, vdd, "run")
    with pytest.raises(StudyError, match="not settled"):
        study.settled({"x": 0.02 * vdd + 1e-6}, "x", 0.0, vdd, "run")
    with pytest.raises(StudyError, match="no line"):
        study.settled({}, "x", 0.0, vdd, "run")


@pytest.mark.parametrize("value", [0.0, -1e-12, 1e-9])
def test_delay_outside_the_half_period_is_the_wrong_edge(value):
    with pytest.raises(StudyError, match="wrong edge"):
        study.stage_delay({"d": value}, "d", 1e-9, "run")


def test_delay_inside_the_half_period_passes():
    assert study.stage_delay({"d": 0.5e-9}, "d", 1e-9, "run") == 0.5e-9


def test_half_period_of_an_unknown_process_fails():
    with pytest.raises(StudyError, match="no half period"):
        study.half_period_ps(Corner("fast", "ff", 1.32, -40.0), "inv_inv")


# netlists

def test_netlist_measures_every_stage_and_stops_on_the_step_grid():
    for name in study.CANDIDATES:
        text = study.stage_netlist(name, TYPICAL)
        half = study.half_period_ps(TYPICAL, name)
        stop = study.stop_ps(half)
        assert f".param t_stop = {stop}p" in text
        assert (stop - half - study.RAMP_PS) % study.MAX_STEP_PS == 0
        for index, _, branches in study.stage_sets(name):
            for units in branches:
                label = study.tag(index, units)
                for suffix in ("rise", "fall", "before", "high", "end"):
                    assert f".meas tran {label}_{suffix} " in text
        assert text.count("+ v(") == len(set(line.split("=")[0] for line in text.splitlines()
                                              if line.startswith("+ v(")))


def typed_times(deck):
    """Numbers other than zero on A's source and the tran line of a deck, braces included."""
    lines = [line for line in deck.splitlines() if re.match(r"(Va\s|\.tran\s)", line)]
    if [line.split()[0] for line in lines] != ["Va", ".tran"]:
        raise AssertionError(f"the deck needs one source Va and then one .tran line, not {lines}")
    source, tran = lines
    # the tran line's first step is the print step, which the study does not use
    numbers = re.findall(r"(?<![\w.])(\d+\.?\d*|\.\d+)([a-z]*)", source + " " + " ".join(tran.split()[2:]), re.I)
    return [number + scale for number, scale in numbers if float(number) != 0]


def test_drive_and_step_are_written_once():
    deck = (DECKS / study.DECK).read_text()
    print("typed times on the drive and tran lines:", typed_times(deck))
    assert typed_times(deck) == []
    text = study.stage_netlist(study.SWEPT, TYPICAL)
    for line in (f".param t_rise = {study.RISE_AT_PS}p", f".param t_ramp = {study.RAMP_PS}p",
                 f".param t_max_step = {study.MAX_STEP_PS}p"):
        assert line in text.splitlines()
    for name in ("t_rise", "t_ramp", "t_fall", "t_stop", "t_max_step"):
        assert re.search(rf"\{{[^}}]*\b{name}\b", deck), f"the deck does not use {name}"


@pytest.mark.parametrize("source, tran, typed", [
    ("pwl(0 0 {t_rise} 0 {t_rise + t_ramp} {vdd} {t_fall} {vdd} {t_fall + 16.1p} 0)", "1p {t_stop} 0 {t_max_step}",
     ["16.1p"]),
    ("pwl(0 0 0.1n 0 0.261n {vdd} {t_fall} {vdd} {t_fall + t_ramp} 0)", "1p {t_stop} 0 {t_max_step}",
     ["0.1n", "0.261n"]),
    ("pwl(0 0 {t_rise} 0 {t_rise + t_ramp} {vdd} {t_fall} {vdd} {t_fall + t_ramp} 0)", "1p {t_stop} 0 5p", ["5p"]),
])
def test_typed_time_is_found(source, tran, typed):
    deck = f"title\nVdd vdd 0 {{vdd}}\nVa a 0 {source}\n.tran {tran}\n.end\n"
    assert typed_times(deck) == typed


def test_deck_without_its_drive_fails():
    with pytest.raises(AssertionError, match="one source Va"):
        typed_times("title\n.tran 1p {t_stop} 0 {t_max_step}\n.end\n")


def test_only_the_swept_unit_has_taps_and_probes():
    assert study.stage_sets("inv_inv") == [(0, 0.0, (0, 1, 2, 4, 8))]
    swept = study.stage_sets(study.SWEPT)
    assert [tap for _, tap, _ in swept] == list(study.TAPS_FF)
    assert swept[0][2] == (0, -8, 1, 2, 4, 8)
    assert swept[-1][2] == (0, 1, 2, 4, 8)
    assert all(branches == (0, study.PROBE) for _, _, branches in swept[1:-1])
    assert [study.tag(0, units) for units in swept[0][2]] == ["t0_bypass", "t0_bypass_b8", "t0_b1", "t0_b2",
                                                              "t0_b4", "t0_b8"]


def test_device_sizes_of_devices_spice(tmp_path):
    path = tmp_path / "devices.spice"
    path.write_text(".subckt tg in out vdd vss\nXMN in vdd out vss sg13_lv_nmos w=0.15u l=0.13u\n"
                    "XMP in vss out vdd sg13_lv_pmos w=0.2u l=0.13u\n.ends tg\n"
                    ".subckt inverter in out vdd vss\nXMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u\n"
                    "XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u\n.ends inverter\n")
    assert study.device_sizes(path) == {"inverter": {"nmos": (150, 130), "pmos": (300, 130)},
                                        "tg": {"nmos": (150, 130), "pmos": (200, 130)}}
    path.write_text(path.read_text().replace("sg13_lv_pmos w=0.3u", "sg13_lv_pmoz w=0.3u"))
    with pytest.raises(StudyError, match="inverter holds 0"):
        study.device_sizes(path)


# wire capacitance

TECH = """extract
variants (),(lvs)
 defaultareacap     allm1 metal1 1.0
variants ()
# metal1
 defaultsidewall    allm1 metal1 28.735 -0.057
 defaultareacap     allm1 metal1 35.0
 defaultperimeter   allm1 metal1 40.0
 defaultareacap     allm2 metal2 20.0
 defaultperimeter   allm2 metal2 30.0
variants (hrhc)
 defaultareacap     allm1 metal1 99.0
 defaultperimeter   allm1 metal1 99.0
end
"""


def kit_with(tmp_path, text):
    path = tmp_path / study.MAGIC_RULES
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_wire_capacitance_of_the_nominal_section(tmp_path):
    found = study.wire_capacitance(kit_with(tmp_path, TECH), {"M1.a": 160, "Mn.a": 200})
    assert found["metal1"]["af_per_um"] == pytest.approx(35.0 * 0.16 + 2 * 40.0)
    assert found["metal2"]["af_per_um"] == pytest.approx(20.0 * 0.2 + 2 * 30.0)


@pytest.mark.parametrize("text", [TECH.replace("variants (hrhc)", "variants ()"),
                                  TECH.replace(" defaultperimeter   allm2 metal2 30.0\n", ""),
                                  TECH.replace("allm2 metal2 30.0", "allm2 metal2 3o.0")])
def test_wire_capacitance_fails_on_a_garbled_rule_file(tmp_path, text):
    with pytest.raises(StudyError):
        study.wire_capacitance(kit_with(tmp_path, text), {"M1.a": 160, "Mn.a": 200})


def test_wire_capacitance_of_the_kit():
    found = study.wire_capacitance()
    assert 50 < found["metal1"]["af_per_um"] < 150
    assert 50 < found["metal2"]["af_per_um"] < 150


# area

def test_unit_is_placed_alone_and_in_series(row):
    area = study.unit_area("inv_inv", row)
    assert area["transistors"] == 4 and area["placed"]
    assert area["sites"] * row.site == round(area["width_um"] * 1000)
    assert 0 < area["added_width_um"] <= area["width_um"]


def test_unit_circuit_carries_the_sizes_of_devices_spice():
    sizes = study.device_sizes()
    circuit = study.unit_circuit("inv_tg_inv", copies=2)
    assert len(circuit.columns) == 6
    tg = circuit.columns[1]
    assert (tg.nmos.g, tg.pmos.g) == ("VDD", "VSS")
    assert (tg.pmos.w, tg.pmos.l) == sizes["tg"]["pmos"]
    assert circuit.columns[-1].nmos.d == "X" and circuit.columns[0].nmos.g == "A"


# measure on values of a known line

UNITS_PS = {"inv_tg_inv": 55.0, "inv_inv": 35.0, "inv_tg2_inv": 80.0}
# inv_inv's e puts its step from 7 to 8 at 1.41 LSB, past the choice's 1.35
E_BY_UNIT_PS = {"inv_tg_inv": -2.0, "inv_inv": -6.0, "inv_tg2_inv": -2.0}
E_PS, E_PER_FF_PS, BYPASS_PS, SLOWER = -2.0, 20.0, 150.0, 1.8


def fake_values(name, corner):
    scale = 1.0 if corner.process == "tt" else SLOWER
    values = {}
    for index, tap, branches in study.stage_sets(name):
        for units in branches:
            label = study.tag(index, units)
            delay = BYPASS_PS + 10.0 * tap
            if units > 0:
                delay += units * UNITS_PS[name] + E_BY_UNIT_PS[name] + E_PER_FF_PS * tap
            for edge in study.EDGES:
                values[f"{label}_{edge}"] = delay * scale * PS
            values.update({f"{label}_before": 0.0, f"{label}_high": corner.vdd, f"{label}_end": 0.0})
            if units == 8:
                for edge in study.EDGES:
                    values[f"{label}_inner_{edge}"] = UNITS_PS[name] * scale * PS
                    values[f"{label}_last_{edge}"] = (UNITS_PS[name] + 5.0) * scale * PS
    return values


def fake_runs(tmp_path, change=None):
    runs = study.plan(SETTINGS, tmp_path)
    for run in runs:
        run.values = fake_values(run.folder.name, SETTINGS[run.corner])
        if change:
            change(run)
    return runs


def test_measure_of_a_known_line(tmp_path):
    found = study.measure(fake_runs(tmp_path), SETTINGS)
    assert found["unit"] == study.SWEPT == "inv_tg_inv"
    assert found["stated_lsb_ps"] == 55
    typical = found["corners"][TYPICAL.name]
    figures = typical["candidates"]["inv_tg_inv"]["rise"]
    assert figures["e_s"] == pytest.approx(E_PS * PS)
    assert figures["unit_s"] == pytest.approx(55.0 * PS)
    assert typical["candidates"]["inv_inv"]["rise"]["step_7_8_lsb"] == pytest.approx(47.0 / (35.0 - 24.0 / 15))
    taps = typical["taps"]["rise"]
    assert taps["e_per_ff_s"] == pytest.approx(E_PER_FF_PS * PS)
    assert [row["e_s"] for row in taps["rows"]] == pytest.approx(
        [(E_PS + E_PER_FF_PS * tap) * PS for tap in study.TAPS_FF])
    assert taps["probe_deviation_lsb"] == pytest.approx(0.0, abs=1e-9)
    # e / LSB = e / (55 + 4 e / 15) with e = -2 + 20 C, drawn straight between 0 and 0.5 fF
    e_lsb = [e / (55.0 + 4 * e / 15) for e in (-2.0, 8.0)]
    limit = 0.5 * (0.1 - e_lsb[0]) / (e_lsb[1] - e_lsb[0])
    assert found["tap"]["limit_ff"] == pytest.approx(limit)
    assert found["tap"]["balance_ff"] == pytest.approx(0.1)
    text = study.report(found)
    assert "chosen: inv_tg_inv" in text
    result = study.results(found)
    assert result["unit"] == "inv_tg_inv" and result["stated_lsb_ps"] == 55
    assert result["tap_limit_ff"] == round(limit, 3)
    assert result["tap_limit_metal1_um"] == pytest.approx(limit * 1000 / result["wires"]["metal1"]["af_per_um"],
                                                          abs=0.01)
    assert set(result["corners"]) == set(SETTINGS)
    assert_plain(result)


def assert_plain(value):
    if isinstance(value, dict):
        for key, item in value.items():
            assert isinstance(key, str)
            assert_plain(item)
    elif isinstance(value, list):
        for item in value:
            assert_plain(item)
    else:
        assert isinstance(value, (str, bool, int, float))
        assert not isinstance(value, float) or math.isfinite(value)


def test_measure_fails_when_the_choice_is_not_the_swept_unit(tmp_path, monkeypatch):
    # e of -9 ps on a 55 ps unit puts its step from 7 to 8 at 1.39 LSB, past 1.35
    monkeypatch.setitem(E_BY_UNIT_PS, "inv_tg_inv", -9.0)
    with pytest.raises(StudyError, match="set SWEPT to inv_tg2_inv"):
        study.measure(fake_runs(tmp_path), SETTINGS)


def drop(name):
    def change(run):
        if run.corner == SLOW.name and run.folder.name == study.SWEPT:
            del run.values[name]
    return change


def test_measure_fails_on_a_missing_value_and_names_the_run(tmp_path):
    with pytest.raises(StudyError, match=f"{SLOW.name} {study.SWEPT} run.*t4_b8_fall"):
        study.measure(fake_runs(tmp_path, drop("t4_b8_fall")), SETTINGS)


def test_measure_fails_on_an_unsettled_stage(tmp_path):
    def change(run):
        run.values["t0_b8_high"] = 0.9 * SETTINGS[run.corner].vdd
    with pytest.raises(StudyError, match="not settled"):
        study.measure(fake_runs(tmp_path, change), SETTINGS)


def test_measure_fails_on_a_wrong_edge(tmp_path):
    def change(run):
        run.values["t0_b4_rise"] = -1.3e-9
    with pytest.raises(StudyError, match="wrong edge"):
        study.measure(fake_runs(tmp_path, change), SETTINGS)


def test_measure_fails_without_a_run(tmp_path):
    runs = [run for run in fake_runs(tmp_path) if run.folder.name != "inv_inv" or run.corner != SLOW.name]
    with pytest.raises(StudyError, match="no pdly_stage.sp run of inv_inv"):
        study.measure(runs, SETTINGS)


def test_garbled_log_line_fails():
    with pytest.raises(StudyError, match="not a number"):
        read_values("t0_b1_rise          =  nonsense targ= 1 trig= 0\n", "run")


# one deck on ngspice

def test_the_two_inverter_unit_runs_at_the_typical_corner(tmp_path):
    corner = corners()[TYPICAL.name]
    run = next(run for run in study.plan({corner.name: corner}, tmp_path) if run.folder.name == "inv_inv")
    print(f"running {run.deck} for inv_inv at {corner.name} in {run.folder}", flush=True)
    run_one(run)
    stages, units_of = study.run_delays(run.values, corner, "inv_inv", "inv_inv run")
    for edge in study.EDGES:
        figures = study.stage_figures(study.steps_of(stages[0], edge))
        print(f"  A {edge}: u {figures['unit_s'] / PS:.2f} ps, e {figures['e_s'] / PS:.2f} ps", flush=True)
        assert 10 * PS < figures["unit_s"] < 100 * PS
        assert all(step > 0 for step in figures["steps_s"])
        inner, last = units_of[0][edge]
        assert inner == pytest.approx(figures["unit_s"], rel=0.05)
    assert Path(run.folder / "ngspice.log").read_text().count("Initial Transient Solution") == 1
