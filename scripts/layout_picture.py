# Usage: python3 scripts/layout_picture.py GDS LAYER_PROPERTIES RUN_NAME PNG

import os
import subprocess
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
CAPTION_HEIGHT = 36


def fail(message):
    sys.stderr.write(message + "\n")
    sys.exit(1)


def main(arguments):
    if len(arguments) != 4:
        fail("usage: python3 scripts/layout_picture.py GDS LAYER_PROPERTIES RUN_NAME PNG")
    gds, properties, run_name, png = arguments
    if not run_name:
        fail("the run's name must be given")
    for path in (gds, properties):
        if not os.path.isfile(path):
            fail(f"{path}: no such file")

    # LAYOUT
    name = os.path.splitext(os.path.basename(gds))[0]
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(name):
        fail(f"{gds}: no top cell {name}")
    cell = layout.cell(name)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{gds}: cell {name} is empty")

    # VIEW
    # Texts are hidden because the kit's npn13G2 cell labels every unit.
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.cellview(index).set_cell_name(name)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(WIDTH * box.height() / box.width()))

    # CAPTION
    # gnuplot places the picture pixel for pixel above a caption line.
    caption = f"{name}, {box.width():.1f} x {box.height():.1f} um, drawn layout, {run_name}"
    with tempfile.TemporaryDirectory() as folder:
        picture = os.path.join(folder, "view.png")
        view.save_image(picture, WIDTH, height)
        total = height + CAPTION_HEIGHT
        script = os.path.join(folder, "caption.gp")
        with open(script, "w") as channel:
            channel.write(
                f"set terminal pngcairo size {WIDTH},{total} font ',10' noenhanced\n"
                f"set output '{os.path.abspath(png)}'\n"
                "unset border\nunset tics\nunset key\n"
                "set lmargin at screen 0\nset rmargin at screen 1\n"
                f"set tmargin at screen 1\nset bmargin at screen {CAPTION_HEIGHT / total:.6f}\n"
                f"set xrange [-0.5:{WIDTH - 0.5}]\nset yrange [-0.5:{height - 0.5}]\n"
                f"set label \"{caption}\" at screen 0.5, screen {CAPTION_HEIGHT / 2 / total:.6f} center\n"
                f"plot '{picture}' binary filetype=png with rgbimage\n")
        result = subprocess.run(["gnuplot", script], capture_output=True, text=True)
        if result.returncode != 0 or result.stderr.strip():
            fail(f"gnuplot: {result.stderr.strip()}")
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"gnuplot wrote no {png}")
    print(f"wrote {png}: {caption}")


if __name__ == "__main__":
    main(sys.argv[1:])
