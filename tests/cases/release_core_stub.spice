* stand-in for the canary core, the decoupler and the kit buffer in the release bench's tests
* set k reads failed while write is low and the rail is under vfk, or under vfk + kickk
* within about a microsecond of the fall of write; the test gives every vfk and kickk

.subckt rudlow_canary_core vref vrail write
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7
+ vdd vss
rlate write late 1meg
clate late vss 1p
bopen opened vss v = (v(late) > 0.5) * (v(write) < 0.5)
bstate0 vss state0 i = (v(write) < 0.9) * (v(vrail) < vf0 + kick0 * v(opened)) * 2e-6 * (1 - v(state0)) - (v(write) > 0.9) * 2e-5 * v(state0)
cstate0 state0 vss 1p
rstate0 state0 vss 1e12
bsense0 sense0 vss v = v(vrail) * v(state0)
bsenseb0 senseb0 vss v = v(vrail) * (1 - v(state0))
bstate1 vss state1 i = (v(write) < 0.9) * (v(vrail) < vf1 + kick1 * v(opened)) * 2e-6 * (1 - v(state1)) - (v(write) > 0.9) * 2e-5 * v(state1)
cstate1 state1 vss 1p
rstate1 state1 vss 1e12
bsense1 sense1 vss v = v(vrail) * v(state1)
bsenseb1 senseb1 vss v = v(vrail) * (1 - v(state1))
bstate2 vss state2 i = (v(write) < 0.9) * (v(vrail) < vf2 + kick2 * v(opened)) * 2e-6 * (1 - v(state2)) - (v(write) > 0.9) * 2e-5 * v(state2)
cstate2 state2 vss 1p
rstate2 state2 vss 1e12
bsense2 sense2 vss v = v(vrail) * v(state2)
bsenseb2 senseb2 vss v = v(vrail) * (1 - v(state2))
bstate3 vss state3 i = (v(write) < 0.9) * (v(vrail) < vf3 + kick3 * v(opened)) * 2e-6 * (1 - v(state3)) - (v(write) > 0.9) * 2e-5 * v(state3)
cstate3 state3 vss 1p
rstate3 state3 vss 1e12
bsense3 sense3 vss v = v(vrail) * v(state3)
bsenseb3 senseb3 vss v = v(vrail) * (1 - v(state3))
bstate4 vss state4 i = (v(write) < 0.9) * (v(vrail) < vf4 + kick4 * v(opened)) * 2e-6 * (1 - v(state4)) - (v(write) > 0.9) * 2e-5 * v(state4)
cstate4 state4 vss 1p
rstate4 state4 vss 1e12
bsense4 sense4 vss v = v(vrail) * v(state4)
bsenseb4 senseb4 vss v = v(vrail) * (1 - v(state4))
bstate5 vss state5 i = (v(write) < 0.9) * (v(vrail) < vf5 + kick5 * v(opened)) * 2e-6 * (1 - v(state5)) - (v(write) > 0.9) * 2e-5 * v(state5)
cstate5 state5 vss 1p
rstate5 state5 vss 1e12
bsense5 sense5 vss v = v(vrail) * v(state5)
bsenseb5 senseb5 vss v = v(vrail) * (1 - v(state5))
bstate6 vss state6 i = (v(write) < 0.9) * (v(vrail) < vf6 + kick6 * v(opened)) * 2e-6 * (1 - v(state6)) - (v(write) > 0.9) * 2e-5 * v(state6)
cstate6 state6 vss 1p
rstate6 state6 vss 1e12
bsense6 sense6 vss v = v(vrail) * v(state6)
bsenseb6 senseb6 vss v = v(vrail) * (1 - v(state6))
bstate7 vss state7 i = (v(write) < 0.9) * (v(vrail) < vf7 + kick7 * v(opened)) * 2e-6 * (1 - v(state7)) - (v(write) > 0.9) * 2e-5 * v(state7)
cstate7 state7 vss 1p
rstate7 state7 vss 1e12
bsense7 sense7 vss v = v(vrail) * v(state7)
bsenseb7 senseb7 vss v = v(vrail) * (1 - v(state7))
.ends rudlow_canary_core

.subckt rudlow_decoupler vrail vss
c1 vrail vss 20p
.ends rudlow_decoupler

.subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr x
bx x vgnd v = v(vpwr) * (v(a) > 0.5 * v(vpwr))
.ends sky130_fd_sc_hd__buf_1
