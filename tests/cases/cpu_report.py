"""Wall and CPU seconds of each test file, summed over the phases of its tests."""

import math
from pathlib import Path
import resource
import time

import pytest


def now():
    """(wall seconds, CPU seconds of this process and of its waited-for children)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return time.perf_counter(), cpu


def table(costs):
    """Text of {file: (wall, cpu)}, by CPU seconds and then wall seconds, largest first."""
    if not costs:
        raise ValueError("no test file has a cost")
    for name, cost in costs.items():
        if (not isinstance(cost, (tuple, list)) or len(cost) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in cost)
                or not all(math.isfinite(value) and value >= 0 for value in cost)):
            raise ValueError(f"{name}: {cost!r} is no pair of wall and CPU seconds")
    rows = sorted(costs.items(), key=lambda item: (-item[1][1], -item[1][0], item[0]))
    width = max(len("total"), *(len(name) for name in costs))
    lines = [f"{'file':<{width}}  {'wall s':>8}  {'CPU s':>8}"]
    lines += [f"{name:<{width}}  {wall:8.1f}  {cpu:8.1f}" for name, (wall, cpu) in rows]
    wall = sum(cost[0] for cost in costs.values())
    cpu = sum(cost[1] for cost in costs.values())
    lines.append(f"{'total':<{width}}  {wall:8.1f}  {cpu:8.1f}")
    return "\n".join(lines) + "\n"


class CostReport:
    """A pytest plugin that sums the cost of every test phase by file."""

    def __init__(self, path):
        self.path = Path(path)
        self.mark = None
        self.costs = {}
        self.missing = []
        self.text = None

    def pytest_runtest_logstart(self):
        self.mark = now()

    @pytest.hookimpl(wrapper=True)
    def pytest_runtest_makereport(self):
        report = yield
        current = now()
        # an attribute of the report, which pytest-xdist carries from a worker to the controller
        report.cost = [current[0] - self.mark[0], current[1] - self.mark[1]]
        self.mark = current
        return report

    def pytest_runtest_logreport(self, report):
        name = report.nodeid.split("::")[0]
        cost = getattr(report, "cost", None)
        if cost is None:
            self.missing.append(f"{report.nodeid} ({report.when})")
            return
        wall, cpu = self.costs.get(name, (0.0, 0.0))
        self.costs[name] = (wall + cost[0], cpu + cost[1])

    @pytest.hookimpl(trylast=True)
    def pytest_sessionfinish(self, session):
        # the controller writes the table, from the figures that the workers pass on
        if hasattr(session.config, "workerinput") or not (self.costs or self.missing):
            return
        if self.missing:
            self.text = f"test phases without a cost ({len(self.missing)}): {', '.join(self.missing[:5])}\n"
            session.exitstatus = pytest.ExitCode.TESTS_FAILED
            self.path.unlink(missing_ok=True)
            return
        self.text = table(self.costs)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text(self.text)

    def pytest_terminal_summary(self, terminalreporter):
        if self.text is not None:
            terminalreporter.section("wall and CPU seconds by test file")
            terminalreporter.write(self.text)
