# -----------------------------------------------------------------------------
# steps.py   step maps of the two integrators against es_model's step function
# -----------------------------------------------------------------------------
# The int1_steps and int2_steps benches drive es_int1w, es_int2 and their
# loads open-loop: the input u and the DAC gates dp, dn follow a planned
# sequence, so that each cycle n is one step of each integrator,
#   x1[n+1] from x1[n], u[n] and v[n] (step size b1 (u - v vref))
#   x2[n+1] from x2[n] and x1[n]     (step size b2 x1)
# with the states read at the decision instant, the fall of clk that ends p1
# (where es_model decides and integrates). The sequence walks the states over
# their swing and visits every cell of each map: the step size in bins of
# 0.1 V (u across the full scale, both bits) against the starting state in
# bins of 0.1 V, wherever the step also ends inside the swing. A reset every
# segment of the sequence keeps the open-loop states from drifting away from
# the plan. The transistor states then go through es_model's own step
# functions (model/tb_es_step.sv), and each step is held to the model's.
#
#   plan     the sequence: steps_plan.txt and the deck's sources
#   states   the transistor states of the judged steps, for tb_es_step.sv
#   compare  transistor against model, step by step: table, worst, coverage

import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_wrdata

PERIOD = 1.0 / 12.6e6
EDGE = 0.5e-9

# nominal loop coefficients (Cs1 / Cf1, Cs2 / Cf2) and the swings the loop
# uses (x1 peaks at 0.29 V in the ideal loop with the 0.4 V tone)
B1 = 1.0 / 3.0
B2 = 1.0
FULL_SCALE = 0.6
X1_SWING = 0.3
X2_SWING = 0.5
BIN = 0.1

# How far the open-loop transistor states may come from the plan, and so how
# far inside its bin each planned start lies and how far inside the swing
# each planned state stays. x1 carries the offset of its release and the
# large steps' shortfall (at ss_cold up to 3 mV a step of 0.39 V); x2 sums
# it and its own offset (0.12 mV a cycle at tt), so its margin grows with
# the cycles since the release. With this plan x1 came within 3.8 mV of it
# and x2 within 17 mV, at most 31% of x2's margin at its age (ss_cold; tt
# and ff_hot 1.1 and 5.6 mV). Step sizes are exact (the plan's u and v).
X1_MARGIN = 0.02
X2_MARGIN = 0.01
X2_GROWTH = 0.003
STEP_MARGIN = 0.005
SWING_GUARD = 0.01
LARGE_STEP = 0.3
# visits of each cell that the plan aims at
PLAN_VISITS = 2

# the sequence: segments of cycles after a reset, as many as it takes to
# plan every cell PLAN_VISITS times; the first step after each release (the
# lead) is not judged. The first reset is as long as the block decks' (10
# cycles): after 3 from the operating point the first steps of x2 were 0.9
# to 3.7 mV off the later ones at tt, after a 3-cycle reset within the
# record none. In reset u is v vref, so that Cs1 carries no charge into the
# release.
SEGMENT_CYCLES = 16
MAX_SEGMENTS = 24
START_RESET_CYCLES = 10
RESET_CYCLES = 3
LEAD_CYCLES = 1
SEED = 23


# -----------------------------------------------------------------------------
# Maps: bins of starting state and step size
# -----------------------------------------------------------------------------

def edges(limit):
    """Bin edges of 0.1 V from -limit to +limit."""
    count = int(round(2 * limit / BIN))
    if count < 2 or abs(count * BIN - 2 * limit) > 1e-9:
        raise MeasureError(f"a range of +-{limit:g} V is not a whole number of {BIN:g} V bins")
    return np.linspace(-limit, limit, count + 1)


class Map:
    """Cells of starting state and step size of one integrator."""

    def __init__(self, start_limit, step_limit, swing):
        self.start_edges = edges(start_limit)
        self.step_edges = edges(step_limit)
        self.swing = swing
        starts = 0.5 * (self.start_edges[1:] + self.start_edges[:-1])
        steps = 0.5 * (self.step_edges[1:] + self.step_edges[:-1])
        # a cell is in the map when its centre step ends inside the swing
        self.required = np.abs(starts[:, None] + steps[None, :]) <= swing + 1e-9

    @staticmethod
    def _index(bin_edges, values):
        values = np.asarray(values, dtype=float)
        index = np.searchsorted(bin_edges, values, side="right") - 1
        inside = (values >= bin_edges[0]) & (values < bin_edges[-1])
        return np.where(inside, index, -1)

    def cells(self, starts, steps):
        """(start bin, step bin) of each step, -1 outside the map."""
        starts, steps = np.broadcast_arrays(np.asarray(starts, dtype=float),
                                            np.asarray(steps, dtype=float))
        i = self._index(self.start_edges, starts)
        j = self._index(self.step_edges, steps)
        inside = (i >= 0) & (j >= 0)
        inside[inside] = self.required[i[inside], j[inside]]
        return np.where(inside, i, -1), np.where(inside, j, -1)

    def counts(self, starts, steps):
        """Visits of each cell; cells outside the map stay at zero."""
        counts = np.zeros(self.required.shape, dtype=int)
        i, j = self.cells(starts, steps)
        keep = i >= 0
        np.add.at(counts, (i[keep], j[keep]), 1)
        return counts


def maps(vref):
    """The first integrator's map (x1 against b1 (u - v vref)) and the
    second's (x2 against b2 x1)."""
    return (Map(X1_SWING, B1 * (FULL_SCALE + vref), X1_SWING),
            Map(X2_SWING, B2 * X1_SWING, X2_SWING))


def inside_by(bin_edges, values, margin):
    """Whether each value lies at least margin inside one of the bins."""
    values = np.asarray(values, dtype=float)
    distance = np.min(np.abs(values[..., None] - bin_edges), axis=-1)
    return (distance >= margin) & (values > bin_edges[0]) & (values < bin_edges[-1])


# -----------------------------------------------------------------------------
# The plan
# -----------------------------------------------------------------------------

class Predictor:
    """The states that the plan expects: the difference equations with the
    block figures' step ratio, drift a cycle and finite gain (the transistor
    states themselves are read from the record, never from here)."""

    def __init__(self, ratio1=1.0, drift1=0.0, gain1_db=200.0, b2=B2, drift2=0.0, gain2_db=200.0):
        self.ratio1, self.drift1, self.b2, self.drift2 = ratio1, drift1, b2, drift2
        self.pole1 = self._pole(gain1_db, B1)
        self.pole2 = self._pole(gain2_db, b2)

    @staticmethod
    def _pole(gain_db, ratio):
        a = 10.0 ** (gain_db / 20.0)
        return (1.0 + 1.0 / a) / (1.0 + (1.0 + ratio) / a)

    def next(self, x1, x2, step1):
        return (self.pole1 * x1 + self.ratio1 * step1 + self.drift1,
                self.pole2 * x2 + self.b2 * x1 + self.drift2)


def input_for(step1, vref):
    """u and v that give the nominal step b1 (u - v vref); v = -sign(step)."""
    v = -1.0 if step1 > 0 else 1.0
    return step1 / B1 + v * vref, v


def plan(vref, predictor=None, segment_cycles=SEGMENT_CYCLES, max_segments=MAX_SEGMENTS,
         start_reset_cycles=START_RESET_CYCLES, reset_cycles=RESET_CYCLES,
         lead_cycles=LEAD_CYCLES, seed=SEED, segments=None):
    """The planned sequence: a row a cycle (reset, u, v, judged, planned x1,
    planned x2) and the planned visits of each map's cells.

    Segment by segment, until every cell of both maps is planned PLAN_VISITS
    times (or, given segments, that many whatever they visit). Within a
    segment, greedy over two cycles: each cycle takes the step that, with
    the best step after it, visits most of the cells still
    short of PLAN_VISITS (the first map's cells of this step and the next,
    the second map's of the next two states) and keeps every state, and the
    x2 after, inside the swing, all with the margins of their age since the
    release. A fixed-seed draw breaks ties, so the states walk."""
    if not vref > 0:
        raise MeasureError(f"vref {vref} is not positive")
    if min(start_reset_cycles, reset_cycles, lead_cycles) < 1 \
            or segment_cycles < lead_cycles + 2:
        raise MeasureError("a plan needs a reset cycle and two states a segment beyond its lead")
    predictor = predictor or Predictor()
    map1, map2 = maps(vref)
    counts1 = np.zeros(map1.required.shape, dtype=int)
    counts2 = np.zeros(map2.required.shape, dtype=int)
    rng = np.random.default_rng(seed)
    limit1 = B1 * (FULL_SCALE + vref)
    steps = np.round(np.arange(-limit1 + 0.01, limit1 - 0.005, 0.01), 6)
    steps = steps[np.abs(steps) > 1e-9]
    # judged ages of a segment: the lead and the last state are not steps
    judged = np.zeros(segment_cycles + 2, dtype=bool)
    judged[lead_cycles:segment_cycles - 1] = True

    def planned(map_, starts, sizes, margin):
        """Flat cell index of each planned step, -1 where it is not clear of the edges."""
        starts, sizes = np.broadcast_arrays(starts, sizes)
        i, j = map_.cells(starts, sizes)
        clear = (i >= 0) & inside_by(map_.start_edges, starts, margin) \
            & inside_by(map_.step_edges, sizes, STEP_MARGIN)
        return np.where(clear, i * map_.required.shape[1] + j, -1)

    def need(counts, index):
        short = np.append(np.maximum(PLAN_VISITS - counts, 0).ravel(), 0)
        return short[index]

    def margin2(age):
        return X2_MARGIN + X2_GROWTH * age

    def inside(x1, x2, age):
        return ((np.abs(x1) <= X1_SWING - SWING_GUARD)
                & (np.abs(x2) <= X2_SWING - SWING_GUARD - X2_GROWTH * age))

    def done():
        return (counts1[map1.required].min() >= PLAN_VISITS
                and counts2[map2.required].min() >= PLAN_VISITS)

    rows = []
    for segment in range(max_segments if segments is None else segments):
        # held in reset with a step of zero (u = vref and a one); the first
        # reset starts at cycle 0, the next ones in the last state cycle's p2
        held = start_reset_cycles if segment == 0 else reset_cycles
        rows += [(True, min(vref, FULL_SCALE), 1.0, False, 0.0, 0.0)] * held
        x1 = x2 = 0.0
        for age in range(segment_cycles):
            last = age + 1 == segment_cycles
            # this step s0 (axis 0) and the next s1 (axis 1): the states a,
            # b and c cycles later. The release cycle samples u = 0: x1 at
            # the decision carries the u of its own p1 through the summing
            # node's coupling to Cs1's bottom plates, and the reset, released
            # in that p1, keeps what u put there (up to 4 mV of x1 at
            # ss_cold with u at 0.5 V)
            first = steps if age else np.array([-B1 * vref, B1 * vref])
            s0, s1 = first[:, None], steps[None, :]
            x1a, x2a = predictor.next(x1, x2, s0)
            x1b, x2b = predictor.next(x1a, x2a, s1)
            x2c = x2b + predictor.b2 * x1b
            score = np.zeros((len(first), len(steps)))
            if judged[age]:
                score += need(counts1, planned(map1, np.full_like(s0, x1), s0, X1_MARGIN))
            if judged[age + 1]:
                score += need(counts2, planned(map2, x2a, predictor.b2 * x1a, margin2(age + 1)))
                score += 0.7 * need(counts1, planned(map1, np.broadcast_to(x1a, score.shape), s1,
                                                     X1_MARGIN))
            if judged[age + 2]:
                score += 0.7 * need(counts2, planned(map2, x2b, predictor.b2 * x1b,
                                                     margin2(age + 2)))
            feasible = np.ones(score.shape, dtype=bool)
            if not last:
                feasible &= inside(x1a, x2a, age + 1) & inside(0.0, x2b, age + 2)
                if age + 2 < segment_cycles:
                    feasible &= inside(x1b, x2b, age + 2) & inside(0.0, x2c, age + 3)
            if not np.any(feasible):
                raise MeasureError(f"segment {segment}, cycle {age}: no step keeps the states "
                                   "inside the swing")
            # steps over 0.3 V only where they visit a cell: OTA1 slews
            # through them and falls short by up to 3 mV (ss_cold), which the
            # plan does not predict and x2 sums
            score -= 0.2 * (np.abs(s0) > LARGE_STEP) + 0.1 * (np.abs(s1) > LARGE_STEP)
            score = np.where(feasible, score + 0.1 * rng.random(score.shape), -np.inf)
            # u within the full scale (v = -sign(s) makes every candidate so)
            step = float(first[np.unravel_index(np.argmax(score), score.shape)[0]])
            u, v = input_for(step, vref)
            if judged[age]:
                for counts, map_, start, size, margin in ((counts1, map1, x1, step, X1_MARGIN),
                                                          (counts2, map2, x2, predictor.b2 * x1,
                                                           margin2(age))):
                    index = int(planned(map_, np.array([start]), np.array([size]), margin)[0])
                    if index >= 0:
                        counts.ravel()[index] += 1
            rows.append((False, u, v, bool(judged[age]), x1, x2))
            x1, x2 = predictor.next(x1, x2, step)
        if segments is None and done():
            return rows, counts1, counts2
    if segments is not None:
        return rows, counts1, counts2
    raise MeasureError(f"{max_segments} segments of {segment_cycles} cycles do not plan every "
                       f"cell {PLAN_VISITS} times")


# -----------------------------------------------------------------------------
# The plan's files: its table and the deck's sources
# -----------------------------------------------------------------------------

PLAN_COLUMNS = "cycle reset u_v v judged x1_plan_v x2_plan_v"


def write_plan(path, rows):
    with open(path, "w") as handle:
        handle.write(f"# {PLAN_COLUMNS}\n")
        for n, (reset, u, v, judged, x1, x2) in enumerate(rows):
            handle.write(f"{n} {int(reset)} {u:.6f} {v:+.0f} {int(judged)} {x1:.6f} {x2:.6f}\n")


def read_plan(path):
    """The plan's columns as arrays; a garbled plan fails."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 3 or table.shape[1] != 7:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                           f"expected 7 ({PLAN_COLUMNS})")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    cycle, reset, u, v, judged = (table[:, k] for k in range(5))
    if np.any(cycle != np.arange(len(cycle))):
        raise MeasureError(f"{path}: cycles are not 0, 1, 2, ...")
    if not set(np.unique(reset)) <= {0.0, 1.0} or not set(np.unique(judged)) <= {0.0, 1.0}:
        raise MeasureError(f"{path}: reset and judged must be 0 or 1")
    if not set(np.unique(v)) <= {-1.0, 1.0}:
        raise MeasureError(f"{path}: v must be +1 or -1")
    if np.any(np.abs(u) > FULL_SCALE + 1e-6):
        raise MeasureError(f"{path}: u beyond the full scale of {FULL_SCALE} V")
    reset, judged = reset > 0, judged > 0
    if not reset[0]:
        raise MeasureError(f"{path}: the plan does not start in reset")
    if judged[-1] or np.any(judged[:-1] & (reset[:-1] | reset[1:])):
        raise MeasureError(f"{path}: a judged step without its state and the next out of reset")
    if not np.any(judged):
        raise MeasureError(f"{path}: no judged step")
    return {"reset": reset, "u": u, "v": v, "judged": judged}


def pwl(changes, initial, at, edge=EDGE):
    """PWL points of a level that starts at initial and takes value[n] at
    at(n), with an edge of edge, for changes = [value[0], value[1], ...]."""
    points = [(0.0, initial)]
    level = initial
    for n, value in enumerate(changes):
        if value != level:
            start = at(n)
            if start <= points[-1][0]:
                raise MeasureError(f"change {n} at {start:g} s is not after the one before it")
            points += [(start, level), (start + edge, value)]
            level = value
    return points


def source(name, plus, minus, points):
    pairs = [f"{t:.6e} {value:.6g}" for t, value in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for k in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def stimulus(plan_rows, vdd):
    """The deck's sources of the plan: u a side about vcm_in (each cycle's
    sample changes three quarters into the cycle before it, in p2, where
    Cs1's bottom plates are on the reference), dp and dn (a quarter period
    into their cycle, in p1, where p2d is low), rst_n (falls three quarters
    into the last state cycle of a segment, rises a quarter into the release
    cycle)."""
    reset = [bool(row[0]) for row in plan_rows]
    u = [row[1] for row in plan_rows]
    v = [row[2] for row in plan_rows]
    if not reset[0]:
        raise MeasureError("the plan does not start in reset")
    cycles = len(plan_rows)
    u_at = lambda n: (n - 0.25) * PERIOD
    gate_at = lambda n: (n + 0.25) * PERIOD
    # rst_n's value from each instant: low from the last state cycle's p2,
    # high from the release cycle's p1
    rst_levels, rst_times = [], []
    for n in range(1, cycles):
        if reset[n] and not reset[n - 1]:
            rst_levels.append(0.0)
            rst_times.append((n - 0.25) * PERIOD)
        elif reset[n - 1] and not reset[n]:
            rst_levels.append(vdd)
            rst_times.append((n + 0.25) * PERIOD)
    text = f"* the plan's sources: {cycles} cycles\n"
    text += f".param steps_cycles = {cycles}\n"
    text += source("vinp", "inp_s", "vcm_in", pwl([x / 2 for x in u[1:]], u[0] / 2,
                                                   lambda k: u_at(k + 1)))
    text += source("vinn", "inn_s", "vcm_in", pwl([-x / 2 for x in u[1:]], -u[0] / 2,
                                                   lambda k: u_at(k + 1)))
    dp = [vdd if x > 0 else 0.0 for x in v]
    dn = [0.0 if x > 0 else vdd for x in v]
    text += source("vdp", "dp_s", "0", pwl(dp[1:], dp[0], lambda k: gate_at(k + 1)))
    text += source("vdn", "dn_s", "0", pwl(dn[1:], dn[0], lambda k: gate_at(k + 1)))
    text += source("vrstn", "rstn_s", "0", pwl(rst_levels, 0.0, lambda k: rst_times[k]))
    return text


# -----------------------------------------------------------------------------
# Transistor states and the comparison
# -----------------------------------------------------------------------------

def falling_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def record_states(path, plan, vdd):
    """x1[n] and x2[n] of every cycle of the plan at its decision instant, the
    fall of clk that ends p1 of cycle n; the record's clock and reset must be
    the plan's."""
    wave = read_wrdata(path, ["clk", "rst_n", "x1", "x2"])
    cycles = len(plan["reset"])
    falls = falling_edges(wave["time"], wave["clk"], vdd / 2)
    if len(falls) < cycles:
        raise MeasureError(f"{path}: {len(falls)} falls of clk, {cycles} needed")
    falls = falls[:cycles]
    expected = (np.arange(cycles) + 0.5) * PERIOD
    if np.max(np.abs(falls - expected)) > 2e-9:
        raise MeasureError(f"{path}: clk does not fall half a period into each cycle")
    held = np.interp(falls, wave["time"], wave["rst_n"]) < vdd / 2
    if np.any(held != plan["reset"]):
        n = int(np.nonzero(held != plan["reset"])[0][0])
        raise MeasureError(f"{path}: rst_n at cycle {n}'s decision is not the plan's")
    return np.interp(falls, wave["time"], wave["x1"]), np.interp(falls, wave["time"], wave["x2"])


def judged_steps(plan, x1, x2):
    """Cycle, x1, x2, u, v of each judged step and the transistor states after
    it; the u sampled in the next p1; the states and u of the decision before
    and whether that one was out of reset (running)."""
    n = np.nonzero(plan["judged"])[0]
    if np.any(n < 1):
        raise MeasureError("a judged step at the plan's first cycle has no decision before it")
    return {"cycle": n, "x1": x1[n], "x2": x2[n], "u": plan["u"][n], "v": plan["v"][n],
            "x1_next": x1[n + 1], "x2_next": x2[n + 1], "u_next": plan["u"][n + 1],
            "x1_last": x1[n - 1], "x2_last": x2[n - 1], "u_last": plan["u"][n - 1],
            "running": ~plan["reset"][n - 1]}


STATE_COLUMNS = "x1 x2 u v u_next x1_last x2_last u_last running"


def write_states(path, steps):
    """tb_es_step.sv's input, a judged step a line (STATE_COLUMNS)."""
    with open(path, "w") as handle:
        handle.write(f"# {STATE_COLUMNS}: the states at the decision before each judged step, "
                     "the u of its p1 and the next, the decision before it (V), and 1 where "
                     "that one was out of reset\n")
        for k in range(len(steps["cycle"])):
            handle.write(f"{steps['x1'][k]:.9e} {steps['x2'][k]:.9e} {steps['u'][k]:.9e} "
                         f"{steps['v'][k]:+.0f} {steps['u_next'][k]:.9e} "
                         f"{steps['x1_last'][k]:.9e} {steps['x2_last'][k]:.9e} "
                         f"{steps['u_last'][k]:.9e} {int(steps['running'][k])}\n")


def read_model(path, count):
    """tb_es_step.sv's output: the model's x1 and x2 after each step."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape != (count, 2):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                           f"expected {count} rows of 2 (x1 x2)")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    return table[:, 0], table[:, 1]


def integrator_view(steps, model, integrator, vref):
    """Starting state, nominal step size, transistor and model state after
    each step of one integrator."""
    if integrator == 1:
        return (steps["x1"], B1 * (steps["u"] - steps["v"] * vref), steps["x1_next"], model[0])
    if integrator == 2:
        return steps["x2"], B2 * steps["x1"], steps["x2_next"], model[1]
    raise MeasureError(f"no integrator {integrator}")


def worst(differences, count=5):
    """Indices of the largest absolute differences, largest first (the
    earlier of equal ones first)."""
    size = np.abs(np.asarray(differences, dtype=float))
    return list(np.argsort(-size, kind="stable")[:count])


def write_table(path, steps, model, vref):
    d1 = steps["x1_next"] - model[0]
    d2 = steps["x2_next"] - model[1]
    with open(path, "w") as handle:
        handle.write("# cycle x1 x2 u v step1 | x1_next transistor model difference_uv "
                     "| x2_next transistor model difference_uv (V unless marked)\n")
        for k, n in enumerate(steps["cycle"]):
            handle.write(f"{n:4d} {steps['x1'][k]:+.6f} {steps['x2'][k]:+.6f} "
                         f"{steps['u'][k]:+.4f} {steps['v'][k]:+.0f} "
                         f"{B1 * (steps['u'][k] - steps['v'][k] * vref):+.4f} | "
                         f"{steps['x1_next'][k]:+.7f} {model[0][k]:+.7f} {d1[k] * 1e6:+9.2f} | "
                         f"{steps['x2_next'][k]:+.7f} {model[1][k]:+.7f} {d2[k] * 1e6:+9.2f}\n")


def report(steps, model, integrator, vref):
    """The comparison's figures and lines for one integrator; raises when a
    cell of its map was not visited."""
    starts, sizes, transistor, predicted = integrator_view(steps, model, integrator, vref)
    difference = transistor - predicted
    map_ = maps(vref)[integrator - 1]
    counts = map_.counts(starts, sizes)
    required = map_.required
    empty = int(np.count_nonzero(required & (counts == 0)))
    name = f"x{integrator}"
    lines = [f"steps = {len(difference)}",
             f"worst_uv = {np.max(np.abs(difference)) * 1e6:.2f}",
             f"rms_uv = {np.sqrt(np.mean(difference ** 2)) * 1e6:.2f}",
             f"mean_uv = {np.mean(difference) * 1e6:.2f}",
             f"map_cells = {int(np.count_nonzero(required))}",
             f"map_steps = {int(counts.sum())}",
             f"empty_cells = {empty}",
             f"fewest_visits = {int(counts[required].min())}",
             f"{name}_peak_v = {np.max(np.abs(starts)):.4f}"]
    step_name = "b1 (u - v vref)" if integrator == 1 else "b2 x1"
    lines.append(f"# worst steps of {name} (transistor less model):")
    for k in worst(difference):
        lines.append(f"#   cycle {steps['cycle'][k]}: x1 {steps['x1'][k]:+.4f} V, x2 "
                     f"{steps['x2'][k]:+.4f} V, u {steps['u'][k]:+.4f} V, v {steps['v'][k]:+.0f}, "
                     f"step {sizes[k]:+.4f} V: {name} after {transistor[k]:+.6f} V, model "
                     f"{predicted[k]:+.6f} V, {difference[k] * 1e6:+.1f} uV")
    lines.append(f"# visits of each cell, {name} from {map_.start_edges[0]:+.1f} V (rows) against "
                 f"{step_name} from {map_.step_edges[0]:+.1f} V (columns), 0.1 V bins, "
                 "'.' outside the map:")
    for i in range(required.shape[0]):
        cells = [f"{counts[i, j]:3d}" if required[i, j] else "  ." for j in range(required.shape[1])]
        lines.append(f"#   {map_.start_edges[i]:+.1f} " + " ".join(cells))
    if empty:
        i, j = np.nonzero(required & (counts == 0))
        where = ", ".join(f"{name} {map_.start_edges[a]:+.1f} V, step {map_.step_edges[b]:+.1f} V"
                          for a, b in zip(i, j))
        raise MeasureError("\n".join(lines) + f"\n{empty} cells of the map not visited: {where}")
    return lines


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.steps")
    commands = parser.add_subparsers(dest="command", required=True)

    planning = commands.add_parser("plan", help="the sequence, its table and the deck's sources")
    planning.add_argument("--vref", type=float, required=True)
    planning.add_argument("--vdd", type=float, required=True)
    planning.add_argument("--plan", required=True, help="the plan's table to write")
    planning.add_argument("--stimulus", required=True, help="the deck's sources to write")
    planning.add_argument("--ratio1", type=float, default=1.0,
                          help="first integrator's steps over b1 (u - v vref)")
    planning.add_argument("--drift1", type=float, default=0.0, help="x1's drift a cycle (V)")
    planning.add_argument("--gain1-db", type=float, default=200.0)
    planning.add_argument("--b2", type=float, default=B2)
    planning.add_argument("--drift2", type=float, default=0.0, help="x2's drift a cycle (V)")
    planning.add_argument("--gain2-db", type=float, default=200.0)

    reading = commands.add_parser("states", help="the judged steps' states for tb_es_step.sv")
    reading.add_argument("record")
    reading.add_argument("plan")
    reading.add_argument("--vdd", type=float, required=True)
    reading.add_argument("--out", required=True)

    comparing = commands.add_parser("compare", help="transistor steps against the model's")
    comparing.add_argument("record")
    comparing.add_argument("plan")
    comparing.add_argument("model")
    comparing.add_argument("--vdd", type=float, required=True)
    comparing.add_argument("--vref", type=float, required=True)
    comparing.add_argument("--integrator", type=int, choices=[1, 2], required=True)
    comparing.add_argument("--table", required=True)

    args = parser.parse_args(argv)
    if args.command == "plan":
        predictor = Predictor(args.ratio1, args.drift1, args.gain1_db, args.b2, args.drift2,
                              args.gain2_db)
        rows, counts1, counts2 = plan(args.vref, predictor)
        write_plan(args.plan, rows)
        with open(args.stimulus, "w") as handle:
            handle.write(stimulus(rows, args.vdd))
        map1, map2 = maps(args.vref)
        judged = sum(1 for row in rows if row[3])
        print(f"plan_cycles = {len(rows)}")
        print(f"plan_steps = {judged}")
        for name, counts, map_ in (("int1", counts1, map1), ("int2", counts2, map2)):
            print(f"plan_{name}_fewest_visits = {int(counts[map_.required].min())}")
    else:
        plan_ = read_plan(args.plan)
        x1, x2 = record_states(args.record, plan_, args.vdd)
        steps = judged_steps(plan_, x1, x2)
        if args.command == "states":
            write_states(args.out, steps)
            print(f"states = {len(steps['cycle'])}")
        else:
            model = read_model(args.model, len(steps["cycle"]))
            write_table(args.table, steps, model, args.vref)
            print("\n".join(report(steps, model, args.integrator, args.vref)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
