module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_en,
  input  logic        test_sel,
  input  logic [14:0] code,
  output logic [16:0] sel
);

  logic [3:0] count;
  logic [3:0] ones;
  logic [3:0] level;

  // test counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= 4'd0;
    else if (test_en)
      count <= count + 4'd1;
  end

  // ones count of the code
  always_comb begin
    ones = 4'd0;
    for (int i = 0; i < 15; i++)
      ones = ones + 4'(code[i]);
  end

  // thermometer code and test selects
  assign level = test_en ? count : ones;

  always_comb begin
    for (int i = 0; i < 15; i++)
      sel[i] = level > 4'(i);
    sel[15] = test_en & ~test_sel;
    sel[16] = test_en & test_sel;
  end

endmodule
