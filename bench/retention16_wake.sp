DIEM16 retention16_wake: retention operating point, wake-up and reads
* =============================================================
* retention16_wake.sp  retention level, then wake-up and reads
* =============================================================
* diem.retention writes nodesets.inc from the last time point of
* retention16.sp and appends the control block.
.include $ROOT/spice/diem16_array.spice
.include $ROOT/spice/diem16.spice
.include $ROOT/bench/retention16_wake.stim
.include nodesets.inc

.option trtol=1

* supply
vdd_drv   vdd_drv   0 {vdd}
vdd_macro vdd_macro 0 {vdd}
vss       vss       0 0

.include $ROOT/bench/harness16.spice

* macro
xdut clk cs pd ret we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_macro vss diem16

.option klu

* Newton starts from nodesets of every storage node. At tt and sf it has
* needed more than the default 100 iterations from them, and the gmin
* stepping that followed dropped the nodesets and balanced the cells
* (design note 7.9). 400 iterations leave the point to Newton.
.option itl1=400
