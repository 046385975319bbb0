"""ravspread logic layout plot"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError as problem:
    sys.exit(f"plot_layout: {sys.executable} cannot import the klayout module ({problem}); run this script with a "
             f"Python that has it, as make layout-plot does with PYTHON_EXE")

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
ROUTED = Path("orfs") / "results" / "asap7" / "ravspread" / "base" / "5_route.odb"
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"
SCRATCH = ROOT / "build" / "plot_layout"
PIXELS = 720
# Shares of the layout's side kept for the title above it, the scale below it and the axis left of it
TOP_MARGIN = 0.08
BOTTOM_MARGIN = 0.10
LEFT_MARGIN = 0.12

# cell outlines and M2 to M7, by the kit's GDS numbers, drawn in this order
OUTLINE = (235, 0)
COLOURS = {OUTLINE: 0xb0b0b0, (20, 0): 0x4a78c8, (30, 0): 0x3aa055, (40, 0): 0xd04040, (50, 0): 0xe09020,
           (60, 0): 0x9050c0, (70, 0): 0x20a0b0}


def say(message):
    print(f"plot_layout: {message}", flush=True)


def write_def(routed):
    """DEF of a routed database, written into the scratch folder."""
    if not routed.is_file():
        sys.exit(f"plot_layout: no routed database {routed}; run flow/run.py first")
    SCRATCH.mkdir(parents=True, exist_ok=True)
    target = SCRATCH / "logic.def"
    target.unlink(missing_ok=True)
    script = SCRATCH / "write_def.tcl"
    script.write_text(f"read_db {routed}\nwrite_def {target}\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=SCRATCH,
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        sys.exit(f"plot_layout: openroad could not write the DEF:\n{done.stdout}{done.stderr}")
    return target


def nice_length(span):
    """A round length near a fifth of span, in um."""
    target = span / 5
    for length in (0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500):
        if length >= target:
            return length
    return 1000


def ruler(view, start, end, text, style, position=None):
    mark = lay.Annotation()
    mark.p1, mark.p2 = start, end
    mark.style = style
    mark.outline = lay.Annotation.OutlineDiag
    mark.fmt = text
    if position is not None:
        mark.main_position = position
        mark.main_xalign = lay.Annotation.AlignLeft
        mark.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(mark)


def draw(definition, run, out):
    # Read the DEF over the kit's LEF views, with the kit's layer map
    technology = db.Technology()
    technology.load(str(PLATFORM / "KLayout" / "asap7.lyt"))
    options = technology.load_layout_options
    options.lefdef_config.dbu = 0.001
    # Take every cell's geometry from its LEF view, because the kit's FOREIGN names have no layout here
    options.lefdef_config.macro_resolution_mode = 1
    options.lefdef_config.lef_files = [str(PLATFORM / "lef" / "asap7_tech_1x_201209.lef"),
                                       *(str(path) for path in sorted((PLATFORM / "lef").glob("asap7sc7p5t_28_*_1x_*.lef")))]
    layout = db.Layout()
    layout.read(str(definition), options)
    top = layout.top_cell()
    box = top.dbbox()
    width, height = box.width(), box.height()

    # Give each routing layer one solid colour, and the cell outlines grey
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.clear_layers()
    for (number, datatype), colour in COLOURS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 1 if (number, datatype) == OUTLINE else 0
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    # Add the axes in um below and left of the layout, the title above it and a scale bar
    side = max(width, height)
    low = box.bottom - BOTTOM_MARGIN * side
    left = box.left - LEFT_MARGIN * side
    ruler(view, db.DPoint(box.left, box.bottom - 0.02 * side), db.DPoint(box.right, box.bottom - 0.02 * side),
          f"width {width:.2f} um", lay.Annotation.StyleRuler)
    ruler(view, db.DPoint(box.left - 0.02 * side, box.bottom), db.DPoint(box.left - 0.02 * side, box.top),
          f"height {height:.2f} um", lay.Annotation.StyleRuler, lay.Annotation.PositionP2)
    bar = nice_length(width)
    ruler(view, db.DPoint(box.right - bar, low + 0.03 * side), db.DPoint(box.right, low + 0.03 * side),
          f"scale bar {bar:g} um", lay.Annotation.StyleCrossBoth)
    ruler(view, db.DPoint(left + 0.01 * side, box.top + 0.05 * side), db.DPoint(box.right, box.top + 0.05 * side),
          run, lay.Annotation.StyleLine, lay.Annotation.PositionP1)
    frame = db.DBox(left, low, box.right + 0.03 * side, box.top + TOP_MARGIN * side)
    view.zoom_box(frame)
    ratio = frame.height() / frame.width()
    view.save_image_with_options(str(out), PIXELS, int(round(PIXELS * ratio)), 0, 1, 0, frame, False)
    return width, height


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic of a flow run as a PNG.")
    parser.add_argument("run_folder", nargs="?", default=str(ROOT / "build" / "flow"), help="folder of a flow run")
    parser.add_argument("--run", required=True, help="the run's name for the title, as 'flow run of 1a2b3c4'")
    parser.add_argument("--odb", help=f"routed database (default RUN_FOLDER/{ROUTED})")
    parser.add_argument("--out", default=str(OUTPUT), help="picture to write")
    args = parser.parse_args()
    routed = Path(args.odb) if args.odb else Path(args.run_folder) / ROUTED
    out = Path(args.out)

    say(f"routed layout {routed.resolve()}")
    definition = write_def(routed.resolve())
    out.parent.mkdir(parents=True, exist_ok=True)
    title = f"Routed logic, {args.run}"
    width, height = draw(definition, title, out)
    say(f"{width:.2f} um by {height:.2f} um; wrote {out} ({out.stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
