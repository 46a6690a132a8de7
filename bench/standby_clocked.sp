DIEM standby_clocked: supply current with power-down asserted and the clock running
* =============================================================
* standby_clocked.sp  power-down current, clock running at {fclk}
* =============================================================
* The clock keeps running while pd is high. The clock gate's latch holds
* its enable low, so only the gate's internal clock inverters and the
* leakage of the macro draw from vdd_macro. The charge of the clock pin's input
* capacitance comes from the kit buffer on vdd_drv, outside the macro.
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/checkerboard.ic

.param tclk  = {1/fclk}
.param tset  = {2*tclk + 200n}

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

* clock with 100 ps edges, starting low, one period every tclk
v_clk   clk_in   0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})

* The first clock edge reads word 0 to set the registers and the output
* latches, which the operating point can leave balanced between states.
* pd rises an eighth of a period after that edge's clock falls.
v_cs    cs_in    0 {vdd}
v_pd    pd_in    0 pwl(0 0 {tclk*9/8} 0 {tclk*9/8+100p} {vdd})
v_we    we_in    0 0
v_addr0 addr0_in 0 0
v_addr1 addr1_in 0 0
v_addr2 addr2_in 0 0
v_din0  din0_in  0 0
v_din1  din1_in  0 {vdd}
v_din2  din2_in  0 0
v_din3  din3_in  0 {vdd}
v_din4  din4_in  0 0
v_din5  din5_in  0 {vdd}
v_din6  din6_in  0 0
v_din7  din7_in  0 {vdd}

.include $ROOT/bench/harness.spice

* The clock period as a node, so that the control block can read it.
v_tclk tclk_ns 0 {tclk*1e9}

* Settle for 200 ns after the period in which pd rises, then average over
* the last 5 whole clock periods. The print step, which ngspice also takes
* as the largest step, scales with the period, so 1 MHz costs no more
* steps than 50 MHz.
.tran {tclk/100} {tset + 5*tclk}

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save vdd_macro vdd_macro#branch xdut.clk_g tclk_ns
run
let tclk = v(tclk_ns)[0] * 1e-9
let t1 = time[length(time) - 1]
let t0 = t1 - 5 * tclk
meas tran supply avg i(vdd_macro) from=$&t0 to=$&t1
if length(supply) = 0
  echo "error: no supply current"
  quit 1
end
* clk_g must stay low: a single pulse means the gate let a clock through.
meas tran clkg_max max v(xdut.clk_g) from=$&t0 to=$&t1
if length(clkg_max) = 0
  echo "error: no clk_g level"
  quit 1
end
let clock_leaks = 0
if clkg_max gt v(vdd_macro)[0] / 2
  let clock_leaks = 1
end
let standby_clocked_na = abs(supply) * 1e9
echo "standby_clocked_na = $&standby_clocked_na"
echo "clock_leaks = $&clock_leaks"
rusage all
.endc
.end
