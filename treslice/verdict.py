import os
import re
import shlex
import subprocess
import sys
from pathlib import Path


def judge(exit_code, last_line, design=None):
    """Return None when the run is accepted, otherwise the reason it is not.

    signoff ends with "SIGNOFF OPEN treslice (not signed off): ..."; the
    verdict may stand alone or be followed by the design's name, and by
    signoff's own words in parentheses after that.
    """
    if exit_code < 0:
        return f"killed by signal {-exit_code}"
    if exit_code != 0:
        return f"exit code {exit_code}"
    if not last_line:
        return "no output"
    tail = rf"(?: {re.escape(design)}(?: \(.*)?)?" if design else ""
    if not re.fullmatch(rf"SIGNOFF (?:PASS|OPEN){tail}", last_line):
        return f"last line {last_line!r} is not a verdict"
    return None


def run(command):
    process = subprocess.Popen(command, stdout=subprocess.PIPE)
    last_line = None
    pending = b""

    # copy chunks as they arrive so progress without a newline still shows
    while chunk := os.read(process.stdout.fileno(), 65536):
        sys.stdout.buffer.write(chunk)
        sys.stdout.buffer.flush()
        *lines, pending = (pending + chunk).split(b"\n")
        for line in lines:
            if line.strip():
                last_line = line
    if pending.strip():
        last_line = pending

    process.stdout.close()
    exit_code = process.wait()
    if last_line is not None:
        last_line = last_line.decode("utf-8", "replace").rstrip("\r")
    return exit_code, last_line


def main(arguments):
    if not arguments:
        print("usage: python -m treslice.verdict CMD [ARGS...]", file=sys.stderr)
        return 1
    name = shlex.join(arguments)

    try:
        exit_code, last_line = run(arguments)
    except FileNotFoundError:
        reason = "command not found"
    except OSError as error:
        reason = f"cannot run: {error.strerror}"
    else:
        designs = [Path(argument).stem for argument in arguments if argument.endswith(".toml")]
        reason = judge(exit_code, last_line, designs[0] if designs else None)
        if reason and exit_code != 0 and last_line:
            reason += f", last line {last_line!r}"

    if reason:
        print(f"verdict: {name}: {reason}, so this run fails", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
