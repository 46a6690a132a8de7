DIEM model_read: transistor access and energy of a read and a write
* =============================================================
* model_read.sp  short whole-macro run for the model's reference
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/model_read.stim
.include $ROOT/bench/checkerboard_inverse.ic

.option trtol=1

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness.spice

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save clk vdd_macro vdd_macro#branch dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ xdut.clk_g xdut.sae xdut.wl0 xdut.wl1 xdut.sa0 xdut.sa1 xdut.sa2 xdut.sa3 xdut.sa4 xdut.sa5 xdut.sa6 xdut.sa7
+ xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7
+ xdut.blb0 xdut.blb1 xdut.blb2 xdut.blb3 xdut.blb4 xdut.blb5 xdut.blb6 xdut.blb7
run

* supply charge of each cycle: read 30 to 50 ns, write 50 to 70 ns,
* read 70 to 90 ns
let read_first = 0
let write = 0
let read_second = 0
meas tran read_first  integ i(vdd_macro) from=30n to=50n
meas tran write       integ i(vdd_macro) from=50n to=70n
meas tran read_second integ i(vdd_macro) from=70n to=90n
let e_read  = 0.5e12 * v(vdd_macro)[0] * abs(read_first + read_second)
let e_write = 1e12 * v(vdd_macro)[0] * abs(write)
echo "e_read = $&e_read"
echo "e_write = $&e_write"

linearize
set wr_singlescale
set wr_vecnames
wrdata model_read.dat all
rusage all
.endc
.end
