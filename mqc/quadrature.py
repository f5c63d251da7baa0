"""Quadrature bench measurements"""

import numpy as np

from mqc import measure, trim
from mqc.mismatch import cell_lines

PHASES = ("i", "q", "ib", "qb")
SLOTS = ("0", "1", "2")


# Netlist cuts

def element_nodes(line):
    """Name and nodes of one element line, or None for a comment or blank."""
    code = line.split("$", 1)[0].strip()
    if not code or code.startswith("*"):
        return None
    tokens = code.split()
    letter = tokens[0][0].lower()
    count = {"n": 4, "m": 4, "r": 2, "c": 2}.get(letter)
    if count is None:
        raise ValueError(f"element {tokens[0]} can't be cut")
    if len(tokens) < count + 2:
        raise ValueError(f"element {tokens[0]} has too few fields")
    return tokens[0], [node.lower() for node in tokens[1:1 + count]]


def elements(netlist_text, cell):
    """(name, nodes, line) of every element of one subcircuit."""
    ports, body = cell_lines(netlist_text, cell)
    found = []
    for line in body:
        element = element_nodes(line)
        if element:
            found.append((element[0], element[1], line))
    return ports.lower().split(), found


def input_slice(netlist_text, cell, phase, name):
    """A subcircuit NAME (phase, vdd, vss) of the detector's input on one phase, at sel 0.

    The phase reaches one transmission gate of the input rotator for each
    slot. At sel 0 phase k drives slot k, so that gate is kept on, with the
    slot's first clock inverter and the devices its output gates, and the
    wire on those nodes. The other gates are kept off, with their slot side
    at vss. The cut fails when the phase reaches anything but those gates.
    A device on the local clock that sits in a series stack keeps its drain,
    and its other stack node goes to its own rail, where the series device
    holds it while the toggle runs.
    """
    ports, found = elements(netlist_text, cell)
    for port in (phase, "vdd", "vss"):
        if port not in ports:
            raise ValueError(f"{cell} has no port {port}")
    slot = PHASES.index(phase)
    touching = [(element, nodes, line) for element, nodes, line in found if phase in nodes]
    gates = [(element, nodes, line) for element, nodes, line in touching
             if element[0].lower() in "nm" and nodes[1] != phase and phase in (nodes[0], nodes[2])]
    if len(gates) != len(touching) or len(gates) != 8:
        raise ValueError(f"{cell}: phase {phase} reaches {len(touching)} devices, not the four gates' eight")
    lines = []
    inside = None
    joined = 0
    for element, nodes, line in gates:
        tokens = line.split("$", 1)[0].split()
        far = nodes[2] if nodes[0] == phase else nodes[0]
        model = tokens[5].lower() if len(tokens) > 5 else ""
        if "nmos" not in model and "pmos" not in model:
            raise ValueError(f"{cell}: {element} does not tell its type")
        on = far == f"in_{slot}"
        if on:
            inside = far
            joined += 1
        high, low = ("vdd", "vss") if "nmos" in model else ("vss", "vdd")
        tokens[2] = high if on else low
        if not on:
            tokens[1 if nodes[0] != phase else 3] = "vss"
        lines.append(" ".join(tokens))
    if joined != 2:
        raise ValueError(f"{cell}: {joined} devices, not one gate's two, join phase {phase} to in_{slot}")
    gated = [(element, nodes, line) for element, nodes, line in found
             if element[0].lower() in "nm" and nodes[1] == inside]
    if len(gated) != 2 or any(inside in (nodes[0], nodes[2]) for _, nodes, _ in gated):
        raise ValueError(f"{cell}: {inside} gates {len(gated)} devices, not one inverter")
    first = {nodes[0] for _, nodes, _ in gated}
    if len(first) != 1:
        raise ValueError(f"{cell}: the devices on {inside} drive {sorted(first)}, not one node")
    local = first.pop()
    second = [(element, nodes, line) for element, nodes, line in found
              if element[0].lower() in "nm" and nodes[1] == local]
    if len(second) < 2:
        raise ValueError(f"{cell}: {local} gates {len(second)} devices, less than one inverter")
    outer = {nodes[0] for _, nodes, _ in second}
    keep = {inside, local, *outer, phase, "vdd", "vss"}
    wires = [(element, nodes, line) for element, nodes, line in found
             if element[0].lower() == "c" and set(nodes) <= keep]
    tied = []
    for element, nodes, line in second:
        tokens = line.split("$", 1)[0].split()
        if nodes[2] not in keep:
            model = tokens[5].lower() if len(tokens) > 5 else ""
            if "nmos" not in model and "pmos" not in model:
                raise ValueError(f"{cell}: {element} is in a stack, but its model {model or 'is missing and'} "
                                 "does not tell its type")
            tokens[3] = "vss" if "nmos" in model else "vdd"
        tied.append(" ".join(tokens))
    lines += [line for _, _, line in gated] + tied + [line for _, _, line in wires]
    return f".subckt {name} {phase} vdd vss\n" + "\n".join(lines) + f"\n.ends {name}\n"


def node_cut(netlist_text, cell, ports, inside, name, required):
    """A subcircuit NAME of the elements on the nodes inside, with the given ports.

    Every element on an inside node must have all its nodes among the ports
    and the inside nodes, and every required element must be found, so a cut
    that finds the wrong devices fails.
    """
    cell_ports, found = elements(netlist_text, cell)
    ports = [port.lower() for port in ports]
    inside = {node.lower() for node in inside}
    allowed = inside | set(ports)
    kept = []
    for element, nodes, line in found:
        if not inside & set(nodes):
            continue
        if not set(nodes) <= allowed:
            outside = sorted(set(nodes) - allowed)
            raise ValueError(f"{cell}: {element} joins the cut to {', '.join(outside)}")
        kept.append((element, line))
    names = {element.lower() for element, _ in kept}
    missing = [element for element in required if element.lower() not in names]
    if missing:
        raise ValueError(f"{cell}: the cut lacks {', '.join(missing)}")
    for port in ports:
        if port not in cell_ports and port not in {n for _, nodes, _ in found for n in nodes}:
            raise ValueError(f"{cell}: no node {port}")
    return f".subckt {name} {' '.join(ports)}\n" + "\n".join(line for _, line in kept) + f"\n.ends {name}\n"


# Waveforms

def mean_spacings(t, waves, level, start, cycles):
    """Mean of each rising-edge spacing over whole cycles of i after start.

    waves maps the phase names to signals. Returns (means, spread) in
    seconds, spread being the largest change of one spacing across cycles.
    """
    t = np.asarray(t, dtype=float)
    window = t >= start
    edges = [measure.crossings(t[window], np.asarray(waves[phase])[window], level, "rise") for phase in PHASES]
    rows = measure.edge_spacings(*edges)
    if rows.shape[0] < cycles:
        raise ValueError(f"{rows.shape[0]} whole cycles after {start:.4g} s, {cycles} needed")
    rows = rows[-cycles:]
    return rows.mean(axis=0), float(np.max(np.ptp(rows, axis=0)))


def window_mean(t, v, start, stop):
    """Mean of v over [start, stop], by the trapezoid rule on the samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


# Detector

def state_paths(sel, chop):
    """Spacings that averagers A and B take in one (sel, chop) state."""
    if sel not in range(4) or chop not in (0, 1):
        raise ValueError(f"no state sel {sel} chop {chop}")
    first, second = sel, (sel + 1) % 4
    return (second, first) if chop else (first, second)


def state_readings(drive_a, drive_b):
    """Each state's averager drives, from the four sel states at chop 0 and sel 0 at chop 1.

    drive_a[k] and drive_b[k] are the drive means at sel k, chop 0, for k
    from 0 to 3, and at sel 0, chop 1, for k = 4. The input rotator sets the
    slots by sel alone, and chop only swaps the two XORs between the
    averagers, so at chop 1 each averager reads the other one's chop-0
    spacing plus its own path's offset, the same at every sel. Returns
    {(sel, chop): (a, b, spacing_a, spacing_b)}.
    """
    if len(drive_a) != 5 or len(drive_b) != 5:
        raise ValueError("five readings of each averager are needed, four sel states at chop 0 and sel 0 at chop 1")
    offset_a = drive_a[4] - drive_b[0]
    offset_b = drive_b[4] - drive_a[0]
    states = {}
    for sel in range(4):
        for chop in (0, 1):
            spacing_a, spacing_b = state_paths(sel, chop)
            if chop:
                a, b = drive_b[sel] + offset_a, drive_a[sel] + offset_b
            else:
                a, b = drive_a[sel], drive_b[sel]
            states[(sel, chop)] = (a, b, spacing_a, spacing_b)
    return states


def pair_residual(states, truth, supply, period_ps):
    """Spacing errors (ps) that a trim to this detector's nulls leaves, through the loop's solve.

    Each pair's null error is the mean over chop of the error of the
    difference it reads. The spacings that make every pair read its null
    sum to the period, so they follow from the pseudo-inverse of the ring
    of pairs, as the loop's correction does.
    """
    null = np.zeros(4)
    for k in range(4):
        errors = []
        for chop in (0, 1):
            a, b, spacing_a, spacing_b = states[(k, chop)]
            read_a = period_ps * (1 - a / supply) - truth[spacing_a]
            read_b = period_ps * (1 - b / supply) - truth[spacing_b]
            errors.append(read_a - read_b if chop == 0 else read_b - read_a)
        null[k] = np.mean(errors)
    ring = np.eye(4) - np.roll(np.eye(4), 1, axis=1)
    residual = -np.linalg.pinv(ring) @ null
    return residual - residual.mean()


def flash_threshold(differences, decisions):
    """The input difference at which the comparator's decision flips.

    decisions are 1, 0 or None (unresolved) for ascending differences; 1
    must hold below the flip and 0 above it, with any unresolved copy
    between the last 1 and the first 0. Returns (threshold, step), the
    threshold being the middle of the bracket and step its width.
    """
    differences = np.asarray(differences, dtype=float)
    if differences.size < 2 or differences.size != len(decisions):
        raise ValueError("flash needs matching differences and decisions, two or more")
    if np.any(np.diff(differences) <= 0):
        raise ValueError("flash differences are not ascending")
    if any(decision not in (0, 1, None) for decision in decisions):
        raise ValueError("decisions must be 0, 1 or None")
    ones = [k for k, decision in enumerate(decisions) if decision == 1]
    zeros = [k for k, decision in enumerate(decisions) if decision == 0]
    if not ones or not zeros:
        raise ValueError("the flash does not span the threshold")
    low, high = max(ones), min(zeros)
    if high < low:
        raise ValueError("the flash decisions are not monotonic")
    unresolved = [k for k, decision in enumerate(decisions) if decision is None]
    if any(k < low or k > high for k in unresolved):
        raise ValueError("unresolved copies outside the flip")
    return 0.5 * (differences[low] + differences[high]), float(differences[high] - differences[low])


class FlipOutside(ValueError):
    """The comparator decided alike at every difference run, so its flip lies outside the span.

    side is "above" when every run decided 1, "below" when every run decided 0.
    """

    def __init__(self, side, low, high):
        self.side = side
        super().__init__(f"the comparator does not flip between {low * 1e3:.2f} and {high * 1e3:.2f} mV "
                         f"(its flip lies {side})")


def threshold_search(decide, low, high, step):
    """The comparator's flip on the grid low, low + step, ... high, by bisection.

    decide(differences) runs the comparator once at each difference and
    returns a decision for each, as flash_threshold takes them. Each round
    halves the bracket between the last 1 and the first 0, or each side of
    an unresolved copy. The ends are taken to decide 1 and 0 and are run
    only when the flip lies next to one. Returns (threshold, step,
    differences, decisions), the first two from flash_threshold over every
    difference that was run.
    """
    if not step > 0 or not high > low:
        raise ValueError("the search needs low < high and a positive step")
    points = int(round((high - low) / step))
    if points < 2 or abs(low + points * step - high) > 1e-6 * step:
        raise ValueError("high - low must be a whole number of steps, two or more")
    known = {}

    def run(indices):
        indices = sorted(set(indices) - set(known))
        if not indices:
            return
        decisions = list(decide([low + index * step for index in indices]))
        if len(decisions) != len(indices):
            raise ValueError(f"{len(indices)} differences run, {len(decisions)} decisions returned")
        if any(decision not in (0, 1, None) for decision in decisions):
            raise ValueError("decisions must be 0, 1 or None")
        known.update(zip(indices, decisions))

    # bisect inside the bracket
    while True:
        last_one = max((index for index, decision in known.items() if decision == 1), default=0)
        first_zero = min((index for index, decision in known.items() if decision == 0), default=points)
        if last_one >= first_zero:
            break
        unresolved = sorted(index for index, decision in known.items()
                            if decision is None and last_one < index < first_zero)
        gaps = [(last_one, unresolved[0]), (unresolved[-1], first_zero)] if unresolved else [(last_one, first_zero)]
        probes = [(begin + end) // 2 for begin, end in gaps if end - begin > 1]
        if not probes:
            break
        run(probes)

    # run the ends that the bracket rests on
    run([index for index, edge in ((0, last_one == 0), (points, first_zero == points)) if edge])
    indices = sorted(known)
    differences = np.array([low + index * step for index in indices])
    decisions = [known[index] for index in indices]
    if known.get(points) == 1 and 0 not in decisions:
        raise FlipOutside("above", low, high)
    if known.get(0) == 0 and 1 not in decisions:
        raise FlipOutside("below", low, high)
    threshold, width = flash_threshold(differences, decisions)
    return threshold, width, differences, decisions


# Trim

def trim_delays(codes, delays, top=trim.TOP):
    """Delay at every code 0 to top, linear between the measured codes."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 2:
        raise ValueError("trim table needs matching codes and delays, two or more")
    if not np.all(np.isfinite(delays)):
        raise ValueError("trim table holds a non-finite delay")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != top:
        raise ValueError(f"trim codes must ascend from 0 to {top}")
    if np.any(np.diff(delays) >= 0):
        raise ValueError("delay does not fall at every measured code")
    return np.interp(np.arange(top + 1), codes, delays)


def trimmed_spacings(untrimmed, delays, codes, middle=trim.MIDDLE):
    """Spacings after moving each phase's edge by its delay change.

    untrimmed holds the spacings at the middle code; delays is indexed by
    code; codes are the four phases' codes in the order i, q, ib, qb.
    """
    untrimmed = np.asarray(untrimmed, dtype=float)
    shift = np.array([delays[code] - delays[middle] for code in codes])
    return untrimmed + np.roll(shift, -1) - shift
