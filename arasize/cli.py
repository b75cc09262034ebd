# ==============================================================================
# cli.py   the arasize command and its subcommands
# ==============================================================================

import argparse
import sys
from pathlib import Path

from arasize.design import DEFAULT
from arasize.kit import KitError


def _netlist(args):
    from arasize import schematic
    for path in schematic.netlist(args.design, args.out):
        print(f"{'bench' if path.suffix == '.sp' else 'netlist'} {path}")


def _layout(args):
    from arasize import layout
    for path in layout.build(args.design, args.out):
        print(f"layout {path}")


def _lvs(args):
    from arasize import lvs
    results = lvs.run(args.design, args.gds, args.netlists, args.out)
    for result in results:
        print(result.line(), flush=True)
    lvs.require_pass(results, args.out)


def _coupling(args):
    from arasize import coupling
    result = coupling.run(args.netlist, args.design, args.schematic)
    for line in coupling.report(result):
        print(line)
    return 0 if result.holds else 1


def _writeread(args):
    from arasize import writeread
    limit, _ = writeread.row(args.limits)
    results = writeread.run(args.corner, args.workers, args.deck, args.netlist, args.folder, args.limits)
    for result in results:
        verdict = "holds" if result.error_mv <= limit else "MISSES"
        print(f"{result.corner:<8} error_mv = {result.error_mv:.4f} at {result.where()}, "
              f"{verdict} {limit:g} mV, {result.seconds:.0f} s", flush=True)
    if args.report:
        print(f"report {writeread.write_report(results, limit, args.report, args.workers or len(results))}")
    missed = writeread.misses(results, limit)
    if missed:
        print(f"arasize: error: write and read misses {limit:g} mV at {', '.join(r.corner for r in missed)}",
              file=sys.stderr)
        return 1
    return 0


def _droop(args):
    from arasize import droop
    study = droop.run(args.netlist, args.gds, args.deck, args.folder, args.workers, args.limits, args.areas)
    if args.report or args.figures:
        for path in droop.write(study, args.report, args.figures):
            print(f"report {path}")
    for line in droop.log_lines(study):
        print(line, flush=True)
    return 0 if study.holds else 1


def _sim(args):
    from dataclasses import replace

    from arasize import spice
    corner = spice.corners(args.limits).get(args.corner)
    if corner is None:
        raise spice.SpiceError(f"corner {args.corner} is not in {args.limits}")
    if args.process is not None:
        if args.process not in spice.PROCESSES:
            raise spice.SpiceError(f"process {args.process!r} is not one of {', '.join(spice.PROCESSES)}")
        corner = replace(corner, process=args.process)
    if args.cap is not None:
        if args.cap not in spice.CAPS:
            raise spice.SpiceError(f"cap {args.cap!r} is not one of {', '.join(spice.CAPS)}")
        corner = replace(corner, cap=args.cap)

    changes = dict(_setting(item) for item in args.option)
    option_text = spice.replace_options(spice.options(args.limits), changes)
    head = spice.header(corner, option_text, args.include, args.temp)
    deck = Path(args.deck)
    if not deck.is_file():
        raise spice.SpiceError(f"deck {deck} not found")
    values = spice.run(spice.render(deck.read_text(), head), args.folder)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def _characterise(args):
    from arasize import characterise
    for path in characterise.characterise(args.out, args.runs, args.workers, args.limits, args.corner):
        print(f"table {path}")


def _size(args):
    from arasize import size
    path = size.size(args.out, args.limits, args.tables)
    print(f"sizes {path}")


def _refine(args):
    from arasize import refine
    refine.run(args.start, args.out, args.report, args.folder, args.workers, args.limits, args.tables)


def _offset(args):
    from dataclasses import replace

    from arasize import design, offset, size
    sizes = size.from_json(design.load(args.design))
    if args.mf_l is not None:
        sizes = replace(sizes, mf_l=args.mf_l)
    if args.mf_ng is not None:
        sizes = replace(sizes, mf_ng=args.mf_ng)
    result = offset.compare(sizes, args.corner, args.limits, args.tables, args.pairs, args.seed, args.folder)
    w, l, ng = result["mf"]
    print(f"offset at {result['corner']}: MF {w:g}/{l:g} um ng {ng}, {result['pairs']} pairs, "
          f"seed {result['seed']}")
    print(f"current_ua = {result['current_ua']:.4f}")
    for name, value in result["terms_mv"].items():
        print(f"{name} = {value:.4f}")
    print(f"predicted_sigma_mv = {result['predicted_mv']:.4f}")
    print(f"sampled_sigma_mv = {result['sigma_mv']:.4f}")
    print(f"sampled_mean_mv = {result['mean_mv']:.4f}")
    print(f"ratio = {result['ratio']:.4f}")


def _setting(text):
    name, _, value = text.partition("=")
    if not name or not value:
        raise ValueError(f"--option {text!r} must be name=value")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arasize", description="size, draw and sign off ARAM8")
    parser.add_argument("--design", default=str(DEFAULT), help="sizes file")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write sizes into the schematics and netlist them")
    netlist.add_argument("--out", default="build/netlist")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw the cells into GDS")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    compare = commands.add_parser("lvs", help="the kit's KLayout LVS deck on every drawn cell")
    compare.add_argument("--gds", default="build/gds")
    compare.add_argument("--netlists", default="build/netlist/lvs")
    compare.add_argument("--out", default="build/lvs-klayout")
    compare.set_defaults(run=_lvs)

    check = commands.add_parser("coupling",
                                help="ST couplings in extracted aram_cell, aram_array or aram8 against budgets")
    check.add_argument("netlist", nargs="?", default="build/extracted/aram_cell.spice",
                       help="extraction of aram_cell, aram_array or aram8 (flat), told apart by its .subckt")
    check.add_argument("--schematic", default="build/netlist/aram8.spice",
                       help="schematic netlist of aram8, which tells the aram_cell on each ST net")
    check.set_defaults(run=_coupling)

    sim = commands.add_parser("sim", help="run one deck at one corner with the sign-off options")
    sim.add_argument("deck")
    sim.add_argument("--corner", default="tt")
    sim.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    sim.add_argument("--process", help="MOS corner instead of the corner's")
    sim.add_argument("--cap", help="cap corner instead of the corner's")
    sim.add_argument("--include", action="append", default=[], help="netlist to include")
    sim.add_argument("--option", action="append", default=[], help="replace one option, name=value")
    sim.add_argument("--limits", default="signoff/aram8.limits.toml")
    sim.add_argument("--folder", default="build/sim/run")
    sim.set_defaults(run=_sim)

    hold = commands.add_parser("droop", help="droop bench on a netlist in both model modes")
    hold.add_argument("netlist", nargs="?", default="build/extracted/aram8.spice")
    hold.add_argument("--gds", default="build/gds/aram_cell.gds", help="drawn cell whose islands on ST it takes")
    hold.add_argument("--areas", choices=("drawn", "written"), default="drawn",
                      help="drawn: pair the storage junctions with the drawing and take the drawn areas "
                           "where they differ; written: simulate the netlist's own")
    hold.add_argument("--deck", default="benches/droop.sp")
    hold.add_argument("--workers", type=int, default=2, help="parallel ngspice runs")
    hold.add_argument("--folder", default="build/droop", help="run folders, one a corner and mode")
    hold.add_argument("--report", help="write the report here")
    hold.add_argument("--figures", help="write the figures here as CSV")
    hold.add_argument("--limits", default="signoff/aram8.limits.toml")
    hold.set_defaults(run=_droop)

    acceptance = commands.add_parser("writeread", help="write-and-read bench on the schematic at its row's corners")
    acceptance.add_argument("--corner", action="append", default=[], help="only this corner (default: the row's)")
    acceptance.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one a corner)")
    acceptance.add_argument("--deck", default="benches/writeread.sp")
    acceptance.add_argument("--netlist", default="build/netlist/aram8.spice")
    acceptance.add_argument("--folder", default="build/writeread", help="run folders, one a corner")
    acceptance.add_argument("--report", help="write the report here")
    acceptance.add_argument("--limits", default="signoff/aram8.limits.toml")
    acceptance.set_defaults(run=_writeread)

    tables = commands.add_parser("characterise", help="device, leakage and capacitor tables per corner")
    tables.add_argument("--out", default="tables")
    tables.add_argument("--runs", default="build/characterise", help="run folders, one per run")
    tables.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: cores)")
    tables.add_argument("--corner", action="append", default=[], help="only this table corner")
    tables.add_argument("--limits", default="signoff/aram8.limits.toml")
    tables.set_defaults(run=_characterise)

    sizing = commands.add_parser("size", help="closed-form sizes and predicted figures from the tables")
    sizing.add_argument("--out", default="design/aram8.json")
    sizing.add_argument("--tables", default="tables")
    sizing.add_argument("--limits", default="signoff/aram8.limits.toml")
    sizing.set_defaults(run=_size)

    refined = commands.add_parser("refine", help="closed forms corrected by the schematic benches, then optimised")
    refined.add_argument("--start", default="design/aram8.json", help="closed-form sizes")
    refined.add_argument("--out", default=str(DEFAULT))
    refined.add_argument("--report", default="doc/reports/agreement.rst", help="agreement table")
    refined.add_argument("--folder", default="build/refine", help="run folders, one a round")
    refined.add_argument("--workers", type=int, default=1, help="parallel ngspice runs and optimisations")
    refined.add_argument("--tables", default="tables")
    refined.add_argument("--limits", default="signoff/aram8.limits.toml")
    refined.set_defaults(run=_refine)

    pairs = commands.add_parser("offset", help="offset closed form against a mismatch run of follower pairs")
    pairs.add_argument("--corner", default="tt")
    pairs.add_argument("--pairs", type=int, default=40)
    pairs.add_argument("--seed", type=int, default=101)
    pairs.add_argument("--mf-l", type=float, help="follower length instead of the sizes file's, um")
    pairs.add_argument("--mf-ng", type=int, help="follower fingers, of the sizes file's finger width, instead of its count")
    pairs.add_argument("--tables", default="tables")
    pairs.add_argument("--limits", default="signoff/aram8.limits.toml")
    pairs.add_argument("--folder", default="build/offset")
    pairs.set_defaults(run=_offset)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (KitError, ValueError) as error:
        print(f"arasize: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
