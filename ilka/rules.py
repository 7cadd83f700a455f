import dataclasses
import os
from pathlib import Path


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str

    @property
    def nm(self):
        return round(self.value * 1000)


# values in um, from the kit's Magic technology file and its periphery rules
SKY130A = [
    Rule("difftap.1", 0.15, "diffusion width"),
    Rule("difftap.3", 0.27, "diffusion spacing"),
    Rule("poly.1a", 0.15, "poly width (transistor length)"),
    Rule("poly.2", 0.21, "poly spacing"),
    Rule("poly.4", 0.075, "poly spacing to diffusion"),
    Rule("poly.7", 0.25, "diffusion extension beyond a gate"),
    Rule("poly.8", 0.13, "poly extension beyond a gate"),
    Rule("licon.1", 0.17, "contact size"),
    Rule("licon.2", 0.17, "contact spacing"),
    Rule("licon.5a", 0.04, "diffusion enclosure of a diffusion contact"),
    Rule("licon.5c", 0.06, "diffusion enclosure of a diffusion contact in one direction"),
    Rule("licon.8", 0.05, "poly enclosure of a poly contact"),
    Rule("licon.8a", 0.08, "poly enclosure of a poly contact in one direction"),
    Rule("licon.9", 0.235, "poly contact spacing to p-diffusion (with psdm.5a)"),
    Rule("licon.11", 0.05, "diffusion contact to standard-cell gate"),
    Rule("licon.14", 0.19, "poly contact spacing to diffusion"),
    Rule("li.1", 0.17, "local interconnect width"),
    Rule("li.3", 0.17, "local interconnect spacing"),
    Rule("li.5", 0.08, "local interconnect enclosure of a contact in one direction"),
    Rule("li.6", 0.0561, "local interconnect area (um2)"),
    Rule("mcon.1", 0.17, "mcon size"),
    Rule("mcon.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "metal1 width"),
    Rule("m1.2", 0.14, "metal1 spacing"),
    Rule("m1.4", 0.03, "metal1 enclosure of mcon"),
    Rule("m1.5", 0.06, "metal1 enclosure of mcon in one direction"),
    Rule("m1.6", 0.083, "metal1 area (um2)"),
    Rule("nwell.1", 0.84, "n-well width"),
    Rule("difftap.8", 0.18, "n-well enclosure of p-diffusion"),
    Rule("difftap.9", 0.34, "n-diffusion spacing to n-well"),
    Rule("hvtp.1", 0.38, "hvtp width"),
    Rule("hvtp.2", 0.38, "hvtp spacing"),
    Rule("hvtp.4", 0.18, "hvtp spacing to a pfet_01v8 gate"),
]

KITS = {"sky130A": SKY130A}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def table(kit="sky130A"):
    """{rule name: Rule} for a kit that is installed under PDK_ROOT."""
    if kit not in KITS:
        raise KitError(f"no rule table for kit {kit}; the tables are {', '.join(KITS)}")
    if not (pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.tech").is_file():
        raise KitError(f"kit {kit} is not installed under {pdk_root()}")
    return {rule.name: rule for rule in KITS[kit]}
