# Sampler decided late where both phases are low

The transistor ring has sharp edges, so adjacent phases cross near the top or the bottom of the swing rather than in the middle. At a bottom crossing both sampler inputs sit near VDD - Vring, about 0.55 to 0.65 V at ss_cold, where the nfet_01v8_lvt inputs of the first sampler were nearly off. That sampler kept integrating until the rising phase turned its input on, so the bit was decided as if it had been sampled late. A transient of the ring with its readout at ss_cold read one bit in 20 as the following state, and the sampler bench at ss_cold with 1 V phases at 49 MHz and edges of 1.1 stage delays read one code error in 56 checked bits (sampler 4 in the last sample, 172 mV from its crossing at the edge, decided after 0.69 ns). Inputs and tail twice as wide, lvt latch devices, or both did not remove it. The word stayed a valid neighbouring state, so the effect was a shift of every other state boundary at ss_cold.

## Fix

The sampler now has a second input pair of pfet_01v8_lvt devices (1/0.35 um) whose sources sit on VDD, so a phase near the bottom of the swing turns them fully on. Each drives a small node (AP, AN) through a switch clocked by CLKB, and that node drives an nfet_01v8_lvt device on the opposite drain of the NMOS pair (AN onto DP, AP onto DN). The lower input charges its node first and pulls the drain on the other side down first, which is the same direction in which the NMOS pair works, so the two pairs add near mid-swing and each takes over at its own end of the swing. While CLK is low the switches are open and AP and AN are held at VSS, so the PMOS side draws no current in reset.

We kept the records of the attempts that did not work, because each one failed for a reason that is easy to repeat:

| Attempt | Result at ss_cold, bottom crossing 120 ps after the edge |
|---|---|
| PMOS pair under a PMOS tail clocked by CLKB, 0.42/0.35 um | the tail node leaked down to about 0.85 V during reset and had to recharge first, so the PMOS side started after the phases had crossed and the bit was still read wrong |
| PMOS pair from VDD, NMOS switch clocked by CLK | AP and AN were clamped one threshold below CLK, so both reached about 0.85 V with only 20 to 60 mV between them, and the bit was still read wrong |
| PMOS pair from VDD, PMOS switch clocked by CLKB, 0.42/0.35 um inputs | too weak, still wrong |
| the same with 1/0.35 um inputs (built) | read right from 100 mV before the crossing, decided within 0.33 ns |

These were run with a single sampler driven like two adjacent phases of a 1 V, 49 MHz ring with 1.1-stage edges, with the clock edge placed 40 to 120 ps before or after the crossing (a scratch bench under build/, not kept). The clock inverter is skewed (1 um NMOS, 0.42 um PMOS) so that CLKB falls within about 30 ps of the CLK midpoint and releases AP and AN early.

The sampler bench at the same case now reads 0 errors in 56 bits, with the slowest counted decision 0.27 ns after the edge. The row `sampler_code` in `signoff/trovco.toml` keeps this case at every corner. Its results, and the sweep over swing, ring rate and edge time, are in `doc/readout.md`.

## Late bits at 250 MHz, a fault of the bench

A first sweep of the sampler bench at ss_cold read 1 or 2 bits of 54 wrong at 250 MHz (122.125 cycles a sample), every one within 40 to 65 ps of its crossing at the sample edge. At that time the bench drove each phase through 3 kOhm alone, and a sample edge kicked a flat phase by 73 mV at ss_cold and 90 mV at tt. In one wrong bit PH5 fell by 94 mV while PH4 moved by 8 mV.

That case cannot happen on the chip, because the drawn ring does not run at 250 MHz at any corner. The ring bench (`signoff sim signoff/trovco.toml ring --corner C`, extracted ring, 2026-12-22) gives at most 69.5 MHz, which is at 200 uA of overload:

| Corner | f0_mhz at 100 uA | 0.6 f0 | f_over_mhz at 200 uA | vring |
|---|---|---|---|---|
| tt | 43.53 | 26.1 | 68.09 | 1.005 V |
| ss_cold | 43.26 | 26.0 | 69.55 | 1.073 V |
| ff_hot | 40.99 | 24.6 | 62.69 | 0.952 V |

A ring phase also carries the ring's own node capacitance, which is many times the readout's 21 to 27 fF. We measured the kick on the drawn ring with a scratch deck under build/ that holds `spice/ring.spice` at 100 uA with `spice/readout.spice` on its phases, as `benches/ring.sp` does, and clocks the readout every 75.7 ns. Each phase is compared with itself one ring period earlier, over 1.5 ns after each of ten sample edges. A sample edge pulls every phase down by 8 to 14 mV at tt (4.6 to 10 mV at ss_cold), and the step decays to half in about 300 ps. The bench now drives each phase through 2.5 kOhm onto 140 fF. That gives 12.3 mV at the top and 4.6 mV at the bottom of the swing at ss_cold (ring 8.2 to 9.7 and 4.6 to 5.7 mV) with the same decay, so it kicks at least as hard as the ring at the top and as hard at the bottom.

With that source the bench reads 0 errors at tt, ss_cold and ff_hot over every rate the ring reaches (24.8 to 67.8 MHz, and 61.7 MHz at ff_hot), swings of 0.5 and 1.1 V and edges of 1.1 and 2 stage delays. At 250 MHz it still reads one bit wrong at ss_cold, 251 mV or 65 ps from its crossing, so the kick was not the cause. The sampler decides on the phases as they stand about 65 ps after the CLKS midpoint at ss_cold. That is 0.23 of a state at 250 MHz and 0.06 at the ring's highest rate, so the cell was not changed for it. The runs are listed in `doc/readout.md`.

Near a bottom crossing at ss_cold the offset bench later found a band in which decisions go back and forth, which is a separate fault (`doc/failures/saff-bottom-band.md`).
