"""Cell build: schematic to GDS and LEF"""

import argparse
import sys
from pathlib import Path

from . import cdl, synth, tech
from .draw import draw
from .shapes import write_gds
from .template import site_lef
from .views import cell_lef

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ovrail.build"

# Deterministic seconds of routing where a cell needs more than the default
ROUTING_LIMITS = {"ovr_dand2_1": 6.0}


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
    return shapes, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw Ovrail cells from their schematics")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--width", type=int, help="sites, instead of the narrowest that routes")
    parser.add_argument("--seed", type=int, default=synth.Settings.seed)
    parser.add_argument("--routing-limit", type=float,
                        help="deterministic seconds for the router, for every cell")
    args = parser.parse_args(argv)

    try:
        tech.check_layers()
        site = Path(args.out) / "lef" / f"{tech.SITE_NAME}.lef"
        site.parent.mkdir(parents=True, exist_ok=True)
        site.write_text(site_lef())
        for name in args.cells:
            limit = args.routing_limit or ROUTING_LIMITS.get(name, synth.Settings.routing_limit)
            settings = synth.Settings(seed=args.seed, routing_limit=limit)
            shapes, report = build_cell(name, args.out, args.cells_dir, settings, args.width)
            print(f"built {name}: {report.width_sites} sites, placement {report.placement or '-'}, "
                  f"routing {report.routing or '-'}")
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
