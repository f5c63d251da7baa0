"""Threshold mismatch copies of cells"""

import math
import re

import numpy as np

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*(\S+)", re.IGNORECASE)


class MismatchError(ValueError):
    """A netlist that can't be given a mismatch draw."""


def cell_lines(netlist_text, cell):
    """The header's port list and the body lines of one subcircuit."""
    found = []
    lines = netlist_text.splitlines()
    index = 0
    while index < len(lines):
        match = SUBCKT.match(lines[index].strip())
        if match and match.group(1).lower() == cell.lower():
            body = []
            index += 1
            while index < len(lines) and not ENDS.match(lines[index].strip()):
                if SUBCKT.match(lines[index].strip()):
                    raise MismatchError(f"{cell}: .subckt inside .subckt")
                body.append(lines[index])
                index += 1
            if index == len(lines):
                raise MismatchError(f"{cell}: no .ends")
            found.append((match.group(2).strip(), body))
        index += 1
    if not found:
        raise MismatchError(f"cell {cell} is not in the netlist")
    if len(found) > 1:
        raise MismatchError(f"cell {cell} is defined {len(found)} times")
    return found[0]


def device_fins(line):
    """Name and nfin of one transistor line, or None for any other line."""
    code = line.split("$", 1)[0].strip()
    if not code or code.startswith("*"):
        return None
    if code.startswith("+"):
        raise MismatchError(f"continuation lines are not read: {line.strip()}")
    name = code.split()[0]
    letter = name[0].lower()
    if letter in "rcvil":
        return None
    if letter == "x":
        raise MismatchError(f"subcircuit instance {name} would escape the draw")
    if letter not in "mn":
        raise MismatchError(f"unknown element {name}")
    if re.search(r"\bdelvtrand\s*=", code, re.IGNORECASE):
        raise MismatchError(f"{name} already has delvtrand")
    if re.search(r"\bm\s*=", code, re.IGNORECASE):
        raise MismatchError(f"{name} has a multiplier, which the draw does not scale")
    fins = NFIN.findall(code)
    if len(fins) != 1:
        raise MismatchError(f"{name} has no nfin")
    try:
        count = int(fins[0])
    except ValueError:
        raise MismatchError(f"{name}: nfin={fins[0]} is not a whole number") from None
    if count < 1:
        raise MismatchError(f"{name}: nfin={count}")
    return name, count


def draws(netlist_text, copies, seed, sigma_one_fin, extra=None):
    """Threshold offsets in volts, {copy: {device: volts}}, in draw order."""
    if not copies:
        raise MismatchError("no copies asked for")
    if not math.isfinite(sigma_one_fin) or sigma_one_fin < 0:
        raise MismatchError(f"sigma {sigma_one_fin} is not a standard deviation")
    generator = np.random.default_rng(seed)
    result = {}
    for copy in sorted(copies):
        _, body = cell_lines(netlist_text, copies[copy])
        result[copy] = {}
        for line in body:
            device = device_fins(line)
            if device is None:
                continue
            name, fins = device
            if name in result[copy]:
                raise MismatchError(f"{copies[copy]}: device {name} twice")
            result[copy][name] = float(generator.normal(0.0, sigma_one_fin / math.sqrt(fins)))
        if not result[copy]:
            raise MismatchError(f"{copies[copy]} has no transistors")

    # add the planted offsets
    for (copy, name), volts in (extra or {}).items():
        if copy not in result or name not in result[copy]:
            raise MismatchError(f"planted offset on {copy}.{name}, which is not drawn")
        result[copy][name] += float(volts)
    return result


def mismatched_cells(netlist_text, copies, seed, sigma_one_fin, extra=None):
    """Netlist text defining each copy with delvtrand on every transistor.

    copies maps a new subcircuit name to the cell it copies. Draws are
    normal(0, sigma_one_fin/sqrt(nfin)) from default_rng(seed), copies taken by
    sorted name and devices in file order. extra maps (copy, device) to volts
    added to that device's draw.
    """
    offsets = draws(netlist_text, copies, seed, sigma_one_fin, extra)
    text = []
    for copy in sorted(copies):
        ports, body = cell_lines(netlist_text, copies[copy])
        text.append(f".subckt {copy} {ports}")
        for line in body:
            device = device_fins(line)
            if device is None:
                text.append(line)
                continue
            code, _, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={offsets[copy][device[0]]:.6e}"
            text.append(f"{line} ${comment}" if comment else line)
        text.append(f".ends {copy}")
        text.append("")
    return "\n".join(text)
