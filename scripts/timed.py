#!/usr/bin/env python3
import os
import subprocess
import sys
import time


def run(command, label):
    """Run command and print its wall time and the CPU seconds of it and every child it waited for."""
    began = os.times()
    start = time.monotonic()
    try:
        code = subprocess.call(command)
    except OSError as error:
        print(f"{label}: cannot run {command[0]}: {error}", file=sys.stderr)
        return 127
    wall = time.monotonic() - start
    ended = os.times()
    cpu = (ended.children_user + ended.children_system) - (began.children_user + began.children_system)
    print(f"{label}: {wall:.0f} s wall, {cpu:.0f} CPU s with children, exit {code}")
    return code


def main(argv):
    if len(argv) < 3 or argv[1] == "--":
        print("usage: timed.py LABEL COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    return run(argv[2:], argv[1])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
