`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        test_en = 1'b0;
  logic        test_sel = 1'b0;
  logic [14:0] code = '0;
  logic [16:0] sel;

  int checks = 0;
  int failures = 0;
  int model_count = 0;
  int seed = 1;

  sequencer dut (
    .clk(clk),
    .rst_n(rst_n),
    .test_en(test_en),
    .test_sel(test_sel),
    .code(code),
    .sel(sel)
  );

  // reference model
  function automatic logic [16:0] expected_sel(int level, logic enable, logic select);
    logic [16:0] word;
    for (int i = 0; i < 15; i++)
      word[i] = level > i;
    word[15] = enable && !select;
    word[16] = enable && select;
    return word;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      model_count <= 0;
    else if (test_en)
      model_count <= (model_count + 1) % 16;
  end

  task automatic check(string step);
    logic [16:0] want;
    want = test_en ? expected_sel(model_count, 1'b1, test_sel)
                   : expected_sel($countones(code), 1'b0, test_sel);
    checks++;
    if (sel !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s: test_en=%b test_sel=%b code=%h count=%0d sel=%b expected %b",
                 step, test_en, test_sel, code, model_count, sel, want);
    end
  endtask

  task automatic clock_cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  initial begin
    #(PERIOD) rst_n = 1'b1;
    #(PERIOD / 4);

    // normal mode, every code word
    for (int select = 0; select < 2; select++) begin
      test_sel = select[0];
      for (int word = 0; word < 32768; word++) begin
        code = word[14:0];
        #1 check("normal");
      end
    end

    // test mode, 17 clocks each way
    for (int select = 0; select < 2; select++) begin
      test_en = 1'b0;
      rst_n = 1'b0;
      #1 rst_n = 1'b1;
      test_sel = select[0];
      test_en = 1'b1;
      #1 check("test start");
      for (int cycle = 0; cycle < 17; cycle++) begin
        code = 15'($random(seed));
        clock_cycle();
        #1 check("test count");
      end
    end

    // reset asserted mid-count
    for (int cycle = 0; cycle < 6; cycle++)
      clock_cycle();
    #1 check("before reset");
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check("reset asserted");
    clock_cycle();
    clock_cycle();
    #1 check("clocks in reset");
    rst_n = 1'b1;
    #1 check("reset released");
    for (int cycle = 0; cycle < 3; cycle++) begin
      clock_cycle();
      #1 check("after reset");
    end

    // back to normal mode mid-count
    test_en = 1'b0;
    code = 15'h2a5a;
    #1 check("normal after test");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
