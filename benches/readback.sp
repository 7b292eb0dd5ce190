* Read-back of two DC captures through the transistor amplifier, line started near lock
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_stage.spice
.include build/xschem/skavo_replica.spice
.include build/xschem/skavo_pump.spice
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.include build/xschem/skavo_cell.spice
.include build/xschem/skavo_dummy.spice
.include spice/skavo_pfd.spice
.include spice/skavo_launcher.spice
.include spice/skavo_line.spice
.include spice/skavo_dll.spice
.include spice/skavo_drivers.spice
.include spice/skavo_array.spice
.include spice/skavo_core.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Each capture's level is held at the opposite polarity until just before the last launch, so one
* write must take every cell the whole way.
.param level=0.225
vinp srcp 0 pwl(0 {0.6-level} 771n {0.6-level} 771.1n {0.6+level}
+ 5283n {0.6+level} 5283.1n {0.6-level})
vinn srcn 0 pwl(0 {0.6+level} 771n {0.6+level} 771.1n {0.6-level}
+ 5283n {0.6-level} 5283.1n {0.6+level})
rinp srcp inp 50
rinn srcn inn 50
vcmsrc srccm 0 0.6
rcm srccm vcm 50
iiref vdd iref 10u
rref vdd iref 1meg

* control with the sequencer's timing: last launches at 773n and 5285n, then 32 cells of one
* reset and three amplify periods; the SAR samples where valid would fall
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 15.9n 32n)
vrun runsrc 0 pwl(0 {vdd} 774n {vdd} 774.1n 0 4902n 0 4902.1n {vdd}
+ 5286n {vdd} 5286.1n 0)
vhold holdsrc 0 pwl(0 0 806n 0 806.1n {vdd} 4902n {vdd} 4902.1n 0
+ 5318n 0 5318.1n {vdd})
vreset resetsrc 0 pulse(0 {vdd} 806n 100p 100p 31.8n 128n)
vpark parksrc 0 0
xbclk clksrc 0 0 vbench vbench clk_ref sky130_fd_sc_hd__buf_2
xbrun runsrc 0 0 vbench vbench run sky130_fd_sc_hd__buf_2
xbhold holdsrc 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbreset resetsrc 0 0 vbench vbench amp_reset sky130_fd_sc_hd__buf_2
xbpark parksrc 0 0 vbench vbench park sky130_fd_sc_hd__buf_2
vsel1 selsrc1 0 pulse(0 {vdd} 838n 100p 100p 95.8n 4512n)
xbsel1 selsrc1 0 0 vbench vbench sel1 sky130_fd_sc_hd__buf_2
vsel2 selsrc2 0 pulse(0 {vdd} 966n 100p 100p 95.8n 4512n)
xbsel2 selsrc2 0 0 vbench vbench sel2 sky130_fd_sc_hd__buf_2
vsel3 selsrc3 0 pulse(0 {vdd} 1094n 100p 100p 95.8n 4512n)
xbsel3 selsrc3 0 0 vbench vbench sel3 sky130_fd_sc_hd__buf_2
vsel4 selsrc4 0 pulse(0 {vdd} 1222n 100p 100p 95.8n 4512n)
xbsel4 selsrc4 0 0 vbench vbench sel4 sky130_fd_sc_hd__buf_2
vsel5 selsrc5 0 pulse(0 {vdd} 1350n 100p 100p 95.8n 4512n)
xbsel5 selsrc5 0 0 vbench vbench sel5 sky130_fd_sc_hd__buf_2
vsel6 selsrc6 0 pulse(0 {vdd} 1478n 100p 100p 95.8n 4512n)
xbsel6 selsrc6 0 0 vbench vbench sel6 sky130_fd_sc_hd__buf_2
vsel7 selsrc7 0 pulse(0 {vdd} 1606n 100p 100p 95.8n 4512n)
xbsel7 selsrc7 0 0 vbench vbench sel7 sky130_fd_sc_hd__buf_2
vsel8 selsrc8 0 pulse(0 {vdd} 1734n 100p 100p 95.8n 4512n)
xbsel8 selsrc8 0 0 vbench vbench sel8 sky130_fd_sc_hd__buf_2
vsel9 selsrc9 0 pulse(0 {vdd} 1862n 100p 100p 95.8n 4512n)
xbsel9 selsrc9 0 0 vbench vbench sel9 sky130_fd_sc_hd__buf_2
vsel10 selsrc10 0 pulse(0 {vdd} 1990n 100p 100p 95.8n 4512n)
xbsel10 selsrc10 0 0 vbench vbench sel10 sky130_fd_sc_hd__buf_2
vsel11 selsrc11 0 pulse(0 {vdd} 2118n 100p 100p 95.8n 4512n)
xbsel11 selsrc11 0 0 vbench vbench sel11 sky130_fd_sc_hd__buf_2
vsel12 selsrc12 0 pulse(0 {vdd} 2246n 100p 100p 95.8n 4512n)
xbsel12 selsrc12 0 0 vbench vbench sel12 sky130_fd_sc_hd__buf_2
vsel13 selsrc13 0 pulse(0 {vdd} 2374n 100p 100p 95.8n 4512n)
xbsel13 selsrc13 0 0 vbench vbench sel13 sky130_fd_sc_hd__buf_2
vsel14 selsrc14 0 pulse(0 {vdd} 2502n 100p 100p 95.8n 4512n)
xbsel14 selsrc14 0 0 vbench vbench sel14 sky130_fd_sc_hd__buf_2
vsel15 selsrc15 0 pulse(0 {vdd} 2630n 100p 100p 95.8n 4512n)
xbsel15 selsrc15 0 0 vbench vbench sel15 sky130_fd_sc_hd__buf_2
vsel16 selsrc16 0 pulse(0 {vdd} 2758n 100p 100p 95.8n 4512n)
xbsel16 selsrc16 0 0 vbench vbench sel16 sky130_fd_sc_hd__buf_2
vsel17 selsrc17 0 pulse(0 {vdd} 2886n 100p 100p 95.8n 4512n)
xbsel17 selsrc17 0 0 vbench vbench sel17 sky130_fd_sc_hd__buf_2
vsel18 selsrc18 0 pulse(0 {vdd} 3014n 100p 100p 95.8n 4512n)
xbsel18 selsrc18 0 0 vbench vbench sel18 sky130_fd_sc_hd__buf_2
vsel19 selsrc19 0 pulse(0 {vdd} 3142n 100p 100p 95.8n 4512n)
xbsel19 selsrc19 0 0 vbench vbench sel19 sky130_fd_sc_hd__buf_2
vsel20 selsrc20 0 pulse(0 {vdd} 3270n 100p 100p 95.8n 4512n)
xbsel20 selsrc20 0 0 vbench vbench sel20 sky130_fd_sc_hd__buf_2
vsel21 selsrc21 0 pulse(0 {vdd} 3398n 100p 100p 95.8n 4512n)
xbsel21 selsrc21 0 0 vbench vbench sel21 sky130_fd_sc_hd__buf_2
vsel22 selsrc22 0 pulse(0 {vdd} 3526n 100p 100p 95.8n 4512n)
xbsel22 selsrc22 0 0 vbench vbench sel22 sky130_fd_sc_hd__buf_2
vsel23 selsrc23 0 pulse(0 {vdd} 3654n 100p 100p 95.8n 4512n)
xbsel23 selsrc23 0 0 vbench vbench sel23 sky130_fd_sc_hd__buf_2
vsel24 selsrc24 0 pulse(0 {vdd} 3782n 100p 100p 95.8n 4512n)
xbsel24 selsrc24 0 0 vbench vbench sel24 sky130_fd_sc_hd__buf_2
vsel25 selsrc25 0 pulse(0 {vdd} 3910n 100p 100p 95.8n 4512n)
xbsel25 selsrc25 0 0 vbench vbench sel25 sky130_fd_sc_hd__buf_2
vsel26 selsrc26 0 pulse(0 {vdd} 4038n 100p 100p 95.8n 4512n)
xbsel26 selsrc26 0 0 vbench vbench sel26 sky130_fd_sc_hd__buf_2
vsel27 selsrc27 0 pulse(0 {vdd} 4166n 100p 100p 95.8n 4512n)
xbsel27 selsrc27 0 0 vbench vbench sel27 sky130_fd_sc_hd__buf_2
vsel28 selsrc28 0 pulse(0 {vdd} 4294n 100p 100p 95.8n 4512n)
xbsel28 selsrc28 0 0 vbench vbench sel28 sky130_fd_sc_hd__buf_2
vsel29 selsrc29 0 pulse(0 {vdd} 4422n 100p 100p 95.8n 4512n)
xbsel29 selsrc29 0 0 vbench vbench sel29 sky130_fd_sc_hd__buf_2
vsel30 selsrc30 0 pulse(0 {vdd} 4550n 100p 100p 95.8n 4512n)
xbsel30 selsrc30 0 0 vbench vbench sel30 sky130_fd_sc_hd__buf_2
vsel31 selsrc31 0 pulse(0 {vdd} 4678n 100p 100p 95.8n 4512n)
xbsel31 selsrc31 0 0 vbench vbench sel31 sky130_fd_sc_hd__buf_2
vsel32 selsrc32 0 pulse(0 {vdd} 4806n 100p 100p 95.8n 4512n)
xbsel32 selsrc32 0 0 vbench vbench sel32 sky130_fd_sc_hd__buf_2

xcore inp inn vcm iref outp outn clk_ref park run hold amp_reset
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ vdd 0 skavo_core
cloadp outp 0 1.5p
cloadn outn 0 1.5p

* loop capacitor started near lock, so the loop only trims it
.ic v(xcore.vctrl)=1.1

.option trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn) v(xcore.vctrl)
tran 1n 9445n
let outd = v(outp) - v(outn)
let ind = v(srcp) - v(srcn)
meas tran ina find ind at=7.8e-07
meas tran inb find ind at=5.292e-06
let k = 1
while k <= 32
  let ta = 7.730000e-07 + (4*k + 1)*3.200000e-08 + 0.5e-9
  let tb = 5.285000e-06 + (4*k + 1)*3.200000e-08 + 0.5e-9
  meas tran ra find outd at=$&ta
  meas tran rb find outd at=$&tb
  echo "read_a = $&ra"
  echo "read_b = $&rb"
  echo "input_a = $&ina"
  echo "input_b = $&inb"
  let k = k + 1
end
let hold_us = (129*3.200000e-08 - 36e-9)*1e6
echo "hold_last_cell_us = $&hold_us"
meas tran vctrl_a find v(xcore.vctrl) at=773n
echo "vctrl_at_capture_v = $&vctrl_a"
.endc
.end
