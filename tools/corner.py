#!/usr/bin/env python3
import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desmo import characterise, lane, measure, params, spice  # noqa: E402

# Benches whose parsing lives in their own module.
MODULE_BENCHES = {
    "model": "desmo.model_bench",
    "logic": "desmo.logic_bench",
    "slicer_offset": "desmo.slicer_trim",
}


def setup_of(args, folder):
    if args.corner:
        return characterise.local_setup(args.corner, args.wire, folder)
    return characterise.signoff_setup()


def log(text):
    print(text, file=sys.stderr, flush=True)


def lane_bench(args):
    setup = setup_of(args, Path(args.out) / args.corner if args.corner else None)
    figures = lane.run(setup, lane.command_line(), log=log, standin=args.standin, supply=args.supply)
    spice.print_figures(figures)


def characterise_command(args):
    out = Path(args.out)
    folder = Path(args.folder) / f"{args.corner}_{args.points}"
    setup = characterise.local_setup(args.corner, args.wire, folder)
    points = characterise.points_of(setup, args.points)
    runner = characterise.Runner(args.workers)
    try:
        results = characterise.characterise(points, runner, log=log, workers=args.workers)
    finally:
        runner.close()
    params.write(out, lane.command_line(), args.corner, setup.vdd, [record for record, _ in results])
    for point, (record, details) in zip(points, results):
        figures = characterise.summary(record)
        figures.update({key: details[key] for key in ("launch_ps", "flight_e_ps", "far_e_ps", "far_o_ps",
                                                       "codes_passing", "slot_pattern_mv")})
        log(f"p{point.index} at {point.temp:g} C, {point.vdd:g} V: "
            + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        cpu = details["cpu"]
        log(f"p{point.index} CPU-s: " + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items())
            + f", total {sum(cpu.values()):.0f}")


def main():
    if sys.argv[1:2] and sys.argv[1] in MODULE_BENCHES:
        module = importlib.import_module(MODULE_BENCHES[sys.argv[1]])
        return module.main(sys.argv[2:])
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="bench", required=True)
    bench = sub.add_parser("lane", help="characterise, train, run the transistor lane and compare")
    bench.add_argument("--corner", help="run outside signoff at this corner")
    bench.add_argument("--wire", type=float)
    bench.add_argument("--out", default="build/characterisation/lane")
    bench.add_argument("--standin", action="store_true",
                       help="pick the codes with the reference solver, not the logic on the model")
    bench.add_argument("--supply", choices=lane.SUPPLY_MODELS, default="network",
                       help="lane deck supplies: package R and L to the slice, or ideal sources on its pins")
    char = sub.add_parser("characterise", help="write the model's parameter file at a corner")
    char.add_argument("--corner", required=True, choices=sorted(params.CORNERS))
    char.add_argument("--points", type=int, choices=(1, 3), default=3)
    char.add_argument("--wire", type=float)
    char.add_argument("--out", required=True)
    char.add_argument("--folder", default="build/characterisation")
    char.add_argument("--workers", type=int, default=characterise.WORKERS, choices=range(1, characterise.MAX_WORKERS + 1),
                      help="ngspice processes at once")
    args = parser.parse_args()
    try:
        if args.bench == "lane":
            lane_bench(args)
        else:
            characterise_command(args)
    except (spice.SimError, measure.MeasureError, params.ParamsError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
