# ----------------------------------------------------------------------------
# dcmismatch.py: DC decks of the DAC and ring control over seeds
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from model import mismatch, spice
from model.measure import MeasureError

BANDS = 32
UNITS = 31
SEEDS = mismatch.seeds()

# Bias and DAC alone, with vctl brought out
DAC_WRAPPER = """
.subckt mm_dac code0 code1 code2 code3 high low vctl vdd vss
xbias high low nbias_ring pbias_dac pbias_prop nbias_prop vdd vss bias
xdac code0 code1 code2 code3 pbias_dac vctl vmid vdd vss dac
.ends mm_dac
"""

# Bias, DAC and the stopped ring, whose sum diode carries a probe
RING_WRAPPER = """
.subckt mm_ring code0 code1 code2 code3 {bands} high low vdd vss
xbias high low nbias_ring pbias_dac pbias_prop nbias_prop vdd vss bias
xdac code0 code1 code2 code3 pbias_dac vctl vmid vdd vss dac
xring vctl vmid low ck ckb nbias_ring {bands} vdd vss ring_dc
.ends mm_ring
""".format(bands=" ".join(f"band{unit}" for unit in range(UNITS)))


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def probed_ring(netlist_text):
    """A copy of the ring, ring_dc, whose sum diode Npd feeds ps through the source vpd."""
    match = re.search(r"^\.subckt\s+ring\s.*?^\.ends\b[^\n]*$", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("the netlist holds no ring subcircuit")
    text = match.group(0)
    text, count = re.subn(r"^(Npd\s+)ps(\s+ps\s+vdd\s)", r"\1psd\2", text, flags=re.M)
    if count != 1:
        raise MeasureError("the ring has no single sum diode Npd from ps to vdd")
    text = re.sub(r"^\.subckt\s+ring\b", ".subckt ring_dc", text, flags=re.I)
    text = re.sub(r"^\.ends\b[^\n]*$", "vpd psd ps 0\n.ends ring_dc", text, flags=re.M)
    return text


def seeded(netlist_text, wrapper, top, seed):
    """Definitions and top name for one seed, None for the nominal copy.

    Copy names carry the seed, so several seeds can share a deck.
    """
    if seed is None:
        return "", top
    definitions, name, _ = mismatch.mismatched(netlist_text + wrapper, top, seed)
    return definitions, name


def code_sources(drive=None):
    """Code lines from vc and band lines from vb, both DC levels (drive: B-source
    lines for vc and vb, or None for plain sources)."""
    lines = list(drive or ["vc vc 0 0", "vb vb 0 0"]) + ["vhigh high 0 {vdd}", "vlow low 0 0"]
    for bit in range(4):
        lines.append(f"bcode{bit} code{bit} 0 v = {{vdd}} * (floor(v(vc)/{2 ** bit} + 0.01)"
                     f" - 2*floor(v(vc)/{2 ** (bit + 1)} + 0.01) > 0.5 ? 1 : 0)")
    for unit in range(UNITS):
        lines.append(f"bband{unit} band{unit} 0 v = {{vdd}} * (v(vb) > {unit}.5 ? 1 : 0)")
    return lines


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in rows[0]]
    try:
        values = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numeric") from error
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path}: {values.shape} values under {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a NaN or infinite value")
    return {name: values[:, index] for index, name in enumerate(names)}


# The code steps swing the kit inverters rail to rail, and the default sparse solver
# fell back to gmin stepping at every point of a sweep, about twice as slow as KLU.
# KLU lost a 17-copy DAC deck at one code, and a one-copy DAC deck with pivrel=1e-2,
# which the ring deck needs at tt, so each deck holds one copy and the other
# settings stay as fallbacks.
# Seed 14 of the ring deck at tt stopped at code 4 with all three, and the
# longer iteration limits with a smaller gmin take over there.
DAC_SOLVERS = ("klu", "klu pivrel=1e-2", "", "gmin=1e-10 itl2=500 itl6=500")
RING_SOLVERS = ("klu pivrel=1e-2", "klu", "", "gmin=1e-10 itl2=500 itl6=500")


def control_lines(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, ".endc"]


# ----------------------------------------------------------------------------
# DAC levels on vctl
# ----------------------------------------------------------------------------

def label_of(seed):
    return "nominal" if seed is None else f"s{seed}"


def run_solved(name, make_deck, folder, header, netlist, expect, solvers, includes=()):
    """Run a deck with each solver setting in turn until it completes."""
    for attempt, solver in enumerate(solvers, 1):
        try:
            return spice.run(name, make_deck(solver), folder, header, netlist, includes=includes, expect=expect)
        except spice.SpiceError:
            if attempt == len(solvers):
                raise


def dac_deck(netlist_text, seed, solver):
    """Bias and DAC of one seed (None for the nominal copy), swept over the codes."""
    text, name = seeded(netlist_text, DAC_WRAPPER, "mm_dac", seed)
    label = label_of(seed)
    body = ["dc vc 0 15 1", f"wrdata dac_levels.txt v(vc) v(vctl_{label})", "echo dac_done = 1"]
    return "\n".join([DAC_WRAPPER, text, "vsup vdd 0 {vdd}", *code_sources(),
                      f"x{label} code0 code1 code2 code3 high low vctl_{label} vdd 0 {name}",
                      f".option {solver}" if solver else "", *control_lines(body)])


def dac_levels(netlist, workdir, header, seeds=SEEDS):
    """vctl (V) at codes 0 to 15: the nominal copy and {seed: levels}."""
    netlist_text = Path(netlist).read_text()
    result = {}
    for seed in (None, *seeds):
        folder = Path(workdir) / "dac_mismatch" / label_of(seed)
        run_solved("dac_levels", lambda solver: dac_deck(netlist_text, seed, solver), folder, header, netlist,
                   ["dac_done"], DAC_SOLVERS)
        result[seed] = level_column(read_columns(folder / "dac_levels.txt"), seed, "vctl")
    return result[None], {seed: result[seed] for seed in seeds}


def level_column(table, seed, prefix):
    codes = table.get("v(vc)")
    if codes is None or codes.shape != (16,) or not np.allclose(codes, np.arange(16)):
        raise MeasureError("the DAC sweep did not step through codes 0 to 15")
    column = table.get(f"v({prefix}_{label_of(seed)})")
    if column is None:
        raise MeasureError(f"the DAC sweep printed no level for {label_of(seed)}")
    return column


# ----------------------------------------------------------------------------
# Ring control current
# ----------------------------------------------------------------------------

def setting_drive(settings):
    """B-sources that step vb and vc through the (band, code) settings as the swept source vs counts."""
    if not settings:
        raise MeasureError("a ring sweep needs at least one setting")
    lines = ["vs vs 0 0"]
    for node, column in (("vb", 0), ("vc", 1)):
        values = [int(item[column]) for item in settings]
        terms = [str(values[0])]
        terms += [f"{after - before} * (v(vs) > {index - 0.5} ? 1 : 0)"
                  for index, (before, after) in enumerate(zip(values, values[1:]), 1) if after != before]
        lines.append(f"b{node} {node} 0 v = " + " + ".join(terms))
    return lines


def ring_deck(netlist_text, seed, settings, solver):
    """Control current at each (band, code) setting in turn."""
    text, name = seeded(netlist_text, RING_WRAPPER, "mm_ring", seed)
    lines = " ".join(f"band{unit}" for unit in range(UNITS))
    body = [
        f"dc vs 0 {len(settings) - 1} 1",
        "wrdata ring_points.txt v(vb) v(vc) i(v.xfix.xring.vpd)",
        "echo ring_done = 1",
    ]
    return "\n".join([RING_WRAPPER, text, "vsup vdd 0 {vdd}", *code_sources(setting_drive(settings)),
                      f"xfix code0 code1 code2 code3 {lines} high low vdd 0 {name}",
                      f".option {solver}" if solver else "", *control_lines(body)])


def ring_currents(netlist, workdir, header, seed, settings, label):
    """Control current (A) of the stopped ring at each (band, code) setting, as a dict."""
    cells = Path(netlist).read_text()
    probe = probed_ring(cells)
    folder = Path(workdir) / label
    folder.mkdir(parents=True, exist_ok=True)
    extra = folder / "ring_dc.sp"
    extra.write_text(probe + "\n")
    run_solved(label, lambda solver: ring_deck(cells + "\n" + probe, seed, settings, solver), folder,
               header, netlist, ["ring_done"], RING_SOLVERS, includes=[extra])
    return split_points(read_columns(folder / "ring_points.txt"), settings)


def _current(table):
    for name, column in table.items():
        if name.startswith("i(") or name.endswith("#branch"):
            return -column if np.mean(column) < 0 else column
    raise MeasureError("the ring sweep printed no probe current")


def split_points(table, settings):
    """The sweep's points as {(band, code): I}, checked against the planned settings."""
    current = _current(table)
    if "v(vb)" not in table or "v(vc)" not in table:
        raise MeasureError("the ring sweep printed no band or code")
    expected = [(int(band), int(code)) for band, code in settings]
    if current.size != len(expected):
        raise MeasureError(f"the ring sweep gave {current.size} points, {len(expected)} expected")
    band_of, code_of = np.rint(table["v(vb)"]).astype(int), np.rint(table["v(vc)"]).astype(int)
    if list(zip(band_of.tolist(), code_of.tolist())) != expected:
        raise MeasureError("the ring sweep did not step through the planned bands and codes")
    if len(set(expected)) != len(expected):
        raise MeasureError("a ring sweep visits a setting twice")
    return {key: float(value) for key, value in zip(expected, current)}
