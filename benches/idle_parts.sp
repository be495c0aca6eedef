lna supply current with en low, by device, schematic names
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable low, through the driver's output resistance
ven en_drive 0 0
ren en_drive en 1k

vport src 0 dc 0
rport src rfin 50

* gain code 0, every group into the load: the steering pins from drivers of 1 kohm on the supply
rto_out1 vdd to_out1 1k
rto_out2 vdd to_out2 1k
rto_out3 vdd to_out3 1k
rto_dump1 to_dump1 0 1k
rto_dump2 to_dump2 0 1k
rto_dump3 to_dump3 0 1k
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

.control
set num_threads=1
op

* drain currents of the devices that hang from vdd, in na
let idle_na = -i(vsupply) * 1e9
let ref_diode_na = abs(@m.xdut.xref.xpdiode.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let ref_mirror_na = abs(@m.xdut.xref.xpmirror.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let ref_out_na = abs(@m.xdut.xref.xpout.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let ref_start_na = abs(@m.xdut.xref.xstart_enable.msky130_fd_pr__pfet_01v8[id]) * 1e9
let ref_inverter_na = abs(@m.xdut.xref.xenable_p.msky130_fd_pr__pfet_01v8[id]) * 1e9
let bias_diode_na = abs(@m.xdut.xbias.xpmosdiode.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let bias_replica_na = abs(@m.xdut.xbias.xreplicasource.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let bias_cascode_na = abs(@m.xdut.xbias.xcascodesource.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let bias_sink_na = abs(@m.xdut.xbias.xbuffersource.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let bias_pullup_na = abs(@m.xdut.xbias.xoff_mirror.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let bias_inverter_na = abs(@m.xdut.xbias.xenable_p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
* m2's groups into the load and its twins into vdd
let m2_na = abs(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8[id])
let m2_na = m2_na + abs(@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xm2d.msky130_fd_pr__nfet_01v8[id])
let m2_na = m2_na + abs(@m.xdut.xcore.xm2a_dump.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xm2b_dump.msky130_fd_pr__nfet_01v8[id])
let m2_na = (m2_na + abs(@m.xdut.xcore.xm2c_dump.msky130_fd_pr__nfet_01v8[id])) * 1e9
* the steering lines' copies of the cascode source, their logic and their pass switches
let steer_source_na = abs(@m.xdut.xsteer.xsource_gout1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xsteer.xsource_gout2.msky130_fd_pr__pfet_01v8_lvt[id])
let steer_source_na = steer_source_na + abs(@m.xdut.xsteer.xsource_gout3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xsteer.xsource_gdump1.msky130_fd_pr__pfet_01v8_lvt[id])
let steer_source_na = steer_source_na + abs(@m.xdut.xsteer.xsource_gdump2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xsteer.xsource_gdump3.msky130_fd_pr__pfet_01v8_lvt[id])
let steer_source_na = steer_source_na * 1e9
let steer_logic_na = abs(@m.xdut.xsteer.xnand_gout1_pa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xnand_gout1_pb.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xinv_gout1_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xnand_gout2_pa.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xnand_gout2_pb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xinv_gout2_p.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xnand_gout3_pa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xnand_gout3_pb.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xinv_gout3_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xnand_gdump1_pa.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xnand_gdump1_pb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xinv_gdump1_p.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xnand_gdump2_pa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xnand_gdump2_pb.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xinv_gdump2_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xnand_gdump3_pa.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na + abs(@m.xdut.xsteer.xnand_gdump3_pb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xinv_gdump3_p.msky130_fd_pr__pfet_01v8[id])
let steer_logic_na = steer_logic_na * 1e9
let steer_pass_na = abs(@m.xdut.xsteer.xpass_gout1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xpass_gout2.msky130_fd_pr__pfet_01v8[id])
let steer_pass_na = steer_pass_na + abs(@m.xdut.xsteer.xpass_gout3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xpass_gdump1.msky130_fd_pr__pfet_01v8[id])
let steer_pass_na = steer_pass_na + abs(@m.xdut.xsteer.xpass_gdump2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsteer.xpass_gdump3.msky130_fd_pr__pfet_01v8[id])
let steer_pass_na = steer_pass_na * 1e9
let follower_na = abs(@m.xdut.xbuf.xfollower.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
let parts_na = ref_diode_na + ref_mirror_na + ref_out_na + ref_start_na + ref_inverter_na
let parts_na = parts_na + bias_diode_na + bias_replica_na + bias_cascode_na + bias_sink_na
let parts_na = parts_na + bias_pullup_na + bias_inverter_na + m2_na + follower_na
let parts_na = parts_na + steer_source_na + steer_logic_na + steer_pass_na
let rest_na = idle_na - parts_na
print idle_na bias_replica_na bias_sink_na ref_out_na m2_na bias_pullup_na ref_mirror_na
print ref_diode_na ref_start_na ref_inverter_na bias_diode_na bias_cascode_na bias_inverter_na
print follower_na steer_source_na steer_logic_na steer_pass_na rest_na
.endc
.end
