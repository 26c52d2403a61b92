# Reset test that started with RST_N already low

The first reset test declared RST_N with an initial value of 0, so the simulator saw no falling edge at time zero. The asynchronous reset branches never ran, and OUT and VALID were unknown at 1 ns, until the first clock edge cleared them. The logic was right, because a flip-flop with its reset held low clears on its next clock edge. The bench now starts RST_N unknown and drives it low at 0.1 ns, which is what a real power-up reset does. doc/logic.md notes the clock-edge behaviour for simulators that start RST_N low without an event.
