"""The merged CDL of the library: every cell's topology CDL in one file, like the kit's
sg13g2_stdcell.cdl, so block LVS can read one netlist for all cells."""
from pathlib import Path

from ..cells import library
from ..netlist import cdl

HEADER = """************************************************************************
* Library Name: apc_sg13g2
* Written by apportion-cells (apportion/views/cdl.py): the CDL of every
* cell, from topologies/*.yaml and cells/*.yaml -- do not edit.
************************************************************************

"""


def cdl_text():
    return HEADER + "\n".join(cdl(cell) for cell in library())


def write_cdl(path):
    path = Path(path)
    text = cdl_text()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
