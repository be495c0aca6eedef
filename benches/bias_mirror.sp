lna_bias mirror outputs over iref, block alone, iref 20 ua, vrep held at 0.8 v
.include ../netlist/lna_bias.spice

vsupply vdd 0 {vdd}

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* reference output, 20 ua that falls off in the last 0.15 v of headroom like cgm_ref's pmos
biref vdd iref_source i = 20u * tanh(max(v(vdd, iref_source), 0) / 0.05)
viref iref_source iref 0

* replica held at its working voltage, the source takes the replica mirror's output
vrep vrep 0 0.8

xdut iref vrep vcas vbuf vdd 0 en pmos_gate lna_bias

* vcas and vbuf are loaded on the block by the cascode diode with its offset resistor and
* by the sink diode. the extracted devices are renumbered, so each branch current is read
* from a bench copy of its load driven at the block's own port voltage: same models, same
* corner, so the copy carries the branch's current
ecas cas_drive 0 vcas 0 1
vcas_sense cas_drive cas_copy 0
xcas_copy cas_copy cas_copy cas_tail_copy 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4
xcas_offset_copy cas_tail_copy 0 0 sky130_fd_pr__res_high_po w=0.69 l=45
ebuf buf_drive 0 vbuf 0 1
vbuf_sense buf_drive buf_copy 0
xbuf_copy buf_copy buf_copy 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op

* a reference that cannot deliver its current is no operating point
let iref_ua = i(viref) * 1e6
if iref_ua < 10
  echo "error: iref is $&iref_ua ua, the reference has no headroom"
  quit 1
end
let rep_ratio = i(vrep) / i(viref)
let cas_ratio = i(vcas_sense) / i(viref)
let buf_ratio = i(vbuf_sense) / i(viref)
let vcas_v = v(vcas)
let vbuf_v = v(vbuf)
print iref_ua rep_ratio cas_ratio buf_ratio vcas_v vbuf_v

* design ratios from the finger counts: the fold halves iref into the 2-finger pmos diode, so
* 56, 4 and 11 fingers give 14, 1 and 2.75 times iref; the worst error of the three is the row
let rep_err = abs(rep_ratio / 14 - 1)
let cas_err = abs(cas_ratio - 1)
let buf_err = abs(buf_ratio / 2.75 - 1)
let mirror_err_pct = 100 * rep_err
if cas_err > rep_err
  let mirror_err_pct = 100 * cas_err
end
if buf_err * 100 > mirror_err_pct
  let mirror_err_pct = 100 * buf_err
end
print mirror_err_pct
.endc
.end
