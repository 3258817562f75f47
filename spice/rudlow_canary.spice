* rudlow canary cell: two bitcells' 6T in parallel behind a pfet header, stressed on both storage nodes

.subckt rudlow_canary vrail vctrl stress_n stress_p stress_h vref write sense senseb vdd vss

* write enable, inverted on vdd
xwrite_inv_p write_n write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_inv_n write_n write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header, and its bypass while writing
* the ladder holds the gate near ground, so the header drops only millivolts: a pfet drop that
* mattered would move the failure voltage against the skew that moves the array's tail
xheader cell vctrl   vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypass cell write_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bitcell 6T, each device as two bitcell-sized instances
* two instances draw two mismatch samples, so the spread is 1/sqrt(2) of a bitcell's, while a
* wider device would sit in another model bin and follow the skews less well than the array
xpu_q_a  q  qb cell cell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpu_q_b  q  qb cell cell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpu_qb_a qb q  cell cell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpu_qb_b qb q  cell cell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpd_q_a  q  qb vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
xpd_q_b  q  qb vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
xpd_qb_a qb q  vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
xpd_qb_b qb q  vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93

* pass gates idle with both bitlines at vrail, as in the array during hold
xpg_q_a  vrail vss q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpg_q_b  vrail vss q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpg_qb_a vrail vss qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpg_qb_b vrail vss qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* storage node wiring, the drawn cell's estimate beyond its device junctions
cq  q  vss 5f
cqb qb vss 5f

* write to q at vrail, qb at ground
* each switch leaves its channel charge on its node when it opens, which pushes q up and qb down,
* toward the written state
xwrite_q  q  write_n vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrite_qb qb write   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n-stress on the '1' node: copies of the pull-down at a fixed gate drive from the ladder, so
* their current follows the nfet corner and temperature as a tail cell's leaky pull-down does
xstress_n_a q stress_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xstress_n_b q stress_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* p-stress on the '0' node: copies of the pull-up, and hvt pfets of the same size, each at a
* fixed gate drive from the ladder, from vref. The current follows the pfet corner and
* temperature; the hvt share, whose kit corners move further than the plain pfet's, makes the
* failure voltage follow the tail at fs and ff as well as at tt and ss.
xstress_p_a qb stress_p psource vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstress_p_b qb stress_p psource vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstress_h_a qb stress_h psource vref sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstress_h_b qb stress_h psource vref sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p-stress cut-off: once the canary has flipped, q is low and the leakage of xrelease lifts cut
* to vdd within a millisecond, so xcut opens and a flipped canary neither draws stress current
* nor returns it into the rail through its header. While q holds high, or while writing, the
* stacked pull-downs hold cut at ground. The gate is a 1.8 V node, because a switch gated from
* the rail would choke the stress before the cell reached its trip point.
xcut psource cut vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_a cut q hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_b hold q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_a cut write reset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_b reset write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off, gate on vdd; its leakage outruns the stacks' at every corner
xrelease cut vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense inverters on vrail
* lvt pull-ups and pull-downs, because a plain pair needs tens of microseconds at 0.30 V, ss, 0 C.
* The pull-up drives about 28 fF of line across the bank to the set's nor, so it is wide, and
* l=0.35 carries more than l=0.5 there. The pull-down is short, because at 0.30 V an lvt nfet
* with l=0.15 carries a sixth of the current of l=0.5, which moves the trip point up q's fall.
* The inverter on qb is unread; it is kept small to leave qb's charge to the p-stress.
xsense_p  sense  q  vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsense_n  sense  q  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsenseb_p senseb qb vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsenseb_n senseb qb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear sense while writing; its own pull-down needs tens of microseconds at 0.30 V, ss, 0 C
xclear sense write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rudlow_canary
