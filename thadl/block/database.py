"""Thadl instances of a database, for openroad -python"""

import sys

import odb

SUPPLY_TYPES = ("POWER", "GROUND")


def main(path):
    database = odb.read_db(odb.dbDatabase.create(), path)
    block = database.getChip().getBlock()
    instances = block.getInsts()

    print("begin")

    # list each thadl instance with its supply pins
    for instance in instances:
        master = instance.getMaster().getName()
        if not master.startswith("thadl_"):
            continue
        supplies = []
        for iterm in instance.getITerms():
            mterm = iterm.getMTerm()
            if mterm.getSigType() not in SUPPLY_TYPES:
                continue
            net = iterm.getNet()
            connected = f"{net.getName()}:{net.getSigType()}" if net else "-"
            supplies.append(f"{mterm.getName()}={connected}")
        print("instance", instance.getName(), master, *supplies)

    print("total", len(instances))
    print("end")


if __name__ == "__main__":
    main(sys.argv[1])
