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
