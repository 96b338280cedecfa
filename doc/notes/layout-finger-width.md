# sulva_ota layout: wider fingers than the schematic moved the loop

The first drawn core shared each device's total width over fingers of our own choosing (MT1 as 2 fingers of 3 um against the schematic's 6 of 1 um, MT2 as 8 of 10 um against 40 of 2 um, M10T and M10B as 18 of 9 um against 27 of 6 um). LVS matched, because netgen adds the widths of parallel fingers and drops ng. The loop bench on the extracted core still moved: at typical the unity-gain frequency came out at 4.44 MHz against 3.87 MHz on the schematic (both without the estimated wire loads), and the phase margin at 71.6 against 73.9 degrees.

The cause is the narrow-width dependence of the threshold in this kit. A finger of another width carries another current density, so every mirror ratio in the core (MT1 and MT2 against the bias block, M10 against the stage-1 load) shifts, which no device count can show.

The drawn fingers now follow the schematic's ng exactly (the fingers column of the table in layout/sulva_ota.tcl). With that, the extracted core gives 4.07 MHz and 73.9 degrees at typical (`make pex`). Whoever changes a size in the schematic must copy w, l and ng into that table.
