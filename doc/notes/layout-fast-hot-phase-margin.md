# sulva_ota layout: extraction costs 2.8 degrees of phase margin at fast_hot

The loop bench (unity-gain follower into 102 pF) on the extracted core gives 62.5 degrees at fast_hot, against 65.3 degrees on the schematic without its estimated wire loads (`signoff sim signoff/sulva_ota.toml loop --corner fast_hot`, with and without `--schematic`). The specification's limit of 60 degrees is met, but the architecture's target of 65 degrees at every corner, which was meant to leave 5 degrees for extraction, is not, because the schematic itself only had 0.3 degrees of that margin at fast_hot.

The extracted wiring adds about 150 fF on n1 and 50 fF on n2 (the estimates were 5 fF each), and 70 to 85 fF on each of the mid nodes fbl and fbr (estimates 3 fF). About half of it couples to the other terminals of the same many-finger devices. On fbr, 18 fF go to tail1, 17 fF to d1 and 11 fF to INP, and on n1, 45 fF go to VDD, 21 fF to m10 and 16 fF to x10 (the source and drain straps of M10T and M10B). We have not separated the effects. Capacitance on fbr moves the Cc2 doublet and capacitance on n2 the output pole, and either can cost phase at the corner with the highest unity-gain frequency.

This is not fixed yet. A tighter floorplan would trim the tracks, but since most of the capacitance sits inside the devices, we expect the margin to have to come from the amplifier sizing; neither was tried. The loop bench on the extracted core (`make pex`) is the check to rerun after a resize.

With the redesigned amplifier (pair at w 64u with 0.13u bottom segments, hold network and replica reworked) and its redrawn core, the extraction no longer costs phase margin: the loop bench gives 71.3 degrees at fast_hot on the extracted core against 69.6 degrees on the schematic, and 68.7 against 68.5 degrees at ff, 1.08 V, 85 C (`make pex`, and `signoff sim signoff/sulva_ota.toml loop --corner fast_hot --at vdd=1.08` with and without `--schematic`). The node capacitances are larger than in the first cut (211 fF on n1, 120 fF on fbr), so the better margin is not owed to a lighter layout.
