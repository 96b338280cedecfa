# Datasheet from a sign-off run

`make datasheet` runs tools/datasheet.tcl, which writes doc/datasheet.md from a sign-off run: the row table and values of the macro (spec/table.md, spec/values.csv and report.json of build/signoff/sulva), the drawn core's checks and rows (build/signoff/sulva_ota), and plots from the data that the macro, loop and offset benches write into their run folders (wake.txt, kick.txt, loop_gain.txt and offset.txt). The plots are drawn by tools/datasheet_plots.py with matplotlib from build/venv. The commit and command of each run come from the file that the sign-off target of the Makefile writes beside the run's folder (build/signoff/sulva.made_by.txt), since signoff empties the folder when it starts. A missing file, an unparsed line, a table row that does not match the configuration or a worst figure that is none of its row's values stops the generator before it writes anything into doc/.

Each figure is labelled by its source. A bench whose run netlist holds the amplifier core while the run's core netlist is the extracted one is labelled extraction, a bench without the core is schematic, and the model bench will be labelled model. Note that signoff's own status text says "on the schematic" for every row of the models configuration, also where the core was extracted, so the label is taken from the run's netlists and not from that text.

The datasheet committed with the generator was made from three runs, and its Runs table says so:

| Run | What | Made by |
|---|---|---|
| R1 | table and values of the macro | the clean-clone CI run of commit 44d233c, `signoff run signoff/sulva.toml` |
| R2 | drawn core | the same CI run, `signoff run signoff/sulva_ota.toml` |
| R3 | waveforms, loop gain, offset samples | `signoff sim signoff/sulva.toml macro --corner typical`, then `loop --corner typical,slow_cold,fast_hot` and `offset --corner typical --samples 30`, on commit dbdd7fe of this branch |

Every figure that R3 and the CI run both have is equal in values.csv: the macro rows at typical (wake 0.392 us, kick 187 ns, READY margin 801 ns, excursion 2.51 mV, n1 at out_en 1.06 mV), the loop rows at the three corners and at the crossings ff, 1.08 V and ss, 85 C, and the offset sigma of 1.677 mV over 30 samples. So the added data writes change no figure. The macro run at typical took 304 s of analysis time, against 311 s in the CI run. The datasheet is meant to be written again from the next full clean-clone CI run with `make datasheet`.
