import math
from pathlib import Path

import pytest

from cpu_report import CostReport, table

pytest_plugins = ["pytester"]

BURN = """\
import subprocess
import sys


def test_burn():
    # 0.3 CPU-s in a child process
    subprocess.run([sys.executable, "-c", "import time\\nend = time.process_time() + 0.3\\n"
                    "while time.process_time() < end: pass"], check=True)
"""


def names(text):
    return [line.split()[0] for line in text.splitlines()[1:]]


def rows(path):
    lines = path.read_text().splitlines()[1:]
    return {line.split()[0]: [float(value) for value in line.split()[1:]] for line in lines}


@pytest.mark.parametrize("costs", [
    {"a.py": (1.0, 5.0), "b.py": (9.0, 2.0)},
    {"b.py": (9.0, 2.0), "a.py": (1.0, 5.0)},
])
def test_files_go_by_cpu_seconds_largest_first(costs):
    assert names(table(costs)) == ["a.py", "b.py", "total"]


@pytest.mark.parametrize("costs", [
    {"a.py": (1.0, 2.0), "b.py": (3.0, 2.0)},
    {"b.py": (3.0, 2.0), "a.py": (1.0, 2.0)},
])
def test_equal_cpu_seconds_go_by_wall_seconds(costs):
    assert names(table(costs)) == ["b.py", "a.py", "total"]


def test_total_is_the_sum_of_the_files():
    text = table({"a.py": (1.0, 2.0), "b.py": (0.5, 0.5)})
    assert text.splitlines()[-1].split() == ["total", "1.5", "2.5"]
    assert text.splitlines()[0].split() == ["file", "wall", "s", "CPU", "s"]


@pytest.mark.parametrize("cost", [
    (-0.001, 1.0), (1.0, -0.001), (math.nan, 1.0), (1.0, math.inf), ("1", 1.0), (True, 1.0), (1.0,), None,
])
def test_a_garbled_cost_is_refused(cost):
    with pytest.raises(ValueError, match="no pair of wall and CPU seconds"):
        table({"a.py": (1.0, 1.0), "b.py": cost})


def test_zero_seconds_are_a_cost():
    assert names(table({"a.py": (0.0, 0.0)})) == ["a.py", "total"]


def test_no_file_at_all_is_refused():
    with pytest.raises(ValueError, match="no test file has a cost"):
        table({})


def test_a_session_prints_and_writes_the_table_with_the_cpu_of_children(pytester, tmp_path):
    pytester.makepyfile(test_burn=BURN, test_quick="def test_quick():\n    pass\n")
    path = tmp_path / "build" / "pytest-cpu.txt"
    result = pytester.runpytest(plugins=[CostReport(path)])
    assert result.ret == 0
    result.stdout.fnmatch_lines(["*wall and CPU seconds by test file*", "file*wall s*CPU s",
                                 "test_burn.py *", "test_quick.py *", "total *"])
    found = rows(path)
    assert 0.3 <= found["test_burn.py"][1] < 0.6
    assert found["test_quick.py"][1] < 0.3


def test_the_costs_reach_the_controller_from_two_workers(pytester, tmp_path):
    path = tmp_path / "pytest-cpu.txt"
    pytester.makeconftest(f"""
import sys

sys.path.insert(0, {str(Path(__file__).resolve().parent)!r})
from cpu_report import CostReport


def pytest_configure(config):
    config.pluginmanager.register(CostReport({str(path)!r}), "cpu_report")
""")
    pytester.makepyfile(test_burn=BURN, test_quick="def test_quick():\n    pass\n")
    result = pytester.runpytest("-n", "2")
    assert result.ret == 0
    result.stdout.fnmatch_lines(["*2 passed*"])
    found = rows(path)
    assert set(found) == {"test_burn.py", "test_quick.py", "total"}
    assert 0.3 <= found["test_burn.py"][1] < 0.6


def test_a_phase_without_a_cost_fails_the_session_and_removes_the_old_table(pytester, tmp_path):
    pytester.makeconftest("""
import pytest

@pytest.hookimpl(hookwrapper=True, tryfirst=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    if call.when == "call":
        del outcome.get_result().cost
""")
    pytester.makepyfile(test_quick="def test_quick():\n    pass\n")
    path = tmp_path / "pytest-cpu.txt"
    path.write_text("a table of an earlier session\n")
    result = pytester.runpytest(plugins=[CostReport(path)])
    assert result.ret == pytest.ExitCode.TESTS_FAILED
    result.stdout.fnmatch_lines(["test phases without a cost (1): test_quick.py::test_quick (call)", "*1 passed*"])
    assert not path.exists()
