import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parents[1] / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_step_cycle_is_read_from_the_bench_figures(tmp_path):
    (tmp_path / "command.log").write_text("locked = 1\nsettle_step_cycle = 412\nsettle_cycles = 987.2\n")
    assert plots.step_cycle(tmp_path) == 412


@pytest.mark.parametrize("text", ["locked = 1\n", "settle_step_cycle = 412\nsettle_step_cycle = 413\n",
                                  "settle_step_cycle = twelve\n"])
def test_step_cycle_refuses_a_missing_or_garbled_figure(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(ValueError):
        plots.step_cycle(tmp_path)
