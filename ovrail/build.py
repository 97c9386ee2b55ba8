"""Cell build: schematic to GDS and LEF"""

import argparse
import dataclasses
import fcntl
import hashlib
import json
import os
import platform
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from importlib import metadata
from pathlib import Path

from . import cdl, place, synth, tech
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


# Build cache

VIEWS = (("gds", ".gds"), ("lef", ".lef"), ("reports", ".json"))


def inputs_key(name, cells_dir, settings, width):
    """Hash of everything a cell's views follow from: schematic, generator and rules, settings, tools."""
    digest = hashlib.sha256()

    def add(label, data):
        data = data if isinstance(data, bytes) else data.encode()
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    schematic = Path(cells_dir) / f"{name}.cdl"
    if not schematic.is_file():
        raise cdl.SchematicError(f"missing schematic {schematic}")
    add("schematic", schematic.read_bytes())
    package = Path(__file__).resolve().parent
    for path in sorted(package.rglob("*.py")):
        add(f"source {path.relative_to(package)}", path.read_bytes())
    add("settings", json.dumps(dataclasses.asdict(settings), sort_keys=True))
    add("width", str(width))
    add("tools", " ".join([platform.python_version()] + [f"{package_name} {metadata.version(package_name)}"
                                                        for package_name in ("ortools", "gdstk")]))
    return digest.hexdigest()


def cached_build(name, out, cells_dir, settings, width, cache):
    """Copy a cell's views from the cache, or build them and store them there.

    Builds of one key take turns on a lock, so two fault entries that start at
    once build the patched cell once.
    """
    entry = Path(cache) / inputs_key(name, cells_dir, settings, width)
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / "done").is_file():
            staging = entry.with_suffix(".new")
            shutil.rmtree(staging, ignore_errors=True)
            build_cell(name, staging, cells_dir, settings, width)
            (staging / "done").write_text(f"{name}\n")
            shutil.rmtree(entry, ignore_errors=True)
            staging.rename(entry)
            hit = False
        else:
            hit = True
        for folder, suffix in VIEWS:
            target = Path(out) / folder / f"{name}{suffix}"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(entry / folder / f"{name}{suffix}", target)
    report = json.loads((entry / "reports" / f"{name}.json").read_text())
    report["skipped"] = [tuple(item) for item in report["skipped"]]
    return synth.Report(**report), hit


def _settings(name, args):
    limit = args.routing_limit or ROUTING_LIMITS.get(name, synth.Settings.routing_limit)
    seed = args.seed if args.seed is not None else SEEDS.get(name, synth.Settings.seed)
    return synth.Settings(seed=seed, routing_limit=limit, free_nets=FREE_NETS.get(name, ()))


def _build_one(name, args):
    """One cell in a worker process; returns (name, report or None, error text, taken from the cache)."""
    settings = _settings(name, args)
    place.Solver.cache = args.cache
    try:
        if args.cache:
            report, hit = cached_build(name, args.out, args.cells_dir, settings, args.width, args.cache)
            return name, report, "", hit
        _, report = build_cell(name, args.out, args.cells_dir, settings, args.width)
    except (ValueError, RuntimeError) as error:
        return name, None, str(error), False
    return name, report, "", False


def _devices(name, cells_dir):
    """Device lines of a cell's schematic, a measure of its synthesis time; 0 if it is missing."""
    path = Path(cells_dir) / f"{name}.cdl"
    if not path.is_file():
        return 0
    return sum(1 for line in path.read_text().splitlines() if line[:1] in ("X", "x", "M", "m"))


def _describe(report, hit=False):
    skipped = ", ".join(f"{sites} sites {status}" for sites, status in report.skipped)
    return (f"{'cached' if hit else 'built'} {report.cell}: {report.width_sites} sites, "
            f"placement {report.placement or '-'}, routing {report.routing or '-'}"
            + (f", skipped {skipped}" if skipped else ""))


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
    parser.add_argument("--cache", default=os.environ.get("OVRAIL_CACHE") or None,
                        help="folder of views and solver answers keyed by the hash of their inputs "
                             "(default $OVRAIL_CACHE, or none)")
    parser.add_argument("--no-cache", dest="cache", action="store_const", const=None,
                        help="build without a cache, whatever $OVRAIL_CACHE says")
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
        # Largest cells first, so that the slowest build does not start last
        order = sorted(args.cells, key=lambda name: -_devices(name, args.cells_dir))
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            done = dict(zip(order, pool.map(_build_one, order, [args] * len(order))))
        results = [done[name] for name in args.cells]

    status = 0
    for name, report, error, hit in results:
        if report is None:
            print(f"error: {error}", file=sys.stderr)
            status = 1
        else:
            print(_describe(report, hit))
    return status


if __name__ == "__main__":
    sys.exit(main())
