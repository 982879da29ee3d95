# Layout picture with a scale bar

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640
HEIGHT = 400


def scale_length(width):
    # Pick a round length near a quarter of the cell's width
    for length in (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000):
        if length >= width / 4:
            return length
    return 1000


def label(view, point, text):
    note = lay.Annotation()
    note.p1 = point
    note.p2 = point
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.fmt = text
    note.main_xalign = lay.Annotation.AlignLeft
    note.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(note)


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--footer", required=True, help="line that names the run")
    parser.add_argument("--layers", help="KLayout layer properties (.lyp)")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(arguments.gds, True)
    if arguments.layers:
        view.load_layer_props(arguments.layers, False)
    view.max_hier()

    top = view.cellview(index).cell
    if top is None:
        sys.exit(f"picture: {arguments.gds} has no top cell")
    box = top.dbbox()
    if box.empty():
        sys.exit(f"picture: {arguments.gds} is empty")
    print(f"picture: {top.name} is {box.width():.2f} x {box.height():.2f} um")

    # Frame the cell with room below for the scale bar and the footer
    margin = 0.06 * max(box.width(), box.height())
    bottom = box.bottom - 0.28 * box.height()
    top_edge = box.top + 0.12 * box.height()
    height = top_edge - bottom
    width = max(box.width() + 2 * margin, height * WIDTH / HEIGHT)
    height = width * HEIGHT / WIDTH
    centre = box.center().x
    frame = db.DBox(centre - width / 2, top_edge - height, centre + width / 2, top_edge)
    step = height / 22

    # Draw the scale bar under the cell's lower-left corner
    length = scale_length(box.width())
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 3 * step)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - 3 * step)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length} um"
    view.insert_annotation(ruler)

    # Name the cell above it and the run at the foot
    label(view, db.DPoint(frame.left + step, box.top + 0.5 * step),
          f"{top.name}, {box.width():.1f} x {box.height():.1f} um")
    label(view, db.DPoint(frame.left + 0.5 * step, frame.bottom + 0.5 * step), arguments.footer)

    view.zoom_box(frame)
    view.save_image(arguments.png, WIDTH, HEIGHT)
    print(f"picture: wrote {arguments.png}")


if __name__ == "__main__":
    main()
