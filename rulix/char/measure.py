from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from rulix.char.deck import (JUDGING_OPTIONS, SLEW_SHARE, Corner, Run, Wave, charge, internal_nets, node,
                             operating_points, simulate, transition)
from rulix.char.logic import CharError

# Each run's settling time grows with its load. Preparation edges (a latch's
# state, a side input) use the kit's fastest slew index.
LEAD = 0.1
QUIET = 0.3
SETTLE_BASE = 1.0
SETTLE_PER_PF = 30.0
STEPS_A_WINDOW = 50
PUSH_OUT = 0.01
GLITCH = 0.5
CAPACITANCE_SLEW = 0.05
CAPACITANCE_LOAD = 0.001
BISECTION_STEPS = 10
# A register is searched at the middle constraint point only, whose bracket is about a
# quarter as wide as the latch's, so eight steps give the latch's resolution.
REGISTER_STEPS = 8


@dataclass(frozen=True)
class Job:
    kind: str
    cell: object
    corner: Corner
    netlist: Path
    root: Path
    pin: str = ""
    state: tuple = ()
    slews: tuple = ()
    loads: tuple = ()
    related_slews: tuple = ()
    fast: float = 0.0
    rising: bool = True
    stored: int | None = None  # a register's state at the start of each run
    races: tuple = ()  # a register's constraint races: (pin, setup or hold, rising, side state)

    @property
    def name(self) -> str:
        state = "".join(f"_{p.lower()}{v}" for p, v in self.state)
        if self.stored is not None:
            state += f"_{self.cell.state.lower()}{self.stored}"
        edge = "" if self.kind in ("arc", "enable", "clock", "constraints", "capacitance", "leakage", "pulse") else ("_rise" if self.rising else "_fall")
        return f"{self.cell.name}_{self.corner.name}_{self.kind}_{self.pin.lower()}{state}{edge}"


def full(slew: float) -> float:
    return slew / SLEW_SHARE


def settle(load: float) -> float:
    return SETTLE_BASE + SETTLE_PER_PF * load


def driven(cell, waves: dict) -> dict:
    """Adds each partner's complementary wave and holds every other input low."""
    waves = dict(waves)
    for pin in list(waves):
        partner = cell.partner(pin)
        if partner is not None and partner not in waves:
            waves[partner] = waves[pin].complement()
    for pin in cell.inputs:
        if pin not in waves:
            partner = cell.partner(pin)
            waves[pin] = waves[partner].complement() if partner in waves else Wave(0)
    return waves


def phase_pulse(wave: Wave, after: float, before: float, fast: float, rise_slew: float) -> Wave:
    """The other phase rises at rise_slew once the phase that it follows is fully low at after,
    and falls at the fastest slew to be fully low when the next phase begins to rise at before."""
    wave.edge(after + full(rise_slew) / 2, rise_slew, 1)
    return wave.edge(before - full(fast) / 2, fast, 0)


def rising_after(moment: float, slew: float) -> Wave:
    """The other phase, rising at slew once a phase that falls at slew, centred on moment, is fully low."""
    return Wave(0).edge(moment + full(slew), slew, 1)


def side_waves(state) -> dict:
    return {pin: Wave(level) for pin, level in dict(state).items()}


def run_for(cell, waves: dict, load: float, stop: float, slew: float, currents: tuple = (),
            stored: int | None = None) -> Run:
    waves = driven(cell, waves)
    initial = register_start(cell, {pin: wave.points[0][1] for pin, wave in waves.items()}, stored)
    return Run(waves=waves, load=load, stop=stop, step=full(slew) / 10, largest_step=stop / STEPS_A_WINDOW,
               current_pins=currents, initial=initial)


def register_start(cell, levels: dict, stored: int | None) -> dict:
    """The nets that set a register's holding latch to the stored level at the start of a run.
    While the master clock is high the slave holds the state, and while it is low the master
    holds it and the open slave passes it on."""
    if not cell.register:
        return {}
    if stored not in (0, 1):
        raise CharError(f"{cell.name}: a register run needs its stored level")
    master, slave = (levels.get(cell.register[role]) for role in ("master", "slave"))
    if {master, slave} != {0.0, 1.0}:
        raise CharError(f"{cell.name}: a register run starts with one clock high and the other low")
    role = "slave" if master == 1.0 else "master"
    if role not in cell.storage:
        raise CharError(f"{cell.name}: no nets of the {role} latch in the netlist")
    one, zero = cell.storage[role]
    return {one: stored, zero: 1 - stored}


def supply_energy(result, vdd: float, start: float, stop: float) -> float:
    """Energy in pJ drawn from the supply over a window. The cell's leakage over the
    window is taken off later, from the operating points."""
    return charge(result.time, result["i(vdd)"], start, stop) * vdd


def output_edge(job, result, out: str, rises: bool, start: float, stop: float, where: str) -> tuple[float, float]:
    try:
        return transition(result.time, result[f"v(n_{out.lower()})"], job.corner.vdd, rises, start, stop)
    except CharError as error:
        raise CharError(f"{job.name}, {where}, {out}: {error}") from error


def edge_record(job, result, slew: float, load: float, middle: float, end: float, input_rises: bool,
                rises: dict) -> dict:
    """Delay and slew of each output that moves on one input edge, and the edge's energy less
    the load's C V^2 where an output rises."""
    half = full(slew) / 2
    energy = supply_energy(result, job.corner.vdd, middle - half, end)
    outputs = {}
    for out, out_rises in rises.items():
        crossed, out_slew = output_edge(job, result, out, out_rises, middle - half, end,
                                        f"slew {slew:g} ns, load {load:g} pF")
        outputs[out] = (out_rises, crossed - middle, out_slew)
        if out_rises:
            energy -= load * job.corner.vdd ** 2
    return {"slew": slew, "load": load, "input_rises": input_rises, "outputs": outputs, "energy": energy,
            "window": end - middle + half}


# COMBINATIONAL ARCS AND THE OPEN LATCH
def arc_run(job: Job) -> dict:
    """Both edges of one pin at one side state, one run a point."""
    cell, corner = job.cell, job.corner
    points = [(s, c) for s in job.slews for c in job.loads]
    runs, times = [], []
    for slew, load in points:
        window = full(slew) + settle(load) + QUIET
        first = LEAD + full(slew) / 2
        second = first + window
        wave = Wave(0).edge(first, slew, 1).edge(second, slew, 0)
        runs.append(run_for(cell, {job.pin: wave, **side_waves(job.state)}, load, second + window, slew,
                            stored=job.stored))
        times.append((first, second, second + window))
    results, seconds = simulate(cell, corner, job.netlist, runs, job.root, job.name)

    state, stored = dict(job.state), job.stored or 0
    before = {out: cell.settled(out, {**state, job.pin: 0}, stored) for out in cell.outputs}
    after = {out: cell.settled(out, {**state, job.pin: 1}, stored) for out in cell.outputs}
    moving = [out for out in cell.outputs if before[out] != after[out]]
    edges = []
    for (slew, load), (first, second, stop), result in zip(points, times, results):
        half = full(slew) / 2
        for middle, end, rising in ((first, second - half, True), (second, stop, False)):
            rises = {out: (after[out] == 1) == rising for out in moving}
            edges.append(edge_record(job, result, slew, load, middle, end, rising, rises))
    return {"job": job.name, "kind": "arc", "pin": job.pin, "state": job.state, "edges": edges, "seconds": seconds}


# LATCH ENABLE TO OUTPUT
def enable_run(job: Job) -> dict:
    """The latch closes, D moves, and the enable opens at the point's slew, once for each
    output direction. A two-phase latch's other phase rises while it is closed and falls at
    the fastest slew, to be fully low as the enable begins to rise."""
    cell, corner = job.cell, job.corner
    enable, data = cell.latch["enable"], cell.latch["data"]
    other = cell.partner(enable)
    fast = full(job.fast)
    points = [(s, c) for s in job.slews for c in job.loads]
    runs, times = [], []
    for slew, load in points:
        window = full(slew) + settle(load) + QUIET
        close_first = LEAD + fast
        data_first = close_first + fast + QUIET
        open_first = data_first + fast + QUIET + full(slew) / 2
        close_second = open_first + window
        data_second = close_second + full(slew) / 2 + fast + QUIET
        open_second = data_second + fast + QUIET + full(slew) / 2
        stop = open_second + window
        enable_wave = (Wave(1).edge(close_first, job.fast, 0).edge(open_first, slew, 1)
                       .edge(close_second, slew, 0).edge(open_second, slew, 1))
        data_wave = Wave(0).edge(data_first, job.fast, 1).edge(data_second, job.fast, 0)
        waves = {enable: enable_wave, data: data_wave}
        if other:
            waves[other] = Wave(0)
            phase_pulse(waves[other], close_first + fast / 2, open_first - full(slew) / 2, job.fast, job.fast)
            phase_pulse(waves[other], close_second + full(slew) / 2, open_second - full(slew) / 2, job.fast, job.fast)
        runs.append(run_for(cell, waves, load, stop, min(slew, job.fast)))
        times.append(((open_first, close_second - full(slew) / 2, 1), (open_second, stop, 0)))
    results, seconds = simulate(cell, corner, job.netlist, runs, job.root, job.name)

    state = cell.latch["state"]
    edges = []
    for (slew, load), windows, result in zip(points, times, results):
        for middle, end, stored in windows:
            rises = {out: cell.output(out, {state: stored}) == 1 for out in cell.outputs}
            edges.append(edge_record(job, result, slew, load, middle, end, True, rises))
    return {"job": job.name, "kind": "arc", "pin": enable, "state": (), "edges": edges, "seconds": seconds}


# REGISTER CLOCK TO OUTPUT
def clock_run(job: Job) -> dict:
    """From the stored level at the job's side state, the master clock falls at the fastest slew,
    and the slave clock rises at the point's slew once the master clock is fully low."""
    cell, corner = job.cell, job.corner
    side = dict(job.state)
    stored = cell.next_state(side, job.stored)
    before = {out: cell.settled(out, side, job.stored) for out in cell.outputs}
    after = {out: cell.settled(out, side, stored) for out in cell.outputs}
    rises = {out: after[out] == 1 for out in cell.outputs if before[out] != after[out]}
    if not rises:
        raise CharError(f"{job.name}: the clock moves no output")
    points = [(s, c) for s in job.slews for c in job.loads]
    runs, times = [], []
    for slew, load in points:
        closed = LEAD + full(job.fast) / 2
        middle = closed + full(job.fast) / 2 + full(slew) / 2
        stop = middle + full(slew) + settle(load) + QUIET
        waves = {cell.register["slave"]: Wave(0).edge(middle, slew, 1),
                 cell.register["master"]: Wave(1).edge(closed, job.fast, 0), **side_waves(job.state)}
        runs.append(run_for(cell, waves, load, stop, min(slew, job.fast), stored=job.stored))
        times.append((middle, stop))
    results, seconds = simulate(cell, corner, job.netlist, runs, job.root, job.name)

    edges = [edge_record(job, result, slew, load, middle, stop, True, rises)
             for (slew, load), (middle, stop), result in zip(points, times, results)]
    return {"job": job.name, "kind": "arc", "pin": job.pin, "state": job.state, "edges": edges, "seconds": seconds}


# CONSTRAINTS
def search(run, points: list, lows: list, highs: list, steps: int, where) -> float:
    """Checks that each point fails at its low end and works at its high end, then halves its bracket steps
    times, keeping the working end in highs. run(points, values, reference, tag) runs one deck, and the
    high ends' delays are the reference for the steps. Returns the core-seconds."""
    trial = run(points + points, lows + highs, None, "bracket")
    seconds = trial["seconds"]
    reference = trial["delays"][len(points):]
    for index, point in enumerate(points):
        if trial["works"][index]:
            raise CharError(f"{where(point)}: the cell works at {lows[index]:g} ns, the lower end of the search")
        if not trial["works"][len(points) + index]:
            raise CharError(f"{where(point)}: the cell fails at {highs[index]:g} ns, the upper end of the search")

    for step in range(steps):
        middles = [(a + b) / 2 for a, b in zip(lows, highs)]
        result = run(points, middles, reference, f"step{step}")
        seconds += result["seconds"]
        for index, works in enumerate(result["works"]):
            if works:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return seconds


def constraint_run(job: Job) -> dict:
    """Setup, hold or pulse width at each point, by a bisection of a fixed number of steps
    between ends that must fail and work."""
    if job.kind == "pulse":
        points = [(None, s, level) for s in job.related_slews for level in (0, 1)]
    else:
        points = [(d, e, None) for d in job.slews for e in job.related_slews]
    low, high = bracket(job)
    lows, highs = [low] * len(points), [high] * len(points)

    seconds = search(lambda *run: trial_run(job, *run), points, lows, highs, BISECTION_STEPS,
                     lambda point: f"{job.name} at {point}")

    values = {}
    for (d, e, level), value in zip(points, highs):
        key = (e,) if job.kind == "pulse" else (d, e)
        values[key] = max(values.get(key, -numpy.inf), value)
    return {"job": job.name, "kind": job.kind, "rising": job.rising, "values": values,
            "resolution": (high - low) / 2 ** BISECTION_STEPS, "seconds": seconds}


def bracket(job: Job) -> tuple[float, float]:
    slowest = full(max(job.slews + job.related_slews))
    if job.kind in ("setup", "hold"):
        return setup_hold_bracket(job.kind, slowest)
    return full(min(job.related_slews)) / 10, 2 * slowest + 3.0


def setup_hold_bracket(kind: str, slowest: float) -> tuple[float, float]:
    """Ends of the search that must fail and work, from the full ramp of the slowest edge."""
    if kind == "setup":
        return -slowest, 2 * slowest + 2.0
    return -2 * slowest - 2.0, slowest + 1.0


def trial_run(job: Job, points: list, values: list, reference, tag: str) -> dict:
    """One run a point: the latch is judged to work when its output ends right with no
    glitch and, where a reference delay exists, with less push-out than PUSH_OUT. A two-phase
    latch's other phase rises at the enable's slew once the enable is fully low, and a pulse
    of the enable starts once the other phase, falling at the fastest slew, is fully low."""
    cell, corner = job.cell, job.corner
    enable, data = cell.latch["enable"], cell.latch["data"]
    other = cell.partner(enable)
    load = job.loads[0]
    fast = full(job.fast)
    runs, moments = [], []
    for (d_slew, e_slew, level), value in zip(points, values):
        slowest = full(max(e_slew, d_slew or 0, job.fast))
        moment = LEAD + 2 * fast + QUIET + slowest + abs(value)
        stop = moment + abs(value) + slowest + full(e_slew) + settle(load) + QUIET
        if job.kind == "setup":
            new = 1 if job.rising else 0
            waves = {enable: Wave(1).edge(moment, e_slew, 0), data: Wave(1 - new).edge(moment - value, d_slew, new)}
        elif job.kind == "hold":
            old = 0 if job.rising else 1
            waves = {enable: Wave(1).edge(moment, e_slew, 0), data: Wave(old).edge(moment + value, d_slew, 1 - old)}
        else:
            waves = {enable: Wave(1).edge(LEAD + fast, job.fast, 0).pulse(moment, value, e_slew),
                     data: Wave(1 - level).edge(LEAD + 2 * fast + QUIET / 2, job.fast, level)}
        if other and job.kind == "pulse":
            waves[other] = phase_pulse(Wave(0), LEAD + 1.5 * fast, moment - full(e_slew) / 2, job.fast, job.fast)
            waves[other].edge(moment + value + full(e_slew), e_slew, 1)
        elif other:
            waves[other] = rising_after(moment, e_slew)
        runs.append(run_for(cell, waves, load, stop, min(e_slew, d_slew or e_slew, job.fast)))
        moments.append(moment)
    results, seconds = simulate(cell, corner, job.netlist, runs, job.root, f"{job.name}_{tag}")

    state = cell.latch["state"]
    works, delays = [], []
    for index, (((d_slew, e_slew, level), value), moment, result) in enumerate(zip(zip(points, values), moments,
                                                                                   results)):
        if job.kind == "setup":
            stored, start = (1 if job.rising else 0), moment - value
        elif job.kind == "hold":
            stored, start = (0 if job.rising else 1), moment
        else:
            stored, start = level, moment
        waves = {out: result[f"v({node(out)})"] for out in cell.outputs}
        expected = {out: cell.output(out, {state: stored}) for out in cell.outputs}
        if job.kind == "hold":
            works.append(stands(result.time, waves, expected, min(start, moment + value), corner.vdd))
            delays.append(())
        else:
            # Each output is searched from the start of the earlier of the two edges
            earliest = moment - full(e_slew) / 2
            if job.kind == "setup":
                earliest = min(earliest, start - full(d_slew) / 2)
            ok, found = captured(result.time, waves, expected, start, earliest, corner.vdd,
                                 None if reference is None else reference[index])
            works.append(ok)
            delays.append(found)
    return {"works": works, "delays": delays, "seconds": seconds}


def register_constraint_run(job: Job) -> dict:
    """Setup and hold of every race of the job at each point, searched side by side in one
    deck a step. A race is a next-state pin, setup or hold, its edge and the side state at
    which the pin decides the next state, all from the job's stored level."""
    points = [(race, d, e) for race in job.races for d in job.slews for e in job.related_slews]
    ends = [setup_hold_bracket(race[1], full(max(d, e))) for race, d, e in points]
    lows, highs = [low for low, _ in ends], [high for _, high in ends]

    def where(point):
        (pin, kind, rising, side), d, e = point
        return f"{job.name}, {kind} of {pin} {'rising' if rising else 'falling'} at {dict(side)}, {(d, e)}"

    seconds = search(lambda *run: register_trial_run(job, *run), points, lows, highs, REGISTER_STEPS, where)

    values = [(race, d, e, value) for (race, d, e), value in zip(points, highs)]
    return {"job": job.name, "kind": "constraints", "stored": job.stored, "values": values, "seconds": seconds}


def register_trial_run(job: Job, points: list, values: list, reference, tag: str) -> dict:
    """One run a point: the data pin moves before the master clock falls (setup) or after it
    (hold), and the register works when the outputs that show its state end at the level
    that the data should leave and those that stay do so with no glitch. In a setup run an
    output that moves must also do so with less push-out than PUSH_OUT from the clock edge.
    The slave clock rises at the master's slew once the master clock is fully low."""
    cell, corner = job.cell, job.corner
    master, slave = cell.register["master"], cell.register["slave"]
    load = job.loads[0]
    fast = full(job.fast)
    runs, moments = [], []
    for ((data, kind, rising, side), d_slew, e_slew), value in zip(points, values):
        slowest = full(max(e_slew, d_slew, job.fast))
        moment = LEAD + 2 * fast + QUIET + slowest + abs(value)
        stop = moment + abs(value) + slowest + full(e_slew) + settle(load) + QUIET
        if kind == "setup":
            new = 1 if rising else 0
            data_wave = Wave(1 - new).edge(moment - value, d_slew, new)
        else:
            old = 0 if rising else 1
            data_wave = Wave(old).edge(moment + value, d_slew, 1 - old)
        waves = {master: Wave(1).edge(moment, e_slew, 0), slave: rising_after(moment, e_slew), data: data_wave,
                 **side_waves(side)}
        runs.append(run_for(cell, waves, load, stop, min(e_slew, d_slew, job.fast), stored=job.stored))
        moments.append(moment)
    results, seconds = simulate(cell, corner, job.netlist, runs, job.root, f"{job.name}_{tag}", JUDGING_OPTIONS)

    works, delays = [], []
    for index, ((((data, kind, rising, side), d_slew, e_slew), value), moment, result) in enumerate(
            zip(zip(points, values), moments, results)):
        side = dict(side)
        kept = (1 if rising else 0) if kind == "setup" else (0 if rising else 1)
        stored = cell.next_state({**side, data: kept}, job.stored)
        before = {out: cell.settled(out, {**side, data: kept}, job.stored) for out in cell.state_outputs}
        expected = {out: cell.settled(out, {**side, data: kept}, stored) for out in cell.state_outputs}
        edge = moment - value if kind == "setup" else moment + value
        earliest = min(moment - full(e_slew) / 2, edge - full(d_slew) / 2)
        waves = {out: result[f"v({node(out)})"] for out in cell.state_outputs}
        # Push-out judges only setup; a hold run works once the old level is stored
        bound = None if reference is None or kind == "hold" else reference[index]
        ok, found = register_judged(result.time, waves, before, expected, moment, earliest, corner.vdd, bound)
        works.append(ok)
        delays.append(found)
    return {"works": works, "delays": delays, "seconds": seconds}


def register_judged(times, waves: dict, before: dict, expected: dict, moment: float, since: float, vdd: float,
                    reference: tuple | None) -> tuple[bool, tuple]:
    """Whether the outputs that move from before reach their expected level, no later than
    PUSH_OUT beyond the reference delays where these are given, and the others stay with no
    glitch; and the delays from the clock edge at moment of those that move."""
    missing = [out for out in waves if out not in expected or out not in before]
    if missing:
        raise CharError(f"no level to judge {', '.join(missing)} by")
    moving = [out for out in waves if expected[out] != before[out]]
    staying = [out for out in waves if out not in moving]
    ok, found = True, ()
    if staying:
        ok = stands(times, {out: waves[out] for out in staying}, expected, since, vdd)
    if ok and moving:
        ok, found = captured(times, {out: waves[out] for out in moving}, expected, moment, since, vdd, reference)
    return ok, found


def stands(times, waves: dict, expected: dict, since: float, vdd: float) -> bool:
    """Every output ends at its level and strays from it by less than GLITCH of the swing."""
    if not waves:
        raise CharError("no output to judge")
    inside = times >= since
    if not numpy.any(inside):
        raise CharError(f"no samples after {since:g} ns")
    for out, wave in waves.items():
        if not numpy.all(numpy.isfinite(wave[inside])):
            raise CharError(f"{out} has a sample that is not a finite number")
        rail = vdd * expected[out]
        if (wave[-1] > vdd / 2) != bool(expected[out]):
            return False
        if numpy.max(numpy.abs(wave[inside] - rail)) >= GLITCH * vdd:
            return False
    return True


def captured(times, waves: dict, expected: dict, start: float, search_from: float, vdd: float,
             reference: tuple | None) -> tuple[bool, tuple]:
    """Every output reaches its new level, and no later than PUSH_OUT beyond its reference delay."""
    if not waves:
        raise CharError("no output to judge")
    if reference is not None and len(reference) != len(waves):
        raise CharError(f"{len(reference)} reference delays for {len(waves)} outputs")
    delays = []
    for position, (out, wave) in enumerate(waves.items()):
        if (wave[-1] > vdd / 2) != bool(expected[out]):
            return False, tuple(delays)
        try:
            crossed, _ = transition(times, wave, vdd, bool(expected[out]), search_from, times[-1])
        except CharError:
            return False, tuple(delays)
        delay = crossed - start
        delays.append(delay)
        if reference is not None and delay > reference[position] + PUSH_OUT * abs(reference[position]):
            return False, tuple(delays)
    return True, tuple(delays)


# CAPACITANCE
def capacitance_cases(cell) -> list[tuple[str, int, dict]]:
    """Each leading pin with its first level and side state. A latch starts open, so that
    every run begins from a known state; a data pin that moves while the latch is
    closed starts at the level that the latch stores."""
    cases = []
    for pin in cell.related:
        others = [p for p in cell.related if p != pin]
        for side in cell.states(others):
            if cell.latch and pin == cell.latch["enable"]:
                cases.append((pin, 1, side))
            elif cell.latch and side.get(cell.latch["enable"]) == 0:
                cases += [(pin, 0, side), (pin, 1, side)]
            else:
                cases.append((pin, 0, side))
    return cases


def register_capacitance_cases(cell, phase: int) -> list[tuple[str, int, dict]]:
    """Each leading pin of a register, from low, at every side state that starts with the
    slave clock at the given level. The slave clock itself starts low."""
    slave = cell.register["slave"]
    cases = []
    for pin in cell.related:
        if pin == slave and phase == 1:
            continue
        others = [p for p in cell.related if p != pin]
        cases += [(pin, 0, side) for side in cell.states(others) if side.get(slave, 0) == phase]
    return cases


def capacitance_run(job: Job) -> dict:
    """Charge over swing of each pin and its partner, moved to the other level and back at
    every case. A register's cases start from one clock phase and stored level a job."""
    cell, corner = job.cell, job.corner
    slew = CAPACITANCE_SLEW
    ramp = full(slew)
    close = LEAD + full(job.fast)
    first = close + full(job.fast) + QUIET + ramp / 2
    second = first + ramp + settle(CAPACITANCE_LOAD) + QUIET
    stop = second + ramp / 2 + settle(CAPACITANCE_LOAD) + QUIET
    if cell.register:
        cases = register_capacitance_cases(cell, dict(job.state)[cell.register["slave"]])
    else:
        cases = capacitance_cases(cell)

    runs = []
    for pin, level, side in cases:
        waves = {pin: Wave(level).edge(first, slew, 1 - level).edge(second, slew, level)}
        for other, value in side.items():
            wave = Wave(1 if cell.latch and other == cell.latch["enable"] else value)
            if wave.level != value:
                wave.edge(close, job.fast, value)
            waves[other] = wave
        partner = cell.partner(pin)
        currents = (pin,) + ((partner,) if partner else ())
        runs.append(run_for(cell, waves, CAPACITANCE_LOAD, stop, min(slew, job.fast), currents, job.stored))
    results, seconds = simulate(cell, corner, job.netlist, runs, job.root, job.name)

    capacitance, passive = [], []
    for (pin, level, side), result in zip(cases, results):
        if not moves_output(cell, pin, level, side, job.stored):
            away = supply_energy(result, corner.vdd, first - ramp / 2, second - ramp / 2)
            back = supply_energy(result, corner.vdd, second - ramp / 2, stop)
            rise, fall = (away, back) if level == 0 else (back, away)
            passive.append((pin, rise, fall, second - first, stop - second + ramp / 2))
        partner = cell.partner(pin)
        for name, start in ((pin, level), (partner, 1 - level)):
            if name is None:
                continue
            source = result[f"i(v_{name.lower()})"]
            away = charge(result.time, source, first - ramp / 2, second - ramp / 2) / corner.vdd
            back = charge(result.time, source, second - ramp / 2, stop) / corner.vdd
            # Charge flows out of a source whose node rises
            rise, fall = (away, -back) if start == 0 else (back, -away)
            capacitance.append((name, rise, fall))
    return {"job": job.name, "kind": "capacitance", "capacitance": capacitance, "passive": passive,
            "seconds": seconds}


def moves_output(cell, pin: str, level: int, side: dict, stored: int | None = None) -> bool:
    """Whether moving the pin away from its first level and back moves any output. A latch
    opens at the start and stores its data, as capacitance_cases sets it up, and a register
    starts from the stored level."""
    stored = side.get(cell.latch["data"], level) if cell.latch else stored or 0
    seen, before = [], None
    for pin_level in (level, 1 - level, level):
        values = {**side, pin: pin_level}
        stored = cell.stored_after(values if before is None else before, values, stored)
        before = values
        seen.append(tuple(cell.settled(out, values, stored) for out in cell.outputs))
    return len(set(seen)) > 1


# LEAKAGE
def leakage_run(job: Job) -> dict:
    """Supply current at the DC operating point of every legal state. A closed latch is
    bistable, so its stored level is first written in a transient whose final node
    voltages seed the operating point."""
    cell, corner = job.cell, job.corner
    open_states, closed_states = [], []
    for state in cell.states(cell.related):
        if cell.latch and state[cell.latch["enable"]] == 0:
            closed_states += [(state, 0), (state, 1)]
        else:
            open_states.append((state, state.get(cell.latch["data"], 0) if cell.latch else 0))

    powers, seconds = operating_points(cell, corner, job.netlist, [cell.full_state(s) for s, _ in open_states],
                                         job.root, job.name)
    found = list(zip(open_states, powers))
    if closed_states:
        enable, data = cell.latch["enable"], cell.latch["data"]
        probes = tuple(internal_nets(job.netlist, cell.name))
        fast = full(job.fast)
        close = LEAD + fast
        later = close + fast + QUIET
        stop = later + fast + settle(CAPACITANCE_LOAD) + QUIET
        runs = []
        for state, stored in closed_states:
            data_wave = Wave(stored)
            if state[data] != stored:
                data_wave.edge(later, job.fast, state[data])
            waves = {enable: Wave(1).edge(close, job.fast, 0), data: data_wave}
            runs.append(replace(run_for(cell, waves, CAPACITANCE_LOAD, stop, job.fast), probes=probes))
        results, spent = simulate(cell, corner, job.netlist, runs, job.root, f"{job.name}_preset")
        seconds += spent
        for index, ((state, stored), result) in enumerate(zip(closed_states, results)):
            nodesets = {f"x0.{net}": float(result[f"v(x0.{net})"][-1]) for net in probes}
            nodesets.update({node(out): float(result[f"v({node(out)})"][-1]) for out in cell.outputs})
            power, spent = operating_points(cell, corner, job.netlist, [cell.full_state(state)], job.root,
                                              f"{job.name}_closed{index}", nodesets)
            seconds += spent
            found.append(((state, stored), power[0]))
    leakage = []
    for (state, stored), watts in found:
        values = dict(state)
        if cell.latch:
            values[cell.latch["state"]] = stored
        leakage.append((tuple(sorted(values.items())), watts))
    return {"job": job.name, "kind": "leakage", "leakage": leakage, "seconds": seconds}


def register_leakage_run(job: Job) -> dict:
    """Power at the DC operating point of every legal state of one clock phase and stored
    level. A short transient from the stored level writes every node, whose final voltages
    seed that state's operating point, and every output must show the stored level there."""
    cell, corner = job.cell, job.corner
    master, slave = cell.register["master"], cell.register["slave"]
    phase = dict(job.state)[slave]
    others = [p for p in cell.related if p != slave]
    states = [{**side, slave: phase} for side in cell.states(others)]
    stop = settle(CAPACITANCE_LOAD) + QUIET
    runs = [replace(run_for(cell, side_waves(state.items()), CAPACITANCE_LOAD, stop, job.fast, stored=job.stored),
                    nodes=True) for state in states]
    results, seconds = simulate(cell, corner, job.netlist, runs, job.root, f"{job.name}_preset")

    driven_nodes = {node(pin) for pin in cell.inputs} | {"vdd"}
    leakage = []
    for index, (state, result) in enumerate(zip(states, results)):
        nodesets = {net: volts for net, volts in result.nodes.items() if net.lower() not in driven_nodes}
        expected = [{out: cell.settled(out, state, job.stored) for out in cell.outputs}]
        power, spent = operating_points(cell, corner, job.netlist, [cell.full_state(state)], job.root,
                                        f"{job.name}_state{index}", nodesets, expected)
        seconds += spent
        leakage.append((tuple(sorted({**state, cell.state: job.stored}.items())), power[0]))
    return {"job": job.name, "kind": "leakage", "leakage": leakage, "seconds": seconds}


RUNNERS = {"arc": arc_run, "enable": enable_run, "clock": clock_run, "constraints": register_constraint_run,
           "setup": constraint_run, "hold": constraint_run,
           "pulse": constraint_run, "capacitance": capacitance_run, "leakage": leakage_run}


def run(job: Job) -> dict:
    if job.kind == "leakage" and job.cell.register:
        return register_leakage_run(job)
    return RUNNERS[job.kind](job)
