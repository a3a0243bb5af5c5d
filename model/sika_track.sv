// Real-number model of the sika-track track-and-hold, with the pins of its SPICE cell.
`timescale 1ns / 1ps

module sika_track #(
    // TRACK NETWORK
    parameter real RSOURCE = 50.0,       // ohm, the driver of each input
    parameter real RON = 30.0,           // ohm, input switch at VCM
    parameter real CS = 1.0e-12,         // F, sampling capacitor of each side

    // SAMPLING INSTANT
    parameter real T_PH1 = 0.5,          // ns, CLK rising through VDD/2 to PH1 falling
    parameter real T_FIT = 0.0,          // ns, the rest of the sampling delay, fitted

    // HOLD
    parameter real GAIN = 1000.0,        // OTA DC gain at VCM
    parameter real K3 = 0.0,             // 1/V^2, cubic term of the OTA's input error
    parameter real K5 = 0.0,             // 1/V^4, fifth-order term
    parameter real GBW = 100.0e6,        // Hz, OTA gain-bandwidth with its hold load
    parameter real BETA = 0.94,          // feedback factor in hold
    parameter real T_PH2 = 1.0,          // ns, CLK rising to the start of settling

    // OFFSET AND TRIM
    parameter real OFFSET = 0.0,         // V, held OUTP-OUTN at code 32, normal mode, zero input
    parameter real TRIM_STEP = 0.5e-3,   // V per code, output-referred
    parameter real NOISE = 0.0,          // V rms, differential noise of each held sample
    parameter integer SEED = 1,

    parameter real DT = 0.01             // ns, update step of the outputs
) (
    input  real  INP,
    input  real  INN,
    output real  OUTP,
    output real  OUTN,
    input  real  VCM,
    input  real  IBIAS,                  // not modelled, taken as 20 uA
    input  logic CLK,
    input  logic CAL,
    input  logic TRIM0,
    input  logic TRIM1,
    input  logic TRIM2,
    input  logic TRIM3,
    input  logic TRIM4,
    input  logic TRIM5,
    output logic CMP,
    input  real  VDD,                    // not modelled
    input  real  VSS                     // not modelled
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real TAU_TRACK = (RSOURCE + RON) * CS * 1.0e9;      // ns
  localparam real TAU_HOLD = 1.0e9 / (TWO_PI * GBW * BETA);      // ns

  real          bottom;          // differential voltage of the bottom plates
  real          bottom_time;     // ns, when bottom was last brought up to date
  real          input_before;    // differential input then
  real          held;            // OUTP-OUTN that the hold settles to, before offset and trim
  real          diff;            // OUTP-OUTN now
  real          hold_start;      // ns
  logic         tracking;
  logic         holding;
  logic         cal_taken;       // CAL as the clock generator takes it, in hold
  logic  [5:0]  code;
  integer       seed;

  assign code = {TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

  // OTA INPUT ERROR
  // The differential input that the OTA needs to hold its outputs vout apart
  function automatic real ota_error(input real vout);
    return vout / GAIN + K3 * vout ** 3 + K5 * vout ** 5;
  endfunction

  // FLIP-AROUND
  // In hold, vout + ota_error(vout) / BETA = sample, solved by iteration
  function automatic real flip_around(input real sample);
    real vout;
    vout = sample;
    repeat (6) vout = sample - ota_error(vout) / BETA;
    return vout;
  endfunction

  // TRACK INPUT
  // In calibration PH1C shorts both bottom plates to VCM
  function automatic real track_input();
    return cal_taken ? 0.0 : INP - INN;
  endfunction

  initial begin
    bottom = 0.0;
    bottom_time = 0.0;
    input_before = 0.0;
    held = 0.0;
    diff = 0.0;
    hold_start = 0.0;
    tracking = 1'b1;
    holding = 1'b0;
    cal_taken = 1'b0;
    CMP = 1'b0;
    seed = SEED;
  end

  // TRACK NETWORK
  // Bottom plates through RSOURCE + RON onto CS, exact for an input that
  // ramps linearly between two updates
  task automatic advance();
    real now, span, slope, decay;
    now = track_input();
    span = $realtime - bottom_time;
    if (tracking && span > 0.0) begin
      slope = (now - input_before) / span;
      decay = $exp(-span / TAU_TRACK);
      bottom = now - slope * TAU_TRACK + (bottom - input_before + slope * TAU_TRACK) * decay;
    end
    input_before = now;
    bottom_time = $realtime;
  endtask

  always #(DT) advance();

  // SAMPLING INSTANT
  // PH1 opens the top plates, which keeps the bottom plates' value
  always @(posedge CLK) begin
    #(T_PH1 + T_FIT);
    advance();
    tracking = 1'b0;
    held = flip_around(bottom);
    if (NOISE > 0.0) held = held + NOISE * $dist_normal(seed, 0, 100000) / 100000.0;
  end

  // HOLD
  always @(posedge CLK) begin
    #(T_PH2);
    holding = 1'b1;
    hold_start = $realtime;
  end

  // TRACK
  // The comparator decides on the settled hold, the outputs are shorted,
  // and the bottom plates leave the outputs to follow the input again. The
  // clock generator's latch starts in normal mode, the harder case for the
  // search, and keeps its state while CAL is unknown.
  always @(negedge CLK) begin
    if (CAL) CMP = diff > 0.0;
    if (!$isunknown(CAL)) cal_taken = CAL;
    holding = 1'b0;
    advance();
    bottom = diff;
    tracking = 1'b1;
  end

  // OUTPUTS
  // Settling at the loop's crossover, with the offset and the trim. Each code
  // lowers OUTP-OUTN by a step, and the half unit raises it by half a step
  // while CAL is high.
  always #(DT) begin
    if (holding)
      diff = (held + OFFSET - TRIM_STEP * (real'(code) - 32.0) + (CAL ? TRIM_STEP / 2.0 : 0.0))
             * (1.0 - $exp(-($realtime - hold_start) / TAU_HOLD));
    else
      diff = 0.0;
    OUTP = VCM + diff / 2.0;
    OUTN = VCM - diff / 2.0;
  end

endmodule
