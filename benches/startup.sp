* rudlow bias reference start-up on a 10 us supply ramp

.include ../spice/rudlow_bias.spice
.include ../spice/rudlow_dac.spice
.include ../spice/rudlow_ota.spice
.include ../spice/rudlow_pass.spice
.include ../spice/rudlow_decoupler.spice
.include ../spice/rudlow_shifter.spice
.include array_load.spice

* supply ramp, reference present throughout
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref_source 0 {vref}
rref vref_source vref 1k

* each stage that the references bias draws its supply through its own 0 V source, so that
* every branch current they set is read directly
vsense_bias vdd vdd_bias 0
vsense_ota vdd vdd_ota 0
vsense_shift0 vdd vdd_shift0 0
vsense_shift1 vdd vdd_shift1 0
vsense_shift2 vdd vdd_shift2 0
vsense_shift3 vdd vdd_shift3 0
vsense_shift4 vdd vdd_shift4 0
vsense_shift5 vdd vdd_shift5 0
vsense_shift6 vdd vdd_shift6 0
vsense_shift7 vdd vdd_shift7 0

* reference and the regulator it feeds, as after reset: code 31, rail on the bypass
xbias vdd_bias 0 nbias pbias vcas rudlow_bias
rcode0 vdd code0 10k
rcode1 vdd code1 10k
rcode2 vdd code2 10k
rcode3 vdd code3 10k
rcode4 vdd code4 10k
xdac vref code0 code1 code2 code3 code4 dac vdd 0 rudlow_dac
xota feedback dac gate vdd_ota 0 nbias rudlow_ota
rbypass 0 bypass_n 10k
xpass gate bypass_n rail feedback vdd 0 rudlow_pass
xdecoupler rail 0 rudlow_decoupler
xarray rail 0 rudlow_array_load

* the eight detectors as written canaries leave them: sense low, senseb at the rail,
* through the set stages' output resistance
rsense0 sense 0 100k
rsenseb0 rail senseb 100k
xshift0 sense senseb detect0 vdd_shift0 0 pbias vcas rudlow_shifter
xshift1 sense senseb detect1 vdd_shift1 0 pbias vcas rudlow_shifter
xshift2 sense senseb detect2 vdd_shift2 0 pbias vcas rudlow_shifter
xshift3 sense senseb detect3 vdd_shift3 0 pbias vcas rudlow_shifter
xshift4 sense senseb detect4 vdd_shift4 0 pbias vcas rudlow_shifter
xshift5 sense senseb detect5 vdd_shift5 0 pbias vcas rudlow_shifter
xshift6 sense senseb detect6 vdd_shift6 0 pbias vcas rudlow_shifter
xshift7 sense senseb detect7 vdd_shift7 0 pbias vcas rudlow_shifter
xbuf0 detect0 0 0 vdd vdd fail0 sky130_fd_sc_hd__buf_1
xbuf1 detect1 0 0 vdd vdd fail1 sky130_fd_sc_hd__buf_1
xbuf2 detect2 0 0 vdd vdd fail2 sky130_fd_sc_hd__buf_1
xbuf3 detect3 0 0 vdd vdd fail3 sky130_fd_sc_hd__buf_1
xbuf4 detect4 0 0 vdd vdd fail4 sky130_fd_sc_hd__buf_1
xbuf5 detect5 0 0 vdd vdd fail5 sky130_fd_sc_hd__buf_1
xbuf6 detect6 0 0 vdd vdd fail6 sky130_fd_sc_hd__buf_1
xbuf7 detect7 0 0 vdd vdd fail7 sky130_fd_sc_hd__buf_1

* bias routes to the shifters across the canary core, estimated
cwire_nbias nbias 0 100f
cwire_pbias pbias vdd 100f
cwire_vcas vcas 0 100f

.control
set num_threads=1
save v(vdd) i(vsense_bias) i(vsense_ota) i(vsense_shift0) i(vsense_shift1) i(vsense_shift2)
+ i(vsense_shift3) i(vsense_shift4) i(vsense_shift5) i(vsense_shift6) i(vsense_shift7)
tran 20n 100u 0 50n

* last instant at which a branch lies outside 5% of its value at the end of the run, for
* the reference's own branches and the ota's, which it mirrors; a branch that ends under
* 1 nA means a reference that never started, which fails outright
let last = length(time) - 1
let starved = 0
* the supply currents of the reference and the ten stages it biases, each positive out of vdd
foreach branch bias ota shift0 shift1 shift2 shift3 shift4 shift5 shift6 shift7
  let current = i(vsense_$branch)
  let final = current[last]
  if final lt 1n
    let starved = 1
  end
  let away = abs(current - final) gt 0.05 * abs(final)
  let {$branch}_us = (vecmax(time * away) - 10u) * 1e6
  let final_na = final * 1e9
  let inside_us = {$branch}_us
  echo "branch $branch final $&final_na nA, within 5% from $&inside_us us after the ramp"
end
let settle = max(bias_us, ota_us)
if settle lt 0
  let settle = 0
end
if starved eq 1
  let settle = 1000
end

* a shifter's supply also carries its output inverter's crossing current while the
* cross-coupled nodes slew on their nanoampere loads, so it is reported and not judged
let shifter_settle = max(max(max(shift0_us, shift1_us), max(shift2_us, shift3_us)), max(max(shift4_us, shift5_us), max(shift6_us, shift7_us)))
if shifter_settle lt 0
  let shifter_settle = 0
end
let settle_us = settle
let shifter_settle_us = shifter_settle
print settle_us shifter_settle_us
.endc

.end
