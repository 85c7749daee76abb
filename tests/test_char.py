"""Characteriser: waveforms, decks, leakage and the comparison with the kit"""

import re

import pytest

from thadl.char import CharError
from thadl.char import characterise, reference, waveform
from thadl.char.characterise import KIT_BUFFER, Arc, Drive, Grid, Settle, Tables
from thadl.liberty import LibertyError, parse, table

GRID = Grid(slews=(0.1, 0.2), loads=(0.001, 0.01), delay_share=0.5, lower_share=0.2, upper_share=0.8)
VDD = 1.2
SETTLE = Settle(14.0, 14.0)
BUFFER = Drive(KIT_BUFFER[0])
PAIR = (Arc("A1", "X1"), Arc("A2", "X2"))
NO_LEAKAGE = {"rise": 0.0, "fall": 0.0}


def ramp(t, start, duration, rising):
    share = min(max((t - start) / duration, 0.0), 1.0)
    return VDD * (share if rising else 1 - share)


def pulse_waves():
    """A rises at 1 ns and falls at 11 ns over 1 ns; X follows 2 ns later over 0.5 ns."""
    time = [n * 0.01e-9 for n in range(2001)]
    a = [ramp(t, 1e-9, 1e-9, True) if t < 10e-9 else ramp(t, 11e-9, 1e-9, False) for t in time]
    x = [ramp(t, 3.25e-9, 0.5e-9, True) if t < 10e-9 else ramp(t, 13.25e-9, 0.5e-9, False) for t in time]
    return time, a, x


# crossings of a known waveform

@pytest.mark.parametrize("rising, start, end", [(True, 0.0, 10e-9), (False, 10e-9, 20e-9)])
def test_delay_and_transition_of_a_known_edge(rising, start, end):
    time, a, x = pulse_waves()
    delay, transition = waveform.edge(time, a, x, VDD, rising, start, end, (0.5, 0.2, 0.8))
    print(f"{'rise' if rising else 'fall'}: delay {delay * 1e9:.4f} ns, transition {transition * 1e9:.4f} ns")
    assert delay == pytest.approx(2e-9, abs=1e-15)
    assert transition == pytest.approx(0.3e-9, abs=1e-15)


def test_output_that_never_crosses_fails():
    time, a, _ = pulse_waves()
    flat = [0.4 * VDD for _ in time]
    with pytest.raises(CharError, match="no rise through"):
        waveform.edge(time, a, flat, VDD, True, 0.0, 10e-9, (0.5, 0.2, 0.8))


def test_crossing_outside_its_window_is_not_taken():
    time, _, x = pulse_waves()
    with pytest.raises(CharError, match="no fall through"):
        waveform.crossing(time, x, 0.6, False, 0.0, 10e-9)


def test_integral_of_a_ramp_matches_the_hand_value():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert waveform.integral(time, values, 0.5, 2.5) == pytest.approx(3.0)


def test_integral_outside_the_waveform_fails():
    with pytest.raises(CharError, match="not within"):
        waveform.integral([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


# wrdata files

def write_waves(path, names, rows):
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_file_is_read(tmp_path):
    path = write_waves(tmp_path / "waves.txt", ["v(a_0)"], [[0, 0], [1e-9, 0.6], [2e-9, 1.2]])
    waves = waveform.read(path, ["v(a_0)"], 2e-9)
    assert waves["v(a_0)"] == [0, 0.6, 1.2]


@pytest.mark.parametrize("text, message", [
    ("time v(x_0)\n0 0\n1e-9 1\n2e-9 1\n", "columns are"),
    ("time v(a_0)\n0 0\n1e-9 nope\n2e-9 1\n", "not a number"),
    ("time v(a_0)\n0 0\n1e-9\n2e-9 1\n", "has 1 values"),
    ("time v(a_0)\n0 0\n1e-9 1\n1.5e-9 1\n", "before the stop time"),
    ("time v(a_0)\n0 0\n2e-9 1\n1e-9 1\n", "does not rise"),
    ("time v(a_0)\n0 0\n1e-9 nan\n2e-9 1\n", "not finite"),
    ("", "is empty"),
])
def test_garbled_or_truncated_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        waveform.read(path, ["v(a_0)"], 2e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CharError, match="no waveform file"):
        waveform.read(tmp_path / "absent.txt", ["v(a_0)"], 1e-9)


# leakage

def test_leakage_is_read_in_pw():
    log = "i(vdd_0) = -1.000000e-10\ni(vdd_1) = -2.500000e-10\n"
    assert characterise.read_leakage(log, VDD, KIT_BUFFER) == pytest.approx({"!A": 120.0, "A": 300.0})


def test_leakage_of_two_inputs_has_four_states_in_order():
    log = "".join(f"i(vdd_{label}) = -{n}.0e-10\n" for n, label in enumerate(("00", "01", "10", "11"), start=1))
    found = characterise.read_leakage(log, VDD, PAIR)
    print(found)
    assert list(found) == ["!A1&!A2", "!A1&A2", "A1&!A2", "A1&A2"]
    assert list(found.values()) == pytest.approx([120.0, 240.0, 360.0, 480.0])


@pytest.mark.parametrize("log, message", [
    ("i(vdd_0) = -1.0e-10\n", "no line 'i\\(vdd_1\\)"),
    ("i(vdd_0) = -1.0e-10\ni(vdd_1) = -x\n", "not a number"),
    ("i(vdd_0) = 1.0e-10\ni(vdd_1) = -1.0e-10\n", "must deliver power"),
])
def test_bad_leakage_log_fails(log, message):
    with pytest.raises(CharError, match=message):
        characterise.read_leakage(log, VDD, KIT_BUFFER)


def test_leakage_log_missing_one_of_four_states_fails():
    log = "i(vdd_00) = -1e-10\ni(vdd_01) = -1e-10\ni(vdd_11) = -1e-10\n"
    with pytest.raises(CharError, match="no line 'i\\(vdd_10\\)"):
        characterise.read_leakage(log, VDD, PAIR)


def test_leakage_deck_holds_every_input_state(tmp_path):
    from thadl.corners import Corner
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt thadl_pair A1 A2 X1 X2 VDD VSS\n.ends\n")
    ports = characterise.ports_of(netlist, "thadl_pair", PAIR)
    deck = characterise.leakage_deck("thadl_pair", ports, netlist, Corner("typ_1p20V_25C", "tt", 1.2, 25.0), PAIR)
    print(deck)
    assert "X01 a1_01 a2_01 x1_01 x2_01 vdd_01 0 thadl_pair" in deck
    assert "Va1_10 a1_10 0 1.2" in deck and "Va2_10 a2_10 0 0" in deck
    assert [line for line in deck.splitlines() if line.startswith("print")] == [
        "print i(vdd_00)", "print i(vdd_01)", "print i(vdd_10)", "print i(vdd_11)"]


# pin capacitance

@pytest.mark.parametrize("values", [[0.002, -0.001], [-0.001, 0.002]])
def test_capacitance_below_zero_fails_in_either_order(values):
    with pytest.raises(CharError, match="not above zero"):
        characterise.pin_capacitance(values)


@pytest.mark.parametrize("values", [[0.001, 0.003], [0.003, 0.001]])
def test_capacitance_range_in_either_order(values):
    assert characterise.pin_capacitance(values) == pytest.approx((0.002, 0.001, 0.003))


# decks

def test_timing_deck_drives_every_load_with_its_own_supply(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt thadl_case X A VDD VSS\n.ends\n")
    from thadl.corners import Corner
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    ports = characterise.ports_of(netlist, "thadl_case", KIT_BUFFER)
    deck = characterise.timing_deck("thadl_case", ports, netlist, corner, GRID, 0.1, Settle(3.0, 2.0), BUFFER)
    print(deck)
    assert "X0 x_0 a_0 vdd_0 0 thadl_case" in deck
    assert "Cload_1 x_1 0 0.01p" in deck
    assert deck.count("Vdd_") == 2 and deck.count("Va_") == 2
    ramp_end = characterise.START_NS + 0.1 / 0.6
    assert f"{ramp_end:.6g}n 1.2" in deck
    assert "side_" not in deck and deck.startswith("THADL characterisation: thadl_case at typ_1p20V_25C,")


@pytest.mark.parametrize("level, volts", [(0, "0"), (1, "1.2")])
def test_timing_deck_of_a_pair_holds_and_loads_the_other_line(tmp_path, level, volts):
    from thadl.corners import Corner
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt thadl_pair A1 A2 X1 X2 VDD VSS\n.ends\n")
    ports = characterise.ports_of(netlist, "thadl_pair", PAIR)
    drive = Drive(PAIR[1], (("A1", level),), ("X1",))
    deck = characterise.timing_deck("thadl_pair", ports, netlist, Corner("typ_1p20V_25C", "tt", 1.2, 25.0),
                                    GRID, 0.1, Settle(3.0, 2.0), drive)
    print(deck)
    assert deck.startswith(f"THADL characterisation: thadl_pair A2 to X2 with A1 {('low', 'high')[level]} at")
    assert "X0 side_a1_0 a_0 side_x1_0 x_0 vdd_0 0 thadl_pair" in deck
    assert f"Vside_a1_1 side_a1_1 0 {volts}" in deck
    assert "Cload_1 x_1 0 0.01p" in deck and "Cside_x1_1 side_x1_1 0 0.01p" in deck
    assert "Cside_x1_0 side_x1_0 0 0.001p" in deck


@pytest.mark.parametrize("slew", [0.0186, 0.0966, 2.51])
def test_timing_deck_ends_on_the_grid_of_its_last_point(tmp_path, slew):
    import re
    from thadl.corners import Corner
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt thadl_case A X VDD VSS\n.ends\n")
    grid = Grid(slews=(slew,), loads=(0.001,), delay_share=0.5, lower_share=0.2, upper_share=0.8)
    deck = characterise.timing_deck("thadl_case", ["A", "X", "VDD", "VSS"], netlist,
                                    Corner("typ_1p20V_25C", "tt", 1.2, 25.0), grid, slew, Settle(7.5, 3.5), BUFFER)
    last_point = float(re.search(r"pwl\(.* (\S+)n 0\)", deck)[1])
    step, stop, maximum = re.search(r"^tran (\S+)n (\S+)n 0 (\S+)n$", deck, re.M).groups()
    steps = (float(stop) - last_point) / float(maximum)
    print(f"slew {slew} ns: last point {last_point} ns, stop {stop} ns, {steps:.6f} steps of {maximum} ns")
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert float(stop) >= characterise.windows(slew, grid, Settle(7.5, 3.5))[1][1] + characterise.MAX_STEP_NS - 1e-9


@pytest.mark.parametrize("ports, arcs", [("Y A B VDD VSS", KIT_BUFFER), ("A1 A2 X1 VDD VSS", PAIR),
                                          ("A X VDD VSS", PAIR), ("A1 A2 X1 X2 VDD VSS", KIT_BUFFER)])
def test_ports_other_than_the_arcs_fail(tmp_path, ports, arcs):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt thadl_case {ports}\n.ends\n")
    with pytest.raises(CharError, match="ports"):
        characterise.ports_of(netlist, "thadl_case", arcs)


# arcs of a circuit description

def pair_circuit(tmp_path, function):
    """A copy of thadl_dlypair_1's description as thadl_pair, with another function table."""
    from thadl.circuits import circuit_path, read_circuit
    text = circuit_path("thadl_dlypair_1").read_text().replace('"thadl_dlypair_1"', '"thadl_pair"')
    lines = [line if not line.startswith("function =") else f"function = {function}" for line in text.splitlines()]
    path = tmp_path / "thadl_pair.toml"
    path.write_text("\n".join(lines) + "\n")
    return read_circuit(path)


def test_two_outputs_give_two_arcs_in_their_order(tmp_path):
    circuit = pair_circuit(tmp_path, '{X2 = "A2", X1 = "A1"}')
    arcs = characterise.arcs_of(circuit)
    print(arcs)
    assert arcs == PAIR
    drives = characterise.drives_of(arcs)
    assert drives[PAIR[0]] == [Drive(PAIR[0], (("A2", 0),), ("X2",)), Drive(PAIR[0], (("A2", 1),), ("X2",))]
    assert drives[PAIR[1]] == [Drive(PAIR[1], (("A1", 0),), ("X1",)), Drive(PAIR[1], (("A1", 1),), ("X1",))]


def test_crossed_arcs_follow_the_function(tmp_path):
    assert characterise.arcs_of(pair_circuit(tmp_path, '{X1 = "A2", X2 = "A1"}')) == (Arc("A2", "X1"), Arc("A1", "X2"))


@pytest.mark.parametrize("function, words", [
    ('{X1 = "A3", X2 = "A2"}', "X1 = 'A3'"),
    ('{X1 = "!A1", X2 = "A2"}', "X1 = '!A1'"),
    ('{X1 = "A1 & A2", X2 = "A2"}', "X1 = 'A1 & A2'"),
    ('{X1 = 1, X2 = "A2"}', "X1 = 1"),
    ('{X1 = "A1", X2 = "A1"}', "input A1 drives 2 outputs"),
])
def test_garbled_function_fails(tmp_path, function, words):
    with pytest.raises(CharError, match=re.escape(words)):
        characterise.arcs_of(pair_circuit(tmp_path, function))


def test_every_cell_of_the_list_has_arcs():
    from thadl.circuits import cells, load
    for cell in cells():
        arcs = characterise.arcs_of(load(cell))
        print(cell, arcs)
        assert [arc.output for arc in arcs] == load(cell).outputs


# level of the other inputs

def side_drives():
    return [Drive(PAIR[0], (("A2", level),), ("X2",)) for level in (0, 1)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("slower", [0, 1])
def test_slower_side_state_is_held_in_either_order(order, slower):
    drives = side_drives()
    delays = {slower: Settle(0.3370, 0.3320), 1 - slower: Settle(0.3360, 0.3310)}
    chosen, shortfall = characterise.slowest_side([(drives[n], delays[n]) for n in order])
    print(chosen, shortfall)
    assert chosen == drives[slower] and shortfall == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_state_slower_on_one_edge_is_taken_by_the_smaller_shortfall(order):
    drives = side_drives()
    delays = {0: Settle(0.3370, 0.3310), 1: Settle(0.3368, 0.3314)}
    chosen, shortfall = characterise.slowest_side([(drives[n], delays[n]) for n in order])
    # held low, the rise is 0.2 ps short; held high, the fall is 0.4 ps short
    assert chosen == drives[1] and shortfall == pytest.approx(0.0002)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("gap, fails", [(0.00049, False), (0.00051, True)])
def test_side_states_crossing_by_more_than_the_tolerance_fail(order, gap, fails):
    drives = side_drives()
    delays = {0: Settle(0.3370 + gap, 0.3310), 1: Settle(0.3370, 0.3310 + gap)}
    pairs = [(drives[n], delays[n]) for n in order]
    if fails:
        with pytest.raises(CharError, match="no level of the other inputs is the slowest"):
            characterise.slowest_side(pairs)
    else:
        assert characterise.slowest_side(pairs)[1] == pytest.approx(gap)


def test_equal_side_states_hold_the_first():
    drives = side_drives()
    assert characterise.slowest_side([(drive, Settle(0.33, 0.33)) for drive in drives])[0] == drives[0]


def test_no_pilot_to_choose_from_fails():
    with pytest.raises(CharError, match="no pilot run"):
        characterise.slowest_side([])


# tables of the wrong shape

def test_table_of_the_wrong_shape_fails():
    text = ('library (x) { cell (c) { pin (X) { timing () { cell_rise (t) { '
            'index_1 ("1, 2"); index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5"); } } } } }')
    group = parse(text).one("cell", "c").one("pin", "X").one("timing").one("cell_rise")
    with pytest.raises(LibertyError, match="not 2 x 3"):
        table(group)


def test_truncated_liberty_fails():
    with pytest.raises(LibertyError, match="expected"):
        parse('library (x) { cell (c) { area : 1;')


# comparison with the kit

def kit_cell(rows):
    def group(kind):
        values = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
        return f'{kind} (t) {{ index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ({values}); }}'
    body = " ".join(group(kind) for kind in reference.KINDS)
    return parse(f"library (k) {{ cell (c) {{ pin (X) {{ timing () {{ {body} }} }} }} }}").one("cell", "c")


def tables_of(rows):
    tables = Tables("c", "typ_1p20V_25C", GRID)
    for kind in reference.KINDS:
        setattr(tables, kind, rows)
    return tables


@pytest.mark.parametrize("ours", [[[1.1, 1.0], [1.0, 1.0]], [[1.0, 1.0], [1.0, 1.1]]])
def test_largest_error_is_found_wherever_it_stands(ours):
    found = reference.errors(tables_of(ours), kit_cell([[1.0, 1.0], [1.0, 1.0]]))
    median, largest = reference.summary(found)
    print(reference.report(found))
    assert largest == pytest.approx(10.0)
    assert median == pytest.approx(0.0)


def test_median_just_past_the_bound_is_reported():
    ours = [[1.0501, 1.0501], [1.0501, 1.0]]
    median, _ = reference.summary(reference.errors(tables_of(ours), kit_cell([[1.0, 1.0], [1.0, 1.0]])))
    assert median > reference.MEDIAN_LIMIT_PCT


def test_kit_table_of_another_index_fails():
    other = Grid(slews=(0.1, 0.3), loads=(0.001, 0.01), delay_share=0.5, lower_share=0.2, upper_share=0.8)
    tables = tables_of([[1.0, 1.0], [1.0, 1.0]])
    tables.grid = other
    with pytest.raises(CharError, match="another index"):
        reference.errors(tables, kit_cell([[1.0, 1.0], [1.0, 1.0]]))


# cell area from the LEF

def test_cell_area_from_the_lef(tmp_path):
    from thadl.char.library import cell_area
    (tmp_path / "thadl_hold_1.lef").write_text("MACRO thadl_hold_1\n  SIZE 10.56 BY 3.78 ;\nEND thadl_hold_1\n")
    assert cell_area("thadl_hold_1", tmp_path) == pytest.approx(10.56 * 3.78)


@pytest.mark.parametrize("text, words", [(None, "no LEF"), ("MACRO thadl_hold_1\nEND thadl_hold_1\n", "no SIZE line")])
def test_cell_area_without_a_good_lef_is_a_characterisation_error(tmp_path, text, words):
    from thadl.char.library import cell_area
    if text is not None:
        (tmp_path / "thadl_hold_1.lef").write_text(text)
    with pytest.raises(CharError, match=words):
        cell_area("thadl_hold_1", tmp_path)


# rise and fall input capacitance, each under its own name

def filled_tables(rise_capacitance, fall_capacitance):
    tables = Tables("thadl_hold_1", "typ_1p20V_25C", GRID)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        setattr(tables, kind, [[0.5, 0.6], [0.7, 0.8]])
    tables.rise_capacitance = [[rise_capacitance] * 2, [rise_capacitance * 1.2] * 2]
    tables.fall_capacitance = [[fall_capacitance] * 2, [fall_capacitance * 1.2] * 2]
    tables.leakage = {"A": 300.0, "!A": 200.0}
    return tables


@pytest.mark.parametrize("rise, fall", [(0.0007, 0.0009), (0.0009, 0.0007)])
def test_liberty_writes_each_edge_under_its_own_capacitance(rise, fall):
    from thadl.char.library import cell_group
    from thadl.circuits import load
    text = "\n".join(cell_group(load("thadl_hold_1"), [filled_tables(rise, fall)], 39.92))
    pin = parse(f"library (l) {{ {text} }}").one("cell", "thadl_hold_1").one("pin", "A")
    print(f"rise {pin.attribute('rise_capacitance')}, fall {pin.attribute('fall_capacitance')}, "
          f"mean {pin.attribute('capacitance')}")
    assert float(pin.attribute("rise_capacitance")) == pytest.approx(rise)
    assert float(pin.attribute("fall_capacitance")) == pytest.approx(fall)
    assert float(pin.attribute("capacitance")) == pytest.approx((rise + fall) / 2)


def pair_tables(rise_capacitance):
    """Tables of thadl_dlypair_1's two arcs, each input with its own capacitance and each table with its own values."""
    found = []
    for n, arc in enumerate(PAIR):
        tables = filled_tables(rise_capacitance[n], rise_capacitance[n])
        tables.cell, tables.arc = "thadl_dlypair_1", arc
        tables.cell_rise = [[0.5 + n, 0.6 + n], [0.7 + n, 0.8 + n]]
        tables.leakage = {"!A1&!A2": 100.0, "!A1&A2": 200.0, "A1&!A2": 300.0, "A1&A2": 500.0}
        found.append(tables)
    return found


@pytest.mark.parametrize("capacitance", [(0.0007, 0.0009), (0.0009, 0.0007)])
def test_liberty_of_a_pair_has_two_arcs_and_four_leakage_states(capacitance):
    from thadl.char.library import cell_group
    from thadl.circuits import load
    text = "\n".join(cell_group(load("thadl_dlypair_1"), pair_tables(capacitance), 39.92))
    print(text)
    cell = parse(f"library (l) {{ {text} }}").one("cell", "thadl_dlypair_1")
    assert [group.args[0] for group in cell.find("pin")] == ["X1", "X2", "A1", "A2"]
    for n, arc in enumerate(PAIR):
        pin = cell.one("pin", arc.output)
        assert pin.attribute("function") == arc.input
        assert pin.one("timing").attribute("related_pin") == arc.input
        assert pin.one("internal_power").attribute("related_pin") == arc.input
        assert table(pin.one("timing").one("cell_rise"))[2][0][0] == pytest.approx(0.5 + n)
        assert float(cell.one("pin", arc.input).attribute("capacitance")) == pytest.approx(capacitance[n])
    states = {group.attribute("when"): float(group.attribute("value")) for group in cell.find("leakage_power")}
    assert states == {"!A1&!A2": 100.0, "!A1&A2": 200.0, "A1&!A2": 300.0, "A1&A2": 500.0}
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(275.0)


@pytest.mark.parametrize("arcs", [(PAIR[0],), (PAIR[1], PAIR[0])])
def test_liberty_of_a_pair_with_other_arcs_fails(arcs):
    from thadl.char.library import cell_group
    from thadl.circuits import load
    tables = {tables.arc: tables for tables in pair_tables((0.0007, 0.0009))}
    with pytest.raises(CharError, match="tables of the arcs"):
        cell_group(load("thadl_dlypair_1"), [tables[arc] for arc in arcs], 39.92)


def edge_waves(path, rise_charge, fall_charge, late_charge=0.0):
    """Waveforms of one run as the timing deck writes them: A ramps up and down over the slew of
    GRID's first point, X follows 2 ns later, the source of A delivers rise_charge while A rises
    and takes fall_charge back while A falls, and late_charge more arrives just after the rising ramp."""
    slew = GRID.slews[0]
    ramp = characterise.ramp_ns(slew, GRID) * 1e-9
    (rise_start, fall_start), (_, stop) = characterise.windows(slew, GRID, SETTLE)
    rise_start, fall_start, stop = rise_start * 1e-9, fall_start * 1e-9, stop * 1e-9
    marks = {0.0, stop, stop + 1e-12}
    for start in (rise_start, fall_start):
        marks |= {start, start + ramp / 2, start + ramp, start + ramp + 0.1e-9, start + 2 * ramp + 0.1e-9}
        marks |= {start + 2e-9 + share * 0.5e-9 for share in (0.0, 0.2, 0.5, 0.8, 1.0)}
    time = sorted({float(f"{t:.8e}") for t in marks | {n * 0.05e-9 for n in range(int(stop / 0.05e-9) + 1)}})

    def triangle(t, start, width, charge):
        # a current pulse of the given charge, peaking halfway
        share = (t - start) / width
        return 0.0 if not 0 < share < 1 else 2 * charge / width * (1 - abs(2 * share - 1))

    rows = []
    for t in time:
        rising = t < fall_start
        start = rise_start if rising else fall_start
        a_share = min(max((t - start) / ramp, 0.0), 1.0)
        a = VDD * (a_share if rising else 1 - a_share)
        x_share = min(max((t - start - 2e-9) / 0.5e-9, 0.0), 1.0)
        x = VDD * (x_share if rising else 1 - x_share)
        # ngspice gives the current into the source's positive node: delivered charge is negative
        source = -triangle(t, rise_start, ramp, rise_charge) + triangle(t, fall_start, ramp, fall_charge)
        source -= triangle(t, rise_start + ramp, 0.1e-9, late_charge)
        rows.append([t, a] + [x, 0.0, source] * len(GRID.loads))
    return write_waves(path, characterise.vector_names(len(GRID.loads)), rows)


@pytest.mark.parametrize("rise_ff, fall_ff", [(1.0, 1.5), (1.5, 1.0)])
def test_rising_ramp_charge_is_the_rise_capacitance(tmp_path, rise_ff, fall_ff):
    path = edge_waves(tmp_path / "waves.txt", rise_ff * 1e-15 * VDD, fall_ff * 1e-15 * VDD, late_charge=1e-15)
    points = characterise.measure_run(path, GRID, GRID.slews[0], VDD, NO_LEAKAGE, SETTLE)
    for point in points:
        print(f"rise {point['rise']['capacitance'] * 1e3:.4f} fF, fall {point['fall']['capacitance'] * 1e3:.4f} fF")
        assert point["rise"]["capacitance"] == pytest.approx(rise_ff * 1e-3, rel=1e-6)
        assert point["fall"]["capacitance"] == pytest.approx(fall_ff * 1e-3, rel=1e-6)


# settling window of each cell, from its pilot run

def pilot_waves(path, rise_settle, fall_settle, settle=characterise.PILOT, grid=GRID):
    """Waveforms of a pilot run: after each ramp X moves at once and reaches its rail 0.5 ns before
    the edge's settle time, and 1 uA flows from the supply until that time."""
    slew = grid.slews[0]
    ramp = characterise.ramp_ns(slew, grid)
    (rise_start, fall_start), (_, stop) = characterise.windows(slew, grid, settle)
    edges = ((rise_start + ramp, rise_settle, True), (fall_start + ramp, fall_settle, False))
    marks = {0.0, stop, rise_start, fall_start}
    for start, settle, _ in edges:
        marks |= {start, start + settle - 0.5, start + settle, start + settle + 0.001}
    time = sorted({round(t, 6) for t in marks | {n * 0.01 for n in range(int(stop / 0.01) + 1)}})
    time = [t for t in time if t < stop] + [stop + 0.001]
    rows = []
    for t in time:
        a = min(max((t - rise_start) / ramp, 0.0), 1.0) * VDD
        if t >= fall_start:
            a = VDD - min((t - fall_start) / ramp, 1.0) * VDD
        x, supply = (VDD if t >= fall_start else 0.0), 0.0
        for start, settle, rising in edges:
            if start <= t:
                share = min((t - start) / (settle - 0.5), 1.0)
                x = VDD * share if rising else VDD * (1 - share)
                supply = -1e-6 if t < start + settle else 0.0
        rows.append([t * 1e-9, a, x, supply, 0.0])
    return write_waves(path, characterise.vector_names(1), rows)


@pytest.mark.parametrize("rise, fall", [(3.0, 4.5), (4.5, 3.0)])
def test_pilot_settles_each_edge_on_its_own(tmp_path, rise, fall):
    # the current's mean over the last 0.5 ns drops below 0.1 uA 0.45 ns after the current stops
    path = pilot_waves(tmp_path / "waves.txt", rise, fall)
    settle = characterise.settle_time(path, GRID, VDD)
    print(f"current stops {rise} ns after the rising ramp and {fall} ns after the falling one: settles {settle}")
    assert rise + 0.45 <= settle.rise <= rise + 0.45 + characterise.SCAN_NS + 1e-9
    assert fall + 0.45 <= settle.fall <= fall + 0.45 + characterise.SCAN_NS + 1e-9


def test_pilot_not_settled_in_its_window_fails(tmp_path):
    path = pilot_waves(tmp_path / "waves.txt", 3.0, characterise.PILOT_SETTLE_NS + 1.0)
    with pytest.raises(CharError, match="needs a longer pilot window"):
        characterise.settle_time(path, GRID, VDD)


@pytest.mark.parametrize("text", [None, "", "time v(a_0)\n0 0\n1e-9 1.2\n"])
def test_missing_or_garbled_pilot_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError):
        characterise.settle_time(path, GRID, VDD)


@pytest.mark.parametrize("settle, window", [(4.0, 5.0), (4.0001, 5.5), (0.0, 0.5), (0.39, 0.5), (0.41, 1.0)])
def test_window_on_its_grid_just_past_each_step(settle, window):
    assert characterise.window_of(settle) == window


@pytest.mark.parametrize("settle", [-0.1, float("nan")])
def test_window_of_no_time_fails(settle):
    with pytest.raises(CharError, match="is not a time"):
        characterise.window_of(settle)


def run_waves(path, needed, window):
    """A timing run of GRID's first slew into both loads, whose edges are followed by the Settle
    WINDOW, from a cell whose supply current stops at the Settle NEEDED after each ramp."""
    pilot = pilot_waves(path.with_name("pilot.txt"), needed.rise, needed.fall, window)
    lines = pilot.read_text().splitlines()
    names = characterise.vector_names(len(GRID.loads))
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    return write_waves(path, names, [[row[0], row[1]] + row[2:] * len(GRID.loads) for row in rows])


@pytest.mark.parametrize("window, edge", [(Settle(3.94, 3.96), "rise"), (Settle(3.96, 3.94), "fall"),
                                          (Settle(3.96, 3.96), None)])
def test_window_too_short_for_its_cell_fails(tmp_path, window, edge):
    # the supply's 1 uA stops 3.5 ns after each ramp, so its mean over the last 0.5 ns of the
    # window falls to the 0.1 uA limit for a window of 3.95 ns
    path = run_waves(tmp_path / "waves.txt", Settle(3.5, 3.5), window)
    measure = lambda: characterise.measure_run(path, GRID, GRID.slews[0], VDD, NO_LEAKAGE, window)
    if edge:
        with pytest.raises(CharError, match=f"{edge}: the supply current has not settled 3.94 ns after the ramp"):
            measure()
    else:
        assert len(measure()) == len(GRID.loads)


def test_pilot_window_passes_the_run_that_it_sizes(tmp_path):
    settle = characterise.settle_time(pilot_waves(tmp_path / "pilot.txt", 3.5, 2.0), GRID, VDD)
    window = Settle(characterise.window_of(settle.rise), characterise.window_of(settle.fall))
    path = run_waves(tmp_path / "waves.txt", Settle(3.5, 2.0), window)
    print(f"settles {settle}, windows {window}")
    assert window.fall < window.rise
    assert len(characterise.measure_run(path, GRID, GRID.slews[0], VDD, NO_LEAKAGE, window)) == 2


def test_first_runs_drive_one_copy_into_the_largest_load(tmp_path):
    from thadl.corners import Corner
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt thadl_case A X VDD VSS\n.ends\n")
    jobs = characterise.first_runs("thadl_case", netlist, Corner("typ_1p20V_25C", "tt", 1.2, 25.0), GRID, tmp_path,
                                   KIT_BUFFER)
    assert [job.kind for job in jobs] == ["leakage", "pilot"]
    deck = jobs[1].deck.read_text()
    assert "Cload_0 x_0 0 0.01p" in deck and "Cload_1" not in deck
    assert f"input transition {GRID.slews[0]:g} ns" in deck


def test_all_pilots_run_before_any_timing_run_and_size_their_own_cell(tmp_path, monkeypatch):
    from thadl.corners import Corner
    corner = Corner("typ_1p20V_25C", "tt", VDD, 25.0)
    needed = {"thadl_one": (3.0, 1.0), "thadl_two": (1.0, 3.0)}
    groups = {}
    for cell in needed:
        netlist = tmp_path / f"{cell}.spice"
        netlist.write_text(f".subckt {cell} A X VDD VSS\n.ends\n")
        groups[cell] = (cell, netlist, corner, GRID, KIT_BUFFER)
    batches = []

    def fake_jobs(jobs, workers, say):
        batches.append([(job.cell, job.kind) for job in jobs])
        for job in jobs:
            job.folder.mkdir(parents=True, exist_ok=True)
            if job.kind == "pilot":
                pilot_waves(job.folder / "waves.txt", *needed[job.cell])
        return jobs

    monkeypatch.setattr(characterise, "run_jobs", fake_jobs)
    planned = characterise.run_cells(groups, tmp_path / "runs", 2, print)
    assert [sorted({kind for _, kind in batch}) for batch in batches] == [["leakage", "pilot"], ["timing"]]
    for cell, (rise, fall) in needed.items():
        windows = {job.settle for job in planned[cell] if job.kind == "timing"}
        expected = Settle(characterise.window_of(rise + 0.5), characterise.window_of(fall + 0.5))
        print(cell, windows, expected)
        assert windows == {expected} and len(planned[cell]) == 2 + len(GRID.slews)


@pytest.mark.parametrize("slow_level", [0, 1])
def test_each_arc_of_a_pair_holds_its_slower_side_and_gets_its_own_windows(tmp_path, monkeypatch, slow_level):
    from thadl.corners import Corner
    corner = Corner("typ_1p20V_25C", "tt", VDD, 25.0)
    netlist = tmp_path / "thadl_pair.spice"
    netlist.write_text(".subckt thadl_pair A1 A2 X1 X2 VDD VSS\n.ends\n")
    # line 2 settles later than line 1, and the slow level of the other input adds 0.2 ns to each edge
    needed = {"A1": (3.0, 1.0), "A2": (1.0, 3.0)}

    def fake_jobs(jobs, workers, say):
        for job in jobs:
            job.folder.mkdir(parents=True, exist_ok=True)
            if job.kind == "pilot":
                rise, fall = needed[job.drive.arc.input]
                (_, level), = job.drive.held
                slower = 0.2 if level == slow_level else 0.0
                pilot_waves(job.folder / "waves.txt", rise + slower, fall + slower)
        return jobs

    monkeypatch.setattr(characterise, "run_jobs", fake_jobs)
    planned = characterise.run_cells({"pair": ("thadl_pair", netlist, corner, GRID, PAIR)}, tmp_path / "runs", 2, print)
    pilots = [job for job in planned["pair"] if job.kind == "pilot"]
    assert len(pilots) == 4 and len({job.folder for job in pilots}) == 4
    for arc, other in zip(PAIR, reversed(PAIR)):
        timing = [job for job in planned["pair"] if job.kind == "timing" and job.drive.arc == arc]
        rise, fall = needed[arc.input]
        expected = Settle(characterise.window_of(rise + 0.7), characterise.window_of(fall + 0.7))
        print(arc, {job.drive for job in timing}, {job.settle for job in timing}, expected)
        assert len(timing) == len(GRID.slews)
        assert {job.drive for job in timing} == {Drive(arc, ((other.input, slow_level),), (other.output,))}
        assert {job.settle for job in timing} == {expected}
        assert f"with {other.input} {('low', 'high')[slow_level]}" in timing[0].deck.read_text().splitlines()[0]
