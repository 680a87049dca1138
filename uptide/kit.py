import os
from pathlib import Path

KIT = "ihp-sg13g2"
KNOWN_KITS = (KIT,)


class KitError(Exception):
    pass


def kit_root(kit=KIT):
    if kit not in KNOWN_KITS:
        raise KitError(f"unknown kit '{kit}': uptide is drawn for {KIT} only")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise KitError(f"kit '{kit}' not found at {root} (set PDK_ROOT)")
    return root


def stdcell_dir(kit=KIT):
    return kit_root(kit) / "libs.ref" / "sg13g2_stdcell"


def stdcell_gds(kit=KIT):
    return stdcell_dir(kit) / "gds" / "sg13g2_stdcell.gds"


def stdcell_libs(kit=KIT):
    return sorted((stdcell_dir(kit) / "lib").glob("sg13g2_stdcell_*.lib"))


def klayout_tech(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech"


def rule_table(kit=KIT):
    return klayout_tech(kit) / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def layer_map(kit=KIT):
    return klayout_tech(kit) / "sg13g2.lyp"
