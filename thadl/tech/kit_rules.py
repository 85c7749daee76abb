"""Rule table against the kit's DRC values"""

import json
import math
import os
from pathlib import Path

from thadl.tech import AREA_RULES, HERE, TechError, load_rules

KIT_FILE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                "sg13g2_tech_default.json")

# in nm for lengths and nm2 for areas
TOLERANCE = 0.001


def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root) / KIT_FILE


def kit_key(rule):
    """The kit spells rule Gat.a as Gat_a."""
    return rule.replace(".", "_")


def unique_keys(pairs):
    # json keeps the last of two equal keys without a word, so a doubled rule is refused
    keys = [key for key, _ in pairs]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise TechError(f"keys given twice: {', '.join(doubled)}")
    return dict(pairs)


def read_kit(path):
    """The kit's drc_rules table, in um and um2."""
    try:
        data = json.loads(Path(path).read_text(), object_pairs_hook=unique_keys)
    except (OSError, ValueError, TechError) as error:
        raise TechError(f"kit rule file {path}: {error}") from error
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise TechError(f"kit rule file {path} has no drc_rules table")
    return rules


def kit_disagreements(kit_path=None, table_path=HERE / "rules.toml"):
    """(rule, table value, kit value) for each rule of the table that the kit gives otherwise.

    Both values are in nm, or nm2 for an area rule, as load_rules gives them.
    """
    path = kit_path or kit_file()
    kit = read_kit(path)
    table = load_rules(table_path)
    disagreements = []
    for rule, value in table.items():
        key = kit_key(rule)
        if key not in kit:
            raise TechError(f"rule {rule} ({key}) is missing from kit rule file {path}")

        # refuse anything but a finite number
        raw = kit[key]
        if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
            raise TechError(f"rule {rule} ({key}) in kit rule file {path} is not a number: {raw!r}")

        # compare in table units
        kit_value = raw * (1e6 if rule in AREA_RULES else 1e3)
        if abs(kit_value - value) > TOLERANCE:
            disagreements.append((rule, value, kit_value))
    return disagreements
