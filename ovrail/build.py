"""Cell build: schematic to GDS and LEF"""

import argparse
import dataclasses
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cdl, synth, tech
from .draw import draw
from .shapes import write_gds
from .template import site_lef
from .views import cell_lef

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ovrail.build"

# Deterministic seconds of routing where a cell needs another limit than the default
ROUTING_LIMITS = {}

# Solver seeds where the default one leaves a cell unroutable
SEEDS = {"ovr_ddff_1": 2}

# Nets that are their own image but route without the image constraint. The two
# clocks of ovr_ddff_1 cannot both cross the VPWR rail at the centre, and with the
# constraint the router found no route at 51 or 53 sites for six seeds.
FREE_NETS = {"ovr_ddff_1": ("CK", "CKD")}


def build_cell(name, out, cells_dir=ROOT / "cells", settings=None, width=None):
    """Synthesise one cell from its schematic and write its GDS and LEF."""
    circuit = cdl.read(Path(cells_dir) / f"{name}.cdl", name)
    plan, report = synth.synthesise(circuit, settings, width)
    shapes = draw(plan, circuit)

    gds = Path(out) / "gds" / f"{name}.gds"
    lef = Path(out) / "lef" / f"{name}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    write_gds([shapes.to_cell(name)], gds)
    lef.write_text(cell_lef(name, shapes, circuit.ports, f"{GENERATOR} from cells/{name}.cdl",
                            tap=plan.taps))

    # Solver figures and the shapes outside the point image, for tests and reports
    summary = Path(out) / "reports" / f"{name}.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(dataclasses.asdict(report), indent=1) + "\n")
    return shapes, report


def _build_one(name, args):
    """One cell in a worker process; returns (name, report or None, error text)."""
    limit = args.routing_limit or ROUTING_LIMITS.get(name, synth.Settings.routing_limit)
    seed = args.seed if args.seed is not None else SEEDS.get(name, synth.Settings.seed)
    settings = synth.Settings(seed=seed, routing_limit=limit, free_nets=FREE_NETS.get(name, ()))
    try:
        _, report = build_cell(name, args.out, args.cells_dir, settings, args.width)
    except (ValueError, RuntimeError) as error:
        return name, None, str(error)
    return name, report, ""


def _describe(report):
    skipped = ", ".join(f"{sites} sites {status}" for sites, status in report.skipped)
    return (f"built {report.cell}: {report.width_sites} sites, placement {report.placement or '-'}, "
            f"routing {report.routing or '-'}" + (f", skipped {skipped}" if skipped else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw Ovrail cells from their schematics")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--width", type=int, help="sites, instead of the narrowest that routes")
    parser.add_argument("--seed", type=int, help="solver seed for every cell, instead of each cell's own")
    parser.add_argument("--routing-limit", type=float,
                        help="deterministic seconds for the router, for every cell")
    parser.add_argument("--jobs", type=int, default=1, help="cells built at once, one process each")
    args = parser.parse_args(argv)

    try:
        tech.check_layers()
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    site = Path(args.out) / "lef" / f"{tech.SITE_NAME}.lef"
    site.parent.mkdir(parents=True, exist_ok=True)
    site.write_text(site_lef())

    # Each solver runs on one thread, so the cells share the cores as processes
    jobs = max(1, min(args.jobs, len(args.cells), os.cpu_count() or 1))
    if jobs == 1:
        results = [_build_one(name, args) for name in args.cells]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(_build_one, args.cells, [args] * len(args.cells)))

    status = 0
    for name, report, error in results:
        if report is None:
            print(f"error: {error}", file=sys.stderr)
            status = 1
        else:
            print(_describe(report))
    return status


if __name__ == "__main__":
    sys.exit(main())
