import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "model" / "budget.py"
SPEC = importlib.util.spec_from_file_location("budget", PATH)
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)


def test_energy_per_bit():
    assert budget.energy_per_bit({"a": 8.0, "b": 8.0}) == pytest.approx(1e-12)
    with pytest.raises(budget.BudgetError):
        budget.energy_per_bit({})
    with pytest.raises(budget.BudgetError):
        budget.energy_per_bit({"a": -1.0})


def test_parse_power():
    assert budget.parse_power(["driver=2.5"]) == {"driver": 2.5}
    for item in ("driver", "driver=fast", "nokit=1"):
        with pytest.raises(budget.BudgetError):
            budget.parse_power([item])
