// Sequencer for the tuning master and the filter, clocked by the 1 MHz CLK.
// EN low clears every flop at once. After EN rises, RUN and the synchronised
// band select come up on the second CLK edge, PRESET is held for 8 cycles and
// CHOP toggles on every edge. A 9-bit counter then raises READY after 128, 256
// or 464 cycles of the selected band and restarts when the decoded band changes.
`timescale 1ns / 1ps

module control (
  input  logic       clk,
  input  logic       en,
  input  logic [1:0] band,
  output logic       run,
  output logic       run_n,
  output logic       sel_mid,
  output logic       sel_mid_n,
  output logic       sel_hi,
  output logic       sel_hi_n,
  output logic       chop,
  output logic       chop_n,
  output logic       preset,
  output logic       preset_n,
  output logic       ready
);

  logic       en_meta;
  logic       sel_mid_meta;
  logic       sel_hi_meta;
  logic [8:0] count;
  logic [8:0] carry;
  logic       band_changed;
  logic       preset_done;
  logic       restart;
  logic       settled;

  // Enable synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      run     <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      run     <= en_meta;
    end

  // Band decode and synchroniser
  // BAND is decoded ahead of the first stage, so each select bit has a plain
  // two-flop synchroniser. A first stage that differs from the second marks a
  // band change for the counter. That path has a whole CLK period to resolve,
  // which is ample at 1 MHz, and saves a third stage per bit.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      sel_mid_meta <= 1'b0;
      sel_hi_meta  <= 1'b0;
      sel_mid      <= 1'b0;
      sel_hi       <= 1'b0;
    end else begin
      sel_mid_meta <= band[1] | band[0];
      sel_hi_meta  <= band[1];
      sel_mid      <= sel_mid_meta;
      sel_hi       <= sel_hi_meta;
    end

  assign band_changed = (sel_mid_meta != sel_mid) || (sel_hi_meta != sel_hi);

  // Count enable chain
  // Bit i of the counter toggles when carry[i] is high. Gating carry[0] with
  // READY freezes the counter, and the same chain gives the preset end and
  // the terminal counts without separate comparators.
  assign carry[0]   = !ready;
  assign carry[8:1] = carry[7:0] & count[7:0];

  assign preset_done = preset && carry[3];
  assign restart     = preset_done || (band_changed && !preset);
  // The 20 kHz output settles within 452 cycles at slow_cold, so its READY
  // comes at count 463, the first with bits 8, 7, 6 and 3..0 set.
  assign settled     = sel_hi  ? carry[7] :
                       sel_mid ? carry[8] :
                                 carry[4] & count[6] & count[7] & count[8];

  // Preset pulse
  // PRESET is set on the same edge as RUN, so it shares the EN reset rather
  // than the RUN reset of the flops below.
  always_ff @(posedge clk or negedge en)
    if (!en)
      preset <= 1'b0;
    else
      preset <= (en_meta && !run) || (preset && !preset_done);

  // Chopper clock
  always_ff @(posedge clk or negedge run)
    if (!run)
      chop <= 1'b0;
    else
      chop <= !chop;

  // Settling counter
  // The counter times the preset in its low bits, then the band. A band
  // change seen during the preset is ignored because the count restarts
  // when the preset ends.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      count <= '0;
      ready <= 1'b0;
    end else begin
      count <= restart ? '0 : count ^ carry[8:0];
      ready <= !restart && (ready || (settled && !preset));
    end

  // Switch drive complements
  assign run_n     = !run;
  assign sel_mid_n = !sel_mid;
  assign sel_hi_n  = !sel_hi;
  assign chop_n    = !chop;
  assign preset_n  = !preset;

endmodule
