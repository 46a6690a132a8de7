DIEM retention: supply lowered in power-down and restored
* =============================================================
* retention.sp  cells kept through a low supply
* =============================================================
.include $ROOT/spice/diem_array.spice
.include $ROOT/spice/diem.spice
.include $ROOT/bench/checkerboard.ic

* supply
* The drivers share the lowered supply so that pd stays a valid high.
vdd_macro vdd_macro 0 pwl(0 {vdd} 100n {vdd} 200n {vret} 1.2u {vret} 1.3u {vdd} 1.5u {vdd})
vdd_drv   vdd_drv   vdd_macro 0
vss       vss       0 0

* static inputs
v_clk   clk_in   0 0
v_cs    cs_in    0 0
v_pd    pd_in    vdd_macro 0
v_we    we_in    0 0
v_addr0 addr0_in 0 0
v_addr1 addr1_in 0 0
v_addr2 addr2_in 0 0
v_din0  din0_in  0 0
v_din1  din1_in  0 0
v_din2  din2_in  0 0
v_din3  din3_in  0 0
v_din4  din4_in  0 0
v_din5  din5_in  0 0
v_din6  din6_in  0 0
v_din7  din7_in  0 0

.include $ROOT/bench/harness.spice

.tran 1n 1.5u

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
run
let half = v(vdd_macro)[0] / 2
* checkerboard: q is high where row + col is even
let flipped_cells = 0
foreach row 0 1 2 3 4 5 6 7
  foreach col 0 1 2 3 4 5 6 7
    let node = v(xdut.xarray.xr{$row}c{$col}_q)
    let parity = $row + $col - 2 * floor(($row + $col) / 2)
    let expected = parity eq 0
    let after = node[length(node) - 1] gt half
    if after ne expected
      let flipped_cells = flipped_cells + 1
    end
  end
end
let lowest = vecmin(v(vdd_macro))
echo "supply_low_v = $&lowest"
echo "flipped_cells = $&flipped_cells"
rusage all
.endc
.end
