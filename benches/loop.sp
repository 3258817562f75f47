* rudlow whole loop, 16x16 array and 32 kb load, checkerboard and inverse

.include ../spice/rudlow_top.spice
.include ../spice/rudlow_array.spice
.include ../spice/rudlow_column.spice
.include ../spice/rudlow_wordline.spice
.include array_load.spice
.include array_power_up.spice

.param vdd=1.8 vref=1.2 pattern=0

* a storage node holds about a femtocoulomb, so the default charge tolerance let one long
* step carry every idle cell of the array into its other state; chgtol at that charge keeps
* such steps out, and a tighter one only shortens the steps on every access edge
.options klu chgtol=1e-15

* supplies and reference, ramped up once the bypass is on
* the run starts from the array's .ic state instead of an operating point, which with the
* controller image took up to 14 minutes to converge; the image's first output comes a tick
* after time zero, and the cells hold their .ic state only if the rail follows vdd up
vdd vdd 0 pwl(0 0 1.5u 0 2.5u {vdd})
vdd_test vdd_test 0 pwl(0 0 1.5u 0 2.5u {vdd})
vref vref_source 0 pwl(0 0 1.5u 0 2.5u {vref})
rref vref_source vref 1k
vss vss 0 0

* the IP
xtop vdd vss vref vrail
+ code0 code1 code2 code3 code4 bypass canary_write
+ fail0 fail1 fail2 fail3 fail4 fail5 fail6 fail7 rudlow_top

* array side of the rail, measured apart from the IP
varray vrail vrail_array 0
xarray
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ vrail_array vss rudlow_array
xload vrail_array vss rudlow_array_load

* test periphery on its own supply
xcolumn0 bl0 blb0 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout0 rudlow_column
xcolumn1 bl1 blb1 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout1 rudlow_column
xcolumn2 bl2 blb2 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout2 rudlow_column
xcolumn3 bl3 blb3 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout3 rudlow_column
xcolumn4 bl4 blb4 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout4 rudlow_column
xcolumn5 bl5 blb5 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout5 rudlow_column
xcolumn6 bl6 blb6 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout6 rudlow_column
xcolumn7 bl7 blb7 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout7 rudlow_column
xcolumn8 bl8 blb8 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout8 rudlow_column
xcolumn9 bl9 blb9 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout9 rudlow_column
xcolumn10 bl10 blb10 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout10 rudlow_column
xcolumn11 bl11 blb11 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout11 rudlow_column
xcolumn12 bl12 blb12 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout12 rudlow_column
xcolumn13 bl13 blb13 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout13 rudlow_column
xcolumn14 bl14 blb14 vrail_array vdd_test vss precharge_n write_enable data_even sense_enable dout14 rudlow_column
xcolumn15 bl15 blb15 vrail_array vdd_test vss precharge_n write_enable data_odd sense_enable dout15 rudlow_column
xword0 wl_in0 wl0 vdd_test vss rudlow_wordline
xword1 wl_in1 wl1 vdd_test vss rudlow_wordline
xword2 wl_in2 wl2 vdd_test vss rudlow_wordline
xword3 wl_in3 wl3 vdd_test vss rudlow_wordline
xword4 wl_in4 wl4 vdd_test vss rudlow_wordline
xword5 wl_in5 wl5 vdd_test vss rudlow_wordline
xword6 wl_in6 wl6 vdd_test vss rudlow_wordline
xword7 wl_in7 wl7 vdd_test vss rudlow_wordline
xword8 wl_in8 wl8 vdd_test vss rudlow_wordline
xword9 wl_in9 wl9 vdd_test vss rudlow_wordline
xword10 wl_in10 wl10 vdd_test vss rudlow_wordline
xword11 wl_in11 wl11 vdd_test vss rudlow_wordline
xword12 wl_in12 wl12 vdd_test vss rudlow_wordline
xword13 wl_in13 wl13 vdd_test vss rudlow_wordline
xword14 wl_in14 wl14 vdd_test vss rudlow_wordline
xword15 wl_in15 wl15 vdd_test vss rudlow_wordline

* controller RTL, its sleep clock and the test sequencer in one Icarus image
* pattern 0 is the checkerboard, 1 its inverse
vpattern pattern_level 0 {pattern*vdd}

ain [pattern_level fail7 fail6 fail5 fail4 fail3 fail2 fail1 fail0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [pattern_d fail_d7 fail_d6 fail_d5 fail_d4 fail_d3 fail_d2 fail_d1 fail_d0 dout_d15 dout_d14 dout_d13 dout_d12 dout_d11 dout_d10 dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0] to_logic
alogic [pattern_d fail_d7 fail_d6 fail_d5 fail_d4 fail_d3 fail_d2 fail_d1 fail_d0 dout_d15 dout_d14 dout_d13 dout_d12 dout_d11 dout_d10 dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0]
+ [code_d4 code_d3 code_d2 code_d1 code_d0 bypass_d write_d strobe_d read_mode_d window_d done_d decided_d
+ data_odd_d data_even_d wl_d15 wl_d14 wl_d13 wl_d12 wl_d11 wl_d10 wl_d9 wl_d8 wl_d7 wl_d6 wl_d5 wl_d4 wl_d3 wl_d2 wl_d1 wl_d0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/loop_cosim.vvp"]

* access edges from native XSPICE gates, which ngspice takes back itself on a rejected step
* each strobe from the image is one access, and every edge costs its time points, so edges
* that a real access can share are given together. A write turns precharge off, write_enable
* and the selected wordlines on at once, drops the wordlines at 40 ns and gives the bitlines
* back to precharge at 50 ns. A read turns precharge off and one wordline on at once, drops
* the wordline and fires the sense latch at 20 ns and precharges again at 30 ns. The latch
* holds its answer until the next access starts, so the strobe's fall moves nothing analog.
astrobe_10 strobe_d strobe_10 late_10n
astrobe_20 strobe_d strobe_20 late_20n
astrobe_30 strobe_d strobe_30 late_30n
astrobe_40 strobe_d strobe_40 late_40n
astrobe_50 strobe_d strobe_50 late_50n
ainv_10 strobe_10 strobe_10_n gate_inv
ainv_20 strobe_20 strobe_20_n gate_inv
ainv_30 strobe_30 strobe_30_n gate_inv
ainv_40 strobe_40 strobe_40_n gate_inv
ainv_50 strobe_50 strobe_50_n gate_inv
awrite_mode read_mode_d write_mode gate_inv
awrite_enable [strobe_d strobe_50_n write_mode] write_enable_d gate_and
awrite_pulse [strobe_d strobe_40_n write_mode] write_pulse gate_and
aread_pulse [strobe_d strobe_20_n read_mode_d] read_pulse gate_and
aread_precharge [strobe_d strobe_30_n read_mode_d] read_precharge gate_and
aprecharge_off [write_enable_d read_precharge] precharge_d gate_or
aenable [write_pulse read_pulse] wl_enable gate_or
awl0 [wl_d0 wl_enable] wl_g0 gate_and
awl1 [wl_d1 wl_enable] wl_g1 gate_and
awl2 [wl_d2 wl_enable] wl_g2 gate_and
awl3 [wl_d3 wl_enable] wl_g3 gate_and
awl4 [wl_d4 wl_enable] wl_g4 gate_and
awl5 [wl_d5 wl_enable] wl_g5 gate_and
awl6 [wl_d6 wl_enable] wl_g6 gate_and
awl7 [wl_d7 wl_enable] wl_g7 gate_and
awl8 [wl_d8 wl_enable] wl_g8 gate_and
awl9 [wl_d9 wl_enable] wl_g9 gate_and
awl10 [wl_d10 wl_enable] wl_g10 gate_and
awl11 [wl_d11 wl_enable] wl_g11 gate_and
awl12 [wl_d12 wl_enable] wl_g12 gate_and
awl13 [wl_d13 wl_enable] wl_g13 gate_and
awl14 [wl_d14 wl_enable] wl_g14 gate_and
awl15 [wl_d15 wl_enable] wl_g15 gate_and
aaccess_start [strobe_d strobe_10_n] access_start gate_and
asense read_mode_d strobe_20 NULL access_start sense_enable_d sense_enable_n_d sense_flop
.model sense_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model late_10n d_buffer(rise_delay=10n fall_delay=1p)
.model late_20n d_buffer(rise_delay=20n fall_delay=1p)
.model late_30n d_buffer(rise_delay=30n fall_delay=1p)
.model late_40n d_buffer(rise_delay=40n fall_delay=1p)
.model late_50n d_buffer(rise_delay=50n fall_delay=1p)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)

aout [code_d4 code_d3 code_d2 code_d1 code_d0 bypass_d write_d precharge_d write_enable_d sense_enable_d window_d done_d decided_d
+ data_odd_d data_even_d wl_g15 wl_g14 wl_g13 wl_g12 wl_g11 wl_g10 wl_g9 wl_g8 wl_g7 wl_g6 wl_g5 wl_g4 wl_g3 wl_g2 wl_g1 wl_g0]
+ [code_drive4 code_drive3 code_drive2 code_drive1 code_drive0 bypass_drive write_drive precharge_drive write_enable_drive sense_enable_drive window done decided
+ data_odd_drive data_even_drive wl_drive15 wl_drive14 wl_drive13 wl_drive12 wl_drive11 wl_drive10 wl_drive9 wl_drive8 wl_drive7 wl_drive6 wl_drive5 wl_drive4 wl_drive3 wl_drive2 wl_drive1 wl_drive0] to_analog

* controller outputs into the IP
rcode0 code_drive0 code0 1k
rcode1 code_drive1 code1 1k
rcode2 code_drive2 code2 1k
rcode3 code_drive3 code3 1k
rcode4 code_drive4 code4 1k
rbypass bypass_drive bypass 1k
rwrite write_drive canary_write 1k

* sequencer outputs into the test periphery
rprecharge precharge_drive precharge_n 1k
rwrite_enable write_enable_drive write_enable 1k
rsense_enable sense_enable_drive sense_enable 1k
rwindow window 0 1meg
rdone done 0 1meg
rdecided decided 0 1meg
rdata_even data_even_drive data_even 1k
rdata_odd data_odd_drive data_odd 1k
rwl0 wl_drive0 wl_in0 1k
rwl1 wl_drive1 wl_in1 1k
rwl2 wl_drive2 wl_in2 1k
rwl3 wl_drive3 wl_in3 1k
rwl4 wl_drive4 wl_in4 1k
rwl5 wl_drive5 wl_in5 1k
rwl6 wl_drive6 wl_in6 1k
rwl7 wl_drive7 wl_in7 1k
rwl8 wl_drive8 wl_in8 1k
rwl9 wl_drive9 wl_in9 1k
rwl10 wl_drive10 wl_in10 1k
rwl11 wl_drive11 wl_in11 1k
rwl12 wl_drive12 wl_in12 1k
rwl13 wl_drive13 wl_in13 1k
rwl14 wl_drive14 wl_in14 1k
rwl15 wl_drive15 wl_in15 1k

.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.control
set num_threads=1
save v(vrail) v(window) v(done) v(precharge_n) v(bypass) v(canary_write) v(code0) v(decided) i(vdd) i(vref) i(varray)
stop when v(done) > 0.9

* steps of at most half the Icarus image's 1 us tick, so that a rejected step never takes
* d_cosim's time back. With 1 us steps a single step in mid-search carried half the array and
* a canary set into their other state in some runs.
tran 0.1u 7m 0 0.5u uic
rusage all

* a failed measurement keeps the value it had, so each starts from one that no measurement gives
let unmeasured = 1e30
let write_rail_even = unmeasured
let write_rail_odd = unmeasured
let entry_start = unmeasured
let release = unmeasured
let walk_start = unmeasured
let decision = unmeasured
let entry_low = unmeasured
let release_rail = unmeasured
let release_low = unmeasured
let release_dip = unmeasured
let window_open = unmeasured
let window_close = unmeasured
let rail = unmeasured
let supply = unmeasured
let reference = unmeasured
let array = unmeasured

* the rail as each of the two writes starts, after the power-up ramp
meas tran write_rail_even find v(vrail) when v(precharge_n)=0.9 rise=1 td=10u
meas tran write_rail_odd find v(vrail) when v(precharge_n)=0.9 rise=2 td=10u

* entry: the bypass opens, the canaries are released, the code leaves 31 and the first paced
* decision is taken. Between the last two the walk takes the rail down to the lookout's failure,
* so the undershoot that a release must wait for is the low before the code moves.
meas tran entry_start when v(bypass)=0.9 fall=1 td=10u
meas tran release when v(canary_write)=0.9 fall=1 td=$&entry_start
meas tran walk_start when v(code0)=0.9 fall=1 td=$&release
meas tran decision when v(decided)=0.9 rise=1 td=$&release
meas tran entry_low min v(vrail) from=$&entry_start to=$&release
meas tran release_rail find v(vrail) at=$&release
meas tran release_dip min v(vrail) from=$&release to=$&walk_start
meas tran release_low min v(vrail) from=$&release to=$&decision

* the hold
meas tran window_open when v(window)=0.9 rise=1
meas tran window_close when v(window)=0.9 fall=1
meas tran rail avg v(vrail) from=$&window_open to=$&window_close
meas tran supply avg i(vdd) from=$&window_open to=$&window_close
meas tran reference avg i(vref) from=$&window_open to=$&window_close
meas tran array avg i(varray) from=$&window_open to=$&window_close

let missing = 0
foreach name write_rail_even write_rail_odd entry_start release walk_start decision entry_low release_rail release_dip release_low window_open window_close rail supply reference array
  if $name >= 1e29
    echo "error: measurement $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

let rail_mv = rail*1000
let istandby_ua = (-supply - reference - array)*1e6
let iarray_ua = array*1e6
let write_rail_mv = (write_rail_even lt write_rail_odd ? write_rail_even : write_rail_odd)*1000
let entry_low_mv = entry_low*1000
let release_us = release*1e6
let release_rail_mv = release_rail*1000
let release_dip_mv = release_dip*1000
let release_low_mv = release_low*1000
print rail_mv istandby_ua iarray_ua write_rail_mv entry_low_mv release_us release_rail_mv release_dip_mv release_low_mv
.endc

.end
