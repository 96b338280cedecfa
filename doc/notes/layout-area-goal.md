# sulva_ota layout: the redrawn core first missed its area goal

With the redesigned device table drawn on the first cut's floorplan (all MOS and resistor rows in one column, the three MIMs stacked in a column right of the riser bank), the core came to 162.6 um by 174.9 um, or 28,437 um2, and `signoff run signoff/sulva_ota.toml` failed its goal of 25,000 um2. DRC and LVS were clean.

The hold network, the replica and the local NOR add about 30 devices, and each of them brings its terminals onto the tracks of its row, so the left column grew to 175 um. The new 36 um MIM (Cnr) went into the capacitor column, which then held 129 um of MIM and left about 45 um of its height empty, while its width (set by the 55 um Cc2) still counted over the whole height.

The fix moves the resistor row and the stage-2 pair row (M5 and M6 in their tail2 well) out of the left column into the empty space above the capacitors, and takes the gaps between the MIMs from 4 um to 2 um and the riser pitch from 0.7 um to 0.6 um. Both columns now end near 153 um, and the core measures 158.5 um by 153.3 um (24,297 um2) with DRC and LVS still clean (`make layout lvs`). The loop figures on the extracted core moved by less than 0.5 degrees and 0.01 MHz against the first floorplan of the redrawn core (`make pex` and the run at ff, 1.08 V on each).
