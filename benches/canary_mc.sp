* rudlow canary monte carlo: failure voltages of the default set's canary, one sample an instance

.include ../spice/rudlow_canary.spice
.include ../spice/rudlow_ladder.spice

.param vdd=1.8 vref=1.2

* tolerances as in the canary sweep, for storage nodes that carry picoamperes
.options klu reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=2

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 1k

* rail, rewritten by the control block for each ramp
vrail vrail 0 pwl(0 0.92 6u 0.92)

* write pulse
vwrite write_source 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rwrite write_source write_drive 1k
xwrite write_drive vss vss vdd vdd write sky130_fd_sc_hd__buf_1

* ladder and its stress decoupling, as in the canary core
xladder vref vss vctrl0 vctrl1 vctrl2 vctrl3 vctrl4 vctrl5 vctrl6 vctrl7
+ stress_n stress_p0 stress_p1 stress_p2 stress_p3 stress_p4 stress_p5 stress_p6 stress_p7
+ stress_h4 stress_h5 stress_h6 stress_h7 rudlow_ladder
xcap_n vss stress_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_p4 vref stress_p4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_h4 vref stress_h4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* canaries on the default set's taps; the kit draws mismatch for every instance
xcanary0 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed0 held0 vdd vss rudlow_canary
xcanary1 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed1 held1 vdd vss rudlow_canary
xcanary2 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed2 held2 vdd vss rudlow_canary
xcanary3 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed3 held3 vdd vss rudlow_canary
xcanary4 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed4 held4 vdd vss rudlow_canary
xcanary5 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed5 held5 vdd vss rudlow_canary
xcanary6 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed6 held6 vdd vss rudlow_canary
xcanary7 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed7 held7 vdd vss rudlow_canary
xcanary8 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed8 held8 vdd vss rudlow_canary
xcanary9 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed9 held9 vdd vss rudlow_canary
xcanary10 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed10 held10 vdd vss rudlow_canary
xcanary11 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed11 held11 vdd vss rudlow_canary
xcanary12 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed12 held12 vdd vss rudlow_canary
xcanary13 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed13 held13 vdd vss rudlow_canary
xcanary14 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed14 held14 vdd vss rudlow_canary
xcanary15 vrail vctrl4 stress_n stress_p4 stress_h4 vref write failed15 held15 vdd vss rudlow_canary

.control
set num_threads=1
set dotq = .q
set dotqb = .qb

* a scout ramp at 2 mV/us from 0.80 V finds the range of failures; the measured ramp then falls
* 0.5 mV/us (22 mV in a 45 us dwell) from 20 mV above the rail 45 us before the first scout
* failure to 20 mV under the last.
* A canary's failure voltage is the rail 22.5 us before its storage nodes cross, the middle of the
* dwell that the sweep would give it, within 11 mV; the offset is common to all canaries, so the
* spread holds and the mean is checked against the sweep.
setplot const
let canaries = 16
let vfail = vector(canaries) * 0
let first = 0
let last = 2
let pass = 0
let bad = 0
save vrail xcanary0.q xcanary0.qb xcanary1.q xcanary1.qb xcanary2.q xcanary2.qb xcanary3.q xcanary3.qb xcanary4.q xcanary4.qb xcanary5.q xcanary5.qb xcanary6.q xcanary6.qb xcanary7.q xcanary7.qb xcanary8.q xcanary8.qb xcanary9.q xcanary9.qb xcanary10.q xcanary10.qb xcanary11.q xcanary11.qb xcanary12.q xcanary12.qb xcanary13.q xcanary13.qb xcanary14.q xcanary14.qb xcanary15.q xcanary15.qb
while pass lt 2
  if pass eq 0
    let top = 0.80
    let bottom = 0.22
    let rate = 2e3
  else
    let top = first + 0.02
    let bottom = last - 0.02
    let rate = 500
  end
  let tend = 7u + (top - bottom) / rate
  alter @vrail[pwl] = [ 0 $&top 7u $&top $&tend $&bottom ]
  tran 0.1u $&tend 0 0.5u
  let k = 0
  let const.first = 0
  let const.last = 2
  while k lt canaries
    let swing = v(xcanary$&k$dotq) - v(xcanary$&k$dotqb)
    let flipped = (time gt 7u) * (swing lt 0)
    let crossing = vecmin(time + 1 - flipped)
    if crossing gt 0.5
      echo "canary $&k did not fail above the ramp's bottom"
      let const.bad = 1
    end
    let back = crossing - 22.5u
    if pass eq 0
      let back = crossing
    end
    let rail = top - rate * (back - 7u)
    if back lt 7u
      let rail = top
    end
    let early = rail
    if pass eq 0
      let early = rail + rate * 45u
    end
    if early gt const.first
      let const.first = early
    end
    if rail lt const.last
      let const.last = rail
    end
    let const.vfail[k] = rail
    let k = k + 1
  end
  if pass gt 0
    if const.first gt top - 0.015
      echo "a canary failed at the top of the measured ramp"
      let const.bad = 1
    end
  end
  destroy all
  let const.pass = pass + 1
end

if bad gt 0
  echo "canary_mc: no figures"
  quit
end

* statistics of one canary, and the default set's failure as the highest of four
* the lower 99.9% bound of a maximum of four lies where one canary fails below it with
* probability 0.001^(1/4) = 0.178, 0.922 sigma under the mean for a normal spread
let mean_v = mean(vfail)
let sigma_v = sqrt(mean((vfail - mean_v) * (vfail - mean_v)) * canaries / (canaries - 1))
let bound_v = mean_v - 0.922 * sigma_v
let sets = canaries / 4
let setmax = vector(sets) * 0
let j = 0
while j lt sets
  let group = vfail[4 * j, 4 * j + 3]
  let setmax[j] = vecmax(group)
  let j = j + 1
end
let setmax_mean_v = mean(setmax)
let setmax_sigma_v = sqrt(mean((setmax - setmax_mean_v) * (setmax - setmax_mean_v)) * sets / (sets - 1))
let mean_mv = mean_v * 1000
let sigma_mv = sigma_v * 1000
let bound_mv = bound_v * 1000
let lowest_mv = vecmin(vfail) * 1000
let highest_mv = vecmax(vfail) * 1000
let setmax_mean_mv = setmax_mean_v * 1000
let setmax_sigma_mv = setmax_sigma_v * 1000
let setmax_bound_mv = (setmax_mean_v - 3.09 * setmax_sigma_v) * 1000
echo "canaries = $&canaries"
echo "mean_mv = $&mean_mv"
echo "sigma_mv = $&sigma_mv"
echo "bound_mv = $&bound_mv"
echo "lowest_mv = $&lowest_mv"
echo "highest_mv = $&highest_mv"
echo "setmax_mean_mv = $&setmax_mean_mv"
echo "setmax_sigma_mv = $&setmax_sigma_mv"
echo "setmax_bound_mv = $&setmax_bound_mv"
let k = 0
while k lt canaries
  let value = vfail[k] * 1000
  echo "canary $&k fails at $&value mV"
  let k = k + 1
end
rusage cputime totiter
.endc

.end
