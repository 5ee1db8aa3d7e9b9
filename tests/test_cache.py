# ----------------------------------------------------------------------------
# tests/test_cache.py
# Result cache keyed on deck text and included files
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import dacorner.cli
import dacorner.spice
from dacorner import DacornerError
from dacorner.spice import deck_key, entry_bytes, entry_digest, entry_path, run

DECK = """* cache case
.include {library}
v1 a 0 1
r1 a 0 {{rval}}
.control
op
let current = -i(v1)
echo "current $&current"
.endc
.end
"""


@pytest.fixture
def counted(monkeypatch, tmp_path):
    """A cache of the test's own, and a count of the ngspice runs made."""
    monkeypatch.setenv("DACORNER_CACHE", str(tmp_path / "cache"))
    calls, real = [], subprocess.run

    def counting(*arguments, **options):
        calls.append(arguments)
        return real(*arguments, **options)

    monkeypatch.setattr(dacorner.spice.subprocess, "run", counting)
    return calls


def library(tmp_path, ohms):
    """A model file that reads the resistance from a second file, as the kit's corner file does."""
    (tmp_path / "inner.lib").write_text(f".param rval={ohms}\n")
    (tmp_path / "models.lib").write_text(".include inner.lib\n")
    return DECK.format(library=tmp_path / "models.lib")


def current(text):
    return float(next(line.split()[1] for line in text.splitlines() if line.startswith("current")))


def test_unchanged_deck_hits(counted, tmp_path):
    deck = library(tmp_path, "1k")
    first = run(deck, tmp_path / "first", "case")
    second = run(deck, tmp_path / "second", "case")

    assert len(counted) == 1
    assert current(first) == current(second) == pytest.approx(1e-3, rel=1e-6)
    assert (tmp_path / "second" / "case.log").read_text() == first
    assert (tmp_path / "second" / "case.sp").read_text() == deck


def test_changed_deck_text_misses(counted, tmp_path):
    deck = library(tmp_path, "1k")
    run(deck, tmp_path / "first", "case")
    text = run(deck.replace("v1 a 0 1", "v1 a 0 2"), tmp_path / "second", "case")

    assert len(counted) == 2
    assert current(text) == pytest.approx(2e-3, rel=1e-6)


def test_changed_model_file_misses(counted, tmp_path):
    deck = library(tmp_path, "1k")
    run(deck, tmp_path / "first", "case")
    library(tmp_path, "4k")
    text = run(deck, tmp_path / "second", "case")

    assert len(counted) == 2
    assert current(text) == pytest.approx(0.25e-3, rel=1e-6)


def test_failed_run_is_not_kept(counted, tmp_path):
    deck = "* bad card\nv1 a 0 1\nq1 a b\n.op\n.end\n"
    for folder in ("first", "second"):
        with pytest.raises(DacornerError, match="ngspice failed"):
            run(deck, tmp_path / folder, "bad")

    assert len(counted) == 2


def test_missing_include_fails(counted, tmp_path):
    with pytest.raises(DacornerError, match="include .*nowhere.lib.* is not found"):
        run(DECK.format(library=tmp_path / "nowhere.lib"), tmp_path / "run", "case")
    assert not counted


# ----------------------------------------------------------------------------
# Entries that do not match their digest
# ----------------------------------------------------------------------------

def scaled(body, factor):
    """The log with its current line multiplied, as one edited figure in a log would be."""
    lines = body.decode().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if line.startswith("current"))
    lines[index] = f"current {current(lines[index]) * factor:.6g}\n"
    return "".join(lines).encode()


@pytest.mark.parametrize("spoil", [
    lambda body: scaled(body, 1.005),
    lambda body: scaled(body, 2),
    lambda body: body[:len(body) // 2],
    lambda body: b"",
])
def test_spoiled_entry_is_moved_aside_and_simulated_again(spoil, counted, tmp_path, capfd):
    deck = library(tmp_path, "1k")
    run(deck, tmp_path / "first", "case")
    kept = next((tmp_path / "cache").glob("*/*.entry"))
    head, _, body = kept.read_bytes().partition(b"\n")
    spoiled = head + b"\n" + spoil(body)
    assert spoiled != kept.read_bytes()
    kept.write_bytes(spoiled)

    text = run(deck, tmp_path / "second", "case")
    assert len(counted) == 2
    assert current(text) == pytest.approx(1e-3, rel=1e-6)
    assert f"cache entry {kept} does not match its digest" in capfd.readouterr().err
    assert kept.with_suffix(".rejected").read_bytes() == spoiled

    # the entry written again is read
    run(deck, tmp_path / "third", "case")
    assert len(counted) == 2


@pytest.mark.parametrize("spoil", [lambda data: data.partition(b"\n")[2], lambda data: b"", lambda data: b"\n"])
def test_entry_without_its_digest_is_not_read(spoil, counted, tmp_path, capfd):
    deck = library(tmp_path, "1k")
    run(deck, tmp_path / "first", "case")
    kept = next((tmp_path / "cache").glob("*/*.entry"))
    kept.write_bytes(spoil(kept.read_bytes()))

    run(deck, tmp_path / "second", "case")
    assert len(counted) == 2
    assert "does not match its digest" in capfd.readouterr().err


# ----------------------------------------------------------------------------
# Entries bound to their deck
# ----------------------------------------------------------------------------

def test_entry_of_another_deck_is_moved_aside(counted, tmp_path, capfd):
    deck = library(tmp_path, "1k")
    other = deck.replace("v1 a 0 1", "v1 a 0 2")
    run(deck, tmp_path / "first", "case")
    run(other, tmp_path / "other", "case")
    kept, copied = entry_path(deck_key(deck, tmp_path / "first")), entry_path(deck_key(other, tmp_path / "other"))
    assert kept != copied
    kept.write_bytes(copied.read_bytes())

    text = run(deck, tmp_path / "second", "case")
    assert len(counted) == 3
    assert current(text) == pytest.approx(1e-3, rel=1e-6)
    assert f"cache entry {kept} was made by the deck of key" in capfd.readouterr().err
    assert kept.with_suffix(".rejected").read_bytes() == copied.read_bytes()


def test_entry_digest_covers_its_key(counted, tmp_path, capfd):
    deck = library(tmp_path, "1k")
    run(deck, tmp_path / "first", "case")
    kept = entry_path(deck_key(deck, tmp_path / "first"))
    head, _, body = kept.read_bytes().partition(b"\n")
    key = kept.stem
    assert head.endswith(f"{key} {entry_digest(key, body)}".encode())

    # another key written into the head, the digest left as it was
    kept.write_bytes(head.replace(key.encode(), b"0" * len(key)) + b"\n" + body)
    run(deck, tmp_path / "second", "case")
    assert len(counted) == 2
    assert "does not match its digest" in capfd.readouterr().err


def test_entry_that_its_reader_refuses_is_moved_aside(counted, tmp_path, capfd):
    deck = library(tmp_path, "1k")
    run(deck, tmp_path / "first", "case")
    kept = entry_path(deck_key(deck, tmp_path / "first"))
    body = kept.read_bytes().partition(b"\n")[2]
    kept.write_bytes(entry_bytes(kept.stem, scaled(body, 2)))

    def read(text):
        if current(text) != pytest.approx(1e-3, rel=1e-6):
            raise DacornerError(f"current {current(text):g} is not the deck's")
        return current(text)

    assert run(deck, tmp_path / "second", "case", read=read) == pytest.approx(1e-3, rel=1e-6)
    assert len(counted) == 2
    assert f"cache entry {kept} does not fit its deck (current 0.002 is not the deck's)" in capfd.readouterr().err

    # a fresh log that its reader refuses stops the run and is not kept
    with pytest.raises(DacornerError, match="is not the deck's"):
        run(deck.replace("v1 a 0 1", "v1 a 0 3"), tmp_path / "third", "case", read=read)
    assert not entry_path(deck_key(deck.replace("v1 a 0 1", "v1 a 0 3"), tmp_path / "third")).exists()


# ----------------------------------------------------------------------------
# Entries of a library build
# ----------------------------------------------------------------------------

CASES  = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"


def nand2_build(folder):
    """nand2_1 on the 3 x 3 grid of the case library, its library's bytes and exit code."""
    code = dacorner.cli.main(["lib", "--corner", CORNER, "--cell", "sg13g2_nand2_1", "--out", str(folder / "out"),
                              "--grid-from", str(CASES / "grid"), "--work", str(folder / "work"),
                              "--modes", str(folder / "modes")])
    return code, (folder / "out" / f"dacorner_{CORNER}.lib").read_bytes()


def arc_entry(folder, part, arc):
    deck = folder / "work" / CORNER / "sg13g2_nand2_1" / part / arc / "arc.sp"
    return entry_path(deck_key(deck.read_text(), deck.parent))


def test_entry_of_another_arc_at_the_same_points_is_simulated_again(counted, tmp_path, capfd):
    assert nand2_build(tmp_path)[0] == 0
    first = (tmp_path / "out" / f"dacorner_{CORNER}.lib").read_bytes()
    kept, copied = arc_entry(tmp_path, "part1", "B_Y_A1"), arc_entry(tmp_path, "part1", "A_Y_B1")
    kept.write_bytes(copied.read_bytes())
    capfd.readouterr()

    assert nand2_build(tmp_path) == (0, first)
    assert f"cache entry {kept} was made by the deck of key" in capfd.readouterr().err
    assert kept.is_file() and kept.read_bytes() != copied.read_bytes()


def test_entry_with_other_points_is_simulated_again(counted, tmp_path, capfd):
    assert nand2_build(tmp_path)[0] == 0
    first = (tmp_path / "out" / f"dacorner_{CORNER}.lib").read_bytes()

    # the log of the next slew row under this deck's own key and a matching digest
    kept, other = arc_entry(tmp_path, "part1", "B_Y_A1"), arc_entry(tmp_path, "part2", "B_Y_A1")
    kept.write_bytes(entry_bytes(kept.stem, other.read_bytes().partition(b"\n")[2]))
    capfd.readouterr()

    assert nand2_build(tmp_path) == (0, first)
    error = capfd.readouterr().err
    assert f"cache entry {kept} does not fit its deck (arc deck " in error
    assert "stray or repeated point" in error
    assert kept.with_suffix(".rejected").is_file()
