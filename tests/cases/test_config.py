"""Reader of the signoff configuration and of the figures that signoff sim writes."""

import pytest

from lodegrid_sizer import config

def test_missing_or_circular_include_fails(tmp_path):
    (tmp_path / "a.toml").write_text('include = "nokit.toml"\n')
    with pytest.raises(config.ConfigError, match="no configuration nokit.toml"):
        config.load("a.toml", tmp_path)
    (tmp_path / "b.toml").write_text('include = "b.toml"\n')
    with pytest.raises(config.ConfigError, match="includes itself"):
        config.load("b.toml", tmp_path)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ngain,tt,fast\n", "not a number"),
    ("row,where\ngain,tt\n", "no row, where and value columns"),
    ("", "no row, where and value columns"),
    ("row,where,value\ngain,tt,1\ngain,tt,2\n", "twice"),
    ("row,where,value\ngain,tt\n", "do not match the header"),
    ("row,where,value\ngain,tt,1,2\n", "do not match the header"),
    ("row,where,value\ngain,tt,nan\n", "'nan'"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "ac.csv"
    path.write_text(text)
    with pytest.raises(config.ConfigError, match=message):
        config.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="no .*ac.csv"):
        config.read_values(tmp_path / "ac.csv")


def write(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    return name


def test_rows_resolve_the_included_limits_and_the_own_rows(tmp_path):
    write(tmp_path, "limits.toml", """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
samples = 10

[[spec]]
name = "area"
figure = "top.area_um2"
max = 100
stretch = true
""")
    write(tmp_path, "own.toml", """include = "limits.toml"
[vars]
gds = "build/gds"

[[spec]]
name = "swing"
figure = "tran.swing_v"
min = 0
max = 2
""")
    tables = config.load("own.toml", tmp_path)
    rows = config.rows(tables)
    assert list(rows) == ["gain", "area", "swing"]
    assert rows["gain"] == config.Row("gain", "ac.gain_db", min=50.0, samples=10)
    assert rows["area"].stretch and rows["area"].bench == "top" and not rows["area"].own
    assert rows["swing"].own and rows["swing"].limit_text() == "≥ 0 and ≤ 2"
    assert rows["swing"].meets(0.0) and rows["swing"].meets(2.0)
    assert not rows["swing"].meets(-1e-9) and not rows["swing"].meets(2.000001)
    assert config.variables(tables) == {"gds": "build/gds"}


@pytest.mark.parametrize("entry, message", [
    ('figure = "gain"\nmin = 1', "not BENCH.NAME"),
    ('figure = "ac.gain_db"', "neither min nor max"),
    ('figure = "ac.gain_db"\nmin = "high"', "row gain cannot be read"),
    ("min = 1", "row gain cannot be read"),
])
def test_garbled_row_fails(tmp_path, entry, message):
    write(tmp_path, "own.toml", f'[[spec]]\nname = "gain"\n{entry}\n')
    with pytest.raises(config.ConfigError, match=message):
        config.rows(config.load("own.toml", tmp_path))


def test_unknown_process_fails(tmp_path):
    write(tmp_path, "own.toml", '[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1\ntemp = 27\n')
    with pytest.raises(config.ConfigError, match="unknown process 'nokit'"):
        config.corners(config.load("own.toml", tmp_path))


def test_a_values_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(b"row,where,value\n\xff\xfe\x00\x81\n")
    with pytest.raises(config.ConfigError, match="cannot be read as a table"):
        config.read_values(path)
