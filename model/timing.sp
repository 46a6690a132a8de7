DIEM model timing: clock gate, delay chain and control with their loads
* =============================================================
* timing.sp  access timing of the control block
* =============================================================
* Two reads of word 5. The amplifiers see a 300 mV split that changes
* sign between the reads, so they resolve well ahead of done and dout
* moves in the second read.

* supply
vdd_macro vdd 0 {vdd}
vss       vss 0 0

* -------------------------------------------------------------
* Inputs through kit buffers
* -------------------------------------------------------------
v_clk   clk_in  0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
v_high  high_in 0 {vdd}
v_low   low_in  0 0
xb_clk  clk_in  vss vss vdd vdd clk    sky130_fd_sc_hd__buf_2
xb_cs   high_in vss vss vdd vdd cs     sky130_fd_sc_hd__buf_2
xb_pd   low_in  vss vss vdd vdd pd     sky130_fd_sc_hd__buf_2
xb_we   low_in  vss vss vdd vdd we     sky130_fd_sc_hd__buf_2
xb_a0   high_in vss vss vdd vdd addr0  sky130_fd_sc_hd__buf_2
xb_a1   low_in  vss vss vdd vdd addr1  sky130_fd_sc_hd__buf_2
xb_a2   high_in vss vss vdd vdd addr2  sky130_fd_sc_hd__buf_2
xb_din  low_in  vss vss vdd vdd din    sky130_fd_sc_hd__buf_2

* -------------------------------------------------------------
* Control and delay chain
* -------------------------------------------------------------
xcontrol clk cs pd we addr0 addr1 addr2
+ din din din din din din din din
+ tap_wl tap_sae tap_cut done wl_replica_b sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ clk_g pre_n en_wl wen sae addr_q0 addr_q1 addr_q2
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss diem_control
xchain clk_g wl_replica tap_wl tap_sae tap_cut done wl_replica_b vdd vss diem_delay_chain

* wire estimates as in the top level
cw_pre_n   pre_n   vss 10.47f
cw_sae     sae     vss 4.40f
cw_wen     wen     vss 4.40f
cw_en_wl   en_wl   vss 1.49f
cw_addr_q0 addr_q0 vss 1.49f
cw_addr_q1 addr_q1 vss 1.49f
cw_addr_q2 addr_q2 vss 1.49f
cw_tap_wl  tap_wl  vss 4.76f
cw_tap_sae tap_sae vss 4.76f
cw_tap_cut tap_cut vss 4.76f
cw_done    done    vss 4.76f
cw_replica_b wl_replica_b vss 4.76f
cw_clk     clk_g   vss 10f

* -------------------------------------------------------------
* Loads: decoder, precharge, write drivers, amplifiers
* -------------------------------------------------------------
* The decoder's word lines are left unloaded: en_wl sees only its gates.
xdecoder addr_q0 addr_q1 addr_q2 en_wl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl_replica vdd vss diem_decoder

v_bl   bl  0 pwl(0 {vdd - 0.3} 20n {vdd - 0.3} 20.2n {vdd})
v_blb  blb 0 pwl(0 {vdd} 20n {vdd} 20.2n {vdd - 0.3})

xpre0 pre_n vdd vdd vdd diem_precharge
xpre1 pre_n vdd vdd vdd diem_precharge
xpre2 pre_n vdd vdd vdd diem_precharge
xpre3 pre_n vdd vdd vdd diem_precharge
xpre4 pre_n vdd vdd vdd diem_precharge
xpre5 pre_n vdd vdd vdd diem_precharge
xpre6 pre_n vdd vdd vdd diem_precharge
xpre7 pre_n vdd vdd vdd diem_precharge

xwrite0 din_q0 wen vdd vdd vdd vss diem_write_driver
xwrite1 din_q1 wen vdd vdd vdd vss diem_write_driver
xwrite2 din_q2 wen vdd vdd vdd vss diem_write_driver
xwrite3 din_q3 wen vdd vdd vdd vss diem_write_driver
xwrite4 din_q4 wen vdd vdd vdd vss diem_write_driver
xwrite5 din_q5 wen vdd vdd vdd vss diem_write_driver
xwrite6 din_q6 wen vdd vdd vdd vss diem_write_driver
xwrite7 din_q7 wen vdd vdd vdd vss diem_write_driver

rbl0  bl bl0  2k
rbl1  bl bl1  2k
rbl2  bl bl2  2k
rbl3  bl bl3  2k
rbl4  bl bl4  2k
rbl5  bl bl5  2k
rbl6  bl bl6  2k
rbl7  bl bl7  2k
rblb0 blb blb0 2k
rblb1 blb blb1 2k
rblb2 blb blb2 2k
rblb3 blb blb3 2k
rblb4 blb blb4 2k
rblb5 blb blb5 2k
rblb6 blb blb6 2k
rblb7 blb blb7 2k
xsense0 sae bl0 blb0 sa0 vdd vss diem_sense_amp
xsense1 sae bl1 blb1 sa1 vdd vss diem_sense_amp
xsense2 sae bl2 blb2 sa2 vdd vss diem_sense_amp
xsense3 sae bl3 blb3 sa3 vdd vss diem_sense_amp
xsense4 sae bl4 blb4 sa4 vdd vss diem_sense_amp
xsense5 sae bl5 blb5 sa5 vdd vss diem_sense_amp
xsense6 sae bl6 blb6 sa6 vdd vss diem_sense_amp
xsense7 sae bl7 blb7 sa7 vdd vss diem_sense_amp

* output loads
xl0 dout0 vss vss vdd vdd load0 sky130_fd_sc_hd__inv_1
xl1 dout1 vss vss vdd vdd load1 sky130_fd_sc_hd__inv_1
xl2 dout2 vss vss vdd vdd load2 sky130_fd_sc_hd__inv_1
xl3 dout3 vss vss vdd vdd load3 sky130_fd_sc_hd__inv_1
xl4 dout4 vss vss vdd vdd load4 sky130_fd_sc_hd__inv_1
xl5 dout5 vss vss vdd vdd load5 sky130_fd_sc_hd__inv_1
xl6 dout6 vss vss vdd vdd load6 sky130_fd_sc_hd__inv_1
xl7 dout7 vss vss vdd vdd load7 sky130_fd_sc_hd__inv_1

* KLU in place of ngspice's default Sparse solver: the same figures within
* their accuracy, in less time (design note 3.8)
.option klu

.control
set num_threads=1
save vdd clk clk_g en_wl tap_sae sae done dout0 sa0
tran 10p 40n 0 20p

let half = v(vdd)[0]/2
set halfvalue = "$&half"

* second read, from 24 ns
let clock = -1
let gate = -1
let wl_on = -1
let wl_off = -1
let tap = -1
let sense = -1
let finish = -1
let out = -1
let resolve = -1
meas tran clock   when v(clk)=$halfvalue     rise=1 td=24n
meas tran gate    when v(clk_g)=$halfvalue   rise=1 td=24n
meas tran wl_on   when v(en_wl)=$halfvalue   rise=1 td=24n
meas tran wl_off  when v(en_wl)=$halfvalue   fall=1 td=24n
meas tran tap     when v(tap_sae)=$halfvalue rise=1 td=24n
meas tran sense   when v(sae)=$halfvalue     rise=1 td=24n
meas tran finish  when v(done)=$halfvalue    rise=1 td=24n
meas tran out     when v(dout0)=$halfvalue   rise=1 td=24n
meas tran resolve when v(sa0)=$halfvalue     rise=1 td=24n

let found = (clock gt 0) & (gate gt clock) & (wl_on gt gate) & (wl_off gt wl_on)
let found = found & (tap gt gate) & (sense gt tap) & (finish gt gate) & (out gt finish)
let found = found & (resolve gt sense) & (resolve lt finish)
if found
  let t_gate      = 1e9*(gate - clock)
  let t_chain_wl  = 1e9*(wl_on - gate)
  let t_chain_cut = 1e9*(wl_off - gate)
  let t_chain_sae = 1e9*(tap - gate)
  let t_sae_buf   = 1e9*(sense - tap)
  let t_done      = 1e9*(finish - gate)
  let t_latch     = 1e9*(out - finish)
  echo "t_gate = $&t_gate"
  echo "t_chain_wl = $&t_chain_wl"
  echo "t_chain_cut = $&t_chain_cut"
  echo "t_chain_sae = $&t_chain_sae"
  echo "t_sae_buf = $&t_sae_buf"
  echo "t_done = $&t_done"
  echo "t_latch = $&t_latch"
else
  echo "timing: an edge was not found, or the amplifier resolved after done"
end
rusage all
.endc
.end
