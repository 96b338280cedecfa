# sulva_ota layout: Metal3 spacing errors in the riser bank

Once the resistor row and the stage-2 pair row were moved above the capacitors, the kit's DRC deck reported M3.b and M3.e errors (`make lvs`). The tracks of these two rows ran left on Metal3 to their risers, through the riser bank, at the same heights as the Metal3 tracks of rows L7 and L8, which run right through the same bank to risers further right. Where a leftward and a rightward track of different nets met at one height, they overlapped.

The tracks of the rows above the capacitors now stop just left of the capacitor column, climb to Metal5 through a Metal4 landing pad, and cross the bank on Metal5, which no other wire uses at those heights. A Via4 drops each of them onto its riser. DRC is back at zero errors and LVS matches. The Metal5 strips are 0.3 um wide at a 0.6 um pitch.
