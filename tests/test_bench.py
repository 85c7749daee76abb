"""Run folder of the bench post scripts"""

from pathlib import Path

import pytest

from thadl.bench import BenchError, run_folder, workers


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_DIR": ""}, {"PDK_ROOT": "pdk"}],
                         ids=["unset", "empty", "other variables only"])
def test_missing_run_folder_fails(environ):
    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        run_folder(environ)


def test_run_folder_is_the_one_given(tmp_path):
    folder = tmp_path / "delay_cells" / "typ_1p20V_25C"
    print("SIGNOFF_DIR =", folder)
    assert run_folder({"SIGNOFF_DIR": str(folder)}) == folder
    assert run_folder({"SIGNOFF_DIR": "runs/one"}) == Path("runs/one")


# runs at once

@pytest.mark.parametrize("environ, runs, count", [({"JOBS": "4"}, 3, 3), ({"JOBS": "2"}, 3, 2), ({"JOBS": "3"}, 3, 3)])
def test_runs_at_once_are_the_least_of_runs_and_jobs(environ, runs, count):
    assert workers(environ, runs) == count


def test_jobs_that_is_no_count_is_a_bench_error():
    with pytest.raises(BenchError, match="JOBS is 'many'"):
        workers({"JOBS": "many"}, 3)


# ports and lines of the cells

def test_thadl_cells_are_wired_in_the_order_of_their_descriptions():
    from thadl.bench import ports
    from thadl.circuits import cells, load
    for cell in cells():
        print(cell, ports(cell))
        assert ports(cell) == tuple(load(cell).ports)
    assert ports("thadl_dlypair_1") == ("A1", "A2", "X1", "X2", "VDD", "VSS")
    assert ports("sg13g2_dlygate4sd3_1") == ("X", "A", "VDD", "VSS")


def test_cell_that_is_neither_described_nor_a_kit_cell_has_no_ports():
    from thadl.bench import ports
    assert ports("thadl_tgdly9_1") is None and ports("sg13g2_inv_1") is None


def test_lines_of_each_delay_cell():
    from thadl.bench import lines
    assert lines("thadl_tgdly4_1") == {"X": "A"}
    assert lines("thadl_dlypair_1") == {"X1": "A1", "X2": "A2"}
    assert lines("sg13g2_dlygate4sd3_1") == {"X": "A"}
    with pytest.raises(BenchError, match="do not know the lines of sg13g2_nand2_1"):
        lines("sg13g2_nand2_1")


@pytest.mark.parametrize("function", [{"X1": "A1", "X2": "A1"}, {"X1": "A1", "X2": "!A2"}, {"X1": "A1"}],
                         ids=["one_input_twice", "inverted", "output_without_function"])
def test_cell_that_is_not_a_set_of_lines_fails(function, monkeypatch):
    import thadl.bench as shared
    from thadl.circuits import load
    circuit = load("thadl_dlypair_1")
    circuit.function = function
    monkeypatch.setattr(shared, "load", lambda cell: circuit)
    with pytest.raises(BenchError, match="thadl_dlypair_1 is not a set of lines"):
        shared.lines("thadl_dlypair_1")


def test_unreadable_description_is_a_bench_error(monkeypatch):
    import thadl.bench as shared
    from thadl.circuits import CircuitError

    def unreadable(cell):
        raise CircuitError(f"{cell}.toml: not valid TOML")

    monkeypatch.setattr(shared, "load", unreadable)
    with pytest.raises(BenchError, match="thadl_dlypair_1.toml: not valid TOML"):
        shared.ports("thadl_dlypair_1")
