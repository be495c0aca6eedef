.subckt cgm_ref iref vdd vss en

* beta multiplier core
xunit nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ moderate inversion at 10 uA keeps the corner spread small
xwide wide_drain nbias wide_source vss sky130_fd_pr__nfet_01v8 l=1 w=160 nf=16 ad=23.2 as=31.9 pd=164.64 ps=226.38 $ k=8, eight xunit copies with the same finger
xres wide_source vss vss sky130_fd_pr__res_high_po w=1.41 l=32.2 $ centres the cascode current of the extracted core, bias and reference in its window, 3.23 ma at ss_cold and 5.69 ma at ff, 85 c, 1.62 v, res low; about 19.6 ua out at tt (4.39 ma of cascode current / 16 / 14)
xunit_cascode ncascode ncascode nbias vss sky130_fd_pr__nfet_01v8_lvt l=1 w=40 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ low vt and wide so xpmirror keeps headroom at 1.62 v
xwide_cascode pbias ncascode wide_drain vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ shields xwide vds from the supply
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ long l for output resistance, low vt for headroom
xpmirror ncascode pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=64 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ matches xpdiode

* output mirror
xpout iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=128 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ two xpdiode units for 2:1, long l for line regulation

* start-up
* the zero-current state is stable and xstart_inject alone pulls the core out of it. it sinks
* from pbias so that nbias rises only with real loop current, which is what xstart_sense sees
* the cascode current peaks at 1.6 to 2.7 times its settled value on a 10 us ramp, because vrep
* comes up before vcas; the clamp in lna_bias holds vrep near vcas until ccas is charged
xstart_pullup start ncascode start_supply vdd sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, subthreshold once ncascode is up
xstart_sense start nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ quarter of xunit, far stronger than xstart_pullup once the core runs
xstart_inject pbias start vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, holds the reference's own power-up overshoot to 2.6x on a 100 ns ramp
xstart_hold ncascode vss sky130_fd_pr__cap_mim_m3_1 w=36 l=3.6 $ about 270 fF against the pull-up gate's 18 fF of wiring from pbias and vdd, the size at which ss_hot starts at its schematic supply again

* power-down
* en low holds both mirror gates at their rails and the start-up off, so only the zero-current
* state remains. en rising leaves xstart_inject to start the loop, as at power-up
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter, twice the nmos for a balanced edge
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum device, drives three small gates
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 80 ua at ss_cold against the loop's 7 ua, pbias at vdd within 0.11 us
xoff_nbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 ma at ss_cold against xunit's 7 ua, nbias at vss within 12 ns
xoff_start start en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum device, holds xstart_inject's gate against leakage alone
xstart_enable start_supply en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum device in series with the pull-up's 2 ua at most, opened with en low so the pull-up draws no idle current

.ends cgm_ref
