* rudlow release: canary sets held through the end of a write, at code 31 and 40 mV above their failure voltages

.include ../spice/rudlow_canary_core.spice
.include ../spice/rudlow_decoupler.spice

.param vdd=1.8 vref=1.2

* tolerances as in the canary sweep, which keep idle storage nodes out of their other state
.options klu reltol=3e-4 abstol=1e-15 chgtol=1e-16 trtol=2

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 1k

* rail from a regulator-like source onto the decoupler
* first run: code 31 (0.92 V) for two cycles, then down at 2 mV/us to the 0.30 V code
* The bank's current drops up to 10 mV across rrail at ff_hot, which the regulator's loop
* removes, so a slow trim (10 us) holds the rail itself at the code.
vrail code 0 pwl(0 0.92 61.035u 0.92 371.035u 0.30)
gtrim 0 trim code vrail 1e-4
ctrim trim 0 1n
btrim rail_source 0 v = v(code) + v(trim)
rrail rail_source vrail 2k
xdecoupler vrail vss rudlow_decoupler

* write for one 30.5 us clock cycle through a kit buffer, as at the top level
vwrite write_source 0 pwl(0 {vdd} 30.518u {vdd} 30.523u 0)
rwrite write_source write_drive 1k
xwrite write_drive vss vss vdd vdd write sky130_fd_sc_hd__buf_1

* canary core; the set outputs are read directly, so the shifters that load them on the
* chip are left to the detector bench
xcore vref vrail write
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7
+ vdd vss rudlow_canary_core

.control
set num_threads=1
set unit_mv = _mv
save time v(vdd) v(vrail) sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ senseb0 senseb1 senseb2 senseb3 senseb4 senseb5 senseb6 senseb7

* a set reads failed while its sense output stands above its senseb output
setplot const
let cycle = 30.517578e-6
let margin = 0.04
let failed = vector(8) * 0
let vfail = vector(8) * 0
let level = vector(8) * 0
let held_by = vector(8) * 0

* first run: a release at code 31, then the ramp
* A set's failure voltage is the rail where it first reads failed on the ramp. Its flip
* and read take microseconds, so this lies under the level that the canary sweep finds, and
* the margin above it is the tighter for it: on the extracted core, set 4 read failed at
* 662 and 590 mV at tt and ss_cold, where the sweep gives 670 and 630 mV.
* The run stops when set 0, the lowest, has failed.
* Steps are held to 0.25 us, because in one step of 0.5 us at ff_hot five idle sets landed in
* their other state 200 mV above their failure voltages.
stop when v(sense0) > v(senseb0)
tran 0.1u 371u 0 0.25u
delete all
let supply = v(vdd)[0]
let release = cycle
let ramp_start = 2 * cycle
let window = (time gt release) * (time le ramp_start)
let on_ramp = time gt ramp_start
let k = 0
while k lt 8
  let gap = v(sense$&k) - v(senseb$&k)
  let const.failed[k] = vecmax(window * (gap gt 0))
  let const.vfail[k] = vecmax(on_ramp * (gap gt 0) * v(vrail))
  let k = k + 1
end
let code31_failed = floor(mean(const.failed) * 8 + 0.5)
let unknown = floor(mean((const.failed eq 0) * (const.vfail eq 0)) * 8 + 0.5)
echo "code31_failed = $&code31_failed"

* a set that failed at code 31 fails the row whatever the ramp shows; otherwise every
* set must have failed on the ramp, or its level is unknown and no figure is printed
if code31_failed gt 0
  echo "release: sets failed at code 31, so the releases at each set's own level are not run"
  echo "failed_sets = $&code31_failed"
end
if code31_failed eq 0
  if unknown gt 0
    echo "release: $&unknown sets did not fail on the ramp down to 0.30 V"
  end
end
if code31_failed + unknown eq 0
  let k = 0
  while k lt 8
    let value = const.vfail[k] * 1000
    echo "vfail$&k$unit_mv = $&value"
    let k = k + 1
  end

* second run: a rewrite and a release for each set, from set 7 down, at its failure
* voltage plus the margin; a write cycle and a read cycle each, with the rail stepping
* at the rising edge of write as the controller moves the code
  let const.level = const.vfail + margin
  let rail = vector(32)
  let drive = vector(64)
  let segment = 0
  while segment lt 8
    let set_index = 7 - segment
    let start = 2 * cycle * segment
    let rail[4 * segment] = start + 0.1e-6 * (segment gt 0)
    let rail[4 * segment + 1] = const.level[set_index]
    let rail[4 * segment + 2] = start + 2 * cycle
    let rail[4 * segment + 3] = const.level[set_index]
    let drive[8 * segment] = start
    let drive[8 * segment + 1] = supply * (segment eq 0)
    let drive[8 * segment + 2] = start + 5e-9
    let drive[8 * segment + 3] = supply
    let drive[8 * segment + 4] = start + cycle
    let drive[8 * segment + 5] = supply
    let drive[8 * segment + 6] = start + cycle + 5e-9
    let drive[8 * segment + 7] = 0
    let segment = segment + 1
  end
  alter @vrail[pwl] = rail
  alter @vwrite[pwl] = drive
  tran 0.1u 977u 0 0.25u

* each release is judged on the set at that level and on every lower set, which stands
* further above its own failure voltage
  let segment = 0
  while segment lt 8
    let set_index = 7 - segment
    let release = 2 * cycle * segment + cycle
    let window = (time gt release) * (time le release + cycle)
    meas tran rail_at_release find v(vrail) at=$&release
    let const.held_by[set_index] = rail_at_release - const.vfail[set_index]
    let k = 0
    while k le set_index
      let gap = v(sense$&k) - v(senseb$&k)
      if vecmax(window * (gap gt 0)) gt 0
        let const.failed[k] = 1
      end
      let k = k + 1
    end
    let segment = segment + 1
  end
  let k = 0
  while k lt 8
    let value = const.held_by[k] * 1000
    echo "margin$&k$unit_mv = $&value"
    let k = k + 1
  end
  let value = floor(mean(const.failed) * 8 + 0.5)
  echo "failed_sets = $&value"
end
rusage all
.endc

.end
