# ============================================================================
# kit.py : IHP SG13G2 layer map and PCell loading
# ============================================================================

import os
import re
import sys

KLAYOUT_TECH = "ihp-sg13g2/libs.tech/klayout"


def kit_root():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KLAYOUT_TECH)


def layer_map():
    """Layer name and purpose (such as 'Metal1.pin') to (layer, datatype), from the kit's .lyp."""
    path = os.path.join(kit_root(), "tech", "sg13g2.lyp")
    with open(path) as handle:
        text = handle.read()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if "Metal1.drawing" not in layers:
        raise RuntimeError(f"no Metal1 in the kit's layer map {path}")
    return layers


def load_pcells():
    """Registers the SG13_dev PCell library in a plain Python run (klayout -zz does it itself)."""
    import klayout.db as db

    if db.Library.library_by_name("SG13_dev") is not None:
        return
    root = kit_root()
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        path = os.path.join(root, folder)
        if path not in sys.path:
            sys.path.append(path)
    if "sg13g2" in db.Technology.technology_names():
        technology = db.Technology.technology_by_name("sg13g2")
    else:
        technology = db.Technology.create_technology("sg13g2")
    technology.load(os.path.join(root, "tech", "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not load")
