* rudlow test column: precharge, write driver and latch sense amplifier

.subckt rudlow_column bl blb vrail vdd vss precharge_n write_enable data sense_enable dout

* precharge and equalise to the rail
* bodies on vrail, so the devices stay off-biased when the rail sits below vdd in standby
xpre_bl  bl  precharge_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpre_blb blb precharge_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xeq      bl  precharge_n blb   vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* data inversion
xdata_p data_n data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdata_n data_n data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* write driver, 2 um stacks pull a bitline through the cell's 0.42 um pass gate
xwr_bl_en  bl   write_enable wr_bl  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.29
xwr_bl_d   wr_bl data_n      vss    vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=0.29 ps=4.58
xwr_blb_en blb  write_enable wr_blb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.29
xwr_blb_d  wr_blb data       vss    vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=0.29 ps=4.58

* the other bitline is driven to the rail, not left floating from precharge
* a write takes eight rows at once, and the cells that still hold the old data would
* otherwise discharge the floating bitline and write themselves back (fs_hot)
xwe_p write_enable_n write_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_n write_enable_n write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwr_bl_up_en  up_bl  write_enable_n vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.29
xwr_bl_up_d   bl     data_n         up_bl vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=0.29 ps=4.58
xwr_blb_up_en up_blb write_enable_n vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.29
xwr_blb_up_d  blb    data           up_blb vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=0.29 ps=4.58

* isolation gate, low only between precharge and sense
* the latch's pull-ups must never reach the bitlines while they are precharged to the rail,
* or they hold a standby rail near vdd less a threshold
xsen_p sense_enable_n sense_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsen_n sense_enable_n sense_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiso_gate_pa iso_gate precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiso_gate_pb iso_gate sense_enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiso_gate_na iso_gate precharge_n iso_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.29
xiso_gate_nb iso_stack sense_enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.29 ps=1.42

* isolation, so the latch nodes follow the bitlines while they develop
xiso_bl  sa  iso_gate bl  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiso_blb sab iso_gate blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch
xla_p  sa  sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xla_pb sab sa  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xla_n  sa  sab tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla_nb sab sa  tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail  tail sense_enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, high when the cell holds q high
xout_p dout sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xout_n dout sab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matching load on sa
xmatch_p sa_load sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmatch_n sa_load sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch and output wiring
csa  sa  vss 1f
csab sab vss 1f
cout dout vss 2f

.ends rudlow_column
