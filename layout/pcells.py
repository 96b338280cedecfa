# Kit PCells for the passives of sulva_ota, one wrapper cell each with its
# lower-left corner at the origin, and a Tcl file of their sizes and pins.
# Run: klayout -zz -rd spec=... -rd gds=... -rd tcl=... -r layout/pcells.py
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
um = layout.dbu

lines = []
for entry in spec.split(";"):
    name, pcell, values = entry.split()
    params = dict(item.split("=") for item in values.split(","))
    wrapper = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"pcells: no PCell {pcell}")

    # resistors lie along x in the floorplan
    rotation = pya.Trans.R90 if pcell == "rppd" else pya.Trans.R0
    box = device.bbox().transformed(pya.Trans(rotation, 0, 0))
    wrapper.insert(pya.CellInstArray(device.cell_index(),
                                     pya.Trans(rotation, -box.left, -box.bottom)))
    wrapper.flatten(True)
    size = wrapper.bbox()
    lines.append(f"set pcell({name},size) {{{size.width() * um:.3f} {size.height() * um:.3f}}}")

    # terminals: resistor pins on Metal1, MIM plates on Metal5 and TopMetal1
    if pcell == "rppd":
        layers = [(8, 2)]
    else:
        layers = [(67, 0), (126, 0)]
    pins = []
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = pya.Region(wrapper.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            b = polygon.bbox()
            pins.append(f"{{{b.left * um:.3f} {b.bottom * um:.3f} {b.right * um:.3f} {b.top * um:.3f}}}")
    lines.append(f"set pcell({name},pins) {{{' '.join(pins)}}}")

# keep only the wrappers
for cell in list(layout.each_cell()):
    if not cell.name.startswith("sulva_"):
        layout.delete_cell(cell.cell_index())
layout.write(gds)
with open(tcl, "w") as handle:
    handle.write("\n".join(lines) + "\n")
