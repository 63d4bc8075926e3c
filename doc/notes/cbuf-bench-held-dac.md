# cbuf benches: held DAC current unbalanced the buffer

When the cbuf benches were given the DAC as a real load, with d held high, the DC servo that holds the open integrator still acted on the buffer inputs. It then drew a 2.5 uA differential current through the buffer, so the buffer sat at an unbalanced operating point that the modulator never has on average. A sensitivity run without mismatch read a common-mode to differential gain of 0.058 (CMRR about 25 dB) from that alone, and the step response differed between the two edges.

The servo now acts on the outputs, where it takes up the held DAC current and the buffer's own offset, and the inputs stay balanced. Without mismatch the same run reads 0.0006, and both edges of cbuf_step settle alike (108 ns at tt).
