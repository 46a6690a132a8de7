// =============================================================
// diem_bist.sv  March C- self-test engine
// =============================================================
// The macro captures addr, din and we on the rising edge and needs 1.0 ns
// of hold, but a rising-edge launch through the multiplexer moves them about
// 0.3 ns after that edge. The command registers and the select are therefore
// clocked on the falling edge, half a cycle from the capturing edge.

module diem_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       user_cs,
  input  logic       user_we,
  input  logic       user_pd,
  input  logic [2:0] user_addr,
  input  logic [7:0] user_din,
  output logic       mem_cs,
  output logic       mem_we,
  output logic       mem_pd,
  output logic [2:0] mem_addr,
  output logic [7:0] mem_din,
  input  logic [7:0] mem_dout,
  output logic       bist_busy,
  output logic       bist_done,
  output logic       bist_fail,
  output logic [7:0] fail_map
);

  // ===========================================================
  // Reset synchroniser
  // ===========================================================
  // rst_n clears every register at once, but its rise reaches them only
  // through two flip-flops, so a release near a clock edge is harmless.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ===========================================================
  // Sequencer
  // ===========================================================
  typedef enum logic [1:0] {IDLE, RUN, DRAIN, DONE} phase_t;

  phase_t     phase;
  logic [1:0] background;
  logic [2:0] element;
  logic [2:0] index;
  logic       operation;

  logic       single;
  logic       last_operation;
  logic       descending;
  logic       is_write;
  logic       inverse;
  logic [2:0] address;
  logic [7:0] pattern;
  logic [7:0] word;

  // operation decode
  always_comb begin
    single         = (element == 3'd0) || (element == 3'd5);
    last_operation = single || operation;
    descending     = (element == 3'd3) || (element == 3'd4);
    is_write       = (element == 3'd0) || (!single && operation);

    case (element)
      3'd1, 3'd3: inverse = operation;
      3'd2, 3'd4: inverse = !operation;
      default:    inverse = 1'b0;
    endcase

    case (background)
      2'd0:    pattern = 8'h00;
      2'd1:    pattern = 8'h55;
      2'd2:    pattern = 8'h33;
      default: pattern = 8'h0F;
    endcase

    address = descending ? ~index : index;
    word    = inverse ? ~pattern : pattern;
  end

  // step through operation, word, element and background
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase      <= IDLE;
      background <= 2'd0;
      element    <= 3'd0;
      index      <= 3'd0;
      operation  <= 1'b0;
    end else begin
      case (phase)
        IDLE:
          phase <= RUN;

        RUN:
          if (!last_operation) begin
            operation <= 1'b1;
          end else begin
            operation <= 1'b0;
            index     <= index + 3'd1;
            if (index == 3'd7) begin
              element <= (element == 3'd5) ? 3'd0 : element + 3'd1;
              if (element == 3'd5) begin
                background <= background + 2'd1;
                if (background == 2'd3) phase <= DRAIN;
              end
            end
          end

        DRAIN:
          phase <= DONE;

        default:
          phase <= DONE;
      endcase
    end

  // ===========================================================
  // Command registers, falling edge
  // ===========================================================
  // A read carries its expected word on din, which the macro ignores.
  logic       user_owns;
  logic       command_cs;
  logic       command_we;
  logic [2:0] command_addr;
  logic [7:0] command_din;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      user_owns    <= 1'b0;
      command_cs   <= 1'b0;
      command_we   <= 1'b0;
      command_addr <= 3'd0;
      command_din  <= 8'h00;
    end else begin
      user_owns    <= (phase == DRAIN) || (phase == DONE);
      command_cs   <= (phase == RUN);
      command_we   <= (phase == RUN) && is_write;
      command_addr <= address;
      command_din  <= word;
    end

  // ===========================================================
  // Input multiplexer
  // ===========================================================
  // Until the hand-over the macro is awake and idle between the engine's
  // accesses, whatever the user inputs are.
  assign mem_cs   = user_owns ? user_cs   : command_cs;
  assign mem_we   = user_owns ? user_we   : command_we;
  assign mem_pd   = user_owns && user_pd;
  assign mem_addr = user_owns ? user_addr : command_addr;
  assign mem_din  = user_owns ? user_din  : command_din;

  // ===========================================================
  // Read check
  // ===========================================================
  // A read is taken into the check stage on the edge that the macro captures
  // it, and compared one edge later, once dout has settled.
  logic       check;
  logic [2:0] check_addr;
  logic [7:0] expected;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      check      <= 1'b0;
      check_addr <= 3'd0;
      expected   <= 8'h00;
    end else begin
      check      <= command_cs && !command_we;
      check_addr <= command_addr;
      expected   <= command_din;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bist_fail <= 1'b0;
      fail_map  <= 8'h00;
    end else if (check && (mem_dout !== expected)) begin
      bist_fail            <= 1'b1;
      fail_map[check_addr] <= 1'b1;
    end

  // ===========================================================
  // Status
  // ===========================================================
  assign bist_busy = (phase == RUN) || (phase == DRAIN);
  assign bist_done = (phase == DONE);

endmodule
