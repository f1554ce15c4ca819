from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
CASES = Path(__file__).parent / "cases"


def repeated_instances(text):
    """Instance names that occur twice in one subcircuit, as (subcircuit, name) pairs."""
    repeated, seen, block = [], set(), None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            block, seen = words[1], set()
        elif keyword == ".ends":
            block = None
        elif not keyword.startswith("."):
            if keyword in seen:
                repeated.append((block, words[0]))
            seen.add(keyword)
    return repeated


def test_finds_a_repeated_instance():
    assert repeated_instances((CASES / "repeated_instance.spice").read_text()) == [("twice", "XR1")]


def test_no_repeated_instance_in_any_circuit():
    files = sorted(CIRCUITS.glob("*.spice"))
    assert files
    for path in files:
        assert repeated_instances(path.read_text()) == [], path.name
