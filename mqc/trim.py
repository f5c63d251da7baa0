"""Trim-bit drivers"""

BITS = 8
MIDDLE = 2 ** (BITS - 1)
TOP = 2 ** BITS - 1
SUPPLY = "vlogic"
# Drive each line as a small logic buffer would: a one-fin inverter, then a
# two-fin one, the weak end of the logic's output cells.
FIRST_FINS = 1
LAST_FINS = 2


def bits(code, count=BITS):
    """The bits of code, most significant first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** count:
        raise ValueError(f"trim code {code!r} is not a whole number from 0 to {2 ** count - 1}")
    return [(code >> bit) & 1 for bit in range(count - 1, -1, -1)]


def line_names(prefix, count=BITS):
    """Trim line names of one buffer, most significant first, as its ports take them."""
    return [f"{prefix}{bit}" for bit in range(count - 1, -1, -1)]


def supply():
    """The logic supply of the drivers, its own source at the corner's vdd."""
    return f"V{SUPPLY} {SUPPLY} 0 {{vdd}}"


def driver(line, level):
    """SPICE lines of one bit: its own source through two inverters onto the line, with the line's wire."""
    if level not in (0, 1):
        raise ValueError(f"bit level {level!r} is neither 0 nor 1")
    source = f"{line}_source"
    inner = f"{line}_inner"
    return "\n".join([
        f"V{line} {source} 0 {'{vdd}' if level else '0'}",
        f"N{line}_an {inner} {source} 0 0 nmos_lvt l=21n nfin={FIRST_FINS}",
        f"N{line}_ap {inner} {source} {SUPPLY} {SUPPLY} pmos_lvt l=21n nfin={FIRST_FINS}",
        f"N{line}_bn {line} {inner} 0 0 nmos_lvt l=21n nfin={LAST_FINS}",
        f"N{line}_bp {line} {inner} {SUPPLY} {SUPPLY} pmos_lvt l=21n nfin={LAST_FINS}",
        f"Cw_{line} {line} 0 {{cwire}}",
    ])


def drivers(prefix, code):
    """The drivers of one buffer's lines at code, and the lines in port order."""
    lines = line_names(prefix)
    return "\n".join(driver(line, level) for line, level in zip(lines, bits(code))), " ".join(lines)


def logic(codes):
    """The logic supply and the drivers of every buffer, codes mapping each line prefix to its code."""
    return "\n".join([supply()] + [drivers(prefix, code)[0] for prefix, code in codes.items()])


def buffer_state(code, instance, high="{vdd}", low="0"):
    """Levels of a phase buffer's own trim nodes at code, for a uic start.

    instance is the buffer's path (xbuf_i, or xdut.xbuf_i in the top). Each
    bit is inverted onto trimb, then again onto plate.
    """
    levels = {}
    for level, bit in zip(bits(code), range(BITS - 1, -1, -1)):
        levels[f"{instance}.trimb{bit}"] = low if level else high
        levels[f"{instance}.plate{bit}"] = high if level else low
    return levels


def start_state(prefix, code, instance, high="{vdd}", low="0"):
    """Levels of one buffer's drivers, lines and own trim nodes at code, for a uic start."""
    levels = {}
    for line, level in zip(line_names(prefix), bits(code)):
        levels[f"{line}_inner"] = low if level else high
        levels[line] = high if level else low
    levels.update(buffer_state(code, instance, high, low))
    return levels


def ic_lines(levels, card=".ic", per_line=4):
    """.ic (or .nodeset) lines for a mapping of node to level, a few nodes a line."""
    items = [f"v({node})={value}" for node, value in levels.items()]
    return "\n".join(f"{card} " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line))
