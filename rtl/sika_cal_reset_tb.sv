// Testbench that counts sika_cal outputs left unknown by reset, with CLK and CMP unknown or toggling.
`timescale 1ns / 1ps

// ONE SCENARIO
module sika_cal_reset_case #(
    parameter integer NUMBER = 0,
    parameter string  LABEL = "",
    parameter bit     CLOCK_UNKNOWN = 0,   // CLK x through the assertion, running from CLOCK_FROM
    parameter bit     CMP_TOGGLES = 0,     // CMP toggling, else x throughout
    parameter real    RESET_AT = 5.0,      // ns
    parameter real    RELEASE_AT = 250.1,  // ns
    parameter real    CLOCK_FROM = 200.0   // ns, when an unknown CLK starts running
) (
    output integer unknowns,
    output bit     done
);

  logic       clk = 1'bx;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;
  logic [5:0] trim;
  logic       cal;
  logic       ready;
  integer     checks = 0;

  sika_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .trim (trim),
      .cal  (cal),
      .ready(ready)
  );

  function automatic integer count_unknown(input logic [7:0] value);
    integer n;
    n = 0;
    for (int i = 0; i < 8; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check(input logic [7:0] value, input string what);
    integer n;
    n = count_unknown(value);
    checks = checks + 1;
    if (n > 0) begin
      unknowns = unknowns + n;
      $display("scenario %0d: %0d unknown %s at %0.3f ns", NUMBER, n, what, $realtime);
    end
  endtask

  // STIMULUS
  // A running CLK rises at 25.05 ns and every 50 ns after
  initial begin
    if (CLOCK_UNKNOWN) begin
      #(CLOCK_FROM) clk = 1'b0;
      #25.05;
    end else begin
      clk = 1'b0;
      #25.05;
    end
    forever begin
      clk = 1'b1;
      #25.0;
      clk = 1'b0;
      #25.0;
    end
  end

  initial
    if (CMP_TOGGLES) begin
      cmp = 1'b0;
      forever #7.3 cmp = ~cmp;
    end

  initial begin
    unknowns = 0;
    done = 1'b0;
    #(RESET_AT) rst_n = 1'b0;
    #(RELEASE_AT - RESET_AT) rst_n = 1'b1;
  end

  // WHILE IN RESET
  // A few picoseconds after the assertion, then every 2.5 ns and just
  // after every CLK edge until the release
  initial begin
    #(RESET_AT + 0.005);
    check({trim, cal, ready}, "outputs after the assertion");
    while ($realtime + 2.5 < RELEASE_AT) begin
      #2.5;
      check({trim, cal, ready}, "outputs in reset");
    end
  end

  always @(clk) begin
    #0.005;
    if (rst_n === 1'b0) check({trim, cal, ready}, "outputs after a CLK edge in reset");
  end

  // AFTER THE RELEASE
  // CMP x can leave trim unknown, but cal and ready count edges alone
  initial begin
    wait (rst_n === 1'b0);
    @(posedge rst_n);
    repeat (12) begin
      @(posedge clk);
      #1.0;
      check({6'd0, cal, ready}, "of cal and ready after the release");
    end
    $display("scenario %0d: %s, %0d unknown outputs in %0d checks", NUMBER, LABEL, unknowns, checks);
    done = 1'b1;
  end

endmodule

// ALL SCENARIOS
module sika_cal_reset_tb;

  localparam integer SCENARIOS = 6;

  integer unknowns[1:SCENARIOS];
  bit     done[1:SCENARIOS];
  integer total;

  // UNKNOWN CLOCK
  sika_cal_reset_case #(.NUMBER(1), .LABEL("CLK x, CMP x"), .CLOCK_UNKNOWN(1))
      scenario1 (unknowns[1], done[1]);
  sika_cal_reset_case #(.NUMBER(2), .LABEL("CLK x, CMP toggling"), .CLOCK_UNKNOWN(1), .CMP_TOGGLES(1))
      scenario2 (unknowns[2], done[2]);

  // RUNNING CLOCK
  sika_cal_reset_case #(.NUMBER(3), .LABEL("CLK running, CMP x, asserted in hold"),
                        .RESET_AT(37.0), .RELEASE_AT(100.1))
      scenario3 (unknowns[3], done[3]);
  sika_cal_reset_case #(.NUMBER(4), .LABEL("CLK running, CMP toggling, asserted in hold"),
                        .CMP_TOGGLES(1), .RESET_AT(37.0), .RELEASE_AT(100.1))
      scenario4 (unknowns[4], done[4]);
  sika_cal_reset_case #(.NUMBER(5), .LABEL("CLK running, CMP x, asserted on a CLK rise"),
                        .RESET_AT(75.05), .RELEASE_AT(150.1))
      scenario5 (unknowns[5], done[5]);
  sika_cal_reset_case #(.NUMBER(6), .LABEL("CLK running, CMP toggling, asserted on a CLK fall"),
                        .CMP_TOGGLES(1), .RESET_AT(100.05), .RELEASE_AT(150.1))
      scenario6 (unknowns[6], done[6]);

  // TOTAL
  initial begin
    #1.0;
    for (int i = 1; i <= SCENARIOS; i++) wait (done[i]);
    total = 0;
    for (int i = 1; i <= SCENARIOS; i++) total = total + unknowns[i];
    $display("reset_unknowns = %0d", total);
    $finish(0);
  end

  // TIME LIMIT
  initial begin
    #2000.0;
    $display("sika_cal_reset_tb: scenarios still running at 2 us");
    $fatal(1);
  end

endmodule
