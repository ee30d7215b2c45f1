"""Pictures of the built layouts and the testbench schematics.

A layout is drawn to PNG by KLayout's layout view with the kit's layer
properties, every hierarchy level shown and the frame fitted to the top cell.
A schematic is written to SVG by xschem without a display, through
scripts/schematic_svg.tcl. The picture is drawn into a scratch file and moved
into place only when it holds a drawing, and an earlier picture of the same
name is removed first, so a failed run leaves no file behind.

Usage: python3 pictures.py layout --layers FILE.lyp CELL.gds CELL.png
       python3 pictures.py schematic --rcfile xschemrc NAME.sch NAME.svg
Exit status: 0 when the picture is written, 1 when it cannot be drawn,
2 on a usage error.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

import klayout.lay as lay

LONG_SIDE = 1600
SHORT_SIDE_MIN = 200
MARGIN = 0.02
BACKGROUND = 0xFFFFFFFF
GLUE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "schematic_svg.tcl")
SVG_NAMESPACE = "{http://www.w3.org/2000/svg}"
SVG_DRAWING = {"path", "line", "polyline", "polygon", "circle", "ellipse", "text"}


class PictureError(Exception):
    pass


def tool_message(error):
    return re.sub(r" in [A-Za-z]+\.[a-z_]+$", "", str(error))


def scratch_next_to(target):
    handle, path = tempfile.mkstemp(
        prefix=".%s." % os.path.basename(target),
        suffix=os.path.splitext(target)[1],
        dir=os.path.dirname(os.path.abspath(target)),
    )
    os.close(handle)

    # mkstemp makes the file private, and a picture is for everyone to read
    mask = os.umask(0)
    os.umask(mask)
    os.chmod(path, 0o666 & ~mask)
    return path


def draw_layout(gds, layers, scratch):
    for path in (gds, layers):
        if not os.path.isfile(path):
            raise PictureError("no such file %s" % path)

    view = lay.LayoutView()
    view.set_config("background-color", "#%06x" % (BACKGROUND & 0xFFFFFF))
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(gds, False)
    except RuntimeError as error:
        raise PictureError("%s cannot be read: %s" % (gds, tool_message(error)))
    cellview = view.cellview(index)
    tops = cellview.layout().top_cells()
    if len(tops) != 1:
        raise PictureError("%s has %d top cells, expected exactly one" % (gds, len(tops)))
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError("%s: top cell %s is empty" % (gds, tops[0].name))

    # a layer file that parses but holds no entries is taken without complaint
    try:
        view.load_layer_props(layers)
    except RuntimeError as error:
        raise PictureError("%s cannot be read: %s" % (layers, tool_message(error)))
    if view.begin_layers().at_end():
        raise PictureError("%s gives no layers" % layers)
    view.max_hier()

    # image proportions follow the cell so that it fills the frame
    frame = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    if frame.width() >= frame.height():
        width = LONG_SIDE
        height = max(SHORT_SIDE_MIN, round(LONG_SIDE * frame.height() / frame.width()))
    else:
        height = LONG_SIDE
        width = max(SHORT_SIDE_MIN, round(LONG_SIDE * frame.width() / frame.height()))
    pixels = view.get_pixels_with_options(width, height, 1, 2, 0.0, frame)

    blank = lay.PixelBuffer(width, height)
    blank.fill(BACKGROUND)
    # PixelBuffer.to_bytes is missing from KLayout 0.30.8, so the buffers are compared with ==,
    # which 0.30.8 and 0.30.12 both have
    if pixels == blank:
        raise PictureError("%s: no layer of %s is drawn with %s" % (gds, tops[0].name, layers))
    pixels.write_png(scratch)
    if os.path.getsize(scratch) == 0:
        raise PictureError("KLayout wrote no PNG for %s" % gds)


def draw_schematic(schematic, rcfile, scratch):
    for path in (schematic, rcfile, GLUE):
        if not os.path.isfile(path):
            raise PictureError("no such file %s" % path)
    xschem = shutil.which("xschem")
    if xschem is None:
        raise PictureError("xschem is not on PATH")

    # xschem stops without ~/.xschem, and a user's own xschemrc there would change the drawing
    home = tempfile.mkdtemp(prefix="pictures-home.")
    try:
        os.mkdir(os.path.join(home, ".xschem"))
        environment = dict(os.environ, HOME=home, HB_SVG=os.path.abspath(scratch))
        environment.pop("DISPLAY", None)
        run = subprocess.run(
            [xschem, "-x", "-q", "-r", "--rcfile", rcfile, "--script", GLUE, schematic],
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            universal_newlines=True,
        )
    finally:
        shutil.rmtree(home, ignore_errors=True)
    if run.returncode != 0:
        tail = "\n".join(run.stdout.rstrip().splitlines()[-15:])
        raise PictureError("xschem exited %d on %s:\n%s" % (run.returncode, schematic, tail))

    if os.path.getsize(scratch) == 0:
        raise PictureError("xschem wrote no SVG for %s" % schematic)
    try:
        root = ElementTree.parse(scratch).getroot()
    except ElementTree.ParseError as error:
        raise PictureError("xschem wrote a garbled SVG for %s: %s" % (schematic, error))
    if root.tag != SVG_NAMESPACE + "svg":
        raise PictureError("xschem wrote no SVG for %s (root element %s)" % (schematic, root.tag))
    drawn = [element for element in root.iter() if element.tag[len(SVG_NAMESPACE):] in SVG_DRAWING]
    if not drawn:
        raise PictureError("xschem drew nothing for %s" % schematic)


def main(arguments):
    parser = argparse.ArgumentParser(prog="pictures.py")
    kinds = parser.add_subparsers(dest="kind")
    layout = kinds.add_parser("layout")
    layout.add_argument("--layers", required=True)
    layout.add_argument("source")
    layout.add_argument("target")
    schematic = kinds.add_parser("schematic")
    schematic.add_argument("--rcfile", required=True)
    schematic.add_argument("source")
    schematic.add_argument("target")
    options = parser.parse_args(arguments)
    if options.kind is None:
        parser.error("give layout or schematic")

    scratch = None
    try:
        if os.path.lexists(options.target):
            os.remove(options.target)
        os.makedirs(os.path.dirname(os.path.abspath(options.target)), exist_ok=True)
        scratch = scratch_next_to(options.target)
        if options.kind == "layout":
            draw_layout(options.source, options.layers, scratch)
        else:
            draw_schematic(options.source, options.rcfile, scratch)
        os.replace(scratch, options.target)
        scratch = None
    except (PictureError, OSError) as error:
        print("pictures: %s" % error, file=sys.stderr)
        return 1
    finally:
        if scratch is not None and os.path.lexists(scratch):
            os.remove(scratch)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
