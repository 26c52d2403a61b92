# Ring

Each side has one current-starved ring of seven cascode stages, `spice/ring.spice`. The transconductor's drain current enters the diode of `ring_mirror`, and its 1:1 sink pulls the ring's bottom rail RL down from VDD, so the sink is the ring's starving device and the phases swing between RL and VDD. The mirror (960/16 um nfet_01v8_lvt, both devices) is this large for its flicker noise, which is the largest line of the input noise, and it keeps the diode's VGS near 0.5 V so that the input devices stay saturated.

A stage (`xschem/ring_stage.sch`) is an inner inverter between an outer PMOS and an outer NMOS. The outer PMOS is gated from the previous stage's node between its NMOS devices, and the outer NMOS from the previous stage's node between its PMOS devices. Both outer devices are on except near a transition, so the inner inverter drives only the next stage's inner gates, about half the load of a plain inverter of the same area (Noise Optimization of VCO-ADCs Based on Ring Oscillators with Cascoded Inverter Delay Cells, Section 2.2.1). All four devices are low-threshold and 25/0.8 um, 80 um2 a stage. The first cut used 10/2 um and left the sink only 0.23 V (see `doc/failures/ring-stage-too-weak.md`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rest frequency at 100 uA, `f0_mhz` | 50.1 MHz | 50.4 MHz | 46.5 MHz |
| Ring voltage VDD - RL, `vring` | 1.01 V | 1.07 V | 0.96 V |
| Sink current, `isink_ua` | 101.7 uA | 99.8 uA | 102.8 uA |
| Frequency at 200 uA, `f_over_mhz` | 77.3 MHz | 79.9 MHz | 70.3 MHz |

The figures come from `signoff sim signoff/trovco.toml ring --corner CORNER` on the schematic netlists, with each phase loaded by its readout (two sampler inputs, one level-shifter or dummy gate and 10 fF). The rest frequency barely moves over the corners because the ring voltage adjusts to carry the sink's current, and the phase load is set by the same gate oxide at every corner. The frequency grows less than the current, 1.5 times for twice the current at tt, because Vring rises with it. That curvature is one of the two sources of distortion that the model will take from these benches.

The comparison with a plain ring of equal gate area at equal current, which the datasheet reports, is not run yet.
