"""Proving block netlist writer"""

import argparse
import sys
from pathlib import Path

from thadl.block import BlockError, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thadl.block")
    parser.add_argument("config", help="block description (block/block.toml)")
    parser.add_argument("--out", required=True, help="structural Verilog to write")
    args = parser.parse_args(argv)

    try:
        block = read(args.config)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    # write the netlist
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(block.verilog(args.config))
    instances = block.instances()
    print(f"block: {len(instances)} instances, {len(block.ports())} ports, written to {out}")
    for cell, number in block.thadl_counts().items():
        print(f"block: {cell} x {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
