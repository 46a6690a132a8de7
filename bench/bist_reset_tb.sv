// =============================================================
// bist_reset_tb.sv  Unknown outputs of the engine around reset
// =============================================================
`timescale 1ns / 1ps

module bist_reset_tb;

  // ===========================================================
  // Engine
  // ===========================================================
  // The user inputs and dout stay unknown throughout, because none of them
  // may reach an output before the engine hands the macro back.
  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       user_cs  = 1'bx;
  logic       user_we  = 1'bx;
  logic       user_pd  = 1'bx;
  logic [2:0] user_addr = 'x;
  logic [7:0] user_din  = 'x;
  logic [7:0] mem_dout  = 'x;

  logic       mem_cs;
  logic       mem_we;
  logic       mem_pd;
  logic [2:0] mem_addr;
  logic [7:0] mem_din;
  logic       bist_busy;
  logic       bist_done;
  logic       bist_fail;
  logic [7:0] fail_map;

  diem_bist dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .user_cs   (user_cs),
    .user_we   (user_we),
    .user_pd   (user_pd),
    .user_addr (user_addr),
    .user_din  (user_din),
    .mem_cs    (mem_cs),
    .mem_we    (mem_we),
    .mem_pd    (mem_pd),
    .mem_addr  (mem_addr),
    .mem_din   (mem_din),
    .mem_dout  (mem_dout),
    .bist_busy (bist_busy),
    .bist_done (bist_done),
    .bist_fail (bist_fail),
    .fail_map  (fail_map)
  );

  always #10 clk = ~clk;

  // ===========================================================
  // Sampling
  // ===========================================================
  wire [24:0] outputs = {mem_cs, mem_we, mem_pd, mem_addr, mem_din,
                         bist_busy, bist_done, bist_fail, fail_map};

  int samples = 0;
  int unknown = 0;

  task automatic sample(input string label);
    int count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    $display("%8.1f ns  %-26s %b  unknown %0d", $realtime, label, outputs, count);
    samples++;
    unknown += count;
  endtask

  // ===========================================================
  // Sequence
  // ===========================================================
  // Reset is asserted and released between clock edges (rising at 10 ns,
  // then every 20 ns), so the first samples see the asynchronous clear alone.
  initial begin
    #13 rst_n = 1'b0;
    #1  sample("asserted");
    #11 sample("asserted, falling edge");
    #50 sample("asserted, three cycles");

    #8  rst_n = 1'b1;
    #1  sample("released");
    #7  sample("released, rising edge");
    #10 sample("released, falling edge");
    #40 sample("released, two cycles");
    #60 sample("engine running");
    #800 sample("engine running, late");

    $display("result: samples %0d, bits %0d, unknown %0d", samples, $bits(outputs), unknown);
    $finish;
  end

endmodule
