"""The jinja2 environment of the characterization decks and the Liberty writer.

An overlay of the project's one environment (apportion.render.ENV: same loader on
templates/, StrictUndefined, trim/lstrip blocks) with number filters for ngspice and
Liberty:
  si   a value in SI units for a SPICE deck, 7 significant digits (1.234560e-12)
  ts   a time in a long transient, 10 significant digits
  g6   a number for Liberty, 6 significant digits, no '-0'
  row  a list of numbers as a Liberty index/values string ("0.1, 0.2")
"""
from ..render import ENV as BASE


def si(value):
    return f"{float(value):.6e}"


def ts(value):
    return f"{float(value):.9e}"


def g6(value):
    text = f"{float(value):.6g}"
    return "0" if text in ("-0", "0") else text


def row(values):
    return ", ".join(g6(v) for v in values)


ENV = BASE.overlay()
ENV.filters.update(si=si, ts=ts, g6=g6, row=row)


def render(name, **values):
    return ENV.get_template(name).render(**values)
