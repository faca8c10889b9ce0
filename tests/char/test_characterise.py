import itertools
import math
import re
from dataclasses import replace

import pytest

from quiet_canary.cells import CELLS, CellSpec
from quiet_canary.char import characterise, constraint, logic, pins, sequential, spice, stimulus
from quiet_canary.char.sequential import Model
from quiet_canary.char.spice import SpiceError
from quiet_canary.char.stimulus import CharError, Wave
from quiet_canary.corner import Corner

from conftest import CASES

CHAR = CASES / "characterise"
MEASURES = (CHAR / "measures.txt").read_text()
NETLIST = CHAR / "qu_hv_inv_1.spice"
TYPICAL = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
SPECS = {spec.name: spec for spec in CELLS}
INVERTER = SPECS["qu_hv_inv_1"]
FLIP_FLOP = SPECS["qu_hv_dfrbp_1"]
SYNCHRONISER = SPECS["qu_hv_rstsync_1"]


def _gate(function, pins=("A", "B")):
    return CellSpec("qu_hv_x", "CORE", {**{pin: "input" for pin in pins}, "Y": "output"}, {"Y": function})


# MEASURE PARSING
def test_parse_finds_values():
    names = ["d1_0", "t1_0", "e1_0", "leak_0", "at_0", "max_0"]
    assert spice.parse(MEASURES, names) == pytest.approx({
        "d1_0": 1.840025e-10, "t1_0": 2.407368e-10, "e1_0": -9.49909e-13,
        "leak_0": -3.159036e-11, "at_0": 3.2761, "max_0": 0.05})


def test_parse_ignores_case_of_names():
    assert spice.parse(MEASURES, ["D1_0"]) == {"D1_0": pytest.approx(1.840025e-10)}


def test_parse_failed_measure():
    with pytest.raises(SpiceError, match="d2_0 failed"):
        spice.parse(MEASURES, ["d1_0", "d2_0"])


def test_parse_measure_never_printed():
    with pytest.raises(SpiceError, match="d3_0 not printed"):
        spice.parse(MEASURES, ["d1_0", "d3_0"])


@pytest.mark.parametrize("name", ["t2_0", "e2_0", "end_0", "min_0"])
def test_parse_garbled_value(name):
    with pytest.raises(SpiceError, match=f"{name} printed as"):
        spice.parse(MEASURES, [name])


def test_parse_failed_measure_named_in_capitals():
    with pytest.raises(SpiceError, match="failed"):
        spice.parse(MEASURES, ["D2_0"])


def test_parse_measure_printed_twice():
    text = "d1_0 = 1.0e-10 targ= 2e-09 trig= 1.9e-09\nd1_0 = 3.0e-10 targ= 2e-09 trig= 1.7e-09\n"
    with pytest.raises(SpiceError):
        spice.parse(text, ["d1_0"])


# NGSPICE RUNS
def test_run_rc_deck(tmp_path):
    values, cpu = spice.run((CHAR / "rc.sp").read_text(), tmp_path / "rc", ["delay"])
    assert values["delay"] == pytest.approx(0.693e-9, rel=0.01)
    assert 0 < cpu < 10
    assert (tmp_path / "rc" / "run.log").is_file()


def test_run_measure_out_of_interval(tmp_path):
    with pytest.raises(SpiceError, match="delay failed"):
        spice.run((CHAR / "out_of_interval.sp").read_text(), tmp_path / "late", ["delay"])


def test_run_measure_not_in_deck(tmp_path):
    with pytest.raises(SpiceError, match="nokit not printed"):
        spice.run((CHAR / "rc.sp").read_text(), tmp_path / "rc", ["delay", "nokit"])


@pytest.mark.parametrize("deck", ["syntax.sp", "unknown_model.sp", "unknown_subcircuit.sp"])
def test_run_broken_deck(tmp_path, deck):
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run((CHAR / deck).read_text(), tmp_path / "broken", ["delay"])


def test_run_ignored_instance_line(tmp_path):
    with pytest.raises(SpiceError):
        spice.run((CHAR / "valueless_resistor.sp").read_text(), tmp_path / "ignored", ["delay"])


def test_run_missing_binary(tmp_path):
    with pytest.raises(SpiceError, match="nokit-ngspice is not installed"):
        spice.run((CHAR / "rc.sp").read_text(), tmp_path / "rc", ["delay"], binary="nokit-ngspice")


# NETLISTS AND DECKS
def test_header_missing_netlist(tmp_path):
    with pytest.raises(SpiceError, match="no extracted netlist .*qu_hv_inv_1.spice; run signoff extract"):
        spice.header(TYPICAL, tmp_path / "qu_hv_inv_1.spice")


def test_runner_missing_netlist(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist .*qu_hv_inv_1.spice; run signoff extract"):
        stimulus.Runner(INVERTER, TYPICAL, tmp_path / "qu_hv_inv_1.spice", tmp_path / "char")


def test_runner_netlist_without_the_cell(tmp_path):
    with pytest.raises(CharError, match="has no subcircuit qu_hv_dfrbp_1"):
        stimulus.Runner(FLIP_FLOP, TYPICAL, NETLIST, tmp_path / "char")


def test_deck_instance_in_port_order(tmp_path):
    runner = stimulus.Runner(INVERTER, TYPICAL, NETLIST, tmp_path / "char")
    assert runner.ports == ["A", "Y", "VDD", "VSS"]
    deck = runner.deck("A to Y calibration", "delay")
    nets = deck.add({"A": Wave(0)}, {"Y": 0.004})
    lines = deck.text(2.0).splitlines()
    assert lines[0] == "* A to Y calibration"
    assert "xdut0 a_0 y_0 vdd_0 0 qu_hv_inv_1" in lines
    assert "cy_0 y_0 0 0.004p" in lines
    assert nets["index"] == 0


# WORST AND LEAST
@pytest.mark.parametrize("values", [[1.5, -2.0], [-2.0, 1.5]])
def test_worst_and_least(values):
    assert logic.worst(values) == 1.5
    assert logic.least(iter(values)) == -2.0


@pytest.mark.parametrize("pick", [logic.worst, logic.least])
def test_pick_of_nothing(pick):
    with pytest.raises(CharError, match="no value"):
        pick(iter([]))


@pytest.mark.parametrize("sides", [(0.3, 0.7), (0.7, 0.3)])
def test_grid_worst_over_side_states(sides):
    first, second = sides
    points = {(0, 0, 0): {"cell_rise": first}, (0, 0, 1): {"cell_rise": second},
              (0, 1, 0): {"cell_rise": 1.0}, (0, 1, 1): {"cell_rise": 1.0}}
    assert logic.grid(points, "cell_rise", 1, 2) == [[0.7, 1.0]]
    assert logic.grid(points, "cell_rise", 1, 2, pick=logic.least) == [[0.3, 1.0]]


def test_grid_missing_point():
    with pytest.raises(CharError):
        logic.grid({(0, 0, 0): {"cell_rise": 0.1}}, "cell_rise", 2, 1)


# LOGIC
@pytest.mark.parametrize("function, rule", [
    ("A^!B", lambda a, b: a == b),
    ("A B", lambda a, b: a and b),
    ("!A^B&A", lambda a, b: (not a) != b and a),
])
def test_evaluate_liberty_forms(function, rule):
    for a, b in itertools.product((0, 1), repeat=2):
        assert logic.evaluate(function, {"A": a, "B": b}) == bool(rule(a, b))


def test_sides_of_inverter():
    assert logic.sides(INVERTER, "Y", "A") == [({}, "negative_unate")]


def test_sides_of_nand2():
    nand = _gate("!(A&B)")
    assert logic.sides(nand, "Y", "A") == [({"B": 1}, "negative_unate")]
    assert logic.sides(nand, "Y", "B") == [({"A": 1}, "negative_unate")]


def test_sides_of_and_or():
    gate = _gate("(A*B)+!C", ("A", "B", "C"))
    assert logic.sides(gate, "Y", "C") == [({"A": 0, "B": 0}, "negative_unate"),
                                                  ({"A": 0, "B": 1}, "negative_unate"),
                                                  ({"A": 1, "B": 0}, "negative_unate")]
    assert logic.sides(gate, "Y", "A") == [({"B": 1, "C": 1}, "positive_unate")]


class _Refusing:
    """A runner that fails the test if any deck is built."""

    corner = TYPICAL

    def __init__(self, spec):
        self.spec = spec

    def deck(self, title, kind=None):
        raise AssertionError(f"simulated {title}")


def test_combinational_rejects_xor_before_simulating():
    with pytest.raises(CharError, match="A to Y is not unate"):
        logic.combinational(_Refusing(_gate("A^B")), "Y", "A", stimulus.LOADS)


def test_combinational_rejects_pin_that_does_not_steer():
    with pytest.raises(CharError, match="B does not steer Y"):
        logic.combinational(_Refusing(_gate("!A")), "Y", "B", stimulus.LOADS)


# WAVES
def test_wave_pwl():
    wave = Wave(0)
    wave.to(1.0, 1, 0.5)
    wave.to(3.0, 0, 0.25)
    wave.to(4.0, 0, 0.25)
    assert wave.pwl(3.3) == "pwl(0n 0 1n 0 1.5n 3.3 3n 3.3 3.25n 0)"


def test_wave_edge_right_after_last_edge():
    wave = Wave(1)
    wave.to(1.0, 0, 0.5)
    wave.to(1.5, 1, 0.5)
    assert wave.points[-1] == (2.0, 1)


def test_wave_steps_back():
    wave = Wave(0)
    wave.to(1.0, 1, 0.5)
    with pytest.raises(CharError, match="steps back in time at 1.49"):
        wave.to(1.49, 0, 0.5)


def _crossings(points, level):
    """Times at which a piecewise-linear wave passes level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("width", [stimulus.NARROWEST, 0.049, stimulus.EDGE, 0.3])
def test_pulse_width_between_its_half_points(width):
    script = sequential.Script(Model(FLIP_FLOP), 1.0)
    script.set("RESET_N", 1)
    start = script.pulse("RESET_N", 0, width)
    points = [point for point in script.waves["RESET_N"].points if point[0] >= start]
    first, second = _crossings(points, 0.5)
    assert second - first == pytest.approx(width)
    assert first == pytest.approx(start + stimulus.EDGE / 2)
    slopes = {round(abs((v1 - v0) / (t1 - t0)), 9) for (t0, v0), (t1, v1) in zip(points, points[1:])
              if t1 > t0 and v1 != v0}
    assert slopes == {round(1 / stimulus.EDGE, 9)}
    assert min(v for _, v in points) == pytest.approx(max(0.0, 0.5 - width / (2 * stimulus.EDGE)))
    assert script.time == pytest.approx(start + width + stimulus.EDGE + 1.0)


def test_pulse_of_an_edge_or_more_matches_two_edges():
    pulsed, stepped = (sequential.Script(Model(FLIP_FLOP), 1.0) for _ in range(2))
    pulsed.pulse("CLK", 1, 0.3)
    start = stepped.set("CLK", 1, wait=0.3 - stimulus.EDGE)
    stepped.set("CLK", 0)
    assert pulsed.waves["CLK"].points == stepped.waves["CLK"].points
    assert pulsed.time == pytest.approx(stepped.time)
    assert start == pytest.approx(0.2)


# SEQUENTIAL MODELS
def test_model_of_flip_flop():
    model = Model(FLIP_FLOP)
    assert (model.clock, model.clear, model.data) == ("CLK", "RESET_N", "D")
    assert model.states() == [{"IQ": 0}, {"IQ": 1}]
    assert model.outputs({"IQ": 1}) == {"Q": True, "Q_N": False}


def test_model_of_synchroniser():
    model = Model(SYNCHRONISER)
    assert (model.clock, model.clear, model.data) == ("CLK", "RESET_N", None)
    assert model.states() == [{"IQ1": 0, "IQ2": 0}, {"IQ1": 1, "IQ2": 0}, {"IQ1": 1, "IQ2": 1}]


def test_model_needs_a_clock():
    with pytest.raises(CharError, match="one rising clock and one clear"):
        Model(INVERTER)


@pytest.mark.parametrize("state, data, kept", [(0, 0, True), (0, 1, False), (1, 1, True), (1, 0, False)])
def test_rising_clock_holds_only_equal_data(state, data, kept):
    model = Model(FLIP_FLOP)
    assert pins.held(model, {"IQ": state}, {"D": data, "CLK": 1, "RESET_N": 1}) is kept


def test_low_reset_clears():
    model = Model(FLIP_FLOP)
    assert model.step({"IQ": 1}, {"D": 1, "CLK": 1, "RESET_N": 0}, 0) == {"IQ": 0}
    assert not pins.held(model, {"IQ": 1}, {"D": 1, "CLK": 0, "RESET_N": 0})
    assert pins.held(model, {"IQ": 0}, {"D": 1, "CLK": 0, "RESET_N": 0})

    synchroniser = Model(SYNCHRONISER)
    assert synchroniser.step({"IQ1": 1, "IQ2": 1}, {"CLK": 0, "RESET_N": 0}, 0) == {"IQ1": 0, "IQ2": 0}


def test_situations_of_flip_flop():
    found = pins.situations(Model(FLIP_FLOP))
    assert len(found) == 10
    for state, levels in found:
        assert levels["RESET_N"] or state == {"IQ": 0}
        assert not levels["CLK"] or not levels["RESET_N"] or levels["D"] == state["IQ"]


def test_situations_of_synchroniser():
    assert pins.situations(Model(SYNCHRONISER)) == [
        ({"IQ1": 0, "IQ2": 0}, {"CLK": 0, "RESET_N": 0}),
        ({"IQ1": 0, "IQ2": 0}, {"CLK": 0, "RESET_N": 1}),
        ({"IQ1": 0, "IQ2": 0}, {"CLK": 1, "RESET_N": 0}),
        ({"IQ1": 1, "IQ2": 0}, {"CLK": 0, "RESET_N": 1}),
        ({"IQ1": 1, "IQ2": 1}, {"CLK": 0, "RESET_N": 1}),
        ({"IQ1": 1, "IQ2": 1}, {"CLK": 1, "RESET_N": 1}),
    ]


def test_clear_sides_set_the_clock_first():
    assert sequential.clear_sides(Model(FLIP_FLOP)) == [
        {"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]
    assert sequential.clear_sides(Model(SYNCHRONISER)) == [{"CLK": 0}, {"CLK": 1}]


# CONSTRAINT SEARCH
def _delay_margin(critical, limit=0.66, tau=0.03, delay=0.6):
    """Clock-to-output delay less limit against offset: no output edge below critical, and a
    logarithmic rise towards it."""
    def margin(offset):
        if offset <= critical:
            return math.inf
        found = delay + tau * math.log(1 + 0.05 / (offset - critical))
        return math.inf if found > 3 * delay else found - limit
    return margin


def _peak_margin(middle, width=0.01, vdd=3.3):
    """Peak of an output that should stay low, less 10 % of the swing: high below middle."""
    return lambda offset: vdd / (1 + math.exp((offset - middle) / width)) - stimulus.LOW * vdd


def _solve(margin, low=-0.6, high=1.3):
    offsets = []

    def simulate(number, batch):
        offsets.append(batch)
        return [margin(offset) for offset in batch]

    return constraint.solve("test", low, high, simulate), offsets


def _root(margin, low, high):
    """The offset where margin crosses zero, by plain bisection to far below the tolerance."""
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (low, middle) if margin(middle) <= 0 else (middle, high)
    return high


@pytest.mark.parametrize("critical", [-0.3, 0.0, 0.21, 0.9])
def test_search_on_delay_ends_within_the_tolerance(critical):
    margin = _delay_margin(critical)
    found, rounds = _solve(margin)
    assert found == pytest.approx(_root(margin, -0.6, 1.3), abs=stimulus.TOLERANCE)
    assert len(rounds) <= stimulus.ROUNDS
    assert rounds[0][0] == -0.6 and rounds[0][-1] == 1.3


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_search_of_two_keys_either_order(first, second):
    for critical in (first, second):
        found, _ = _solve(_delay_margin(critical))
        assert found == pytest.approx(_root(_delay_margin(critical), -0.6, 1.3), abs=stimulus.TOLERANCE)


def test_search_moves_smoothly_with_the_figure():
    # a shift of the figure far below one bracket moves the result by as much, not by a step
    base, _ = _solve(_delay_margin(0.2))
    moved, _ = _solve(_delay_margin(0.2 + 1e-5))
    assert moved - base == pytest.approx(1e-5, abs=2e-6)


def test_removal_search_lands_where_the_output_stays_low():
    # Q peaks above 10 % of the swing up to +151 ps, while its edge would pass half swing at +88 ps
    peak = _peak_margin(0.151 - 0.01 * math.log(3.3 / (0.1 * 3.3) - 1))
    found, _ = _solve(peak, -0.5, 1.5)
    assert found == pytest.approx(0.151, abs=stimulus.TOLERANCE)
    assert peak(found + stimulus.TOLERANCE) <= 0


# the root of _delay_margin(0.1) lies at 0.1546 ns
@pytest.mark.parametrize("low, high, message", [
    (0.5, 1.3, "low end works, high end works"), (-0.6, 0.05, "low end fails, high end fails")])
def test_bracket_that_does_not_change_verdict(low, high, message):
    with pytest.raises(CharError, match=f"does not change verdict .*{message}"):
        constraint.solve("test", low, high, lambda n, batch: [_delay_margin(0.1)(x) for x in batch], widenings=0)


@pytest.mark.parametrize("low, high, widened", [
    (0.5, 1.3, (-0.3, 1.3)), (-0.6, 0.05, (-0.6, 0.7)), (0.9, 1.3, (-0.3, 1.3))])
def test_bracket_whose_ends_agree_is_widened(low, high, widened):
    opened = []

    def simulate(number, offsets):
        opened.append((round(min(offsets), 9), round(max(offsets), 9)))
        return [_delay_margin(0.1)(x) for x in offsets]

    found = constraint.solve("test", low, high, simulate)
    assert found == pytest.approx(_root(_delay_margin(0.1), -0.6, 1.9), abs=stimulus.TOLERANCE)
    assert widened in opened[:3]


@pytest.mark.parametrize("low, high, message", [
    # 1.1 to 1.9, then 0.3 to 1.9, and the low end still works
    (1.5, 1.9, "low end works, high end works"),
    # -0.6 to -0.4, then -0.6 to -0.2, and the high end still fails
    (-0.6, -0.5, "low end fails, high end fails")])
def test_bracket_still_agreeing_after_two_widenings(low, high, message):
    with pytest.raises(CharError, match=f"does not change verdict .*{message}"):
        _solve(_delay_margin(0.1), low, high)


@pytest.mark.parametrize("width, done", [(0.00049, True), (0.00051, False)])
def test_last_bracket_just_under_and_just_over_the_tolerance(width, done):
    bracket = constraint.Bracket("test", 0.1, 0.1 + width)
    bracket.take([0.1, 0.1 + width], [0.002, -0.001])
    if done:
        assert bracket.value() == pytest.approx(0.1 + width * 2 / 3)
    else:
        with pytest.raises(CharError, match="ps wide, not under 0.5 ps"):
            bracket.value()


def test_search_that_does_not_end_in_its_rounds():
    with pytest.raises(CharError, match="still .* ps wide after 3 rounds"):
        constraint.solve("test", -0.6, 1.3, lambda n, batch: [_delay_margin(0.1)(x) for x in batch], rounds=3)


@pytest.mark.parametrize("bad", [None, math.nan])
def test_search_without_a_figure(bad):
    with pytest.raises(CharError, match="no figure at"):
        constraint.solve("test", -0.6, 1.3, lambda n, batch: [bad] * len(batch))


def test_empty_bracket():
    with pytest.raises(CharError, match="is empty"):
        constraint.Bracket("test", 0.3, 0.3)


def test_clear_pulse_width_is_the_widest_over_the_sides(monkeypatch):
    for widths in ((0.1, 0.2, 0.15, 0.12), (0.2, 0.1, 0.12, 0.15)):
        class Timing:
            model = Model(FLIP_FLOP)
            window = 1.0

            def delay(self, slew, level):
                return 0.5

        def canned(runner, title, brackets, place, kind):
            assert sorted(key for key in brackets if key[0] == "clear_low") == [("clear_low", k) for k in range(4)]
            return {"clock_high": 0.3, "clock_low": 0.25, **{("clear_low", k): w for k, w in enumerate(widths)}}

        monkeypatch.setattr(constraint, "search", canned)
        runner = type("R", (), {"grid": stimulus.GRIDS["full"]})()
        assert constraint.pulse_widths(runner, Timing()) == \
            {"clock_high": 0.3, "clock_low": 0.25, "clear_low": 0.2}


# MARGINS
class _Measures:
    corner = TYPICAL

    def __init__(self):
        self.names, self.optional = [], []

    def measure(self, name, text):
        self.names.append(name)


HALF = TYPICAL.vdd / 2
HIGH = stimulus.HIGH * TYPICAL.vdd
LOW = stimulus.LOW * TYPICAL.vdd


@pytest.mark.parametrize("level, crossing, end, margin", [
    (1, 1.7e-9, HIGH + 1e-3, 0.7 - 0.66), (1, 1.5e-9, HIGH + 1e-3, 0.5 - 0.66), (1, 1.5e-9, HIGH, math.inf),
    (1, None, HIGH + 1e-3, math.inf), (0, 1.6e-9, LOW - 1e-3, 0.6 - 0.66), (0, 1.6e-9, LOW, math.inf),
    (0, None, LOW - 1e-3, math.inf),
])
def test_pushed_margin(level, crossing, end, margin):
    measures = _Measures()
    found = constraint.pushed(measures, {"Q": "q_0", "index": 0}, "Q", level, 1.0, 0.66, 3.0)
    assert measures.optional == ["cross_0"]
    assert found({"cross_0": crossing, "end_0": end}) == pytest.approx(margin)


@pytest.mark.parametrize("extreme, works", [(LOW, True), (LOW + 1e-3, False), (0.0, True)])
def test_peak_margin(extreme, works):
    found = constraint.peak(_Measures(), {"Q": "q_0", "index": 0}, "Q", 1.0, 2.0)
    assert (found({"peak_0": extreme}) <= 0) is works


# SLOWEST SIDE STATE AND CONDITIONS
@pytest.mark.parametrize("delays, chosen", [((0.3, 0.5), 1), ((0.5, 0.3), 0), ((0.4, 0.4), 0)])
def test_slowest_state_either_order(delays, chosen):
    points = {(0, 0, k): {"cell_fall": delay, "fall_transition": 10.0 + k} for k, delay in enumerate(delays)}
    assert logic.slowest_state(points, "cell_fall", "fall_transition", 1, 1) == [[10.0 + chosen]]
    assert logic.slowest_state(points, "cell_fall", "cell_fall", 1, 1) == [[max(delays)]]


def test_slowest_state_of_a_missing_point():
    with pytest.raises(CharError, match=r"no side state at point \(0, 1\)"):
        logic.slowest_state({(0, 0, 0): {"d": 1.0}}, "d", "d", 1, 2)


@pytest.mark.parametrize("spec", [FLIP_FLOP, SYNCHRONISER])
def test_when_of_each_clear_state_holds_in_that_state_alone(spec):
    model = Model(spec)
    sides = sequential.clear_sides(model)
    for side in sides:
        when, sdf = logic.condition(side)
        assert [logic.evaluate(when, other) for other in sides] == [other == side for other in sides]
        assert sdf == " && ".join(f"{pin} == 1'b{level}" for pin, level in side.items())
        # the clear moves every output to its cleared level in this state
        cleared = model.step(model.states()[-1], {**side, model.clear: 0}, side.get(model.clock, 0))
        assert model.outputs(cleared) != model.outputs(model.states()[-1])
        assert all(value == 0 for value in cleared.values())


# CANNED RUNS
class _Canned(stimulus.Runner):
    """Answers each measure from answer(measure, index) instead of running ngspice."""

    def __init__(self, spec, netlist, folder, answer):
        super().__init__(spec, TYPICAL, netlist, folder)
        self.answer = answer
        self.decks = []

    def start(self, state, levels):
        return {"master": 0.0}

    def run(self, deck, stop):
        self.decks.append(deck)
        # a deck of one state is answered as that state's instance
        case = re.search(r" at (\d+)$", deck.head[0])
        found = {}
        for name in deck.names:
            # a calibration deck has one instance and bare names (d1, t2)
            measure, index = name.rsplit("_", 1) if "_" in name else (name, "-1")
            found[name] = self.answer(measure, int(case.group(1)) if case else int(index))
        return found


SIDES = ["CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0", "CLK=1 D=1"]


@pytest.mark.parametrize("delays, slowest", [
    ([0.3, 0.5, 0.4, 0.2], 1), ([0.3, 0.4, 0.5, 0.2], 2), ([0.5, 0.3, 0.5, 0.2], 0),
])
def test_clear_table_keeps_each_side_state(tmp_path, delays, slowest):
    slews = [0.2, 0.6, 0.3, 0.4]
    energies = [1.1, 1.2, 1.3, 1.4]
    shape = (len(stimulus.SLEWS), len(stimulus.LOADS))

    def answer(measure, index):
        side = index % len(SIDES)
        if measure.startswith("d_"):
            return delays[side] * 1e-9
        if measure.startswith("t_"):
            return slews[side] * 1e-9
        return -energies[side] * 1e-12 / TYPICAL.vdd

    runner = _Canned(FLIP_FLOP, CHAR / "qu_hv_dfrbp_1.spice", tmp_path, answer)
    found = sequential.clear_table(runner, Model(FLIP_FLOP), stimulus.LOADS, 1.0)
    assert found["edges"] == {"Q": "fall", "Q_N": "rise"}
    assert [" ".join(f"{pin}={level}" for pin, level in side.items()) for side in found["sides"]] == SIDES
    # one deck for each table point, holding its side states
    assert len(runner.decks) == shape[0] * shape[1]
    assert all(deck.count == len(SIDES) for deck in runner.decks)

    # each state keeps its own figures
    for k in range(len(SIDES)):
        point = found["points"][(3, 2, k)]
        assert point[("Q", "cell_fall")] == pytest.approx(delays[k])
        assert point[("Q_N", "rise_transition")] == pytest.approx(slews[k] / 0.6)

    # the default arc takes the slowest state's delay, transition and energy, not a middle
    points = found["points"]
    assert logic.slowest_state(points, ("Q_N", "cell_rise"), ("Q_N", "rise_transition"), *shape)[3][2] == \
        pytest.approx(slews[slowest] / 0.6)
    # Q_N rises into the load, so its charge is taken off the supply energy
    charged = stimulus.LOADS[2] * TYPICAL.vdd ** 2
    assert logic.slowest_state(points, ("Q", "cell_fall"), ("RESET_N", "energy_fall"), *shape)[3][2] == \
        pytest.approx(energies[slowest] - charged)


# LOADS SCALED TO DRIVE
@pytest.mark.parametrize("drive", [1, 2, 4])
def test_loads_scale_with_drive(drive):
    for kind, grid in stimulus.GRIDS.items():
        found = stimulus.scaled(grid, drive)
        assert found.loads == pytest.approx([load * drive for load in grid.loads])
        assert (found.slews, found.constraint, found.capacitance) == \
            (grid.slews, grid.constraint, grid.capacitance)


def test_drive_4_runner_has_four_times_the_loads(tmp_path):
    one = stimulus.Runner(INVERTER, TYPICAL, NETLIST, tmp_path / "one")
    four = stimulus.Runner(replace(INVERTER, drive=4), TYPICAL, NETLIST, tmp_path / "four")
    assert one.grid.loads == stimulus.LOADS
    assert four.grid.loads == (0.004, 0.016, 0.048, 0.12, 0.28)
    assert four.grid.slews == one.grid.slews


@pytest.mark.parametrize("drive", [0, -2, 1.5, "4", True])
def test_drive_that_is_no_whole_multiple(drive):
    with pytest.raises(CharError, match="is not a whole number"):
        stimulus.scaled(stimulus.GRIDS["full"], drive)


def test_table_deck_loads_and_energy_at_drive_4(tmp_path):
    supply = {"e1": 1.0, "e2": 2.0}                        # pJ drawn in each half of a point

    def answer(measure, index):
        if measure in supply:
            return -supply[measure] * 1e-12 / TYPICAL.vdd
        return {"d": 0.1e-9, "t": 0.06e-9}[measure[0]]

    spec = replace(INVERTER, drive=4)
    runner = _Canned(spec, NETLIST, tmp_path, answer)
    found = logic.combinational(runner, "Y", "A", runner.grid.loads)
    loads = sorted({float(line.split()[-1][:-1]) for line in runner.decks[-1].lines if line.startswith("cy_")})
    assert loads == pytest.approx([0.004, 0.016, 0.048, 0.12, 0.28])
    assert any(line.startswith("cy_") and line.endswith(" 0.28p") for line in runner.decks[0].lines)

    # Y falls on the first edge and rises into its load on the second
    for column, load in enumerate(runner.grid.loads):
        point = found["points"][(2, column, 0)]
        assert point["fall_power"] == pytest.approx(1.0)
        assert point["rise_power"] == pytest.approx(2.0 - load * TYPICAL.vdd ** 2)
        assert point["cell_fall"] == pytest.approx(0.1)
        assert point["fall_transition"] == pytest.approx(0.1)


# TIE CELLS
@pytest.mark.parametrize("name, condition", [("qu_hv_tiehi", "Y"), ("qu_hv_tielo", "!Y")])
def test_tie_cell_has_one_state_and_no_arcs(tmp_path, name, condition):
    def answer(measure, index):
        return -2e-12 if measure == "leak" else 0.0

    runner = _Canned(SPECS[name], CHAR / "ties.spice", tmp_path, answer)
    found = characterise.combinational_cell(runner)
    assert found["arcs"] == [] and found["constraints"] == [] and found["pins"] == {}
    assert found["leakage"] == pytest.approx({condition: 2e-12 * TYPICAL.vdd * 1e12})
    assert [deck.count for deck in runner.decks] == [1, 1]
    assert any(line.startswith(".nodeset v(xdut0.hold)=") for line in runner.decks[-1].lines)


@pytest.mark.parametrize("name, condition", [("qu_hv_tiehi", "Y"), ("qu_hv_tielo", "!Y")])
def test_when_of_tie_cell(name, condition):
    assert pins.when(SPECS[name], None, {}, {}) == condition


def test_tie_cell_without_its_netlist(tmp_path):
    with pytest.raises(CharError, match="has no subcircuit qu_hv_tiehi"):
        stimulus.Runner(SPECS["qu_hv_tiehi"], TYPICAL, NETLIST, tmp_path)


# PINS AND LEAKAGE
# NAND2 cases in order: A=0 B=0, A=0 B=1, A=1 B=0, A=1 B=1. Only the first leaves Y still while a pin toggles.
NAND_CAPS = {("a", 0): 0.010, ("a", 1): 0.012, ("b", 0): 0.015, ("b", 2): 0.011}
NAND_ENERGIES = {("a", 0): 0.05, ("a", 1): 0.9, ("b", 0): 0.07, ("b", 2): 0.8}


def _pin_answer(caps, energies):
    vdd = TYPICAL.vdd

    def answer(measure, index):
        kind, _, pin = measure.partition("_")
        if kind == "qr":
            return -caps[(pin, index)] * 1e-12 * vdd
        if kind == "qf":
            return caps[(pin, index)] * 1e-12 * vdd
        if kind[:2] in ("er", "ef"):
            return -energies[(pin, index)] * (1 + int(kind[2:])) * 1e-12 / vdd
        return 0.0

    return answer


def test_pin_energy_only_from_quiet_states(tmp_path):
    runner = _Canned(_gate("!(A&B)"), CHAR / "nand2.spice", tmp_path, _pin_answer(NAND_CAPS, NAND_ENERGIES))
    found = pins.pins_and_leakage(runner, None, 1.0)
    by_slew = [1, 2, 3, 4, 5]
    found_a, found_b = found["pins"]["A"], found["pins"]["B"]
    assert (found_a["rise_capacitance"], found_a["fall_capacitance"]) == pytest.approx((0.012, 0.012))
    assert (found_b["rise_capacitance"], found_b["fall_capacitance"]) == pytest.approx((0.015, 0.015))
    for name in ("rise_power", "fall_power"):
        assert found_a[name] == pytest.approx([0.05 * k for k in by_slew])
        assert found_b[name] == pytest.approx([0.07 * k for k in by_slew])
    assert sorted(found["leakage"]) == ["!A&!B&Y", "!A&B&Y", "A&!B&Y", "A&B&!Y"]


def test_inverter_pin_has_no_quiet_state(tmp_path):
    runner = _Canned(INVERTER, NETLIST, tmp_path, _pin_answer({("a", 0): 0.004}, {("a", 0): 0.03}))
    found = pins.pins_and_leakage(runner, None, 1.0)
    assert found["pins"]["A"] == pytest.approx({"rise_capacitance": 0.004, "fall_capacitance": 0.004})


def _leakage_of_synchroniser(tmp_path, first, second):
    model = Model(SYNCHRONISER)
    cases = pins.situations(model)
    shared = [k for k, (state, levels) in enumerate(cases)
              if pins.when(SYNCHRONISER, model, state, levels) == "!CLK&RESET_N&!Q"]
    assert len(shared) == 2
    currents = dict(zip(shared, (first, second)))

    def answer(measure, index):
        if measure == "leak":
            return -currents.get(index, 1e-12)
        return 0.0

    runner = _Canned(SYNCHRONISER, CHAR / "qu_hv_rstsync_1.spice", tmp_path, answer)
    return pins.pins_and_leakage(runner, model, 1.0)["leakage"]["!CLK&RESET_N&!Q"]


@pytest.mark.parametrize("first, second", [(2e-12, 5e-12), (5e-12, 2e-12)])
def test_leakage_of_one_condition_keeps_the_worst_state(tmp_path, first, second):
    assert _leakage_of_synchroniser(tmp_path, first, second) == pytest.approx(5e-12 * TYPICAL.vdd * 1e12)


# INTERNAL NODES
def test_nodes_of_extracted_cell():
    found = stimulus.nodes(CHAR / "nand2.spice", "qu_hv_x", ["A", "B", "Y", "VDD", "VSS"])
    assert found == ["n1", "a_p"]


def test_nodes_of_cell_without_internal_nets():
    assert stimulus.nodes(NETLIST, "qu_hv_inv_1", ["A", "Y", "VDD", "VSS"]) == []


def test_nodes_of_missing_cell():
    with pytest.raises(CharError):
        stimulus.nodes(CHAR / "nand2.spice", "qu_hv_nand2_1", ["A", "B", "Y", "VDD", "VSS"])


# WHEN CONDITIONS
@pytest.mark.parametrize("level, condition", [(0, "!A&Y"), (1, "A&!Y")])
def test_when_of_inverter(level, condition):
    assert pins.when(INVERTER, None, {}, {"A": level}) == condition


@pytest.mark.parametrize("state, levels, condition", [
    ({"IQ": 1}, {"D": 1, "CLK": 0, "RESET_N": 1}, "D&!CLK&RESET_N&Q&!Q_N"),
    ({"IQ": 0}, {"D": 1, "CLK": 1, "RESET_N": 0}, "D&CLK&!RESET_N&!Q&Q_N"),
])
def test_when_of_flip_flop(state, levels, condition):
    assert pins.when(FLIP_FLOP, Model(FLIP_FLOP), state, levels) == condition


def test_when_of_inverter_without_its_pin():
    with pytest.raises(CharError, match="no level for A"):
        pins.when(INVERTER, None, {}, {})


def test_when_of_flip_flop_without_clock():
    with pytest.raises(CharError):
        pins.when(FLIP_FLOP, Model(FLIP_FLOP), {"IQ": 1}, {"D": 1, "RESET_N": 1})


# STATES BY .NODESET
@pytest.mark.parametrize("state, levels, moves", [
    ({"IQ": 1}, {"D": 0, "CLK": 1, "RESET_N": 1}, 2),
    ({"IQ": 0}, {"D": 1, "CLK": 1, "RESET_N": 1}, 2),
    ({"IQ": 0}, {"D": 0, "CLK": 0, "RESET_N": 1}, 0),
    ({"IQ": 0}, {"D": 1, "CLK": 0, "RESET_N": 0}, 1),
])
def test_reach_of_flip_flop(state, levels, moves):
    model = Model(FLIP_FLOP)
    first, found = sequential.reach(model, state, levels)
    assert len(found) == moves
    at, where = first, sequential.written(model, first)
    for pin, level in found:
        moved = {**where, pin: level}
        at, where = model.step(at, moved, where["CLK"]), moved
    assert (at, where) == (state, levels)


def test_cleared_state_cannot_hold_a_one():
    assert sequential.reach(Model(FLIP_FLOP), {"IQ": 1}, {"D": 1, "CLK": 0, "RESET_N": 0}) is None


def test_reach_of_synchroniser_after_one_edge():
    model = Model(SYNCHRONISER)
    first, moves = sequential.reach(model, {"IQ1": 1, "IQ2": 0}, {"CLK": 1, "RESET_N": 1})
    assert (first, moves) == ({"IQ1": 0, "IQ2": 0}, [("CLK", 1)])


def test_start_that_the_states_deck_did_not_write(tmp_path):
    runner = stimulus.Runner(FLIP_FLOP, TYPICAL, CHAR / "qu_hv_dfrbp_1.spice", tmp_path)
    with pytest.raises(CharError, match="the states deck did not write"):
        runner.start({"IQ": 1}, {"D": 1, "CLK": 0, "RESET_N": 1})


@pytest.mark.parametrize("analysis, card", [("tran", ".nodeset"), ("dc", ".nodeset")])
def test_start_of_an_instance(analysis, card):
    deck = stimulus.Deck("qu_hv_inv_1", ["A", "Y", "VDD", "VSS"], TYPICAL, NETLIST, "test")
    deck.analysis = analysis
    deck.add({"A": Wave(1)}, start={"n1": 3.3, "n2": 0.0})
    assert f"{card} v(xdut0.n1)=3.3 v(xdut0.n2)=0" in deck.lines


@pytest.mark.parametrize("state, data", [({"IQ": 0}, 0), ({"IQ": 1}, 1)])
def test_write_raises_data_only_to_clock_a_one_in(state, data):
    model = Model(FLIP_FLOP)
    script = sequential.Script(model, 1.0)
    script.write(state)
    assert script.waves["D"].level == data == sequential.written(model, state)["D"]
    assert script.waves["RESET_N"].level == 1 and script.waves["CLK"].level == 0


# OPTIONAL MEASURES
def test_optional_measure_that_failed_is_none():
    assert spice.parse(MEASURES, ["d1_0", "d2_0"], optional=["d2_0"]) == {"d1_0": pytest.approx(1.840025e-10),
                                                                          "d2_0": None}


@pytest.mark.parametrize("name, message", [("d3_0", "not printed"), ("t2_0", "printed as")])
def test_optional_measure_missing_or_garbled(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse(MEASURES, [name], optional=[name])


def test_truncated_output_fails():
    cut = MEASURES[:MEASURES.index("t1_0")]
    with pytest.raises(SpiceError, match="t1_0 not printed"):
        spice.parse(cut, ["d1_0", "t1_0"], optional=["t1_0"])


# GRIDS
def test_reduced_grid_has_one_pin_energy_slew():
    assert stimulus.GRIDS["reduced"].energy == (0,)
    assert stimulus.GRIDS["full"].energy == tuple(range(len(stimulus.SLEWS)))


# CELLS OF TWO STAGES WITH DATA
TWO_STAGES = SPECS["qu_hv_sync2_1"]


def _rises(deck, pin, index):
    """Start times of the rising edges of one instance's input, in ns."""
    line = next(line for line in deck.lines if line.startswith(f"v{pin.lower()}_{index} "))
    body = line.split("pwl(", 1)[1].rstrip(")")
    points = [(float(time), float(level)) for time, level in re.findall(r"(\S+)n (\S+)", body)]
    return [start for (start, low), (_, high) in zip(points, points[1:]) if high > low]


@pytest.mark.parametrize("spec, netlist, edge", [
    (FLIP_FLOP, "qu_hv_dfrbp_1.spice", 1), (TWO_STAGES, "qu_hv_sync2_1.spice", 2),
])
def test_data_0_is_measured_on_the_edge_that_shows_it(tmp_path, spec, netlist, edge):
    class Runner(_Canned):
        def run(self, deck, stop):
            self.decks.append(deck)
            return {name: 0.3e-9 for name in deck.names}

    runner = Runner(spec, CHAR / netlist, tmp_path, None)
    sequential.clock_table(runner, Model(spec), runner.grid.loads)
    deck = runner.decks[-1]
    falls = [line for line in deck.lines if line.startswith(".meas tran d_down_q_0 ")]
    assert len(falls) == 1
    after = float(re.search(r"td=(\S+)n", falls[0]).group(1))
    # the rise that raises Q, then data 0 shows on Q at the given edge after it
    assert after == pytest.approx(_rises(deck, "CLK", 0)[edge])


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("spec, netlist", [(FLIP_FLOP, "qu_hv_dfrbp_1.spice"), (TWO_STAGES, "qu_hv_sync2_1.spice")])
def test_data_constraint_is_judged_on_the_last_stage(tmp_path, monkeypatch, kind, spec, netlist):
    model = Model(spec)
    runner = _Canned(spec, CHAR / netlist, tmp_path, lambda measure, index: 0.0)
    clock = {"points": {(slew, 0): {("Q", "cell_rise"): 0.3, ("Q", "cell_fall"): 0.25}
                        for slew in range(len(stimulus.SLEWS))}}
    timing = constraint.Timing(model, clock, 1.0)
    placed = []

    def canned(runner, title, brackets, place, kind="constraint"):
        deck = runner.deck(title, kind)
        key = next(iter(brackets))
        place(deck, key, 0.1)
        placed.append((deck, key))
        return {key: 0.1 for key in brackets}

    monkeypatch.setattr(constraint, "search", canned)
    constraint.setup_hold(runner, timing, kind)
    deck, key = placed[0]
    rises = _rises(deck, "CLK", 0)
    assert len(rises) == len(spec.flip_flops)
    crossing = next(line for line in deck.lines if line.startswith(".meas tran cross_0 "))
    edge = float(re.search(r"td=(\S+)n", crossing).group(1))
    assert edge == pytest.approx(rises[-1] + runner.grid.slews[key[1]] / 2)


@pytest.mark.parametrize("spec, state", [
    (FLIP_FLOP, {"IQ": 0}), (SYNCHRONISER, {"IQ1": 1, "IQ2": 0}), (TWO_STAGES, {"IQ1": 1, "IQ2": 0}),
])
def test_low_clock_pulse_starts_one_edge_short_of_the_last_state(monkeypatch, spec, state):
    started = []

    class Runner:
        grid = stimulus.GRIDS["full"]

        def start(self, state, levels):
            started.append((state, levels))
            return {}

    class Timing:
        model = Model(spec)
        window = 1.0
        output = "Q"

        def delay(self, slew, level):
            return 0.5

    def canned(runner, title, brackets, place, kind):
        deck = type("D", (), {"corner": TYPICAL, "names": [], "optional": [],
                              "add": lambda self, waves, loads, start: {"Q": "q", "index": 0},
                              "measure": lambda self, name, text: None})()
        place(deck, "clock_low", 0.3)
        return {"clock_high": 0.3, "clock_low": 0.3, **{key: 0.2 for key in brackets if key[0] == "clear_low"}}

    monkeypatch.setattr(constraint, "search", canned)
    constraint.pulse_widths(Runner(), Timing())
    assert started[-1][0] == state
    after = Timing.model.step(state, {**started[-1][1], "CLK": 1}, 0)
    assert Timing.model.outputs(after) != Timing.model.outputs(state)


def test_asynchronous_input_cells_have_scalar_constraints_at_the_middle_slew():
    grid = stimulus.GRIDS["scalar"]
    assert [grid.slews[position] for position in grid.constraint] == [0.4]
    assert grid.slews == stimulus.SLEWS and grid.loads == stimulus.LOADS
    assert grid.energy == stimulus.GRIDS["full"].energy and grid.capacitance == stimulus.GRIDS["full"].capacitance
    tables = {spec.name: spec.tables for spec in CELLS}
    assert tables["qu_hv_sync2_1"] == tables["qu_hv_rstsync_1"] == "scalar"
    assert tables["qu_hv_dfrbp_1"] == "full"
