"""Cell build: schematic to GDS and LEF"""

import argparse
import sys
from pathlib import Path

from . import cdl, tech
from .draw import draw
from .layouts import PLANS
from .shapes import write_gds
from .template import site_lef
from .views import cell_lef

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ovrail.build"


def build_cell(name, out, cells_dir=ROOT / "cells"):
    """Draw one cell from its schematic and write its GDS and LEF."""
    if name not in PLANS:
        raise ValueError(f"no plan for cell {name}")
    circuit = cdl.read(Path(cells_dir) / f"{name}.cdl", name)
    plan = PLANS[name](circuit)
    shapes = draw(plan, circuit)

    gds = Path(out) / "gds" / f"{name}.gds"
    lef = Path(out) / "lef" / f"{name}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    write_gds([shapes.to_cell(name)], gds)
    lef.write_text(cell_lef(name, shapes, circuit.ports, f"{GENERATOR} from cells/{name}.cdl",
                            tap=plan.taps))
    return shapes, plan


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw Ovrail cells from their schematics")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)

    try:
        tech.check_layers()
        site = Path(args.out) / "lef" / f"{tech.SITE_NAME}.lef"
        site.parent.mkdir(parents=True, exist_ok=True)
        site.write_text(site_lef())
        for name in args.cells:
            shapes, plan = build_cell(name, args.out, args.cells_dir)
            print(f"built {name}: {plan.width:.2f} x {tech.CELL_HEIGHT:.2f} um, "
                  f"{len(plan.strips)} strips")
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
