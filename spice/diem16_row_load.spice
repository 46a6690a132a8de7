* =============================================================
* diem16_row_load.spice  word-line load that the read slice leaves out
* =============================================================
* The read slice keeps column 0 of the array. On each word line this
* stands for the other fifteen cells and the line's drawn wire. In every
* cell one access device sees its storage node low and turns on with the
* word line, and the other sees both terminals high and stays off.
.subckt diem16_row_load wl vdd vss

* fifteen access devices that turn on
* Source and drain sit on vss, so the channel forms under the whole gate
* with no current. The cells' own devices conduct from the bitline, which
* keeps part of the channel in saturation, so this load reads slightly
* high. Areas and perimeters are the sum of fifteen drains.
xon  vss wl vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3

* fifteen access devices that stay off, both terminals at vdd
xoff vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3

* word-line wire of the drawn 16 x 16 array, extracted (15.6 fF on wl0)
cwire wl vss 15.6f
.ends diem16_row_load
