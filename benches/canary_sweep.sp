* rudlow canary sweep: failure voltage and flip time of every canary set

.include ../spice/rudlow_canary_core.spice
.include ../spice/rudlow_decoupler.spice

.param vdd=1.8 vref=1.2

* while one set flips, a long time step can land idle sets of the bank in their other state,
* because their storage nodes carry picoamperes; the tight current, charge and truncation
* tolerances and klu keep the steps short enough
.options klu reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=2

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 1k

* rail from a regulator-like source onto the decoupler
* 2 kOhm stands in for the pass stage's output resistance at a few hundred nA
* one trial: hold the level above while writing, then step down over 1 us at 6 us;
* the control block rewrites the two levels for every trial
vrail rail_source 0 pwl(0 0.915 6u 0.915 7u 0.91)
rrail rail_source vrail 2k
xdecoupler vrail vss rudlow_decoupler

* write pulse through a kit buffer, as at the top level
vwrite write_source 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rwrite write_source write_drive 1k
xwrite write_drive vss vss vdd vdd write sky130_fd_sc_hd__buf_1

* canary core; the set outputs are read at the end of each dwell, so the shifters
* that load them on the chip are left to the detector bench, which times them
xcore vref vrail write
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7
+ vdd vss rudlow_canary_core

.control
set num_threads=1

* name pieces, since ngspice cannot end a substitution against an underscore or a dot
set under = _
set dotq = .q
set dotqb = .qb
set unit_mv = _mv
set unit_us = _us

* search state, kept in the const plot across trials
* a trial writes every canary at level + 5 mV, steps the rail to level and holds 17 us;
* a set has failed when its sense output then ends above its senseb output
setplot const
let grid = 0.005
let level_top = 0.91
let level_bottom = 0.30
let coarse = 0.04
let fails_at = vector(8) * 0 + level_bottom - grid
let passes_at = vector(8) * 0 + level_top + grid
let failed = vector(8) * 0
let vfail = vector(8) * 0
let tflip = vector(8) * 0
let vctrl = vector(8) * 0
let trials = 0
let retries = 0
let mode = 0
let level = level_top
let previous = level_top
let attempt = 0
let set_zero = 0
let pick = 0
let confirmed = vector(8) * 0
let reopened = 0
let k = 0

save time v(vrail) sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7
+ xcore.vctrl0 xcore.vctrl1 xcore.vctrl2 xcore.vctrl3 xcore.vctrl4 xcore.vctrl5 xcore.vctrl6 xcore.vctrl7
+ xcore.xcanary0_0.q xcore.xcanary0_0.qb xcore.xcanary0_1.q xcore.xcanary0_1.qb
+ xcore.xcanary0_2.q xcore.xcanary0_2.qb xcore.xcanary0_3.q xcore.xcanary0_3.qb
+ xcore.xcanary1_0.q xcore.xcanary1_0.qb xcore.xcanary1_1.q xcore.xcanary1_1.qb
+ xcore.xcanary1_2.q xcore.xcanary1_2.qb xcore.xcanary1_3.q xcore.xcanary1_3.qb
+ xcore.xcanary2_0.q xcore.xcanary2_0.qb xcore.xcanary2_1.q xcore.xcanary2_1.qb
+ xcore.xcanary2_2.q xcore.xcanary2_2.qb xcore.xcanary2_3.q xcore.xcanary2_3.qb
+ xcore.xcanary3_0.q xcore.xcanary3_0.qb xcore.xcanary3_1.q xcore.xcanary3_1.qb
+ xcore.xcanary3_2.q xcore.xcanary3_2.qb xcore.xcanary3_3.q xcore.xcanary3_3.qb
+ xcore.xcanary4_0.q xcore.xcanary4_0.qb xcore.xcanary4_1.q xcore.xcanary4_1.qb
+ xcore.xcanary4_2.q xcore.xcanary4_2.qb xcore.xcanary4_3.q xcore.xcanary4_3.qb
+ xcore.xcanary5_0.q xcore.xcanary5_0.qb xcore.xcanary5_1.q xcore.xcanary5_1.qb
+ xcore.xcanary5_2.q xcore.xcanary5_2.qb xcore.xcanary5_3.q xcore.xcanary5_3.qb
+ xcore.xcanary6_0.q xcore.xcanary6_0.qb xcore.xcanary6_1.q xcore.xcanary6_1.qb
+ xcore.xcanary6_2.q xcore.xcanary6_2.qb xcore.xcanary6_3.q xcore.xcanary6_3.qb
+ xcore.xcanary7_0.q xcore.xcanary7_0.qb xcore.xcanary7_1.q xcore.xcanary7_1.qb
+ xcore.xcanary7_2.q xcore.xcanary7_2.qb xcore.xcanary7_3.q xcore.xcanary7_3.qb

* coarse steps 40 mV apart, then halve each set's bracket to the 5 mV grid
* a trial whose failures are out of ladder order is run again with finer time steps
* a set that then does not flip 20 mV under its failure voltage had a false failure:
* its bracket is opened down to the bottom and searched again, once
let round = 0
while round lt 2
  while mode lt 2
    if mode eq 1
      let gap = const.passes_at - const.fails_at
      let const.mode = 2
      let k = 0
      while k lt 8
        if gap[k] gt 1.5 * grid
          let const.mode = 1
          let const.pick = k
          let k = 8
        end
        let k = k + 1
      end
      if mode eq 1
        let steps = floor(gap[pick] / grid / 2 + 0.5)
        let const.level = const.fails_at[pick] + steps * grid
      end
    end
    if mode lt 2
      let const.previous = level + grid
      alter @vrail[pwl] = [ 0 $&previous 6u $&previous 7u $&level ]
      let const.attempt = 0
      while attempt lt 2
        if attempt eq 0
          tran 0.1u 23u 0 0.5u
        else
          tran 0.02u 23u 0 0.1u
        end
        let last = length(time) - 1
        let k = 0
        while k lt 8
          let result = v(sense$&k)[last] - v(senseb$&k)[last]
          let const.failed[k] = result gt 0
          let k = k + 1
        end
        let disorder = 0
        let k = 0
        while k lt 7
          if const.failed[k] gt const.failed[k + 1]
            let disorder = 1
          end
          let k = k + 1
        end
        let const.attempt = const.attempt + 1
        if disorder eq 0
          let const.attempt = 2
        else
          if const.attempt lt 2
            let const.retries = const.retries + 1
          end
        end
      end
      if const.trials eq 0
        let k = 0
        while k lt 8
          let const.vctrl[k] = v(xcore.vctrl$&k)[0]
          let k = k + 1
        end
      end
      let later = const.fails_at gt level
      let earlier = const.passes_at lt level
      let new_fails = const.failed * (later * const.fails_at + (1 - later) * level) + (1 - const.failed) * const.fails_at
      let new_passes = (1 - const.failed) * (earlier * const.passes_at + (1 - earlier) * level) + const.failed * const.passes_at
      let const.fails_at = new_fails
      let const.passes_at = new_passes
      let const.trials = const.trials + 1
      let const.set_zero = const.failed[0]
      destroy all
      if const.mode eq 0
        let const.level = level - coarse
        if const.set_zero gt 0
          let const.mode = 1
        end
        if const.level lt level_bottom
          let const.mode = 1
        end
      end
    end
  end

* flip time: write at the lowest level that held, step to 20 mV under the failure voltage,
* time from the start of the step to the first storage-node crossing in the set
  let vfail = fails_at
  let const.reopened = 0
  let k = 0
  while const.k lt 8
    if const.confirmed[k] eq 0
      let const.previous = const.passes_at[k]
      let const.level = const.vfail[k] - 0.02
      alter @vrail[pwl] = [ 0 $&previous 6u $&previous 7u $&level ]
      tran 0.1u 23u 0 0.5u
      let first = 1
      let i = 0
      while i lt 4
        let swing = v(xcore.xcanary$&k$under$&i$dotq) - v(xcore.xcanary$&k$under$&i$dotqb)
        let flipped = (time gt 6u) * (swing lt 0)
        let crossing = vecmin(time + (1 - flipped))
        if crossing lt first
          let first = crossing
        end
        let i = i + 1
      end
      let const.tflip[k] = (first - 6u) * 1e6
      destroy all
      if const.tflip[k] lt 17
        let const.confirmed[k] = 1
      else
        if const.round eq 0
          let const.passes_at[k] = const.level
          let const.fails_at[k] = level_bottom - grid
          let const.reopened = 1
        end
      end
    end
    let const.k = k + 1
  end
  let const.round = round + 1
  if const.reopened eq 0
    let const.round = 2
  end
  let const.mode = 1
end

* linearity: worst distance from the least-squares line of failure voltage on header gate voltage
let xm = mean(vctrl)
let ym = mean(vfail)
let slope = mean((vctrl - xm) * (vfail - ym)) / mean((vctrl - xm) * (vctrl - xm))
let deviation = abs(vfail - ym - slope * (vctrl - xm))
let linearity = vecmax(deviation) * 1000
let worst = vecmax(tflip)

* figures
let k = 0
while k lt 8
  let value = vctrl[k] * 1000
  echo "vctrl$&k$unit_mv = $&value"
  let k = k + 1
end
let k = 0
while k lt 8
  let value = vfail[k] * 1000
  echo "vfail$&k$unit_mv = $&value"
  let k = k + 1
end
let k = 0
while k lt 8
  let value = tflip[k]
  echo "tflip$&k$unit_us = $&value"
  let k = k + 1
end
echo "tflip_worst_us = $&worst"
echo "linearity_mv = $&linearity"
echo "trials = $&trials"
echo "retries = $&retries"
.endc

.end
