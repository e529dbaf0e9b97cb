// Self-checking testbench for the control logic.
`timescale 1ns / 1ps

module control_tb;

  localparam real PERIOD = 1000.0;

  logic       clk = 1'b0;
  logic       en;
  logic [1:0] band = 2'b00;
  logic       run, run_n, sel_mid, sel_mid_n, sel_hi, sel_hi_n;
  logic       chop, chop_n, preset, preset_n, ready;

  int passed = 0;
  int failed = 0;

  control dut (
    .clk(clk), .en(en), .band(band),
    .run(run), .run_n(run_n),
    .sel_mid(sel_mid), .sel_mid_n(sel_mid_n),
    .sel_hi(sel_hi), .sel_hi_n(sel_hi_n),
    .chop(chop), .chop_n(chop_n),
    .preset(preset), .preset_n(preset_n),
    .ready(ready)
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input string name, input bit condition);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $time, name);
    end
  endtask

  // Inputs move on the falling edge and outputs are sampled just after the
  // rising edge, well clear of the flops' own timing.
  task automatic edges(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic check_known(input string name);
    check({name, ": no output is x or z"},
          (^{run, run_n, sel_mid, sel_mid_n, sel_hi, sel_hi_n,
             chop, chop_n, preset, preset_n, ready}) !== 1'bx);
  endtask

  task automatic check_idle(input string name);
    check({name, ": run, sel, chop, preset and ready low"},
          {run, sel_mid, sel_hi, chop, preset, ready} == 6'b0);
  endtask

  // Complement pairs, checked on every edge
  always @(posedge clk) begin
    #2;
    if ((^{run, sel_mid, sel_hi, chop, preset}) !== 1'bx)
      check("complements", {run_n, sel_mid_n, sel_hi_n, chop_n, preset_n}
                           == ~{run, sel_mid, sel_hi, chop, preset});
  end

  // Chop toggles on every edge while run is high
  logic chop_last, run_last;
  always @(posedge clk) begin
    chop_last = chop;
    run_last  = run;
    #2;
    if (run && run_last)
      check("chop toggles every cycle", chop == !chop_last);
    else if (!run)
      check("chop low while run is low", chop == 1'b0);
  end

  // Start from EN and measure the sequence on one band
  task automatic start_and_measure(input logic [1:0] code, input int ready_expected);
    int cycles;
    logic mid_expected, hi_expected;

    mid_expected = code[1] | code[0];
    hi_expected  = code[1];

    @(negedge clk);
    en = 1'b0;
    band = code;
    #1;
    check_idle($sformatf("band %b, en low", code));
    edges(3);
    check_idle($sformatf("band %b, en held low over edges", code));
    check_known($sformatf("band %b, en low", code));

    @(negedge clk);
    en = 1'b1;
    edges(1);
    check($sformatf("band %b: run low after one edge", code), run == 1'b0);
    check($sformatf("band %b: preset low after one edge", code), preset == 1'b0);
    edges(1);
    check($sformatf("band %b: run high after two edges", code), run == 1'b1);
    check($sformatf("band %b: preset rises with run", code), preset == 1'b1);
    check($sformatf("band %b: sel_mid decode", code), sel_mid == mid_expected);
    check($sformatf("band %b: sel_hi decode", code), sel_hi == hi_expected);
    check_known($sformatf("band %b, running", code));

    cycles = 1;
    while (preset && cycles < 20) begin
      edges(1);
      if (preset) cycles++;
      check($sformatf("band %b: ready low during preset", code), ready == 1'b0);
    end
    check($sformatf("band %b: preset lasts 8 cycles (got %0d)", code, cycles), cycles == 8);

    cycles = 0;
    while (!ready && cycles < 600) begin
      edges(1);
      cycles++;
    end
    check($sformatf("band %b: ready %0d cycles after preset (got %0d)", code,
                    ready_expected, cycles), cycles == ready_expected);
    edges(5);
    check($sformatf("band %b: ready stays high", code), ready == 1'b1);
    check($sformatf("band %b: sel still decoded", code),
          {sel_mid, sel_hi} == {mid_expected, hi_expected});
  endtask

  // Change BAND while running and time the restart
  task automatic change_band(input logic [1:0] code, input int ready_expected);
    int cycles;

    @(negedge clk);
    band = code;
    cycles = 0;
    while (ready && cycles < 5) begin
      edges(1);
      cycles++;
    end
    check($sformatf("to band %b: ready falls within 3 edges (got %0d)", code, cycles),
          cycles >= 1 && cycles <= 3);
    check($sformatf("to band %b: sel_mid decode", code), sel_mid == (code[1] | code[0]));
    check($sformatf("to band %b: sel_hi decode", code), sel_hi == code[1]);

    cycles = 0;
    while (!ready && cycles < 600) begin
      edges(1);
      cycles++;
    end
    check($sformatf("to band %b: ready %0d cycles after restart (got %0d)", code,
                    ready_expected, cycles), cycles == ready_expected);
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    en = 1'b0;
    #1;
    check_known("initial reset");
    check_idle("initial reset");

    start_and_measure(2'b10, 128);
    start_and_measure(2'b11, 128);
    start_and_measure(2'b01, 256);
    start_and_measure(2'b00, 464);

    change_band(2'b10, 128);
    change_band(2'b01, 256);

    change_band(2'b11, 128);

    // Same decoded band, no restart
    @(negedge clk);
    band = 2'b10;
    edges(6);
    check("11 to 10 keeps ready", ready == 1'b1);
    check("band 10 decodes as 100 kHz", {sel_mid, sel_hi} == 2'b11);

    // EN low clears at once, between edges
    @(negedge clk);
    #100;
    en = 1'b0;
    #1;
    check_idle("en falls");
    check("en falls: complements high",
          {run_n, sel_mid_n, sel_hi_n, chop_n, preset_n} == 5'b11111);
    check_known("en falls");

    // EN glitch shorter than the synchroniser
    @(negedge clk);
    en = 1'b1;
    edges(1);
    @(negedge clk);
    en = 1'b0;
    edges(3);
    check_idle("short en pulse");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "control_tb failed");
    $finish;
  end

endmodule
