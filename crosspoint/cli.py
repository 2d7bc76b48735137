# ============================================================================
# cli.py : the crosspoint command
# ============================================================================

import argparse
import sys

from crosspoint.errors import CrosspointError


def _template(args):
    from crosspoint import template

    values = template.derive(args.pdk_root, kit=args.kit)
    if args.check:
        differences = template.compare(values, template.load(args.out))
        for difference in differences:
            print(f"  {difference}")
        if differences:
            raise CrosspointError(
                f"{args.out} differs from the kit in {len(differences)} value(s); "
                "rerun crosspoint template"
            )
        print(f"crosspoint template: {args.out} matches the kit")
        return
    template.write(values, args.out)
    print(f"crosspoint template: wrote {args.out}")


def _build(args):
    from crosspoint import build

    build.run(args.cells, args.out)


def _esdcheck(args):
    from crosspoint import esd

    results, settings, _ = esd.run(args.files, report_path=args.report, settings_path=args.settings,
                                   schematics=args.schematic, kit=args.kit, pdk_root=args.pdk_root,
                                   sources=args.sources)
    print("\n".join(esd.summary(results, settings)))
    errors = [error for result in results for error in result.errors()]
    for error in errors:
        print(f"  error: {error}")
    if errors:
        raise CrosspointError(f"{len(errors)} error(s) in {len(results)} cell(s)")
    print(f"crosspoint esdcheck: {len(results)} cell(s), no error")


def _pinaccess(args):
    from crosspoint import pinaccess

    results, text = pinaccess.run(args.lefs, gds=args.gds or (), neighbours=args.neighbours,
                                  report_path=args.report, tech_lef=args.tech_lef, kit=args.kit,
                                  pdk_root=args.pdk_root)
    print("\n".join(pinaccess.summary(results)))
    gated = [result for result in results if result.gated]
    failed = [f"{pin.cell} {pin.pin}" for result in gated for pin in result.failed()]
    overreached = [f"{pin.cell} {pin.pin}" for result in gated for pin in result.overreached()]
    if failed or overreached:
        raise CrosspointError("; ".join(
            text for text in (failed and f"no Via1 landing on {', '.join(failed)}",
                              overreached and f"a Via1 reaches too near on {', '.join(overreached)}") if text))
    print(f"crosspoint pinaccess: {len(results)} cell(s), every gated pin has a landing and keeps its reach")


def _antenna(args):
    from crosspoint import antenna

    rows, text = antenna.run(gds=args.gds, lef=args.lef, report_path=args.report, kit=args.kit,
                             pdk_root=args.pdk_root)
    if not args.report:
        print(text, end="")
    else:
        print("\n".join(antenna.summary(rows)))
        print(f"crosspoint antenna: wrote {args.report}")
    differing = [row for row in rows if row.differences()]
    if differing:
        raise CrosspointError(f"{len(differing)} of {len(rows)} pin(s) differ from the LEF or were not measured")


def _char(args):
    from crosspoint import char

    names = args.cells.split(",") if args.cells else None
    done = char.run(args.corner, names, lib_dir=args.lib, netlists=args.netlists, folder=args.folder,
                    lef_dir=args.lef, pdk_root=args.pdk_root, merge=bool(args.cells))
    for path in done["written"]:
        print(f"crosspoint char: wrote {path}")
    counts = ", ".join(f"{name} {count}" for name, count in done["transients"].items())
    print(f"crosspoint char: {done['seconds']:.0f} s on {done['cores']} cores; transients a corner: {counts}")


def _contacts(args):
    from crosspoint import contacts

    cells = [name.strip() for name in args.cells.split(",") if name.strip()]
    rows, text = contacts.run(cells, gds_dir=args.gds_dir, netlists=args.netlists,
                              report_path=args.report, corner_name=args.corner, folder=args.folder,
                              driver=args.driver, kit=args.kit, pdk_root=args.pdk_root)
    if args.report:
        print("\n".join(contacts.summary(rows, cells)))
        print(f"crosspoint contacts: wrote {args.report}")
    else:
        print(text, end="")


def _verilog(args):
    from crosspoint.views import verilog

    for path in verilog.write(args.lib, args.out):
        print(f"crosspoint verilog: wrote {path}")


def parser():
    top = argparse.ArgumentParser(prog="crosspoint")
    sub = top.add_subparsers(dest="command", required=True)

    cmd = sub.add_parser("template", help="derive the row template from the kit")
    cmd.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    cmd.add_argument("--kit", default="ihp-sg13g2")
    cmd.add_argument("--out", default="template.yaml")
    cmd.add_argument(
        "--check", action="store_true", help="compare with --out, write nothing"
    )
    cmd.set_defaults(run=_template)

    cmd = sub.add_parser("build", help="draw cells, write GDS and LEF")
    cmd.add_argument("--cells", required=True, help="comma-separated cell names")
    cmd.add_argument("--out", default="build")
    cmd.set_defaults(run=_build)

    cmd = sub.add_parser("esdcheck", help="ESD and latchup rules on GDS cells")
    cmd.add_argument("files", nargs="+", help="GDS files, every top cell is checked")
    cmd.add_argument("--report", default=None, help="text report")
    cmd.add_argument("--settings", default=None, help="default: esd.yaml of the project")
    cmd.add_argument("--schematic", action="append", default=None,
                     help="CDL with the cells' ports (default: cells/*.cdl and the kit's CDL)")
    cmd.add_argument("--sources", action="store_true", help="list every rail-tied source")
    cmd.add_argument("--kit", default="ihp-sg13g2")
    cmd.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    cmd.set_defaults(run=_esdcheck)

    cmd = sub.add_parser("pinaccess", help="Via1 landings on every signal pin beside any neighbour")
    cmd.add_argument("lefs", nargs="+", help="LEF files, every macro is checked")
    cmd.add_argument("--gds", action="append", default=None, help="layout of the library cells; repeat for more")
    cmd.add_argument("--neighbours", action="append", default=None,
                     help="LEF of the neighbours besides the checked cells (default: the kit's cell LEF)")
    cmd.add_argument("--tech-lef", default=None, help="default: the kit's tech LEF")
    cmd.add_argument("--report", default=None, help="text report")
    cmd.add_argument("--kit", default="ihp-sg13g2")
    cmd.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    cmd.set_defaults(run=_pinaccess)

    cmd = sub.add_parser("antenna", help="antenna areas measured in the layout against a LEF (default: the kit's)")
    cmd.add_argument("--gds", default=None, help="layout of the cells (default: the kit's GDS)")
    cmd.add_argument("--lef", default=None, help="LEF whose signal pins are compared (default: the kit's cell LEF)")
    cmd.add_argument("--report", default=None, help="text report")
    cmd.add_argument("--kit", default="ihp-sg13g2")
    cmd.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    cmd.set_defaults(run=_antenna)

    cmd = sub.add_parser("char", help="characterise the cells at corners, write Liberty")
    cmd.add_argument("--corner", action="append", required=True, help="typ, slow or fast; repeat for more")
    cmd.add_argument("--cells", default=None,
                     help="comma-separated cells, merged into the Liberty files in --lib (default: all, written afresh)")
    cmd.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    cmd.add_argument("--netlists", default="build/extracted",
                     help="folder of the extraction step's CELL.spice (make extract writes them)")
    cmd.add_argument("--folder", default="build/char", help="run folders, one a corner")
    cmd.add_argument("--lef", default="lef", help="folder of the LEF files that give the areas")
    cmd.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    cmd.set_defaults(run=_char)

    cmd = sub.add_parser("contacts", help="peak and average current through each rail-tied source contact")
    cmd.add_argument("--cells", default="CFGLATCH_X1,MUX4C_X1", help="comma-separated cell names")
    cmd.add_argument("--gds-dir", default="build/gds", help="folder of CELL.gds")
    cmd.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice")
    cmd.add_argument("--driver", default=None,
                     help="extracted sg13g2_buf_1 netlist (default: sg13g2_buf_1.spice in --netlists)")
    cmd.add_argument("--corner", default="typ", help="typ, slow or fast")
    cmd.add_argument("--folder", default="build/contacts", help="run folders, one a cell")
    cmd.add_argument("--report", default=None, help="text report")
    cmd.add_argument("--kit", default="ihp-sg13g2")
    cmd.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    cmd.set_defaults(run=_contacts)

    cmd = sub.add_parser("verilog", help="Verilog views with specify delays from a Liberty file")
    cmd.add_argument("--lib", default="lib/crosspoint_typ_1p20V_25C.lib")
    cmd.add_argument("--out", default="verilog")
    cmd.set_defaults(run=_verilog)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except CrosspointError as error:
        print(f"crosspoint {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
