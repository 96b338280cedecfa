# sulva_ota: smaller hold switches doubled the kick recovery

To cut their charge injection, MHL was shrunk from w 4u l 0.3u to w 1u l 0.13u and MH2 to w 1u l 0.13u. The kick recovery at slow_cold rose from 220 ns to 475 ns (macro bench and a hand-run kick deck, schematic): the resistance of MHL is part of the Cc1 branch, so the Cc1 doublet moved, and MH2 with the n2 capacitance added a pole. The loop bench still read 80 degrees of phase margin at the first crossing, but the loop gain stayed within 2 to 4 dB of unity from 4 to 8 MHz, which the kick showed as ringing near 10 MHz.

MHL is back at its first-cut size, with a half-size dummy on c1b driven by RELB to take back its charge, and MH2 (two PMOS in series) is w 4u with a half-size dummy on n2. The kick recovery at slow_cold is 210 ns in the kick deck.
