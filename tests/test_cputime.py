import os
import subprocess
import sys

import pytest

from kusp import cputime

ROOT = "/tmp/clone"


def line(cpu_user, cpu_system, folder):
    return f"{cpu_user} {cpu_system} 1.00 {ROOT}/{folder} -b deck.sp"


def test_spec_folders_give_bench_and_corner():
    assert cputime.kind(f"{ROOT}/build/signoff/mixer/spec/offset/ss_hot_sample_7", ROOT) == ("spec", "offset samples", "ss_hot")
    assert cputime.kind(f"{ROOT}/build/signoff/mixer/spec/supply/ff_cold_vdd_1.2", ROOT) == ("spec", "supply", "ff_cold")
    assert cputime.kind(f"{ROOT}/build/signoff/mixer/spec/twotone/tt/mw_off", ROOT) == ("spec", "twotone", "tt")
    assert cputime.kind(f"{ROOT}/build/signoff/mixer/faults/load_r_halved/run/spec/conv/tt", ROOT) == ("fault", "load_r_halved", "")
    assert cputime.kind(f"{ROOT}/build/sim/mixer/trim_dac/default/mos_tt/bias8_bleed4", ROOT) == ("kusp sim", "mixer trim_dac", "")


def test_spec_folder_without_a_ci_corner_fails():
    with pytest.raises(cputime.CpuLogError, match="no corner"):
        cputime.kind(f"{ROOT}/build/signoff/mixer/spec/conv/sf", ROOT)


def test_table_sums_user_and_system_per_bench_and_corner_in_either_order():
    lines = [
        line("10.00", "0.50", "build/signoff/mixer/spec/conv/tt"),
        line("20.00", "1.00", "build/signoff/mixer/spec/conv/ss_hot"),
        line("3.00", "0.25", "build/signoff/mixer/spec/conv/tt"),
    ]
    forward = cputime.table(lines, ROOT)
    backward = cputime.table(list(reversed(lines)), ROOT)
    assert forward == backward
    assert forward[("spec", "conv", "tt")] == [pytest.approx(13.75), 2]
    assert forward[("spec", "conv", "ss_hot")] == [pytest.approx(21.0), 1]


def test_garbled_or_empty_log_fails():
    with pytest.raises(cputime.CpuLogError, match="line 2"):
        cputime.table([line("1.0", "0.1", "build/sizing/a"), "1.0 x 2.0 /tmp"], ROOT)
    with pytest.raises(cputime.CpuLogError, match="no run"):
        cputime.table([], ROOT)


def test_missing_log_fails(tmp_path):
    assert cputime.main(["table", str(tmp_path / "absent.log"), ROOT]) == 2


def test_shim_logs_the_cpu_of_a_known_load_and_passes_the_exit_code(tmp_path):
    # A stand-in ngspice that spends about 0.6 s of CPU and exits with 3: the logged CPU must
    # lie within a factor of 2 of it, and the shim must return ngspice's code.
    real = tmp_path / "real"
    real.mkdir()
    busy = real / "ngspice"
    busy.write_text(f"#!/bin/sh\n\"{sys.executable}\" -c 'import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass'\nexit 3\n")
    busy.chmod(0o755)
    shim = cputime.write_shim(tmp_path / "shim")
    log = tmp_path / "cpu.log"
    env = dict(os.environ, PATH=f"{shim.parent}{os.pathsep}{real}{os.pathsep}{os.environ['PATH']}", NGSPICE_CPU_LOG=str(log))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env)
    assert done.returncode == 3
    user, system, wall, folder, *arguments = log.read_text().split()
    assert 0.5 < float(user) + float(system) < 1.2
    assert folder == str(tmp_path) and arguments == ["-b", "deck.sp"]


def test_shim_without_another_ngspice_fails(tmp_path):
    shim = cputime.write_shim(tmp_path / "shim")
    env = dict(os.environ, PATH=f"{shim.parent}{os.pathsep}/usr/bin{os.pathsep}/bin", NGSPICE_CPU_LOG=str(tmp_path / "cpu.log"))
    done = subprocess.run([str(shim), "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 2 and "no ngspice" in done.stderr


def test_shim_without_a_log_fails(tmp_path):
    shim = cputime.write_shim(tmp_path / "shim")
    env = {key: value for key, value in os.environ.items() if key != "NGSPICE_CPU_LOG"}
    done = subprocess.run([str(shim), "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 2 and "NGSPICE_CPU_LOG" in done.stderr
