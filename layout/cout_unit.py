# Draws one unit of the output capacitor from the kit's PCells (hv nMOS decap
# under a MIM plate) and prints its footprint against the 25 um pitch that
# cells/power_stage.sp counts. Writes build/gds/cout_unit.gds.

import os

import pya

PITCH = 25.0
OUT = os.environ.get("LAYOUT_OUT", "build/gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
kit = pya.Library.library_by_name("SG13_dev", "sg13g2")
top = layout.create_cell("cout_unit")


def pcell(name, **params):
    declaration = kit.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(kit, declaration.id(), params)
    return layout.cell(variant)


# DEVICES
# two 22 x 10 um fingers, w is the total width
decap = pcell("nmosHV", w="44u", l="10u", ng="2")
plate = pcell("cmim", w="23u", l="23u")
top.insert(pya.CellInstArray(decap.cell_index(), pya.Trans()))
decap_box = decap.dbbox()
plate_box = plate.dbbox()
# the MIM is centred over the decap
shift = decap_box.center() - plate_box.center()
top.insert(pya.CellInstArray(plate.cell_index(), pya.Trans(pya.Point(int(shift.x / layout.dbu), int(shift.y / layout.dbu)))))

# FOOTPRINT
unit = top.dbbox()
print(f"decap_um = {decap_box.width():.3f} x {decap_box.height():.3f}")
print(f"mim_um = {plate_box.width():.3f} x {plate_box.height():.3f}")
print(f"unit_um = {unit.width():.3f} x {unit.height():.3f}")
print(f"fits_pitch = {int(unit.width() <= PITCH and unit.height() <= PITCH)}")

os.makedirs(OUT, exist_ok=True)
layout.write(os.path.join(OUT, "cout_unit.gds"))
