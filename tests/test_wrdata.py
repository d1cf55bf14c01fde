import pytest

from measure.wrdata import read_table, value_at


def test_reads_a_table():
    table = read_table("tests/cases/wrdata_good.txt", ["v(topp)", "v(topn)"])
    assert value_at(table, "v(topp)", 1.5e-9) == pytest.approx(0.55)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_nan.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_table(f"tests/cases/{name}", ["v(topp)"])


def test_missing_column_fails():
    with pytest.raises(ValueError):
        read_table("tests/cases/wrdata_good.txt", ["v(outp)"])


def test_time_outside_fails():
    with pytest.raises(ValueError):
        value_at(read_table("tests/cases/wrdata_good.txt"), "v(topp)", 5e-9)
