* rudlow shifter: differential cross-coupled level shifter, vrail logic to 1.8 V

.subckt rudlow_shifter in inb out vdd vss pbias vcas

* load current, the pbias mirror divided down 120 times
* an input gives about 1 nA at 0.30 V (ss, 0 C), so each load must stay near 0.2 nA there
xref_p  reference pbias     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_n  reference reference vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=9.98 ps=9.98
xdiv_n  limit     reference vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv_p  limit     limit     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12

* limited loads and cross-coupled pair
xload_a  top_a  limit  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_b  top_b  limit  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_a node_a node_b top_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_b node_b node_a top_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascodes, narrow to keep the switching nodes small; lvt so they pass 1 nA at vcas (ss, 0 C)
xcas_a node_a vcas drain_a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas_b node_b vcas drain_b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inputs; l=0.5 gives five times the current of l=0.15 at 0.3 V for three times the gate charge
xin_a drain_a in  vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_b drain_b inb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output, high when in is above inb
xout_p out node_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_n out node_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rudlow_shifter
