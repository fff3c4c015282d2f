# The benches' copy of the top must be wired as the top
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(path, name):
    text = path.read_text()
    start = text.index(f".subckt {name} ")
    lines = text[start:text.index(f".ends {name}")].splitlines()[1:]
    return [" ".join(line.split()) for line in lines if line.strip() and not line.startswith("*")]


def test_exposed_copy_matches_the_top():
    print("wiring: benches/exposed.inc against circuits/gemshunt.sp")
    assert body(ROOT / "benches" / "exposed.inc", "gemshunt_exposed") == body(ROOT / "circuits" / "gemshunt.sp", "gemshunt")


def test_a_changed_element_is_seen(tmp_path):
    top = (ROOT / "circuits" / "gemshunt.sp").read_text().replace("l=88.5p", "l=90p")
    copy = tmp_path / "gemshunt.sp"
    copy.write_text(top)
    assert body(ROOT / "benches" / "exposed.inc", "gemshunt_exposed") != body(copy, "gemshunt")
