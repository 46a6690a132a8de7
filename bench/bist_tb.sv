// =============================================================
// bist_tb.sv  March C- engine around the model, faults injected
// =============================================================
`timescale 1ns / 1ps

module bist_tb;

  localparam real PERIOD    = 20.0;
  localparam int  MAX_CYCLES = 400;   // 320 operations and the hand-back

  // -----------------------------------------------------------
  // Engine and model
  // -----------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       user_cs = 1'b0, user_we = 1'b0, user_pd = 1'b0;
  logic [2:0] user_addr = 3'd0;
  logic [7:0] user_din = 8'h00;
  logic       mem_cs, mem_we, mem_pd;
  logic [2:0] mem_addr, model_addr;
  logic [7:0] mem_din, mem_dout;
  logic       bist_busy, bist_done, bist_fail;
  logic [7:0] fail_map;

  diem_bist engine (
    .clk, .rst_n, .user_cs, .user_we, .user_pd, .user_addr, .user_din,
    .mem_cs, .mem_we, .mem_pd, .mem_addr, .mem_din, .mem_dout,
    .bist_busy, .bist_done, .bist_fail, .fail_map
  );

  diem_model model (
    .clk, .cs(mem_cs), .pd(mem_pd), .we(mem_we), .addr(model_addr), .din(mem_din),
    .dout(mem_dout)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // -----------------------------------------------------------
  // Faults
  // -----------------------------------------------------------
  // A fault acts on the model's storage after each write, as the
  // faulty cell would, and an address fault remaps the model's address.
  typedef enum {
    NONE, STUCK_0, STUCK_1, RISE_BLOCKED, FALL_BLOCKED,
    INVERT_ON_RISE, INVERT_ON_FALL, FORCE_1_ON_RISE, FORCE_0_ON_FALL,
    WORD_UNREACHED, WORD_SHARED
  } kind_t;

  localparam int CASES = 15;

  // the case under test
  string      name;
  kind_t      kind;
  int         word;            // victim word, or the unreached or shared address
  int         bit_index;       // victim bit
  int         aggressor_word;  // aggressor, or the word a shared address reaches
  int         aggressor_bit;
  logic [7:0] expected_map;

  task automatic select_case(input int index);
    case (index)
      0:  set_case("fault_free",               NONE,            0, 0, 0, 0, 8'h00);
      1:  set_case("stuck_at_0",               STUCK_0,         3, 2, 0, 0, 8'h08);
      2:  set_case("stuck_at_1",               STUCK_1,         5, 7, 0, 0, 8'h20);
      3:  set_case("rising_transition",        RISE_BLOCKED,    1, 0, 0, 0, 8'h02);
      4:  set_case("falling_transition",       FALL_BLOCKED,    6, 4, 0, 0, 8'h40);
      5:  set_case("inversion_rise_words",     INVERT_ON_RISE,  4, 1, 2, 1, 8'h10);
      6:  set_case("inversion_fall_words",     INVERT_ON_FALL,  0, 6, 7, 6, 8'h01);
      7:  set_case("idempotent_rise_words",    FORCE_1_ON_RISE, 1, 3, 6, 3, 8'h02);
      8:  set_case("idempotent_fall_words",    FORCE_0_ON_FALL, 7, 5, 2, 5, 8'h80);
      9:  set_case("inversion_bits_0_1",       INVERT_ON_RISE,  3, 1, 3, 0, 8'h08);
      10: set_case("idempotent_bits_0_1",      FORCE_1_ON_RISE, 3, 1, 3, 0, 8'h08);
      11: set_case("idempotent_bits_0_2",      FORCE_1_ON_RISE, 3, 2, 3, 0, 8'h08);
      12: set_case("idempotent_bits_2_0",      FORCE_0_ON_FALL, 3, 0, 3, 2, 8'h08);
      13: set_case("word_never_reached",       WORD_UNREACHED,  5, 0, 0, 0, 8'h20);
      14: set_case("two_addresses_one_word",   WORD_SHARED,     6, 0, 2, 0, 8'h44);
      default: $fatal(1, "bist_tb: no case %0d", index);
    endcase
  endtask

  task automatic set_case(input string case_name, input kind_t case_kind, input int victim_word,
                          input int victim_bit, input int source_word, input int source_bit,
                          input logic [7:0] case_map);
    name           = case_name;
    kind           = case_kind;
    word           = victim_word;
    bit_index      = victim_bit;
    aggressor_word = source_word;
    aggressor_bit  = source_bit;
    expected_map   = case_map;
  endtask

  assign model_addr = (kind == WORD_SHARED && mem_addr == word[2:0])
                      ? aggressor_word[2:0] : mem_addr;

  // Storage is checked every nanosecond against its last state. A model
  // write lands 1 ns after the edge and a read leaves 2 ns or more later,
  // so a fault acts before the word is read back.
  logic [7:0] previous [0:7];

  task automatic apply_fault();
    logic old_value, new_value, aggressor_rose, aggressor_fell;
    old_value      = previous[aggressor_word][aggressor_bit];
    new_value      = model.mem[aggressor_word][aggressor_bit];
    aggressor_rose = (old_value === 1'b0 && new_value === 1'b1);
    aggressor_fell = (old_value === 1'b1 && new_value === 1'b0);
    case (kind)
      STUCK_0: model.mem[word][bit_index] = 1'b0;
      STUCK_1: model.mem[word][bit_index] = 1'b1;
      RISE_BLOCKED:
        if (previous[word][bit_index] === 1'b0)
          model.mem[word][bit_index] = 1'b0;
      FALL_BLOCKED:
        if (previous[word][bit_index] === 1'b1)
          model.mem[word][bit_index] = 1'b1;
      INVERT_ON_RISE:
        if (aggressor_rose)
          model.mem[word][bit_index] = ~model.mem[word][bit_index];
      INVERT_ON_FALL:
        if (aggressor_fell)
          model.mem[word][bit_index] = ~model.mem[word][bit_index];
      FORCE_1_ON_RISE:
        if (aggressor_rose) model.mem[word][bit_index] = 1'b1;
      FORCE_0_ON_FALL:
        if (aggressor_fell) model.mem[word][bit_index] = 1'b0;
      WORD_UNREACHED: model.mem[word] = 'x;
      default: ;
    endcase
  endtask

  initial begin
    #0.25;
    forever begin
      apply_fault();
      for (int row = 0; row < 8; row++) previous[row] = model.mem[row];
      #1.0;
    end
  end

  // -----------------------------------------------------------
  // One test run a fault
  // -----------------------------------------------------------
  int failures = 0;
  int cycles;

  task automatic power_up();
    for (int row = 0; row < 8; row++) begin
      model.mem[row] = 'x;
      previous[row]  = 'x;
    end
  endtask

  task automatic run_case(input int index);
    logic pass;
    int   violations;
    @(negedge clk);
    rst_n = 1'b0;
    select_case(index);
    power_up();
    repeat (3) @(negedge clk);
    violations = model.violations;
    rst_n = 1'b1;

    cycles = 0;
    while (bist_done !== 1'b1 && cycles < MAX_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    @(negedge clk);

    violations = model.violations - violations;
    pass = bist_done === 1'b1 && bist_busy === 1'b0 && fail_map === expected_map
           && bist_fail === (expected_map != 8'h00) && violations == 0;
    if (!pass) failures++;
    $display("case %-24s done %b fail %b map %h expected %h cycles %0d violations %0d %s",
             name, bist_done, bist_fail, fail_map, expected_map, cycles, violations,
             pass ? "pass" : "FAIL");
  endtask

  // After the test the user's accesses reach the macro. Inputs change a
  // quarter cycle after the rising edge, away from any launch edge.
  task automatic user_access();
    logic pass;
    @(posedge clk) #(PERIOD / 4.0);
    user_cs = 1'b1; user_we = 1'b1; user_addr = 3'd4; user_din = 8'h96;
    @(posedge clk) #(PERIOD / 4.0);
    @(posedge clk) #(PERIOD / 4.0);
    user_we = 1'b0;
    @(posedge clk) #(PERIOD / 4.0);
    @(posedge clk) #(PERIOD / 4.0);
    user_cs = 1'b0;
    @(posedge clk) #(PERIOD / 4.0);
    pass = mem_dout === 8'h96;
    if (!pass) failures++;
    $display("case %-24s dout %h expected 96 %s", "user_access", mem_dout, pass ? "pass" : "FAIL");
  endtask

  initial begin
    select_case(0);
    for (int index = 0; index < CASES; index++) begin
      run_case(index);
      if (index == 0) user_access();
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
