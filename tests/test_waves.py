import pytest

from deft_ring.bench import waves
from deft_ring.bench.spice import BenchError


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return path


def test_columns_read_by_name(tmp_path):
    path = write(tmp_path / "w.txt", [(0, 1.0, 0, 2.0), (1e-9, 1.5, 1e-9, 2.5)])
    columns = waves.read(path, ("a", "b"))
    assert columns["t"] == [0, 1e-9]
    assert columns["a"] == [1.0, 1.5]
    assert columns["b"] == [2.0, 2.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        waves.read(tmp_path / "none.txt", ("a",))


@pytest.mark.parametrize("text, message", [
    ("0 1 0 2\n1e-9 x 1e-9 2\n", "not a number"),
    ("0 1 0 2\n1e-9 1\n", "columns"),
    ("0 1 0 2\n1e-9 1 2e-9 2\n", "one time"),
    ("1e-9 1 1e-9 2\n0 1 0 2\n", "backwards"),
    ("0 1 0 2\n", "two time points"),
    ("0 1 0 nan\n1e-9 1 1e-9 2\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        waves.read(path, ("a", "b"))


def test_crossing_interpolates_in_each_sense():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert waves.crossing(times, values, 0.25, "rise") == pytest.approx(0.25)
    assert waves.crossing(times, values, 0.25, "fall") == pytest.approx(2.75)
    assert waves.crossings(times, values, 0.5, "rise", after=0.6) == []


def test_no_crossing_fails():
    with pytest.raises(BenchError, match="no rise"):
        waves.crossing([0.0, 1.0], [0.0, 0.4], 0.5, "rise")


def test_value_outside_the_run_fails():
    with pytest.raises(BenchError, match="outside"):
        waves.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


@pytest.mark.parametrize("named, name", [({"a": 1.0, "b": 2.0}, "a"), ({"a": 2.0, "b": 1.0}, "b")])
def test_least_in_both_orders(named, name):
    assert waves.least(named)[0] == name


@pytest.mark.parametrize("named, name", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_greatest_in_both_orders(named, name):
    assert waves.greatest(named)[0] == name


def test_nothing_to_pick_from_fails():
    with pytest.raises(BenchError):
        waves.least({})
