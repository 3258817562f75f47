* rudlow canary core: ladder, stress reference, eight canary sets of four

.include rudlow_canary.spice
.include rudlow_ladder.spice

.subckt rudlow_canary_core vref vrail write
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7
+ vdd vss

* ladder
xladder vref vss vctrl0 vctrl1 vctrl2 vctrl3 vctrl4 vctrl5 vctrl6 vctrl7 tap_n tap_p rudlow_ladder

* stress reference
* each replica is the cell's pull-up at a fixed gate drive from vref, so both stress currents
* follow the pfet corner and temperature, and the ladder itself carries no load
xreplica_n bias_n tap_n vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_p mirror tap_p vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_mirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmirror bias_p mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias decoupling
* holds the stress gates while many storage nodes swing at once during a write or a flip
xcap_n bias_n vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcap_p vdd bias_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* sets: the four canaries' sense outputs meet in a nor that drives senseb, and an inverter
* drives sense, all on vrail. The devices are wide and lvt, because these stages charge the
* shifter inputs from a 0.30 V rail within a few microseconds at ss, 0 C, where an lvt nfet
* conducts a tenth of an lvt pfet of the same size. The inverter's pull-down is wider than its
* short pull-up, because at fs and 70 C an lvt pfet with no gate drive leaks more than an lvt
* nfet of the same size conducts at 0.30 V.

* set 0
xcanary0_0 vrail vctrl0 bias_n bias_p write failed0_0 held0_0 vdd vss rudlow_canary
xcanary0_1 vrail vctrl0 bias_n bias_p write failed0_1 held0_1 vdd vss rudlow_canary
xcanary0_2 vrail vctrl0 bias_n bias_p write failed0_2 held0_2 vdd vss rudlow_canary
xcanary0_3 vrail vctrl0 bias_n bias_p write failed0_3 held0_3 vdd vss rudlow_canary
* any failed canary pulls senseb0 low
xnor0_n0 senseb0 failed0_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor0_n1 senseb0 failed0_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor0_n2 senseb0 failed0_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor0_n3 senseb0 failed0_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor0_p0 stack0_0 failed0_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor0_p1 stack0_1 failed0_1 stack0_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor0_p2 stack0_2 failed0_2 stack0_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor0_p3 senseb0 failed0_3 stack0_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_p sense0 senseb0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv0_n sense0 senseb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set 1
xcanary1_0 vrail vctrl1 bias_n bias_p write failed1_0 held1_0 vdd vss rudlow_canary
xcanary1_1 vrail vctrl1 bias_n bias_p write failed1_1 held1_1 vdd vss rudlow_canary
xcanary1_2 vrail vctrl1 bias_n bias_p write failed1_2 held1_2 vdd vss rudlow_canary
xcanary1_3 vrail vctrl1 bias_n bias_p write failed1_3 held1_3 vdd vss rudlow_canary
* any failed canary pulls senseb1 low
xnor1_n0 senseb1 failed1_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor1_n1 senseb1 failed1_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor1_n2 senseb1 failed1_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor1_n3 senseb1 failed1_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor1_p0 stack1_0 failed1_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_p1 stack1_1 failed1_1 stack1_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_p2 stack1_2 failed1_2 stack1_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_p3 senseb1 failed1_3 stack1_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p sense1 senseb1 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv1_n sense1 senseb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set 2
xcanary2_0 vrail vctrl2 bias_n bias_p write failed2_0 held2_0 vdd vss rudlow_canary
xcanary2_1 vrail vctrl2 bias_n bias_p write failed2_1 held2_1 vdd vss rudlow_canary
xcanary2_2 vrail vctrl2 bias_n bias_p write failed2_2 held2_2 vdd vss rudlow_canary
xcanary2_3 vrail vctrl2 bias_n bias_p write failed2_3 held2_3 vdd vss rudlow_canary
* any failed canary pulls senseb2 low
xnor2_n0 senseb2 failed2_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor2_n1 senseb2 failed2_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor2_n2 senseb2 failed2_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor2_n3 senseb2 failed2_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor2_p0 stack2_0 failed2_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_p1 stack2_1 failed2_1 stack2_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_p2 stack2_2 failed2_2 stack2_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_p3 senseb2 failed2_3 stack2_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p sense2 senseb2 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv2_n sense2 senseb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set 3
xcanary3_0 vrail vctrl3 bias_n bias_p write failed3_0 held3_0 vdd vss rudlow_canary
xcanary3_1 vrail vctrl3 bias_n bias_p write failed3_1 held3_1 vdd vss rudlow_canary
xcanary3_2 vrail vctrl3 bias_n bias_p write failed3_2 held3_2 vdd vss rudlow_canary
xcanary3_3 vrail vctrl3 bias_n bias_p write failed3_3 held3_3 vdd vss rudlow_canary
* any failed canary pulls senseb3 low
xnor3_n0 senseb3 failed3_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor3_n1 senseb3 failed3_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor3_n2 senseb3 failed3_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor3_n3 senseb3 failed3_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor3_p0 stack3_0 failed3_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor3_p1 stack3_1 failed3_1 stack3_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor3_p2 stack3_2 failed3_2 stack3_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor3_p3 senseb3 failed3_3 stack3_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p sense3 senseb3 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv3_n sense3 senseb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set 4
xcanary4_0 vrail vctrl4 bias_n bias_p write failed4_0 held4_0 vdd vss rudlow_canary
xcanary4_1 vrail vctrl4 bias_n bias_p write failed4_1 held4_1 vdd vss rudlow_canary
xcanary4_2 vrail vctrl4 bias_n bias_p write failed4_2 held4_2 vdd vss rudlow_canary
xcanary4_3 vrail vctrl4 bias_n bias_p write failed4_3 held4_3 vdd vss rudlow_canary
* any failed canary pulls senseb4 low
xnor4_n0 senseb4 failed4_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor4_n1 senseb4 failed4_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor4_n2 senseb4 failed4_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor4_n3 senseb4 failed4_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor4_p0 stack4_0 failed4_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor4_p1 stack4_1 failed4_1 stack4_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor4_p2 stack4_2 failed4_2 stack4_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor4_p3 senseb4 failed4_3 stack4_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p sense4 senseb4 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv4_n sense4 senseb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set 5
xcanary5_0 vrail vctrl5 bias_n bias_p write failed5_0 held5_0 vdd vss rudlow_canary
xcanary5_1 vrail vctrl5 bias_n bias_p write failed5_1 held5_1 vdd vss rudlow_canary
xcanary5_2 vrail vctrl5 bias_n bias_p write failed5_2 held5_2 vdd vss rudlow_canary
xcanary5_3 vrail vctrl5 bias_n bias_p write failed5_3 held5_3 vdd vss rudlow_canary
* any failed canary pulls senseb5 low
xnor5_n0 senseb5 failed5_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor5_n1 senseb5 failed5_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor5_n2 senseb5 failed5_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor5_n3 senseb5 failed5_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor5_p0 stack5_0 failed5_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor5_p1 stack5_1 failed5_1 stack5_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor5_p2 stack5_2 failed5_2 stack5_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor5_p3 senseb5 failed5_3 stack5_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5_p sense5 senseb5 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv5_n sense5 senseb5 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set 6
xcanary6_0 vrail vctrl6 bias_n bias_p write failed6_0 held6_0 vdd vss rudlow_canary
xcanary6_1 vrail vctrl6 bias_n bias_p write failed6_1 held6_1 vdd vss rudlow_canary
xcanary6_2 vrail vctrl6 bias_n bias_p write failed6_2 held6_2 vdd vss rudlow_canary
xcanary6_3 vrail vctrl6 bias_n bias_p write failed6_3 held6_3 vdd vss rudlow_canary
* any failed canary pulls senseb6 low
xnor6_n0 senseb6 failed6_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor6_n1 senseb6 failed6_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor6_n2 senseb6 failed6_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor6_n3 senseb6 failed6_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor6_p0 stack6_0 failed6_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor6_p1 stack6_1 failed6_1 stack6_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor6_p2 stack6_2 failed6_2 stack6_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor6_p3 senseb6 failed6_3 stack6_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv6_p sense6 senseb6 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv6_n sense6 senseb6 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set 7
xcanary7_0 vrail vctrl7 bias_n bias_p write failed7_0 held7_0 vdd vss rudlow_canary
xcanary7_1 vrail vctrl7 bias_n bias_p write failed7_1 held7_1 vdd vss rudlow_canary
xcanary7_2 vrail vctrl7 bias_n bias_p write failed7_2 held7_2 vdd vss rudlow_canary
xcanary7_3 vrail vctrl7 bias_n bias_p write failed7_3 held7_3 vdd vss rudlow_canary
* any failed canary pulls senseb7 low
xnor7_n0 senseb7 failed7_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor7_n1 senseb7 failed7_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor7_n2 senseb7 failed7_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor7_n3 senseb7 failed7_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor7_p0 stack7_0 failed7_0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor7_p1 stack7_1 failed7_1 stack7_0 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor7_p2 stack7_2 failed7_2 stack7_1 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor7_p3 senseb7 failed7_3 stack7_2 vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv7_p sense7 senseb7 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv7_n sense7 senseb7 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads: write across the bank, set outputs to the shifters
cwire_write write vss 20f
cwire_sense0 sense0 vss 2f
cwire_senseb0 senseb0 vss 2f
cwire_sense1 sense1 vss 2f
cwire_senseb1 senseb1 vss 2f
cwire_sense2 sense2 vss 2f
cwire_senseb2 senseb2 vss 2f
cwire_sense3 sense3 vss 2f
cwire_senseb3 senseb3 vss 2f
cwire_sense4 sense4 vss 2f
cwire_senseb4 senseb4 vss 2f
cwire_sense5 sense5 vss 2f
cwire_senseb5 senseb5 vss 2f
cwire_sense6 sense6 vss 2f
cwire_senseb6 senseb6 vss 2f
cwire_sense7 sense7 vss 2f
cwire_senseb7 senseb7 vss 2f

.ends rudlow_canary_core
