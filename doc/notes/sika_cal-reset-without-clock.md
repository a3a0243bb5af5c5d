# Logic stayed unknown when reset came without a clock

The first calibrate run held rst_n low from time zero and started CLK only after the release, to show that the search survives a reset inside one track phase. READY never rose and every trim line stayed low. In Icarus the flip-flops start unknown, and with rst_n already low at time zero d_cosim delivers no falling edge, so the asynchronous reset branch never ran. With a clock running during reset the first rising edge had covered this.

We now start rst_n high and pull it low a few nanoseconds later in every bench, which is what a power-on reset pulse does, so the asynchronous reset sees its edge. The startup bench keeps rst_n low from time zero because CLK runs through its whole reset.
