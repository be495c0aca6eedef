cgm_ref alone: start-up from a 10 us supply ramp, en with the supply, iref into a copy of lna_bias's fold
.include ../netlist/cgm_ref.spice

* ramp time, overridden by --at ramp=...
.param ramp=10u
.csparam ramp={ramp}

vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.2

* enable rises with the supply, through the driver's output resistance
ven en_drive 0 pwl(0 0 {ramp} {vdd})
ren en_drive en 1k

xdut iref vdd 0 en cgm_ref

* load: a bench copy of lna_bias's reference fold, two nfet diodes of l = 4 um, w = 4 um at iref
viref iref fold 0
xfold1 fold fold 0 0 sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold2 fold fold 0 0 sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save viref#branch v(vdd) v(iref)

let settled_from = ramp + 19u
let stop_time = ramp + 20u
tran 10n $&stop_time

let i_ref = viref#branch
meas tran iref_settled avg i_ref from=$&settled_from to=$&stop_time
meas tran vref_settled avg v(iref) from=$&settled_from to=$&stop_time
let iref_ua = iref_settled * 1e6
let iref_v = vref_settled

print iref_ua iref_v

* a dead reference, or one stuck low, has no start voltage and no settling time: its iref_ua
* alone is printed, and misses the row
if iref_ua < 1
  echo "dead reference: no start voltage and no settling time"
else
  * supply at the first rise through half the settled current
  let iref_half = iref_settled / 2
  if i_ref[0] < iref_half
    meas tran vdd_start_v find v(vdd) when i_ref=$&iref_half rise=1
  else
    let vdd_start_v = v(vdd)[0]
  end

  * last sample outside 1 % of the settled current, counted from the ramp's start
  let outside = abs(i_ref - iref_settled) gt 0.01 * iref_settled
  let settle_us = vecmax(time * outside) * 1e6
  print vdd_start_v settle_us
end
.endc
.end
