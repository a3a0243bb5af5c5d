// Self-checking testbench of the offset search, each case a sika_cal and a sika_track model.
`timescale 1ns / 1ps

// ONE CASE
module sika_cal_case #(
    parameter integer NUMBER = 0,
    parameter string  LABEL = "",
    parameter real    OFFSET = 0.0,         // V, the model's offset at code 32
    parameter real    TRIM_STEP = 0.5e-3,   // V per code
    parameter real    GAIN = 1000.0,
    parameter real    GBW = 100.0e6,        // Hz
    parameter real    BETA = 0.94,
    parameter integer INPUT = 0,            // 0 zero, 1 sine, 2 DC
    parameter real    LEVEL = 0.0,          // V, differential peak of the sine, or DC
    parameter real    CLOCK_START = 25.05,  // ns, first rise of CLK
    parameter real    RESET_LOW = 2.05,     // ns
    parameter real    RESET_HIGH = 100.1,   // ns
    parameter real    RESET2_LOW = -1.0,    // ns, negative for a single reset
    parameter real    RESET2_HIGH = -1.0,   // ns
    parameter integer CMP_MODE = 0,         // 0 from the model, 1 stuck at 0, 2 stuck at 1
    parameter bit     INPUT_AT_EDGE2 = 0,   // the hold read at edge 2 judged the input
    parameter integer LAST_EDGE = 26        // edges after the last release, past a wrap of a 4-bit count
) (
    output integer failures,
    output bit     done
);

  localparam real VCM = 0.6;
  localparam real SINE_HZ = 9.0625e6;
  localparam real TWO_PI = 6.283185307179586;

  // Set at declaration: a CLK falling from x at time zero would set the
  // model's copy of CAL to x and short its bottom plates
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       model_cmp;
  logic       cmp;
  logic [5:0] trim;
  logic       cal;
  logic       ready;
  real        inp, inn, outp, outn;

  integer     edge_count;        // rising CLK edges since the last release of reset
  integer     releases;
  integer     ready_rises;       // since the last release
  bit         reset_seen;
  integer     ideal;
  integer     final_code;

  // DESIGN AND MODEL
  sika_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .trim (trim),
      .cal  (cal),
      .ready(ready)
  );

  sika_track #(
      .OFFSET   (OFFSET),
      .TRIM_STEP(TRIM_STEP),
      .GAIN     (GAIN),
      .GBW      (GBW),
      .BETA     (BETA),
      .NOISE    (0.0)
  ) model (
      .INP  (inp),
      .INN  (inn),
      .OUTP (outp),
      .OUTN (outn),
      .VCM  (VCM),
      .IBIAS(20.0e-6),
      .CLK  (clk),
      .CAL  (cal),
      .TRIM0(trim[0]),
      .TRIM1(trim[1]),
      .TRIM2(trim[2]),
      .TRIM3(trim[3]),
      .TRIM4(trim[4]),
      .TRIM5(trim[5]),
      .CMP  (model_cmp),
      .VDD  (1.2),
      .VSS  (0.0)
  );

  assign cmp = CMP_MODE == 1 ? 1'b0 : CMP_MODE == 2 ? 1'b1 : model_cmp;

  // EXPECTED CODE
  function automatic integer round_half_away(input real x);
    return x >= 0.0 ? $rtoi(x + 0.5) : -$rtoi(-x + 0.5);
  endfunction

  initial begin
    if (CMP_MODE == 1) ideal = 0;
    else if (CMP_MODE == 2) ideal = 63;
    else begin
      ideal = 32 + round_half_away(OFFSET / TRIM_STEP);
      if (ideal < 0) ideal = 0;
      if (ideal > 63) ideal = 63;
    end
  end

  function automatic bit unknown(input logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic fail(input string check);
    failures = failures + 1;
    $display("case %0d: FAIL %s (at %0.2f ns, edge %0d)", NUMBER, check, $realtime, edge_count);
  endtask

  // STIMULUS
  initial begin
    #(CLOCK_START);
    forever begin
      clk = 1'b1;
      #25.0;
      clk = 1'b0;
      #25.0;
    end
  end

  initial begin
    #(RESET_LOW) rst_n = 1'b0;
    #(RESET_HIGH - RESET_LOW) rst_n = 1'b1;
    if (RESET2_LOW > 0.0) begin
      #(RESET2_LOW - RESET_HIGH) rst_n = 1'b0;
      #(RESET2_HIGH - RESET2_LOW) rst_n = 1'b1;
    end
  end

  always begin
    case (INPUT)
      1: begin
        inp = VCM + LEVEL / 2.0 * $sin(TWO_PI * SINE_HZ * $realtime * 1.0e-9);
        inn = VCM - LEVEL / 2.0 * $sin(TWO_PI * SINE_HZ * $realtime * 1.0e-9);
      end
      2: begin
        inp = VCM + LEVEL / 2.0;
        inn = VCM - LEVEL / 2.0;
      end
      default: begin
        inp = VCM;
        inn = VCM;
      end
    endcase
    #0.01;
  end

  // EDGE COUNT
  initial begin
    failures = 0;
    done = 1'b0;
    edge_count = 0;
    releases = 0;
    ready_rises = 0;
    reset_seen = 1'b0;
  end

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    edge_count = 0;
  end

  always @(posedge rst_n)
    if (reset_seen) begin
      if (trim !== 6'd32 || cal !== 1'b1 || ready !== 1'b0)
        fail($sformatf("reset state trim %0d cal %b ready %b, not 32, 1, 0", trim, cal, ready));
      edge_count = 0;
      ready_rises = 0;
      releases = releases + 1;
    end

  always @(posedge clk)
    if (reset_seen && rst_n === 1'b1) edge_count = edge_count + 1;

  // CHECKS AT EVERY EDGE
  // One nanosecond after each edge, when the flip-flops have settled
  always @(posedge clk) begin
    #1.0;
    if (reset_seen && rst_n === 1'b1 && edge_count >= 1) begin
      if (unknown({cal, ready})) fail("cal or ready unknown after an edge");
      else if (edge_count <= 7) begin
        if (cal !== 1'b1) fail("cal low before edge 8");
        if (ready !== 1'b0) fail("ready high before edge 9");
      end else if (edge_count == 8) begin
        if (cal !== 1'b0) fail("cal still high after edge 8");
        if (ready !== 1'b0) fail("ready high before edge 9");
      end else begin
        if (cal !== 1'b0) fail("cal high after edge 9");
        if (ready !== 1'b1) fail("ready low after edge 9");
      end

      // SEARCH PREMISE
      // The input-driven decision must oppose the offset's own, so that a
      // search that took it would end far from the ideal code
      if (INPUT_AT_EDGE2 && edge_count == 2 && releases == (RESET2_LOW > 0.0 ? 2 : 1))
        if (dut.cmp !== !(OFFSET + TRIM_STEP / 2.0 > 0.0))
          fail("the hold read at edge 2 did not judge the input");
    end
  end

  // CHECKS ON EVERY CHANGE
  // A picosecond late, because the reset updates cal and ready one at a time
  always @(cal or ready)
    if (reset_seen) begin
      #0.001;
      if (unknown({cal, ready})) fail("cal or ready unknown");
    end

  always @(negedge cal)
    if (reset_seen && rst_n === 1'b1 && edge_count != 8) fail($sformatf("cal fell at edge %0d", edge_count));

  always @(posedge ready)
    if (reset_seen) begin
      ready_rises = ready_rises + 1;
      if (edge_count != 9) fail($sformatf("ready rose at edge %0d", edge_count));
      final_code = trim;
      if (unknown(trim)) fail("final code unknown");
      else if (CMP_MODE != 0 && trim != ideal) fail($sformatf("code %0d with a stuck comparator, not %0d", trim, ideal));
      else if (CMP_MODE == 0 && (trim > ideal + 1 || trim + 1 < ideal))
        fail($sformatf("code %0d more than one step from the ideal %0d", trim, ideal));
    end

  always @(trim or cal)
    if (reset_seen && rst_n === 1'b1 && ready === 1'b1) fail("trim or cal changed after ready");

  always @(negedge ready)
    if (reset_seen && rst_n === 1'b1) fail("ready fell without a reset");

  // END OF CASE
  initial begin
    wait (releases == (RESET2_LOW > 0.0 ? 2 : 1));
    wait (edge_count == LAST_EDGE);
    #1.0;
    if (ready_rises != 1) fail($sformatf("ready rose %0d times after the last release", ready_rises));
    if (ready !== 1'b1) fail("ready low at the end");
    if (trim !== final_code) fail("code at the end differs from the code at ready");
    $display("case %0d: %s, offset %+0.3f mV, step %0.3f mV: code %0d, %s %0d",
             NUMBER, LABEL, OFFSET * 1.0e3, TRIM_STEP * 1.0e3, trim,
             CMP_MODE == 0 ? "ideal" : "expected", ideal);
    done = 1'b1;
  end

endmodule

// ALL CASES
module sika_cal_tb;

  localparam integer CASES = 22;

  integer failures[1:CASES];
  bit     done[1:CASES];
  integer total;

  // OFFSETS ACROSS THE RANGE
  sika_cal_case #(.NUMBER(1), .LABEL("across the range"), .OFFSET(11.3e-3), .TRIM_STEP(0.5e-3))
      case1 (failures[1], done[1]);
  sika_cal_case #(.NUMBER(2), .LABEL("across the range"), .OFFSET(-4.1e-3), .TRIM_STEP(0.5e-3))
      case2 (failures[2], done[2]);
  sika_cal_case #(.NUMBER(3), .LABEL("across the range"), .OFFSET(0.2e-3), .TRIM_STEP(0.5e-3))
      case3 (failures[3], done[3]);
  sika_cal_case #(.NUMBER(4), .LABEL("across the range"), .OFFSET(-0.35e-3), .TRIM_STEP(0.5e-3))
      case4 (failures[4], done[4]);
  sika_cal_case #(.NUMBER(5), .LABEL("across the range"), .OFFSET(0.0), .TRIM_STEP(0.5e-3))
      case5 (failures[5], done[5]);
  sika_cal_case #(.NUMBER(6), .LABEL("across the range"), .OFFSET(7.77e-3), .TRIM_STEP(0.4e-3))
      case6 (failures[6], done[6]);
  sika_cal_case #(.NUMBER(7), .LABEL("across the range"), .OFFSET(-12.5e-3), .TRIM_STEP(0.4e-3))
      case7 (failures[7], done[7]);
  sika_cal_case #(.NUMBER(8), .LABEL("across the range"), .OFFSET(0.13e-3), .TRIM_STEP(0.4e-3))
      case8 (failures[8], done[8]);

  // Slow, low-gain hold
  sika_cal_case #(.NUMBER(9), .LABEL("GBW 40 MHz, gain 300"), .OFFSET(-9.05e-3),
                  .TRIM_STEP(0.6e-3), .GAIN(300.0), .GBW(40.0e6))
      case9 (failures[9], done[9]);
  sika_cal_case #(.NUMBER(10), .LABEL("GBW 40 MHz, gain 300"), .OFFSET(15.4e-3),
                  .TRIM_STEP(0.6e-3), .GAIN(300.0), .GBW(40.0e6))
      case10 (failures[10], done[10]);
  sika_cal_case #(.NUMBER(11), .LABEL("GBW 40 MHz, gain 300"), .OFFSET(-0.5e-3),
                  .TRIM_STEP(0.6e-3), .GAIN(300.0), .GBW(40.0e6))
      case11 (failures[11], done[11]);

  // ENDS OF THE RANGE
  sika_cal_case #(.NUMBER(12), .LABEL("+31.5 steps"), .OFFSET(15.75e-3), .TRIM_STEP(0.5e-3))
      case12 (failures[12], done[12]);
  sika_cal_case #(.NUMBER(13), .LABEL("+40 steps"), .OFFSET(20.0e-3), .TRIM_STEP(0.5e-3))
      case13 (failures[13], done[13]);
  sika_cal_case #(.NUMBER(14), .LABEL("-32 steps"), .OFFSET(-16.0e-3), .TRIM_STEP(0.5e-3))
      case14 (failures[14], done[14]);
  sika_cal_case #(.NUMBER(15), .LABEL("-45 steps"), .OFFSET(-22.5e-3), .TRIM_STEP(0.5e-3))
      case15 (failures[15], done[15]);

  // FULL-SCALE INPUT
  // As in the calibrate bench, CLK stays low through the reset and the
  // model's clock generator starts in normal mode, so edge 1 samples the sine
  sika_cal_case #(.NUMBER(16), .LABEL("0.8 Vpp sine, CLK from 125 ns"), .OFFSET(-4.1e-3),
                  .TRIM_STEP(0.5e-3), .INPUT(1), .LEVEL(0.4), .CLOCK_START(125.05),
                  .RESET_LOW(90.05), .RESET_HIGH(100.05), .INPUT_AT_EDGE2(1))
      case16 (failures[16], done[16]);

  // A second reset inside one track phase after READY, with the clock
  // generator back in normal mode, so edge 1 samples the DC input
  sika_cal_case #(.NUMBER(17), .LABEL("-0.4 V DC, reset after ready"), .OFFSET(6.2e-3),
                  .TRIM_STEP(0.45e-3), .INPUT(2), .LEVEL(-0.4), .RESET2_LOW(652.0),
                  .RESET2_HIGH(662.0), .INPUT_AT_EDGE2(1))
      case17 (failures[17], done[17]);

  sika_cal_case #(.NUMBER(18), .LABEL("0.8 Vpp sine"), .OFFSET(2.3e-3), .TRIM_STEP(0.55e-3),
                  .INPUT(1), .LEVEL(0.4))
      case18 (failures[18], done[18]);

  // RESET IN MID-SEARCH
  // Asserted in the hold of edge 5, released in the next track phase
  sika_cal_case #(.NUMBER(19), .LABEL("reset between edges 5 and 6"), .OFFSET(-7.3e-3),
                  .TRIM_STEP(0.5e-3), .RESET2_LOW(330.0), .RESET2_HIGH(360.1))
      case19 (failures[19], done[19]);

  // Asserted in the track phase before edge 6, released a period later
  sika_cal_case #(.NUMBER(20), .LABEL("reset before edge 6"), .OFFSET(3.1e-3),
                  .TRIM_STEP(0.6e-3), .RESET2_LOW(352.0), .RESET2_HIGH(402.0))
      case20 (failures[20], done[20]);

  // STUCK COMPARATOR
  sika_cal_case #(.NUMBER(21), .LABEL("CMP stuck at 0"), .OFFSET(5.0e-3), .TRIM_STEP(0.5e-3),
                  .CMP_MODE(1))
      case21 (failures[21], done[21]);
  sika_cal_case #(.NUMBER(22), .LABEL("CMP stuck at 1"), .OFFSET(-5.0e-3), .TRIM_STEP(0.5e-3),
                  .CMP_MODE(2))
      case22 (failures[22], done[22]);

  // TOTAL
  initial begin
    #1.0;
    for (int i = 1; i <= CASES; i++) wait (done[i]);
    total = 0;
    for (int i = 1; i <= CASES; i++) total = total + failures[i];
    $display("failures = %0d", total);
    $finish(0);
  end

  // TIME LIMIT
  initial begin
    #3000.0;
    $display("sika_cal_tb: cases still running at 3 us");
    $fatal(1);
  end

endmodule
