* rudlow canary cell: the bitcell's 6T behind a pfet header, stressed on both storage nodes

.subckt rudlow_canary vrail vctrl stress_n stress_p write sense senseb vdd vss

* write enable, inverted on vdd
xwrite_inv_p write_n write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_inv_n write_n write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header, and its bypass while writing
* w=2 puts the gates of eight sets 40 mV apart between about 90 and 420 mV
xheader cell vctrl   vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypass cell write_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bitcell 6T, sizes as rudlow_bitcell
xpu_q  q  qb cell cell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpu_qb qb q  cell cell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpd_q  q  qb vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
xpd_qb qb q  vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93

* pass gates idle with both bitlines at vrail, as in the array during hold
xpg_q  vrail vss q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpg_qb vrail vss qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* storage node wiring
cq  q  vss 0.15f
cqb qb vss 0.15f

* write to q at vrail, qb at ground
* each switch leaves its channel charge on its node when it opens, which pushes q up and qb down,
* toward the written state; an lvt pull-up so that q is written against the n-stress at 0.30 V
xwrite_q  q  write_n vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_qb qb write   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stress, mirrored from the core's matched pfet replicas
* long channels keep the mirror ratio at the storage nodes' drain voltages
xstress_n q  stress_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstress_p qb stress_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense inverters on vrail
* lvt pull-ups and pull-downs, because a plain pair needs tens of microseconds at 0.30 V, ss, 0 C.
* At 0.30 V an lvt pull-down with l=0.5 carries six times the current of l=0.15.
* Far under its failure voltage the n-stress alone lowers q, at about 12 mV/us at ss, 0 C, so the
* pull-up that drives the line across the bank to the set's nor is wide and short: it trips that
* line with q near half the rail instead of near 50 mV.
xsense_p  sense  q  vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsense_n  sense  q  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsenseb_p senseb qb vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsenseb_n senseb qb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear sense while writing; its own pull-down needs tens of microseconds at 0.30 V, ss, 0 C
xclear sense write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rudlow_canary
