"""Stage timer"""

import os
import resource
import sys
import time
from contextlib import contextmanager


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def stage(name, stream=sys.stdout):
    """Print a stage's CPU and wall minutes when it ends."""
    wall, cpu = time.monotonic(), cpu_seconds()
    print(f"[stage] {name}: started", file=stream, flush=True)
    try:
        yield
    finally:
        print(f"[stage] {name}: {(cpu_seconds() - cpu) / 60:.2f} CPU min, "
              f"{(time.monotonic() - wall) / 60:.2f} wall min", file=stream, flush=True)


if __name__ == "__main__":
    # time a shell command as one stage: python -m thadl.stage NAME -- COMMAND...
    name, command = sys.argv[1], sys.argv[3:]
    with stage(name):
        code = os.spawnvp(os.P_WAIT, command[0], command)
    sys.exit(code)
