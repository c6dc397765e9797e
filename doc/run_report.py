# ----------------------------------------------------------------------------
# run_report.py: rows, limits and tables shared by the run reports
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff/ustrel.toml"
CORNERS = ("tt", "ss", "ff")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows and their limits
# ----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str = ""
    corners: tuple = CORNERS
    stretch: bool = False

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def margin(self, value):
        """Distance to the nearer limit, negative when the limit is missed."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def worst(self, values):
        return min(values, key=self.margin)


def load_rows(path=CONFIGURATION, root=ROOT, benches=None):
    """Specification rows of the configuration and the files it includes (paths from the root).

    BENCHES, where given, keeps the rows of those benches alone.
    """
    content = tomllib.loads(Path(path).read_text())
    rows = []
    include = content.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += load_rows(Path(root) / name, root, benches)
    for spec in content.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if benches is not None and bench not in benches:
            continue
        if spec.get("min") is None and spec.get("max") is None:
            raise ReportError(f"row {spec['name']} in {path} has no limit")
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        tuple(spec.get("corners", CORNERS)), bool(spec.get("stretch", False))))
    return rows


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return value


def read_figures(log):
    """Every 'name = number' line of a bench's own log, each figure as a list of its values.

    A figure the bench prints more than once (the ring's kick ratios) keeps every value.
    """
    figures = {}
    for name, text in re.findall(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", log, re.MULTILINE):
        figures.setdefault(name, []).append(number(text, name))
    if not figures:
        raise ReportError("the bench printed no figure")
    return figures


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def show(value):
    return f"{value:.4g}"


def table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]
