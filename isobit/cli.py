"""Command line"""

import argparse
import sys
from pathlib import Path

from isobit import design, kits, netlist
from isobit import sim as sim_module
from isobit import size as sizer

ROOT = Path(__file__).resolve().parent.parent


def build(args):
    chosen = design.load(args.kit)
    folder = Path(args.build) / args.kit
    for path in netlist.write(chosen, folder / "spice"):
        print(f"wrote {path}")
    from isobit import layout
    for path in layout.write(chosen, folder / "gds"):
        print(f"wrote {path}")
    return 0


def sim(args):
    from isobit import sim as simulation
    chosen = design.load(args.kit)
    netlists = netlist.write(chosen, Path(args.build) / args.kit / "spice")
    bench = ROOT / "benches" / f"{args.bench}.sp"
    folder = Path(args.build) / args.kit / "sim" / args.bench
    try:
        names = list(simulation.corners(args.kit)) if args.corner == "all" else [args.corner]

        # List the nominal run and the mismatch samples of each corner
        jobs = []
        for name in names:
            jobs.append(simulation.bench_job(chosen, bench, netlists, name, folder / name))
            for seed in range(1, args.samples + 1):
                jobs.append(simulation.bench_job(chosen, bench, netlists, name, folder / f"{name}_sample_{seed}",
                                                 seed=seed, mismatch=True))
        print(f"{args.bench} on {args.kit}: {len(jobs)} {'run' if len(jobs) == 1 else 'runs'}")
        results = simulation.run_all(jobs, workers=args.workers)
    except simulation.SimError as error:
        print(f"isobit: {error}", file=sys.stderr)
        return 1

    # Print each run, then the least of each figure over the samples of a corner
    for job, figures in zip(jobs, results):
        tag = job.corner.name + (f" sample {job.seed}" if job.mismatch else "")
        print(f"{args.bench} {tag}: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    for name in names:
        samples = [(job.seed, figures) for job, figures in zip(jobs, results) if job.mismatch and job.corner.name == name]
        for figure, (value, seed) in simulation.least(samples).items():
            print(f"{args.bench} {name}, least of {len(samples)} samples: {figure} = {value:.6g} (seed {seed})")
    return 0


def size(args):
    try:
        chosen = sizer.size(args.kit, args.runs, args.workers, args.step, args.width_steps, args.length_steps)
    except (sizer.SizeError, sim_module.SimError, netlist.NetlistError) as error:
        print(f"isobit: {error}", file=sys.stderr)
        return 1
    if chosen is None:
        print("isobit: no candidate met every criterion within the bound on runs", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isobit")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("build", help="write the netlists and layouts of a kit")
    one.add_argument("--kit", default="sky130", choices=kits.NAMES)
    one.set_defaults(run=build)
    one = commands.add_parser("sim", help="run a bench on the schematic netlists")
    one.add_argument("bench")
    one.add_argument("--kit", default="sky130", choices=kits.NAMES)
    one.add_argument("--corner", default="tt", help="a corner of the locked table, or all")
    one.add_argument("--samples", type=int, default=0, help="mismatch samples at each corner, seeds 1 to N")
    one.add_argument("--workers", type=int, default=None, help="parallel runs (default: one for each core)")
    one.set_defaults(run=sim)
    one = commands.add_parser("size", help="size the cell and rewrite designs/KIT.toml")
    one.add_argument("--kit", default="sky130", choices=kits.NAMES)
    one.add_argument("--runs", type=int, default=None,
                     help="bound on ngspice runs (default: the kit's, which fits 20 minutes on 2 cores)")
    one.add_argument("--workers", type=int, default=None, help="parallel runs (default: nproc)")
    one.add_argument("--step", type=float, default=sizer.STEP, help=f"size step in um (default {sizer.STEP:g})")
    one.add_argument("--width-steps", type=int, default=sizer.WIDTH_STEPS,
                     help=f"width steps above the least (default {sizer.WIDTH_STEPS})")
    one.add_argument("--length-steps", type=int, default=sizer.LENGTH_STEPS,
                     help=f"length steps above the least (default {sizer.LENGTH_STEPS})")
    one.set_defaults(run=size)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kits.KitError, design.DesignError) as error:
        print(f"isobit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
