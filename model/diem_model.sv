// =============================================================
// diem_model.sv  real-number model of the DIEM macro
// =============================================================
`timescale 1ns / 1ps

module diem_model (
  input  logic       clk,
  input  logic       cs,
  input  logic       pd,
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] din,
  output logic [7:0] dout
);

  // -----------------------------------------------------------
  // Interface timing of the macro (ns)
  // -----------------------------------------------------------
  localparam real T_SETUP = 0.5;
  localparam real T_HOLD  = 1.0;
  localparam real T_WAKE  = 5.0;

  // -----------------------------------------------------------
  // Parameters from the block benches
  // -----------------------------------------------------------
  // Times in ns, cell current in uA, capacitance in fF, so that
  // i_cell * t / c_bl is in volts.
  real vdd;            // supply (V)
  real t_gate;         // clk to clk_g
  real t_chain_wl;     // clk_g to en_wl rising
  real t_decode;       // en_wl to word line at 50%
  real t_chain_cut;    // clk_g to en_wl falling in a read
  real t_wl_fall;      // en_wl falling to word line at 50%
  real i_cell;         // cell read current (uA)
  real c_bl;           // bitline capacitance (fF)
  real t_chain_sae;    // clk_g to the sense tap
  real t_sae_buf;      // sense tap to sae at 50%
  real tau_sa;         // amplifier regeneration time constant
  real t_sr;           // amplifier and SR stage delay outside regeneration
  real offset;         // amplifier input offset (V)
  real t_done;         // clk_g to done
  real t_latch;        // done to dout
  real e_read;         // energy of a read (pJ)
  real e_write;        // energy of a write (pJ)
  real i_leak;         // standby current (nA)

  // Every parameter must be given. A missing one stops the run rather
  // than leaving a real at zero, which would model a read that never
  // splits the bitlines.
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "diem_model: parameter %s is missing", name);
    return value;
  endfunction

  initial begin
    vdd         = required("vdd");
    t_gate      = required("t_gate");
    t_chain_wl  = required("t_chain_wl");
    t_decode    = required("t_decode");
    t_chain_cut = required("t_chain_cut");
    t_wl_fall   = required("t_wl_fall");
    i_cell      = required("i_cell");
    c_bl        = required("c_bl");
    t_chain_sae = required("t_chain_sae");
    t_sae_buf   = required("t_sae_buf");
    tau_sa      = required("tau_sa");
    t_sr        = required("t_sr");
    offset      = required("offset");
    t_done      = required("t_done");
    t_latch     = required("t_latch");
    e_read      = required("e_read");
    e_write     = required("e_write");
    i_leak      = required("i_leak");
    if (i_cell <= 0.0 || c_bl <= 0.0 || tau_sa <= 0.0 || vdd <= 0.0)
      $fatal(1, "diem_model: i_cell, c_bl, tau_sa and vdd must be above zero");
  end

  // -----------------------------------------------------------
  // Read path
  // -----------------------------------------------------------
  function automatic real t_wl();
    return t_gate + t_chain_wl + t_decode;
  endfunction

  function automatic real t_wl_close();
    return t_gate + t_chain_cut + t_wl_fall;
  endfunction

  function automatic real t_sae();
    return t_gate + t_chain_sae + t_sae_buf;
  endfunction

  // The cell discharges the bitline from vdd as a resistor would once its
  // access device leaves saturation, with the starting slope i_cell / c_bl.
  // For splits well below vdd this is i_cell (t - t_wl) / c_bl. The split
  // stops growing when the word line closes.
  function automatic real v_split(input real t);
    real t_end;
    t_end = (t < t_wl_close()) ? t : t_wl_close();
    if (t_end <= t_wl()) return 0.0;
    return vdd * (1.0 - $exp(-i_cell * (t_end - t_wl()) / (c_bl * vdd)));
  endfunction

  // A split beyond vdd / 2 needs no regeneration, and t_sr is the least
  // the amplifier and its SR stage take.
  function automatic real t_res(input real split);
    real regeneration;
    regeneration = tau_sa * $ln(vdd / (2.0 * (split - offset)));
    return (regeneration > 0.0) ? regeneration : 0.0;
  endfunction

  function automatic real t_access(input real split);
    real t_resolved;
    real t_open;
    t_resolved = t_sae() + t_res(split) + t_sr;
    t_open     = t_gate + t_done;
    return ((t_resolved > t_open) ? t_resolved : t_open) + t_latch;
  endfunction

  // -----------------------------------------------------------
  // Storage and figures
  // -----------------------------------------------------------
  // Words are unknown at power-up.
  logic [7:0] mem [0:7];
  real        energy;       // pJ since time zero
  real        last_access;  // ns, clk edge to dout of the last read
  real        last_split;   // V, split at sae of the last read
  integer     violations;

  initial begin
    energy      = 0.0;
    last_access = 0.0;
    last_split  = 0.0;
    violations  = 0;
    dout        = 'x;
  end

  // -----------------------------------------------------------
  // Interface checks
  // -----------------------------------------------------------
  real t_inputs;   // last change of addr, we or din
  real t_select;   // last change of cs
  real t_wake_up;  // last fall of pd

  initial begin
    t_inputs  = -1.0e9;
    t_select  = -1.0e9;
    t_wake_up = -1.0e9;
  end

  always @(addr or we or din) t_inputs = $realtime;
  always @(cs)                t_select = $realtime;
  always @(negedge pd)        t_wake_up = $realtime;

  // -----------------------------------------------------------
  // Access
  // -----------------------------------------------------------
  // cs and pd are taken by the clock gate's latch at the rising edge.
  // The access is judged once its hold window has passed, so an input
  // that moves inside the hold time spoils it.
  always @(posedge clk) begin
    if (pd === 1'b1 || cs === 1'b0)
      ;
    else if (pd === 1'b0 && cs === 1'b1)
      access(addr, we, din);
    else
      unknown_access();
  end

  task automatic unknown_access();
    integer word;
    violations = violations + 1;
    for (word = 0; word < 8; word = word + 1) mem[word] = 'x;
    dout = 'x;
  endtask

  task automatic access(input logic [2:0] address, input logic write, input logic [7:0] data);
    real    t_start;
    real    split;
    logic   broken;
    t_start = $realtime;
    broken = (t_start - t_inputs < T_SETUP) || (t_start - t_select < T_SETUP)
             || (t_start - t_wake_up < T_WAKE)
             || ^address === 1'bx || write === 1'bx || (write && ^data === 1'bx);

    #(T_HOLD);
    broken = broken || (t_inputs >= t_start);
    if (broken) begin
      violations = violations + 1;
      if (write === 1'b0)
        dout = 'x;
      else if (^address === 1'bx)
        unknown_access();
      else
        mem[address] = 'x;
    end else if (write) begin
      energy = energy + e_write;
      mem[address] = data;
    end else begin
      energy = energy + e_read;
      split = v_split(t_sae());
      last_split = split;
      if (split <= offset) begin
        dout = 'x;
      end else begin
        last_access = t_access(split);
        #(last_access - T_HOLD);
        dout = mem[address];
      end
    end
  endtask

endmodule
