"""Thadl cells of the routed block"""

import argparse
import subprocess
import sys
from pathlib import Path

from thadl.block import BlockError, read

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DUMP = Path(__file__).resolve().parent / "database.py"


class CountError(Exception):
    pass


def parse(text):
    """Instances and total count from the dump of database.py."""
    instances, total, ended = [], None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise CountError(f"dump line {number} follows its end: {line!r}")
        if words[:1] == ["instance"] and len(words) >= 3:
            supplies = {}
            for word in words[3:]:
                pin, equals, connected = word.partition("=")
                net, colon, type_ = connected.partition(":")
                if not equals or not pin or pin in supplies or (connected != "-" and not (colon and net and type_)):
                    raise CountError(f"dump line {number} is not understood: {line!r}")
                supplies[pin] = None if connected == "-" else (net, type_)
            instances.append((words[1], words[2], supplies))
        elif words[:1] == ["total"] and len(words) == 2 and words[1].isdigit() and total is None:
            total = int(words[1])
        elif words == ["end"]:
            ended = True
        else:
            raise CountError(f"dump line {number} is not understood: {line!r}")
    if not ended or total is None:
        raise CountError("the dump has no end, so the database was not read in full")
    return instances, total


def faults(instances, expected):
    """Every count that differs from the generator's and every supply pin off its net."""
    found = []
    counts = {}
    for _, cell, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1

    # compare counts with the generator
    for cell in sorted(set(counts) | set(expected)):
        if counts.get(cell, 0) != expected.get(cell, 0):
            found.append(f"{cell}: {counts.get(cell, 0)} in the database, {expected.get(cell, 0)} in the netlist")

    # check the supply pins
    for name, cell, supplies in instances:
        for pin, type_ in SUPPLIES.items():
            if pin not in supplies:
                found.append(f"{name} ({cell}): no {pin} pin")
            elif supplies[pin] != (pin, type_):
                connected = "nothing" if supplies[pin] is None else ":".join(supplies[pin])
                found.append(f"{name} ({cell}): {pin} is connected to {connected}, not {pin}:{type_}")
        for pin in sorted(set(supplies) - set(SUPPLIES)):
            found.append(f"{name} ({cell}): supply pin {pin} is not VDD or VSS")
    return found


def dump(database, openroad="openroad"):
    if not Path(database).is_file():
        raise CountError(f"no database at {database}")
    command = [openroad, "-python", "-no_init", "-no_splash", "-exit", str(DUMP), str(database)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise CountError(f"{openroad} is not installed") from None
    if result.returncode != 0:
        raise CountError(f"{openroad} failed on {database} (exit {result.returncode}): {result.stderr.strip()[-400:]}")

    # drop the banner that openroad prints before the script runs
    banner, begin, text = ("\n" + result.stdout).partition("\nbegin\n")
    if not begin:
        raise CountError(f"{openroad} printed no dump for {database}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thadl.block.final")
    parser.add_argument("config", help="block description (block/block.toml)")
    parser.add_argument("database", help="final database of the flow (6_final.odb)")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    try:
        expected = read(args.config).thadl_counts()
        print(f"cell count: reading {args.database}", flush=True)
        instances, total = parse(dump(args.database, args.openroad))
    except (BlockError, CountError) as error:
        print(f"cell count: FAIL: {error}", file=sys.stderr)
        return 1

    # report counts and faults
    found = faults(instances, expected)
    print(f"cell count: {total} instances in the database, {len(instances)} of thadl cells")
    for cell, number in expected.items():
        print(f"cell count: {cell}: {sum(1 for _, name, _ in instances if name == cell)} of {number}")
    for fault in found:
        print(f"cell count: FAIL: {fault}", file=sys.stderr)
    if found:
        return 1
    print("cell count: every thadl cell is in place, with VDD and VSS connected")
    return 0


if __name__ == "__main__":
    sys.exit(main())
