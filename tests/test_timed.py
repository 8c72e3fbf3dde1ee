import re
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "timed.py"

# a child that burns its own CPU to a count of seconds, then exits with a code
BURN = "import sys, time\nwhile time.process_time() < {seconds}: pass\nsys.exit({code})"


def timed(*command):
    done = subprocess.run([sys.executable, str(SCRIPT), "run", *command], capture_output=True, text=True)
    match = re.search(r"^run: (\d+) s wall, (\d+) CPU s with children, exit (\d+)$", done.stdout, re.MULTILINE)
    return done, match


def test_cpu_of_a_busy_child():
    done, match = timed(sys.executable, "-c", BURN.format(seconds=3.0, code=0))
    assert done.returncode == 0
    assert 3 <= int(match.group(2)) <= 4


def test_a_sleeping_child_costs_wall_time_not_cpu():
    done, match = timed("sleep", "2")
    assert int(match.group(1)) == 2
    assert int(match.group(2)) == 0


def test_grandchildren_count():
    inner = BURN.format(seconds=2.0, code=0)
    outer = f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {inner!r}])"
    done, match = timed(sys.executable, "-c", outer)
    assert 2 <= int(match.group(2)) <= 3


def test_exit_code_is_passed_on():
    done, match = timed(sys.executable, "-c", BURN.format(seconds=0.0, code=3))
    assert done.returncode == 3
    assert match.group(3) == "3"


def test_missing_command_fails():
    done, match = timed("/nonexistent/command")
    assert done.returncode != 0
    assert match is None
    assert "cannot run" in done.stderr


def test_no_command_fails():
    done = subprocess.run([sys.executable, str(SCRIPT), "run"], capture_output=True, text=True)
    assert done.returncode == 2
