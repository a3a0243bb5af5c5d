// Start-up offset search for the track-and-hold, one trim bit a clock.
`timescale 1ns / 1ps

module sika_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,    // 1 while the held OUTP-OUTN is positive
    output logic [5:0] trim,
    output logic       cal,
    output logic       ready
);

  logic [3:0] edges;  // rising edges of clk since reset
  logic [5:0] trial;  // the bit under test, one-hot
  logic [3:0] next_edge;
  logic       deciding;

  assign next_edge = edges + 4'd1;

  // The decision read at edge 2 may have judged the input rather than the
  // offset, because the clock generator takes CAL only while PH2 is high.
  // It is dropped, and the search reads CMP at edges 3 to 8.
  assign deciding = (next_edge >= 4'd3) && (next_edge <= 4'd8);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges <= 4'd0;
      trial <= 6'b100000;
      trim  <= 6'b100000;
      cal   <= 1'b1;
      ready <= 1'b0;
    end else if (!ready) begin
      edges <= next_edge;

      // BINARY SEARCH
      if (deciding) begin
        trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
        trial <= trial >> 1;
      end

      // HAND-OVER
      if (next_edge == 4'd8) cal <= 1'b0;
      if (next_edge == 4'd9) ready <= 1'b1;
    end
  end

endmodule
