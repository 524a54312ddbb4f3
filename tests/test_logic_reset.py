# ----------------------------------------------------------------------------
# test_logic_reset.py   Icarus reset bench of ilcm_logic runs and reports
# ----------------------------------------------------------------------------

import pytest

from ilcm.logic_reset import CASES, parse_figures, run_reset_bench


# The count of unknown outputs is judged by signoff through the logic bench.
@pytest.mark.parametrize("case", sorted(CASES))
def test_reset_bench_runs(case, tmp_path):
    try:
        figures, output = run_reset_bench(tmp_path, CASES[case])
    except RuntimeError as error:
        pytest.fail(str(error))
    assert figures["cases"] > 100
    assert figures["failures"] == 0, output[-2000:]


def test_figures_parse():
    assert parse_figures("cases 120\nfailures 1\nreset_unknowns 3\n") == \
        {"cases": 120, "failures": 1, "reset_unknowns": 3}


@pytest.mark.parametrize("text", ["", "cases 120\nfailures 0\n", "cases 12x\nfailures 0\nreset_unknowns 0\n",
                                  "cases 1\ncases 2\nfailures 0\nreset_unknowns 0\n"])
def test_incomplete_figures_fail(text):
    with pytest.raises(RuntimeError):
        parse_figures(text)
