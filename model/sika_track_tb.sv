// Sine record of the model with the calibration logic, timed as the transistor sine bench.
`timescale 1ns / 1ps

module sika_track_tb #(
    parameter real VDD = 1.2,
    parameter real FREQUENCY = 9.0625e6,  // Hz
    parameter real PHASE = 17.0,          // degrees at time zero
    parameter real AMPLITUDE = 0.2,       // V, each input's peak

    parameter real RON = 30.0,
    parameter real T_PH1 = 0.5,
    parameter real T_FIT = 0.0,
    parameter real GAIN = 1000.0,
    parameter real K3 = 0.0,
    parameter real K5 = 0.0,
    parameter real GBW = 100.0e6,
    parameter real BETA = 0.94,
    parameter real OFFSET = 0.0,
    parameter real TRIM_STEP = 0.5e-3,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1
);

  localparam real TWO_PI = 6.283185307179586;

  real        inp, inn, outp, outn;
  logic       clk, rst_n, cmp, cal, ready;
  logic [5:0] trim;
  integer     records, first, file, k;
  string      path;

  sika_track #(
      .RON(RON), .T_PH1(T_PH1), .T_FIT(T_FIT), .GAIN(GAIN), .K3(K3), .K5(K5), .GBW(GBW),
      .BETA(BETA), .OFFSET(OFFSET), .TRIM_STEP(TRIM_STEP), .NOISE(NOISE), .SEED(SEED)
  ) track (
      .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn), .VCM(VDD / 2.0), .IBIAS(20.0e-6),
      .CLK(clk), .CAL(cal), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]),
      .TRIM3(trim[3]), .TRIM4(trim[4]), .TRIM5(trim[5]), .CMP(cmp), .VDD(VDD), .VSS(0.0)
  );

  sika_cal logic_ (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .cal(cal), .ready(ready));

  // SOURCES
  // CLK rises through VDD/2 at 25.05 ns and every 50 ns after, so edge n
  // after the release of reset rises at 75.05 + 50n ns
  initial begin
    clk = 1'b0;
    #25.05;
    forever begin
      clk = 1'b1;
      #25.0;
      clk = 1'b0;
      #25.0;
    end
  end

  initial begin
    rst_n = 1'b1;
    #2.05 rst_n = 1'b0;
    #98.0 rst_n = 1'b1;
  end

  always begin
    inp = VDD / 2.0 + AMPLITUDE * $sin(TWO_PI * FREQUENCY * $realtime * 1.0e-9 + PHASE * TWO_PI / 360.0);
    inn = VDD - inp;
    #0.01;
  end

  // RECORD
  // One line a held sample, read 0.5 ns before CLK falls, from edge first on
  initial begin
    if (!$value$plusargs("records=%d", records)) records = 16;
    if (!$value$plusargs("first=%d", first)) first = 10;
    if (!$value$plusargs("samples=%s", path)) path = "samples_model.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    #(75.05 + 50.0 * first + 24.5 - 0.05);
    for (k = 0; k < records; k = k + 1) begin
      $fdisplay(file, "%0d %.9e", k, outp - outn);
      #50.0;
    end
    $fclose(file);
    $display("model_code = %0d", trim);
    $display("model_ready = %0d", ready);
    $finish;
  end

endmodule
