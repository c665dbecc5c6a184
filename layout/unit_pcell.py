# ---------------------------------------------------------------------------
# unit_pcell.py  kit PCell of the unit current source
# ---------------------------------------------------------------------------
# Run by KLayout alone: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/unit_pcell.py
import os
import sys

import pya

OUTPUT = os.path.join("build", "layout", "cs_unit_nmos.gds")
PARAMETERS = {"model": "sg13_lv_nmos", "w": "1.2u", "ws": "1.2u", "l": "2.5u", "ng": "1", "m": "1"}

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.exit("unit_pcell.py: library SG13_dev not found; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell("nmos", "SG13_dev", PARAMETERS)
if variant is None or variant.bbox().empty():
    sys.exit("unit_pcell.py: the nmos PCell drew nothing")

# static copy under a fixed name
unit = layout.create_cell("cs_unit_nmos")
unit.copy_tree(variant)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
unit.write(OUTPUT)
print(f"unit_pcell.py: wrote {OUTPUT}, bounding box {unit.dbbox()}")
