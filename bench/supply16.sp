DIEM16 supply16: read and write alternating at 50 MHz
* =============================================================
* supply16.sp  average supply current of the variant
* =============================================================
.include $ROOT/spice/diem16_array.spice
.include $ROOT/spice/diem16.spice
.include $ROOT/bench/supply16.stim
.include $ROOT/bench/checkerboard16.ic

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness16.spice

* macro
xdut clk cs pd ret we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_macro vss diem16

.option trtol=1
.option klu

.control
set num_threads=1
save vdd_macro vdd_macro#branch
run

* average over the last 8 cycles, 4 reads and 4 writes
let start = 50n
let stop = 210n
let cycles = 8
meas tran supply avg i(vdd_macro) from=$&start to=$&stop
if length(supply) = 0
  echo "error: no supply current"
  quit 1
end
let average_ua = abs(supply) * 1e6
let energy_pj = abs(supply) * v(vdd_macro)[0] * (stop - start) / cycles * 1e12
echo "average_ua = $&average_ua"
echo "energy_per_cycle_pj = $&energy_pj"
rusage all
.endc
.end
