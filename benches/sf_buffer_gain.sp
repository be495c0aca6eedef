sf_buffer alone: voltage gain from the tank node to the mixer load at 2.44 ghz, and the sink current
.include ../netlist/sf_buffer.spice

vsupply vdd 0 {vdd}

* vbuf from a copy of lna_bias's sink diode, fed its 55 ua
ibias vdd vbuf dc 55u
xdiode vbuf vbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* in sits at vdd, as the load coil holds the tank node, with the drive on top
vin in vdd dc 0 ac 1

* the follower's drain is the block's only load on vdd, so this meter reads the sink current
vsink vdd vdd_buffer 0

xdut in out vbuf vdd_buffer 0 sf_buffer
cmixer out 0 250f

.control
set num_threads=1
op
let sink_ma = i(vsink) * 1e3
let out_v = v(out)
print sink_ma out_v

* the 1e-9 floor keeps db defined when out is cut from in, which then reads -180 db
ac lin 1 2.44g 2.44g
let gain_db = db(mag(v(out) / v(in)) + 1e-9)
print gain_db
.endc
.end
