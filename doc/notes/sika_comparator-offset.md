# Comparator offset set by the latch devices

With the first cut in the whole circuit, calibration left offsets of up to 7 mV while the trim DAC steps in about 0.45 mV. The StrongARM took its input straight from the track-and-hold, so the mismatch of its 2 um by 0.13 um latch devices (7.6 mV threshold sigma for the NMOS) reached the input with little attenuation. A larger input pair alone could not fix it, because the first cut already needed all of its 1 ns at ss_cold with a 60 um2 pair.

We put a static preamplifier ahead of the StrongARM. It runs only while EN is high, so normal mode still draws only leakage. It is a long-gate NMOS pair in weak inversion with rppd loads and a tail mirrored from a (VDD - VGS) / R reference, so the output common mode stays near 0.68 V at every corner and the StrongARM sees about nine times the input. The matching area now sits in the preamplifier pair, and the StrongARM devices can be made larger than before without missing the integration time.

Each cut was measured at tt with one ngspice run per seed (mos_tt_mismatch and res_typ_mismatch, seeds 1 to 20) and a 0.1 mV-per-strobe input ramp with STROBE running at 20 MHz.

| Cut | Preamplifier pair (um) | Tail (uA) | StrongARM pair (um) | Latch NMOS (um) | Gain at ss_cold | Offset sigma (mV) |
|---|---|---|---|---|---|---|
| 1 | 96 x 1.5 | 40 | 24 x 0.3 | 4 x 0.2 | 8.2 | 0.76 |
| 2 | 128 x 2 | 40 | 32 x 0.5 | 4 x 0.4 | 10.0 | 0.57 |
| 3 | 128 x 2 | 80 | 48 x 0.5 | 8 x 0.5 | 8.9 | 0.60 |
| 4 | 192 x 2 | 80 | 48 x 0.5 | 8 x 0.5 | 9.6 | 0.55 |
| 4 with gate clamps | 192 x 2 | 80 | 48 x 0.5 | 8 x 0.5 | 9.6 | 0.50 |

Cut 1 missed the budget, with 0.46 mV expected from its 144 um2 pair alone and a gain of only eight for the rest. The third cut doubled the preamplifier current to settle faster (see sika_comparator-input-settling.md), which cost gain and gave back the improvement of the larger StrongARM devices. The fourth cut widened the preamplifier pair to recover the gain. The gate clamps added afterwards (see sika_comparator-normal-mode-current.md) are off in calibration, but they change the order of the random draws, so the same seeds give a new sample. Its mean is -0.18 mV and its extremes are -1.2 and 0.8 mV.

To see where the rest comes from we shifted one gate at a time by 10 mV in cut 3 at tt with nominal models. The trip point moved by 1.6 mV for a StrongARM input device, 0.7 mV for a latch NMOS, 0.2 mV for a latch PMOS and not measurably for the reset devices and latch buffers. A 1 % change of one load resistor moved it by 0.5 mV, but resistor mismatch alone (MOS models without mismatch) gave only 0.1 mV. These figures account for about 0.40 mV in total, less than the 0.50 to 0.55 mV measured. Raising the load resistance by 30 % on two seeds moved their offsets from 1.1 to 0.9 mV and from -0.8 to -0.7 mV, so more preamplifier gain is the lever if a later cut needs margin.
