# ----------------------------------------------------------------------------
# tests/test_slow_input.py
# Slow-input bench: points, side states and states deck
# ----------------------------------------------------------------------------

import re

import pytest

from dacorner import DacornerError
from dacorner.cells.arcs import ArcJob, GridWindow, settle
from dacorner.cells.library import setting
from dacorner.checks import slow
from dacorner.checks.slow import (SLOW_INPUT, by_sense, every_state, named_points, named_states, read_states,
                                  settle_states, slow_input_points, states_deck)
from dacorner.checks.solver import arc_figures, report
from dacorner.cli import parser
from dacorner.fit.playback import arcs, bench_window
from dacorner.kit.cells import load_cell
from dacorner.kit.corners import arc_bound

CORNER = "typ_1p20V_25C"
CELL   = "sg13g2_inv_1"
SLEWS  = "0.0186, 0.5, 1.3, 3.1117"
LOADS  = "0.0012, 0.003917, 0.05, 0.3"

TEMPLATE = """library (dacorner_{corner}) {{
  lu_table_template (delay_{cell}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
}}
"""


def library(folder, slews=SLEWS, loads=LOADS):
    text = TEMPLATE.format(corner=CORNER, cell=CELL, slews=slews, loads=loads)
    (folder / f"dacorner_{CORNER}.lib").write_text(text)
    return folder


@pytest.fixture(scope="module")
def kit():
    return setting(CORNER)


def o21ai(kit):
    return load_cell("sg13g2_o21ai_1", kit[3])


def b1_points(cell, chosen):
    """Every side state of o21ai_1's B1 at each of the chosen slews and loads."""
    states = by_sense(every_state(cell))[("B1", "Y", "negative_unate")]
    return [(tuple(state.items()), slew, load) for state in states for slew, load in chosen]


def b1_job(kit, folder, window, chosen):
    corner, _, header, _ = kit
    return ArcJob(o21ai(kit), corner, header.thresholds, "B1", "Y", {}, "negative_unate",
                  tuple(slew for slew, _ in chosen), tuple(load for _, load in chosen), folder, window)


def within_step_bound(value, reference):
    return abs(value - reference) <= max(0.005 * abs(reference), 0.0002e-9)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_slow_input_points_of_a_made_up_grid(tmp_path):
    # last slew interval 1.3 to 3.1117 ns, first load interval 0.0012 to 0.003917 pF
    #   1/2 and 1/2    2.20585 ns, 0.0025585 pF     rounded   2.206 ns, 0.00256 pF
    #   3/4 and 1/4    2.658775 ns, 0.00187925 pF   rounded   2.659 ns, 0.00188 pF
    found = slow_input_points(CELL, CORNER, library(tmp_path))
    assert found == ((2.206, 0.00256), (2.659, 0.00188))

    for (slew, load), (slew_share, load_share) in zip(found, SLOW_INPUT):
        assert 1.3 < slew < 3.1117 and 0.0012 < load < 0.003917
        assert slew == pytest.approx(1.3 + slew_share * 1.8117, rel=0, abs=0.0005)
        assert load == pytest.approx(0.0012 + load_share * 0.002717, rel=0, abs=0.000005)


def test_slow_input_points_of_a_grid_of_one_interval(tmp_path):
    # 1/2 and 3/4 of 0.5 to 2 ns, 1/2 and 1/4 of 0.002 to 0.01 pF
    found = slow_input_points(CELL, CORNER, library(tmp_path, "0.5, 2", "0.002, 0.01"))
    assert found == ((1.25, 0.006), (1.625, 0.004))


@pytest.mark.parametrize("slews, loads, point", [
    # half of 2.5 to 2.50008 ns rounds to 2.500
    ("0.0186, 2.5, 2.50008", LOADS,            "(2.5 ns, 0.00256 pF)"),
    # half of 0.001 to 0.001006 pF rounds to 0.00100
    (SLEWS,                  "0.001, 0.001006", "(2.206 ns, 0.001 pF)"),
])
def test_slow_input_point_rounded_onto_an_index_stops(tmp_path, slews, loads, point):
    folder = library(tmp_path, slews, loads)
    with pytest.raises(DacornerError, match=re.escape(f"bench point {point} is an index of the grid of {CELL}")):
        slow_input_points(CELL, CORNER, folder)


def test_slow_input_point_rounded_out_of_its_interval_stops(tmp_path):
    # half of 2.50001 to 2.50009 ns rounds to 2.500, below the interval
    folder = library(tmp_path, "0.0186, 2.50001, 2.50009")
    message = "bench point (2.5 ns, 0.00256 pF) lies outside the last slew interval (2.50001 to 2.50009 ns)"
    with pytest.raises(DacornerError, match=re.escape(message)):
        slow_input_points(CELL, CORNER, folder)


def test_named_points_inside_the_grid(tmp_path):
    chosen = ((0.25, 0.0265), (3.1, 0.2999))
    assert named_points(CELL, CORNER, chosen, library(tmp_path)) == chosen


@pytest.mark.parametrize("point, message", [
    ((1.3, 0.01),       "bench point (1.3 ns, 0.01 pF) is an index of the grid"),
    ((0.25, 0.05),      "bench point (0.25 ns, 0.05 pF) is an index of the grid"),
    ((3.1118, 0.01),    "bench point (3.1118 ns, 0.01 pF) lies outside the grid"),
    ((0.25, 0.0011999), "bench point (0.25 ns, 0.0011999 pF) lies outside the grid"),
])
def test_named_point_on_or_past_the_grid_stops(tmp_path, point, message):
    with pytest.raises(DacornerError, match=re.escape(message)):
        named_points(CELL, CORNER, (point,), library(tmp_path))


def test_named_point_given_twice_stops(tmp_path):
    with pytest.raises(DacornerError, match=f"a bench point of {CELL} is named twice"):
        named_points(CELL, CORNER, ((0.25, 0.0265), (0.25, 0.0265)), library(tmp_path))


@pytest.mark.parametrize("point", [("abc", "0.24"), ("0.25",)])
def test_garbled_point_argument_stops(point, capsys):
    with pytest.raises(SystemExit):
        parser().parse_args(["slow", "--cell", CELL, "--point", *point])
    assert "--point" in capsys.readouterr().err


def test_point_that_is_not_a_number_stops(tmp_path):
    with pytest.raises(DacornerError, match=re.escape("bench point (nan ns, 0.24 pF) lies outside the grid")):
        named_points(CELL, CORNER, ((float("nan"), 0.24),), library(tmp_path))


def test_output_edges_of_the_fitted_figures_by_hand():
    # A rising input of a negative-unate arc makes the output fall. The delay
    # 1634 ps against 1547 ps misses by 87 ps, 1.1248 times 5 % of 1547 ps,
    # and the falling input's 2500 ps against 2444 ps is 0.4583 of its bound.
    point = (0.02835, 0.24)
    fitted = {point: ((1634e-12, 2071e-12), (2500e-12, 3272e-12))}
    psp = {point: ((1547e-12, 1962e-12), (2444e-12, 3200e-12))}
    figures = arc_figures("B1 to Y", "negative_unate", [point], fitted, psp, arc_bound())
    printed = report({"playback": figures}, "fitted")
    lines = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)

    assert float(lines["playback_cell_fall_excess"]) == pytest.approx(87 / (0.05 * 1547), abs=1e-4)
    assert float(lines["playback_cell_rise_excess"]) == pytest.approx(56 / (0.05 * 2444), abs=1e-4)
    assert float(lines["playback_fall_transition_excess"]) == pytest.approx(109 / (0.05 * 1962), abs=1e-4)
    assert "playback worst cell_fall: B1 to Y input rise at 0.02835 ns and 0.24 pF, fitted 1634.000 ps" in printed


def test_grid_without_an_interval_stops(tmp_path):
    folder = library(tmp_path, "2.5074", LOADS)
    with pytest.raises(DacornerError, match=f"the grid of {CELL} has 1 slews and 4 loads"):
        slow_input_points(CELL, CORNER, folder)


# ----------------------------------------------------------------------------
# Side states and their decks
# ----------------------------------------------------------------------------

def test_every_side_state_of_o21ai(kit):
    cell = o21ai(kit)
    found = every_state(cell)
    grouped = by_sense(found)

    # B1 switches Y while A1 or A2 is high, A1 and A2 each with B1 high and the other low
    assert len(found) == 5
    assert all(arc in found for arc in arcs(cell))
    assert list(grouped) == [("A1", "Y", "negative_unate"), ("A2", "Y", "negative_unate"),
                             ("B1", "Y", "negative_unate")]
    assert grouped[("B1", "Y", "negative_unate")] == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]


def test_named_arcs_in_the_order_named(kit):
    states = every_state(o21ai(kit))
    found = named_states(states, (("B1", "A1&!A2"), ("A1", "!A2&B1"), ("B1", "!A1 & A2")))

    assert [(pin, state) for pin, _, state, _ in found] == [("B1", {"A1": 1, "A2": 0}), ("A1", {"A2": 0, "B1": 1}),
                                                           ("B1", {"A1": 0, "A2": 1})]


@pytest.mark.parametrize("arcs, message", [
    ((("A1", "!A2"),),                   "arc A1 when !A2 is no side state of the cell, whose states of A1 are !A2&B1"),
    ((("A1", "A2&B1"),),                 "no side state"),
    ((("A1", "!A2&B1&B1"),),             "no side state"),
    ((("A1", "!A2&&B1"),),               "no side state"),
    ((("C1", "A1&A2"),),                 "whose states of C1 are none"),
    ((("A1", "!A2&B1"), ("A1", "B1&!A2")), "arc A1 when B1&!A2 is named twice"),
])
def test_arc_that_names_no_single_side_state_stops(kit, arcs, message):
    with pytest.raises(DacornerError, match=re.escape(message) if "&" in message else message):
        named_states(every_state(o21ai(kit)), arcs)


def test_every_side_state_of_mux4_in_eight_decks(kit):
    cell = load_cell("sg13g2_mux4_1", kit[3])
    found = every_state(cell)
    grouped = by_sense(found)

    # A data input in the 8 states of the other data inputs with its select levels, a select
    # input in the 16 states where the two data inputs that it chooses between differ, 8 of each sense
    counts = {pin: sum(1 for chosen, _, _, _ in found if chosen == pin) for pin in cell.inputs}
    assert len(found) == 64
    assert counts == {"A0": 8, "A1": 8, "A2": 8, "A3": 8, "S0": 16, "S1": 16}
    assert len({(pin, tuple(state.items())) for pin, _, state, _ in found}) == 64
    assert len(grouped) == 8 and all(len(states) == 8 for states in grouped.values())
    assert {sense for pin, _, sense in grouped if pin == "S0"} == {"positive_unate", "negative_unate"}


def test_states_deck_sets_the_side_inputs_of_each_point(kit, tmp_path):
    chosen = ((2.352, 0.00135), (2.43, 0.00118))
    deck = states_deck(b1_job(kit, tmp_path, None, chosen), b1_points(o21ai(kit), chosen))

    # A1 and A2 in the three states, each at both points, closed by a zero
    assert re.search(r"^va1 A1 0 dc 0$", deck, re.M) and re.search(r"^va2 A2 0 dc 0$", deck, re.M)
    assert "compose level_a1 values 0 0 1.2 1.2 1.2 1.2 0\n" in deck
    assert "compose level_a2 values 1.2 1.2 0 0 1.2 1.2 0\n" in deck
    assert "compose loads values 1.35e-15 1.18e-15 1.35e-15 1.18e-15 1.35e-15 1.18e-15 0\n" in deck
    assert "foreach point 0 1 2 3 4 5\n" in deck

    # the side levels are set before the rising and the falling transient
    loop = deck[deck.index("foreach point"):]
    transients = [found.start() for found in re.finditer(r"^  tran ", loop, re.M)]
    assert loop.index("alter @va1[dc] = level_a1[$point]") < loop.index("alter @vin[pwl]") < transients[0]
    assert len(transients) == 2 and loop.count("destroy all") == 2


def test_points_of_other_side_inputs_refused_in_one_deck(kit, tmp_path):
    chosen = ((2.352, 0.00135),)
    points = b1_points(o21ai(kit), chosen) + [((("A1", 1),), 2.352, 0.00135)]
    with pytest.raises(DacornerError, match="B1 to Y: the points of one deck hold different side inputs"):
        states_deck(b1_job(kit, tmp_path, None, chosen), points)


# ----------------------------------------------------------------------------
# Deck log
# ----------------------------------------------------------------------------

# Two side states at the same slew and load, told apart by the index alone
POINTS = [((("A1", 0), ("A2", 1)), 2.352, 0.00135), ((("A1", 1), ("A2", 0)), 2.352, 0.00135)]
LOG = """up 0 2.352E-09 1.35E-15 9.17283E-11 1.86049E-10 -2.94401E-14 6.59468E-08
down 0 2.352E-09 1.35E-15 4.9408E-11 1.89695E-10 2.94674E-14 1.2
unsettled_up 1 2.352E-09 1.35E-15 0.61
down 1 2.352E-09 1.35E-15 1.92218E-09 1.44375E-09 2.94456E-14 1.2
"""


def test_log_points_by_index():
    settled, unsettled = read_states(LOG, POINTS, "case")

    assert list(settled) == [POINTS[0]] and unsettled == [POINTS[1]]
    assert settled[POINTS[0]][0][0] == pytest.approx(9.17283e-11, rel=1e-12)
    assert settled[POINTS[0]][1][1] == pytest.approx(1.89695e-10, rel=1e-12)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("down 1 ", "down 0 "), "case: down line of repeated point 0"),
    (lambda text: text.replace("unsettled_up 1 ", "unsettled_up 2 "),
     "case: unsettled_up line of stray point 2, the deck has 2 points"),
    (lambda text: text.replace("up 0 ", "up 0.5 "), "case: up line of stray point 0.5, the deck has 2 points"),
    (lambda text: text.replace("1.35E-15 0.61", "1.5E-15 0.61"),
     "case: unsettled_up line of stray point 1 at 2.352e-09 s and 1.5e-15 F, where the deck's point 1 is at "
     "2.352 ns and 0.00135 pF"),
    (lambda text: text.replace("unsettled_up 1 2.352E-09 1.35E-15 0.61\n", ""), "case: no up edge reported at point 1"),
    (lambda text: text.replace("4.9408E-11", "4.9408E-11x"),
     "case: unreadable result line 'down 0 2.352E-09 1.35E-15 4.9408E-11x 1.89695E-10 2.94674E-14 1.2'"),
    (lambda text: text.replace(" 2.94674E-14", ""),
     "case: result line 'down 0 2.352E-09 1.35E-15 4.9408E-11 1.89695E-10 1.2' holds 6 numbers, expected 7"),
    (lambda text: text.replace("4.9408E-11 1.89695E-10", "4.9408E-11 -1.89695E-10"),
     "case: an output slew is not positive"),
])
def test_garbled_log_is_refused_in_one_line(garble, message):
    with pytest.raises(DacornerError) as error:
        read_states(garble(LOG), POINTS, "case")
    assert str(error.value) == message


# ----------------------------------------------------------------------------
# States deck in ngspice
# ----------------------------------------------------------------------------

def test_states_deck_equals_one_arc_deck_per_side_state(kit, tmp_path):
    corner, _, header, _ = kit
    cell = o21ai(kit)
    chosen = slow_input_points(cell.name, CORNER)
    window = bench_window(cell, corner, header.thresholds, tmp_path, chosen)
    found = settle_states(b1_job(kit, tmp_path / "states", window, chosen), b1_points(cell, chosen))

    # each edge from the operating point of its own side state, as in the arc deck
    for state in by_sense(every_state(cell))[("B1", "Y", "negative_unate")]:
        job = ArcJob(cell, corner, header.thresholds, "B1", "Y", state, "negative_unate",
                     tuple(slew for slew, _ in chosen), tuple(load for _, load in chosen), tmp_path / "arcs", window)
        alone, _ = settle(job, list(chosen))
        for slew, load in chosen:
            assert found[(tuple(state.items()), slew, load)] == alone[(slew, load)]


def test_unsettled_points_rerun_with_their_window_doubled(kit, tmp_path):
    # At 5 fF a window of 60 ps leaves all three side states unsettled, 120 ps
    # two of them and 240 ps none. The ramp and two steps end the first deck
    # at 133.3 ps, since 0.05 ns / 0.6 and two steps of 20 ps pass 60 ps.
    chosen = ((0.05, 0.001), (0.05, 0.005))
    short = GridWindow("sg13g2_o21ai_1", CORNER, (0.05,), (0.001, 0.005), ((2e-9, 60e-12),), 50e-12)
    long = GridWindow("sg13g2_o21ai_1", CORNER, (0.05,), (0.001, 0.005), ((2e-9, 2e-9),), 50e-12)
    points = b1_points(o21ai(kit), chosen)
    found = settle_states(b1_job(kit, tmp_path / "short", short, chosen), points)
    reference = settle_states(b1_job(kit, tmp_path / "long", long, chosen), points)

    decks = [(tmp_path / "short" / f"{deck}.sp").read_text() for deck in ("states", "states_rerun1", "states_rerun2")]
    middle, floor = 10e-12 + 0.05e-9 / 1.2, 10e-12 + 0.05e-9 / 0.6 + 40e-12
    ends = [[float(end) for end in re.search(r"compose ends\s+values (.*) 0\n", deck)[1].split()] for deck in decks]
    assert ends[0] == pytest.approx([middle + 2e-9, floor] * 3, rel=1e-5)
    assert ends[1] == pytest.approx([middle + 120e-12] * 3, rel=1e-5)
    assert ends[2] == pytest.approx([middle + 240e-12] * 2, rel=1e-5)
    assert [re.search(r"compose loads values (.*) 0\n", deck)[1] for deck in decks] == \
        ["1e-15 5e-15 1e-15 5e-15 1e-15 5e-15", "5e-15 5e-15 5e-15", "5e-15 5e-15"]
    assert not (tmp_path / "short" / "states_rerun3.sp").exists()
    assert not (tmp_path / "long" / "states_rerun1.sp").exists()
    for point in points:
        for edge in range(2):
            for column in range(2):
                assert within_step_bound(found[point][edge][column], reference[point][edge][column])


def test_window_that_never_settles_stops_the_deck(kit, tmp_path):
    chosen = ((0.05, 0.005),)
    window = GridWindow("sg13g2_o21ai_1", CORNER, (0.05,), (0.005,), ((1e-12,),), 50e-12)
    with pytest.raises(DacornerError) as error:
        settle_states(b1_job(kit, tmp_path, window, chosen), b1_points(o21ai(kit), chosen))

    message = str(error.value)
    assert re.match(rf"states deck {tmp_path}/states_rerun3\.sp: 3 points not within 2% of the rail after 3 "
                    r"reruns with the window doubled, first \(\(\('A1', 0\), \('A2', 1\)\), 0\.05, 0\.005\); "
                    rf"log {tmp_path}/states_rerun3\.log$", message)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def test_bench_outside_signoff_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(DacornerError, match="the bench runs under signoff, which sets SIGNOFF_CORNER"):
        slow.bench("sg13g2_o21ai_1", setting)
