* every quantity averaged over one tone period: the tone's own ripple at ls and vcas drops
* out, and the output's amplitude comes from its products with the tone's cosine and sine
linearize v(rfout) l.xdut.xls.lcoil#branch v(xdut.vcas)
let phase = 2 * pi * 2.44g * time
let sum_cos = integ(v(rfout) * cos(phase))
let sum_sin = integ(v(rfout) * sin(phase))
let sum_ibias = integ(l.xdut.xls.lcoil#branch)
let sum_vcas = integ(v(xdut.vcas))
let last = length(time) - 1
let first_end = last - 41
let in_phase = (sum_cos[41, last] - sum_cos[0, first_end]) / period
let quadrature = (sum_sin[41, last] - sum_sin[0, first_end]) / period
let amplitude = 2 * sqrt(in_phase^2 + quadrature^2)
let ibias = (sum_ibias[41, last] - sum_ibias[0, first_end]) / period
let vcas = (sum_vcas[41, last] - sum_vcas[0, first_end]) / period
let centre = time[0, first_end] + period / 2

* settled values from the operating point in the first code, over the 20 ns before the first
* make edge. m1's current and vcas are the same in every code by design, and the line biases'
* tails outlast a change period, so a reference taken before each change would drift with them
let before = (centre ge make1 - 20n) * (centre lt make1)
let ibias_settled = mean(ibias * before) / mean(before)
let vcas_settled = mean(vcas * before) / mean(before)
let ibias_ma = 1e3 * ibias_settled
print ibias_ma

* each change from its make edge to the next change's
let ibias_dip_pct = 0
let vcas_dip_mv = 0
let index = 0
foreach change $changes
  let make = make1 + index * change_period
  let during = (centre ge make) * (centre lt make + change_period)
  let ibias_dip = 100 * vecmax(during * (ibias_settled - ibias)) / ibias_settled
  let vcas_dip = 1e3 * vecmax(during * abs(vcas - vcas_settled))
  let ibias_dip_{$change}_pct = ibias_dip
  let vcas_dip_{$change}_mv = vcas_dip
  print ibias_dip_{$change}_pct vcas_dip_{$change}_mv
  if ibias_dip > ibias_dip_pct
    let ibias_dip_pct = ibias_dip
  end
  if vcas_dip > vcas_dip_mv
    let vcas_dip_mv = vcas_dip
  end
  let index = index + 1
end

* a dead bias is no reading: half of the 4.5 ma design value or less counts as a full dip
if ibias_ma < 4.5 / 2
  let ibias_dip_pct = 100
end

let make_break_us = make_break * 1e6
print ibias_dip_pct vcas_dip_mv make_break_us
