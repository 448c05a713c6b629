# ==============================================================================
# header.py   model header of the typical die at 27 C
# ==============================================================================
"""The trim is found at the typical corner and 27 C and then held at every
corner, so each run also simulates its own die at typical conditions."""

import pathlib
import re
import tomllib

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "phase_shifter.limits.toml"

# Corner library sections of each kind, with the typical one first
SECTIONS = {
    "MOSlv": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "MOShv": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "RES": ("res_typ", "res_wcs", "res_bcs"),
    "CAP": ("cap_typ", "cap_wcs", "cap_bcs"),
    "HBT": ("hbt_typ", "hbt_wcs", "hbt_bcs"),
    "DIO": ("dio_tt", "dio_ss", "dio_ff"),
}


class HeaderError(ValueError):
    pass


def typical_corner(limits=LIMITS):
    corners = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    found = [corner for corner in corners if corner["name"] == "typical"]
    if len(found) != 1:
        raise HeaderError(f"{limits}: exactly one corner named typical wanted")
    return found[0]


def typical_header(text, corner=None):
    """The header with its corner libraries, temperature and supplies moved to
    the typical corner. Mismatch sections and the seed stay as they are."""
    corner = corner or typical_corner()
    changed = {"lib": 0, "temp": 0, "vdd": 0}
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)(\.lib\s+\S*corner(\w+)\.lib\s+)(\w+?)(_mismatch)?\s*$", line)
        if match:
            kind, section = match[2], match[3].lower()
            if kind not in SECTIONS or section not in SECTIONS[kind]:
                raise HeaderError(f"unknown corner library line: {line}")
            line = f"{match[1]}{SECTIONS[kind][0]}{match[4] or ''}"
            changed["lib"] += 1
        elif re.match(r"(?i)\.temp\s", line):
            line = f".temp {corner['temp']}"
            changed["temp"] += 1
        elif re.match(r"(?i)\.param\s+vdd\s*=", line):
            line = f".param vdd={corner['vdd']}"
            changed["vdd"] += 1
        else:
            for name, value in corner.get("params", {}).items():
                if re.match(rf"(?i)\.param\s+{name}\s*=", line):
                    line = f".param {name}={value}"
        lines.append(line)
    if changed["lib"] < 5 or changed["temp"] != 1 or changed["vdd"] != 1:
        raise HeaderError(f"header is missing corner libraries, .temp or vdd: {changed}")
    return "\n".join(lines) + "\n"
