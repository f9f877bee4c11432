import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_layout():
    spec = importlib.util.spec_from_file_location("kok_mem_layout", ROOT / "layout" / "kok_mem.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def units_of_table(table, pitch_x=7.0, pitch_y=20.0):
    return [(name, column * pitch_x, row * pitch_y)
            for row, line in enumerate(table) for column, name in enumerate(line.split())]


def test_mirrored_rows_pass(capsys):
    layout = load_layout()
    table = ["A B B A", "B A A B"]
    layout.check_moments(units_of_table(table), {"test": table})
    assert "test array: 4 x 2 units" in capsys.readouterr().out


def test_centroid_off_centre_fails():
    layout = load_layout()
    table = ["A A B B", "A A B B"]
    with pytest.raises(SystemExit, match="A: centroid"):
        layout.check_moments(units_of_table(table), {"test": table})


def test_unequal_second_moments_fail():
    layout = load_layout()
    table = ["A B B A", "A B B A"]
    with pytest.raises(SystemExit, match="second moments"):
        layout.check_moments(units_of_table(table), {"test": table})
