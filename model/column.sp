DIEM model column: bitline capacitance and cell read current
* =============================================================
* column.sp  bitline load and read current of column 0
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/bench/checkerboard.ic

* supply
vdd_macro vdd 0 {vdd}
vss       vss 0 0

* -------------------------------------------------------------
* Array with its column circuits, as in the top level
* -------------------------------------------------------------
.subckt model_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 pre_n vdd vss
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd vss diem_array
xpre0   pre_n bl0 blb0 vdd diem_precharge
xpre1   pre_n bl1 blb1 vdd diem_precharge
xpre2   pre_n bl2 blb2 vdd diem_precharge
xpre3   pre_n bl3 blb3 vdd diem_precharge
xpre4   pre_n bl4 blb4 vdd diem_precharge
xpre5   pre_n bl5 blb5 vdd diem_precharge
xpre6   pre_n bl6 blb6 vdd diem_precharge
xpre7   pre_n bl7 blb7 vdd diem_precharge
xwrite0 vdd vss bl0 blb0 vdd vss diem_write_driver
xsense0 vss bl0 blb0 sa0 vdd vss diem_sense_amp
cw_bl0  bl0  vss 1f
cw_blb0 blb0 vss 1f
.ends model_column

xdut 0 0 0 0 0 wl5 0 0 bl0 pre_n vdd vss model_column

* -------------------------------------------------------------
* Stimulus
* -------------------------------------------------------------
* Precharge until 1 ns. bl0 is then ramped down by 200 mV with the word
* lines low, which gives its capacitance from the charge, and held 100 mV
* down, the middle of a read's split, while word line 5 opens a cell
* storing 0 on the bl side.
v_pre  pre_n 0 pwl(0 0 1n 0 1.1n {vdd})
v_bl0  bl0   0 pwl(0 {vdd} 2n {vdd} 3n {vdd - 0.2} 4n {vdd - 0.2} 4.5n {vdd - 0.1})
v_wl5  wl5   0 pwl(0 0 5n 0 5.1n {vdd})

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save v(bl0) v(wl5) i(v_bl0)
tran 5p 8n

let charge = 0
let current = 0
meas tran charge  integ i(v_bl0) from=1.9n to=3.5n
meas tran current avg   i(v_bl0) from=6n   to=8n
let c_bl   = 1e15 * abs(charge) / 0.2
let i_cell = 1e6 * abs(current)
if (c_bl gt 0) & (i_cell gt 0)
  echo "c_bl = $&c_bl"
  echo "i_cell = $&i_cell"
else
  echo "column: no charge or no cell current"
end
rusage all
.endc
.end
