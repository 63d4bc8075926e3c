# cbuf: output CMFB margin lost with the real next stage

The first cbuf benches loaded each output with 1 pF to vss in place of the next stage, and that capacitor had become the dominant pole of the output CMFB loop. With the second integrator's input pair and the DAC's outputs in its place, the outputs carry little common-mode capacitance (the degenerated pair follows its gates), the crossover moved from 3.3 to 9.1 MHz and cbuf_cmfb read 15.9 deg at tt.

cbuf now has its own 1 pF MIM capacitor from each output to vss (XCC1, XCC2). With the real load, cbuf_cmfb reads 56 to 65 deg over the five corners. The same change of bench showed that a DAC held at one level rails the open integrator during start-up, so cbuf_startup now toggles the DAC at 1 MHz, as the loop does at mid-scale.
