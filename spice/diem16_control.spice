* =============================================================
* diem16_control.spice  clock gate, registers, timing and sleep
* =============================================================

* -------------------------------------------------------------
* Flip-flop
* -------------------------------------------------------------
* C2MOS master and slave, each a clocked inverter with a clocked keeper.
* A clocked stage can only pull one way while both clock lines sit at
* the same level, so the skew between clk and clk_b cannot race the
* master's value through the slave. held is the master's latched input.
.subckt diem16_control_flop clk clk_b d held q_b q vdd vss

* master, open while clk is low
xmpd       mp        d         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ two hvt in series must lift m well inside the 0.5 ns setup at ss and sf
xmpc       m         clk       mp        vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ as pd, narrower on the clock
xmnc       m         clk_b     mn        vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.093 pd=1.86 ps=0.93 $ as nd, narrower on the clock
xmnd       mn        d         vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ pulls m down inside the setup at ss
xhn        held      m         vss       vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ closes the keeper loop before the edge
xhp        held      m         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held also drives the write gate
xmkpd      mkp       held      vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xmkpc      m         clk_b     mkp       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xmknc      m         clk       mkn       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xmknd      mkn       held      vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42

* slave, open while clk is high
xspd       sp        m         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xspc       s         clk_b     sp        vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xsnc       s         clk       sn        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xsnd       sn        m         vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xqbn       q_b       s         vss       vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ rd_q settles a chain ahead of tap_sae, tap_cut and done
xqbp       q_b       s         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as n, hvt
xskpd      skp       q_b       vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xskpc      s         clk       skp       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xsknc      s         clk_b     skn       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xsknd      skn       q_b       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42

* output
xqn        q         q_b       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ we_q drives one gate
xqp        q         q_b       vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as n, hvt

* wire estimates
cw_mp          mp           vss   0.13f $ 1 um li1, inside the stack
cw_mn          mn           vss   0.13f $ 1 um li1, inside the stack
cw_mkp         mkp          vss   0.13f $ 1 um li1, inside the stack
cw_mkn         mkn          vss   0.13f $ 1 um li1, inside the stack
cw_sp          sp           vss   0.13f $ 1 um li1, inside the stack
cw_sn          sn           vss   0.13f $ 1 um li1, inside the stack
cw_skp         skp          vss   0.13f $ 1 um li1, inside the stack
cw_skn         skn          vss   0.13f $ 1 um li1, inside the stack
cw_m           m            vss   0.25f $ 2 um li1, master to keeper and slave
cw_held        held         vss   0.25f $ 2 um li1, inverter to keeper
cw_s           s            vss   0.25f $ 2 um li1, slave to keeper
cw_q_b         q_b          vss   0.25f $ 2 um li1, inverter to keeper and output
.ends diem16_control_flop

* -------------------------------------------------------------
* Latch
* -------------------------------------------------------------
* Open while gate is low.
.subckt diem16_control_latch gate gate_b d q vdd vss
xipd       ip        d         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ two hvt in series lift x 0.30 ns before a write-data latch closes at ss, between two writes at the 1.0 ns low time
xipc       x         gate      ip        vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ as ipd
xinc       x         gate_b    in        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xind       in        d         vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xqn        q         x         vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ din_q carries up to 11 fF
xqp        q         x         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as n, hvt
xkpd       kp        q         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xkpc       x         gate_b    kp        vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xknc       x         gate      kn        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xknd       kn        q         vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42

* wire estimates
cw_ip          ip           vss   0.13f $ 1 um li1, inside the stack
cw_in          in           vss   0.13f $ 1 um li1, inside the stack
cw_kp          kp           vss   0.13f $ 1 um li1, inside the stack
cw_kn          kn           vss   0.13f $ 1 um li1, inside the stack
cw_x           x            vss   0.25f $ 2 um li1, input stage to keeper and inverter
.ends diem16_control_latch

* -------------------------------------------------------------
* Address latch
* -------------------------------------------------------------
* Open while clk is low. While the clock gate is disabled (deselected or
* powered down) the input NAND is held high, so addr_q rests low and the
* decoder sees no address toggle. enable is still during accesses, so its
* devices switch nothing.
.subckt diem16_control_address clk clk_b enable d q vdd vss

* input, d_b = !(d & enable)
xipd       d_b       d         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ hvt, lifts d_b inside the setup at ss
xipe       d_b       enable    vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its gate is still
xind       d_b       d         dx        vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1  ps=1.55 $ two in series
xine       dx        enable    vss       vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1  $ as nd, its gate is still

* pass gate, open while clk is low
xpn        m         clk_b     d_b       vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as the flop's clocked devices
xpp        m         clk       d_b       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the flop's clocked devices
xqn        q         m         vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ addr_q carries 15 fF of the decoder's address inverters
xqp        q         m         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as n, hvt

* keeper, on while clk is high
xkpd       kp        q         vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xkpc       m         clk_b     kp        vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xknc       m         clk       kn        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xknd       kn        q         vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42

* wire estimates
cw_dx          dx           vss   0.13f $ 1 um li1, inside the stack
cw_kp          kp           vss   0.13f $ 1 um li1, inside the stack
cw_kn          kn           vss   0.13f $ 1 um li1, inside the stack
cw_d_b         d_b          vss   0.25f $ 2 um li1, NAND to pass gate
cw_m           m            vss   0.25f $ 2 um li1, pass gate to keeper and inverter
.ends diem16_control_address

* -------------------------------------------------------------
* Sense enable gate
* -------------------------------------------------------------
* sae = tap_sae & act & rd_q, tap_sae last and next to the output. A
* subcircuit of its own, so that the amplifier bench fires its
* amplifiers through this very gate.
.subckt diem16_control_sae tap_sae act rd_q sae vdd vss
xsae_nt    sae_b     tap_sae   sae_x     vss  sky130_fd_pr__nfet_01v8     w=2.6  l=0.15 ad=0.754 as=0.377 pd=5.78 ps=2.89 $ three in series pull 17 fF down, the widest next to sae_b
xsae_na    sae_x     act       sae_y     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.29  as=0.29  pd=2.29 ps=2.29 $ still by the time tap_sae rises
xsae_nr    sae_y     rd_q      vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.29  as=0.58  pd=2.29 ps=4.58 $ as na
xsae_pt    sae_b     tap_sae   vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1 $ ends sae when the chain resets
xsae_pa    sae_b     act       vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ ends sae when act falls
xsae_pr    sae_b     rd_q      vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsae_n     sae       sae_b     vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ resets sixteen amplifiers in the low time
xsae_p     sae       sae_b     vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ fires sixteen amplifiers, 90 fF

* wire estimates
cw_sae_x       sae_x        vss   0.13f $ 1 um li1, inside the stack
cw_sae_y       sae_y        vss   0.13f $ 1 um li1, inside the stack
cw_sae_b       sae_b        vss   0.38f $ 3 um li1, NAND to inverter
.ends diem16_control_sae

* -------------------------------------------------------------
* Control
* -------------------------------------------------------------
.subckt diem16_control clk cs pd ret we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ tap_wl tap_sae tap_cut done wl_replica_b
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ clk_g pre_n en_wl wen sae addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ sleep vdd vss

* -------------------------------------------------------------
* Clock gate
* -------------------------------------------------------------
* pd and cs are sampled by the gate's latch while clk is low, so clk_g
* stays low from the first rising edge with pd high.
xgate_en   pd cs vss vss vdd vdd gate_en  sky130_fd_sc_hd__and2b_1
xclk_bn    clk_b     clk       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two gates of the latch
xclk_bp    clk_b     clk       vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ hvt, about as fast as n
xgate_latch clk clk_b gate_en enable vdd vss diem16_control_latch

* clk_g_b = !(clk & enable), with clk at the foot so that a clock
* running in power-down charges no node inside the gate
xgnand_ne  clk_g_b   enable    gate_x    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97 $ two in series pull 19 fF down at clk's rise
xgnand_nc  gate_x    clk       vss       vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.97 ps=3.94 $ as ne
xgnand_pe  clk_g_b   enable    vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up at clk's fall
xgnand_pc  clk_g_b   clk       vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1 $ clk's own driver charges its gate
xclk_gn    clk_g     clk_g_b   vss       vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1 $ chain reset on the falling edge
xclk_gp    clk_g     clk_g_b   vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ clk_g carries 30 fF, its line to the chain included

* -------------------------------------------------------------
* Input registers
* -------------------------------------------------------------
* we flop
xff_we     clk_g clk_g_b we we_held rd_q we_q vdd vss diem16_control_flop

* address latches
* The decoder's enable gates open a word line only after tap_wl, so the
* address may reach the decoder while clk_g is low. The latches close when
* clk_g rises, as the flop's master does.
xaddr0     clk_g clk_g_b enable addr0 addr_q0 vdd vss diem16_control_address
xaddr1     clk_g clk_g_b enable addr1 addr_q1 vdd vss diem16_control_address
xaddr2     clk_g clk_g_b enable addr2 addr_q2 vdd vss diem16_control_address
xaddr3     clk_g clk_g_b enable addr3 addr_q3 vdd vss diem16_control_address

* write-data latches
* The data latches only need to hold din through a write, so they follow
* din until a write's clk_g rises and hold it until clk_g falls. clk_w is
* gated by we_held, the we flop's master, which is still while clk_g is
* high. Between two writes the latches are open only while clk_g is low,
* 0.74 ns at ss with the 1.0 ns low time: clk_g's falling edge must lift
* clk_w_b and drop clk_w quickly, and din_q must follow din, before clk_g
* rises again.
xwnand_nw  clk_w_b   we_held   write_x   vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.97 $ two in series pull 28 fF down
xwnand_nc  write_x   clk_g     vss       vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.97 ps=3.94 $ as nw
xwnand_pw  clk_w_b   we_held   vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ only holds clk_w_b up: we_held moves only while clk_g is low
xwnand_pc  clk_w_b   clk_g     vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ reopens the latches between two writes: clk_w_b up 0.23 ns after clk_g falls at ss, not inside the low time at 0.64 um
xclk_wn    clk_w     clk_w_b   vss       vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ clk_w's 25 fF down 0.38 ns after clk_g falls at ss
xclk_wp    clk_w     clk_w_b   vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ hvt, closes sixteen latches, 25 fF
xdata0     clk_w clk_w_b din0 din_q0 vdd vss diem16_control_latch
xdata1     clk_w clk_w_b din1 din_q1 vdd vss diem16_control_latch
xdata2     clk_w clk_w_b din2 din_q2 vdd vss diem16_control_latch
xdata3     clk_w clk_w_b din3 din_q3 vdd vss diem16_control_latch
xdata4     clk_w clk_w_b din4 din_q4 vdd vss diem16_control_latch
xdata5     clk_w clk_w_b din5 din_q5 vdd vss diem16_control_latch
xdata6     clk_w clk_w_b din6 din_q6 vdd vss diem16_control_latch
xdata7     clk_w clk_w_b din7 din_q7 vdd vss diem16_control_latch
xdata8     clk_w clk_w_b din8 din_q8 vdd vss diem16_control_latch
xdata9     clk_w clk_w_b din9 din_q9 vdd vss diem16_control_latch
xdata10    clk_w clk_w_b din10 din_q10 vdd vss diem16_control_latch
xdata11    clk_w clk_w_b din11 din_q11 vdd vss diem16_control_latch
xdata12    clk_w clk_w_b din12 din_q12 vdd vss diem16_control_latch
xdata13    clk_w clk_w_b din13 din_q13 vdd vss diem16_control_latch
xdata14    clk_w clk_w_b din14 din_q14 vdd vss diem16_control_latch
xdata15    clk_w clk_w_b din15 din_q15 vdd vss diem16_control_latch

* -------------------------------------------------------------
* Access pulse
* -------------------------------------------------------------
* act = clk_g & !done ends by itself, so a clock parked high leaves
* no word line, write driver or amplifier on.
xact_pd    act_x     done      vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1 $ two in series charge act's 12 fF
xact_pc    act       clk_g_b   act_x     vdd  sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1  ps=1.55 $ as pd, next to act as the later input
xact_nd    act       done      vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ ends the pulse, on the write's word-line fall
xact_nc    act       clk_g_b   vss       vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ ends the pulse when clk falls first

* -------------------------------------------------------------
* Precharge
* -------------------------------------------------------------
* Off from the rising act until the word line is down, and in power-down,
* as in DIEM's control. buf_8 for the 48 precharge gates of sixteen
* columns.
xpre_close act wl_keep pd             vss vss vdd vdd wl_closed sky130_fd_sc_hd__a21oi_1
xpre_nand  wl_replica_b wl_closed     vss vss vdd vdd pre_raw   sky130_fd_sc_hd__nand2_1
xpre_buf   pre_raw                    vss vss vdd vdd pre_n     sky130_fd_sc_hd__buf_8

* -------------------------------------------------------------
* Word-line enable and write enable
* -------------------------------------------------------------
* In a read the word line is closed by tap_cut, which the chain raises a
* stage after tap_sae so that the word line is fully up first. A write
* keeps the word line until act ends. wen follows en_wl, not act, so it
* waits for we_q and din_q to settle.
xcut_nc    wl_keep   tap_cut   cut_x     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ cuts the read's word line
xcut_nr    cut_x     rd_q      vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ as nc
xcut_pc    wl_keep   tap_cut   vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xcut_pr    wl_keep   rd_q      vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* en_wl = wl_keep & act & tap_wl, tap_wl last and next to the output
xwl_nt     en_wl_b   tap_wl    wl_x      vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1  ps=1.55 $ three in series pull 7 fF down
xwl_na     wl_x      act       wl_y      vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.183 as=0.183 pd=1.55 ps=1.55 $ as nt
xwl_nk     wl_y      wl_keep   vss       vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1 $ as nt
xwl_pt     en_wl_b   tap_wl    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xwl_pa     en_wl_b   act       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ closes a write's word line, on in standby so not hvt
xwl_pk     en_wl_b   wl_keep   vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ closes a read's word line
xwl_n      en_wl     en_wl_b   vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ the decoder's enable inverter and clamps, 25 fF
xwl_p      en_wl     en_wl_b   vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ hvt, off in standby

* wen = en_wl & we_q
xwen_ne    wen_b     en_wl     wen_x     vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1  ps=1.55 $ two in series pull 8 fF down
xwen_nw    wen_x     we_q      vss       vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1 $ as ne
xwen_pe    wen_b     en_wl     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ends wen with en_wl, on in standby
xwen_pw    wen_b     we_q      vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xwen_n     wen       wen_b     vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ ends the write in sixteen drivers
xwen_p     wen       wen_b     vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ wen carries 40 fF, as buf_4

* -------------------------------------------------------------
* Sense enable
* -------------------------------------------------------------
xsae       tap_sae act rd_q sae vdd vss diem16_control_sae

* -------------------------------------------------------------
* Output latches
* -------------------------------------------------------------
* Open from done, which the chain raises after the amplifiers and the SR
* stage have resolved, until the chain resets on the falling clock. The SR
* stage does not move in that window, so dout moves at most once in a read
* and never shows the SR stage's power-up state.
xopen_nd   q_open_b  done      open_x    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.145 pd=2.58 ps=1.29 $ two in series
xopen_nr   open_x    rd_q      vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.145 as=0.29  pd=1.29 ps=2.58 $ as nd
xopen_pd   q_open_b  done      vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ closes the latches at the chain reset
xopen_pr   q_open_b  rd_q      vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xopen_n    q_open    q_open_b  vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ closes sixteen latches
xopen_p    q_open    q_open_b  vdd       vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ q_open carries 34 fF, opens the latches on the access path
xq0  sa0  q_open vss vss vdd vdd dout0   sky130_fd_sc_hd__dlxtp_1
xq1  sa1  q_open vss vss vdd vdd dout1   sky130_fd_sc_hd__dlxtp_1
xq2  sa2  q_open vss vss vdd vdd dout2   sky130_fd_sc_hd__dlxtp_1
xq3  sa3  q_open vss vss vdd vdd dout3   sky130_fd_sc_hd__dlxtp_1
xq4  sa4  q_open vss vss vdd vdd dout4   sky130_fd_sc_hd__dlxtp_1
xq5  sa5  q_open vss vss vdd vdd dout5   sky130_fd_sc_hd__dlxtp_1
xq6  sa6  q_open vss vss vdd vdd dout6   sky130_fd_sc_hd__dlxtp_1
xq7  sa7  q_open vss vss vdd vdd dout7   sky130_fd_sc_hd__dlxtp_1
xq8  sa8  q_open vss vss vdd vdd dout8   sky130_fd_sc_hd__dlxtp_1
xq9  sa9  q_open vss vss vdd vdd dout9   sky130_fd_sc_hd__dlxtp_1
xq10 sa10 q_open vss vss vdd vdd dout10  sky130_fd_sc_hd__dlxtp_1
xq11 sa11 q_open vss vss vdd vdd dout11  sky130_fd_sc_hd__dlxtp_1
xq12 sa12 q_open vss vss vdd vdd dout12  sky130_fd_sc_hd__dlxtp_1
xq13 sa13 q_open vss vss vdd vdd dout13  sky130_fd_sc_hd__dlxtp_1
xq14 sa14 q_open vss vss vdd vdd dout14  sky130_fd_sc_hd__dlxtp_1
xq15 sa15 q_open vss vss vdd vdd dout15  sky130_fd_sc_hd__dlxtp_1

* -------------------------------------------------------------
* Retention
* -------------------------------------------------------------
* sleep opens the array's header. It waits for act to fall and for the
* replica line to fall after the word line, so pd and ret rising inside
* an access leave the word line and the write on the full supply. Either
* pd or ret falling closes the header at once.
xidle     act wl_replica_b vss vss vdd vdd idle     sky130_fd_sc_hd__and2b_1
xsleep    pd ret idle      vss vss vdd vdd sleep    sky130_fd_sc_hd__and3_2

* -------------------------------------------------------------
* Wire estimates
* -------------------------------------------------------------
* Each net's planned length times the extracted capacitance per um of its
* layer (make wire-cap: li1 0.126, metal1 0.147 fF/um). clk_g, the address
* lines, din_q and the lines to the array carry their lines to the other
* blocks in diem16.spice. The group and those of the flop and latches go
* when the control is drawn, because LVS refuses ideal elements.
cw_gate_en     gate_en      vss   0.25f $ 2 um li1, gate to latch
cw_clk_b       clk_b        vss   0.25f $ 2 um li1, inverter to latch
cw_enable      enable       vss   1.76f $ 12 um metal1, to the NAND and four address latches
cw_gate_x      gate_x       vss   0.13f $ 1 um li1, inside the stack
cw_clk_g_b     clk_g_b      vss   3.68f $ 25 um metal1, past five registers and act
cw_clk_g       clk_g        vss   3.68f $ 25 um metal1, past five registers and the write gate
cw_we_held     we_held      vss   0.50f $ 4 um li1, we flop to write gate
cw_write_x     write_x      vss   0.13f $ 1 um li1, inside the stack
cw_clk_w_b     clk_w_b      vss   8.82f $ 60 um metal1, past sixteen latches
cw_clk_w       clk_w        vss   8.82f $ 60 um metal1, past sixteen latches
cw_rd_q        rd_q         vss   1.76f $ 12 um metal1, to three gates
cw_we_q        we_q         vss   0.38f $ 3 um li1, to the wen gate
cw_act_x       act_x        vss   0.13f $ 1 um li1, inside the stack
cw_act         act          vss   1.76f $ 12 um metal1, to four gates
cw_wl_closed   wl_closed    vss   0.25f $ 2 um li1, a21oi to NAND
cw_pre_raw     pre_raw      vss   0.25f $ 2 um li1, NAND to buf_8
cw_cut_x       cut_x        vss   0.13f $ 1 um li1, inside the stack
cw_wl_keep     wl_keep      vss   0.50f $ 4 um li1, to the en_wl gate and precharge
cw_wl_x        wl_x         vss   0.13f $ 1 um li1, inside the stack
cw_wl_y        wl_y         vss   0.13f $ 1 um li1, inside the stack
cw_en_wl_b     en_wl_b      vss   0.25f $ 2 um li1, NAND to inverter
cw_wen_x       wen_x        vss   0.13f $ 1 um li1, inside the stack
cw_wen_b       wen_b        vss   0.25f $ 2 um li1, NAND to inverter
cw_open_x      open_x       vss   0.13f $ 1 um li1, inside the stack
cw_q_open_b    q_open_b     vss   0.25f $ 2 um li1, NAND to inverter
cw_q_open      q_open       vss  10.88f $ 74 um metal1, past sixteen output latches
cw_idle        idle         vss   0.25f $ 2 um li1, to the sleep gate
.ends diem16_control
