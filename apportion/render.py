"""The one jinja2 environment of the project: strict, with number filters for the tools."""
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .template import ROOT


def _num(value, places=3):
    """A number as Magic and SPICE read it: fixed decimals, no trailing zeros."""
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _um(value):
    """A length on the 5 nm grid, in um."""
    return _num(value, 3)


def _um2(value):
    """An area in um2 (exact for rectangles on the 5 nm grid)."""
    return _num(value, 6)


ENV = Environment(loader=FileSystemLoader(str(ROOT / "templates")), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
ENV.filters["um"] = _um
ENV.filters["um2"] = _um2


def render(name, **values):
    return ENV.get_template(name).render(**values)
