# ----------------------------------------------------------------------------
# test_logic_reset.py   Icarus reset and unknown-output check of ilcm_logic
# ----------------------------------------------------------------------------

import pytest

from ilcm.logic_reset import CASES, run_reset_bench


@pytest.mark.parametrize("case", sorted(CASES))
def test_no_unknowns_after_reset(case, tmp_path):
    try:
        figures, output = run_reset_bench(tmp_path, CASES[case])
    except RuntimeError as error:
        pytest.fail(str(error))
    assert figures["cases"] > 100
    assert figures["reset_unknowns"] == 0, output[-2000:]
    assert figures["failures"] == 0, output[-2000:]
