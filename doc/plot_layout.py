# Layout views of the drawn core
import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 800


def main():
    gds_folder, out_folder = sys.argv[1], sys.argv[2]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    for cell in ("ota", "demod"):
        gds = os.path.join(gds_folder, f"{cell}.gds")
        if not os.path.exists(gds):
            raise SystemExit(f"plot_layout: {gds} is missing, run make layout first")

        # load the cell with the kit's layer colours
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(gds, True)
        view.load_layer_props(layers)
        view.max_hier()
        view.zoom_fit()

        # write the view
        target = os.path.join(out_folder, f"layout_{cell}.png")
        view.save_image(target, WIDTH, HEIGHT)
        print(f"plot_layout: {cell} written to {target}")


if __name__ == "__main__":
    main()
