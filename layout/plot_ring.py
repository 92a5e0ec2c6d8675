"""Replica ring layout plot"""

import sys

import klayout.lay as lay

# Layers to show, bottom to top: (layer, datatype, name, colour, stipple)
# Stipple indices are KLayout's built-in patterns (0 solid, 1 hollow, 5 and 9 hatches).
SHOWN = [
    (64, 18, "dnwell", 0x808080, 1),
    (64, 20, "nwell", 0xC8A000, 9),
    (65, 20, "diff", 0x00A000, 5),
    (65, 44, "tap", 0x008080, 5),
    (66, 20, "poly", 0xD00000, 0),
    (67, 20, "li", 0x8040FF, 9),
    (68, 20, "met1", 0x0060FF, 5),
    (69, 20, "met2", 0xFF40C0, 5),
    (70, 20, "met3", 0x00C0C0, 9),
    (89, 44, "capm", 0xFF8000, 1),
    (71, 20, "met4", 0x606060, 9),
]
WIDTH, HEIGHT = 1200, 600


def main():
    gds_path, png_path = sys.argv[1], sys.argv[2]

    # Load the layout without an application
    view = lay.LayoutView()
    view.load_layout(gds_path, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")

    # Replace the default layer list with the chosen layers
    view.clear_layers()
    for layer, datatype, name, colour, stipple in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    properties = lay.LayerPropertiesNode()
    properties.source = "*/16@1"
    properties.name = "pins"
    properties.fill_color = 0x000000
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

    # Show every level of the hierarchy and save
    view.max_hier()
    view.zoom_fit()
    print(f"plot_ring: writing {png_path}")
    view.save_image(png_path, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
