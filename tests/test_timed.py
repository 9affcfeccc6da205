import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMED = ROOT / ".ci" / "timed"

# CPU-burning loop
BURN = "import time\nt = time.process_time()\nwhile time.process_time() - t < {seconds}: pass\n"


def timed(tmp_path, *command):
    times = tmp_path / "times.txt"
    env = dict(os.environ, TIMES_FILE=str(times))
    result = subprocess.run(["bash", str(TIMED), *command], capture_output=True, text=True,
                            env=env, timeout=60)
    rows = [line.split("\t") for line in times.read_text().splitlines()] if times.exists() else []
    return result, rows


# wall and CPU time

def test_cpu_of_a_busy_command(tmp_path):
    # 0.6 s of CPU in one process, so wall and CPU both at least 0.6 s
    result, rows = timed(tmp_path, "burn", sys.executable, "-c", BURN.format(seconds=0.6))
    assert result.returncode == 0, result.stderr
    [(name, wall, cpu, user, system, status)] = rows
    assert name == "burn" and status == "0"
    assert 0.6 <= float(cpu) < 1.5
    assert float(wall) >= 0.6
    assert float(cpu) == pytest.approx(float(user) + float(system), abs=0.011)
    assert "time: burn: wall" in result.stdout


def test_cpu_of_a_sleeping_command_is_small(tmp_path):
    result, rows = timed(tmp_path, "sleep", "sleep", "0.4")
    [(name, wall, cpu, *_)] = rows
    assert float(wall) >= 0.4
    assert float(cpu) < 0.2


def test_children_of_the_command_are_counted(tmp_path):
    # two children of 0.4 s each, run side by side and waited for: 0.8 s of CPU
    script = (f"{sys.executable} -c '{BURN.format(seconds=0.4)}' & "
              f"{sys.executable} -c '{BURN.format(seconds=0.4)}' & wait")
    result, rows = timed(tmp_path, "children", "bash", "-c", script)
    assert result.returncode == 0, result.stderr
    assert float(rows[0][2]) >= 0.8


# exit status and errors

@pytest.mark.parametrize("status", [1, 3])
def test_exit_status_is_the_command_s(tmp_path, status):
    result, rows = timed(tmp_path, "fails", "bash", "-c", f"exit {status}")
    assert result.returncode == status
    assert rows[0][5] == str(status)


def test_missing_command_fails(tmp_path):
    result, rows = timed(tmp_path, "missing", "no-such-command-here")
    assert result.returncode == 127
    assert rows[0][5] == "127"


def test_no_command_fails(tmp_path):
    result, rows = timed(tmp_path, "nothing")
    assert result.returncode == 2
    assert rows == []
    assert "usage" in result.stderr


def test_command_s_stderr_is_passed_on(tmp_path):
    result, _ = timed(tmp_path, "talks", "bash", "-c", "echo said >&2")
    assert "said" in result.stderr
