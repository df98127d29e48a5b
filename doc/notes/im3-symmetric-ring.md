# A symmetric ring puts no even-LO product at its IF

The first im3 runs read every in-band product under its measurement floor, on the model and on the transistors, with the absorptive input and with the conventional twin alike (the figures of eaa31f9 and ed84bce). A longer start-up lowered the floors by up to 28 dB, and the products stayed under them. The floors were not the problem. The products were zero.

All three products of the cases are even in the LO: 2·LO − RF in cases 1 and 2 and RF2 − 2·LO in case 3. The ring, its balun and the amplifier's input are symmetric, and the balun feeds the two LO phases in exact antiphase. Turning the LO by half a period then only swaps the switches of the two phases, which is the same circuit with IFP and INN swapped. The amplifier is symmetric too, so the output's difference changes sign. A line even in the LO does not turn under half a period of LO, so it must equal its own negative at the differential output, at every order and through every reflection. Such lines live only in the common mode. A corner without a mismatch draw keeps this symmetry exactly, which is why no run resolved a product.

A real ring is never that symmetric. Its LO feed, the balun's crossover and the gate wiring of the two phases differ, and the reference's mixer takes its LO through an on-chip balun (Section III.C).

## Fix

The im3 bench loads one LO phase (the inner node lo_n of the mixer) with 20 fF to VSS in the copy of the mixer that its decks use (`im3::unbalance_lo`). The mixer itself stays symmetric, so its own rows do not move. The bench prints the balance that this leaves at the gates, phase n against phase p at the LO frequency. At tt it is 0.19 dB and −0.42 degrees in case 1 (16.05 GHz), 0.30 dB and −0.66 degrees in case 2 (20 GHz), and 0.17 dB and −0.39 degrees in case 3 (15.3 GHz), in the run on the model below. This is small against the imbalance that on-chip baluns commonly show at these frequencies (tenths of a dB to about 1 dB, and a few degrees), so the products are if anything low.

With that load every product lies 6 to 60 dB above its floor (`signoff sim signoff/inabsorb.toml im3 --corner tt --samples 0` on b8e82a5, the mixer's transistors into the model).

The improvement depends on the size of the imbalance. In copies of the case 2 decks of ed84bce's CI run with the capacitor added by hand, 5 fF gave −76.0 dBc with the absorptive input and −62.8 dBc with the twin (13.2 dB), and 20 fF gave −63.7 and −55.1 dBc (8.6 dB). The absorptive input's product rose by 12.3 dB for four times the load, as a product first order in the imbalance should, and the twin's by 7.7 dB only. The twin's product therefore holds a part that does not scale with this imbalance, and the improvement is quoted for the 20 fF of the bench.
