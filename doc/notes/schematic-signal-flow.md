# Leaf schematics drawn by signal flow

The three leaf schematics used to be a grid of devices with a net label on every pin, which is a netlist and shows no topology. They are now drawn by signal flow: VDD and VSS run as rails along the top and bottom of the core, inputs come in on the left and the output leaves on the right, and each stage is a column whose stacks, mirror gates and diode ties are real wires. The text beside each device gives the reason for its size. Control lines (REL, RELB, OUTENB and the like), bulks and a few long inter-stage nets still use labels, because a wire across the whole sheet would hide more than it shows.

Each schematic is written by a short script, xschem/gen_sulva_ota.tcl, gen_sulva_bias.tcl and gen_sulva_settle.tcl, which places every device by hand and lists the wires as paths through device pins. The shared procedures in xschem/draw.tcl trace the drawing back into nets before they write the file, and stop on any pin whose drawn net differs from the script's device table, or on two nets that touch. Every pin that no wire reaches gets a label, and every wired net gets one label with its name, so the netlist keeps the names that the layout's LVS and the benches use. Sizes are still changed in the scripts (and copied into layout/sulva_ota.tcl for the core), and `make build` redraws a schematic whose script is newer.

The netlists that xschem writes from the new schematics were compared with those of the previous ones. They are the same line for line, device for device and net for net, for sulva_ota, sulva_bias and sulva_settle, and only the path comment in the first line differs. The scripts write the devices in the earlier netlist order on purpose. A first cut wrote them in drawing order, with the same devices and nets, and the offset bench at typical then read a sigma of 1.681 mV over its 30 fixed seeds instead of 1.677 mV, because ngspice hands out the mismatch draws in device order. `make lvs` still matches the drawn core against build/xschem/sulva_ota.spice (netgen: circuits match uniquely), and DRC is clean. The planted fault ota_cc2_wrong_mid_node was moved onto the new script and schematic, and on a clean copy it makes the same single change as before (MHR's drain on fbl instead of fbr), in the netlist and in the layout script alike.

The rppd symbols show their resistance as a number, worked out by the script from the kit symbol's own expression (with b = 0), because the expression itself is drawn as text in a picture. `make schematics` writes the pictures doc/sulva_*_schematic.png through xschem's SVG output and rsvg-convert.
