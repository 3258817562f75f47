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

* name pieces, since ngspice cannot end a substitution against an underscore
set unit_mv = _mv
set unit_us = _us

* search state, kept in the const plot across trials
* a trial writes every canary at level + 5 mV, steps the rail to level and holds it for the dwell,
* the time that the loop leaves between one-code settling and its deciding sample; a set has
* failed when its sense output then ends above its senseb output
setplot const
let dwell = 45e-6
let stop = 7e-6 + dwell
let grid = 0.005
let level_top = 0.91
let level_bottom = 0.30
let coarse = 0.08
let fails_at = vector(8) * 0 + level_bottom - grid
let passes_at = vector(8) * 0 + level_top + grid
let failed = vector(8) * 0
let vfail = vector(8) * 0
let tflip = vector(8) * 0
let vctrl = vector(8) * 0
let trials = 0
let retries = 0
let mode = 0
let level = level_top - 0.04
let previous = level_top
let attempt = 0
let set_zero = 0
let pick = 0
let confirmed = vector(8) * 0
let reopened = 0
let k = 0
let j = 0
let flipruns = 0

save time v(vrail) sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7
+ xcore.vctrl0 xcore.vctrl1 xcore.vctrl2 xcore.vctrl3 xcore.vctrl4 xcore.vctrl5 xcore.vctrl6 xcore.vctrl7

* coarse steps 80 mV apart from 0.87 V, then halve the brackets to the 5 mV grid; a trial
* narrows the bracket of every set that contains its level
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
          tran 0.1u $&stop 0 0.5u
        else
          tran 0.02u $&stop 0 0.1u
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
      let shown = level * 1000
      let pattern = const.failed
      echo "trial at $&shown mV, failed sets 0 to 7: $&pattern"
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
* time from the start of the step until the set's sense output crosses above its senseb; sets
* with the same bracket share one run. The set outputs are read in place of the storage nodes,
* because names built at run time inside the core are not rewritten on a flat extraction.
  let vfail = fails_at
  let const.reopened = 0
  let k = 0
  while const.k lt 8
    if const.confirmed[k] eq 0
      let const.previous = const.passes_at[k]
      let const.level = const.vfail[k] - 0.02
      alter @vrail[pwl] = [ 0 $&previous 6u $&previous 7u $&level ]
      tran 0.1u $&stop 0 0.5u
      let const.j = k
      while const.j lt 8
        let same = abs(const.vfail[j] - const.vfail[k]) lt 0.5 * grid
        let same = same * (abs(const.passes_at[j] - const.passes_at[k]) lt 0.5 * grid)
        if const.confirmed[j] eq 0
          if same gt 0
            let swing = v(sense$&j) - v(senseb$&j)
            let flipped = (time gt 6u) * (swing gt 0)
            let first = vecmin(time + (1 - flipped))
            let const.tflip[j] = (first - 6u) * 1e6
            if const.tflip[j] lt const.dwell * 1e6
              let const.confirmed[j] = 1
            else
              if const.round eq 0
                let const.passes_at[j] = const.level
                let const.fails_at[j] = level_bottom - grid
                let const.reopened = 1
              end
            end
            let const.flipruns = const.flipruns + (j eq k)
          end
        end
        let const.j = j + 1
      end
      destroy all
    end
    let const.k = k + 1
  end
  let const.round = round + 1
  if const.reopened eq 0
    let const.round = 2
  end
  let const.mode = 1
end

* a set that held down to the bottom has no failure voltage in the DAC's range
let unfailed = 0
let k = 0
while k lt 8
  if vfail[k] lt level_bottom
    let unfailed = unfailed + 1
  end
  let k = k + 1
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
  if vfail[k] lt level_bottom
    echo "set $&k held down to the bottom of the search; no vfail$&k$unit_mv"
  else
    echo "vfail$&k$unit_mv = $&value"
  end
  let k = k + 1
end
let k = 0
while k lt 8
  let value = tflip[k]
  echo "tflip$&k$unit_us = $&value"
  let k = k + 1
end
echo "tflip_worst_us = $&worst"
let dwell_us = dwell * 1e6
echo "dwell_us = $&dwell_us"
if unfailed eq 0
  echo "linearity_mv = $&linearity"
else
  echo "$&unfailed sets held down to the bottom; no linearity_mv"
end
echo "trials = $&trials"
echo "retries = $&retries"
echo "flip_runs = $&flipruns"
rusage cputime totiter
.endc

.end
