# ------------------------------------------------------------------
# tech.py    sky130 layers and design rules for drawing
# ------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from tallysar.errors import KitError
from tallysar.kit import kit_root

# Coordinates are drawn in integer nanometres on a 1 nm database unit.
DBU = 0.001

DECK  = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC = "libs.tech/magic/sky130A.tech"
MAP   = "libs.tech/klayout/tech/sky130A.map"


# ------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------
# name: (GDS layer, datatype, where the kit defines it)
LAYERS = {
    "nwell": (64, 20, ("deck", "nwell_wildcard")),
    "diff":  (65, 20, ("deck", "diff")),
    "tap":   (65, 44, ("deck", "tap")),
    "poly":  (66, 20, ("deck", "poly")),
    "licon": (66, 44, ("deck", "licon")),
    "npc":   (95, 20, ("deck", "npc")),
    "nsdm":  (93, 44, ("deck", "nsdm_wildcard")),
    "psdm":  (94, 20, ("deck", "psdm_wildcard")),
    "li":    (67, 20, ("deck", "li_wildcard")),
    "mcon":  (67, 44, ("deck", "mcon_wildcard")),
    "met1":  (68, 20, ("deck", "m1_wildcard")),
    "via":   (68, 44, ("deck", "via_wildcard")),
    "met2":  (69, 20, ("deck", "m2_wildcard")),
    "via2":  (69, 44, ("deck", "via2_wildcard")),
    "met3":  (70, 20, ("deck", "m3_wildcard")),
    "via3":  (70, 44, ("deck", "via3_wildcard")),
    "met4":  (71, 20, ("deck", "m4_wildcard")),
    "vpp":   (82, 64, ("deck", "vpp")),
}

# Text and pin purposes of the routing layers, from the kit's layer map
LABEL_DATATYPE = 5
PIN_DATATYPE   = 16
MAP_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

# Layers that this project never draws
FORBIDDEN = ("vpp",)


def layer(name: str) -> tuple[int, int]:
    number, datatype, _ = LAYERS[name]
    return number, datatype


def label_layer(name: str) -> tuple[int, int]:
    return LAYERS[name][0], LABEL_DATATYPE


def pin_layer(name: str) -> tuple[int, int]:
    return LAYERS[name][0], PIN_DATATYPE


# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Rule:
    value: float                 # um, or um2 for areas
    source: tuple                # where the kit states it


# Sources: ("deck", rule id) reads the value stated in the KLayout deck's
# message; ("magic", rule tag, keyword, words) reads Magic's DRC statement
# that begins with keyword, names the tag and holds all the words.
RULES = {
    # wells and implants
    "nwell_width":              Rule(0.84,   ("deck", "nwell.1")),
    "nwell_space":              Rule(1.27,   ("deck", "nwell.2a")),
    "nwell_pdiff_enclosure":    Rule(0.18,   ("magic", "diff/tap.8", "surround", "*pdiff")),
    "nwell_ntap_enclosure":     Rule(0.18,   ("magic", "diff/tap.10", "surround", "*nsd ")),
    "nwell_ndiff_space":        Rule(0.34,   ("magic", "diff/tap.9", "spacing", "*ndiff")),
    "nwell_ptap_space":         Rule(0.13,   ("magic", "diff/tap.11", "spacing", "*psd ")),
    "implant_width":            Rule(0.38,   ("deck", "nsdm.2")),
    "implant_space":            Rule(0.38,   ("deck", "nsdm.1")),
    "psdm_width":               Rule(0.38,   ("deck", "psdm.2")),
    "psdm_space":               Rule(0.38,   ("deck", "psdm.1")),
    "implant_enclosure":        Rule(0.125,  ("magic-cif", "baseNSDM", "bloat-or allnactivetap")),
    "npc_width":                Rule(0.27,   ("deck", "npc.1")),
    "npc_space":                Rule(0.27,   ("deck", "npc.2")),
    "npc_polycon_enclosure":    Rule(0.10,   ("magic-cif", "NPC pc", "grow")),
    # diffusion and tap
    "diff_width":               Rule(0.15,   ("deck", "difftap.1_a")),
    "tap_width":                Rule(0.15,   ("deck", "difftap.1_c")),
    "diff_space":               Rule(0.27,   ("deck", "difftap.3")),
    "gate_width":               Rule(0.42,   ("magic", "diff/tap.2", "edge4way", "allfetsstd")),
    "tap_area":                 Rule(0.07011, ("magic", "nsd.10b", "area", "*nsd")),
    # poly
    "poly_width":               Rule(0.15,   ("deck", "poly.1a")),
    "poly_space":               Rule(0.21,   ("deck", "poly.2")),
    "poly_diff_space":          Rule(0.075,  ("magic", "poly.4", "spacing", "allpolynonfet")),
    "poly_tap_space":           Rule(0.055,  ("magic", "poly.5", "spacing", "*nsd")),
    "poly_endcap":              Rule(0.13,   ("magic", "poly.8", "overhang", "allfetsstd")),
    "diff_extension":           Rule(0.25,   ("magic", "poly.7", "overhang", "*ndiff,rndiff")),
    # licon
    "licon_size":               Rule(0.17,   ("deck", "licon.3")),
    "licon_space":              Rule(0.17,   ("deck", "licon.2")),
    "licon_diff_enclosure":     Rule(0.04,   ("magic", "licon.5a", "surround", "ndc/a")),
    "licon_diff_enclosure_end": Rule(0.06,   ("magic", "licon.5c", "surround", "ndc/a")),
    "licon_tap_enclosure_end":  Rule(0.12,   ("magic", "licon.7", "surround", "psc/a")),
    "licon_poly_enclosure":     Rule(0.05,   ("magic", "licon.8)", "surround", "pc/a")),
    "licon_poly_enclosure_end": Rule(0.08,   ("magic", "licon.8a", "surround", "pc/a")),
    "licon_gate_space":         Rule(0.055,  ("magic", "licon.11", "spacing", "ndc,pdc nfet")),
    "polycon_diff_space":       Rule(0.19,   ("magic", "licon.14", "spacing", "pc alldiff")),
    "polycon_pdiff_space":      Rule(0.235,  ("magic", "licon.9 + psdm.5a", "spacing", "pc allpdifflv")),
    "licon_npc_space":          Rule(0.09,   ("deck", "licon.4")),
    # local interconnect
    "li_width":                 Rule(0.17,   ("deck", "li.1")),
    "li_space":                 Rule(0.17,   ("deck", "li.3")),
    "li_licon_enclosure_end":   Rule(0.08,   ("deck", "li.5")),
    "li_area":                  Rule(0.0561, ("deck", "li.6")),
    # mcon and met1
    "mcon_size":                Rule(0.17,   ("deck", "ct.1_a")),
    "mcon_space":               Rule(0.19,   ("deck", "ct.2")),
    "m1_mcon_enclosure":        Rule(0.03,   ("deck", "791_m1.4")),
    "m1_mcon_enclosure_end":    Rule(0.06,   ("deck", "m1.5")),
    "m1_width":                 Rule(0.14,   ("deck", "m1.1")),
    "m1_space":                 Rule(0.14,   ("deck", "m1.2")),
    "m1_area":                  Rule(0.083,  ("deck", "m1.6")),
    # via and met2
    "via_size":                 Rule(0.15,   ("deck", "via.1a_a")),
    "via_space":                Rule(0.17,   ("deck", "via.2")),
    "m1_via_enclosure":         Rule(0.055,  ("deck", "via.4a")),
    "m1_via_enclosure_end":     Rule(0.085,  ("deck", "via.5a")),
    "m2_via_enclosure":         Rule(0.055,  ("deck", "m2.4")),
    "m2_via_enclosure_end":     Rule(0.085,  ("deck", "m2.5")),
    "m2_width":                 Rule(0.14,   ("deck", "m2.1")),
    "m2_space":                 Rule(0.14,   ("deck", "m2.2")),
    "m2_area":                  Rule(0.0676, ("deck", "m2.6")),
    # via2 and met3
    "via2_size":                Rule(0.20,   ("deck", "via2.1a_a")),
    "via2_space":               Rule(0.20,   ("deck", "via2.2")),
    "m2_via2_enclosure":        Rule(0.04,   ("deck", "via2.4")),
    "m2_via2_enclosure_end":    Rule(0.085,  ("deck", "via2.5")),
    "m3_via2_enclosure":        Rule(0.065,  ("deck", "m3.4")),
    "m3_width":                 Rule(0.30,   ("deck", "m3.1")),
    "m3_space":                 Rule(0.30,   ("deck", "m3.2")),
    "m3_area":                  Rule(0.24,   ("deck", "m3.6")),
    # via3 and met4
    "via3_size":                Rule(0.20,   ("deck", "via3.1_a")),
    "via3_space":               Rule(0.20,   ("deck", "via3.2")),
    "m3_via3_enclosure":        Rule(0.06,   ("deck", "via3.4")),
    "m3_via3_enclosure_end":    Rule(0.09,   ("deck", "via3.5")),
    "m4_via3_enclosure":        Rule(0.065,  ("deck", "m4.3")),
    "m4_width":                 Rule(0.30,   ("deck", "m4.1")),
    "m4_space":                 Rule(0.30,   ("deck", "m4.2")),
    "m4_area":                  Rule(0.24,   ("deck", "m4.4a")),
    # latch-up and grid
    "latchup_distance":         Rule(15.0,   ("magic", "LU.2)", "cifmaxwidth", "ptap_missing")),
    "grid":                     Rule(0.005,  ("deck-grid", "diff")),
}


def rule(name: str) -> float:
    return RULES[name].value


def nm(name: str) -> int:
    """A length rule in database units."""
    return round(RULES[name].value / DBU)


# ------------------------------------------------------------------
# Kit readers
# ------------------------------------------------------------------
def kit_file(relative: str, kit: str = "sky130") -> Path:
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError(f"{kit}: no file {path}")
    return path


@lru_cache(maxsize=None)
def _text(relative: str, kit: str = "sky130") -> str:
    return kit_file(relative, kit).read_text(errors="replace")


@lru_cache(maxsize=None)
def _magic_statements(kit: str = "sky130") -> tuple[str, ...]:
    """Magic's DRC section as single-line statements."""
    text = _text(MAGIC, kit)
    start = re.search(r"^drc\s*$", text, re.M)
    if not start:
        raise KitError(f"{MAGIC}: no drc section")
    body = text[start.end():]
    body = body[:re.search(r"^end\s*$", body, re.M).start()]
    joined = re.sub(r"\\\s*\n", " ", body)
    return tuple(" ".join(line.split()) for line in joined.splitlines() if line.strip())


def deck_rule(rule_id: str, kit: str = "sky130") -> float:
    """The value in um that the KLayout deck states for a rule id."""
    pattern = r'\.output\("' + re.escape(rule_id) + r'",\s*"[^"]*:\s*([0-9.]+)\s*um'
    found = re.search(pattern, _text(DECK, kit))
    if not found:
        raise KitError(f"{DECK}: no rule {rule_id}")
    return float(found[1])


def deck_grid(layer_name: str, kit: str = "sky130") -> float:
    found = re.search(r"^" + re.escape(layer_name) + r"\.ongrid\(([0-9.]+)\)", _text(DECK, kit), re.M)
    if not found:
        raise KitError(f"{DECK}: no grid check on {layer_name}")
    return float(found[1])


def deck_layer(variable: str, kit: str = "sky130") -> tuple[int, int]:
    """GDS layer and datatype of a layer variable of the KLayout deck."""
    text = _text(DECK, kit)
    found = (re.search(r"^" + re.escape(variable) + r'\s*=\s*"(\d+)/(\d+)"', text, re.M)
             or re.search(r"^" + re.escape(variable) + r"\s*=\s*(?:input|polygons)\((\d+),\s*(\d+)\)", text, re.M))
    if not found:
        raise KitError(f"{DECK}: no layer {variable}")
    return int(found[1]), int(found[2])


def map_datatype(name: str, purpose: str, kit: str = "sky130") -> int:
    """Datatype that the kit's layer map gives a purpose (LABEL or PIN) of a metal."""
    for line in _text(MAP, kit).splitlines():
        words = line.split()
        if len(words) < 4:
            continue
        if purpose == "LABEL" and words[0] == "NAME" and f"{name}/LABEL" in words[1].split(","):
            return int(words[3])
        if purpose == "PIN" and words[0] == name and words[1] == "LEFPIN,PIN":
            return int(words[3])
    raise KitError(f"{MAP}: no {purpose} purpose for {name}")


def magic_rule(tag: str, keyword: str, words: str, kit: str = "sky130") -> float:
    """The value in um (um2 for areas) of Magic's DRC statement."""
    index = {"width": 2, "area": 2, "spacing": 3, "surround": 3, "overhang": 3, "edge4way": 3}
    for statement in _magic_statements(kit):
        if not statement.startswith(keyword + " ") or f"({tag}" not in statement or words not in statement:
            continue
        if keyword == "cifmaxwidth":
            found = re.search(r"< ([0-9.]+)um", statement)
            if found:
                return float(found[1])
            continue
        value = float(statement.split()[index[keyword]])
        return value / 1e6 if keyword == "area" else value / 1e3
    raise KitError(f"{MAGIC}: no {keyword} statement for ({tag}) with '{words}'")


def magic_cif_rule(layer_name: str, operation: str, kit: str = "sky130") -> float:
    """A grow or bloat distance in um from Magic's GDS output style."""
    text = _text(MAGIC, kit)
    block = re.search(r"^\s*(?:templayer|layer)\s+" + re.escape(layer_name) + r"\b[^\n]*\n((?:[ \t]+\S[^\n]*\n)+)", text, re.M)
    if not block:
        raise KitError(f"{MAGIC}: no output layer {layer_name}")
    for line in block[1].splitlines():
        words = line.split()
        if " ".join(words).startswith(operation):
            numbers = [word for word in words if word.isdigit()]
            return int(numbers[0]) / 1e3
    raise KitError(f"{MAGIC}: no '{operation}' under {layer_name}")


def kit_value(name: str, kit: str = "sky130") -> float:
    """The kit's own value of a rule of the table."""
    source = RULES[name].source
    if source[0] == "deck":
        return deck_rule(source[1], kit)
    if source[0] == "deck-grid":
        return deck_grid(source[1], kit)
    if source[0] == "magic":
        return magic_rule(*source[1:], kit=kit)
    return magic_cif_rule(*source[1:], kit=kit)
