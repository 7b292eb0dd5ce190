* Read-back of two DC captures through the transistor amplifier, written by kit-cell pulses
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.include build/xschem/skavo_replica.spice
.include spice/skavo_rail.spice
.include spice/skavo_drivers.spice
.include spice/skavo_store.spice
.include spice/skavo_array.spice

* timing: tap k falls at ta + k ns, the stop edge sa comes 28 ns after ta, so cell 32 samples 4 ns
* after it, and readout B starts 33 read periods after readout A
.param level=0.225 width=2.9n ta=40n sa={ta+28n} sb={sa+33*128n} tb={sb-28n} tstop={sb+4098n}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Each capture follows a write at the opposite level, so one write must take every cell the whole way.
vinp srcp 0 pwl(0 {0.6-level} {ta-5n} {0.6-level} {ta-4.9n} {0.6+level} {tb-5n} {0.6+level} {tb-4.9n} {0.6-level})
vinn srcn 0 pwl(0 {0.6+level} {ta-5n} {0.6+level} {ta-4.9n} {0.6-level} {tb-5n} {0.6-level} {tb-4.9n} {0.6+level})
rinp srcp inp 50
rinn srcn inn 50
vcmsrc srccm 0 0.6
rcm srccm vcm 50
iiref vdd iref 10u
rref vdd iref 1meg
vpark parksrc 0 0
xbpark parksrc 0 0 vbench vbench park sky130_fd_sc_hd__buf_2

* control voltages as the loop holds them, for the drivers' delays: vctrl at each corner's lock, told
* apart by the n+ junction capacitance as in the macro bench
.param cj={sw_nsd_pw_cj}
.param vlock={cj > 1.6e-3 ? 1.0605 : (cj > 1.45e-3 ? 1.092 : (cj > 1.2e-3 ? 1.0266 : (cj > 1.08e-3 ? 1.0225 : 1.007)))}
vvctrl vctrl 0 {vlock}
xreplica vctrl 0 vctrlp vbench vbench 0 skavo_replica
clinep vctrlp 0 5p

* write pulses at the last stage's width, 1 ns apart as at lock; every tap starts high, so the
* operating point writes the opposite level first, and all 32 close together, which costs one edge
vtap1 tapsrc1 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+1n-width} 0 {ta+1n-width+0.2n} {vdd} {ta+1n} {vdd} {ta+1n+0.2n} 0 {tb+1n-width} 0 {tb+1n-width+0.2n} {vdd} {tb+1n} {vdd} {tb+1n+0.2n} 0)
xbtap1 tapsrc1 0 0 vbench vbench tap1 sky130_fd_sc_hd__buf_1
vtap2 tapsrc2 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+2n-width} 0 {ta+2n-width+0.2n} {vdd} {ta+2n} {vdd} {ta+2n+0.2n} 0 {tb+2n-width} 0 {tb+2n-width+0.2n} {vdd} {tb+2n} {vdd} {tb+2n+0.2n} 0)
xbtap2 tapsrc2 0 0 vbench vbench tap2 sky130_fd_sc_hd__buf_1
vtap3 tapsrc3 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+3n-width} 0 {ta+3n-width+0.2n} {vdd} {ta+3n} {vdd} {ta+3n+0.2n} 0 {tb+3n-width} 0 {tb+3n-width+0.2n} {vdd} {tb+3n} {vdd} {tb+3n+0.2n} 0)
xbtap3 tapsrc3 0 0 vbench vbench tap3 sky130_fd_sc_hd__buf_1
vtap4 tapsrc4 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+4n-width} 0 {ta+4n-width+0.2n} {vdd} {ta+4n} {vdd} {ta+4n+0.2n} 0 {tb+4n-width} 0 {tb+4n-width+0.2n} {vdd} {tb+4n} {vdd} {tb+4n+0.2n} 0)
xbtap4 tapsrc4 0 0 vbench vbench tap4 sky130_fd_sc_hd__buf_1
vtap5 tapsrc5 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+5n-width} 0 {ta+5n-width+0.2n} {vdd} {ta+5n} {vdd} {ta+5n+0.2n} 0 {tb+5n-width} 0 {tb+5n-width+0.2n} {vdd} {tb+5n} {vdd} {tb+5n+0.2n} 0)
xbtap5 tapsrc5 0 0 vbench vbench tap5 sky130_fd_sc_hd__buf_1
vtap6 tapsrc6 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+6n-width} 0 {ta+6n-width+0.2n} {vdd} {ta+6n} {vdd} {ta+6n+0.2n} 0 {tb+6n-width} 0 {tb+6n-width+0.2n} {vdd} {tb+6n} {vdd} {tb+6n+0.2n} 0)
xbtap6 tapsrc6 0 0 vbench vbench tap6 sky130_fd_sc_hd__buf_1
vtap7 tapsrc7 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+7n-width} 0 {ta+7n-width+0.2n} {vdd} {ta+7n} {vdd} {ta+7n+0.2n} 0 {tb+7n-width} 0 {tb+7n-width+0.2n} {vdd} {tb+7n} {vdd} {tb+7n+0.2n} 0)
xbtap7 tapsrc7 0 0 vbench vbench tap7 sky130_fd_sc_hd__buf_1
vtap8 tapsrc8 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+8n-width} 0 {ta+8n-width+0.2n} {vdd} {ta+8n} {vdd} {ta+8n+0.2n} 0 {tb+8n-width} 0 {tb+8n-width+0.2n} {vdd} {tb+8n} {vdd} {tb+8n+0.2n} 0)
xbtap8 tapsrc8 0 0 vbench vbench tap8 sky130_fd_sc_hd__buf_1
vtap9 tapsrc9 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+9n-width} 0 {ta+9n-width+0.2n} {vdd} {ta+9n} {vdd} {ta+9n+0.2n} 0 {tb+9n-width} 0 {tb+9n-width+0.2n} {vdd} {tb+9n} {vdd} {tb+9n+0.2n} 0)
xbtap9 tapsrc9 0 0 vbench vbench tap9 sky130_fd_sc_hd__buf_1
vtap10 tapsrc10 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+10n-width} 0 {ta+10n-width+0.2n} {vdd} {ta+10n} {vdd} {ta+10n+0.2n} 0 {tb+10n-width} 0 {tb+10n-width+0.2n} {vdd} {tb+10n} {vdd} {tb+10n+0.2n} 0)
xbtap10 tapsrc10 0 0 vbench vbench tap10 sky130_fd_sc_hd__buf_1
vtap11 tapsrc11 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+11n-width} 0 {ta+11n-width+0.2n} {vdd} {ta+11n} {vdd} {ta+11n+0.2n} 0 {tb+11n-width} 0 {tb+11n-width+0.2n} {vdd} {tb+11n} {vdd} {tb+11n+0.2n} 0)
xbtap11 tapsrc11 0 0 vbench vbench tap11 sky130_fd_sc_hd__buf_1
vtap12 tapsrc12 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+12n-width} 0 {ta+12n-width+0.2n} {vdd} {ta+12n} {vdd} {ta+12n+0.2n} 0 {tb+12n-width} 0 {tb+12n-width+0.2n} {vdd} {tb+12n} {vdd} {tb+12n+0.2n} 0)
xbtap12 tapsrc12 0 0 vbench vbench tap12 sky130_fd_sc_hd__buf_1
vtap13 tapsrc13 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+13n-width} 0 {ta+13n-width+0.2n} {vdd} {ta+13n} {vdd} {ta+13n+0.2n} 0 {tb+13n-width} 0 {tb+13n-width+0.2n} {vdd} {tb+13n} {vdd} {tb+13n+0.2n} 0)
xbtap13 tapsrc13 0 0 vbench vbench tap13 sky130_fd_sc_hd__buf_1
vtap14 tapsrc14 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+14n-width} 0 {ta+14n-width+0.2n} {vdd} {ta+14n} {vdd} {ta+14n+0.2n} 0 {tb+14n-width} 0 {tb+14n-width+0.2n} {vdd} {tb+14n} {vdd} {tb+14n+0.2n} 0)
xbtap14 tapsrc14 0 0 vbench vbench tap14 sky130_fd_sc_hd__buf_1
vtap15 tapsrc15 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+15n-width} 0 {ta+15n-width+0.2n} {vdd} {ta+15n} {vdd} {ta+15n+0.2n} 0 {tb+15n-width} 0 {tb+15n-width+0.2n} {vdd} {tb+15n} {vdd} {tb+15n+0.2n} 0)
xbtap15 tapsrc15 0 0 vbench vbench tap15 sky130_fd_sc_hd__buf_1
vtap16 tapsrc16 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+16n-width} 0 {ta+16n-width+0.2n} {vdd} {ta+16n} {vdd} {ta+16n+0.2n} 0 {tb+16n-width} 0 {tb+16n-width+0.2n} {vdd} {tb+16n} {vdd} {tb+16n+0.2n} 0)
xbtap16 tapsrc16 0 0 vbench vbench tap16 sky130_fd_sc_hd__buf_1
vtap17 tapsrc17 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+17n-width} 0 {ta+17n-width+0.2n} {vdd} {ta+17n} {vdd} {ta+17n+0.2n} 0 {tb+17n-width} 0 {tb+17n-width+0.2n} {vdd} {tb+17n} {vdd} {tb+17n+0.2n} 0)
xbtap17 tapsrc17 0 0 vbench vbench tap17 sky130_fd_sc_hd__buf_1
vtap18 tapsrc18 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+18n-width} 0 {ta+18n-width+0.2n} {vdd} {ta+18n} {vdd} {ta+18n+0.2n} 0 {tb+18n-width} 0 {tb+18n-width+0.2n} {vdd} {tb+18n} {vdd} {tb+18n+0.2n} 0)
xbtap18 tapsrc18 0 0 vbench vbench tap18 sky130_fd_sc_hd__buf_1
vtap19 tapsrc19 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+19n-width} 0 {ta+19n-width+0.2n} {vdd} {ta+19n} {vdd} {ta+19n+0.2n} 0 {tb+19n-width} 0 {tb+19n-width+0.2n} {vdd} {tb+19n} {vdd} {tb+19n+0.2n} 0)
xbtap19 tapsrc19 0 0 vbench vbench tap19 sky130_fd_sc_hd__buf_1
vtap20 tapsrc20 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+20n-width} 0 {ta+20n-width+0.2n} {vdd} {ta+20n} {vdd} {ta+20n+0.2n} 0 {tb+20n-width} 0 {tb+20n-width+0.2n} {vdd} {tb+20n} {vdd} {tb+20n+0.2n} 0)
xbtap20 tapsrc20 0 0 vbench vbench tap20 sky130_fd_sc_hd__buf_1
vtap21 tapsrc21 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+21n-width} 0 {ta+21n-width+0.2n} {vdd} {ta+21n} {vdd} {ta+21n+0.2n} 0 {tb+21n-width} 0 {tb+21n-width+0.2n} {vdd} {tb+21n} {vdd} {tb+21n+0.2n} 0)
xbtap21 tapsrc21 0 0 vbench vbench tap21 sky130_fd_sc_hd__buf_1
vtap22 tapsrc22 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+22n-width} 0 {ta+22n-width+0.2n} {vdd} {ta+22n} {vdd} {ta+22n+0.2n} 0 {tb+22n-width} 0 {tb+22n-width+0.2n} {vdd} {tb+22n} {vdd} {tb+22n+0.2n} 0)
xbtap22 tapsrc22 0 0 vbench vbench tap22 sky130_fd_sc_hd__buf_1
vtap23 tapsrc23 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+23n-width} 0 {ta+23n-width+0.2n} {vdd} {ta+23n} {vdd} {ta+23n+0.2n} 0 {tb+23n-width} 0 {tb+23n-width+0.2n} {vdd} {tb+23n} {vdd} {tb+23n+0.2n} 0)
xbtap23 tapsrc23 0 0 vbench vbench tap23 sky130_fd_sc_hd__buf_1
vtap24 tapsrc24 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+24n-width} 0 {ta+24n-width+0.2n} {vdd} {ta+24n} {vdd} {ta+24n+0.2n} 0 {tb+24n-width} 0 {tb+24n-width+0.2n} {vdd} {tb+24n} {vdd} {tb+24n+0.2n} 0)
xbtap24 tapsrc24 0 0 vbench vbench tap24 sky130_fd_sc_hd__buf_1
vtap25 tapsrc25 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+25n-width} 0 {ta+25n-width+0.2n} {vdd} {ta+25n} {vdd} {ta+25n+0.2n} 0 {tb+25n-width} 0 {tb+25n-width+0.2n} {vdd} {tb+25n} {vdd} {tb+25n+0.2n} 0)
xbtap25 tapsrc25 0 0 vbench vbench tap25 sky130_fd_sc_hd__buf_1
vtap26 tapsrc26 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+26n-width} 0 {ta+26n-width+0.2n} {vdd} {ta+26n} {vdd} {ta+26n+0.2n} 0 {tb+26n-width} 0 {tb+26n-width+0.2n} {vdd} {tb+26n} {vdd} {tb+26n+0.2n} 0)
xbtap26 tapsrc26 0 0 vbench vbench tap26 sky130_fd_sc_hd__buf_1
vtap27 tapsrc27 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+27n-width} 0 {ta+27n-width+0.2n} {vdd} {ta+27n} {vdd} {ta+27n+0.2n} 0 {tb+27n-width} 0 {tb+27n-width+0.2n} {vdd} {tb+27n} {vdd} {tb+27n+0.2n} 0)
xbtap27 tapsrc27 0 0 vbench vbench tap27 sky130_fd_sc_hd__buf_1
vtap28 tapsrc28 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+28n-width} 0 {ta+28n-width+0.2n} {vdd} {ta+28n} {vdd} {ta+28n+0.2n} 0 {tb+28n-width} 0 {tb+28n-width+0.2n} {vdd} {tb+28n} {vdd} {tb+28n+0.2n} 0)
xbtap28 tapsrc28 0 0 vbench vbench tap28 sky130_fd_sc_hd__buf_1
vtap29 tapsrc29 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+29n-width} 0 {ta+29n-width+0.2n} {vdd} {ta+29n} {vdd} {ta+29n+0.2n} 0 {tb+29n-width} 0 {tb+29n-width+0.2n} {vdd} {tb+29n} {vdd} {tb+29n+0.2n} 0)
xbtap29 tapsrc29 0 0 vbench vbench tap29 sky130_fd_sc_hd__buf_1
vtap30 tapsrc30 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+30n-width} 0 {ta+30n-width+0.2n} {vdd} {ta+30n} {vdd} {ta+30n+0.2n} 0 {tb+30n-width} 0 {tb+30n-width+0.2n} {vdd} {tb+30n} {vdd} {tb+30n+0.2n} 0)
xbtap30 tapsrc30 0 0 vbench vbench tap30 sky130_fd_sc_hd__buf_1
vtap31 tapsrc31 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+31n-width} 0 {ta+31n-width+0.2n} {vdd} {ta+31n} {vdd} {ta+31n+0.2n} 0 {tb+31n-width} 0 {tb+31n-width+0.2n} {vdd} {tb+31n} {vdd} {tb+31n+0.2n} 0)
xbtap31 tapsrc31 0 0 vbench vbench tap31 sky130_fd_sc_hd__buf_1
vtap32 tapsrc32 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.8n} 0 {ta+32n-width} 0 {ta+32n-width+0.2n} {vdd} {ta+32n} {vdd} {ta+32n+0.2n} 0 {tb+32n-width} 0 {tb+32n-width+0.2n} {vdd} {tb+32n} {vdd} {tb+32n+0.2n} 0)
xbtap32 tapsrc32 0 0 vbench vbench tap32 sky130_fd_sc_hd__buf_1

* the sequencer's readout timing: one reset and three amplify periods a cell; each select is the
* decoded cell index, which changes in the middle of the reset period
vreset resetsrc 0 pulse(0 {vdd} {sa} 100p 100p 31.8n 128n)
xbreset resetsrc 0 0 vbench vbench amp_reset sky130_fd_sc_hd__buf_2
vsel1 selsrc1 0 pulse(0 {vdd} {sa+0*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel1 selsrc1 0 0 vbench vbench sel1 sky130_fd_sc_hd__buf_2
vsel2 selsrc2 0 pulse(0 {vdd} {sa+1*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel2 selsrc2 0 0 vbench vbench sel2 sky130_fd_sc_hd__buf_2
vsel3 selsrc3 0 pulse(0 {vdd} {sa+2*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel3 selsrc3 0 0 vbench vbench sel3 sky130_fd_sc_hd__buf_2
vsel4 selsrc4 0 pulse(0 {vdd} {sa+3*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel4 selsrc4 0 0 vbench vbench sel4 sky130_fd_sc_hd__buf_2
vsel5 selsrc5 0 pulse(0 {vdd} {sa+4*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel5 selsrc5 0 0 vbench vbench sel5 sky130_fd_sc_hd__buf_2
vsel6 selsrc6 0 pulse(0 {vdd} {sa+5*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel6 selsrc6 0 0 vbench vbench sel6 sky130_fd_sc_hd__buf_2
vsel7 selsrc7 0 pulse(0 {vdd} {sa+6*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel7 selsrc7 0 0 vbench vbench sel7 sky130_fd_sc_hd__buf_2
vsel8 selsrc8 0 pulse(0 {vdd} {sa+7*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel8 selsrc8 0 0 vbench vbench sel8 sky130_fd_sc_hd__buf_2
vsel9 selsrc9 0 pulse(0 {vdd} {sa+8*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel9 selsrc9 0 0 vbench vbench sel9 sky130_fd_sc_hd__buf_2
vsel10 selsrc10 0 pulse(0 {vdd} {sa+9*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel10 selsrc10 0 0 vbench vbench sel10 sky130_fd_sc_hd__buf_2
vsel11 selsrc11 0 pulse(0 {vdd} {sa+10*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel11 selsrc11 0 0 vbench vbench sel11 sky130_fd_sc_hd__buf_2
vsel12 selsrc12 0 pulse(0 {vdd} {sa+11*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel12 selsrc12 0 0 vbench vbench sel12 sky130_fd_sc_hd__buf_2
vsel13 selsrc13 0 pulse(0 {vdd} {sa+12*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel13 selsrc13 0 0 vbench vbench sel13 sky130_fd_sc_hd__buf_2
vsel14 selsrc14 0 pulse(0 {vdd} {sa+13*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel14 selsrc14 0 0 vbench vbench sel14 sky130_fd_sc_hd__buf_2
vsel15 selsrc15 0 pulse(0 {vdd} {sa+14*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel15 selsrc15 0 0 vbench vbench sel15 sky130_fd_sc_hd__buf_2
vsel16 selsrc16 0 pulse(0 {vdd} {sa+15*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel16 selsrc16 0 0 vbench vbench sel16 sky130_fd_sc_hd__buf_2
vsel17 selsrc17 0 pulse(0 {vdd} {sa+16*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel17 selsrc17 0 0 vbench vbench sel17 sky130_fd_sc_hd__buf_2
vsel18 selsrc18 0 pulse(0 {vdd} {sa+17*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel18 selsrc18 0 0 vbench vbench sel18 sky130_fd_sc_hd__buf_2
vsel19 selsrc19 0 pulse(0 {vdd} {sa+18*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel19 selsrc19 0 0 vbench vbench sel19 sky130_fd_sc_hd__buf_2
vsel20 selsrc20 0 pulse(0 {vdd} {sa+19*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel20 selsrc20 0 0 vbench vbench sel20 sky130_fd_sc_hd__buf_2
vsel21 selsrc21 0 pulse(0 {vdd} {sa+20*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel21 selsrc21 0 0 vbench vbench sel21 sky130_fd_sc_hd__buf_2
vsel22 selsrc22 0 pulse(0 {vdd} {sa+21*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel22 selsrc22 0 0 vbench vbench sel22 sky130_fd_sc_hd__buf_2
vsel23 selsrc23 0 pulse(0 {vdd} {sa+22*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel23 selsrc23 0 0 vbench vbench sel23 sky130_fd_sc_hd__buf_2
vsel24 selsrc24 0 pulse(0 {vdd} {sa+23*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel24 selsrc24 0 0 vbench vbench sel24 sky130_fd_sc_hd__buf_2
vsel25 selsrc25 0 pulse(0 {vdd} {sa+24*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel25 selsrc25 0 0 vbench vbench sel25 sky130_fd_sc_hd__buf_2
vsel26 selsrc26 0 pulse(0 {vdd} {sa+25*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel26 selsrc26 0 0 vbench vbench sel26 sky130_fd_sc_hd__buf_2
vsel27 selsrc27 0 pulse(0 {vdd} {sa+26*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel27 selsrc27 0 0 vbench vbench sel27 sky130_fd_sc_hd__buf_2
vsel28 selsrc28 0 pulse(0 {vdd} {sa+27*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel28 selsrc28 0 0 vbench vbench sel28 sky130_fd_sc_hd__buf_2
vsel29 selsrc29 0 pulse(0 {vdd} {sa+28*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel29 selsrc29 0 0 vbench vbench sel29 sky130_fd_sc_hd__buf_2
vsel30 selsrc30 0 pulse(0 {vdd} {sa+29*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel30 selsrc30 0 0 vbench vbench sel30 sky130_fd_sc_hd__buf_2
vsel31 selsrc31 0 pulse(0 {vdd} {sa+30*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel31 selsrc31 0 0 vbench vbench sel31 sky130_fd_sc_hd__buf_2
vsel32 selsrc32 0 pulse(0 {vdd} {sa+31*128n+16n} 100p 100p 127.8n {sb-sa})
xbsel32 selsrc32 0 0 vbench vbench sel32 sky130_fd_sc_hd__buf_2

xbias iref park vbn vbp vdd 0 skavo_bias
xarray tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ inp inn vcm amp_reset sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ xp xn outp outn park vctrl vctrlp vdd 0 short skavo_array
xamp xp xn outp outn vcm vbn vbp park vdd 0 short skavo_amp
cloadp outp 0 1.5p
cloadn outn 0 1.5p
.csparam ta={ta} tb={tb} sa={sa} sb={sb} tstop={tstop}

* trtol=3 left four reads within 0.25 mV of a run at reltol=1e-4 (0.02 mV between cells) at
* 0.6 times the CPU of trtol=1; trtol=7 moved them by up to 1.1 mV.
.option trtol=3
.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn)
tran 1n $&tstop 0 4n
rusage all
let outd = v(outp) - v(outn)
let ind = v(srcp) - v(srcn)
let tpa = ta + 5e-9
let tpb = tb + 5e-9
meas tran ina find ind at=$&tpa
meas tran inb find ind at=$&tpb

* the SAR samples at the end of each cell's third amplify period
let k = 1
while k <= 32
  let t_a = sa + k*128e-9
  let t_b = sb + k*128e-9
  meas tran ra find outd at=$&t_a
  meas tran rb find outd at=$&t_b
  echo "read_a = $&ra"
  echo "read_b = $&rb"
  echo "input_a = $&ina"
  echo "input_b = $&inb"
  let k = k + 1
end
let hold_us = (sa + 32*128e-9 - ta - 32e-9)*1e6
echo "hold_last_cell_us = $&hold_us"
.endc
.end
