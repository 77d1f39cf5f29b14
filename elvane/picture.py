import klayout.lay as lay

from . import files

COLOURS = {
    "Activ.drawing": 0x00ff00,
    "GatPoly.drawing": 0xff0000,
    "Cont.drawing": 0x00ffff,
    "Metal1.drawing": 0x0033cc,
    "Metal1.pin": 0x0000ff,
    "Metal1.text": 0x000000,
    "Via1.drawing": 0x202020,
    "Metal2.drawing": 0xcc0099,
    "pSD.drawing": 0xffcc00,
    "NWell.drawing": 0x999999,
    "prBoundary.boundary": 0x000000,
}
PATTERNS = {"NWell.drawing": 1, "pSD.drawing": 1, "prBoundary.boundary": 1, "Metal1.pin": 1,
            "Metal1.drawing": 2, "GatPoly.drawing": 0, "Metal2.drawing": 5, "Via1.drawing": 1}
ORDER = ["Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Cont.drawing", "Metal2.drawing", "Via1.drawing",
         "Metal1.text"]


class PictureError(Exception):
    pass


def draw(gds, png, rules, pixels_per_um=200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    try:
        with files.quiet_klayout():
            index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {files.klayout_reason(error)}; run make cells") from None
    layout = view.cellview(index).layout()
    view.clear_layers()
    for name in ORDER:
        number, datatype = rules.layers[name]
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = COLOURS[name]
        node.frame_color = COLOURS[name]
        node.dither_pattern = PATTERNS.get(name, 0)
        node.transparent = False
        node.width = 1
        node.name = name
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("default-stipple", "0")
    top = layout.top_cell()
    box = top.dbbox().enlarged(0.3, 0.3)
    view.zoom_box(box)
    width = int(box.width() * pixels_per_um)
    height = int(box.height() * pixels_per_um)
    with files.replacing(png) as temporary:
        try:
            view.save_image(str(temporary), width, height)
        except RuntimeError as error:
            raise files.WriteError(f"cannot write {png}: {files.klayout_reason(error)}") from None
