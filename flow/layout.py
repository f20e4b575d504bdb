import pya

WIDTH = 700
SOLID = 0
METALS = {"M1": 0x4a6fd0, "M2": 0xd04a4a, "M3": 0x3fa35a, "M4": 0xe0a030, "M5": 0x8a55c8, "M6": 0x35b5c5, "M7": 0x7a7a7a}
VIAS = ("V1", "V2", "V3", "V4", "V5", "V6")
VIA_COLOUR = 0x202020

# gds, layers and picture are set by klayout's -rd options
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()

# Metals and vias only, in colours of our own; the kit's are pale and the device layers only add noise
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    words = node.name.split()      # "19 / 0 M1 drawing" in the kit's layer file
    name = words[3] if len(words) == 5 and words[4] == "drawing" else None
    node.visible = name in METALS or name in VIAS
    if node.visible:
        colour = METALS.get(name, VIA_COLOUR)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = SOLID
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.box()
height = round(WIDTH * box.height() / box.width())
view.save_image(picture, WIDTH, height)
