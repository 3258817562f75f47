* rudlow detector: a canary set failing at the 0.30 V code, read by its shifter

.include ../spice/rudlow_canary_core.spice
.include ../spice/rudlow_shifter.spice
.include ../spice/rudlow_bias.spice
.include ../spice/rudlow_decoupler.spice

.param vdd=1.8 vref=1.2 rail=0

* tolerances as in the canary sweep, for storage nodes that carry picoamperes
.options klu reltol=1e-4 abstol=1e-15 chgtol=1e-16 trtol=2

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 1k

* rail held at the code-0 level of the corner's own reference, unless a corner sets rail, by a
* regulator-like source onto the decoupler: DAC tap 15 of 90 times the regulator's gain of 1.5
* is a quarter of vref
vrail rail_source 0 {rail > 0 ? rail : vref / 4}
rrail rail_source vrail 2k
xdecoupler vrail vss rudlow_decoupler

* shifter bias
xbias vdd vss nbias pbias vcas rudlow_bias

* canary write for one 30.5 us clock, through a kit buffer
vwrite write_source 0 pwl(0 {vdd} 30.5u {vdd} 30.505u 0)
rwrite write_source write_drive 1k
xwrite write_drive vss vss vdd vdd write sky130_fd_sc_hd__buf_1

* canary core and the eight shifters, each driving a kit buffer as at the top level
xcore vref vrail write
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7
+ vdd vss rudlow_canary_core
xshift0 sense0 senseb0 detect0 vdd vss pbias vcas rudlow_shifter
xshift1 sense1 senseb1 detect1 vdd vss pbias vcas rudlow_shifter
xshift2 sense2 senseb2 detect2 vdd vss pbias vcas rudlow_shifter
xshift3 sense3 senseb3 detect3 vdd vss pbias vcas rudlow_shifter
xshift4 sense4 senseb4 detect4 vdd vss pbias vcas rudlow_shifter
xshift5 sense5 senseb5 detect5 vdd vss pbias vcas rudlow_shifter
xshift6 sense6 senseb6 detect6 vdd vss pbias vcas rudlow_shifter
xshift7 sense7 senseb7 detect7 vdd vss pbias vcas rudlow_shifter
xbuf0 detect0 vss vss vdd vdd fail0 sky130_fd_sc_hd__buf_1
xbuf1 detect1 vss vss vdd vdd fail1 sky130_fd_sc_hd__buf_1
xbuf2 detect2 vss vss vdd vdd fail2 sky130_fd_sc_hd__buf_1
xbuf3 detect3 vss vss vdd vdd fail3 sky130_fd_sc_hd__buf_1
xbuf4 detect4 vss vss vdd vdd fail4 sky130_fd_sc_hd__buf_1
xbuf5 detect5 vss vss vdd vdd fail5 sky130_fd_sc_hd__buf_1
xbuf6 detect6 vss vss vdd vdd fail6 sky130_fd_sc_hd__buf_1
xbuf7 detect7 vss vss vdd vdd fail7 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save time v(vdd) v(vrail) v(detect0) v(sense0) v(senseb0) v(xshift0.node_a)
+ v(xcore.xcanary0_0.q) v(xcore.xcanary0_0.qb)
* 70 us after the write, for the crossings where only a weak n-stress lowers q
tran 0.05u 100u 0 0.2u

* set 0, canary 0: its flip is q falling through half the rail after the write ends, because
* well under its failure voltage q falls as soon as the write ends and qb rises only microseconds
* later, so q crossing qb would start the clock late
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
let start_switch = 0.9 * supply
let rail_half = v(vrail)[length(time) - 1] / 2
meas tran flip when v(xcore.xcanary0_0.q)=$&rail_half fall=1 td=30.5u
meas tran resolve when v(detect0)=$&half rise=1 td=30.5u
let resolve_us = (resolve - flip) * 1e6

* kick: the largest move of q up or qb down, against the flip,
* from the shifter's switching node leaving vdd until 1 us after the output crosses
meas tran switch_start when v(xshift0.node_a)=$&start_switch fall=1 td=30.5u
let window_end = resolve + 1u
meas tran q_start find v(xcore.xcanary0_0.q) at=$&switch_start
meas tran qb_start find v(xcore.xcanary0_0.qb) at=$&switch_start
meas tran q_high max v(xcore.xcanary0_0.q) from=$&switch_start to=$&window_end
meas tran qb_low min v(xcore.xcanary0_0.qb) from=$&switch_start to=$&window_end
let kick_q = q_high - q_start
let kick_qb = qb_start - qb_low
let kick_mv = 0
if kick_q gt 0
  let kick_mv = 1000 * kick_q
end
if kick_qb gt kick_q
  if kick_qb gt 0
    let kick_mv = 1000 * kick_qb
  end
end

echo "resolve_us = $&resolve_us"
echo "kick_mv = $&kick_mv"
.endc

.end
