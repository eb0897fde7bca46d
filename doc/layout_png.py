#!/usr/bin/env python3
# ==============================================================================
# layout_png.py    picture of the drawn integrator for the datasheet
# ==============================================================================

"""Draws build/layout/integrator.gds (from `make layout`) into doc/layout.png.

Run with the Python that has the klayout module ($PYTHON_EXE).
"""

import sys

import klayout.lay as lay

GDS = "build/layout/integrator.gds"
PNG = "doc/layout.png"


def main():
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(PNG, 600, 1600)
    return 0


if __name__ == "__main__":
    sys.exit(main())
