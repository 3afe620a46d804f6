"""The hand-written levels (spice/*.spice) agree on the ports of every subcircuit they instantiate: each
instance of a subcircuit defined in spice/ has as many nodes as its definition has ports."""
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"


def cards(text: str) -> list[str]:
    """The text's cards with their continuation lines joined and comments left out."""
    out = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def definitions() -> dict[str, list[str]]:
    """Every .subckt of spice/: its name and ports."""
    defs = {}
    for f in sorted(SPICE.glob("*.spice")):
        for c in cards(f.read_text()):
            if c.lower().startswith(".subckt"):
                words = c.split()
                defs[words[1]] = [w for w in words[2:] if "=" not in w]
    return defs


def instances():
    """(file, instance card's nodes, subcircuit name) of every X card in spice/ that names a level of spice/."""
    defs = definitions()
    for f in sorted(SPICE.glob("*.spice")):
        for c in cards(f.read_text()):
            if c[0] in "xX":
                words = [w for w in c.split() if "=" not in w]
                if words[-1] in defs:
                    yield f.name, words[1:-1], words[-1]


def test_every_level_instance_has_its_definitions_ports():
    found = list(instances())
    assert any(name == "rotator" for _f, _n, name in found), "spice/pohtap.spice instantiates the rotator"
    assert any(name == "dtcgate" for _f, _n, name in found), "spice/rotator.spice instantiates the dtcgate"
    defs = definitions()
    for f, nodes, name in found:
        assert len(nodes) == len(defs[name]), f"{f}: {name} with {len(nodes)} nodes, {len(defs[name])} ports"


def test_rotator_instance_in_pohtap_passes_cal_en_by_name():
    defs = definitions()
    (nodes,) = [n for f, n, name in instances() if f == "pohtap.spice" and name == "rotator"]
    assert dict(zip(defs["rotator"], nodes))["cal_en"] == "cal_en"
    assert "cal_en" in defs["pohtap"]


def test_cards_join_continuations_and_skip_comments():
    assert cards("* a note\n.subckt a x y\n.ends\nxa p\n+ q a\n") == [".subckt a x y", ".ends", "xa p q a"]
