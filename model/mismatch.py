# ----------------------------------------------------------------------------
# mismatch.py: seeded threshold mismatch on every device of a block
# ----------------------------------------------------------------------------

import math
import os
import re

import numpy as np

# One sigma of delvtrand for a one-fin device, in volts; a device of n fins
# draws from a normal of SIGMA_VT / sqrt(n)
SIGMA_VT = 0.025

# The mismatch benches draw these seeds in CI. USTREL_SEEDS (for example
# "101-132" or "3,5,9") replaces them for a draw outside CI.
CI_SEEDS = tuple(range(1, 17))
SEEDS_VARIABLE = "USTREL_SEEDS"

DEVICE_MODEL = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)
NFIN = re.compile(r"^nfin=([0-9.eE+-]+)$", re.IGNORECASE)


class MismatchError(ValueError):
    """A netlist that the draw cannot read."""


def seeds(text=None):
    """Seed list of a mismatch bench: TEXT, else $USTREL_SEEDS, else the CI seeds.

    TEXT holds whole numbers and ranges (first-last) separated by commas. A
    list must hold two or more distinct seeds, since the benches take a sigma.
    """
    if text is None:
        text = os.environ.get(SEEDS_VARIABLE)
        if text is None:
            return CI_SEEDS
    chosen = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*([0-9]+)\s*(?:-\s*([0-9]+)\s*)?", part)
        if not match:
            raise MismatchError(f"seed list {text!r}: {part!r} is not a seed or a range first-last")
        first = int(match.group(1))
        last = int(match.group(2)) if match.group(2) else first
        if last < first:
            raise MismatchError(f"seed list {text!r}: range {part.strip()!r} runs backwards")
        chosen += range(first, last + 1)
    if len(set(chosen)) != len(chosen):
        raise MismatchError(f"seed list {text!r} names a seed twice")
    if len(chosen) < 2:
        raise MismatchError(f"seed list {text!r} holds fewer than two seeds")
    return tuple(chosen)



def describe(chosen):
    """Seed list as words: "1 to 16" for a run of seeds, else the seeds with commas."""
    chosen = tuple(chosen)
    if not chosen:
        raise MismatchError("no seeds to describe")
    if chosen == tuple(range(chosen[0], chosen[0] + len(chosen))):
        return f"{chosen[0]} to {chosen[-1]}" if len(chosen) > 1 else str(chosen[0])
    return ", ".join(str(seed) for seed in chosen)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _without_comment(line):
    # ngspice takes " $" as the start of an inline comment
    cut = re.search(r"\s\$", line)
    return line[:cut.start()] if cut else line


def parse(text):
    """Subcircuits of TEXT as {name (lower case): (header line, body lines)}."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt in {current[0]}")
            name = line.split()[1]
            current = (name, line, [])
        elif word == ".ends":
            if current is None:
                raise MismatchError(f"stray {line!r}")
            subckts[current[0].lower()] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current[0]} has no .ends")
    return subckts


def _instance_target(tokens):
    for index in range(len(tokens) - 1, 0, -1):
        token = tokens[index]
        if "=" not in token and token.lower() != "params:":
            return index
    raise MismatchError(f"instance without a subcircuit: {' '.join(tokens)}")


def _device_fins(tokens):
    models = [token for token in tokens[1:] if DEVICE_MODEL.match(token)]
    if len(models) != 1:
        raise MismatchError(f"device without one kit model: {' '.join(tokens)}")
    fins = [NFIN.match(token) for token in tokens]
    fins = [float(match.group(1)) for match in fins if match]
    if len(fins) != 1 or fins[0] <= 0:
        raise MismatchError(f"device without one positive nfin: {' '.join(tokens)}")
    if any(token.lower().startswith("delvtrand=") for token in tokens):
        raise MismatchError(f"device already carries delvtrand: {' '.join(tokens)}")
    return models[0], fins[0]


def mismatched(netlist_text, top, seed, sigma=SIGMA_VT, select=None):
    """Copies of TOP and everything below it, each device with its own draw.

    Returns (definitions, name, draws): the text of the copied subcircuits to
    append after NETLIST_TEXT, named after the seed so that seeds can share a deck, the name of TOP's copy, and a list of
    (instance path, model, nfin, delvtrand in V). SELECT, a function of the
    dotted instance path, limits the draw to the devices it accepts.
    """
    subckts = parse(netlist_text)
    if top.lower() not in subckts:
        raise MismatchError(f"no subcircuit {top} in the netlist")
    rng = np.random.default_rng(seed)
    draws = []
    copies = []
    count = [0]

    def expand(name, path):
        header, body = subckts[name.lower()]
        lines = []
        changed = False
        for line in body:
            code = _without_comment(line)
            tokens = code.split()
            if not tokens:
                continue
            letter = tokens[0][0].lower()
            here = f"{path}.{tokens[0]}" if path else tokens[0]
            if letter in "nm" and not tokens[0].startswith("."):
                model, nfin = _device_fins(tokens)
                if select is None or select(here):
                    shift = float(rng.normal(0.0, sigma / math.sqrt(nfin)))
                    draws.append((here, model, nfin, shift))
                    lines.append(f"{code} delvtrand={shift:.6e}")
                    changed = True
                    continue
            elif letter == "x":
                index = _instance_target(tokens)
                target = tokens[index]
                if target.lower() not in subckts:
                    raise MismatchError(f"{here} uses {target}, which the netlist does not define")
                copy = expand(target, here)
                if copy != target:
                    tokens[index] = copy
                    lines.append(" ".join(tokens))
                    changed = True
                    continue
            lines.append(line)
        if not changed:
            return name
        count[0] += 1
        copy = f"{name}__s{seed}m{count[0]}"
        head = header.split()
        head[1] = copy
        copies.append("\n".join([" ".join(head)] + lines + [f".ends {copy}"]))
        return copy

    name = expand(top, "")
    if not draws:
        raise MismatchError(f"no device below {top} takes a draw")
    definitions = f"* threshold mismatch, seed {seed}, sigma {sigma * 1e3:g} mV over sqrt(nfin)\n"
    return definitions + "\n\n".join(copies) + "\n", name, draws
