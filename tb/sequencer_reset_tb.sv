`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 20.0;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        test_en = 1'bx;
  logic        test_sel = 1'bx;
  logic [14:0] code = 'x;
  wire  [16:0] sel;

  int checks = 0;
  int unknowns = 0;

  sequencer dut (
    .clk(clk),
    .rst_n(rst_n),
    .test_en(test_en),
    .test_sel(test_sel),
    .code(code),
    .sel(sel)
  );

  task automatic check(string step);
    int bits = 0;
    for (int i = 0; i < 17; i++)
      if ($isunknown(sel[i]))
        bits++;
    checks++;
    unknowns += bits;
    if (bits > 0 && unknowns == bits)
      $display("UNKNOWN %s: test_en=%b test_sel=%b code=%h sel=%b", step, test_en, test_sel, code, sel);
  endtask

  task automatic clock_cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  initial begin
    // unknown inputs, and a clock toggled from unknown
    #(PERIOD);
    clk = 1'b0;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'bx;
    #(PERIOD);

    // reset with known inputs
    clk = 1'b0;
    test_en = 1'b1;
    test_sel = 1'b0;
    code = 15'h5a5a;
    rst_n = 1'b0;
    #(PERIOD / 4) check("reset asserted");
    clock_cycle();
    #1 check("clock in reset");
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("reset released");

    // every count and both selects
    for (int cycle = 0; cycle < 17; cycle++) begin
      clock_cycle();
      #1 check("test count");
    end
    test_sel = 1'b1;
    #1 check("test select");
    test_en = 1'b0;
    #1 check("normal mode");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
