import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

import kusp  # noqa: E402


@pytest.fixture
def kit():
    return kusp.kit.Kit()


# CPU SECONDS OF EACH TEST
# The README's budget table takes every test over 20 CPU seconds from this summary: the test's
# own CPU and that of the processes it waited for (ngspice, klayout, signoff), user and system.
# It holds only while tests run one at a time, as make test runs them.
CPU_SHOWN = 20.0
_cpu = {}


def _cpu_now():
    import resource

    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    start = _cpu_now()
    yield
    _cpu[item.nodeid] = _cpu_now() - start


def pytest_terminal_summary(terminalreporter):
    shown = sorted(((seconds, name) for name, seconds in _cpu.items() if seconds > CPU_SHOWN), reverse=True)
    terminalreporter.write_sep("=", f"tests over {CPU_SHOWN:g} CPU seconds (own and waited-for children)")
    for seconds, name in shown:
        terminalreporter.write_line(f"{seconds:8.1f}  {name}")
    terminalreporter.write_line(f"{sum(_cpu.values()):8.1f}  all {len(_cpu)} tests")
