rudlow_ctrl search through d_cosim with a comparator plant

* clock, reset and sleep through source impedance
vclk clk_src 0 pulse(0 1.8 0 20n 20n 15.2388u 30.517578u)
rclk clk_src clk 10k
cclk clk 0 1p
vrst rst_src 0 pwl(0 0 40u 0 40.02u 1.8)
rrst rst_src rst_n 10k
crst rst_n 0 1p
vsleep sleep_src 0 pwl(0 0 150u 0 150.02u 1.8)
rsleep sleep_src sleep 10k
csleep sleep 0 1p

* threshold 4, start_code 16
vhigh high 0 1.8
vlow low 0 0

* plant: rail from the code, set k fails below 0.45 V + 20 mV k
brail rail_ideal 0 v = v(bypass) > 0.9 ? 1.8 : 0.30 + 0.02 * v(code_value)
rrail rail_ideal rail 30k
crail rail 0 100p
bcode code_value 0 v = (v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4)) / 1.8
bfail0 fs0 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.45) / 2m))
bfail1 fs1 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.47) / 2m))
bfail2 fs2 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.49) / 2m))
bfail3 fs3 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.51) / 2m))
bfail4 fs4 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.53) / 2m))
bfail5 fs5 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.55) / 2m))
bfail6 fs6 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.57) / 2m))
bfail7 fs7 0 v = v(canary_write) > 0.9 ? 0 : 0.9 * (1 - tanh((v(rail) - 0.59) / 2m))
rf0 fs0 f0 100k
rf1 fs1 f1 100k
rf2 fs2 f2 100k
rf3 fs3 f3 100k
rf4 fs4 f4 100k
rf5 fs5 f5 100k
rf6 fs6 f6 100k
rf7 fs7 f7 100k
cf0 f0 0 20p
cf1 f1 0 20p
cf2 f2 0 20p
cf3 f3 0 20p
cf4 f4 0 20p
cf5 f5 0 20p
cf6 f6 0 20p
cf7 f7 0 20p

* controller
ain [clk rst_n sleep high low low high low low low low f7 f6 f5 f4 f3 f2 f1 f0]
+ [d_clk d_rst_n d_sleep d_t2 d_t1 d_t0 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] to_logic
actrl [d_clk d_rst_n d_sleep d_t2 d_t1 d_t0 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_bypass d_canary_write d_settled d_floor d_ceiling] ctrl
aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_bypass d_canary_write d_settled d_floor d_ceiling]
+ [c4 c3 c2 c1 c0 bypass canary_write settled floor ceiling] to_analog
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=20n t_fall=20n)
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/rudlow_ctrl.vvp"] delay=1n

.control
set num_threads=1
option noinit
* steps of at most 1 us, the controller image's tick
tran 0.5u 2.8m 0 1u
meas tran code_low min v(code_value) from=200u to=2.8m
meas tran code_end find v(code_value) at=2.78m
meas tran settled_end find v(settled) at=2.78m
meas tran bypass_end find v(bypass) at=2.78m
meas tran floor_end find v(floor) at=2.78m
meas tran ceiling_end find v(ceiling) at=2.78m
meas tran rail_end find v(rail) at=2.78m
let ok = abs(code_end - 12) lt 0.1 & abs(code_low - 11) lt 0.1 & settled_end gt 0.9
let ok = ok & bypass_end lt 0.9 & floor_end lt 0.9 & ceiling_end lt 0.9

* code once a cycle, starting 3.5 cycles after sleep rises
linearize v(code_value)
let period = 30.517578u
set walk = ""
let sample = 0
while sample lt 48
  let index = floor((150u + (3.5 + sample) * period) / 0.5u)
  let code_at = floor(v(code_value)[index] + 0.5)
  set walk = "$walk $&code_at"
  let sample = sample + 1
end
echo "code walk:$walk"

setplot tran1
if ok
  echo "ctrl_cosim: PASS parked at code $&code_end, lowest code $&code_low, rail $&rail_end V"
else
  echo "ctrl_cosim: FAIL parked at code $&code_end, lowest code $&code_low, settled $&settled_end"
  quit 1
end
.endc

.end
