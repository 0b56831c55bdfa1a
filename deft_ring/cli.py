"""deft-ring command line."""

import argparse
import sys
from pathlib import Path

from . import kit as kitreader
from . import lef
from .kit import KitError
from .leaf import LEAVES


def build_site(kit, pitch, out):
    pitch = kit.check_pitch(pitch)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef.site_lef(kit, pitch))
    return out


def build_leaves(kit, build, only=None):
    written = []
    for name, leaf in LEAVES.items():
        if only and name not in only:
            continue
        canvas = leaf.draw(kit)
        gds = build / "gds" / f"{name}.gds"
        canvas.write(gds)
        (build / "lef").mkdir(parents=True, exist_ok=True)
        (build / "lef" / f"{name}.lef").write_text(lef.block_lef(canvas))
        written.append(gds)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deft-ring", description="pad banks for IHP SG13G2")
    parser.add_argument("--kit", default=kitreader.KIT_NAME, help="process kit under PDK_ROOT")
    commands = parser.add_subparsers(dest="command", required=True)

    site = commands.add_parser("site", help="write the pad site LEF for a pitch")
    site.add_argument("--pitch", type=float, help="slice pitch in um (default: the kit's 16 mA pad width)")
    site.add_argument("--out", type=Path, default=Path("lef/dr_site.lef"))

    build = commands.add_parser("build", help="write the site and every leaf into build/")
    build.add_argument("--pitch", type=float)
    build.add_argument("--build", type=Path, default=Path("build"))
    build.add_argument("--cell", action="append", help="only this leaf (repeatable)")

    args = parser.parse_args(argv)
    try:
        kit = kitreader.load(args.kit)
        pitch = args.pitch if args.pitch is not None else kit.default_pitch
        if args.command == "site":
            print(build_site(kit, pitch, args.out))
        elif args.command == "build":
            print(build_site(kit, pitch, args.build / "lef" / "dr_site.lef"))
            for path in build_leaves(kit, args.build, args.cell):
                print(path)
    except (KitError, OSError) as error:
        print(f"deft-ring: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
