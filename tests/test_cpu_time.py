import json
import os

import pytest

from doc import cpu_time


def step(folder, name, start, end, text=""):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text(text)
    os.utime(command, (start, start))
    os.utime(log, (end, end))


@pytest.fixture
def build(tmp_path):
    spec = tmp_path / "musth" / "spec"
    step(spec / "hold" / "tt", "run", 1000, 1030)
    step(spec / "hold" / "tt", "post", 1030, 1032)
    step(spec / "hold" / "ss_cold", "run", 1000, 1090)
    step(spec / "trim" / "tt", "command", 1000, 1100, "trim output\ncpu_s = 42.5\n")
    step(tmp_path / "musth" / "faults" / "msb" / "run" / "spec" / "trimrange" / "tt", "run", 5, 25)
    (tmp_path / "musth" / "report.json").write_text(json.dumps(
        {"checks": {"drc": {"seconds": 6.0}, "lvs": {"seconds": 3.0}, "spec": {"seconds": 500.0}}}))
    (tmp_path / "musth.sim.hold" / "spec" / "hold" / "tt").mkdir(parents=True)
    return tmp_path


def test_runs_add_up_by_bench(build):
    times = cpu_time.bench_times(build)
    assert times[("musth", "hold")] == (2, pytest.approx(122.0))
    assert times[("musth", "faults")] == (1, pytest.approx(20.0))
    assert times[("musth", "layout checks")] == (1, pytest.approx(9.0))
    assert all(configuration == "musth" for configuration, _ in times)


def test_printed_cpu_time_stands_for_the_command(build):
    assert cpu_time.bench_times(build)[("musth", "trim")] == (1, pytest.approx(42.5))


def test_table_puts_the_largest_first_and_totals(build):
    lines = cpu_time.markdown(cpu_time.bench_times(build)).splitlines()
    assert lines[2] == "| musth | hold | 2 | 2.0 |"
    assert lines[-1] == "| all | | 5 | 3.2 |"


def test_unfinished_step_fails(build):
    (build / "musth" / "spec" / "hold" / "tt" / "run.log").unlink()
    assert cpu_time.main([str(build)]) == 1


def test_log_older_than_its_command_fails(build):
    step(build / "musth" / "spec" / "hold" / "ff_hot", "run", 2000, 1990)
    with pytest.raises(cpu_time.TimeError):
        cpu_time.bench_times(build)


def test_garbled_cpu_line_fails(build):
    (build / "musth" / "spec" / "trim" / "tt" / "command.log").write_text("cpu_s = fast\n")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.bench_times(build)


def test_garbled_report_fails(build):
    (build / "musth" / "report.json").write_text("{not json")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.bench_times(build)


def test_missing_build_fails(tmp_path):
    assert cpu_time.main([str(tmp_path / "absent")]) == 1
    assert cpu_time.main([str(tmp_path)]) == 1
