import subprocess
import sys
from pathlib import Path

import pytest

from treslice.verdict import judge

ROOT = Path(__file__).resolve().parent.parent


def verdict(*command):
    return subprocess.run(
        [sys.executable, "-m", "treslice.verdict", *command],
        cwd=ROOT,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )


def shell(script):
    return verdict("sh", "-c", script)


def test_missing_command():
    result = verdict("treslice-no-such-command")
    assert result.returncode == 1
    assert "command not found" in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize(
    "script",
    [
        "printf 'drawn ok\\nSIGNOFF PASS\\n'",
        "printf 'drawn ok\\nSIGNOFF OPEN\\n'",
        "printf 'SIGNOFF OPEN\\n\\n  \\n'",
    ],
)
def test_verdict_passes(script):
    result = shell(script)
    assert result.returncode == 0, result.stderr
    assert "SIGNOFF" in result.stdout


@pytest.mark.parametrize(
    "script, reason",
    [
        ("printf 'SIGNOFF FAIL\\n'; exit 1", "exit code 1"),
        ("printf 'SIGNOFF OPEN\\n'; exit 1", "exit code 1"),
        ("printf 'SIGNOFF ERROR\\n'; exit 2", "exit code 2"),
        ("printf 'SIGNOFF PAS\\n'", "not a verdict"),
        ("printf 'SIGNOFF OPEN extra\\n'", "not a verdict"),
        ("printf 'checks\\nSIGNOFF PA'", "not a verdict"),
        ("printf 'SIGNOFF PARTIAL\\n'", "not a verdict"),
        ("true", "no output"),
        ("printf '\\n\\n'", "no output"),
        ("printf 'SIGNOFF PASS\\n'; kill -9 $$", "killed by signal 9"),
    ],
)
def test_verdict_fails(script, reason):
    result = shell(script)
    assert result.returncode == 1
    assert reason in result.stderr


def test_signoff_last_line_with_the_design_name_passes():
    line = "SIGNOFF OPEN treslice (not signed off): 2 passed; open: drc"
    result = verdict("sh", "-c", f"printf '%s\\n' '{line}'", "signoff/treslice.toml")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("line", [
    "SIGNOFF OPEN nokit (not signed off): 2 passed",
    "SIGNOFF PARTIAL treslice (not signed off): 1 passed",
    "SIGNOFF OPEN treslice(not signed off)",
    "SIGNOFF OPENtreslice",
])
def test_wrong_design_or_verdict_fails(line):
    result = verdict("sh", "-c", f"printf '%s\\n' '{line}'", "signoff/treslice.toml")
    assert result.returncode == 1
    assert "not a verdict" in result.stderr


def test_judge():
    assert judge(0, "SIGNOFF PASS") is None
    assert judge(0, "SIGNOFF OPEN") is None
    assert judge(1, "SIGNOFF FAIL") == "exit code 1"
    assert judge(0, "SIGNOFF PASS ") is not None
    assert judge(0, None) == "no output"
    assert judge(0, "SIGNOFF PASS treslice (signed off)", "treslice") is None
    assert judge(0, "SIGNOFF PASS treslice", "treslice") is None
    assert judge(0, "SIGNOFF PASS other", "treslice") is not None
