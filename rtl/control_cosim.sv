// Co-simulation top: the gate-level control logic between one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module control_cosim #(
  parameter longint DUMP_START_NS = -1
) (
  input  wire [3:0]  pins,
  output wire [10:0] drive
);

  wire run, run_n, sel_mid, sel_mid_n, sel_hi, sel_hi_n;
  wire chop, chop_n, preset, preset_n, ready;

  control core (
    .clk       (pins[3]),
    .en        (pins[2]),
    .band      (pins[1:0]),
    .run       (run),
    .run_n     (run_n),
    .sel_mid   (sel_mid),
    .sel_mid_n (sel_mid_n),
    .sel_hi    (sel_hi),
    .sel_hi_n  (sel_hi_n),
    .chop      (chop),
    .chop_n    (chop_n),
    .preset    (preset),
    .preset_n  (preset_n),
    .ready     (ready)
  );

  // Complements leave inverted and are inverted back by a kit inverter on
  // transistors. d_cosim starts every output at 0, so both rails of a pair
  // then begin in their reset state.
  assign drive = {run, !run_n, sel_mid, !sel_mid_n, sel_hi, !sel_hi_n,
                  chop, !chop_n, preset, !preset_n, ready};

  // Activity of the core over the measured window, for report_power
  initial
    if (DUMP_START_NS >= 0) begin
      #(DUMP_START_NS);
      $dumpfile("control.vcd");
      $dumpvars(0, core);
    end

endmodule
