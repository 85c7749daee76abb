"""Pass-gate study: the notes' formulas, the chains, the figures and the results file"""

import math
import tomllib
from pathlib import Path

import pytest

from thadl.study import passgate
from thadl.study.passgate import StudyError
from thadl.study.runs import read_values

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "study" / "passgate" / "results.toml"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


# the notes' formulas

def test_m_opt_of_the_notes_worked_example():
    # Pass Gate Logic notes, Design Issues: Delay: 10 kOhm, 10 fF and 500 ps give 3.8
    found = passgate.m_opt(500e-12, 10e-15, 10e3)
    print(f"m_opt = {found:.4f}")
    assert found == pytest.approx(3.8, abs=0.01)


def test_t_p_against_a_hand_value():
    # 0.69 x 1 fF x 10 kOhm x 8 x (4 + 1) / 2 = 138 ps, plus (8 / 4 - 1) x 50 ps
    assert passgate.t_p(8, 4, 1e-15, 10e3, 50e-12) == pytest.approx(188e-12, rel=1e-9)


def test_t_p_without_buffers_is_the_ladder_alone():
    # m = n: 0.69 x 7.93 ps x 8 x 9 / 2 and no buffer
    assert passgate.t_p(8, 8, 0.793e-15, 10e3, 50e-12) == pytest.approx(0.69 * 7.93e-12 * 36, rel=1e-9)


@pytest.mark.parametrize("name, value, words", [
    ("c", 0.0, "C must be above zero"), ("c", -1e-15, "C must be above zero"), ("c", None, "C is missing"),
    ("r_eq", 0.0, "R_eq must be above zero"), ("r_eq", -10e3, "R_eq must be above zero"),
    ("r_eq", None, "R_eq is missing"), ("t_buf", 0.0, "t_buf must be above zero"),
    ("t_buf", -50e-12, "t_buf must be above zero"), ("t_buf", None, "t_buf is missing"),
    ("n", 0, "n must be above zero"), ("n", -8, "n must be above zero"), ("n", None, "n is missing"),
    ("m", 0, "m must be above zero"), ("m", -4, "m must be above zero"), ("m", None, "m is missing"),
    ("c", float("nan"), "C must be a finite number"), ("n", "8", "n must be a finite number"),
    ("n", 8.5, "n must be a whole number")])
def test_t_p_refuses_a_bad_input(name, value, words):
    inputs = {"n": 8, "m": 4, "c": 1e-15, "r_eq": 10e3, "t_buf": 50e-12, name: value}
    with pytest.raises(StudyError, match=words):
        passgate.t_p(**inputs)


@pytest.mark.parametrize("n, m", [(8, 3), (12, 5), (16, 6), (8, 16)])
def test_m_that_does_not_divide_n_fails(n, m):
    with pytest.raises(StudyError, match=f"m = {m} does not divide n = {n}"):
        passgate.t_p(n, m, 1e-15, 10e3, 50e-12)


@pytest.mark.parametrize("name, value, words", [
    ("t_buf", 0.0, "t_buf must be above zero"), ("c", -1e-15, "C must be above zero"),
    ("r_eq", None, "R_eq is missing"), ("t_buf", math.inf, "t_buf must be a finite number")])
def test_m_opt_refuses_a_bad_input(name, value, words):
    inputs = {"t_buf": 500e-12, "c": 10e-15, "r_eq": 10e3, name: value}
    with pytest.raises(StudyError, match=words):
        passgate.m_opt(**inputs)


# chains

@pytest.mark.parametrize("n, m", [(8, 1), (8, 4), (12, 3), (16, 16)])
def test_chain_holds_n_switches_and_its_inverters(n, m):
    text, last_rises = passgate.chain_netlist(n, m)
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    inverters = [name for name in instances if not name.startswith("Xtg")]
    print(text)
    assert sum(name.startswith("Xtg") for name in instances) == n
    assert len(inverters) == n // m + 1
    # A rises, the first node falls, and each inverter inside turns the edge over
    assert last_rises == ((n // m - 1) % 2 == 1)


def test_chain_delay_targets_the_edge_that_follows():
    text, _ = passgate.chain_netlist(8, 4)
    assert "delay_arise trig v(node0) val={vdd / 2} fall=1 targ v(node8) val={vdd / 2} rise=1" in text
    text, _ = passgate.chain_netlist(8, 8)
    assert "delay_arise trig v(node0) val={vdd / 2} fall=1 targ v(node8) val={vdd / 2} fall=1" in text


@pytest.mark.parametrize("n, expected", [(8, [1, 2, 4, 8]), (12, [1, 2, 3, 4, 6, 12]), (16, [1, 2, 4, 8, 16])])
def test_divisors(n, expected):
    assert passgate.divisors(n) == expected


FIGURES = {"c_f": 0.75e-15, "req_dc_ohm": 10.5e3, "tbuf_s": 50e-12, "c_in_f": 0.9e-15}


def chain_values(delays, vdd=1.2):
    """Printed values of every chain of n = 8: {m: (A rising, A falling) in s}."""
    values = {}
    for m, (rise, fall) in delays.items():
        _, last_rises = passgate.chain_netlist(8, m)
        values[passgate.chain_name(8, m)] = {"delay_arise": rise, "delay_afall": fall,
                                             "level_at_fall": vdd if last_rises else 0.0}
    return values


@pytest.mark.parametrize("delays, best", [
    ({1: (340e-12, 340e-12), 2: (270e-12, 268e-12), 4: (259e-12, 259e-12), 8: (306e-12, 305e-12)}, 4),
    ({1: (340e-12, 340e-12), 2: (258e-12, 258e-12), 4: (259e-12, 259e-12), 8: (306e-12, 305e-12)}, 2)])
def test_best_m_is_the_fastest_chain_in_either_order(delays, best):
    rows, found = passgate.chain_figures(chain_values(delays), FIGURES, 1.2, lengths=(8,))
    for row in rows:
        print(row["m"], f"{row['simulated_s'] * 1e12:.1f} ps, ratio {row['ratio']:.3f}")
    assert found == {8: best}


def test_chain_row_beside_the_formula():
    delays = {m: (300e-12, 320e-12) for m in (1, 2, 4, 8)}
    rows, _ = passgate.chain_figures(chain_values(delays), FIGURES, 1.2, lengths=(8,))
    row = next(row for row in rows if row["m"] == 4)
    formula = passgate.t_p(8, 4, 0.75e-15, 10.5e3, 50e-12)
    assert row["simulated_s"] == pytest.approx(310e-12)
    assert row["ratio"] == pytest.approx(310e-12 / formula)
    assert row["loaded_s"] == pytest.approx(formula + 0.69 * 8 * 10.5e3 * 0.9e-15)


def test_unsettled_chain_fails():
    values = chain_values({m: (300e-12, 300e-12) for m in (1, 2, 4, 8)})
    values["n8_m4"]["level_at_fall"] = 0.5
    with pytest.raises(StudyError, match="n8_m4 run: the last node is at 0.500 V when A falls"):
        passgate.chain_figures(values, FIGURES, 1.2, lengths=(8,))


def test_missing_chain_delay_fails():
    values = chain_values({m: (300e-12, 300e-12) for m in (1, 2, 4, 8)})
    del values["n8_m2"]["delay_afall"]
    with pytest.raises(StudyError, match="n8_m2 run: the log has no line 'delay_afall = number'"):
        passgate.chain_figures(values, FIGURES, 1.2, lengths=(8,))


@pytest.mark.parametrize("m_opt, chosen", [(4.27, 4), (2.9, 2), (3.1, 4), (3.0, 2), (1.2, 1), (7.0, 8)])
def test_tgdly8_spacing_is_the_divisor_nearest_m_opt(m_opt, chosen):
    assert passgate.chosen_m(m_opt) == chosen


# printed values

def test_echo_and_measure_lines_are_read():
    text = ("req_dc_rise_ohm = 11799.5\n"
            "delay_arise         =  3.411495e-10 targ=  5.643111e-10 trig=  2.231615e-10\n"
            "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    assert read_values(text, "log") == {"req_dc_rise_ohm": 11799.5, "delay_arise": 3.411495e-10}


@pytest.mark.parametrize("text, words", [("c_in_f = nope\n", "not a number"), ("c_in_f = nan\n", "is nan"),
                                         ("c_in_f = 1e-15\nc_in_f = 2e-15\n", "printed twice")])
def test_garbled_value_fails(text, words):
    with pytest.raises(StudyError, match=words):
        read_values(text, "log")


def test_figure_missing_from_a_deck_fails():
    values = {"tg_resistance.sp": {"req_dc_rise_ohm": 11.8e3}}
    with pytest.raises(StudyError, match="tg_resistance.sp run: the log has no line 'req_dc_fall_ohm = number'"):
        passgate.figures(values)


# results file

def test_results_text_reads_back():
    data = {"command": "python3 -m thadl.study.passgate", "tgdly8_1": {"m": 4},
            "typ_1p20V_25C": {"c_ff": 0.753151, "vdd_v": 1.2, "temp_c": 25.0, "best_m": {"n8": 4},
                              "chain": [{"n": 8, "m": 1, "ratio": 0.86397}, {"n": 8, "m": 2, "ratio": 1.24798}]}}
    text = passgate.results_text(data)
    print(text)
    assert tomllib.loads(text) == data


@pytest.mark.parametrize("value", [float("nan"), float("inf"), {1, 2}, None])
def test_results_refuse_a_value_they_cannot_write(value):
    with pytest.raises(StudyError, match="cannot be written"):
        passgate.results_text({"typ_1p20V_25C": {"bad": value}})


# committed results

def committed():
    if not COMMITTED.is_file():
        raise AssertionError(f"no committed results {COMMITTED}; run python3 -m thadl.study.passgate and make views")
    return tomllib.loads(COMMITTED.read_text())


@pytest.mark.parametrize("first, second, agree", [(1.0, 1.29, True), (1.29, 1.0, True), (1.0, 1.31, False),
                                                   (1.31, 1.0, False), (10e3, 10e3, True)])
def test_second_way_agrees_within_30_percent_in_either_order(first, second, agree):
    assert passgate.agrees(first, second) is agree


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -1.0), (None, 1.0)])
def test_second_way_of_no_value_fails(first, second):
    with pytest.raises(StudyError):
        passgate.agrees(first, second)


@pytest.mark.parametrize("corner", CORNERS)
def test_resistance_both_ways_within_30_percent(corner):
    found = committed()[corner]
    print(f"{corner}: R_eq {found['req_dc_ohm']:.0f} ohm from DC, {found['req_tau_ohm']:.0f} ohm from RC")
    assert passgate.agrees(found["req_dc_ohm"], found["req_tau_ohm"])


@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_both_ways_within_30_percent(corner):
    found = committed()[corner]
    print(f"{corner}: C {found['c_ff']:.4f} fF by charge, {found['c_op_ff']:.4f} fF from the operating points")
    assert passgate.agrees(found["c_ff"], found["c_op_ff"])


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_m_opt_follows_from_its_figures(corner):
    found = committed()[corner]
    expected = passgate.m_opt(found["tbuf_ps"], found["c_ff"], found["req_dc_ohm"] * 1e-3)
    assert found["m_opt"] == pytest.approx(expected, rel=1e-4)


def test_committed_tgdly8_spacing_divides_eight_and_keeps_x_equal_to_a():
    found = committed()["tgdly8_1"]
    m = found["m"]
    assert found["switches"] % m == 0
    # input inverter, the restoring inverters inside, and an output stage of one or two inverters
    inside = found["switches"] // m - 1
    output = 1 if (1 + inside) % 2 == 1 else 2
    assert (1 + inside + output) % 2 == 0


# the guide's tables against the committed results

GUIDE = ROOT / "doc" / "study.rst"


def list_tables(text):
    """{title: rows} of every list-table of a reStructuredText page, each row a list of cells."""
    tables = {}
    for block in text.split(".. list-table::")[1:]:
        title = block.splitlines()[0].strip()
        rows = []
        for line in block.splitlines()[1:]:
            if line.startswith("   * - "):
                rows.append([line[7:].strip()])
            elif line.startswith("     - ") and rows:
                rows[-1].append(line[7:].strip())
            elif line.strip() and not line.startswith("   "):
                break
        tables[title] = rows
    return tables


def test_list_tables_are_read():
    text = ("Intro\n\n.. list-table:: Numbers\n   :header-rows: 1\n\n   * - a\n     - b\n   * - 1\n     - 2\n\n"
            "Text after.\n\n.. list-table::\n   :header-rows: 1\n\n   * - c\n")
    assert list_tables(text) == {"Numbers": [["a", "b"], ["1", "2"]], "": [["c"]]}


def test_guide_figures_equal_the_results():
    found = committed()
    rows = list_tables(GUIDE.read_text())["Figures of the minimum devices"]
    table = {row[0]: row[1:] for row in rows[1:]}
    keys = {"R_eq (DC), mean (kOhm)": ("req_dc_ohm", 1e-3, 2), "R_eq (RC), mean (kOhm)": ("req_tau_ohm", 1e-3, 2),
            "C by charge (fF)": ("c_ff", 1, 3), "C from the operating points (fF)": ("c_op_ff", 1, 3),
            "C_in of the restoring inverter (fF)": ("c_in_ff", 1, 3), "t_buf, mean (ps)": ("tbuf_ps", 1, 2),
            "C R_eq (ps)": ("c_req_ps", 1, 2), "m_opt": ("m_opt", 1, 2)}
    for label, (key, scale, digits) in keys.items():
        expected = [f"{found[corner][key] * scale:.{digits}f}" for corner in CORNERS]
        print(label, table[label], expected)
        assert table[label] == expected


@pytest.mark.parametrize("corner", CORNERS)
def test_guide_chains_equal_the_results(corner):
    rows = list_tables(GUIDE.read_text())[f"Chains at {corner} (delays in ps)"][1:]
    expected = [[str(row["n"]), str(row["m"]), f"{row['simulated_ps']:.1f}", f"{row['t_p_ps']:.1f}",
                 f"{row['ratio']:.2f}", f"{row['t_p_with_c_in_ps']:.1f}", f"{row['ratio_with_c_in']:.2f}"]
                for row in committed()[corner]["chain"]]
    assert rows == expected


def test_guide_states_the_results_choices():
    found, text = committed(), GUIDE.read_text()
    pdly4 = found["pdly4_1"]
    assert f"thadl_tgdly8_1 is buffered every {found['tgdly8_1']['m']} switches" in text
    assert f"The unit is {pdly4['unit']}," in text
    assert f"the stated LSB is **{pdly4['stated_lsb_ps']} ps**" in text
    assert f"up to **{pdly4['tap_limit_ff']:g} fF**" in text
    wires = list_tables(text)["Tap length on each layer"][1:]
    assert wires == [["Metal1", f"{pdly4['wires']['metal1']['width_um']:.2f}",
                      f"{pdly4['wires']['metal1']['af_per_um']:.2f}", f"{pdly4['wires']['metal1']['limit_um']:.2f}",
                      f"{pdly4['wires']['metal1']['balance_um']:.2f}"],
                     ["Metal2", f"{pdly4['wires']['metal2']['width_um']:.2f}",
                      f"{pdly4['wires']['metal2']['af_per_um']:.2f}", f"{pdly4['wires']['metal2']['limit_um']:.2f}",
                      f"{pdly4['wires']['metal2']['balance_um']:.2f}"]]
