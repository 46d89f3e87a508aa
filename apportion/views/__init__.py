"""Library views of the row cells, in the kit's libs.ref/<lib>/<view>/ layout.

One merged file per view, so tools that know sg13g2_stdcell find ours the same way:
LEF is read from the built GDS (it must describe what was built), Verilog and CDL from
the cell records (the circuit, not the layout).
"""
from pathlib import Path

from ..template import ROOT

LIB = "apc_sg13g2"
LIB_DIR = ROOT / "libs.ref" / LIB


def write_views(build_dir, out_dir=LIB_DIR):
    """Write the LEF (from build_dir/gds), Verilog and CDL; returns the three paths."""
    from . import cdl, lef, verilog
    out_dir = Path(out_dir)
    return [lef.write_lef(Path(build_dir) / "gds", out_dir / "lef" / f"{LIB}.lef"),
            verilog.write_verilog(out_dir / "verilog" / f"{LIB}.v"),
            cdl.write_cdl(out_dir / "cdl" / f"{LIB}.cdl")]
