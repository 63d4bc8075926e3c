# cbuf: overload and start-up from a latched pair

The crossed pair of the cascode core has a second stable state. Once a C1 node falls below its cascodes' limit, MC's source follows it down and MN on the other side turns off (finding 36 of the design review). The clamps XMA and XMK lift such a node, and the overload and start-up benches now start with the pair latched so that their rows show it.

## Overload

The overload bench started both integrators at mid-supply and drove +120 mV for 24 cycles. On the cascode core v1 rose by about 12 mV a cycle and reached only 0.285 V, and v2 0.479 V, before the drive returned, so neither integrator had left its range and recover_cycles read 0 at tt (schematic). The bench now starts with v1n at 0.05 V and v1p at vdd less 0.05 V, which latches the pair at the start (MN1's gate at 0.12 V and MN2's at 1.04 V at tt), and the drive keeps v1n low.

The figure now refuses a run in which both integrators are inside their ranges in the clock period before the drive returns. It also prints recover_us, the time from the release to the last excursion, because two mismatch samples can give the same cycle count. The figures of the bench are listed below (schematic, `signoff sim`).

| Case | recover_cycles | recover_us |
|---|---|---|
| tt | 15 | 14.4 |
| ss_cold | 26 | 25.6 |
| fs_hot | 16 | 15.4 |
| tt, sample 1 | 25 | 24.7 |
| tt, sample 2 | 25 | 24.1 |
| tt, XMK1 and XMK2 removed | stays latched, v1 1.47 V and v2 1.63 V to the end | |

## Start-up

Kit switches hold one C1 node at vss and the other at vdd through the supply ramp and release them at 5 us, and a second run swaps the two nodes. With the integrator open, v1 stayed near 0.55 V after the release with the low node near its clamp, the inputs stayed about 1 mV apart and settle_us read 24.0 us at tt. The modulator's loop removes that state, so the bench now pulls v1 back with at most I1 (2.5 uA), as the DAC's duty cycle does. The figure takes the later of the two runs and refuses a run whose C1 nodes were never held 1 V apart with its own node low.

The start-up figures are listed below (schematic, `signoff sim`, later of the two runs).

| Case | settle_us |
|---|---|
| tt | 16.5 |
| ss_cold | 16.2 |
| ff_hot | 11.7 |
| sf_cold | 14.6 |
| fs_hot | 13.9 |
| tt, sample 1 | 16.3 |
| tt, sample 2 | 16.6 |
| tt, nodes not held and v1 not pulled | 10.0 |
| tt, XMK1 and XMK2 removed | 19.1 |

Without the clamps the start-up bench still settles, after the inputs were 87 mV apart at 14 us, so it is the overload bench that shows the clamps are needed. The hold adds about 6.5 us to the start-up at tt, against the 20 us of the buffer_startup row.

The runs with the clamps removed and without the hold used copies of the decks and cells outside the project. The overload bench was not run at ff_hot or sf_cold, and neither bench was run with the core extracted.
