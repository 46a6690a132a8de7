// =============================================================
// model_access_tb.sv  access, split and current of the model
// =============================================================
`timescale 1ns / 1ps

module model_access_tb;

  localparam real PERIOD = 20.0;

  logic       clk  = 1'b0;
  logic       cs   = 1'b0;
  logic       pd   = 1'b0;
  logic       we   = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] din  = 8'h00;
  logic [7:0] dout;

  diem_model dut (.clk, .cs, .pd, .we, .addr, .din, .dout);

  always #(PERIOD / 2.0) clk = ~clk;

  // Inputs change on the falling edge, far from both timing windows.
  task automatic cycle(input logic write, input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    cs   = 1'b1;
    we   = write;
    addr = address;
    din  = data;
    @(posedge clk);
  endtask

  real    start_energy;
  real    current_ua;
  integer errors = 0;
  integer index;
  logic [7:0] expected;

  initial begin
    // fill, then alternate reads and writes at 50 MHz, one access a cycle
    for (index = 0; index < 8; index = index + 1)
      cycle(1'b1, index[2:0], (index % 2) ? 8'haa : 8'h55);

    // The last fill write is counted by now, and the next access is not.
    #(PERIOD / 2.0 - 0.1);
    start_energy = dut.energy;
    for (index = 0; index < 16; index = index + 1) begin
      if (index % 2) begin
        cycle(1'b1, 3'd0, 8'h55);
      end else begin
        cycle(1'b0, 3'd7 - index[3:1], 8'h00);
        expected = (index / 2) % 2 ? 8'h55 : 8'haa;
        #(PERIOD / 2.0 - 0.1);
        if (dout !== expected) errors = errors + 1;
      end
    end
    @(negedge clk);

    // 16 accesses in 16 cycles, plus leakage, as a supply current
    current_ua = 1.0e3 * (dut.energy - start_energy) / (16.0 * PERIOD) / dut.vdd
                 + 1.0e-3 * dut.i_leak;

    $display("model_access_ns = %.4f", dut.last_access);
    $display("model_split_mv = %.2f", 1.0e3 * dut.last_split);
    $display("model_current_ua = %.3f", current_ua);
    $display("model_read_errors = %0d", errors);
    $display("model_violations = %0d", dut.violations);
    $finish;
  end

endmodule
