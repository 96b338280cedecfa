# sulva_ota: a MOS dummy did not cancel the M10 drain step

A PMOS dummy with its gate on n1 and its source and drain on a node that swings from LINE to VDD at out_en was meant to cancel the step that the M10 drain puts on n1 when the leg closes (about -50 mV). In the hand-run wake deck (schematic) it removed only 5 to 20 mV, because the dummy is inverted only while its source is above n1 by a threshold, which is the top 60 mV of the swing at typical. Driven from OUTEN (0 V in power-down) it also put 0.9 V across its oxide, and its gate current raised n1 by 30 mV in 20 us at fast_hot. It was removed. The leg step is undone at out_en by the reverse step that the leg opening made at power-down entry, so n1 is back within 3 mV of its operating value when rel_amp rises.
