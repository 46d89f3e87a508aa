"""Command line: python -m apportion {list,build,verify,report,all,bench}."""
import argparse
import json
import sys
from pathlib import Path

from . import kit, library
from .build import BUILD
from .cells import CellError, all_cells
from .spec import SpecError
from .targets import TargetError
from .views import write_views


def characterize(build_dir, full=False, rows_only=False):
    """Extraction and ngspice characterization of the row cells and hard macros whose
    inputs changed (apportion.regen; full: all of them); the Liberty files;
    reports/sta.md and sta_macros.md; reports/interpolation.md (the tables against fresh
    runs at small loads); rows_only: the row cells alone, without the hard macros."""
    from . import regen
    return regen.characterize(build_dir, full=full, rows_only=rows_only)


def characterize_macros(build_dir, full=False):
    """The hard macros (built by `make macro` into build_dir/macro/) extracted and
    characterized at three corners where their inputs changed; their own Liberty files
    (<cell>_<corner>.lib) and reports/sta_macros.md (OpenSTA times each with the library)."""
    from . import regen, runs
    from .cells import macros
    from .characterize.check import write_macro_sta_report
    run = runs.record("python -m apportion characterize --macros", "typ, slow, fast")
    todo, paths = regen.liberty(build_dir, macro=True, full=full, stage="characterize --macros")
    return paths + ([write_macro_sta_report([c.name for c in macros()], run=run)] if todo else [])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="apportion", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("list", help="cell names, one a line (with the status of cells not ready), "
                   "then the routed designs")
    b = sub.add_parser("build", help="GDS and CDL of cells into build/")
    b.add_argument("cells", nargs="*")
    b.add_argument("--out", type=Path, default=BUILD,
                   help="build folder (default build/): GDS into <out>/gds, CDL into <out>/cdl")
    sub.add_parser("views", help="LEF, Verilog and merged CDL into libs.ref/apc_sg13g2/")
    ch = sub.add_parser("characterize", help="extract, characterize at three corners, write the Liberty")
    ch.add_argument("--macros", action="store_true",
                    help="only the hard macros (needs `make macro`): their own Liberty files")
    ch.add_argument("--rows", action="store_true",
                    help="only the row cells: the library Liberty, reports/sta.md, reports/interpolation.md")
    tw = sub.add_parser("twins", help="the kit's equivalent cells extracted and simulated on our bench "
                        "(libs.ref/apc_sg13g2/doc/twins.json; needs `characterize` first)")
    ds = sub.add_parser("datasheets", help="one page per cell into libs.ref/apc_sg13g2/doc/")
    dv = sub.add_parser("dividers", help="the divider bench: reports/dividers.md and .json")
    dv.add_argument("--build-dir", help="build, extract and simulate in this folder (default build/):"
                    " a run beside another stage's in build/")
    wi = sub.add_parser("wires", help="reports/wires.md and .json: length and extracted C per net (needs build/)")
    sub.add_parser("unmet", help="reports/unmet.md from targets.yaml and the measurements")
    sub.add_parser("verify", help="DRC, LVS, ring, layer and kit-likeness checks of build/")
    sub.add_parser("report", help="write reports/cells.md from build/results.json")
    al = sub.add_parser("all", help="build, verify and report the whole library")
    for p in (ch, tw, ds, dv, wi, al):
        p.add_argument("--full", action="store_true",
                       help="run every row again, ignoring the committed rows' input hashes "
                            "(after a change to a stage's code, which no hash holds)")
    bench = sub.add_parser("bench", help="time regenerating one cell against the kit's DRC on it")
    bench.add_argument("cell", nargs="?", default="apc_inv_1")
    bench.add_argument("--runs", type=int, default=3)
    sub.add_parser("bench-mc", help="time a Monte Carlo run against a plain transient; the local "
                   "pool against a local Dask cluster")
    mc = sub.add_parser("montecarlo", help="the I/Q divider (reports/iq.md) and the Monte Carlo "
                        "sweeps (reports/montecarlo.md and .json)")
    mc.add_argument("--part", choices=("iq", "sigma", "yield", "report", "all"), default="all")
    mc.add_argument("--seeds", type=int, default=None, help="I/Q seeds per size (default 200)")
    mc.add_argument("--yield-seeds", type=int, default=100, help="seeds per 2/3 cell")
    mc.add_argument("--dask", type=int, default=0, help="run on a local Dask cluster of N workers")
    args = ap.parse_args(argv)

    try:
        kit.check()        # the kit named (APC_KIT) and installed, before anything is written
        if args.cmd == "list":
            # one line a cell: its name, and its status when it is not ready; then the
            # routed designs built of them (flow/designs/, each with its own make target)
            print("\n".join(c.name + ("" if c.status == "ready" else f"\t{c.status}")
                            for c in all_cells()))
            print("apc_mmd\tdesign: flow/designs/apc_mmd (make mmd)")
        elif args.cmd == "build":
            from .cells import load_cell
            cells = [load_cell(n) for n in args.cells] or None
            for name, path in library.build_all(cells, out=args.out).items():
                print(f"{name}: {path}")
        elif args.cmd == "views":
            for path in write_views(BUILD):
                print(path)
        elif args.cmd == "characterize":
            for path in (characterize_macros(BUILD, full=args.full) if args.macros
                         else characterize(BUILD, full=args.full, rows_only=args.rows)):
                print(path)
        elif args.cmd == "dividers":
            from . import regen
            from .characterize.divider import write_divider_report
            rows = write_divider_report(Path(args.build_dir) if args.build_dir else BUILD,
                                        full=args.full)
            regen.bench_figures(rows["cells"])      # each macro's doc/<cell>_bench.json: its row
        elif args.cmd == "wires":
            from . import regen
            print(regen.wires(BUILD, full=args.full) or "reports/wires.md unchanged")
        elif args.cmd == "unmet":
            from .targets import write_unmet
            print(write_unmet().read_text())
        elif args.cmd == "twins":
            from . import regen
            print(regen.twins(BUILD, full=args.full) or "doc/twins.json unchanged")
        elif args.cmd == "datasheets":
            from . import regen
            for path in regen.datasheets(BUILD, full=args.full):
                print(path)
        elif args.cmd in ("verify", "all"):
            if args.cmd == "all":
                from . import macro, regen
                from .inputs import say
                full = args.full
                say("build", "every cell (GDS, CDL) into build/")
                library.build_all()
                say("views", "LEF, Verilog, merged CDL")
                write_views(BUILD)
                say("macro", "the hard macros: ORFS flow, kit DRC and LVS, their views")
                if macro.main([]) != 0:      # the hard macros: flow, checks, their views
                    print("a hard macro is NOT clean: see above", file=sys.stderr)
                    return 1
                from . import mmd
                say("mmd", "the multi-modulus divider: Icarus ratios, flow, DRC, LVS, views")
                if mmd.main([]) != 0:
                    print("the multi-modulus divider is NOT clean: see above", file=sys.stderr)
                    return 1
                from . import mmd_proof
                say("mmd proofs", "the extracted divider's ratio proofs whose inputs changed")
                mmd_proof.main([])          # a failing proof is a figure (fig.mmd-ratios)
                regen.wires(BUILD, full=full)
                characterize(BUILD, full=full)
                from .characterize.divider import write_divider_report
                rows = write_divider_report(BUILD, full=full, reuse=True)
                regen.bench_figures(rows["cells"])
                regen.twins(BUILD, full=full)
                regen.datasheets(BUILD, full=full)
                say("verify", "kit DRC and LVS per cell, rings, layers, pins, XOR, arrays, gap rows")
            results = library.verify_all()
            library.write_report(results)
            print(library.report_text(results))
            if args.cmd == "all":
                from .targets import write_unmet
                print(write_unmet().read_text())
            if not all_clean(results):
                print("library NOT clean: see build/results.json", file=sys.stderr)
                return 1
        elif args.cmd == "report":
            results = json.loads((BUILD / "results.json").read_text())
            library.write_report(results)
        elif args.cmd == "bench-mc":
            from .bench import bench_montecarlo
            bench_montecarlo()
        elif args.cmd == "montecarlo":
            return montecarlo(args)
        elif args.cmd == "bench":
            from .bench import bench_cell
            from .characterize.bench import bench as bench_characterization
            bench_cell(args.cell, args.runs)
            library.build_all()
            bench_characterization(BUILD)
    except (CellError, kit.KitError, TargetError, SpecError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


def montecarlo(args):
    """make montecarlo: the I/Q report, the I/Q sigma sweep, the 2/3 yield, the reports."""
    from contextlib import nullcontext
    from .characterize import iq, montecarlo as mc
    from .characterize.jobs import dask_executor
    from .targets import write_unmet
    with (dask_executor(args.dask) if args.dask else nullcontext()) as ex:
        if args.part in ("iq", "all"):
            iq.write_report(ex)
        if args.part in ("sigma", "all"):
            mc.run_iq(ex, args.seeds or mc.IQ_SEEDS)
        if args.part in ("yield", "all"):
            mc.run_yield(ex, args.yield_seeds)
    mc.write_report()
    print(write_unmet().read_text())
    return 0


def all_clean(results):
    cells_ok = all(r["drc_errors"] == 0 and r["lvs"] in ("match", "n/a (no devices)")
                   and r["ring"] in ("closed", "none (tapless)") and r["layers"] == "ok" and r["pins"] == "on tracks"
                   and not r["kit_equal"] for r in results["cells"])
    filled_ok = all(r["drc_errors"] == 0 for r in results["gaps"] if r["kind"] == "filled")
    return (cells_ok and filled_ok
            and all(r["drc_errors"] == 0 for r in results["arrays"].values()))


if __name__ == "__main__":
    sys.exit(main())
