DIEM standby_late: supply current 5 us to 6 us after power-down
* =============================================================
* standby_late.sp  late power-down current, clock stopped low
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/checkerboard.ic

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

* inputs
* A read of word 0 sets the registers and the output latches, which the
* operating point can leave balanced between states and drawing current.
* pd then rises with the clock low, and every input stays static.
v_clk   clk_in   0 pwl(0 0 10n 0 10.1n {vdd} 16n {vdd} 16.1n 0)
v_cs    cs_in    0 {vdd}
v_pd    pd_in    0 pwl(0 0 20n 0 20.1n {vdd})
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

.tran 1n 6u

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save vdd_macro#branch
run
meas tran supply avg i(vdd_macro) from=5u to=6u
if length(supply) = 0
  echo "error: no supply current"
  quit 1
end
let standby_na = abs(supply) * 1e9
echo "standby_late_na = $&standby_na"
rusage all
.endc
.end
