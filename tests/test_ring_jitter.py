"""Figures of the ring_jitter bench, from waveforms built here; no ngspice"""

import bisect
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from thadl.bench import ring_jitter as rj
from thadl.bench.ring_jitter import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring_jitter.sp"
BLOCK = ROOT / "block" / "block.toml"
CASES = ROOT / "tests" / "cases" / "ring_jitter"
LIMITS = tomllib.loads((ROOT / "signoff" / "thadl.limits.toml").read_text())["spec"]

VDD = 1.2
RAMP = 40e-12
WANTED = rj.SKIPPED + rj.PERIODS + 1


def row(figure):
    found, = [entry for entry in LIMITS if entry.get("figure") == f"ring_jitter.{figure}"]
    return found


def within(figure, number):
    entry = row(figure)
    return entry.get("min", -math.inf) <= number <= entry.get("max", math.inf)


# waveforms as piecewise-linear points, so that every crossing lies exactly where it is put

def pulses(starts, widths, peaks=None):
    """Points of a wave that rises at each start (reaching VDD / 2 there) and falls WIDTH later."""
    peaks = peaks or [VDD] * len(starts)
    points = [(0.0, 0.0)]
    for start, width, peak in zip(starts, widths, peaks):
        middle = VDD / 2 / peak * RAMP
        points += [(start - middle, 0.0), (start - middle + RAMP, peak),
                   (start - middle + width, peak), (start - middle + width + RAMP, 0.0)]
    return points


def ring_edges(periods, first=1e-9):
    edges = [first]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


def sample(points, times):
    """Values of the piecewise-linear points at the given times."""
    moments = [time for time, _ in points]
    values = []
    for time in times:
        index = bisect.bisect_right(moments, time) - 1
        if index >= len(points) - 1:
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
    return values


def ring_data(periods, flop_every=2, ripple_period=None, ripple_mv=rj.RIPPLE_MV, peaks=None, names=("tgdly4_1",)):
    """Columns as the deck writes them: ring, flop output and supply of each named ring on one time axis.

    Every ring runs the same periods; each supply's ripple period is 4 % longer than the one before."""
    edges = ring_edges(periods)
    widths = [period / 2 for period in (*periods, periods[-1])]
    ring = pulses(edges, widths, peaks)
    flop_starts = [edge + 30e-12 for edge in edges[::flop_every]]
    flop = pulses(flop_starts, [(flop_every * min(periods)) / 2] * len(flop_starts))
    end = edges[-1] + 2 * periods[-1]
    ripple_period = ripple_period or 7.3 * periods[0]
    step = min(min(periods) / 40, ripple_period / 200)
    times = sorted({*(time for time, _ in ring + flop), *(index * step for index in range(int(end / step) + 1))})
    times = [time for time in times if 0 <= time <= end]
    columns = {"time": times}
    for number, name in enumerate(names):
        cycle = ripple_period * 1.04 ** number
        columns[f"v(ring_{name})"] = sample(ring, times)
        columns[f"v(q_{name})"] = sample(flop, times)
        columns[f"v(vdd_{name})"] = [VDD + ripple_mv * 1e-3 * math.sin(2 * math.pi * time / cycle) for time in times]
    return columns, edges


def data_text(columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][index]:.10e}" for name in names)
                                  for index in range(len(columns["time"]))]
    return "\n".join(lines) + "\n"


def modulated(count=60, period=500e-12, depth=0.05, ripple=7.3):
    return [period * (1 + depth * math.sin(2 * math.pi * index / ripple)) for index in range(count)]


# crossings

def test_rising_crossing_is_interpolated_by_hand():
    # 0 V at 1 ns to 1.2 V at 1.1 ns crosses 0.6 V at 1.05 ns
    assert rj.rising_crossings([0.0, 1e-9, 1.1e-9, 2e-9], [0.0, 0.0, 1.2, 1.2], 0.6) == [pytest.approx(1.05e-9)]


def test_falling_crossings_are_not_counted():
    times = [0.0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9]
    assert len(rj.rising_crossings(times, [0.0, 0.0, 1.2, 1.2, 0.0, 0.0], 0.6)) == 1


def test_crossings_of_a_built_wave_are_where_they_were_put():
    columns, edges = ring_data(modulated())
    found = rj.rising_crossings(columns["time"], columns["v(ring_tgdly4_1)"], VDD / 2)
    assert found == pytest.approx(edges, abs=1e-18)


# periods and jitter

def test_jitter_by_hand():
    # mean 100 ps; deviations 0, 10, -10, 0: RMS sqrt(200 / 4) = 7.0711 ps; peak to peak 110 - 90 = 20 ps
    periods = [100.0, 110.0, 90.0, 100.0]
    assert rj.rms_jitter(periods) == pytest.approx(7.0710678, rel=1e-7)
    assert rj.peak_to_peak_jitter(periods) == pytest.approx(20.0)


@pytest.mark.parametrize("periods", [[90.0, 100.0, 130.0], [130.0, 100.0, 90.0], [100.0, 130.0, 90.0]])
def test_peak_to_peak_in_any_order(periods):
    assert rj.peak_to_peak_jitter(periods) == pytest.approx(40.0)


def test_exactly_enough_periods_are_kept():
    edges = ring_edges([500e-12] * (WANTED + 4))
    kept = rj.measured_edges(edges, "tgdly4_1")
    assert len(kept) == rj.PERIODS + 1 and kept[0] == edges[rj.SKIPPED]


def test_one_crossing_too_few_fails():
    with pytest.raises(BenchError, match=f"crossed its threshold rising {WANTED - 1} times, and {WANTED} are needed"):
        rj.measured_edges(ring_edges([500e-12] * (WANTED - 2)), "tgdly4_1")


def test_waveform_with_too_few_periods_fails():
    columns, _ = ring_data(modulated(count=WANTED - 3))
    with pytest.raises(BenchError, match="move t_stop later"):
        rj.ring_figures(columns, "thadl_tgdly4_1", VDD)


def test_waveform_with_a_missed_edge_fails():
    # the 20th pulse peaks at 0.55 V, below the threshold, so one period reads twice as long
    periods = modulated()
    peaks = [VDD] * (len(periods) + 1)
    peaks[20] = 0.55
    columns, _ = ring_data(periods, peaks=peaks)
    with pytest.raises(BenchError, match="an edge was missed"):
        rj.ring_figures(columns, "thadl_tgdly4_1", VDD)


@pytest.mark.parametrize("share, fails", [(1.5001, True), (1.4999, False), (0.4999, True), (0.5001, False)])
def test_period_just_past_the_spread_from_the_median(share, fails):
    periods = [500e-12] * rj.PERIODS
    periods[10] = 500e-12 * share
    edges = ring_edges(periods)
    if fails:
        with pytest.raises(BenchError, match="missed or an extra one"):
            rj.periods_of(edges, "tgdly4_1")
    else:
        assert len(rj.periods_of(edges, "tgdly4_1")) == rj.PERIODS


# supply ripple

def ripple_check(ripple_period, ripple_mv=rj.RIPPLE_MV, count=70):
    columns, _ = ring_data([500e-12] * count, ripple_period=ripple_period, ripple_mv=ripple_mv)
    edges = rj.measured_edges(rj.rising_crossings(columns["time"], columns["v(ring_tgdly4_1)"], VDD / 2), "tgdly4_1")
    return rj.ripple_cycles(edges, columns["time"], columns["v(vdd_tgdly4_1)"], VDD, "tgdly4_1")


def test_ripple_cycles_are_counted():
    # 50 periods of 500 ps over a ripple period of 7.3 x 500 ps: 6.8 cycles, so 6 or 7 starts
    assert ripple_check(7.3 * 500e-12) in (6, 7)


@pytest.mark.parametrize("ratio, fails", [(11.3, True), (9.3, False)])
def test_ripple_cycles_just_past_five(ratio, fails):
    # 50 periods over ripple periods of 11.3 and 9.3 ring periods: 4.4 and 5.4 cycles
    if fails:
        with pytest.raises(BenchError, match="fewer than 5"):
            ripple_check(ratio * 500e-12)
    else:
        assert ripple_check(ratio * 500e-12) >= 5


@pytest.mark.parametrize("ratio", [7.0, 4.0, 1.0, 0.5])
def test_ripple_on_a_harmonic_or_subharmonic_of_the_ring_fails(ratio):
    with pytest.raises(BenchError, match="harmonic"):
        ripple_check(ratio * 500e-12)


@pytest.mark.parametrize("ripple_mv, fails", [(63.1, True), (62.9, False), (56.9, True), (57.1, False), (0.0, True)])
def test_ripple_amplitude_just_past_its_tolerance(ripple_mv, fails):
    if fails:
        with pytest.raises(BenchError, match="ripple is"):
            ripple_check(7.3 * 500e-12, ripple_mv)
    else:
        assert ripple_check(7.3 * 500e-12, ripple_mv) >= 5


# divider

def test_divider_that_sees_every_edge_reads_two():
    columns, edges = ring_data(modulated())
    flop = rj.rising_crossings(columns["time"], columns["v(q_tgdly4_1)"], VDD / 2)
    ratios = rj.divide_ratios(rj.measured_edges(edges, "tgdly4_1"), flop)
    assert set(ratios) == {2} and len(ratios) >= rj.PERIODS // 2 - 1


def test_divider_that_misses_edges_reads_three():
    columns, edges = ring_data(modulated(), flop_every=3)
    flop = rj.rising_crossings(columns["time"], columns["v(q_tgdly4_1)"], VDD / 2)
    assert rj.worst_ratio(rj.divide_ratios(rj.measured_edges(edges, "tgdly4_1"), flop)) == 3


def test_divider_that_stops_is_not_two():
    edges = ring_edges([500e-12] * 60)[rj.SKIPPED:WANTED]
    flop = [edge + 30e-12 for edge in edges[:10:2]]
    ratios = rj.divide_ratios(edges, flop)
    assert rj.worst_ratio(ratios) > 2


def test_divider_without_an_edge_reads_the_whole_window():
    edges = ring_edges([500e-12] * rj.PERIODS)
    assert rj.divide_ratios(edges, []) == [rj.PERIODS + 1]


@pytest.mark.parametrize("ratios, worst", [([2, 3, 2], 3), ([2, 1, 2], 1), ([1, 2, 3], 3), ([3, 2, 1], 3),
                                           ([2, 4, 1], 4), ([1, 4, 2], 4), ([2, 2], 2)])
def test_worst_ratio_is_furthest_from_two_in_any_order(ratios, worst):
    assert rj.worst_ratio(ratios) == worst


@pytest.mark.parametrize("ratio, inside", [(2, True), (1, False), (3, False)])
def test_divide_ratio_just_past_the_locked_row(ratio, inside):
    assert within("divide_ratio", ratio) is inside


def test_rms_jitter_row_is_reported_only():
    assert row("rms_jitter_ps").get("stretch") is True


# waveform file

def test_waveform_file_is_read():
    columns = rj.read_waveforms("time v(a)\n0 0.1\n1e-12 0.2\n")
    assert columns == {"time": [0.0, 1e-12], "v(a)": [0.1, 0.2]}


@pytest.mark.parametrize("text, words", [("", "empty"), ("0 0.1\n1e-12 0.2\n", "not a header"),
                                         ("time v(a)\n0 0.1\n1e-12\n", "line 3 has 1 values"),
                                         ("time v(a)\n0 0.1\n1e-12 high\n", "not a number"),
                                         ("time v(a)\n0 0.1\n1e-12 nan\n", "not finite"),
                                         ("time v(a)\n0 0.1\n0 0.2\n", "does not rise"),
                                         ("time v(a)\n0 0.1\n", "1 time points")])
def test_garbled_waveform_file_fails(text, words):
    with pytest.raises(BenchError, match=words):
        rj.read_waveforms(text)


def test_missing_vector_is_named():
    with pytest.raises(BenchError, match=r"no vector v\(q_hold_1\)"):
        rj.vector({"time": [0.0]}, "q_hold_1")


# rings of the deck against the block

def deck_text():
    return DECK.read_text()


def test_committed_deck_builds_the_blocks_rings():
    block = rj.block_rings(BLOCK.read_text())
    rj.check_rings(deck_text(), block)
    found = rj.instances(deck_text())
    assert {cell: rj.ring_count(found, cell) for cell in block} == block
    assert rj.ring_count(found, rj.REFERENCE) == 1


def test_deck_with_fewer_cells_than_the_block_fails():
    block = rj.block_rings(BLOCK.read_text())
    cell = next(iter(block))
    with pytest.raises(BenchError, match=f"ring of {cell} holds {block[cell]} cells, and .* builds {block[cell] + 1}"):
        rj.check_rings(deck_text(), {**block, cell: block[cell] + 1})


def test_block_ring_missing_from_the_deck_fails():
    with pytest.raises(BenchError, match="no sg13g2_nand2_1 xpdly4_1_nand"):
        rj.check_rings(deck_text(), {"thadl_pdly4_1": 1})


def test_flop_fed_from_q_fails():
    text = deck_text().replace("Xhold_1_flop q_hold_1 qn_hold_1 ring_hold_1 qn_hold_1",
                               "Xhold_1_flop q_hold_1 qn_hold_1 ring_hold_1 q_hold_1")
    with pytest.raises(BenchError, match="D on q_hold_1, not on its Q_N"):
        rj.check_rings(text, {"thadl_hold_1": 1})


def test_ring_that_does_not_close_fails():
    text = deck_text().replace("Xtgdly4_1_1 start_tgdly4_1 ring_tgdly4_1", "Xtgdly4_1_1 start_tgdly4_1 open_tgdly4_1")
    with pytest.raises(BenchError, match="does not close"):
        rj.check_rings(text, {"thadl_tgdly4_1": 1})


def test_ring_of_two_cells_is_counted():
    text = deck_text().replace("Xtgdly4_1_1 start_tgdly4_1 ring_tgdly4_1 vdd_tgdly4_1 0 thadl_tgdly4_1",
                               "Xtgdly4_1_1 start_tgdly4_1 middle_tgdly4_1 vdd_tgdly4_1 0 thadl_tgdly4_1\n"
                               "Xtgdly4_1_2 middle_tgdly4_1 ring_tgdly4_1 vdd_tgdly4_1 0 thadl_tgdly4_1")
    assert rj.ring_count(rj.instances(text), "thadl_tgdly4_1") == 2


@pytest.mark.parametrize("text, words", [("[rings]\nthadl_hold_1 = 0\n", "at least 1"),
                                         ("[rings]\nthadl_hold_1 = \"one\"\n", "at least 1"),
                                         ("[rings]\nsg13g2_buf_1 = 1\n", "a thadl cell"),
                                         ("[divider]\nflops = 8\n", "no \\[rings\\]"),
                                         ("[rings\n", "can't be read")])
def test_garbled_block_description_fails(text, words):
    with pytest.raises(BenchError, match=words):
        rj.block_rings(text)


def test_deck_settings_match_the_post_script():
    text = deck_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M))
    assert int(params["skipped"]) == rj.SKIPPED and int(params["periods"]) == rj.PERIODS
    assert params["ripple"] == f"{rj.RIPPLE_MV:g}m"
    written, = re.findall(r"^wrdata\s+(\S+)\s+(.*)$", text, re.M)
    assert written[0] == rj.DATA
    rings = [rj.short_name(cell) for cell in (*rj.block_rings(BLOCK.read_text()), rj.REFERENCE)]
    assert set(written[1].split()) == {f"v({kind}_{ring})" for ring in rings for kind in ("ring", "q", "vdd")}


# hand calculation on a run

def test_jitter_by_hand_from_a_run():
    # The thadl_tgdly4_1 ring's periods at typ_1p20V_25C from the run named in the case file.
    # Over its 50 periods the sum is 25553.0075 ps and the sum of squares 13150017.14 ps2, so
    # RMS = sqrt(13150017.14 / 50 - (25553.0075 / 50)^2) = sqrt(263000.343 - 261182.477) = 42.636 ps,
    # and peak to peak = 580.1656 - 457.1229 = 123.0427 ps. The run printed
    # tgdly4_1_rms_jitter_ps = 42.63643979 and tgdly4_1_pp_jitter_ps = 123.0427162. ngspice's own
    # measure on the same waveform (v(ring_tgdly4_1) at 0.6 V, rise 4 to rise 54) gave a mean
    # period of 511.06008 ps, where the run printed tgdly4_1_period_ps = 511.0601428.
    lines = (CASES / "periods_typ_1p20V_25C.csv").read_text().splitlines()
    rows = [line.split(",") for line in lines if not line.startswith("#")][1:]
    periods = [float(period) for ring, _, _, period in rows if ring == "tgdly4_1"]
    assert len(periods) == rj.PERIODS
    assert sum(periods) == pytest.approx(25553.0075, abs=1e-4)
    assert sum(period ** 2 for period in periods) == pytest.approx(13150017.14, abs=0.01)
    assert rj.rms_jitter(periods) == pytest.approx(42.636, abs=0.001)
    assert rj.rms_jitter(periods) == pytest.approx(42.63643979, rel=1e-5)
    assert rj.peak_to_peak_jitter(periods) == pytest.approx(123.0427162, rel=1e-5)
    assert sum(periods) / len(periods) == pytest.approx(511.06008, abs=0.001)


# the post script as signoff runs it

def post_folder(tmp_path, environment=None, drop=()):
    """A project root with the block description, and a run folder with the deck and waveforms of 500 ps rings"""
    (tmp_path / "block").mkdir()
    (tmp_path / "block" / "block.toml").write_text(BLOCK.read_text())
    run = tmp_path / "run"
    run.mkdir()
    rings = [rj.short_name(cell) for cell in (*rj.block_rings(BLOCK.read_text()), rj.REFERENCE)]
    columns, _ = ring_data(modulated(), names=rings)
    if "data" not in drop:
        (run / rj.DATA).write_text(data_text(columns))
    (run / rj.DECK).write_text(deck_text())
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_VDD=str(VDD))
    env.update(environment or {})
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ring_jitter.py")], cwd=tmp_path,
                          env=env, capture_output=True, text=True)


def test_post_script_prints_every_ring_and_the_judged_figures(tmp_path):
    done = post_folder(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = [line.split(" = ") for line in done.stdout.splitlines()]
    names = [name for name, _ in lines]
    block = rj.block_rings(BLOCK.read_text())
    for cell in (*block, rj.REFERENCE):
        for figure in ("period_ps", "rms_jitter_ps", "pp_jitter_ps", "divide_ratio"):
            assert f"{rj.short_name(cell)}_{figure}" in names
    assert names.count("divide_ratio") == names.count("rms_jitter_ps") == len(block)
    values = dict(lines)
    assert float(values["tgdly4_1_period_ps"]) == pytest.approx(500.0, rel=0.01)
    assert float(values["divide_ratio"]) == 2
    assert (tmp_path / "run" / "ring_periods.csv").is_file()


def test_every_locked_row_of_the_bench_is_printed(tmp_path):
    wanted = {entry["figure"].split(".", 1)[1] for entry in LIMITS
              if entry.get("figure", "").startswith("ring_jitter.")}
    printed = {line.split(" = ")[0] for line in post_folder(tmp_path).stdout.splitlines()}
    assert wanted <= printed


def test_post_script_fails_without_the_supply(tmp_path):
    done = post_folder(tmp_path, {"SIGNOFF_VDD": ""})
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr and done.stdout == ""


def test_post_script_fails_without_its_waveforms(tmp_path):
    done = post_folder(tmp_path, drop={"data"})
    assert done.returncode != 0 and rj.DATA in done.stderr and done.stdout == ""
