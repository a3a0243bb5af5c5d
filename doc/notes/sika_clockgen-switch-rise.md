# Late PH1D and PH1C rise

In the first cut the mode select was a pair of NOR gates fed from the PH1 pin, followed by a pre-driver and the output driver. PH1D therefore rose four gate delays after PH1, which put it 1.14 ns after PH2 fell at tt and 1.81 ns at ss_hot, well past the 1.0 ns limit.

We replaced the two NOR stages and the pre-driver with one OAI gate per output that takes the early track node (two stages ahead of the PH1 pin) together with the delayed PH1 and the mode. PH1D and PH1C now pass through as many stages as PH1 and rise about 0.1 ns after it at tt. We also cut the PH2 feedback from three inverters to one, which brought the worst track rise at ss_hot to 0.85 ns while ff_cold stays at 0.28 ns or more.
