import itertools

from .logic import evaluate, inputs, outputs, worst
from .stimulus import LEAK_SETTLE, SETTLE, CharError, Wave, nodes
from .sequential import Script, decks


def held(model, state, levels):
    """Whether moving the inputs to levels, clock last, keeps state and outputs."""
    current = {pin: 1 for pin in inputs(model.spec)}
    current[model.clock] = 0
    clock = 0
    for pin in sorted(levels, key=lambda pin: pin == model.clock):
        current[pin] = levels[pin]
        moved = model.step(state, current, clock)
        clock = current[model.clock]
        if moved != state:
            return False
    return True


def situations(model):
    """Reachable states with input levels that keep them."""
    found = []
    for state in model.states():
        for levels in itertools.product((0, 1), repeat=len(inputs(model.spec))):
            levels = dict(zip(inputs(model.spec), levels))
            if held(model, state, levels):
                found.append((state, levels))
    return found


def prepare(script, runner, model, state, levels):
    """Inputs at levels, a sequential cell started in state by .nodeset; returns the start."""
    if model is not None:
        script.begin(levels)
        return runner.start(state, levels)
    for pin in levels:
        script.set(pin, levels[pin], wait=SETTLE)
    return None


def when(spec, model, state, levels):
    """Liberty's when: input levels and the outputs they give."""
    missing = [pin for pin in inputs(spec) if pin not in levels]
    if missing:
        raise CharError(f"{spec.name}: no level for {', '.join(missing)}")
    values = dict(levels)
    if model is not None:
        values.update(model.outputs(state))
    else:
        values.update({pin: evaluate(spec.function[pin], levels) for pin in outputs(spec)})
    return "&".join(name if values[name] else f"!{name}" for name in values)


def pins_and_leakage(runner, model, window):
    """Capacitance and energy of each input pin, and leakage of each state. Each state has a
    transient of its own, from which its node voltages are read back to seed a DC solution, and
    the leakage is read there, because currents in a transient take microseconds to settle."""
    spec, vdd = runner.spec, runner.corner.vdd
    if model is None:
        cases = [({}, dict(zip(inputs(spec), levels)))
                 for levels in itertools.product((0, 1), repeat=len(inputs(spec)))]
    else:
        cases = situations(model)
    internal = nodes(runner.netlist, spec.name, runner.ports)
    slews, capacitance, energy = runner.grid.slews, runner.grid.capacitance, runner.grid.energy
    toggled = sorted({capacitance, *energy})

    # start, read back, toggle: one deck for each state
    def fill(deck, case):
        state, levels = cases[case]
        script = Script(model, window, spec)
        start = prepare(script, runner, model, state, levels)
        settled = script.time + LEAK_SETTLE
        script.time = settled + SETTLE
        toggles = {}
        for pin in inputs(spec):
            if levels[pin]:
                continue
            if model is not None:
                if not held(model, state, {**levels, pin: 1}):
                    continue
                quiet = True
            else:
                quiet = all(evaluate(spec.function[out], levels) == evaluate(spec.function[out], {**levels, pin: 1})
                            for out in outputs(spec))
            edges = {}
            for index in toggled:
                rise = script.set(pin, 1, slews[index], wait=SETTLE)
                fall = script.set(pin, 0, slews[index], wait=SETTLE)
                edges[index] = (rise, fall, script.time)
            toggles[pin] = (edges, quiet)
        nets = deck.add(script.waves, start=start)
        i = nets["index"]
        for k, node in enumerate(internal):
            deck.measure(f"n{k}_{i}", f"find v(xdut{i}.{node}) at={settled:.6g}n")
        for pin, (edges, quiet) in toggles.items():
            source = f"v{pin.lower()}_{i}"
            rise, fall, end = edges[capacitance]
            deck.measure(f"qr_{pin.lower()}_{i}", f"integ i({source}) from={rise:.6g}n to={fall:.6g}n")
            deck.measure(f"qf_{pin.lower()}_{i}", f"integ i({source}) from={fall:.6g}n to={end:.6g}n")
            if not quiet:
                continue
            for index in energy:
                rise, fall, end = edges[index]
                deck.measure(f"er{index}_{pin.lower()}_{i}", f"integ i(vvdd_{i}) from={rise:.6g}n to={fall:.6g}n")
                deck.measure(f"ef{index}_{pin.lower()}_{i}", f"integ i(vvdd_{i}) from={fall:.6g}n to={end:.6g}n")
        return {case: (i, toggles)}, script.time

    found = decks(runner, "pin capacitance, pin energy and state", "pins", list(range(len(cases))), fill)
    placed = [(*cases[case], i, toggles, values) for case, ((i, toggles), values) in sorted(found.items())]

    # leakage from DC
    dc = runner.deck("leakage of each state", "pins")
    dc.analysis = "dc"
    instances = []
    for state, levels, i, _, values in placed:
        nets = dc.add({pin: Wave(level) for pin, level in levels.items()},
                      start={node: values[f"n{k}_{i}"] for k, node in enumerate(internal)})
        j = nets["index"]
        instances.append(j)
        dc.measure(f"leak_{j}", f"find i(vvdd_{j}) at=0")
        for pin, level in levels.items():
            if level:
                dc.measure(f"leak_{pin.lower()}_{j}", f"find i(v{pin.lower()}_{j}) at=0")
    found = runner.run(dc, 0.0)

    leakage, pins = {}, {pin: [] for pin in inputs(spec)}
    for (state, levels, i, toggles, values), j in zip(placed, instances):
        current = -found[f"leak_{j}"] - sum(found[f"leak_{pin.lower()}_{j}"] for pin, level in levels.items() if level)
        power = current * vdd * 1e12
        condition = when(spec, model, state, levels)
        leakage[condition] = worst([leakage.get(condition, power), power])
        for pin, (edges, quiet) in toggles.items():
            name = pin.lower()
            entry = {"rise_capacitance": -values[f"qr_{name}_{i}"] / vdd * 1e12,
                     "fall_capacitance": values[f"qf_{name}_{i}"] / vdd * 1e12}
            if quiet:
                entry["rise_power"] = [(-values[f"er{index}_{name}_{i}"] * vdd
                                        - current * vdd * (edges[index][1] - edges[index][0]) * 1e-9) * 1e12
                                       for index in energy]
                entry["fall_power"] = [(-values[f"ef{index}_{name}_{i}"] * vdd
                                        - current * vdd * (edges[index][2] - edges[index][1]) * 1e-9) * 1e12
                                       for index in energy]
            pins[pin].append(entry)
    for pin, entries in pins.items():
        if not entries:
            raise CharError(f"{spec.name}: no state lets {pin} toggle without moving an output")
        found = {name: worst(entry[name] for entry in entries)
                 for name in ("rise_capacitance", "fall_capacitance")}
        quiet = [entry for entry in entries if "rise_power" in entry]
        for name in ("rise_power", "fall_power") if quiet else ():
            found[name] = [worst(entry[name][index] for entry in quiet) for index in range(len(energy))]
        pins[pin] = found
    return {"leakage": leakage, "pins": pins}
