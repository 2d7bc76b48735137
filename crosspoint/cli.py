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
