"""The corners' parameter files in tests/cases (written by `python3 benches/model.py --copy RUN --to FILE` from runs
of bench model) load, name the run that made them, and give the model something to lock at each corner."""
import os

import pytest

from model import figures
from model.params import Params
from model.trim import generate

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORNERS = ("tt_0p70v_25c", "ss_0p665v_100c", "ff_0p735v_0c")


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_params_load_and_name_their_run(corner):
    path = os.path.join(CASES, f"params_{corner}.json")
    p = Params.load(path)                       # fails when the file is missing or garbled
    assert p.corner == corner
    assert "benches/model.py --copy" in p.source["params"] and corner in p.source["params"]
    assert "benches/model.py at " + corner in p.source["bench"]
    table, _ = generate(p)
    assert figures.lock_points(p, table), f"no band locks any rate at {corner}"
