# The model's offset and sampling instant from runs of their own

The model bench took OFFSET from the hold of edge 2 and T_FIT from the phase of the held samples, both out of the same transistor record whose held samples the agreement row then judged. Two parameters were therefore fitted on the figure's own data, and at the sine's zero crossing each 10 ps of delay is about 0.23 mV.

## Fix

- OFFSET comes from benches/offset32.sp, a hold of a zero input in calibration at code 32 with CAL and the code from fixed levels and no search, less the half step that CAL adds.
- T_PH1 and T_FIT come from benches/model/sampling.sp, the sampling network alone: the 50 ohm sources, the two input switches and the sampler, driven by the clock generator, with a 5.3125 MHz sine. EN of the input switches stays high for 9 ns into each hold, so the bottom plates keep following the input while the top plates float from PH1's fall. Their difference then follows the bottom plates' by k = Cs / (Cs + Cp) from the sampling instant on, and one fit over all 16 cycles gives k and each cycle's sampled difference (model::network_samples). The samples' phase gives the delay, as before, and T_FIT is that delay with the track network's lag added back, less PH1's fall.
- VCMI in the network is set to the level of the noise bench's operating point at the corner. With VCMI fixed at 0.35 V instead of the 0.243 V that the OTA gives at ss_cold, the top-plate switches turned off earlier and the delay read 0.124 ns against 0.200 ns, so the level matters.

## Runs

At ss_cold, in a clone of commit ecaa4dd with this change, the extracted OTA and the other cells as schematics (2026-12-25). In the first run, with VCMI at 0.35 V, the network's sampled amplitude was 0.39998 V against the source's 0.4 V, and its delay moved by under 1 ps between fit windows of 0.5 to 4, 1 to 8, 2 to 12 and 1 to 5 ns after the edge. With VCMI at the noise bench's 0.243 V the delay was 0.200 ns, with T_PH1 of 0.415 ns. The record's own fit had given a sampling instant of 0.212 ns, where this gives 0.285 ns with the lag. The largest difference over the 16 samples became 0.483 mV against 0.251 mV before, within the 2 mV limit, so the model's equations were left as they are. The figures of every corner with all three drawn cells extracted are those of the CI run named in the README.
